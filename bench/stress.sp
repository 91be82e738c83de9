stress: largest oxide and junction voltage on the tank-side devices while running
.param pdlevel=0 release=1 bit1=0 bit0=0 tune=0.2
.include bench/fixture.spice

* Pre-charge the tank, and the varactor gates by three quarters as much, so that the
* coupling capacitors start near their running charge and no offset decays through R1 and R2
.ic v(xdut.tankp)={vdd+0.2} v(xdut.tankn)={vdd-0.2}
.ic v(xdut.xvco.xcore.varp)={tune+0.15} v(xdut.xvco.xcore.varn)={tune-0.15}

.control
set wr_singlescale
set wr_vecnames
set nodes = ( vdd vtune b0 b1 outp outn xdut.tankp xdut.tankn )
set nodes = ( $nodes xdut.xvco.casc xdut.xvco.gate xdut.xvco.ref xdut.xvco.vbank xdut.xvco.vbf )
set nodes = ( $nodes xdut.xvco.xcore.tail xdut.xvco.xcore.mid xdut.xvco.xcore.refmid )
set nodes = ( $nodes xdut.xvco.xcore.varp xdut.xvco.xcore.varn )
set nodes = ( $nodes xdut.xvco.xcore.plate0p xdut.xvco.xcore.plate0n )
set nodes = ( $nodes xdut.xvco.xcore.plate1p xdut.xvco.xcore.plate1n )
set nodes = ( $nodes xdut.xvco.xcore.pbias0 xdut.xvco.xcore.pbias1 )
set nodes = ( $nodes xdut.xvco.xcore.switch0 xdut.xvco.xcore.switch1 )
set nodes = ( $nodes xdut.xvco.xfollowp.source xdut.xvco.xfollown.source )

* Every code: an on bit sees the most swing in 01 and 10, where the other bit is off
foreach bit1 0 1
  foreach bit0 0 1
    foreach tune 0.2 1.6
      alterparam bit1 = $bit1
      alterparam bit0 = $bit0
      alterparam tune = $tune
      reset
      save $nodes
      tran 4p 35n 15n 4p
      wrdata stress-{$bit1}{$bit0}-{$tune}.txt $nodes
      destroy all
    end
  end
end
.endc
.end
