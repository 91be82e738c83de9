model_tank: tank admittance against vtune on each band code, powered down and running
.include spice/inductor.spice
.include spice/vco.spice
.include bench/divider.spice
.param bit1=0 bit0=0 pdlevel=1

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* drivers through their source impedance
vpd pddrv 0 {pdlevel*vdd}
rpd pddrv pd 1k
vb1 b1drv 0 {bit1*vdd}
rb1 b1drv b1 1k
vb0 b0drv 0 {bit0*vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 0.9
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco
xinductor tankp tankn vdd inductor
xdiv outp outn vdl 0 divider

* The latch also has an unstable solution with pdl part-way up, which an operating point can land on,
* so it is held cleared while pd is low
sclear xdut.xfilter.q 0 clear 0 opclear
vclear clear 0 {1 - pdlevel}
.model opclear sw vt=0.5 vh=0.1 ron=1k roff=1e15

* unit test current across the tank, and across a lone inductor to take its part out
itank tankn tankp dc 0 ac 1
xreference refp refn vdd inductor
ireference refn refp dc 0 ac 1

.control
* One row per state, code, vtune and frequency. The extracted core keeps no device names, so every
* figure is read at the tank's pins and at the varactor gates (nets varp and varn).
set wr_singlescale
set appendwrite
foreach state 1 0
  foreach bit1 0 1
    foreach bit0 0 1
      alterparam pdlevel = $state
      alterparam bit1 = $bit1
      alterparam bit0 = $bit0
      reset
      foreach tune 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
        alter vtune dc = $tune
        op
        if $state eq 0
          if v(xdut.pdl) gt 0.1
            echo "model_tank: the operating point has pd low but pdl high"
            quit 1
          end
        end
        ac lin 25 1.9g 3.1g
        let ytank = 1 / (v(tankp) - v(tankn))
        let yinductor = 1 / (v(refp) - v(refn))
        let gate = (v(xdut.xcore.varp) - v(xdut.xcore.varn)) / (v(tankp) - v(tankn))
        let follower = (v(outp) - v(outn)) / (v(tankp) - v(tankn))
        let ytank_re = real(ytank)
        let ytank_im = imag(ytank)
        let yinductor_re = real(yinductor)
        let yinductor_im = imag(yinductor)
        let gate_re = real(gate)
        let follower_mag = abs(follower)
        let running = ytank_re * 0 + 1 - $state
        let code = ytank_re * 0 + 2 * $bit1 + $bit0
        let vtune_v = ytank_re * 0 + $tune
        wrdata model_tank.txt running code vtune_v ytank_re ytank_im yinductor_re yinductor_im gate_re follower_mag
        destroy all
      end
    end
  end
end
.endc
.end
