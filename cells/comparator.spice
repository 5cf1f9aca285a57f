* written by `brusar netlist comparator` from cells/comparator.sizes.toml

.subckt comparator CLK INP INN OUTP OUTN VDD VSS

* TAIL AND INPUT PAIR
Xtail_0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.35 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
Xtail_1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.35 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
Xtail_2 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.35 ad=0.10875 as=0.10875 pd=1.04 ps=1.04
Xinp_0 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinp_1 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinp_2 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinp_3 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinn_0 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinn_1 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinn_2 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xinn_3 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.9 ad=0.58 as=0.58 pd=4.29 ps=4.29

* CROSS-COUPLED LATCH
Xlatch_np_0 op on xp VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xlatch_np_1 op on xp VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xlatch_nn_0 on op xn VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xlatch_nn_1 on op xn VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
Xlatch_pp_0 op on VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xlatch_pn_0 on op VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35 ad=0.145 as=0.145 pd=1.29 ps=1.29

* RESET TO VDD WHILE CLK IS LOW
Xreset_op_0 op CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xreset_on_0 on CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xreset_xp_0 xp CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
Xreset_xn_0 xn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.2175 as=0.2175 pd=1.79 ps=1.79

* INVERTERS
* op and on see only these two inverters, whose state during reset does not depend on the
* last decision, so the SR latch adds no hysteresis to the trip point.
Xinvp_n_0 sp op VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xinvp_p_0 sp op VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xinvn_n_0 sn on VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xinvn_p_0 sn on VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* SR LATCH
Xnorp_na_0 qn sp VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorp_nb_0 qn qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorp_pa_0 tp sp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorp_pb_0 qn qp tp VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorn_na_0 qp sn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorn_nb_0 qp qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorn_pa_0 tn sn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xnorn_pb_0 qp qn tn VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* OUTPUT BUFFERS
Xbufp_n_0 OUTP qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xbufp_p_0 OUTP qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xbufn_n_0 OUTN qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xbufn_p_0 OUTN qp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

.ends
