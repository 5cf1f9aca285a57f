* written by `brusar netlist sar8` from brusar/templates/sar8.spice.j2

.subckt sar8 VDD VSS VREFP VREFN VINP VINN CLK RST_N DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] EOC COMP

* SAMPLING
Xswp sample VINP topp VDD VSS bootswitch
Xswn sample VINN topn VDD VSS bootswitch

* ARRAYS AND DRIVERS
Xdac topp topn bp7a bp7b bp7c bp7d bp6a bp6b bp5 bp4 bp3 bp2 bp1 bp0 bn7a bn7b bn7c bn7d bn6a bn6b bn5 bn4 bn3 bn2 bn1 bn0 VREFN VSS cdac
Xdrv dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bp7a bp7b bp7c bp7d bp6a bp6b bp5 bp4 bp3 bp2 bp1 bp0 bn7a bn7b bn7c bn7d bn6a bn6b bn5 bn4 bn3 bn2 bn1 bn0 VREFP VREFN VSS drivers

* COMPARATOR
* OUTP is the decision; OUTN is left open
Xcmp cmp_clk topp topn cmp cmp_n VDD VSS comparator

* SAR LOGIC
Xlogic CLK RST_N cmp sample cmp_clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] EOC COMP VDD VSS sar_logic

.ends
