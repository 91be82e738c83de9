# Behavioural model

The model in `model/` describes the oscillator at one corner with a handful of equations: frequency per band code and vtune, tank amplitude and divider swing, wake-up time and a phase-noise estimate. It has no fitted constants of its own. Every parameter comes from short block benches that the model bench (`bench/model.py`, bench `model` in `signoff/tamedtank.toml`) runs at the same corner on the extracted core, through the netlist that signoff hands it. Nothing is cached between corners or runs.

The same bench then runs the whole circuit on transistors at band 01, vtune 0.9 V (the osc deck) and prints the model's frequency error against it, which the specification holds to 1 %. Phase noise is always an estimate. ngspice has no periodic noise analysis, so the model combines `.noise` at the operating point with Leeson's equation.

## Equations

### Frequency

f = 1 / (2 pi sqrt(L_eff C)), with C = C_fixed + C_bank(code) + C_var(vtune) + C_par.

The tank bench gives the differential capacitance at the tank's pins with the VCO powered down, per code and vtune, and a tanh is fitted to it per code:

C(code, vtune) = C_base(code) + (dC / 2) (1 + tanh((vtune - V_mid) / V_width))

C_base of code 00 stands for C_fixed + C_par, because a bench at the pins cannot tell the fixed MIM from the parasitics, and C_bank(code) is C_base(code) less that of code 00.

Two large-signal corrections bring this to the running frequency:

- The varactor gate swings by a = k V_pk,diff / 2, where k is the gate's coupling ratio from the bench (about 0.7). Its capacitance is taken at the fundamental, C_var,eff = (1 / pi) times the integral over one cycle of C_var(vtune + a cos theta) sin^2 theta. At low vtune the swing reaches up the C-V curve and at high vtune down it.
- The inductor's series loss enters as L_eff = L (1 + 1 / Q_L^2), with L and R_s read from the bench's lone reference inductor.

Without the pair running, the tank is what the oscillation sees on average. The small-signal resonance of the running circuit reads 1 to 2 % low, because at the balanced point both pair devices conduct (note on model frequency).

K_vco is df/dvtune of this equation.

### Amplitude

V_pk,diff = (2 / pi) I_tail R_p, limited to 2 (vdd - V_tail) by the tail's headroom, where V_tail is the pair's source node at the operating point. R_p is the powered-down tank's parallel resistance at its resonance. The divider swing is 2 V_pk,diff times the followers' gain from the same AC run.

### Wake-up

t = t_tail + tau ln(V_final / V_noise), tau = 2 C / (g_m / 2 - 1 / R_p)

g_m / 2 - 1 / R_p is the net negative conductance at the tank's pins with the pair running, V_noise is sqrt(kT / C) and V_final the model's amplitude. t_tail is the tail current's settling to 2 % after pd falls (wake_bias deck).

### Phase noise (estimate)

L(fm) = 10 log10 [ 2 F k T / P_sig (1 + (f0 / (2 Q fm))^2) + (K_vco v_var)^2 / (2 fm^2) + (K_tail i_tail)^2 / (2 fm^2) ]

| Term | Expression | Source |
|---|---|---|
| Tank | Leeson with F = 1 | P_sig = V_pk,diff^2 / (2 R_p), Q = 2 pi f0 C R_p of the loaded tank, pair off |
| Pair | F_pair = gamma (2 / pi) I_tail R_p / V_pk,diff, which is gamma in the current-limited swing | gamma = S_pair / (4 k T g_m / 2), where S_pair is the running tank's noise current less the powered-down one at 2.44 GHz (the followers' share included) |
| Tail | F_tail = (4 / 9) gamma g_m,tail R with R = R_p / 2, plus the AM-to-FM term K_tail i_tail | the tail's thermal density at the centre tap at 300 MHz for 4 k T gamma g_m,tail; i_tail at 1 MHz; K_tail = df/dI_tail of the model |
| Varactor | (K_vco v_var)^2 / (2 fm^2) | v_var is the noise of the mean of the two varactor gates at 1 MHz (feed resistors and vtune driver) |

