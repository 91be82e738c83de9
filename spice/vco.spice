* tamedtank without its inductor: core, bias, tail filter and followers

.subckt vco vdd vss pd b1 b0 vtune tankp tankn outp outn
xcore tankp tankn vtune b1 b0 ref gate casc vbank vdd vss vco_core
xbias vdd vss pdl ref casc_raw vbf idly vbank vocm bias
xfilter vdd vss pd pdl ref gate idly casc_raw casc tail_filter
xfollowp vdd vss tankp outp vbf vocm follower
xfollown vdd vss tankn outn vbf vocm follower
.ends vco
