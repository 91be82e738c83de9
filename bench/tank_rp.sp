tank_rp: tank loss and capacitance at its own resonance, read at the pins alone
.include spice/inductor.spice
.include spice/vco.spice
.include bench/divider.spice
.param bit1=1 bit0=1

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

* unit test current across the tank
itank tankn tankp dc 0 ac 1

.control
op
* The extracted core keeps no device names, so this reads the tank at its pins only: the real
* part holds the pair's -gm/2, which the record adds back from a schematic run of tank_ac.
ac lin 281 1.8g 3.2g
let ytank = 1 / (v(tankp) - v(tankn))
let susceptance = imag(ytank)
let conductance = real(ytank)
meas ac tank_resonance_hz when susceptance=0
let f0 = tank_resonance_hz
meas ac tank_net_siemens find conductance at=$&f0
let resonance_ghz = tank_resonance_hz / 1e9
let net_ms = tank_net_siemens * 1e3
echo "tank_resonance_ghz = $&resonance_ghz"
echo "tank_net_ms = $&net_ms"
.endc
.end
