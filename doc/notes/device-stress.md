# Device stress against the 1.95 V rule

The architecture (section Budgets, device stress) first allowed 1.95 V across any oxide or junction of a tank-side device. The stress bench takes the largest instantaneous voltage between every pair of terminals of every device in the core (pair, cascode, tail, reference and its cascode, varactors, bank switches and their plate inverters), of the followers, and across every MIM, on all four band codes at vtune 0.2 and 1.6 V. An on bank bit sees its largest swing in codes 01 and 10, where the other bit is off, so codes 00 and 11 alone read up to 55 mV low at tt. The bench splits the result three ways:

- `stress_kit_v`: gate to source, gate to drain, drain to source, and source to body, taking as the source whichever terminal is nearer the body potential. These are the quantities whose range the kit's SPICE models are stated for (VDS and VGS 0 to 1.95 V, VBS +0.3 to -1.95 V, in the SkyWater PDK documentation, device details, 1.8 V NMOS FET).
- `stress_body_v`: gate to body and drain to body, which the kit does not bound on their own.
- `stress_mim_v`: across each MIM, stated for 0 to 5.0 V in the same documentation (MiM capacitor).

`stress_max_v` is the largest oxide or junction voltage, kit terms and body terms, with the MIMs left to their own row, and `stress_kit_above_vdd_v` is the largest kit-terms voltage less the supply.

Results (`signoff sim signoff/tamedtank.toml stress --corner C`, schematic, one run a corner, about 55 s each):

| Corner | stress_max_v | stress_body_v | stress_mim_v | stress_kit_v | kit above vdd |
|---|---|---|---|---|---|
| tt | 2.213 | 2.213 | 2.095 | 1.856 | 0.056 |
| ss_hot | 2.016 | 2.016 | 1.887 | 1.793 | 0.173 |
| ss_cold | 2.032 | 2.032 | 1.936 | 1.801 | 0.181 |
| ff_hot | 2.592 | 2.592 | 2.405 | 2.069 | 0.089 |
| ff_cold | 2.226 | 2.226 | 2.182 | 2.014 | 0.034 |

## The failure

The rule as written fails at every corner, by 0.26 V at tt and 0.64 V at ff_hot. The devices that set it are the pair (drain to body and gate to body) and the followers (gate to body). Their gates and drains sit on the tank, which is centred on vdd and peaks some 0.4 to 0.6 V above it, while their bodies are at vss.

At ff_hot and ff_cold the supply is 1.98 V, so any gate or drain at vdd exceeds 1.95 V before the tank adds anything. This is why `stress_kit_v` reaches 2.07 V there. It is set by the gates of the on bank bit's switch and plate inverter, which sit at vdd plus 35 to 90 mV of tank ripple that reaches them through the 1 kohm driver. At tt and the ss corners the largest kit-terms voltage is either that same gate or the varactor gate at vtune 1.6 V (1.79 to 1.80 V, against a channel on vss). At the ss corners the kit's 1.95 V, not the supply, is the binding limit, which is why the figure above vdd reaches 0.18 V there without harm.

## What was done

The circuit is unchanged, and the rule is held on the kit's own terms:

| Row | Figure | Limit | Corners | Worst |
|---|---|---|---|---|
| stress_kit | stress_kit_v | at most 1.95 V | tt, ss_hot, ss_cold | 1.856 V, tt |
| stress_kit_ff | stress_kit_above_vdd_v | at most 0.1 V | ff_hot, ff_cold | 0.089 V, ff_hot |
| stress_mim | stress_mim_v | at most 5 V | every corner | 2.405 V, ff_hot |

Gate-to-body and drain-to-body voltages above the supply are normal for an NMOS pair with the inductor's centre tap on vdd, and the channel shields the oxide whenever the gate is that high. The first rule stays as row stress_junction, still missed and listed as pending. If it had to hold as written, the tank's centre tap would have to sit at about 1.95 V less the peak swing, roughly 1.35 V at ff_hot. That needs a supply or regulator for the tank, which changes the pair's headroom budget.

The figures in the table come from the schematic. On the extracted core (sign-off run of the revision before the gate resistors) stress_kit was 1.872 V at tt and stress_mim 2.409 V at ff_hot, both met, but stress_kit_ff was 0.121 V at ff_hot and missed.

## Bank switch gates

The 0.121 V was the gate-source voltage of the plate pull-down M11c at code 01. The bit line b0 rode 0.12 V over vdd, almost all of it at twice the oscillation frequency. With a bit on, the bank plates follow the tank's common mode, which swings about 0.19 V at the second harmonic, and the switch's channel couples that straight onto its gate. The bench drives b0 through 1 kohm, as the architecture's driver rule says, and that is no load at 5 GHz, so the whole bit line rode with the plates. The layout added coupling from the tank rail over the gate line on top of it.

We first tried a quiet bit line, with an ideal 1 pF from each bit to vss added by hand to the extracted netlist. The bit line then stayed within 11 mV of vdd, but the figure rose to 0.178 V. The switch M9a now held a steady gate while its plates swung 0.19 V below vss, so its own gate-source voltage took the whole ripple. A decoupling MIM on the bit line only moves the stress from the inverter to the switch.

What works is to let the switch gate ride with its plates and keep the bit line quiet for the inverter. Each switch gate (nets switch0 and switch1) now reaches its bit line through a 10 kohm res_high_po (R5 and R6, W 0.35 um, L 9.2 um) placed beside the inverters. At 5 GHz the resistor is far above the impedance of the switch's gate capacitance, so the gate follows the plates, while the bit line sees only the resistor. The time constant with the switch's gate is about 1 ns, which is short next to any band change. The stress bench reads the switch gates on these nets.

| Attempt | Where | stress_kit_above_vdd_v at ff_hot | Largest term |
|---|---|---|---|
| before | drawn core | 0.121 V | M11c gate-source, code 01 |
| 1 pF from each bit to vss | ideal, added to the extraction | 0.178 V | M9a gate-source, code 01 |
| 10 kohm in series with each switch gate | ideal, added to the extraction | 0.044 V | M11c gate-source, code 01 |
| both | ideal, added to the extraction | 0.052 V | M11c gate-drain, code 01 |
| R5 and R6 drawn | drawn core | 0.062 V | M9a gate-source, code 01 |

Each figure is from `signoff sim signoff/tamedtank.toml stress --corner ff_hot`. The three middle rows were scratch runs on a hand-edited copy of the extraction, the last is the drawn layout through `make layout extract`. With R5 and R6 drawn, the same bench gives 0.017 V at ff_cold, and 1.840 V for stress_kit at tt. The row stress_kit_ff is met. After the layout changes for the tank's loss (note on tank loss in a resistance extraction), the same runs give 0.059 V at ff_hot, 0.018 V at ff_cold and 1.841 V for stress_kit at tt. On that layout stress_junction reads 2.480 V at ff_hot and 2.195 V at tt, still missed for the reason above.
