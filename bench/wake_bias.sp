wake_bias: tail current settling after power-down is released
.include spice/vco.spice
.include bench/divider.spice
.param pdlevel=0

* The tank is shorted to vdd through two meters, so the tail current reads directly
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vtankp vdd tankp 0
vtankn vdd tankn 0

* pd high for 2 us, released at 2 us with a 100 ps edge through 1 kohm
vpd pddrv 0 dc {pdlevel} pwl(0 {vdd} 2u {vdd} 2.0001u 0)
rpd pddrv pd 1k
vb1 b1drv 0 0
rb1 b1drv b1 1k
vb0 b0drv 0 {vdd}
rb0 b0drv b0 1k
vtune tunedrv 0 0.9
rtune tunedrv vtune 1k
ctune vtune 0 10p

xdut vdd 0 pd b1 b0 vtune tankp tankn outp outn vco
xdiv outp outn vdl 0 divider

.control
set wr_singlescale
set wr_vecnames

* final value from the awake operating point
op
let itail_final = i(vtankp) + i(vtankn)
let itail_final_ma = itail_final * 1e3
echo "itail_final_ma = $&itail_final_ma"
destroy all

save i(vtankp) i(vtankn)
tran 2n 6u
let itail = i(vtankp) + i(vtankn)
linearize itail
wrdata wake_bias.txt itail
.endc
.end
