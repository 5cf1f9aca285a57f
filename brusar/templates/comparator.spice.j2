* written by `brusar netlist comparator` from cells/comparator.sizes.toml
{%- macro device(name, d, s, g, b, size) %}
{%- for finger in range(size.fingers) %}
X{{ name }}_{{ finger }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ size.model }} W={{ size.w }} L={{ size.l }} {{ junctions(size) }}
{%- endfor %}
{%- endmacro %}

.subckt comparator CLK INP INN OUTP OUTN VDD VSS

* TAIL AND INPUT PAIR
{{- device("tail", "tail", "VSS", "CLK", "VSS", tail) }}
{{- device("inp", "xp", "tail", "INP", "VSS", pair) }}
{{- device("inn", "xn", "tail", "INN", "VSS", pair) }}

* CROSS-COUPLED LATCH
{{- device("latch_np", "op", "xp", "on", "VSS", latch_n) }}
{{- device("latch_nn", "on", "xn", "op", "VSS", latch_n) }}
{{- device("latch_pp", "op", "VDD", "on", "VDD", latch_p) }}
{{- device("latch_pn", "on", "VDD", "op", "VDD", latch_p) }}

* RESET TO VDD WHILE CLK IS LOW
{{- device("reset_op", "op", "VDD", "CLK", "VDD", reset) }}
{{- device("reset_on", "on", "VDD", "CLK", "VDD", reset) }}
{{- device("reset_xp", "xp", "VDD", "CLK", "VDD", reset) }}
{{- device("reset_xn", "xn", "VDD", "CLK", "VDD", reset) }}

* INVERTERS
* op and on see only these two inverters, whose state during reset does not depend on the
* last decision, so the SR latch adds no hysteresis to the trip point.
{{- device("invp_n", "sp", "VSS", "op", "VSS", inverter_n) }}
{{- device("invp_p", "sp", "VDD", "op", "VDD", inverter_p) }}
{{- device("invn_n", "sn", "VSS", "on", "VSS", inverter_n) }}
{{- device("invn_p", "sn", "VDD", "on", "VDD", inverter_p) }}

* SR LATCH
{{- device("norp_na", "qn", "VSS", "sp", "VSS", nor_n) }}
{{- device("norp_nb", "qn", "VSS", "qp", "VSS", nor_n) }}
{{- device("norp_pa", "tp", "VDD", "sp", "VDD", nor_p) }}
{{- device("norp_pb", "qn", "tp", "qp", "VDD", nor_p) }}
{{- device("norn_na", "qp", "VSS", "sn", "VSS", nor_n) }}
{{- device("norn_nb", "qp", "VSS", "qn", "VSS", nor_n) }}
{{- device("norn_pa", "tn", "VDD", "sn", "VDD", nor_p) }}
{{- device("norn_pb", "qp", "tn", "qn", "VDD", nor_p) }}

* OUTPUT BUFFERS
{{- device("bufp_n", "OUTP", "VSS", "qn", "VSS", buffer_n) }}
{{- device("bufp_p", "OUTP", "VDD", "qn", "VDD", buffer_p) }}
{{- device("bufn_n", "OUTN", "VSS", "qp", "VSS", buffer_n) }}
{{- device("bufn_p", "OUTN", "VDD", "qp", "VDD", buffer_p) }}

.ends
