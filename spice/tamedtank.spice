* tamedtank: the VCO and its off-core inductor

.subckt tamedtank vdd vss pd b1 b0 vtune outp outn
xvco vdd vss pd b1 b0 vtune tankp tankn outp outn vco
xinductor tankp tankn vdd inductor
.ends tamedtank
