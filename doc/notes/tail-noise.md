# Tail current noise at 1 MHz

The tail_noise bench holds the tank on vdd through one meter and runs .noise with the meter's current as the output, so it gives the tail current noise at 1 MHz with every contributor. Rf and Cf of the tail filter do their job. The filter (almost all of it Rf) contributes 43 pA/rtHz at tt, and the reference diode M5 and M6 14 pA/rtHz. The total is still 155 to 230 pA/rtHz over the corners, well above the 100 to 120 pA/rtHz behind the design review's estimate of -119.5 dBc/Hz (R8).

| Corner | Total | Tail M4 | Filter | Reference | Bias | casc noise |
|---|---|---|---|---|---|---|
| tt | 198 | 105 | 43 | 14 | 162 | 229 nV/rtHz |
| ss_hot | 179 | 97 | 35 | 10 | 146 | 226 nV/rtHz |
| ss_cold | 230 | 111 | 54 | 21 | 193 | 207 nV/rtHz |
| ff_hot | 220 | 118 | 58 | 19 | 175 | 227 nV/rtHz |
| ff_cold | 155 | 101 | 33 | 11 | 112 | 217 nV/rtHz |

Currents are in pA/rtHz at 1 MHz, band 01, vtune 0.9 V.

## Cause

The bias's contribution comes through the cascode gate, not through the mirror. casc is a diode (M18 on R2) fed by M17 from vpb, so it carries the beta multiplier's noise, and nothing filters it. The tail device M4 runs 183 mV above its Vdsat (Vds 0.37 V at tt), so its gds is 0.71 mS and the tail current follows casc at about 0.7 mA/V. With 230 nV/rtHz on casc that is about 160 pA/rtHz, which is the bias column above.

Scaled from the design review's figure (110 pA/rtHz for about -119.5 dBc/Hz), 200 pA/rtHz is about -114 dBc/Hz at 1 MHz from the tail alone. This is an estimate.

## Suggested fix

Filter casc at the core: a series res_high_po of about 1 Mohm and a MIM of a few picofarads from the core's casc to vss. The cascode gate draws no current, so there is no DC drop, and 230 nV/rtHz falls to a few nV/rtHz at 1 MHz. casc moves the tail by only 0.7 mA/V, so a settling error of a few millivolts at the end of the wake window costs well under the 2 % of the wake row, but the RC should still sit behind the window's bypass. Raising casc further helps less, since the pair's source node sits at 0.95 V at tt and the cascode keeps only 0.47 V over its Vdsat.

A row on `tail_noise.tail_noise_pa` of at most 120 pA/rtHz at every corner keeps the design review's budget. Without casc the total would be about 115 pA/rtHz at tt, set by M4 itself.

casc is now filtered by 2 Mohm and 2.5 pF behind the wake window's bypass (see the note on casc filter slew), and Rf went from 1 to 4 Mohm (see the note on a larger Cf). The tail noise is 98.6 to 122.0 pA/rtHz over the corners (sign-off run, tail_noise bench), set by the tail device itself; only ff_hot is still over 120.

A fourth attempt took the tail device itself. At 1 MHz its noise was mostly flicker, so M4 went from W 250 um, L 0.5 um to W 500 um, L 1 um (four times the gate area at the same W/L, so the same gm and Vdsat), and the reference M5 from W 2.5 um, L 0.5 um to W 5 um, L 1 um to keep the mirror matched.
The larger gate slowed wake-up at ss_cold to 1.15 us, so Cf went from 10 to 7 pF at the same time, now that the filter has less noise to remove.
The tail noise is 64 to 82 pA/rtHz over the corners, and wake-up is 0.35 to 0.95 us (sign-off run, tail_noise and wake benches); the row is met.
