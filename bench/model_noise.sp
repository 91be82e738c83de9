model_noise: noise across the tank, tail current noise and varactor gate noise, band 01, vtune 0.9 V
.include spice/inductor.spice
.include spice/vco.spice
.include bench/divider.spice
.param pdlevel=1

* supplies; the centre tap's meter reads the tail current
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vtap vdd tap 0
htail itail 0 vtap 1

* drivers through their source impedance
vpd pddrv 0 {pdlevel*vdd}
rpd pddrv pd 1k
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 dc 0.9 ac 1
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco
xinductor tankp tankn tap inductor
xdiv outp outn vdl 0 divider

* The latch also has an unstable solution with pdl part-way up, which an operating point can land on,
* so it is held cleared while pd is low
sclear xdut.xfilter.q 0 clear 0 opclear
vclear clear 0 {1 - pdlevel}
.model opclear sw vt=0.5 vh=0.1 ron=1k roff=1e15

* test current across the tank, and the mean of the two varactor gates, which sets the frequency
itank tankn tankp dc 0 ac 1
bgate gatemean 0 v = 0.5 * (v(xdut.xcore.varp) + v(xdut.xcore.varn))

.control
* powered down: the tank's own noise, referred to a current across it
op
noise v(tankp, tankn) itank lin 1 2.44g 2.44g
setplot noise1
let tank_off = inoise_spectrum
echo "tank_noise_off = $&tank_off"
destroy all

* running, at the balanced operating point
alterparam pdlevel = 0
reset
op
if v(xdut.pdl) gt 0.1
  echo "model_noise: the operating point has pd low but pdl high"
  quit 1
end
let itail_ma = i(vtap) * 1e3
echo "itail_ma = $&itail_ma"
let tail_node_v = v(xdut.xcore.tail)
echo "tail_node_v = $&tail_node_v"
destroy all

noise v(tankp, tankn) itank lin 1 2.44g 2.44g
setplot noise1
let tank_on = inoise_spectrum
echo "tank_noise_on = $&tank_on"
destroy all

* Tail current at the offset, and its thermal floor at 300 MHz. The floor stands in for the noise at
* twice the carrier, because there the tank and the tail node carry the pair's noise to the tap as well.
noise v(itail) vtune lin 2 1meg 300meg
setplot noise1
let tail_offset = onoise_spectrum[0]
let tail_thermal = onoise_spectrum[1]
echo "tail_noise_offset = $&tail_offset"
echo "tail_noise_thermal = $&tail_thermal"
destroy all

noise v(gatemean) vtune lin 1 1meg 1meg
setplot noise1
let varactor = onoise_spectrum
echo "varactor_noise = $&varactor"
.endc
.end
