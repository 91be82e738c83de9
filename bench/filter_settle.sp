tail_filter alone: tail current settling after power-down, with ideal bias sources
* The filter's load is a copy of the core's reference diode with its cascode and a tail
* device of W 500 um, L 1 um with its cascode. The bias block is replaced by ideal sources
* at its nominal values (bias operating point at tt): the reference current of 30 uA into
* ref, 2 uA into idly with 0.2 V of compliance, and casc_raw at 1.22 V through 5 kohm. Like
* the bias, each is off while pdl is high. pd falls at 2 us, after 2 us of power-down.
.param tpd = 2u
.param iref = 30u
.param idly = 2u
.param vcasc = 1.22

xfilt vdd vss pd pdl ref gate idly casc_raw casc tail_filter

* supplies and pd driver
vdd vdd 0 {vdd}
vss vss 0 0
vtank tank 0 {vdd}
vdrv drv 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 100p} 0)
rdrv drv pd 1k

* ideal bias, on while pdl is low
bref vdd ref i = {iref} * 0.5 * (1 - tanh((v(pdl) - 0.5 * v(vdd)) / 0.05))
bdly vdd idly i = {idly} * 0.5 * (1 - tanh((v(pdl) - 0.5 * v(vdd)) / 0.05)) * min(1, max(0, (v(vdd) - v(idly)) / 0.2))
bcasc craw 0 v = {vcasc} * 0.5 * (1 - tanh((v(pdl) - 0.5 * v(vdd)) / 0.05))
rcasc craw casc_raw 5k

* core reference diode with its cascode, tail with its cascode
.include bench/tail_load.spice

.control
set num_threads=1
save i(vtank) v(pd) v(pdl) v(gate) v(ref) v(xfilt.en)
tran 2n 22u
let half = 0.5 * v(pd)[0]
let itail = -i(vtank)

* the tail's final current, and the last instant outside 2 % of it
meas tran ifinal avg itail from=20u to=22u
meas tran tfall when v(pd)=half fall=1
meas tran topen when v(xfilt.en)=half fall=1
let err = abs(itail / ifinal - 1)
let late = (err gt 0.02) * time
let settle_us = 1e6 * (vecmax(late) - tfall)
let window_us = 1e6 * (topen - tfall)
let itail_ma = 1e3 * ifinal
echo "settle_us = $&settle_us"
echo "window_us = $&window_us"
echo "itail_ma = $&itail_ma"
.endc
.end
