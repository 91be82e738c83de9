vtune_step: frequency settling after a 0.2 V step of vtune at band 01
.include spice/inductor.spice
.include spice/vco.spice
.include spice/tamedtank.spice
.include bench/divider.spice

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* drivers through their source impedance; vtune steps 0.8 to 1.0 V at 40 ns
vpd pddrv 0 0
rpd pddrv pd 1k
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 pwl(0 0.8 40n 0.8 40.1n 1.0)
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune outp outn tamedtank
xdiv outp outn vdl 0 divider

* Pre-charge the tank, and the varactor gates by three quarters as much, so that the
* coupling capacitors start near their running charge and no offset decays through R1 and R2
.ic v(xdut.tankp)={vdd+0.2} v(xdut.tankn)={vdd-0.2}
.ic v(xdut.xvco.xcore.varp)=0.95 v(xdut.xvco.xcore.varn)=0.65

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* A 5 ps step keeps 80 points a cycle. The record covers the R1 and R2 time constant;
* a slower tail makes the post script fail rather than report short
tran 5p 0.9u 20n 5p
wrdata vtune_step.txt v(outp) v(outn)
.endc
.end
