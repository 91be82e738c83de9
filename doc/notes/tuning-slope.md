# Tuning slope sign

`make tune` on the first circuit showed frequency rising from vtune 0.2 to 0.4 V on every code (code 00: 2.6725 to 2.6748 GHz, code 11: 2.3233 to 2.3268 GHz), with the curve nearly flat below 0.6 V and above 1.3 V. A synthesizer pushed below 0.4 V would see its loop gain change sign and run to the rail.

## Cause

The varactor's channel sat at vsd (0.31 V) with its body on vss. Below inversion the gate sees the body through the depletion layer, and that capacitance keeps falling as the gate rises, until the channel inverts near vtune = vsd + Vt, about 0.85 V. A small-signal C-V of one varactor (W 300 um, L 0.5 um, 2.44 GHz, tt) shows it:

| Gate (V) | 0.0 | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 |
|---|---|---|---|---|---|---|---|
| C with channel at 0.3 V (pF) | 0.435 | 0.401 | 0.385 | 0.422 | 0.657 | 1.000 | 1.167 |
| C with channel at 0 V (pF) | 0.445 | 0.451 | 0.627 | 0.954 | 1.147 | 1.216 | 1.243 |

With the channel at 0.3 V the minimum is near a gate voltage of 0.4 V. Averaged over the gate swing (about 0.28 V peak behind the coupling capacitor), it still outweighs the onset of inversion at vtune 0.2 to 0.4 V, so capacitance falls there and frequency rises by 2 to 4 MHz. No choice of vsd above vss moves the minimum below vtune 0.2 V.

## Fix

The varactor's source and drain now sit on vss, as in the usual inversion-mode varactor with source, drain and body tied. The minimum moves to a gate voltage of about 0.1 V, below the range, and capacitance rises over all of 0.2 to 1.6 V. This also removes vsd, its follower and its gate filter, whose noise was half of the varactor noise (note on varactor feed noise). The knee moved down to about vtune 0.5 V, so the fixed MIMs were re-centred (C4 and C5 from 18.43 to 18.2 um).

`make tune` at tt on this revision (runs/tune.md) falls on every code at every step, for example code 00 from 2.6681 GHz at 0.2 V through 2.5560 at 0.6 V to 2.5000 at 1.6 V. The price is a steeper curve at the bottom and a flatter one at the top. Kvco is about -260 to -300 MHz/V from 0.2 to 0.6 V, -60 MHz/V from 0.8 to 1.0 V and under -20 MHz/V above 1.0 V. The tune_slope row holds the sign on codes 00 and 11 at every corner.
