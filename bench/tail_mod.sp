tail_mod: the tail current's pull on frequency, stepped at the tail gate, and the tail's noise at 1 MHz
.param bit1=0 bit0=1 tune=0.9 dgate=0
.include spice/inductor.spice
.include bench/divider.spice

* spice/vco.spice with a source in series with the tail gate. Noise on that gate reaches the tail as a
* slow current, and at 1 MHz the tank's envelope (a few ns) follows it, so steps of the source read
* df/dItail as a 1 MHz modulation would.
.subckt vco_stepped vdd vss pd b1 b0 vtune tankp tankn outp outn
xcore tankp tankn vtune b1 b0 ref gatecore casc vbank vdd vss vco_core
vstep gatecore gate {dgate}
xbias vdd vss pdl ref casc_raw vbf idly vbank vocm bias
xfilter vdd vss pd pdl ref gate idly casc_raw casc tail_filter
xfollowp vdd vss tankp outp vbf vocm follower
xfollown vdd vss tankn outn vbf vocm follower
.ends vco_stepped

* supplies; the centre tap's meter reads the tail current
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vtap vdd tap 0
htail itail 0 vtap 1

* drivers through their source impedance; pd is low
vpd pd 0 0
vb1 b1drv 0 {bit1*vdd}
rb1 b1drv b1 1k
vb0 b0drv 0 {bit0*vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 dc {tune} ac 1
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco_stepped
xinductor tankp tankn tap inductor
xdiv outp outn vdl 0 divider

* The latch also has an unstable solution with pdl part-way up, which an operating point can land on,
* so it is held cleared, as pd is low throughout
sclear xdut.xfilter.q 0 clear 0 opclear
vclear clear 0 1
.model opclear sw vt=0.5 vh=0.1 ron=1k roff=1e15

* start near full swing, as bench osc does
.ic v(tankp)={vdd+0.2} v(tankn)={vdd-0.2}
.ic v(xdut.xcore.varp)={tune+0.15} v(xdut.xcore.varn)={tune-0.15}

.control
* the tail current's noise at 1 MHz, at the operating point with no step
op
if v(xdut.pdl) gt 0.1
  echo "tail_mod: the operating point has pd low but pdl high"
  quit 1
end
noise v(itail) vtune lin 1 1meg 1meg
setplot noise1
let tail_offset = onoise_spectrum
echo "tail_noise_offset = $&tail_offset"
destroy all

* Three steps of the tail gate, about -5, 0 and +5 % of the tail current
set wr_singlescale
set wr_vecnames
foreach step -0.006 0 0.006
  alterparam dgate = $step
  reset
  save v(outp) v(outn) i(vtap)
  tran 2p 100n 0 2p
  linearize v(outp) v(outn) i(vtap)
  wrdata tail_mod_$step v(outp) v(outn) i(vtap)
  destroy all
end
.endc
.end
