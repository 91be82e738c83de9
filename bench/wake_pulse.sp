wake_pulse: tail current after a pd pulse that arrives during a wake
.include spice/vco.spice
.include bench/divider.spice
.param pdlevel=0 delay=0.3u width=50n release=1u
.param pulse_delay={delay} pulse_width={width}
.param pulse={release + pulse_delay}

* The tank is shorted to vdd through two meters, so the tail current reads directly
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vtankp vdd tankp 0
vtankn vdd tankn 0

* pd falls at 1 us and pulses high for width at delay after that, 100 ps edges through 1 kohm
vpd pddrv 0 dc {pdlevel} pwl(0 {vdd} {release} {vdd} {release + 100p} 0
+ {pulse} 0 {pulse + 100p} {vdd} {pulse + 100p + pulse_width} {vdd} {pulse + 200p + pulse_width} 0)
rpd pddrv pd 1k
vend pulse_end 0 {pulse + 200p + pulse_width}
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 0.9
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco
xdiv outp outn vdl 0 divider

* The latch also has an unstable solution with pdl part-way up, which an operating point can land on,
* so it is held cleared for the operating point and released for the transient
sclear xdut.xfilter.q 0 clear 0 opclear
vclear clear 0 dc 1 pwl(0 0)
.model opclear sw vt=0.5 vh=0.1 ron=1k roff=1e15

.control
* final value from the awake operating point
op
let ifinal = (i(vtankp) + i(vtankn)) * (v(xdut.pdl) lt 0.1)
let ifinal_ma = ifinal * 1e3
echo "ifinal_ma = $&ifinal_ma"
set ifinal = "$&ifinal"
destroy all

save i(vtankp) i(vtankn) v(xdut.gate) v(pulse_end)
tran 2n 5u
let itail = i(vtankp) + i(vtankn)
let tend = v(pulse_end)[0]
let after = time gt tend
let peak = vecmax(itail * after)
let late = (abs(itail / $ifinal - 1) gt 0.02) * after * time
let overshoot_pct = max(100 * (peak / $ifinal - 1), 0)
let pulse_settle_us = 1e6 * max(vecmax(late) - tend, 0)
let gate_peak_v = vecmax(v(xdut.gate) * after)
let itail_peak_ma = 1e3 * peak
if $ifinal gt 1e-3
  echo "itail_peak_ma = $&itail_peak_ma"
  echo "overshoot_pct = $&overshoot_pct"
  echo "pulse_settle_us = $&pulse_settle_us"
  echo "gate_peak_v = $&gate_peak_v"
end
.endc
.end
