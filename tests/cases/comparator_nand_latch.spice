* the comparator's first schematic, with its SR latch of NAND2 gates on op and on, kept as a test case of a latch with hysteresis

.subckt comparator CLK INP INN OUTP OUTN VDD VSS

* TAIL AND INPUT PAIR
Xtail_0 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35
Xtail_1 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35
Xtail_2 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35
Xtail_3 tail CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.0 L=0.35
Xinp_0 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_1 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_2 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_3 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_4 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_5 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_6 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinp_7 xp INP tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_0 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_1 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_2 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_3 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_4 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_5 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_6 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5
Xinn_7 xn INN tail VSS sky130_fd_pr__nfet_01v8_lvt W=4.0 L=0.5

* CROSS-COUPLED LATCH
Xlatch_np_0 op on xp VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35
Xlatch_np_1 op on xp VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35
Xlatch_nn_0 on op xn VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35
Xlatch_nn_1 on op xn VSS sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.35
Xlatch_pp_0 op on VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
Xlatch_pp_1 op on VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
Xlatch_pn_0 on op VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
Xlatch_pn_1 on op VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35

* RESET TO VDD WHILE CLK IS LOW
Xreset_op_0 op CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
Xreset_on_0 on CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
Xreset_xp_0 xp CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35
Xreset_xn_0 xn CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1.0 L=0.35

* SR LATCH
Xnandp_na_0 qp op sp VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xnandp_nb_0 sp qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xnandp_pa_0 qp op VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xnandp_pb_0 qp qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xnandn_na_0 qn on sn VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xnandn_nb_0 sn qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
Xnandn_pa_0 qn on VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xnandn_pb_0 qn qp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* OUTPUT BUFFERS
Xbufp_n_0 OUTP qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xbufp_p_0 OUTP qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
Xbufn_n_0 OUTN qp VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xbufn_p_0 OUTN qp VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

.ends
