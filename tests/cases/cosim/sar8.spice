* sar8 in small: a stand-in for the analog core, logic transistors and their wiring
.subckt core sample cmp_clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp VSS
* the comparator decides low throughout
Rcmp cmp VSS 1k
.ends core

.subckt sar8 VDD VSS VREFP VREFN VINP VINN CLK RST_N DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] EOC COMP
Xcore sample cmp_clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp VSS core
X1 xlogic_net1 CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 DOUT[7] xlogic_net1 net_n20_51_23_995 VSS sky130_fd_pr__nfet_01v8
+ ad=0.0696 pd=0.765 as=0.0621 ps=0.705 w=0.42 l=0.15
X3 net_n20_51_23_995 xlogic__044 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0621 pd=0.705 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 xlogic_net1 VSS 2.1e-16
Cw1 dp7 xlogic__044 5.32e-18
Cw2 net_n20_51_23_995 VSS 3.1e-17
Cw3 dp3 net_n20_51_23_995 2.09e-18
Cw4 dp7 VSS 4.4e-15
Cw5 CLK VSS 6.3e-15
Cw6 cmp 0 1.2e-15
.ends sar8
