# CLOCKS
set period 111.111
create_clock -name CLK -period $period [get_ports CLK]

# CMP_CLK is CLK inverted and gated by the step, and it clocks the comparator outside the block. It is
# a forwarded clock, generated on its own output port, so that the comparator's decision (CMP) and the
# DAC settling that the comparator waits for (DP, DN, SAMPLE) count from its edge at the pin. It is
# combinational so that its latency is traced through the gate's clock input alone, never through the
# register that holds the step's enable. That enable changes only while CLK is high and holds the gate
# shut, and no check here times the margin: the sign-off's slack check shows no gating item for this
# gate at any corner, for a reason not shown.
create_generated_clock -name CMP_CLK -source [get_ports CLK] -combinational -invert [get_ports CMP_CLK]

set_clock_uncertainty -setup 0.5 [all_clocks]  ;# jitter of the converter's clock source
set_clock_uncertainty -hold 0.1 [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {CLK RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports CMP]

set_load 0.230 [get_ports {DP[7] DN[7]}]  ;# four 32-unit groups of bottom-plate drivers
set_load 0.120 [get_ports {DP[6] DN[6]}]  ;# two groups
set_load 0.060 [get_ports {DP[5] DN[5] DP[4] DN[4]}]
set_load 0.030 [get_ports {DP[3] DN[3] DP[2] DN[2] DP[1] DN[1] DP[0] DN[0]}]
set_load 0.050 [get_ports SAMPLE]  ;# two bootstrapped switches across the array
set_load 0.060 [get_ports CMP_CLK]  ;# the comparator's clock gates and the wire to it
set_load 0.100 [get_ports {DOUT[*] EOC COMP}]  ;# the wire to a pad and its input

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# The outside has half the period for a chip input and its wiring.
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports RST_N]
set_input_delay {*}$outside -min 0.0 [get_ports RST_N]

# The comparator decides within 10 ns of its clock's rising edge; 1 ns more covers the wires across
# the array to it and back. Its latch holds the decision until the next rising edge.
set_input_delay -clock CMP_CLK -max 11.0 [get_ports CMP]
set_input_delay -clock CMP_CLK -min 0.0 [get_ports CMP]

# The block has the first 10 ns of CLK high, and the drivers and the array settle in the rest before
# the comparator's clock rises. Nothing may move during the comparator's 10 ns decision after that edge.
set_output_delay -clock CMP_CLK -max [expr {0.5 * $period - 10.0}] [get_ports {DP[*] DN[*] SAMPLE}]
set_output_delay -clock CMP_CLK -min -10.0 [get_ports {DP[*] DN[*] SAMPLE}]

# A chip output pin: its wiring, pad, the board and the reader's set-up take half the period.
set_output_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {DOUT[*] EOC}]
set_output_delay {*}$outside -min 0.0 [get_ports {DOUT[*] EOC}]

# The test pin is read at the rising edge that takes the decision; its pad and the tester get a fifth of
# the period.
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports COMP]
set_output_delay {*}$outside -min 0.0 [get_ports COMP]
