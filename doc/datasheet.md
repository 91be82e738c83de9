# tamedtank datasheet

tamedtank is a 2.4 GHz LC VCO with its own bias, in SKY130 on 1.8 V devices, for the synthesizer of a duty-cycled radio. It wakes from power-down to steady amplitude in under a microsecond at every corner, because a switch bypasses the tail filter's resistor for a timed window after each wake. An NMOS cross-coupled pair on a cascode tail mirror drives an external 2 nH differential inductor. Inversion-mode varactors tune it over about 6 % in each of four bands, picked by two band bits, and AC-coupled source followers drive the divider's NMOS input pair.

Every figure below comes from `signoff run signoff/tamedtank.toml` (signoff 1.6c, verdict OPEN, report written 2026-12-23 21:54 UTC) and `signoff run signoff/vco_core.toml` (verdict PASS, 2026-12-23 21:55 UTC). The files that each run records as its inputs match those of the tree at 4d5284d, on which this datasheet was written. Where a table or plot names a make target, its figures come from that target's record in `runs/` instead. Phase noise is an estimate of the model. The five corners are tt (1.8 V, 27 C), ss at 1.62 V and -40 or 85 C, and ff at 1.98 V and -40 or 85 C, each with its passives' corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the inductor's centre tap is vdd |
| pd | input | power-down, 1.8 V CMOS, high is off; any pulse gives a complete power-down and wake |
| b1, b0 | input | band code; 00 is the highest band, 11 the lowest |
| vtune | input | 0.2 to 1.6 V, high impedance; frequency falls as vtune rises |
| outp, outn | output | AC-coupled follower outputs at about 1.25 V for the divider's input pair |
| tankp, tankn | analog | the inductor's pins on the drawn core's top edge |

## Specification

Worst value over the five corners, as the sign-off run gave it. A stretch row gates nothing.

| Row | Limit | Result | Worst corner | Status | Source |
|---|---|---|---|---|---|
| Lower end of continuous tuning coverage | at most 2.38 GHz | 2.3321 GHz | ss_cold | met | extracted core |
| Upper end of continuous tuning coverage | at least 2.504 GHz | 2.5571 GHz | ss_hot | met | extracted core |
| Differential swing at the divider input, least over band codes and vtune | at least 400 mVpp | 551.5 mVpp | ff_cold | met | extracted core |
| Oscillation frequency at typical, band 01, vtune 0.9 V | at least 2.38, at most 2.504 GHz | 2.4295 GHz | tt | met | extracted core |
| Divider-input swing at band 01, vtune 0.9 V | at least 400 mVpp | 670.4 mVpp | ff_cold | met | extracted core |
| Wake-up from power-down to steady amplitude | at most 2 us | 0.9077 us | ss_cold | met | schematic bias and filter, extracted core |
| Wake-up, stretch goal | at most 1 us | 0.9077 us | ss_cold | met (stretch) | schematic bias and filter, extracted core |
| Reaches 1 dB of final amplitude in every mismatch sample | at least 1 | 1 | ss_hot sample 1 | met | extracted core |
| Self-biased reference starts from zero, on every supply ramp | at least 1 | 1 | tt | met | schematic bias |
| Supply current, running | at most 8 mA | 4.155 mA | tt | met | extracted core |
| Supply current, powered down | at most 2 uA | 0.12419 uA | ff_hot | met | extracted core |
| Phase noise at 1 MHz from 2.44 GHz, model estimate | at most -108 dBc/Hz | -115.89 dBc/Hz | ff_cold | met | model, parameters from the extracted core |
| Phase noise at 1 MHz, stretch goal, model estimate | at most -114 dBc/Hz | -115.89 dBc/Hz | ff_cold | met (stretch) | model, parameters from the extracted core |
| Model against transistors, frequency at band 01, vtune 0.9 V | at most 1 % | 0.697 % | ss_cold | met | model, parameters from the extracted core |
| Band-search bench failures | at most 0 | 0 | no corner | met | RTL in Icarus |
| Outputs unknown after reset | at most 0 | 0 | no corner | met | RTL in Icarus |
| Worst setup or hold slack over the slow and fast corners | at least 0 ns | 0.0483 ns | no corner | met | OpenROAD flow |
| Routing violations | at most 0 | 0 | no corner | met | OpenROAD flow |

The drawn core alone, with the inductor, the followers as its load and ideal bias:

| Row | Limit | Result | Worst corner | Status | Source |
|---|---|---|---|---|---|
| Part of 2.380 to 2.504 GHz that no band code reaches with vtune within 0.2 to 1.6 V, drawn core alone, extracted | at most 0 MHz | 0 MHz | tt | met | extracted core alone |

## Curves

Tuning curves of every band code at tt (`make tune`):

![Tuning curves of every band code at tt](../runs/tune.png)

Kvco against vtune at tt (`make tune`):

![Kvco against vtune at tt](../runs/tune-kvco.png)

Wake-up at tt, band 01, vtune 0.9 V (`make wakefull`):

![Wake-up at tt, band 01, vtune 0.9 V](../runs/wakefull.png)

