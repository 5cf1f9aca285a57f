* written by `brusar netlist drivers` from cells/drivers.sizes.toml
{%- macro device(name, d, s, g, b, size) %}
{%- for finger in range(size.fingers) %}
X{{ name }}_{{ finger }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ size.model }} W={{ size.w }} L={{ size.l }} {{ junctions(size) }}
{%- endfor %}
{%- endmacro %}
{%- set groups = [("7A", "7", 32), ("7B", "7", 32), ("7C", "7", 32), ("7D", "7", 32), ("6A", "6", 32), ("6B", "6", 32),
                  ("5", "5", 32), ("4", "4", 16), ("3", "3", 8), ("2", "2", 4), ("1", "1", 2), ("0", "0", 1)] %}

.subckt drivers DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 BP7A BP7B BP7C BP7D BP6A BP6B BP5 BP4 BP3 BP2 BP1 BP0 BN7A BN7B BN7C BN7D BN6A BN6B BN5 BN4 BN3 BN2 BN1 BN0 VREFP VREFN VSS
{%- for side in ("P", "N") %}

* {{ side }} ARRAY
{%- for group, bit, units in groups %}
{{- device("n" ~ side ~ group, "B" ~ side ~ group, "VREFN", "D" ~ side ~ bit, "VSS", table["n" ~ units]) }}
{{- device("p" ~ side ~ group, "B" ~ side ~ group, "VREFP", "D" ~ side ~ bit, "VREFP", table["p" ~ units]) }}
{%- endfor %}
{%- endfor %}

.ends
