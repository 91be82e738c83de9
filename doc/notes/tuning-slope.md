# Tuning slope at the low end of vtune

The synthesizer expects frequency to fall as vtune rises over the whole range, 0.2 to 1.6 V. A rise anywhere flips the sign of Kvco there and turns the loop's feedback positive.

## The failure

With the varactor channel at vsd (about 0.3 V), `make tune` (bench tune_sweep, schematic, tt, record in the tune run) showed frequency rising from vtune 0.2 to 0.4 V on every band code:

| Band code | 0.2 V | 0.4 V | Rise |
|---|---|---|---|
| 00 | 2.6725 GHz | 2.6748 GHz | 2.3 MHz |
| 01 | 2.5404 GHz | 2.5441 GHz | 3.7 MHz |
| 10 | 2.4249 GHz | 2.4286 GHz | 3.7 MHz |
| 11 | 2.3233 GHz | 2.3268 GHz | 3.5 MHz |

The tune rows read vtune 0.2 and 1.6 V only, so none of them saw it.

## Cause and fix

The C-V knee sat near vtune 0.85 V. Below about 0.4 V the gate swings some hundreds of millivolts below its channel on every cycle, and the capacitance averaged over a cycle grew again as vtune fell. Tying the varactor source, drain and body to vss moved the knee to about vtune 0.5 V, and the curve now falls monotonically at tt.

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
