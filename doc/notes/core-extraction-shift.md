# Frequency on the extracted core

Once the core runs from its layout (parasitics "c"), every band sits about 4 % lower than on the schematic. These are the runs of `signoff sim signoff/tamedtank.toml BENCH --corner CORNER` on this revision, on the extraction unless marked.

| Bench and corner | Figure | Schematic | Extracted | Limit |
|---|---|---|---|---|
| osc, tt | freq_ghz (band 01, vtune 0.9 V) | 2.3992 | 2.3037 | 2.380 to 2.504 |
| osc, tt | swing_mvpp | 941.4 | 884.9 | at least 400 |
| tune, tt | cover_low_ghz, cover_high_ghz | | 2.1339, 2.5345 | at most 2.380, at least 2.504 |
| tune, ss_cold | cover_low_ghz, cover_high_ghz | | 2.2335, 2.6478 | |
| tune, ss_hot | cover_low_ghz, cover_high_ghz | 2.1067, 2.5348 | none (band 00 tops out at 2.4211) | |
| tune, tt, ss_cold, ss_hot | swing_min_mvpp | | 741.2, 771.8, 626.0 | at least 400 |

The schematic figure at ss_hot comes from a run that fell back to the schematic (see below); the tt schematic figures come from `--schematic`. The other corners and benches were not run on the extraction.

Most of the extra capacitance is wiring: each tank node gains about 60 fF to vss (the stacked rails over the bank and the varactors), 55 fF to the tail node (the pair's met4 over its source wiring) and 70 fF across the tank. About a third of the shift is a term that Magic's rules add over every MIM: met4 over the top plate counts 0.084 fF/um^2 to the bottom plate, as if the top plate were not between them. A 20 um MIM extracted alone shows it (800 fF device, 35.8 fF beside it between the same two nodes), and it adds about 7 % to each MIM of the core (148 fF beside C1, 53 fF beside C8a).

The fix is to re-centre the MIMs on the extraction, which the layout script allows because every MIM size is a variable at its head, with the sheet changed to match. It has not been done here, because the planted fault `fixed_cap_copied` patches the fixed MIMs' lines of the sheet and would no longer apply. The rows osc_typical, tune_low and tune_high are pending with these figures.

With that fault applied to a copy, `signoff sim signoff/tamedtank.toml osc --corner tt` gives 2.3037 GHz and 884.9 mVpp, exactly as without it: the core is simulated from its layout, so an edit of the sheet no longer reaches the circuit, and osc_typical already fails without the fault.

Two `signoff sim` runs of the tune bench started together, at tt and at ss_hot, each with its own `--out`. The ss_hot run finished in 51 s on the schematic of vco_core, said so in its last line, and left no output folder; run alone it took 6 min on the extraction. Runs on the extraction are therefore made one at a time here.
