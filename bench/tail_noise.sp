tail_noise: tail current noise and varactor gate noise at 1 MHz, awake
.include spice/vco.spice
.include bench/divider.spice

* The tank is held on vdd through one meter, so its current is the tail current
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vtank vdd tank 0
htail itail 0 vtank 1

* drivers through their source impedance
vpd pddrv 0 0
rpd pddrv pd 1k
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 dc 0.9 ac 1
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tank tank outp outn vco

* Awake and steady, the window's capacitor idly has charged to vdd and the bypass is open.
* idly is held only by a current source into transistors that are off, so the operating point
* starts Newton's iteration there; without the hint it can fall back to a transient operating
* point a few nanoseconds into a wake, with the bypass still closed.
.nodeset v(xdut.idly)={vdd}
xdiv outp outn vdl 0 divider

.control
op
let itail_ma = i(vtank) * 1e3
echo "itail_ma = $&itail_ma"
destroy all

* each density goes to a file of name = value lines for the post script
noise v(itail) vtune lin 1 1meg 1meg 1
print all > noise-itail.txt
destroy all

noise v(xdut.casc) vtune lin 1 1meg 1meg 1
print all > noise-casc.txt
destroy all

* The varactor channel is on vss, so its gate voltage alone tunes it
noise v(xdut.xcore.varp) vtune lin 1 1meg 1meg 1
print all > noise-varactor.txt
.endc
.end
