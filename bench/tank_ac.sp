tank_ac: tank capacitance, loss and start-up margin on each band code
.include spice/inductor.spice
.include spice/vco.spice
.include bench/divider.spice
.param bit1=0 bit0=0

* supplies
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* drivers through their source impedance
vpd pddrv 0 0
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

* unit test current across the tank, and across a lone inductor to take its part out
itank tankn tankp dc 0 ac 1
xreference refp refn vdd inductor
ireference refn refp dc 0 ac 1

.control
set least = 1e9
foreach bit1 0 1
  foreach bit0 0 1
    alterparam bit1 = $bit1
    alterparam bit0 = $bit0
    reset

    * pair transconductance at the awake operating point
    op
    let gm = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
    let gds = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
    set gm = "$&gm"
    set gds = "$&gds"

    * The tank admittance holds the pair's -gm/2, so the loss is its real part plus gm/2
    ac lin 141 1.8g 3.2g
    let ytank = 1 / (v(tankp) - v(tankn))
    let yinductor = 1 / (v(refp) - v(refn))
    let omega = 2 * pi * real(frequency)
    let capacitance = imag(ytank - yinductor) / omega
    let loss = real(ytank) + $gm / 2
    let susceptance = imag(ytank)
    meas ac tank_cap_farad find capacitance at=2.44e9
    meas ac tank_loss_siemens find loss at=2.44e9
    meas ac tank_resonance_hz when susceptance=0

    let cap_pf = tank_cap_farad * 1e12
    let rp = 1 / tank_loss_siemens
    let margin = $gm * rp / 2
    let gm_ms = $gm * 1e3
    let gds_ms = $gds * 1e3
    let resonance_ghz = tank_resonance_hz / 1e9
    echo "tank_cap_{$bit1}{$bit0}_pf = $&cap_pf"
    echo "tank_rp_{$bit1}{$bit0}_ohm = $&rp"
    echo "tank_resonance_{$bit1}{$bit0}_ghz = $&resonance_ghz"
    echo "pair_gm_{$bit1}{$bit0}_ms = $&gm_ms"
    echo "pair_gds_{$bit1}{$bit0}_ms = $&gds_ms"
    echo "startup_margin_{$bit1}{$bit0} = $&margin"
    if margin < $least
      set least = "$&margin"
    end
    destroy all
  end
end
echo "startup_margin = $least"
.endc
.end
