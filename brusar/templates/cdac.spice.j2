* written by `{{ command }}` through cells/cdac.sizes.toml
.subckt cdac {{ ports | join(" ") }}
{%- for side in sides %}

* {{ side }} ARRAY
{%- for group, units in groups %}
{%- for index in range(units) %}
XC{{ side }}{{ group }}_{{ index }} TOP{{ side }} {{ bottom(side, group) }} {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}

* {{ side }} DUMMY RING, both plates on VSS
{%- for index in range(dummies) %}
XD{{ side }}_{{ index }} VSS VSS {{ model }} W={{ w }} L={{ l }}
{%- endfor %}
{%- endfor %}
.ends cdac
