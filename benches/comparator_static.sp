* comparator tail and input pair at the integration-phase bias
.include "{{ header }}"
{{ extra | default("") }}
.param sigma={{ sigma }}

* TAIL AND INPUT PAIR
{%- for finger in range(tail.fingers) %}
Xtail_{{ finger }} tail clk 0 0 sky130_fd_pr__{{ tail.model }} W={{ tail.w }} L={{ tail.l }}
{%- endfor %}
{%- for finger in range(pair.fingers) %}
Xinp_{{ finger }} dp inp tail 0 sky130_fd_pr__{{ pair.model }} W={{ pair.w }} L={{ pair.l }}
{%- endfor %}
{%- for finger in range(pair.fingers) %}
Xinn_{{ finger }} dn inn tail 0 sky130_fd_pr__{{ pair.model }} W={{ pair.w }} L={{ pair.l }}
{%- endfor %}

* BIAS
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vcm cm 0 {vdd/2}
Vdiff din 0 dc 0 ac 1
Vnoise dsrc din trrandom(2 {{ ts }} 0 {sigma} 0)
Ep inp cm dsrc 0 0.5
En inn cm dsrc 0 -0.5

* DRAINS HELD AT THE RESET LEVEL
Vdp vdd dp 0
Vdn vdd dn 0

* DIFFERENTIAL DRAIN CURRENT, 1 V PER MA
* The filter resistor is noiseless, so .noise on outf sees the tail and pair alone.
Hout out 0 poly(2) Vdp Vdn 0 1k -1k
Rfilter out outf {{ rfilter }} noisy=0
Cfilter outf 0 {{ cfilter }}

{%- if control | default(true) %}
.control
{%- if transient %}
set wr_singlescale
set wr_vecnames
tran {{ ts }} {{ stop }} {{ start }}
linearize v(outf)
wrdata static.txt v(outf)
noise v(outf) Vdiff dec 50 {{ low }} {{ high }}
print onoise_total
{%- else %}
op
let gm_over_id = @m.xinp_0.msky130_fd_pr__{{ pair.model }}[gm] / @m.xinp_0.msky130_fd_pr__{{ pair.model }}[id]
let id_side = {{ pair.fingers }} * @m.xinp_0.msky130_fd_pr__{{ pair.model }}[id]
print gm_over_id id_side
set wr_singlescale
set wr_vecnames
noise v(out) Vdiff dec 50 {{ low }} {{ high }}
setplot noise1
wrdata static.txt inoise_spectrum
{%- endif %}
.endc
{%- endif %}
.end
