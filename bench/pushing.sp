pushing: frequency against the IP's supply at band 01
.include spice/inductor.spice
.include spice/vco.spice
.include spice/tamedtank.spice
.include bench/divider.spice
.param push=0 tune=0.9

* The IP's supply moves by push; the divider keeps its own
vdd vdd 0 {vdd+push}
vdl vdl 0 {vdd}

* drivers through their source impedance, logic high on the IP's supply
vpd pddrv 0 0
rpd pddrv pd 1k
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd+push}
rb0 b0drv b0 1k
vtune tunedrv 0 {tune}
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune outp outn tamedtank
xdiv outp outn vdl 0 divider

* Pre-charge the tank, and the varactor gates by three quarters as much, so that the
* coupling capacitors start near their running charge and no offset decays through R1 and R2
.ic v(xdut.tankp)={vdd+push+0.2} v(xdut.tankn)={vdd+push-0.2}
.ic v(xdut.xvco.xcore.varp)={tune+0.15} v(xdut.xvco.xcore.varn)={tune-0.15}

.control
set wr_singlescale
set wr_vecnames
foreach tune 0.2 0.9 1.6
  foreach push -0.02 0 0.02
    alterparam tune = $tune
    alterparam push = $push
    reset
    save v(outp) v(outn)
    tran 2p 50n 30n 2p
    wrdata pushing-{$tune}-{$push}.txt v(outp) v(outn)
    destroy all
  end
end
.endc
.end
