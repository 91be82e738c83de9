wake_bias: tail current settling after power-down is released
.include spice/vco.spice
.include bench/divider.spice
.param pdlevel=0

* The tank is shorted to vdd through two meters, so the tail current reads directly
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vtankp vdd tankp 0
vtankn vdd tankn 0

* pd high for 2 us, released at 2 us with a 100 ps edge through 1 kohm
vpd pddrv 0 dc {pdlevel} pwl(0 {vdd} 2u {vdd} 2.0001u 0)
rpd pddrv pd 1k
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
set wr_singlescale
set wr_vecnames

* final values from the awake operating point
op
let itail_final = i(vtankp) + i(vtankn)
let itail_final_ma = itail_final * 1e3
let ref_mv = 1e3 * v(xdut.ref)
let casc_mv = 1e3 * v(xdut.casc)
let vocm_mv = 1e3 * v(xdut.vocm)
let gate_final = v(xdut.gate)
if v(xdut.pdl) lt 0.1
  echo "itail_final_ma = $&itail_final_ma"
end
echo "ref_mv = $&ref_mv"
echo "casc_mv = $&casc_mv"
echo "vocm_mv = $&vocm_mv"
set gate_final = "$&gate_final"
destroy all

save i(vtankp) i(vtankn) v(vdd) v(xdut.gate) v(xdut.ref) v(xdut.xfilter.en)
tran 2n 6u
let itail = i(vtankp) + i(vtankn)

* gate at the window's release: the switch's own step, and what is left for Rf and Cf to settle
let half = 0.5 * v(vdd)[0]
let dgate = v(xdut.gate) - v(xdut.ref)
meas tran topen when v(xdut.xfilter.en)=half fall=1
meas tran dpre find dgate at={topen - 20n}
meas tran dpost find dgate at={topen + 300n}
meas tran gate_release find v(xdut.gate) at={topen + 300n}
let window_us = 1e6 * (topen - 2u)
let gate_step_uv = 1e6 * abs(dpost - dpre)
let gate_offset_mv = 1e3 * (gate_release - $gate_final)
echo "window_us = $&window_us"
echo "gate_step_uv = $&gate_step_uv"
echo "gate_offset_mv = $&gate_offset_mv"

linearize itail
wrdata wake_bias.txt itail
.endc
.end
