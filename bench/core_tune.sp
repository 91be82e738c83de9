core_tune: frequency at both ends of vtune on each band code, core alone on ideal bias
.param bit1=0 bit0=0 tune=0.2
.include spice/inductor.spice
.include bench/divider.spice
* The follower's own netlist has its .subckt line commented, and only listed cells get it
* back, so this deck takes the copy that make netlist writes as a whole subcircuit
.include build/netlist/subckt/follower.spice

vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* bias block's outputs at tt (bias_op bench), held at every corner; gate is tied to ref
iref vdd ref 30.3u
vcasc casc 0 1.217
vbank vbank 0 0.883
vbf vbf 0 0.827
vocm vocm 0 1.225

vb1 b1drv 0 {bit1*vdd}
rb1 b1drv b1 1k
vb0 b0drv 0 {bit0*vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 {tune}
rtune tunedrv vtune 1k
ctune vtune 0 10p

xcore tankp tankn vtune b1 b0 ref ref casc vbank vdd 0 vco_core
xinductor tankp tankn vdd inductor
xfollowp vdd 0 tankp outp vbf vocm follower
xfollown vdd 0 tankn outn vbf vocm follower
xdiv outp outn vdl 0 divider

.ic v(tankp)={vdd+0.2} v(tankn)={vdd-0.2}
* The extracted core names no inner net, so only the tank is pre-charged; the varactor gates
* settle through the 0.5 kohm feed within a few nanoseconds

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach bit1 0 1
  foreach bit0 0 1
    foreach tune 0.2 1.6
      alterparam bit1 = $bit1
      alterparam bit0 = $bit0
      alterparam tune = $tune
      reset
      tran 4p 35n 15n 4p
      linearize v(outp) v(outn)
      wrdata core-{$bit1}{$bit0}-{$tune}.txt v(outp) v(outn)
      destroy all
    end
  end
end
.endc
.end
