# Band overlap and the band search's pick

The band search picks a code from its count at vtune 0.9 V and the code's reach ratios, and the loop then has to find the channel inside that code's reach (vtune 0.2 to 1.6 V). Row pick_margin asks for 12 MHz between every channel and the nearer end of the reach of the code that the RTL's own ratios pick, on transistors, at every corner.

## What failed

We ran the tune bench with its new points (vtune 0.2, 0.5, 0.9 and 1.6 V) at the five corners on the core as it stood before this revision (`signoff sim signoff/tamedtank.toml tune --corner C --samples 0`, core from its extraction, revision 3d91a85 with the new deck). With the ratios then in the RTL, which were printed from the model's tables, the pick margin was -4.0 MHz at ss_hot: the channel at 2.443 GHz got code 01, whose reach ends below it. ff_cold kept 3.0 MHz and tt 11.3 MHz.

There were three causes.

- Codes 00 and 01 overlapped by only 0.9 MHz at ss_hot and 2.7 MHz at ff_hot on transistors, against the 12.2 MHz that the model's tables gave. Bank steps of 100 to 120 MHz sat against varactor ranges of 119 to 165 MHz.
- The top of every band moves with temperature. f(0.2 V) / f(0.9 V) is 1.040 to 1.044 at ff_hot and 1.050 to 1.064 at ff_cold, because the gate's swing at vtune 0.2 V reaches into the varactor's C-V knee, which moves with temperature. One constant ratio a code has to serve both.
- The model places the top of the bands up to 1 % away from the transistors (tt, code 00: 1.0600 against 1.0492), so ratios printed from its tables carry that error too.

## Attempts

1. Bank alone, on paper. Scaling each corner's transistor points by a smaller bank and a larger fixed MIM, and choosing the best constant ratios for them, gave 11 to 14 MHz at best (for example 0.75 of bit 0, 0.8 of bit 1 and 50 fF more fixed MIM gave 11.2 MHz at ff_cold), because the coverage rows bound the bank from below. The same estimate on the model's tables promised 15 to 18 MHz, which is why it was not trusted.
2. Larger varactors with the bank cut to 0.8, on paper: 16.7 MHz estimated. Drawn with the varactor's L at 0.6 um, the varactor grew 6 um wider and its met3 crossed the bank control lines (LVS: b1 and b0 shorted), so it is drawn instead with 6 um fingers (W 360 um, L 0.5 um). On transistors this gave 13.1 MHz with ratios chosen from those points, held by coverage at ss_cold's lower end (2.367 GHz, 13 MHz under 2.380).
3. The same with the fixed MIMs at 16.56 um instead of 16.5 (about 8 fF more): coverage keeps 17 MHz or more beyond each end, and the pick keeps 14.2 MHz or more (`make ratios` on this revision).

The ratios now come from the transistor points (`tests/cases/tune_points.txt`, written by `make ratios`), not from the model's tables. The model's own bench still runs the band-search testbench on its fresh table at every corner, and gave 0 failures with these ratios (`make model` on this revision).

## Result

Tune bench at each corner, extracted core, this revision (`make ratios`):

| Corner | Coverage (GHz) | Overlaps 00/01, 01/10, 10/11 (MHz) | Pick margin | Worst channel and code |
|---|---|---|---|---|
| tt | 2.2528 to 2.6482 | 49.0, 53.6, 56.6 | 26.6 MHz | 2.435 GHz, 10 |
| ss_hot | 2.1534 to 2.5264 | 31.0, 39.5, 42.3 | 14.2 MHz | 2.416 GHz, 01 |
| ss_cold | 2.3625 to 2.7843 | 73.4, 68.9, 69.6 | 17.5 MHz | 2.380 GHz, 11 |
| ff_hot | 2.3570 to 2.7304 | 41.0, 33.9, 36.8 | 18.6 MHz | 2.448 GHz, 10 |
| ff_cold | 2.1541 to 2.5739 | 69.3, 66.1, 60.8 | 14.5 MHz | 2.415 GHz, 00 |

The larger varactor raises Kvco, so the model's phase noise rose by 0.2 to 1 dB (worst -115.7 dBc/Hz at ff_cold, `make model`), still inside the -114 dBc/Hz stretch. The smaller bank raised the start-up margin at its worst point (code 11, vtune 0.2 V, ss_hot) from 2.18 to 2.37 (tank_ac at the five corners on this revision).

## Layout

The varactor's guard ring grew to 4.5 um either side of the device's centre. Placed where it was, its lower edge fell onto the tail ring's taps (KLayout licon.2 and ct.2, Magic mcon.2 and licon.2, along y = 21.8 um in `signoff run signoff/vco_core.toml`; the layout script's own DRC pass printed no error), and the varp strap started inside the taller vss plate (LVS: varp and varn on vss). The varactor row now sits 0.5 um higher, the strap starts at the gate strap, and a met3 strip joins each varactor's vss plate to the plate under the pair. Bank bit MIMs keep their widths and lose length (13.97 by 11.14 um and 19.79 by 15.79 um), so nothing moves sideways.
