* written by `brusar netlist bootswitch` from cells/bootswitch.sizes.toml
{%- macro device(name, d, s, g, b, size) %}
{%- for finger in range(size.fingers) %}
X{{ name }}_{{ finger }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ size.model }} W={{ size.w }} L={{ size.l }} {{ junctions(size) }}
{%- endfor %}
{%- endmacro %}

.subckt bootswitch SAMPLE VIN VOUT VDD VSS

* SAMPLE INVERTERS
* sampled lags sampleb, so the boost PMOS turns on only after the discharge path is off
{{- device("inv_n", "sampleb", "VSS", "SAMPLE", "VSS", inverter_n) }}
{{- device("inv_p", "sampleb", "VDD", "SAMPLE", "VDD", inverter_p) }}
{{- device("buf_n", "sampled", "VSS", "sampleb", "VSS", inverter_n) }}
{{- device("buf_p", "sampled", "VDD", "sampleb", "VDD", inverter_p) }}

* SWITCH
{{- device("switch", "VOUT", "VIN", "gate", "VSS", switch) }}

* BOOTSTRAP CAPACITOR
* the top plate takes the floating node ct, the bottom plate the driven node cb
{%- for unit in range(capacitor.fingers) %}
Xcap_{{ unit }} ct cb sky130_fd_pr__{{ capacitor.model }} W={{ capacitor.w }} L={{ capacitor.l }}
{%- endfor %}

* HOLD: ct to VDD, cb to VSS, gate discharged
* the charge PMOS and the boost PMOS sit in an n-well on ct, which is the highest node in both phases
{{- device("charge", "ct", "VDD", "gate", "ct", charge) }}
{{- device("bottom", "cb", "VSS", "sampleb", "VSS", bottom) }}
{{- device("cascode", "gate", "dis", "VDD", "VSS", cascode) }}
{{- device("discharge", "dis", "VSS", "sampleb", "VSS", discharge) }}
{{- device("pull", "x", "VDD", "sampled", "VDD", pull) }}

* TRACK: ct onto the gate, cb onto VIN
{{- device("boost", "gate", "ct", "x", "ct", boost) }}
{{- device("input", "cb", "VIN", "gate", "VSS", input) }}
{{- device("start", "x", "cb", "sampled", "VSS", start) }}
{{- device("tie", "x", "cb", "gate", "VSS", tie) }}

.ends
