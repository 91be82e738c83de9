wakefull: whole wake-up of tamedtank from power-down to steady oscillation
.param pdlevel=1 release=1u bit1=0 bit0=1 tune=0.9
.include bench/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xvco.gate) i(vdd) v(xdut.xvco.vbank)
tran 10p 5u 0 10p
meas tran outp_final_vpp pp v(outp) from=4.9u to=5u
linearize v(outp) v(outn) v(xdut.xvco.gate) i(vdd) v(xdut.xvco.vbank)
wrdata wakefull.txt v(outp) v(outn) v(xdut.xvco.gate) i(vdd) v(xdut.xvco.vbank)
.endc
.end
