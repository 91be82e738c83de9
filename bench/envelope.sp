envelope: oscillation growing from tank noise with the bias settled
.param pdlevel=0 release=1 bit1=0 bit0=1 tune=0.9 kick=0
.include bench/fixture.spice

* The latch also has an unstable solution with pdl part-way up, which an operating point can land on.
* The switch holds it cleared for the operating points of op and noise, and opens for the transient,
* whose own operating point holds q at vss through .ic instead, so that nothing ideal touches the
* latch while the oscillation grows.
sclear xdut.xvco.xfilter.q 0 clear 0 opclear
vclear clear 0 dc 1 pwl(0 0)
.model opclear sw vt=0.5 vh=0.1 ron=1k roff=1e15
.ic v(xdut.xvco.xfilter.q)=0

* Seeded noise kick across the tank, held for 20 ps a sample
ikick xdut.tankp xdut.tankn dc 0 ac 1 trrandom(2 20p 0 {kick} 0)

.control
set wr_singlescale
set wr_vecnames

* bias of the awake operating point, which the wake bench compares across its decks
op
let ref_mv = 1e3 * v(xdut.xvco.ref)
let casc_mv = 1e3 * v(xdut.xvco.casc)
let vocm_mv = 1e3 * v(xdut.xvco.vocm)
echo "ref_mv = $&ref_mv"
echo "casc_mv = $&casc_mv"
echo "vocm_mv = $&vocm_mv"
destroy all

* Size the kick from the tank's own noise, referred to a current across it.
* A sample-and-hold sequence of sigma s and period ts has a one-sided density of 2 s^2 ts.
noise v(xdut.tankp, xdut.tankn) ikick lin 1 2.44g 2.44g
setplot noise1
let density = inoise_spectrum
let sigma = density / sqrt(2 * 20e-12)
let kick_na = sigma * 1e9
echo "kick_na = $&kick_na"
alterparam kick = $&sigma
reset

save v(outp) v(outn) v(xdut.tankp) v(xdut.tankn) v(xdut.xvco.pdl)
tran 2p 70n 0 2p

* a latch upset shows as pdl rising after the release
meas tran pdl_start find v(xdut.xvco.pdl) at=0
meas tran pdl_peak max v(xdut.xvco.pdl)
let pdl_start_mv = 1e3 * pdl_start
let pdl_peak_mv = 1e3 * pdl_peak
echo "pdl_start_mv = $&pdl_start_mv"
echo "pdl_peak_mv = $&pdl_peak_mv"
linearize v(outp) v(outn) v(xdut.tankp) v(xdut.tankn)
wrdata envelope.txt v(outp) v(outn) v(xdut.tankp) v(xdut.tankn)
.endc
.end
