* tamedtank with its drivers and the divider load; decks set pdlevel, release, bit1, bit0 and tune
.include spice/inductor.spice
.include spice/vco.spice
.include spice/tamedtank.spice
.include bench/divider.spice

* supplies; the divider has its own, so only the IP's vdd is read
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* drivers through their source impedance
* pd starts at pdlevel and falls at release with a 100 ps edge
vpd pddrv 0 pwl(0 {pdlevel*vdd} {release} {pdlevel*vdd} {release+100p} 0)
rpd pddrv pd 1k
vb1 b1drv 0 {bit1*vdd}
rb1 b1drv b1 1k
vb0 b0drv 0 {bit0*vdd}
rb0 b0drv b0 1k

* vtune as from a loop filter
vtune tunedrv 0 {tune}
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune outp outn tamedtank
xdiv outp outn vdl 0 divider

* The window's capacitor idly is held only by a current source into transistors that are off,
* so the operating point starts Newton's iteration where the circuit settles: at vdd awake,
* with the window closed, and at vss in power-down. Without the hint it can fall back to a
* transient operating point a few nanoseconds into a wake, with the bypass still closed.
.nodeset v(xdut.xvco.idly)={(1 - pdlevel) * vdd}
