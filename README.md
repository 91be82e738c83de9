# tamedtank

tamedtank is a 2.4 GHz LC voltage-controlled oscillator with its own bias, in SKY130 on 1.8 V devices, for the synthesizer of a duty-cycled 2.4 GHz radio. Its main figure is wake-up time: from power-down to steady amplitude in under 2 us, so that the radio can sleep between packets.

An NMOS cross-coupled pair on a cascode tail mirror drives a 2 nH tank. Inversion-mode nfet_01v8 varactors behind MIM coupling capacitors tune it, and a two-bit MIM bank with NMOS switches picks the band. A weak-inversion beta multiplier biases everything, and source followers, AC-coupled to a common mode of about 1.25 V, drive the NMOS input pair of the next-stage divider.

What sets the design apart is its fast-wake tail filter. The tail mirror's gate is fed from the reference through a 4 Mohm, 7 pF low-pass that keeps reference noise out of the tail. A transmission gate shorts the filter resistor for a window timed by a current-starved delay after wake-up, so the tail settles in about half a microsecond instead of tens of microseconds. The same window bypasses the filters on the cascode gate and on the varactors' channel bias. At the end of the window no current flows in the resistor, so the switch releases with only its charge injection, under 0.2 mV on the tail gate at tt (filter_wake bench).

```
                  casc_raw, vsd_reference
            +-------------+ <------------- +-------------+
   pd ----->| tail_filter |  pdl           |    bias     |--- vbf, vocm ----------------+
            | latch, Rf,  |--------------->| beta mult., |                              |
            | Cf, filters |<---- idly ---- | start-up,   |                              v
            | and bypass, |-- vsd_gate --->| vsd follower|             tankp   +----------+
            | window      |                +-------------+         +---------->| follower |--> outp
            +-------------+                  | ref, vsd, vbank     |           +----------+
                 | gate, casc                v                     |   tankn   +----------+
                 +----------------------> +--------------+---------+---------->| follower |--> outn
                                          |   vco_core   |                     +----------+
                                          | pair, tail,  |
                                          | varactors,   |<-- vtune, b1, b0
                                          | MIM bank     |
                                          +--------------+
   inductor: 2 nH, Q 12, between tankp and tankn with its centre tap on vdd, outside the drawn core
```

## Results

Every figure below comes from one `signoff run signoff/tamedtank.toml` of this revision, on the schematics (no layout yet), over the five corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). The worst corner is named.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Lower end of tuning coverage | at most 2.380 GHz | 2.322 GHz | ss_cold | schematic |
| Upper end of tuning coverage | at least 2.504 GHz | 2.546 GHz | ss_hot | schematic |
| Divider-input swing, least over codes and vtune | at least 400 mVpp | 560 mVpp | ff_cold | schematic |
| Frequency at band 01, vtune 0.9 V | 2.380 to 2.504 GHz | 2.461 GHz | tt | schematic |
| Divider-input swing at band 01, vtune 0.9 V | at least 400 mVpp | 728 mVpp | ff_cold | schematic |
| Wake-up (tail within 2 %, then envelope within 1 dB) | at most 2 us | 0.953 us | ss_cold | schematic |
| Start-up in each of 20 mismatch samples | every sample | 20 of 20 | ss_hot | schematic |
| Reference start-up on supply ramps and pd pulses | starts | starts | every corner | schematic |
| Supply current, running | at most 8 mA | 4.24 mA | tt | schematic |
| Supply current, powered down | at most 2 uA | 0.15 uA | ff_hot | schematic |
| Phase noise at 1 MHz | at most -108 dBc/Hz | not built | | model |
| Model against transistors | at most 1 % | not built | | model |
| Band-search logic rows | | not built | | logic |

