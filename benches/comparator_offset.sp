* comparator offset: trip points after a decision of each sign, with the noise off
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-4
.param after_low=0 after_high=0

* COMPARATOR
Xdut clk inp inn outp outn vdd vss comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Cload_p outp 0 {{ load }}
Cload_n outn 0 {{ load }}

* CLOCK
Vclk clk 0 pulse(0 {vdd} {{ reset }} {{ edge }} {{ edge }} {{ evaluate - edge }} {{ evaluate + reset }})

* INPUT
* A set-up decision of each sign precedes a trial, so both trials start from a known
* SR-latch state; the offset is the middle of the two trip points.
Vcm cm 0 {vdd/2}
Vdiff din 0 pwl(0 {{ -setup }}
{%- for time, value in steps %}
+ {{ time }} {{ value }}
{%- endfor %})
Ep inp cm din 0 0.5
En inn cm din 0 -0.5

.control
let lower_after_low = -{{ bound }}
let upper_after_low = {{ bound }}
let lower_after_high = -{{ bound }}
let upper_after_high = {{ bound }}
let k = 0
while k < {{ bisections }}
  let middle_after_low = (lower_after_low + upper_after_low) / 2
  let middle_after_high = (lower_after_high + upper_after_high) / 2
  alterparam after_low = $&middle_after_low
  alterparam after_high = $&middle_after_high
  reset
  save v(outp)
  tran {{ max_step }} {{ stop }}
  meas tran decided_after_low find v(outp) at={{ samples[0] }}
  meas tran decided_after_high find v(outp) at={{ samples[1] }}
  let outcome = decided_after_low
  set outcome_after_low = "$&outcome"
  let outcome = decided_after_high
  set outcome_after_high = "$&outcome"
  destroy all
  setplot const
  if $outcome_after_low > {{ vdd / 2 }}
    let upper_after_low = middle_after_low
  else
    let lower_after_low = middle_after_low
  end
  if $outcome_after_high > {{ vdd / 2 }}
    let upper_after_high = middle_after_high
  else
    let lower_after_high = middle_after_high
  end
  let k = k + 1
end
print lower_after_low upper_after_low lower_after_high upper_after_high
.endc
.end
