* comparator input capacitance with CLK high, after a decision
.include "{{ header }}"
.include "{{ netlist }}"

* COMPARATOR
Xdut vdd inp inn outp outn vdd vss comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Cload_p outp 0 {{ load }}
Cload_n outn 0 {{ load }}

* INPUT
* A small differential input lets the operating point settle on one latched side rather
* than on the balanced point. The AC source drives INP alone.
Vcm cm 0 {vdd/2}
Vdiff din 0 {{ vin }}
Ep inp0 cm din 0 0.5
En inn cm din 0 -0.5
Vac inp inp0 dc 0 ac 1

{%- if control | default(true) %}
.control
op
ac lin 1 {{ frequency }} {{ frequency }}
let input_ff = 1e15 * imag(-i(vac)) / (2 * pi * {{ frequency }})
print input_ff
.endc
{%- endif %}
.end
