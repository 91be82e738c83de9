tank_ac: tank capacitance, loss and start-up margin on each band code and vtune point
.include spice/inductor.spice
.include spice/vco.spice
.include bench/divider.spice
.param bit1=0 bit0=0 pdlevel=0 tune=0.9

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
vtune tunedrv 0 {tune}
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
* The extracted core keeps no device names, so the pair is read at the tank's pins: running, the
* tank's conductance holds its -gm/2 and its output conductance; powered down, only the tank's loss.
* The margin is the running pair's net negative conductance over that loss, 1 at the edge of start-up.
set least = 1e9
set least_point = none
foreach bit1 0 1
  foreach bit0 0 1
    foreach tune_mv 200 900 1600
      alterparam bit1 = $bit1
      alterparam bit0 = $bit0
      let tune = $tune_mv / 1000
      alterparam tune = $&tune
      set point = "{$bit1}{$bit0}_{$tune_mv}mv"

      * powered down: the tank's own loss and capacitance
      alterparam pdlevel = 1
      reset
      op
      ac lin 141 1.8g 3.2g
      let ytank = 1 / (v(tankp) - v(tankn))
      let yinductor = 1 / (v(refp) - v(refn))
      let capacitance = imag(ytank - yinductor) / (2 * pi * real(frequency))
      let conductance = real(ytank)
      let susceptance = imag(ytank)
      meas ac tank_cap_farad find capacitance at=2.44e9
      meas ac tank_resonance_hz when susceptance=0
      let f0 = tank_resonance_hz
      meas ac tank_loss_siemens find conductance at=$&f0
      set loss = "$&tank_loss_siemens"
      set f0 = "$&f0"
      set cap = "$&tank_cap_farad"
      destroy all

      * running, at the same frequency
      alterparam pdlevel = 0
      reset
      op
      if v(xdut.pdl) gt 0.1
        echo "tank_ac: the operating point has pd low but pdl high"
        quit 1
      end
      ac lin 141 1.8g 3.2g
      let conductance = real(1 / (v(tankp) - v(tankn)))
      meas ac running_siemens find conductance at=$f0

      let margin = ($loss - running_siemens) / $loss
      let cap_pf = $cap * 1e12
      let rp = 1 / $loss
      let negative_ms = -running_siemens * 1e3
      let resonance_ghz = $f0 / 1e9
      echo "tank_cap_{$point}_pf = $&cap_pf"
      echo "tank_rp_{$point}_ohm = $&rp"
      echo "tank_resonance_{$point}_ghz = $&resonance_ghz"
      echo "running_negative_{$point}_ms = $&negative_ms"
      echo "startup_margin_{$point} = $&margin"

      * by code alone at vtune 0.9 V, the point that make pex-rc reads
      if $tune_mv = 900
        echo "tank_cap_{$bit1}{$bit0}_pf = $&cap_pf"
        echo "tank_rp_{$bit1}{$bit0}_ohm = $&rp"
        echo "tank_resonance_{$bit1}{$bit0}_ghz = $&resonance_ghz"
        echo "running_negative_{$bit1}{$bit0}_ms = $&negative_ms"
        echo "startup_margin_{$bit1}{$bit0} = $&margin"
      end
      if margin < $least
        set least = "$&margin"
        set least_point = "$point"
      end
      destroy all
    end
  end
end
echo "startup_margin = $least"
echo "Least start-up margin at code and vtune $least_point"
.endc
.end