The project adds rows of its own from the design review, in the same run:

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Divider tail Vds over Vdsat | at least 100 mV | 181 mV | ss_hot | schematic |
| Bias devices' Vds over Vdsat | at least 100 mV | 147 mV | ss_hot | schematic |
| Vgs, Vgd and Vds of tank-side devices (tt) | at most 1.95 V | 1.83 V | tt | schematic |
| Any oxide or junction, body included | at most 1.95 V | 2.54 V, missed | ff_hot | schematic |
| Start-up margin gm Rp / 2 | at least 2 | 2.46 | ss_hot | schematic |
| Tail current noise at 1 MHz | at most 120 pA/rtHz | 82 pA/rtHz | ff_hot | schematic |
| Noise across the varactors at 1 MHz | at most 6 nV/rtHz | 10.8 nV/rtHz, missed | ss_hot | schematic |
| Frequency settled after a 0.2 V vtune step (tt) | at most 1 us | 0.09 us | tt | schematic |

Wake-up splits into 0.35 to 0.95 us of tail settling and 6 to 8 ns of envelope growth over the corners (wake bench in the same run). The core is not drawn yet, so the rows that the specification states on the extracted core are held on the schematic for now. Everything that is not met or not built is listed, with its reason, in `signoff/pending`.

Longer records that CI does not run are in `runs/`: the vtune sweep of every band code (`make tune`, `runs/tune.md` and `runs/tune.png`) the tail recovery after pd pulses (`make pulses`, `runs/pulses.md`), and the whole wake-up at tt with its frequency settling (`make wakefull`, `runs/wakefull.md` and `runs/wakefull.png`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the tank's centre tap is vdd |
| pd | input | power-down, 1.8 V CMOS, high is off; any pulse gives a complete power-down and a complete wake window |
| b1, b0 | input | band code; 00 is the highest band, 11 the lowest |
| vtune | input | 0.2 to 1.6 V, high impedance; frequency falls as vtune rises |
| outp, outn | output | AC-coupled follower outputs at about 1.25 V, for the divider's input pair |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| vco_core | `xschem/vco_core.sch` | pair (W 200 um), cascode tail mirror 100 to 1 with its reference, varactors behind 2.9 pF MIM fed through 2 kohm, fixed MIM, two bank bits with switches and plate bias |
| bias | `xschem/bias.sch` | weak-inversion beta multiplier on res_high_po, start-up, power-down, iref, raw casc, vbf, idly, the vsd follower and its reference, vbank and vocm |
| tail_filter | `xschem/tail_filter.sch` | power-down latch, Rf and Cf, filters on casc and on the vsd follower's gate, their bypass switches, window delay on a MIM capacitor, gate pull-down |
| follower | `xschem/follower.sch` | NMOS source follower with a 0.5 mA sink, MIM coupling and res_high_po bias to vocm (used twice) |
| inductor | `spice/inductor.spice` | lumped 2 nH in two halves, series loss for Q 12 at 2.44 GHz |
| vco | `spice/vco.spice` | core, bias, tail filter and followers; brings the tank out |
| tamedtank | `spice/tamedtank.spice` | vco and inductor |

Leaf cells are xschem schematics, netlisted at build time with the kit's xschemrc into `build/netlist/`. The benches in `bench/` are plain ngspice decks, and `measure/` holds the Python that their post scripts use.

## Using it

The project needs ngspice, xschem, GNU make, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that holds every figure to the specification. Two commands do all the set-up on a fresh machine:

```
make typ     # the whole oscillator at tt: frequency, swing and current
make test    # pytest, then signoff run on each configuration in signoff/
```

| Target | What it does |
|---|---|
| `make typ` | runs the osc bench at tt and prints frequency, divider-input swing and supply current |
| `make wake CORNER=ss TEMP=85` | runs the bias-settling and envelope benches at that corner and prints their sum |
| `make tune` | sweeps vtune from 0.2 to 1.6 V on each of the four band codes and records a table and a plot in `runs/` |
| `make wakefull` | runs the whole enable-to-steady transient at tt and records it in `runs/` |
| `make pulses` | tail recovery after pd pulses from 0.3 ns to 1 us at tt, ss_cold and ff_cold |
| `make test` | what CI runs |
| `make pex`, `make model`, `make datasheet` | not built yet; they stop with a message |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Documents

- `doc/design_review.rst`: the review of the plan, case by case, with the run that covers each.
- `doc/notes/`: each design failure met so far, its cause and its fix; `doc/notes/cpu.md` keeps the run times.
