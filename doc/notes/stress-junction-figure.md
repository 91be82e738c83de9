# Oxide and junction figure of the stress bench

Row stress_junction reads `stress_max_v`, and the stress bench took that figure as the largest of its three groups, MIMs included.
The MIMs have their own 5 V limit in row stress_mim, so at ff_hot their 2.41 V would have failed stress_junction on its own even with every junction under 1.95 V.
`stress_max_v` now takes the kit and body groups only, which are the oxide and junction terms of the MOS devices (note on device stress against the 1.95 V rule).
The per-point figures (`stress_CODE_VTUNE_v`) and the list of terms over 1.95 V leave the MIMs out in the same way.
The grouping lives in `measure.stress`, with tests that put a MIM above every MOS term.

The figures did not move, because the pair's body terms set the figure at every corner run.
`signoff sim signoff/tamedtank.toml stress --corner tt,ff_hot,ff_cold` on revision 7d2c6cf:

| Corner | stress_max_v | Set by | stress_mim_v |
|---|---|---|---|
| tt | 2.195 V | pair m1, drain to body, code 00, vtune 0.2 V | 2.123 V |
| ff_hot | 2.480 V | pair m1, gate to body, code 01, vtune 0.2 V | 2.407 V |
| ff_cold | 2.268 V | pair m1, drain to body, code 00, vtune 0.2 V | 2.200 V |

Row stress_junction therefore stays unmet and stays in `signoff/pending` with its reason unchanged.
Because `--corner` replaces each row's own corners, that run also judged stress_kit at ff_hot and ff_cold (2.039 and 1.998 V), where row stress_kit_ff holds those corners instead (0.059 and 0.018 V above the supply, met).