The estimate is made at a 2.44 GHz carrier. At each corner the model solves vtune for 2.44 GHz on every code that reaches it between 0.2 and 1.6 V and reports the worst of them, with that point's Q, R_p, amplitude, K_vco and K_tail. The noise densities themselves come from band 01 at vtune 0.9 V and are used at the other points unchanged.

The pair and tail factors follow Rael and Abidi, "Physical processes of phase noise in differential LC oscillators" (CICC 2000). The tail's density is taken at 300 MHz rather than at twice the carrier, because at 4.9 GHz the tank and the tail node carry the pair's own noise to the centre tap too. Flicker noise of the pair is not modelled, and the slow terms are read at 1 MHz and scaled as 1/fm^2, so the estimate holds near 1 MHz and not far below it. The figure of merit uses vdd I_tail as the core's power.

## Parameters and their benches

| Parameter | Deck | How it is read |
|---|---|---|
| C(code, vtune), R_p, gate coupling k, followers' gain, L and R_s | `bench/model_tank.sp` | AC at the tank's pins, four codes, vtune 0.2 to 1.6 V in 0.1 V steps, 1.9 to 3.1 GHz, powered down and running, each point read at the powered-down resonance |
| g_m / 2 - 1 / R_p | `bench/model_tank.sp` | real part of the running tank's admittance at the same frequency |
| I_tail, V_tail, S_pair, tail and varactor noise | `bench/model_noise.sp` | operating point and `.noise`, band 01, vtune 0.9 V, powered down and running |
| t_tail | `bench/wake_bias.sp` | tail settling to 2 %, as in the wake bench |
| transistors' frequency and swing | `bench/osc.sp` | the whole circuit from the pre-charged tank, 40 to 60 ns |

The extracted core keeps no device names, so the model reads every figure at nets (tank pins, varactor gates, the centre tap) rather than at devices. The scalars pass through `parameters.txt` in the run folder and the tank sweep through `model_tank.txt`. `model/parameters.py` reads both back and fails on a missing, repeated or garbled figure, and on a sweep with a hole in it.

One model run takes about 50 s of one core, of which the osc transient is 23 s and the other three decks 8 s. On the revision that first recorded the model, `make model` ran its 13 model runs and 5 tank samples in 6 min 14 s of wall time and 12 CPU-minutes, two simulations at a time; it was not timed again.

## Results

From `make model` on this revision (`runs/model.md` holds the full record). Frequency and swing are at band 01, vtune 0.9 V, and phase noise at 2.44 GHz.

| Corner | Model (GHz) | Transistors (GHz) | Error (%) | Swing, model and transistors (mVpp) | Phase noise at 1 MHz (dBc/Hz) | FoM (dB) | Wake, model (us) |
|---|---|---|---|---|---|---|---|
| tt | 2.4071 | 2.4192 | 0.50 | 909, 979 | -116.4 | -176.8 | 0.451 |
| ss_hot | 2.3126 | 2.3196 | 0.30 | 826, 870 | -116.7 | -177.6 | 0.621 |
| ss_cold | 2.5090 | 2.5290 | 0.79 | 939, 1039 | -116.5 | -177.3 | 0.619 |
| ff_hot | 2.5132 | 2.5205 | 0.29 | 1297, 1386 | -117.4 | -176.0 | 0.295 |
| ff_cold | 2.3077 | 2.3162 | 0.37 | 646, 681 | -115.8 | -177.1 | 0.492 |

The model's wake-up takes the same tail settling as the wake bench and adds only 5 to 9 ns of envelope, so it follows that bench closely. The model places the top of each band, at vtune 0.2 V, up to about 1 % away from the transistors, which is why the band search's reach ratios are now generated from transistor points (page on the band search).

## Error budget

Frequency at band 01, vtune 0.9 V, as a shift from tt at 1.8 V and 27 C (2.4071 GHz in the model).

