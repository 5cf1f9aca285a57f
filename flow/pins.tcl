# TOP EDGE
# DP and DN sit under the drivers' inputs, which lie at these distances either side of the drivers'
# centre line; the block is centred under the drivers.
set die [[ord::get_db_block] getDieArea]
set centre [expr {([$die xMin] + [$die xMax]) / 2.0 / [ord::microns_to_dbu 1]}]
set top [expr {[$die yMax] / double([ord::microns_to_dbu 1])}]
foreach {bit offset} {7 47.80 6 27.76 5 17.74 4 12.73 3 9.48 2 6.67 1 4.30 0 1.93} {
  place_pin -pin_name "DP\[$bit\]" -layer met2 -location [list [expr {$centre - $offset}] $top] \
    -pin_size {0.28 1.00} -force_to_die_boundary
  place_pin -pin_name "DN\[$bit\]" -layer met2 -location [list [expr {$centre + $offset}] $top] \
    -pin_size {0.28 1.00} -force_to_die_boundary
}
set_io_pin_constraint -pin_names {CMP CMP_CLK SAMPLE COMP} -region top:*

# BOTTOM EDGE
set_io_pin_constraint -pin_names {CLK RST_N DOUT[*] EOC} -region bottom:*
set_io_pin_constraint -group -order -pin_names {DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0]}