Phase noise against offset with its terms, tt (model estimate) (`make model`):

![Phase noise against offset with its terms, tt (model estimate)](../runs/model_pn.png)

Layout of the drawn core (`make picture`):

![Layout of the drawn core](vco_core_layout.png)

## Supply current

Bench osc at band 01, vtune 0.9 V, in the sign-off run.

| Corner | Running (mA) |
|---|---|
| tt | 4.16 |
| ss_hot | 4.11 |
| ss_cold | 4.13 |
| ff_hot | 5.68 |
| ff_cold | 3.05 |

## Supply pushing

| vtune (V) | Frequency at 1.80 V (GHz) | Pushing (MHz/V) |
|---|---|---|
| 0.2 | 2.5549 | 13.2 |
| 0.9 | 2.4298 | 9.7 |
| 1.6 | 2.4195 | 9.2 |

From `make pushing`, recorded in `runs/pushing.md`.

## Tank loss with wire resistance

CI simulates the core's capacitance extraction, which has no wire resistance. One resistance extraction of the core at ff_cold, band code 11, vtune 0.9 V, where the tank's Rp is least, against the other two netlists:

| Core netlist | Tank resonance | Rp at resonance | Divider-input swing | Running at | Start-up margin |
|---|---|---|---|---|---|
| schematic | 2.2234 GHz | 243.8 ohm | 575.5 mVpp | 2.2264 GHz | 2.74 |
| capacitance extraction | 2.1325 GHz | 233.3 ohm | 568.0 mVpp | 2.1372 GHz | 2.64 |
| resistance extraction | 2.1340 GHz | 195.2 ohm | 469.2 mVpp | 2.1225 GHz | 2.19 |

From `make pex-rc`, recorded in `runs/pex-rc.md`.

## Error budget

### Frequency

Shifts of the frequency at band 01, vtune 0.9 V from tt at 1.8 V and 27 C (2.4196 GHz in the model, 2.4295 GHz on transistors).

| Source | Run | Model shift (MHz) | Transistor shift (MHz) | Model error (%) |
|---|---|---|---|---|
| process | ss_hot process and passives | -96.1 | -102.1 | 0.17 |
| process | ss_cold process and passives | +107.8 | +116.1 | 0.71 |
| process | ff_hot process and passives | +104.4 | +108.3 | 0.54 |
| process | ff_cold process and passives | -98.9 | -104.6 | 0.18 |
| supply | 1.62 V | -1.2 | -1.9 | 0.38 |
| supply | 1.98 V | +1.1 | +1.7 | 0.43 |
| temperature | -40 C | -2.2 | -1.4 | 0.44 |
| temperature | 85 C | +0.3 | +0.9 | 0.43 |
| mismatch | 5 samples of the tank sweep, small-signal resonance | sigma 0.20, largest 0.24 from their mean | | |

Process runs hold 1.8 V and 27 C with the corner's own MIM and resistor models, so ss_hot and ff_cold carry the high capacitance and ss_cold and ff_hot the low.

### Phase noise (model estimate)

Terms at 1 MHz from a 2.44 GHz carrier, in dBc/Hz, on the code that reaches 2.44 GHz with the worst total (vtune solved from the model).

| Corner | Code | vtune (V) | Kvco (MHz/V) | Tank | Pair | Tail | Varactor | Total | Noise factor | Pair gamma | Ktail (MHz/mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 01 | 0.71 | -164 | -126.0 | -124.4 | -120.4 | -125.5 | -117.4 | 6.04 | 1.44 | 2.36 |
| ss_hot | 00 | 0.84 | -87 | -126.1 | -124.0 | -120.5 | -130.1 | -117.9 | 6.17 | 1.61 | 1.56 |
| ss_cold | 11 | 0.38 | -176 | -125.1 | -123.4 | -119.7 | -126.2 | -116.8 | 5.83 | 1.47 | -3.45 |
| ff_hot | 10 | 0.72 | -112 | -127.3 | -125.6 | -121.5 | -128.2 | -118.8 | 6.27 | 1.50 | 1.62 |
| ff_cold | 01 | 0.34 | -181 | -123.9 | -123.0 | -118.5 | -125.7 | -115.9 | 5.61 | 1.23 | -3.79 |


The plot is the tt run's model over offset. It has no flicker corner, because the model takes the slow noise of tail and varactors at 1 MHz only and scales it as 1/fm^2.

From `make model`, recorded in `runs/model.md`.

## Band search

The longest search from start to done over every channel and corner table of the logic bench is 27.53 us (bench band_search in the sign-off run). Its logic is described in `doc/band_search.md`.

## Open items

Every row above is met. The sign-off run also holds the project's own rows from the design review. Everything open stands in `signoff/pending` with its reason:

- stress_junction: 2.48 V at ff_hot, 2.20 V at tt (extracted core); the pair's and followers' drains and gates sit at vdd plus the tank swing while their bodies are at vss, so drain-to-body and gate-to-body exceed 1.95 V with the centre tap on vdd; Vgs, Vgd and Vds hold (rows stress_kit and stress_kit_ff); see doc/notes/device-stress.md
