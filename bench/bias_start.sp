bias_start: reference start-up on supply ramps and after power-down pulses
.include spice/vco.spice
.include bench/divider.spice
.param ramp=10n

* The tank is shorted to vdd through two meters, so the tail current reads directly
vdd vdd 0 pwl(0 0 {ramp} {vdd})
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

.control
save i(vtankp) i(vtankn)

* fast ramp, then the two pulses
tran 2n 10u uic
let itail = i(vtankp) + i(vtankn)
meas tran fast_ramp avg itail from=2.8u to=2.9u
meas tran after_long_pulse avg itail from=6.8u to=6.9u
meas tran after_short_pulse avg itail from=9.8u to=9.9u
set fast_ramp = "$&fast_ramp"
set after_long_pulse = "$&after_long_pulse"
set after_short_pulse = "$&after_short_pulse"

* slow ramp
alterparam ramp = 10u
reset
tran 2n 20u uic
let itail = i(vtankp) + i(vtankn)
meas tran slow_ramp avg itail from=19.8u to=19.9u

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
.endc
.end
