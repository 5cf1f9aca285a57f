* comparator noise: trip point with the noise off, then counted decisions with a trrandom input
.include "{{ header }}"
.include "{{ netlist }}"
.option reltol=1e-4
.param trip=0 step=0 sigma=0 ts=1

* COMPARATOR
Xdut clk inp inn outp outn vdd vss comparator
Vdd vdd 0 {vdd}
Vss vss 0 0
Cload_p outp 0 {{ load }}
Cload_n outn 0 {{ load }}

* CLOCK
Vclk clk 0 pulse(0 {vdd} {{ reset }} {{ edge }} {{ edge }} {{ evaluate - edge }} {{ evaluate + reset }})

* INPUT
* Every counted decision follows a set-up decision of the same sign, so the SR latch
* starts each counted decision from one state and its hysteresis stays out of the fit.
Vcm cm 0 {vdd/2}
Vdiff din 0 pwl(0 {{ setup }}
{%- for time, value in steps %}
+ {{ time }} {{ value }}
{%- endfor %})
Ep inq cm din 0 0.5
En inn cm din 0 -0.5
Vnoise inp inq trrandom(2 {ts} 0 {sigma} 0)

.control
set wr_singlescale
set wr_vecnames

* TRIP POINT WITH THE NOISE OFF
let low = -{{ bound }}
let high = {{ bound }}
let k = 0
while k < {{ bisections }}
  let middle = (low + high) / 2
  alterparam trip = $&middle
  reset
  save v(outp)
  tran {{ evaluate }} {{ trial_stop }}
  meas tran decided find v(outp) at={{ trial_sample }}
  let outcome = decided
  set outcome = "$&outcome"
  destroy all
  setplot const
  if $outcome > {{ vdd / 2 }}
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
let trip_low = low
let trip_high = high
print trip_low trip_high

* COUNTED DECISIONS
let trip = (low + high) / 2
alterparam trip = $&trip
alterparam step = {{ step }}
alterparam sigma = {{ sigma }}
alterparam ts = {{ ts }}
reset
save v(outp)
tran {{ sample_step }} {{ sweep_stop }} {{ sweep_start }}
linearize v(outp)
wrdata noise.txt v(outp)
.endc
.end
