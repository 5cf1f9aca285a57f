* SAR logic at transistor level, driving the bottom-plate drivers and the arrays
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-3 klu method=gear

* CELLS
Xlogic clk rst_n cmp sample cmp_clk {{ dp | join(" ") }} {{ dn | join(" ") }} {{ dout | join(" ") }} eoc comp vdd vss sar_logic
Xdrv {{ dp | join(" ") }} {{ dn | join(" ") }} {{ bottoms | join(" ") }} vrefp vrefn vss drivers
Xdac topp topn {{ bottoms | join(" ") }} vrefn vss cdac

* LOADS
* the comparator's clock input, and the pins of the converter
Ccmp_clk cmp_clk 0 {{ clock_load }}
{%- for name in pins %}
C{{ name }} {{ name }} 0 {{ pin_load }}
{%- endfor %}

* SUPPLIES
* the top plates sit at the input common mode, as the sampling switches hold them in step 0
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vss vss 0 0
Vtopp topp 0 {vdd/2}
Vtopn topn 0 {vdd/2}

* CLOCK, RESET AND DECISIONS
Vclk clk 0 pulse(0 {vdd} {{ first_rise }} {{ edge }} {{ edge }} {{ high }} {{ period }})
Vrst_n rst_n 0 pwl(0 0 {{ release }} 0 {{ release + edge }} {vdd})
Vcmp cmp 0 pwl({{ decisions | map("join", " ") | join(" ") }})

.control
set wr_singlescale
set wr_vecnames
save {{ probes | join(" ") }}
tran {{ max_step }} {{ stop }}
wrdata logic.txt {{ probes | join(" ") }}
.endc
.end
