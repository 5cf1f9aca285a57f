* sampling switches, CDAC and bottom-plate drivers over {{ conversions }} conversions
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-4

* CELLS
Xsp sample vinp topp vdd vss bootswitch
Xsn sample vinn topn vdd vss bootswitch
Xdac topp topn {{ bottoms | join(" ") }} vrefn vss cdac
Xdrv {{ inputs | join(" ") }} {{ bottoms | join(" ") }} vrefp vrefn vss drivers

* SUPPLIES
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vdd}
Vrefn vrefn 0 0
Vss vss 0 0

* SAMPLE
Vsample sample 0 pwl({{ sample | map("join", " ") | join(" ") }})

* INPUT
{%- if sine %}
Vinp vinp 0 sin({vdd/2} {{ amplitude }} {{ frequency }} {{ delay }})
Vinn vinn 0 sin({vdd/2} {{ -amplitude }} {{ frequency }} {{ delay }})
{%- else %}
Vinp vinp 0 pwl({{ vinp | map("join", " ") | join(" ") }})
Vinn vinn 0 pwl({{ vinn | map("join", " ") | join(" ") }})
{%- endif %}

* TRIAL CODES
{%- for name, steps in codes %}
V{{ name }} {{ name }} 0 pwl({{ steps | map("join", " ") | join(" ") }})
{%- endfor %}

.control
set wr_singlescale
set wr_vecnames
save {{ probes | join(" ") }}
tran {{ max_step }} {{ stop }}
wrdata conversion.txt {{ probes | join(" ") }}
.endc
.end
