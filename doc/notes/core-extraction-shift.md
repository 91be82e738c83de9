# Frequency on the extracted core

Once the core runs from its layout (parasitics "c"), every band sits about 4 % lower than on the schematic. These are runs of `signoff sim signoff/tamedtank.toml BENCH --corner CORNER` with the fixed MIMs at 18.2 um, before the re-centring below, on Magic's own extraction unless marked.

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

## Re-centring

The fixed MIMs C4 and C5 went from 18.2 to 16.5 um a side, in the layout script and the sheet together, so that the fixed capacitance gives back what the wiring added. Below 17 um the two bank bits no longer fit beside the stacked fixed MIMs, so the capacitor piece now takes the taller of the two stacks, and the met4 bridges to the fixed MIMs' top plates follow the MIMs' edges (at first they stopped short of the smaller plates, and LVS found both top plates open). With the merged extraction (note on simulating the extracted core), `signoff sim signoff/tamedtank.toml tune` at the five corners gives a lower end of 2.3425 GHz at most (ss_cold, limit 2.380) and an upper end of 2.5738 GHz at least (ss_hot, limit 2.504), and osc at tt runs at 2.4410 GHz in band 01 at vtune 0.9 V.

The sheet's own planted fault (`fixed_cap_copied`) patched the fixed MIMs' lines of the sheet. With the core simulated from its layout that edit no longer reached the circuit: with the patch applied to a copy, `signoff sim signoff/tamedtank.toml osc --corner tt` gave 2.3037 GHz and 884.9 mVpp, exactly as without it. It was dropped. The circuit faults now sit in the tail filter, which stays a schematic, and the layout has a fault of its own.

Two `signoff sim` runs of the tune bench started together on the extraction, at tt and at ss_hot, each with its own `--out`. The ss_hot run finished in 51 s on the schematic of vco_core, said so in its last line, and left no output folder. Runs on the extraction are therefore made from one `signoff sim` at a time, with several corners in it.

## Layout for the tank's loss

The vss plates over the varactors, the wider varactor gate straps and the wider bank plate straps (note on tank loss in a resistance extraction) sit under the tank rail and add about 1 % to the core's capacitance, so every band moved down by about 0.5 %. `signoff sim signoff/tamedtank.toml tune` now gives a lower end of 2.3321 GHz at ss_cold (limit 2.380) and an upper end of 2.5571 GHz at ss_hot (limit 2.504), and osc at tt runs at 2.4295 GHz in band 01 at vtune 0.9 V. tune was run at tt, ss_cold, ss_hot, ff_cold and ff_hot, and `signoff run signoff/vco_core.toml` still finds no uncovered frequency at any corner.
