# tamedtank datasheet

tamedtank is a 2.4 GHz LC VCO with its own bias, in SKY130 on 1.8 V devices, for the synthesizer of a duty-cycled radio. It wakes from power-down to steady amplitude in under a microsecond at every corner, because a switch bypasses the tail filter's resistor for a timed window after each wake. An NMOS cross-coupled pair on a cascode tail mirror drives an external 2 nH differential inductor. Inversion-mode varactors tune it over about 6 % in each of four bands, picked by two band bits, and AC-coupled source followers drive the divider's NMOS input pair.

Every figure below comes from `signoff run signoff/tamedtank.toml` (signoff 1.6c, verdict OPEN, report written 2026-12-24 10:16 UTC), `signoff run signoff/vco_core.toml` (verdict PASS, 2026-12-24 10:16 UTC) and `signoff run signoff/tail_filter.toml` (verdict PASS, 2026-12-24 10:03 UTC). The files that each run records as its inputs match those of the tree at 71f298c, on which this datasheet was written. Where a table or plot names a make target, its figures come from that target's record in `runs/` instead. Phase noise is an estimate of the model. The five corners are tt (1.8 V, 27 C), ss at 1.62 V and -40 or 85 C, and ff at 1.98 V and -40 or 85 C, each with its passives' corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the inductor's centre tap is vdd |
| pd | input | power-down, 1.8 V CMOS, high is off; any pulse gives a complete power-down and wake |
| b1, b0 | input | band code; 00 is the highest band, 11 the lowest |
| vtune | input | 0.2 to 1.6 V, high impedance; frequency falls as vtune rises |
| outp, outn | output | AC-coupled follower outputs at about 1.27 V for the divider's input pair, set by a replica of its input device |
| tankp, tankn | analog | the inductor's pins on the drawn core's top edge |

## Specification

Worst value over the five corners, as the sign-off run gave it. A stretch row gates nothing.

| Row | Limit | Result | Worst corner | Status | Source |
|---|---|---|---|---|---|
| Lower end of continuous tuning coverage | at most 2.38 GHz | 2.3625 GHz | ss_cold | met | extracted core |
| Upper end of continuous tuning coverage | at least 2.504 GHz | 2.5264 GHz | ss_hot | met | extracted core |
| Differential swing at the divider input, least over band codes and vtune | at least 400 mVpp | 575.4 mVpp | ff_cold | met | extracted core |
| Oscillation frequency at typical, band 01, vtune 0.9 V | at least 2.38, at most 2.504 GHz | 2.4192 GHz | tt | met | extracted core |
| Divider-input swing at band 01, vtune 0.9 V | at least 400 mVpp | 680 mVpp | ff_cold | met | extracted core |
| Wake-up from power-down to steady amplitude | at most 2 us | 0.6232 us | ss_hot | met | schematic bias, extracted filter and core |
| Wake-up, stretch goal | at most 1 us | 0.6232 us | ss_hot | met (stretch) | schematic bias, extracted filter and core |
| Reaches 1 dB of final amplitude in every mismatch sample | at least 1 | 1 | ss_hot sample 1 | met | extracted core |
| Self-biased reference starts from zero, on every supply ramp | at least 1 | 1 | tt | met | schematic bias, extracted filter |
| Supply current, running | at most 8 mA | 4.1831 mA | tt | met | extracted core |
| Supply current, powered down | at most 2 uA | 0.11537 uA | ff_hot | met | extracted core |
| Phase noise at 1 MHz from 2.44 GHz, model estimate | at most -108 dBc/Hz | -115.77 dBc/Hz | ff_cold | met | model, parameters from the extracted core |
| Phase noise at 1 MHz, stretch goal, model estimate | at most -114 dBc/Hz | -115.77 dBc/Hz | ff_cold | met (stretch) | model, parameters from the extracted core |
| Model against transistors, frequency at band 01, vtune 0.9 V | at most 1 % | 0.78988 % | ss_cold | met | model, parameters from the extracted core |
| Band-search bench failures | at most 0 | 0 | no corner | met | RTL in Icarus |
| Outputs unknown after reset | at most 0 | 0 | no corner | met | RTL in Icarus |
| Worst setup or hold slack over the slow and fast corners | at least 0 ns | 0.0543 ns | no corner | met | OpenROAD flow |
| Routing violations | at most 0 | 0 | no corner | met | OpenROAD flow |

The drawn core alone, with the inductor, the followers as its load and ideal bias:

| Row | Limit | Result | Worst corner | Status | Source |
|---|---|---|---|---|---|
| Part of 2.380 to 2.504 GHz that no band code reaches with vtune within 0.2 to 1.6 V, drawn core alone, extracted | at most 0 MHz | 0 MHz | tt | met | extracted core alone |

The drawn tail filter alone, loaded by a copy of the core's reference diode and a tail device of W 500 um, L 1 um, with ideal bias sources (a row of the project's own):

