tune: frequency and swing of each band code at four vtune points
.param pdlevel=0 release=1 bit1=0 bit0=0 tune=0.2
.include bench/fixture.spice

.ic v(xdut.tankp)={vdd+0.2} v(xdut.tankn)={vdd-0.2}
* and the varactor gates with the charge that the tank's swing leaves on their coupling capacitors
.ic v(xdut.xvco.xcore.varp)={tune+0.15} v(xdut.xvco.xcore.varn)={tune-0.15}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach bit1 0 1
  foreach bit0 0 1
    foreach tune 0.2 0.5 0.9 1.6
      alterparam bit1 = $bit1
      alterparam bit0 = $bit0
      alterparam tune = $tune
      reset
      tran 4p 35n 15n 4p
      linearize v(outp) v(outn)
      wrdata tune-{$bit1}{$bit0}-{$tune}.txt v(outp) v(outn)
      destroy all
    end
  end
end
.endc
.end
