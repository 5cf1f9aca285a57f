* sar8 converting a differential input, stepped between conversions or a sine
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
{%- if sine %}
* the P side carries the sampled kT/C noise of both sides, one sample a conversion
Vinp vinp_sine 0 sin({vdd/2 + {{ sine.centre / 2 }}} {{ sine.amplitude / 2 }} {{ sine.frequency }} {{ sine.delay }} 0 {{ sine.phase }})
Vktc vinp vinp_sine trrandom(2 {{ sine.ktc_every }} {{ sine.ktc_from }} {{ sine.ktc_sigma }} 0)
Vinn vinn 0 sin({vdd/2 - {{ sine.centre / 2 }}} {{ sine.amplitude / 2 }} {{ sine.frequency }} {{ sine.delay }} 0 {{ sine.phase + 180 }})
{%- else %}
Vinp vinp 0 pwl({{ vinp | map("join", " ") | join(" ") }})
Vinn vinn 0 pwl({{ vinn | map("join", " ") | join(" ") }})
{%- endif %}

* PACE
* its breakpoints hold the time step short while the comparator decides
Vpace pace 0 pwl({{ pace | map("join", " ") | join(" ") }})

* CLOCK AND RESET
Vclk clk 0 pulse(0 {vdd} {{ first_rise }} {{ edge }} {{ edge }} {{ high }} {{ period }})
Vrst_n rst_n 0 pwl(0 0 {{ release }} 0 {{ release + edge }} {vdd})

.control
set wr_singlescale
set wr_vecnames
{%- if sine %}
setseed {{ sine.seed }}
{%- endif %}
save {{ probes | join(" ") }}
tran {{ max_step }} {{ stop }}
wrdata {{ wave }} {{ probes | join(" ") }}
.endc
.end