| Row | Limit | Result | Worst corner | Status | Source |
|---|---|---|---|---|---|
| Time from pd falling until the tail current stays within 2 % of final, drawn filter alone, extracted, loaded by the core's reference diode and a W 500 um, L 1 um tail device, ideal reference current | at most 2 us | 0.70986 us | ss_cold | met | extracted filter alone, ideal bias |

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

Layout of the drawn tail filter (`make picture`):

![Layout of the drawn tail filter](tail_filter_layout.png)

## Supply current

Bench osc at band 01, vtune 0.9 V, in the sign-off run.

| Corner | Running (mA) |
|---|---|
| tt | 4.18 |
| ss_hot | 4.13 |
| ss_cold | 4.15 |
| ff_hot | 5.71 |
| ff_cold | 3.07 |

## Supply pushing

| vtune (V) | Frequency at 1.80 V (GHz) | Pushing (MHz/V) |
|---|---|---|
| 0.2 | 2.5473 | 10.7 |
| 0.9 | 2.4195 | 9.5 |
| 1.6 | 2.4080 | 8.9 |

From `make pushing`, recorded in `runs/pushing.md`.

## Tank loss with wire resistance

CI simulates the core's capacitance extraction, which has no wire resistance. One resistance extraction of the core at ff_cold, band code 11, vtune 0.9 V, where the tank's Rp is least, against the other two netlists:

| Core netlist | Tank resonance | Rp at resonance | Divider-input swing | Running at | Start-up margin |
|---|---|---|---|---|---|
| schematic | 2.2519 GHz | 260.0 ohm | 620.3 mVpp | 2.2491 GHz | 2.92 |
| capacitance extraction | 2.1590 GHz | 246.4 ohm | 580.4 mVpp | 2.1594 GHz | 2.79 |
| resistance extraction | 2.1604 GHz | 202.1 ohm | 487.6 mVpp | 2.1492 GHz | 2.27 |

From `make pex-rc`, recorded in `runs/pex-rc.md`.

## Error budget

### Frequency

Shifts of the frequency at band 01, vtune 0.9 V from tt at 1.8 V and 27 C (2.4071 GHz in the model, 2.4192 GHz on transistors).

| Source | Run | Model shift (MHz) | Transistor shift (MHz) | Model error (%) |
|---|---|---|---|---|
| process | ss_hot process and passives | -94.9 | -99.4 | 0.33 |
| process | ss_cold process and passives | +106.3 | +114.1 | 0.78 |
| process | ff_hot process and passives | +103.2 | +105.4 | 0.57 |
| process | ff_cold process and passives | -97.4 | -102.7 | 0.29 |
| supply | 1.62 V | -1.2 | -1.8 | 0.47 |
| supply | 1.98 V | +1.1 | +1.6 | 0.52 |
| temperature | -40 C | -2.8 | -1.6 | 0.55 |
| temperature | 85 C | +1.6 | +1.0 | 0.47 |
| mismatch | 5 samples of the tank sweep, small-signal resonance | sigma 0.16, largest 0.22 from their mean | | |

Process runs hold 1.8 V and 27 C with the corner's own MIM and resistor models, so ss_hot and ff_cold carry the high capacitance and ss_cold and ff_hot the low.

### Phase noise (model estimate)

Terms at 1 MHz from a 2.44 GHz carrier, in dBc/Hz, on the code that reaches 2.44 GHz with the worst total (vtune solved from the model).

