* comparator decision time and kickback on floating top plates at 0.5 LSB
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

* TOP PLATES
* Each top plate is 2.4 pF, less than the 4.0 pF of the drawn array, so the kickback reads
* high. The switches bias the plates while CLK is low and open before each decision, so the
* plates float through the decision and the reset that follows it.
Ctop_p inp 0 {{ top_plate }}
Ctop_n inn 0 {{ top_plate }}
Sbias_p inp biasp bias 0 bias_switch
Sbias_n inn biasn bias 0 bias_switch
.model bias_switch sw vt={vdd/2} vh=0 ron=10 roff=1e12
Vbias bias 0 pwl(0 {vdd}
{%- for time, value in switch %}
+ {{ time }} {{ value }}
{%- endfor %})

* INPUT
Vcm cm 0 {vdd/2}
Vdiff din 0 pwl(0 {{ inputs[0][1] }}
{%- for time, value in inputs[1:] %}
+ {{ time }} {{ value }}
{%- endfor %})
Ebias_p biasp cm din 0 0.5
Ebias_n biasn cm din 0 -0.5

{%- if control | default(true) %}
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(outp) v(outn) v(inp) v(inn)
tran {{ max_step }} {{ stop }}
wrdata timing.txt v(clk) v(outp) v(outn) v(inp) v(inn)
.endc
{%- endif %}
.end
