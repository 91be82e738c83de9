sleep: tamedtank held in power-down
.param pdlevel=1 release=1 bit1=0 bit0=1 tune=0.9
.include bench/fixture.spice

.control
save i(vdd) i(vdl)
tran 1n 2u
meas tran isleep avg i(vdd) from=1u to=2u
meas tran idivider avg i(vdl) from=1u to=2u
let isleep_ua = -isleep * 1e6
let idivider_ua = -idivider * 1e6
echo "isleep_ua = $&isleep_ua"
echo "idivider_ua = $&idivider_ua"
.endc
.end
