dip: tamedtank running through a supply dip to 1.2 V for 1 us, pd low
.include spice/inductor.spice
.include spice/vco.spice
.include bench/divider.spice
.param low=1.2 start=0.3u width=1u edge=10n

* The IP's supply dips with edges of 10 ns; the divider keeps its own supply
vdd vdd 0 pwl(0 {vdd} {start} {vdd} {start + edge} {low} {start + edge + width} {low} {start + 2*edge + width} {vdd})
vdl vdl 0 {vdd}

* The band bits come from logic on the dipping supply, vtune from a loop filter on its own
rpd 0 pd 1k
rb1 0 b1 1k
rb0 vdd b0 1k
vtune tunedrv 0 0.9
rtune tunedrv vtune 1k
ctune vtune 0 10p

* The centre tap is fed through a meter, whose mean over a cycle is the tail current
xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco
vtap vdd tap 0
xinductor tankp tankn tap inductor
xdiv outp outn vdl 0 divider

* Start near full swing, as bench osc does
.ic v(tankp)={vdd+0.2} v(tankn)={vdd-0.2}
.ic v(xdut.xcore.varp)=1.05 v(xdut.xcore.varn)=0.75
* and with the latch cleared, held for the operating point only
.ic v(xdut.xfilter.q)=0

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(outp) v(outn) i(vtap) v(xdut.gate) v(xdut.xfilter.dn) v(xdut.xfilter.en) v(xdut.pdl)

* 3 us after the supply is back
tran 10p 4.32u 0 10p
meas tran dn_min min v(xdut.xfilter.dn)
meas tran pdl_peak max v(xdut.pdl)
let dn_min_mv = 1e3 * dn_min
let pdl_peak_mv = 1e3 * pdl_peak
echo "dn_min_mv = $&dn_min_mv"
echo "pdl_peak_mv = $&pdl_peak_mv"

linearize v(vdd) v(outp) v(outn) i(vtap) v(xdut.gate) v(xdut.xfilter.dn) v(xdut.xfilter.en)
wrdata dip.txt v(vdd) v(outp) v(outn) i(vtap) v(xdut.gate) v(xdut.xfilter.dn) v(xdut.xfilter.en)
.endc
.end
