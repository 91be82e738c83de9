osc: tamedtank running at band 01, vtune 0.9 V
.param pdlevel=0 release=1 bit1=0 bit0=1 tune=0.9
.include bench/fixture.spice

* Pre-charge the tank so that the run starts near full swing
.ic v(xdut.tankp)={vdd+0.2} v(xdut.tankn)={vdd-0.2}
* and the varactor gates with the charge that the tank's swing leaves on their coupling capacitors
.ic v(xdut.xvco.xcore.varp)={tune+0.15} v(xdut.xvco.xcore.varn)={tune-0.15}

.control
save v(outp) v(outn) i(vdd) v(xdiv.tail) @m.xdiv.xm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p 60n 0 2p
let vdsat = @m.xdiv.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let margin = v(xdiv.tail) - vdsat
meas tran divider_headroom_v min margin from=40n to=60n
let headroom = divider_headroom_v * 1000
echo "divider_headroom_mv = $&headroom"
set wr_singlescale
set wr_vecnames
linearize v(outp) v(outn) i(vdd)
wrdata osc.txt v(outp) v(outn) i(vdd)
.endc
.end