| Corner | Code | vtune (V) | Kvco (MHz/V) | Tank | Pair | Tail | Varactor | Total | Noise factor | Pair gamma | Ktail (MHz/mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.32 | -217 | -125.1 | -123.5 | -119.8 | -123.1 | -116.4 | 5.81 | 1.44 | -2.65 |
| ss_hot | 00 | 0.60 | -213 | -126.0 | -124.0 | -120.5 | -122.4 | -116.7 | 6.17 | 1.61 | 2.01 |
| ss_cold | 11 | 0.52 | -314 | -126.2 | -124.5 | -120.6 | -121.2 | -116.5 | 6.10 | 1.47 | -1.42 |
| ff_hot | 11 | 0.37 | -220 | -127.0 | -125.3 | -121.3 | -122.4 | -117.4 | 6.20 | 1.50 | -0.23 |
| ff_cold | 00 | 0.64 | -323 | -125.3 | -124.4 | -119.4 | -120.7 | -115.8 | 5.99 | 1.23 | 3.60 |


The plot is the tt run's model over offset. It has no flicker corner, because the model takes the slow noise of tail and varactors at 1 MHz only and scales it as 1/fm^2.

From `make model`, recorded in `runs/model.md`.

## Time to a valid band

The radio raises start with pd still high and lets pd fall. After a calibration (a start with cal high, 132 us, once at power-on or on request) each wake selects the band from the stored edges. With nothing stored, the wake counts the codes instead. The times below come from the logic bench (bench band_search in the sign-off run) over every channel from 2.380 to 2.504 GHz on every corner's table, with the VCO running 0.6 us after pd falls. The VCO itself reaches steady amplitude within 0.6232 us of pd falling (row wake, worst corner ss_hot), so after a warm wake the radio waits for the oscillator, not for the band.

| Wake | From | Longest (us) | Mean (us) | Row |
|---|---|---|---|---|
| warm, from stored edges | start | 0.344 | 0.278 | select_time_us, at most 1 us, met |
| warm, from stored edges | pd falling | 0.406 | 0.347 | |
| search at wake | start | 9.625 | 7.863 | search_time_us, at most 12 us, met |
| search at wake | pd falling | 9.688 | 7.875 | |

A search at wake takes two 2 us windows, or three when it walks from code 01 to code 11. With 1 % of the fdiv edges missing, 70 of 945 starts in the bench end on a code that does not reach the channel, without err. The logic is described in `doc/band_search.md`.

## Band search

For every channel from 2.380 to 2.504 GHz in 1 MHz steps, the code that the search's own reach ratios pick from the transistor frequencies at vtune 0.9 V keeps this much room to the nearer end of its reach (vtune 0.2 to 1.6 V), least over the channels (bench tune in the sign-off run, extracted core, row pick_margin, at least 12 MHz):

| Corner | Pick margin (MHz) | Worst channel (GHz) | Code there |
|---|---|---|---|
| tt | 26.7 | 2.435 | 10 |
| ss_hot | 14.2 | 2.416 | 01 |
| ss_cold | 17.5 | 2.380 | 11 |
| ff_hot | 18.7 | 2.448 | 10 |
| ff_cold | 14.6 | 2.415 | 00 |

Once the loop closes on the chosen code, vtune settles where that code gives the channel, and the loop gain follows the Kvco there. Over every channel from 2.380 to 2.504 GHz in 2 MHz steps, on the model's table of each corner (`tests/cases`, written by `make model`) with the code that the search picks from it:

| Corner | vtune at lock (V) | abs(Kvco) at lock (MHz/V) |
|---|---|---|
| tt | 0.38 to 0.80 | 144 to 291 |
| ss_hot | 0.35 to 0.81 | 96 to 265 |
| ss_cold | 0.53 to 0.81 | 119 to 342 |
| ff_hot | 0.36 to 0.77 | 99 to 235 |
| ff_cold | 0.47 to 0.82 | 99 to 393 |

Frequency falls as vtune rises, so Kvco itself is negative.

## Operating notes

A supply dip below the range does not open the wake window again on its return. The ramp detector that holds the window open while the supply rises is coupled to vdd through a MIM capacitor, so a fall of the supply pulls its node below vss, and the return only lifts it back to about vss. A drop to 0 V that returns before that node has recovered does not open the window either. The tail then comes back through its filters instead of through the bypass, so the error left on it depends on the dip's depth, length and edges, and it decays with the filter's time constant of about 28 us. A dip from 1.8 V to 1.2 V for 1 us at tt, band 01, vtune 0.9 V, with the VCO running:

| Figure | Value |
|---|---|
| tail current before the dip | 3.046 mA |
| divider-input swing before the dip | 978 mVpp |
| tail current, least cycle during the dip | 2.641 mA |
| divider-input swing, least cycle during the dip | 831 mVpp |
| ramp detector node, least during the dip | -548 mV |
| ramp detector node at the return | -3 mV |
| wake window open again after the return | no |
| tail within 2 % of its value before the dip | 0.002 us |
| swing within 1 dB of its value before the dip | 0.000 us |
| tail error at the end of the record, 3.00 us after the return | -0.67 % |

From `make dip`, recorded in `runs/dip.md`.

Deeper, longer or slower dips can leave a larger error that takes much longer to settle. In runs of the same circuit, band and vtune that are not recorded in `runs/`, a dip to 0.9 V held for 5 us, with 10 us fall and return edges, did not bring the tail back within 2 % of its settled value within 20 us of the return at tt and ss_cold, and a 1 us drop to 0 V with 0.1 us edges made the tail overshoot at ss_cold and settle more slowly than after a power-on ramp from a discharged supply.

## Open items

Every row above is met. The sign-off run also holds the project's own rows from the design review. Everything open stands in `signoff/pending` with its reason:

- stress_junction: 2.45 V at ff_hot, 2.16 V at tt (extracted core); the pair's and followers' drains and gates sit at vdd plus the tank swing while their bodies are at vss, so drain-to-body and gate-to-body exceed 1.95 V with the centre tap on vdd; Vgs, Vgd and Vds hold (rows stress_kit and stress_kit_ff); see doc/notes/device-stress.md
