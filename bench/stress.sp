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
set nodes = ( $nodes xdut.xvco.casc xdut.xvco.gate xdut.xvco.vbank xdut.xvco.vbf )
set nodes = ( $nodes xdut.xvco.xcore.tail xdut.xvco.xcore.mid xdut.xvco.xcore.varp xdut.xvco.xcore.varn )
set nodes = ( $nodes xdut.xvco.xcore.plate0p xdut.xvco.xcore.plate0n )
set nodes = ( $nodes xdut.xvco.xcore.plate1p xdut.xvco.xcore.plate1n )
set nodes = ( $nodes xdut.xvco.xcore.pbias0 xdut.xvco.xcore.pbias1 )
set nodes = ( $nodes xdut.xvco.xfollowp.source xdut.xvco.xfollown.source )

* codes 00 and 11 set both bits alike
foreach bit 0 1
  foreach tune 0.2 1.6
    alterparam bit1 = $bit
    alterparam bit0 = $bit
    alterparam tune = $tune
    reset
    save $nodes
    tran 2p 45n 25n 2p
    wrdata stress-{$bit}{$bit}-{$tune}.txt $nodes
    destroy all
  end
end
.endc
.end
