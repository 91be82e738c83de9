tune_slope: frequency along a vtune ramp on the highest and the lowest band code
.param pdlevel=0 release=1 bit1=0 bit0=0 tune=0.2
.include bench/fixture.spice

.ic v(xdut.tankp)={vdd+0.2} v(xdut.tankn)={vdd-0.2}
.ic v(xdut.xvco.xcore.varp)={tune+0.15} v(xdut.xvco.xcore.varn)={tune-0.15}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vtune)
foreach bit 0 1
  alterparam bit1 = $bit
  alterparam bit0 = $bit
  reset

  * One ramp a code instead of held points, so that the record is continuous in vtune.
  * The driver goes on to 2.0 V because vtune lags it by about 18 ns (1 kohm into
  * 10 pF and the varactor branches) and must pass 1.6 V before the run ends.
  alter @vtune[pwl] = [ 0 0.2 10n 0.2 100n 2.0 ]
  tran 4p 104n 0 4p
  linearize v(outp) v(outn) v(vtune)
  wrdata slope-{$bit}{$bit}.txt v(outp) v(outn) v(vtune)
  destroy all
end
.endc
.end
