* A stand-in for sar8 with the nets that the converter benches read, for tests of the decks' sources only.
.subckt sar8 VDD VSS VREFP VREFN VINP VINN CLK RST_N DOUT[7] DOUT[6] DOUT[5] DOUT[4] DOUT[3] DOUT[2] DOUT[1] DOUT[0] EOC COMP
Rtopp VINP topp 1k
Rtopn VINN topn 1k
Ctopp topp VSS 1p
Ctopn topn VSS 1p
Xpair VSS topp VSS gate
Rcmp CLK cmp 1k
Rsample CLK sample 1k
Rcmp_clk CLK cmp_clk 1k
Rdp7 CLK dp7 1k
Rdp6 CLK dp6 1k
Rdp5 CLK dp5 1k
Rdp4 CLK dp4 1k
Rdp3 CLK dp3 1k
Rdp2 CLK dp2 1k
Rdp1 CLK dp1 1k
Rdp0 CLK dp0 1k
Rdn7 CLK dn7 1k
Rdn6 CLK dn6 1k
Rdn5 CLK dn5 1k
Rdn4 CLK dn4 1k
Rdn3 CLK dn3 1k
Rdn2 CLK dn2 1k
Rdn1 CLK dn1 1k
Rdn0 CLK dn0 1k
Rd7 VSS DOUT[7] 1k
Rd6 VSS DOUT[6] 1k
Rd5 VSS DOUT[5] 1k
Rd4 VSS DOUT[4] 1k
Rd3 VSS DOUT[3] 1k
Rd2 VSS DOUT[2] 1k
Rd1 VSS DOUT[1] 1k
Rd0 VSS DOUT[0] 1k
Reoc VSS EOC 1k
Rcomp VSS COMP 1k
Rvdd VDD VSS 1meg
Rref VREFP VREFN 1meg
Rrst RST_N VSS 1meg
.ends sar8

* a gate that the comparator's noise can sit in series with
.subckt gate d g s
Rg g d 1meg
Rs d s 1meg
.ends gate