| Source | Run | Model shift (MHz) | Transistor shift (MHz) |
|---|---|---|---|
| Process with its passives | ss, high and low capacitance, 1.8 V, 27 C | -94.9, +106.3 | -99.4, +114.1 |
| | ff, low and high capacitance, 1.8 V, 27 C | +103.2, -97.4 | +105.4, -102.7 |
| Supply | tt at 1.62 and 1.98 V | -1.2, +1.1 | -1.8, +1.6 |
| Temperature | tt at -40 and 85 C | -2.8, +1.6 | -1.7, +1.0 |
| Mismatch | 5 samples of the tank sweep at tt | sigma 0.16 | |

The MIM corners dominate by far. Mismatch is read on the small-signal resonance of the tank sweep (`signoff sim sweeps/tamedtank.toml model_tank --samples 5`), not on the running oscillator.

Phase noise at 1 MHz from 2.44 GHz, in dBc/Hz, on the worst code that reaches the carrier:

| Corner | Code, vtune | K_vco (MHz/V) | Tank | Pair | Tail | Varactor | Total |
|---|---|---|---|---|---|---|---|
| tt | 10, 0.32 V | -217 | -125.1 | -123.5 | -119.8 | -123.1 | -116.4 |
| ss_hot | 00, 0.60 V | -213 | -126.0 | -124.0 | -120.5 | -122.4 | -116.7 |
| ss_cold | 11, 0.52 V | -314 | -126.2 | -124.5 | -120.6 | -121.2 | -116.5 |
| ff_hot | 11, 0.37 V | -220 | -127.0 | -125.3 | -121.3 | -122.4 | -117.4 |
| ff_cold | 00, 0.64 V | -323 | -125.3 | -124.4 | -119.4 | -120.7 | -115.8 |

The worst point is the code that reaches 2.44 GHz low on its vtune range, where the varactor is steep. With the larger varactors of the widened band plan the varactor term comes within 1 to 3 dB of the tail's, while on the flat part of the curve it is far below. The tail's thermal noise mixed down from twice the carrier is the largest term at every corner (noise factor 5.8 to 6.2 in all), and its AM-to-FM part is small in the model (K_tail of 0.2 to 3.6 MHz/mA). The model's K_tail comes from the varactor's capacitance averaged over the swing alone. `make tailmod` (`runs/tailmod.md`) reads it on transistors at the same points by stepping the tail gate: -3.8 to 9.8 MHz/mA, up to four times the model's. With the transistors' slope the FM term is at most -127.0 dBc/Hz, and the worst total moves from -115.8 to -115.5 dBc/Hz (ff_cold). The limit of -108 dBc/Hz is met with 7.8 dB to spare at the worst corner, and the -114 stretch with 1.8 dB. `runs/model_pn.png` shows the terms against offset at tt.

## VCO table

`model/table.py` writes the table that the band search reads: frequency in kHz for each code and vtune from 200 to 1600 mV in 50 mV steps. The model bench writes a fresh one into its run folder at each corner and runs `scripts/band_bench.py` on it, printing the failures as `band_failures` (a project row, at most 0 at every corner). `make model` copies the five corners' tables to `tests/cases/vco_table_CORNER.txt`, with the generator named in their first line. The reader fails on a missing, garbled or rising table.

## Planted faults

`tests/faults/band_bits_swapped.patch` swaps b1 and b0 where `tamedtank` instantiates `vco`, so code 01 runs the band of code 10. The model's own benches sit on the `vco` level and do not see it, while the transistor run does. With the patch, at tt, the bench printed freq_error_pct = 4.22 against the row's 1 %.

`tests/faults/bank_bit0_grown.patch` draws bank bit 0's MIMs with bit 1's length (15.79 um instead of 11.14 um), in the sheet and the layout alike so that LVS still matches, and leaves the committed tables and the search's ratios as they were. Run through `signoff sim signoff/tamedtank.toml model --corner CORNER --samples 0` on a patched copy, band_failures gave 21 at ff_cold and 0 at ss_hot and ff_hot (the other two corners were not tried). As a sign-off fault it was caught in the whole sign-off run that the datasheet names. A shift of every code by 1 % alike did not fail on the tables before the band plan was widened (the committed tables scaled by 0.99 and 1.01), since the search measures each code and picks by ratios. It was not tried on the present tables.
