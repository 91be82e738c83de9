bias operating point with stand-in loads

xdut vdd vss pdl iref casc vbf idly vbank vocm bias

* supplies
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vpdl pdl 0 0
vtank tank 0 {vdd}
vfol fol 0 0.8
vdly idly 0 0.9
viref iref ref 0

* core reference diode, tail and cascode
xref ref ref vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xtail tn ref vss vss sky130_fd_pr__nfet_01v8 L=1 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
+ nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0 mult=1 m=1
xcasc tank casc tn vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29.0 as=30.45 pd=250.8 ps=262.32
+ nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1

* follower sinks
xsinkp fol vbf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25 ad=7.25 as=7.83 pd=65.8 ps=70.68
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1
xsinkn fol vbf vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=50 nf=25 ad=7.25 as=7.83 pd=65.8 ps=70.68
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vdd) i(viref) i(vtank) i(vfol) i(vdly) v(ref) v(casc) v(vbf) v(vbank) v(vocm) v(tn)
save @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]

* Every bias device that carries current in saturation; the start-up devices
* (xm5 to xm7) and the power-down switches (xm8 to xm13, xm24, xm27) are left out
set pfets = ( xm1 xm2 xm14 xm15 xm19 xm29 xm31 xm32 )
set plain_pfets = ( xm17 xm22 xm26 )
set nfets = ( xm3 xm4 xm16 xm18 xm23 xm25 xm28 xm30 xm33 )
foreach dev $pfets
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
foreach dev $plain_pfets
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
end
foreach dev $nfets
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
tran 5n 20u

meas tran ibias avg i(vdd) from=18u to=20u
meas tran iref avg i(viref) from=18u to=20u
meas tran itank avg i(vtank) from=18u to=20u
meas tran ifol avg i(vfol) from=18u to=20u
meas tran idly avg i(vdly) from=18u to=20u
meas tran vrefd avg v(ref) from=18u to=20u
meas tran vcasc avg v(casc) from=18u to=20u
meas tran vvbf avg v(vbf) from=18u to=20u
meas tran vvbank avg v(vbank) from=18u to=20u
meas tran vvocm avg v(vocm) from=18u to=20u
meas tran vtn avg v(tn) from=18u to=20u

let tail_margin_mv = 1000 * (vtn - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat][length(v(tn)) - 1])

* least Vds - Vdsat at the end
let hmin = 10
set worst = none
foreach dev $pfets
  let h = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let hend = h[length(h) - 1]
  if hend < hmin
    let hmin = hend
    set worst = $dev
  end
end
foreach dev $plain_pfets
  let h = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let hend = h[length(h) - 1]
  if hend < hmin
    let hmin = hend
    set worst = $dev
  end
end
foreach dev $nfets
  let h = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let hend = h[length(h) - 1]
  if hend < hmin
    let hmin = hend
    set worst = $dev
  end
end

let ibias_ua = -1e6 * ibias
let iref_ua = 1e6 * iref
let itail_ma = -1e3 * itank
let ibf_ua = -0.5e6 * ifol
let idly_ua = 1e6 * idly
let headroom_min_mv = 1000 * hmin
echo "ibias_ua = $&ibias_ua"
echo "iref_ua = $&iref_ua"
echo "itail_ma = $&itail_ma"
echo "ibf_ua = $&ibf_ua"
echo "idly_ua = $&idly_ua"
echo "vref_v = $&vrefd"
echo "casc_v = $&vcasc"
echo "vbf_v = $&vvbf"
echo "vbank_v = $&vvbank"
echo "vocm_v = $&vvocm"
echo "tail_margin_mv = $&tail_margin_mv"
echo "headroom_min_mv = $&headroom_min_mv"
echo "least headroom in $worst"
.endc
.end
