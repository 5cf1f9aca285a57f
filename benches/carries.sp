* sar8 at transistor level, converting a differential input that steps between conversions
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-3 klu method=gear

* CONVERTER
Xdut vdd vss vrefp vrefn vinp vinn clk rst_n {{ dout | join(" ") }} eoc comp sar8

* LOADS
{%- for name in pins %}
C{{ name }} {{ name }} 0 {{ pin_load }}
{%- endfor %}

* SUPPLIES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vss vss 0 0

* INPUTS
Vinp vinp 0 pwl({{ vinp | map("join", " ") | join(" ") }})
Vinn vinn 0 pwl({{ vinn | map("join", " ") | join(" ") }})

* PACE
* its breakpoints hold the time step short while the comparator decides
Vpace pace 0 pwl({{ pace | map("join", " ") | join(" ") }})

* CLOCK AND RESET
Vclk clk 0 pulse(0 {vdd} {{ first_rise }} {{ edge }} {{ edge }} {{ high }} {{ period }})
Vrst_n rst_n 0 pwl(0 0 {{ release }} 0 {{ release + edge }} {vdd})

.control
set wr_singlescale
set wr_vecnames
save {{ probes | join(" ") }}
tran {{ max_step }} {{ stop }}
wrdata {{ wave }} {{ probes | join(" ") }}
.endc
.end
