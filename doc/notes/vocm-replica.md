# vocm from a replica of the divider input

The followers' outputs sit at vocm, and the next-stage divider's input pair (nfet_01v8, W 4 um, L 0.15 um, 100 uA each) sits on an NMOS tail that needs 100 mV over its Vdsat.
The tail node is vocm less the pair's Vgs, so vocm has to follow the NMOS.
The bias now makes vocm as the gate of M23, a diode-connected nfet_01v8 of the divider's L at about the divider's current density (W 1 um, 23 uA at tt), whose source stands on R4.
The drop across R4 stands for the divider tail's Vds. It is the reference's current times a res_high_po, so it goes as absolute temperature and not with the resistor corner, as the tail's Vdsat rises with temperature.
M22 feeds the stack with 20 uA from vpwide, a PMOS gate of its own at a quarter of the bus's current density, so that its Vdsat leaves room under vdd at 1.62 V.

## Cause

vocm used to be "vocm less one Vsg" of a pfet_01v8_lvt follower, so it moved with the PMOS while the divider's headroom moves with the NMOS.
At fs (NMOS slow, PMOS fast in the kit's parameters; 1.8 V, 27 C) vocm fell to 1.110 V, and the divider tail kept 83.5 mV over Vdsat on average over the cycle and 62.4 mV at the worst instant.
The osc bench averaged over the cycle, which hid 20 to 50 mV at every corner.
At ss, 1.62 V, 85 C with low passives the follower's current source (M22) kept 76.9 mV over its Vdsat, and the casc_raw source (M17) 96.6 mV, because at low resistance the reference's current is high and so is the bus's Vdsat.

## Fix

- M23 replica and R4 (W 1, L 56 um) in place of the PMOS follower and its gate resistor.
- M22 (plain pfet_01v8, L 1, W 100) on vpwide, which comes from its own diode M26 (W 50) fed with 10 uA by M32, M33 and M25. The L 2 NMOS pair keeps this mirror even. Plain pfet_01v8 is used because the group has its own diode, and it leaks far less than the lvt at this width.
- M17 moved to vpwide as well (W 100, 20 uA), which gives it the same low Vdsat. M32 has the 5 um fingers of M15, so M17's current, and with it casc_raw, stays within 17 mV of its old value at the five corners.
- osc reads the least tail Vds less Vdsat over 40 to 60 ns, and bias_op reads the new devices.

The bias draws 125 uA at tt against 97 uA before (bias_op bench), mostly the replica's 20 uA and the 10 uA of the vpwide mirror, so the IP draws 4.18 mA against 4.16 mA (osc, tt).
Moving M17 and M22 off the PMOS bus takes about a fifth of its gate capacitance away, and the bias starts faster (table below).

## What did not work

- The replica fed from the bus itself: M22 kept only 60 to 73 mV over Vdsat at ss, 1.62 V, 85 C with low passives, because the replica's current grows with that corner's low resistance while the divider's does not.
- vpwide mirrored from vnb at L 0.5, with L 2 devices on it: the weak-inversion DIBL of the mirror gave 28 % more current than intended, which raised casc_raw by 80 mV, and about 850 um2 of gate charged by 3 uA made casc come up late after pd fell. The wake bench at ss_cold failed because the tail was not settled by the end of its record.
- A 1.4 times wider PMOS bus for M17's headroom: the bias started 10 % slower and the window grew by 0.47 us at ss_cold, through M19's finger width.
- M32 with the 2.5 um fingers of M1 carried 15 % more per unit than the 5 um fingers of M15 and M17, which again raised casc_raw by 80 mV.

## Runs

Before is the bias of revision 3d91a85, after the bias of revision 8928291.
Divider figures are the least tail Vds less Vdsat over the steady window (osc bench as it now reads), with the cycle average of the old osc bench in parentheses where it was printed.
The five corners come from `signoff sim` of osc, bias_op, bias_start, sleep and wake with no mismatch samples, the crossings from `make crossings` (after, revision 4c4e8b4, `runs/crossings.md`), and the worst-instant figures before from the same decks on the old bias.

| Corner | Divider headroom before (mV) | after (mV) | Bias headroom before (mV) | after (mV) | vocm before (V) | after (V) |
|---|---|---|---|---|---|---|
| tt | 189 (212) | 229 | 404 | 438 | 1.225 | 1.273 |
| ss_hot | 148 (175) | 196 | 147 | 170 | 1.288 | 1.349 |
| ss_cold | 213 (240) | 191 | 207 | 293 | 1.280 | 1.253 |
| ff_hot | 262 (314) | 342 | 254 | 254 | 1.250 | 1.344 |
| ff_cold | 151 (178) | 173 | 477 | 477 | 1.131 | 1.158 |
| sf, 1.8 V, 27 C | 319 | 209 | 307 | 505 | 1.339 | 1.206 |
| fs, 1.8 V, 27 C | 62 (83) | 250 | 294 | 294 | 1.110 | 1.342 |
| ss, 1.62 V, 85 C, passives low | 232 | 277 | 77 | 122 | 1.333 | 1.387 |
| ff, 1.98 V, -40 C, passives low | 222 | 238 | 486 | 486 | 1.171 | 1.189 |
| ss, 1.62 V, -40 C, passives high | 140 | 124 | 265 | 335 | 1.240 | 1.218 |
| ff, 1.62 V, -40 C, passives high | 95 | 117 | 402 | 379 | 1.087 | 1.115 |
| ff, 1.62 V, 85 C, passives low | 201 | 278 | 149 | 214 | 1.205 | 1.297 |

The least divider headroom is now 117 mV (ff, 1.62 V, -40 C, passives high) and the least bias headroom 122 mV (M22 at ss, 1.62 V, 85 C, passives low).
Both ends are set by the replica's current, which goes as T/R while the bench divider's tail current is fixed, so a lower vocm costs the cold corners and a higher one costs M22 at the hot, low-resistance corner.

Start-up, power-down and wake at the five corners, before and after:

| Corner | wake_us | ramp_settle_us (bias_start) | isleep_ua (sleep) | casc_raw (V, bias_op) | ibias_ua (bias_op) |
|---|---|---|---|---|---|
| tt | 0.496 / 0.439 | 0.458 / 0.409 | 0.0006 / 0.0006 | 1.217 / 1.223 | 97 / 125 |
| ss_hot | 0.678 / 0.606 | 0.642 / 0.570 | 0.0039 / 0.0037 | 1.284 / 1.292 | 95 / 122 |
| ss_cold | 0.908 / 0.573 | 0.853 / 0.622 | 0.0001 / 0.0001 | 1.204 / 1.196 | 96 / 121 |
| ff_hot | 0.328 / 0.287 | 0.292 / 0.256 | 0.124 / 0.115 | 1.277 / 1.294 | 133 / 174 |
| ff_cold | 0.529 / 0.481 | 0.493 / 0.448 | 0.0001 / 0.0001 | 1.113 / 1.124 | 72 / 94 |

The reference started in every ramp and pulse of bias_start at every corner, before and after.
Mismatch samples were not run.
