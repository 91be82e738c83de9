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

One model run takes about 50 s of one core, of which the osc transient is 23 s and the other three decks 8 s. `make model` ran its 13 model runs and 5 tank samples in 6 min 14 s of wall time and 12 CPU-minutes, two simulations at a time.

## Results

From `make model` on this revision (`runs/model.md` holds the full record). Frequency and swing are at band 01, vtune 0.9 V, and phase noise at 2.44 GHz.

| Corner | Model (GHz) | Transistors (GHz) | Error (%) | Swing, model and transistors (mVpp) | Phase noise at 1 MHz (dBc/Hz) | FoM (dB) | Wake, model (us) |
|---|---|---|---|---|---|---|---|
| tt | 2.4306 | 2.4401 | 0.39 | 892, 955 | -116.4 | -176.8 | 0.494 |
| ss_hot | 2.3322 | 2.3365 | 0.19 | 805, 844 | -115.8 | -176.7 | 0.676 |
| ss_cold | 2.5358 | 2.5531 | 0.68 | 920, 1008 | -116.6 | -177.4 | 0.906 |
| ff_hot | 2.5384 | 2.5462 | 0.31 | 1268, 1354 | -117.3 | -175.9 | 0.326 |
| ff_cold | 2.3292 | 2.3357 | 0.28 | 640, 677 | -115.6 | -176.9 | 0.527 |

Over all 32 points of the transistor vtune sweep at tt (`make tune`, `runs/tune.md`), the model's table lies within 0.72 % (code 00, vtune 1.0 V). The model's wake-up follows the wake bench closely (0.906 against 0.908 us at ss_cold), since both take the same tail settling and the envelope adds only 5 to 9 ns.

## Error budget

Frequency at band 01, vtune 0.9 V, as a shift from tt at 1.8 V and 27 C (2.4306 GHz in the model).

| Source | Run | Model shift (MHz) | Transistor shift (MHz) |
|---|---|---|---|
| Process with its passives | ss, high and low capacitance, 1.8 V, 27 C | -97.2, +109.2 | -103.2, +117.4 |
| | ff, low and high capacitance, 1.8 V, 27 C | +105.7, -100.1 | +109.5, -105.5 |
| Supply | tt at 1.62 and 1.98 V | -1.2, +1.1 | -1.9, +1.7 |
| Temperature | tt at -40 and 85 C | -2.3, +0.3 | -1.4, +0.9 |
| Mismatch | 5 samples of the tank sweep at tt | sigma 0.15 | |

The MIM corners dominate by far. Mismatch is read on the small-signal resonance of the tank sweep (`signoff sim sweeps/tamedtank.toml model_tank --samples 5`), not on the running oscillator.

Phase noise at 1 MHz from 2.44 GHz, in dBc/Hz, on the worst code that reaches the carrier:

| Corner | Code, vtune | K_vco (MHz/V) | Tank | Pair | Tail | Varactor | Total |
|---|---|---|---|---|---|---|---|
| tt | 10, 0.27 V | -166 | -124.5 | -122.9 | -119.4 | -125.5 | -116.4 |
| ss_hot | 01, 0.25 V | -179 | -124.1 | -122.0 | -119.2 | -123.9 | -115.8 |
| ss_cold | 11, 0.44 V | -230 | -125.2 | -123.6 | -119.8 | -123.9 | -116.6 |
| ff_hot | 11, 0.25 V | -179 | -126.0 | -124.3 | -120.7 | -124.2 | -117.3 |
| ff_cold | 01, 0.39 V | -244 | -124.0 | -123.1 | -118.6 | -123.1 | -115.6 |

The worst point is always the code that reaches 2.44 GHz lowest on its vtune range, where the varactor is steep. There the varactor term comes within a few dB of the others, while on the flat part of the curve (band 01 at 0.9 V at tt) it is -134 dBc/Hz. The tail's thermal noise mixed down from twice the carrier is the largest term at every corner (noise factor 5.6 to 5.9 in all), and its AM-to-FM part is small (K_tail of 1.5 to 4 MHz/mA in the model). The model's K_tail comes from the varactor's capacitance averaged over the swing alone. `make tailmod` (`runs/tailmod.md`) reads it on transistors at the same points by stepping the tail gate: 7.6 and 7.8 MHz/mA at tt and ss_hot, three to five times the model's, close to the model at ss_cold and ff_hot, and smaller at ff_cold. With the transistors' slope the FM term is at most -128.4 dBc/Hz, and the totals move by 0.3 dB at most, none at the worst corner (ff_cold). The limit of -108 dBc/Hz is met with 7.6 dB to spare at the worst corner, and the -114 stretch with 1.6 dB. `runs/model_pn.png` shows the terms against offset at tt.

## VCO table

`model/table.py` writes the table that the band search reads: frequency in kHz for each code and vtune from 200 to 1600 mV in 50 mV steps. The model bench writes a fresh one into its run folder at each corner and runs `scripts/band_bench.py` on it, printing the failures as `band_failures` (a project row, at most 0 at every corner). `make model` copies the five corners' tables to `tests/cases/vco_table_CORNER.txt`, with the generator named in their first line. The reader fails on a missing, garbled or rising table.

## Planted faults

`tests/faults/band_bits_swapped.patch` swaps b1 and b0 where `tamedtank` instantiates `vco`, so code 01 runs the band of code 10. The model's own benches sit on the `vco` level and do not see it, while the transistor run does. With the patch, at tt, the bench printed freq_error_pct = 4.22 against the row's 1 %.

`tests/faults/bank_bit0_grown.patch` draws bank bit 0's MIMs 15.8 um a side instead of 13.97 um, in the sheet and the layout alike so that LVS still matches, and leaves the committed tables and the search's ratios as they were. Run through `signoff sim signoff/tamedtank.toml model --corner CORNER --samples 0` on a patched copy, codes 01 and 11 fell by 1.1 to 1.4 % against the committed tables, and band_failures gave 45 at ff_cold, 25 at ff_hot, 11 at ss_cold, 66 at ss_hot and 0 at tt. A shift of every code by 1 % alike does not fail, since the search measures each code and picks by ratios: the committed tables scaled by 0.99 and by 1.01 gave no failure on `scripts/band_bench.py`. As a sign-off fault (`signoff run signoff/tamedtank.toml --only faults`, which builds the patched copy with `make netlist extract`), it gave band_failures of 0 to 66 over the corners, 4 of 5 corners outside the row, and was caught.
