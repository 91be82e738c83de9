tail settling after power-down, through the filter bypass
* With pulse > 0 a pd pulse of that width follows at 20 us, from steady running;
* its settling counts from the end of the pulse.
.param pulse = 0
.param tp = 20u
.param pw = {max(pulse, 1n)}
.param ph = {pulse > 0 ? vdd : 0}

xbias vdd vss pdl ref casc_raw vbf idly vbank vocm bias
xfilt vdd vss pd pdl ref gate idly casc_raw casc tail_filter

* supplies and pd driver
vdd vdd 0 {vdd}
vss vss 0 0
vtank tank 0 {vdd}
vdrv drv 0 pwl(0 {vdd} 100p 0 {tp} 0 {tp + 100p} {ph} {tp + 100p + pw} {ph} {tp + 200p + pw} 0)
rdrv drv pd 1k
vpulse pulse_width 0 {pulse}

* core reference diode with its cascode, tail with its cascode, wire
.include bench/tail_load.spice
cwref ref vss 20f
cwgate gate vss 20f

* follower sinks
xsinkp vdd vbf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25 ad=7.25 as=7.83 pd=65.8 ps=70.68
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xsinkn vdd vbf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25 ad=7.25 as=7.83 pd=65.8 ps=70.68
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vtank) v(pd) v(pdl) v(ref) v(gate) v(idly) v(xfilt.en) v(pulse_width)
tran 2n 30u
let half = 0.5 * v(pd)[0]
let itail = -i(vtank)
let pulse = v(pulse_width)[0]
let dgate = v(gate) - v(ref)

* wake from a long power-down
meas tran ifinal avg itail from=19u to=20u
let err = abs(itail / ifinal - 1)
let late = (err gt 0.02) * (time lt 20u) * time
let tsettle = vecmax(late)
meas tran tpdl when v(pdl)=half fall=1
meas tran topen when v(xfilt.en)=half fall=1
meas tran dpre find dgate at={topen - 20n}
meas tran dpost find dgate at={topen + 300n}
let fine = (err gt 0.005) * (time lt topen) * time
let bias_settle_us = 1e6 * tsettle
let window_margin_us = 1e6 * (topen - vecmax(fine))
let window_us = 1e6 * (topen - tpdl)
let gate_step_uv = 1e6 * abs(dpost - dpre)
let itail_ma = 1e3 * ifinal
echo "bias_settle_us = $&bias_settle_us"
echo "window_us = $&window_us"
echo "gate_step_uv = $&gate_step_uv"
echo "window_margin_us = $&window_margin_us"
echo "itail_ma = $&itail_ma"

* recovery from a pd pulse, against the same steady value; 0 if the tail stays within 2 %
if pulse gt 0
  let late2 = (err gt 0.02) * (time gt 20u) * time
  let tset = vecmax(late2)
  meas tran tup when v(pdl)=half rise=1 from=20u
  meas tran tdown when v(pdl)=half fall=1 from=20u
  meas tran topen2 when v(xfilt.en)=half fall=1 from=20u
  meas tran cdrel find v(idly) at=tdown
  meas tran dpre2 find dgate at={topen2 - 20n}
  meas tran dpost2 find dgate at={topen2 + 300n}
  let pulse_settle_us = 1e6 * max(tset - 20u - pulse, 0)
  let pdl_high_ns = 1e9 * (tdown - tup)
  let pulse_window_us = 1e6 * (topen2 - tdown)
  let cd_release_mv = 1e3 * abs(cdrel)
  let pulse_step_uv = 1e6 * abs(dpost2 - dpre2)
  echo "pulse_settle_us = $&pulse_settle_us"
  echo "pdl_high_ns = $&pdl_high_ns"
  echo "pulse_window_us = $&pulse_window_us"
  echo "cd_release_mv = $&cd_release_mv"
  echo "pulse_step_uv = $&pulse_step_uv"
end
.endc
.end
