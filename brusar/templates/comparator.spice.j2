* written by `brusar netlist comparator` from cells/comparator.sizes.toml
{%- macro device(name, d, s, g, b, size) %}
{%- for finger in range(size.fingers) %}
X{{ name }}_{{ finger }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ size.model }} W={{ size.w }} L={{ size.l }}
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

* SR LATCH
{{- device("nandp_na", "qp", "sp", "op", "VSS", nand_n) }}
{{- device("nandp_nb", "sp", "VSS", "qn", "VSS", nand_n) }}
{{- device("nandp_pa", "qp", "VDD", "op", "VDD", nand_p) }}
{{- device("nandp_pb", "qp", "VDD", "qn", "VDD", nand_p) }}
{{- device("nandn_na", "qn", "sn", "on", "VSS", nand_n) }}
{{- device("nandn_nb", "sn", "VSS", "qp", "VSS", nand_n) }}
{{- device("nandn_pa", "qn", "VDD", "on", "VDD", nand_p) }}
{{- device("nandn_pb", "qn", "VDD", "qp", "VDD", nand_p) }}

* OUTPUT BUFFERS
{{- device("bufp_n", "OUTP", "VSS", "qn", "VSS", buffer_n) }}
{{- device("bufp_p", "OUTP", "VDD", "qn", "VDD", buffer_p) }}
{{- device("bufn_n", "OUTN", "VSS", "qp", "VSS", buffer_n) }}
{{- device("bufn_p", "OUTN", "VDD", "qp", "VDD", buffer_p) }}

.ends
