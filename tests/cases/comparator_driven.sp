* comparator with driven inputs: a second route to decision time and kickback
.include "HEADER"
.include "NETLIST"
.option reltol=1e-4

Xdut clk inp inn outp outn vdd vss comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Cload_p outp 0 5f
Cload_n outn 0 5f

* one decision at -DIFFERENTIAL, then one at +DIFFERENTIAL
Vclk clk 0 pulse(0 {vdd} 55.6n 50p 50p 55.45n 111.1n)
Vcm cm 0 {vdd/2}
Vp inp cm pwl(0 {-DIFFERENTIAL/2} 140n {-DIFFERENTIAL/2} 140.05n {DIFFERENTIAL/2})
Vn inn cm pwl(0 {DIFFERENTIAL/2} 140n {DIFFERENTIAL/2} 140.05n {-DIFFERENTIAL/2})

.control
set wr_singlescale
set wr_vecnames
tran 5p 280n
meas tran decision trig v(clk) val=MIDDLE rise=2 targ v(outp) val=MIDDLE td=160n rise=1
wrdata driven.txt i(vp) i(vn)
.endc
.end
