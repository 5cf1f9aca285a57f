* linearity: the weight of each bottom-plate group from its top-plate step
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-6 rshunt=1e16

* SUPPLIES AND TOP-PLATE BIAS
* The top plates float; 1e14 ohm to mid-supply only sets their DC level.
Vvss VSS 0 0
Vvrefn VREFN 0 0
Vcm cm 0 {{ vdd / 2 }}
Rtopp TOPP cm 1e14
Rtopn TOPN cm 1e14

* ONE STEP OF {{ step }} V A GROUP
{%- for net, at in steps %}
V{{ net }} {{ net }} 0 PWL(0 0 {{ at }} 0 {{ at + edge }} {{ step }})
{%- endfor %}

Xcdac {{ ports | join(" ") }} cdac

.tran {{ edge }} {{ stop }}
{%- for net, at in steps %}
.meas tran p_{{ net | lower }}_before find v(TOPP) at={{ at - settle }}
.meas tran p_{{ net | lower }}_after find v(TOPP) at={{ at + settle }}
.meas tran n_{{ net | lower }}_before find v(TOPN) at={{ at - settle }}
.meas tran n_{{ net | lower }}_after find v(TOPN) at={{ at + settle }}
{%- endfor %}
.end
