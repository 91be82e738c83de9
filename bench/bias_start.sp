bias_start: reference start-up and tail settling on supply ramps and after power-down pulses
.include spice/vco.spice
.include bench/divider.spice
.param ramp=10n

* The tank is shorted to vdd through two meters, so the tail current reads directly.
* The dc value gives the final state for the operating point; the transient ramps.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vtankp vdd tankp 0
vtankn vdd tankn 0

* pd pulses of 1 us at 3 us and 2 ns at 7 us, through 1 kohm with 100 ps edges
vpd pddrv 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0 7u 0 7.0001u {vdd} 7.002u {vdd} 7.0021u 0)
rpd pddrv pd 1k
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 0.9
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco
vdl vdl 0 {vdd}
xdiv outp outn vdl 0 divider

* The latch also has an unstable solution with pdl part-way up, which an operating point can land on,
* so it is held cleared for the operating point and released for the transient
sclear xdut.xfilter.q 0 clear 0 opclear
vclear clear 0 dc 1 pwl(0 0)
.model opclear sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
* final tail current from the awake operating point
op
let ifinal = (i(vtankp) + i(vtankn)) * (v(xdut.pdl) lt 0.1)
let ifinal_ma = ifinal * 1e3
echo "ifinal_ma = $&ifinal_ma"
set ifinal = "$&ifinal"
destroy all

save i(vtankp) i(vtankn)

* fast ramp, then the two pulses; settling is judged before the first pulse
tran 2n 10u uic
let itail = i(vtankp) + i(vtankn)
meas tran fast_ramp avg itail from=2.8u to=2.9u
meas tran after_long_pulse avg itail from=6.8u to=6.9u
meas tran after_short_pulse avg itail from=9.8u to=9.9u
let late = (abs(itail / $ifinal - 1) gt 0.02) * (time lt 2.9u) * time
let fast_settle_us = 1e6 * max(vecmax(late) - 10n, 0)
set fast_ramp = "$&fast_ramp"
set after_long_pulse = "$&after_long_pulse"
set after_short_pulse = "$&after_short_pulse"
set fast_settle_us = "$&fast_settle_us"

* slow ramp
alterparam ramp = 10u
reset
tran 2n 20u uic
let itail = i(vtankp) + i(vtankn)
meas tran slow_ramp avg itail from=19.8u to=19.9u
let late = (abs(itail / $ifinal - 1) gt 0.02) * time
let slow_settle_us = 1e6 * max(vecmax(late) - 10u, 0)

let cases = vector(4)
let cases[0] = $fast_ramp
let cases[1] = $after_long_pulse
let cases[2] = $after_short_pulse
let cases[3] = slow_ramp
let least = vecmin(cases)
let most = vecmax(cases)
let i_tail_ua = least * 1e6
* a reference stuck at a second operating point shows as one case apart from the rest
let started = least gt 1e-3 and most lt 1.05 * least
echo "i_tail_ua = $&i_tail_ua"
echo "started = $&started"

* An operating point stuck at zero current would make every ramp look unsettled, so it prints nothing.
if $ifinal gt 1e-3
  let ramp_settle_us = max($fast_settle_us, slow_settle_us)
  echo "fast_settle_us = $fast_settle_us"
  echo "slow_settle_us = $&slow_settle_us"
  echo "ramp_settle_us = $&ramp_settle_us"
end
.endc
.end
