# Tuning slope sign

`make tune` on the first circuit showed frequency rising from vtune 0.2 to 0.4 V on every code (code 00: 2.6725 to 2.6748 GHz, code 11: 2.3233 to 2.3268 GHz), with the curve nearly flat below 0.6 V and above 1.3 V. A synthesizer pushed below 0.4 V would see its loop gain change sign and run to the rail.

## Cause

The varactor's channel sat at vsd (0.31 V) with its body on vss. Below inversion the gate sees the body through the depletion layer, and that capacitance keeps falling as the gate rises, until the channel inverts near vtune = vsd + Vt, about 0.85 V. A small-signal C-V of one varactor (W 300 um, L 0.5 um, 2.44 GHz, tt) shows it:

| Gate (V) | 0.0 | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 |
|---|---|---|---|---|---|---|---|
| C with channel at 0.3 V (pF) | 0.435 | 0.401 | 0.385 | 0.422 | 0.657 | 1.000 | 1.167 |
| C with channel at 0 V (pF) | 0.445 | 0.451 | 0.627 | 0.954 | 1.147 | 1.216 | 1.243 |

With the channel at 0.3 V the minimum is near a gate voltage of 0.4 V. Averaged over the gate swing (about 0.28 V peak behind the coupling capacitor), it still outweighs the onset of inversion at vtune 0.2 to 0.4 V, so capacitance falls there and frequency rises by 2 to 4 MHz. The minimum moves with vsd, so any vsd much above vss keeps it inside the range.

## Fix

The varactor's source and drain now sit on vss, as in the usual inversion-mode varactor with source, drain and body tied. The minimum moves to a gate voltage of about 0.1 V, below the range, and capacitance rises over all of 0.2 to 1.6 V. This also removes vsd, its follower and its gate filter, whose noise was half of the varactor noise (note on varactor feed noise). The knee moved down to about vtune 0.5 V, so the fixed MIMs were re-centred (C4 and C5 from 18.43 to 18.2 um).

`make tune` at tt on this revision (runs/tune.md) falls on every code at every step, for example code 00 from 2.6681 GHz at 0.2 V through 2.5560 at 0.6 V to 2.5000 at 1.6 V. The price is a steeper curve at the bottom and a flatter one at the top. Kvco is about -260 to -300 MHz/V from 0.2 to 0.6 V, -60 MHz/V from 0.8 to 1.0 V and under -20 MHz/V above 1.0 V.

## The row

Row tune_slope holds it on bench tune_slope. vtune is ramped at 20 mV/ns through the usual 1 kohm and 10 pF, once on code 00 and once on code 11, with the tank pre-charged. Each cycle's frequency is taken from zero crossings of the divider input and grouped by vtune into points 0.05 V apart (each the mean of the cycles within 25 mV). The figure is the largest rise between neighbouring points, at least 0. A ramp gives a record that is continuous in vtune, so a rise between held points cannot be missed, and it is shorter than 29 held points. The tank swing spreads the varactor's C-V over several hundred millivolts, so a feature narrower than one 0.05 V point is not expected.

The ramp moves the curve by 20 to 30 mV of vtune, because the varactor gates lag the vtune pin. Against a ramp four times slower at tt, frequencies differed by up to 7.6 MHz on the steep part of the curve, and the steps between points agreed within 1.9 MHz, with the same sign everywhere.

Results (`signoff sim signoff/tamedtank.toml tune_slope --corner C`, schematic, one run a corner, about 40 s each):

| Corner | Code 00, 0.2 to 1.6 V | Code 11, 0.2 to 1.6 V | Least fall between points |
|---|---|---|---|
| tt | 2.6685 to 2.4990 GHz | 2.3266 to 2.2101 GHz | 0.284 MHz, code 00, 1.55 to 1.60 V |
| ss_hot | 2.5349 to 2.3851 GHz | 2.2036 to 2.1048 GHz | 0.293 MHz, code 11, 1.55 to 1.60 V |
| ss_cold | 2.8139 to 2.6221 GHz | 2.4674 to 2.3216 GHz | 0.268 MHz, code 11, 1.55 to 1.60 V |
| ff_hot | 2.7586 to 2.6139 GHz | 2.4367 to 2.3231 GHz | 0.331 MHz, code 11, 1.55 to 1.60 V |
| ff_cold | 2.5621 to 2.3885 GHz | 2.2156 to 2.1040 GHz | 0.219 MHz, code 11, 1.55 to 1.60 V |

Frequency never rises, so tune_rise_mhz is 0 at every corner. The curve flattens toward 1.6 V, where the smallest fall is only about 0.2 to 0.3 MHz per 0.05 V. Codes 01 and 10 are not run, because they use the same varactors at a smaller share of the tank capacitance.
