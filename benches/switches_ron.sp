* sampling switch on-resistance over the input range, with the boosted gate
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-4

* SWITCH
Xsw sample vin vout vdd vss bootswitch
Vdd vdd 0 {vdd}
Vss vss 0 0

* SAMPLE
* held low first, so the bootstrap capacitor charges before the switch closes
Vsample sample 0 pwl(0 0 {{ close }} 0 {{ close + edge }} {vdd})

* INPUT AND OUTPUT
* the output follows the input at a fixed offset, so the switch carries offset / R
Vin vin 0 pwl(0 0 {{ start }} 0 {{ stop }} {vdd})
Efollow follow 0 vin 0 1
Vsense follow vout {{ sense }}

.control
set wr_singlescale
set wr_vecnames
save v(vin) i(vsense) v(xsw.gate)
tran {{ max_step }} {{ stop }}
wrdata ron.txt v(vin) i(vsense) v(xsw.gate)
.endc
.end
