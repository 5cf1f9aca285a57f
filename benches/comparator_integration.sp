* comparator integration phase at 0.5 LSB after a decision of the other sign
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-4

* COMPARATOR
Xdut clk inp inn outp outn vdd vss comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Cload_p outp 0 {{ load }}
Cload_n outn 0 {{ load }}

* CLOCK
Vclk clk 0 pulse(0 {vdd} {{ reset }} {{ edge }} {{ edge }} {{ evaluate - edge }} {{ evaluate + reset }})

* INPUT
Vcm cm 0 {vdd/2}
Vdiff din 0 pwl(0 {{ setup }} {{ 1.5 * reset + evaluate }} {{ setup }} {{ 1.5 * reset + evaluate + edge }} {{ vin }})
Ep inp cm din 0 0.5
En inn cm din 0 -0.5

{%- if control | default(true) %}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.xp) v(xdut.xn) v(xdut.op) v(xdut.on){% for probe in probes %} {{ probe }}{% endfor %}
tran {{ edge / 10 }} {{ 2 * (evaluate + reset) }}
wrdata integration.txt v(clk) v(xdut.xp) v(xdut.xn) v(xdut.op) v(xdut.on){% for probe in probes %} {{ probe }}{% endfor %}
.endc
{%- endif %}
.end
