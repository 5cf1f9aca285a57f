# Latest DAC output of the routed SAR logic at one Liberty corner, for the comparison in the logic notes.
# openroad -no_init -exit scripts/logic_sta.tcl, from the project's root; CORNER defaults to tt_025C_1v80.
set corner [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "tt_025C_1v80"}]
set results build/sar_logic/results/sky130hd/sar_logic/base

read_db $results/6_final.odb
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_sdc flow/sar_logic.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -to [get_ports {DP[*] DN[*]}] -path_delay max -group_path_count 16 -endpoint_path_count 1 -format end
report_checks -to [get_ports {DP[*] DN[*]}] -path_delay max
