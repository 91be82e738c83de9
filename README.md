# tamedtank

tamedtank is a 2.4 GHz LC voltage-controlled oscillator with its own bias, in SKY130 on 1.8 V devices, for the synthesizer of a duty-cycled 2.4 GHz radio. Its main figure is wake-up time: from power-down to steady amplitude in under 2 us, so that the radio can sleep between packets.

An NMOS cross-coupled pair on a cascode tail mirror drives a 2 nH tank. Inversion-mode nfet_01v8 varactors behind MIM coupling capacitors tune it, and a two-bit MIM bank with NMOS switches picks the band. A weak-inversion beta multiplier biases everything, and source followers, AC-coupled to a common mode of about 1.25 V, drive the NMOS input pair of the next-stage divider.

What sets the design apart is its fast-wake tail filter. The tail mirror's gate is fed from the reference through a 1 Mohm, 10 pF low-pass that keeps reference noise out of the tail. A transmission gate shorts the filter resistor for a window timed by a current-starved delay after wake-up, so the tail settles in about half a microsecond instead of tens of microseconds. At the end of the window no current flows in the resistor, so the switch releases with only its charge injection, about 0.1 mV on the tail gate.

```
               +-------------+  pdl   +-------------+ ref, casc, vsd, vbank +--------------+ tankp +----------+
     pd ------>| tail_filter |------->|    bias     |---------------------->|   vco_core   |------>| follower |--> outp
               | latch, Rf,  |<-idly--| beta mult., |                       | pair, tail,  |       +----------+
               | Cf, bypass, |        | start-up    |--- vbf, vocm ---+     | varactors,   | tankn +----------+
               | window      |--gate------------------------------------->| MIM bank     |------>| follower |--> outn
               +-------------+                                         |   +--------------+       +----------+
                                                                       +-> followers         |      |     |
                                                                                            vtune   b1    b0
     inductor: 2 nH, Q 12, between tankp and tankn with its centre tap on vdd, outside the drawn core
```

## Results

Every figure below comes from `signoff run signoff/tamedtank.toml` on the schematics (no layout yet), over the five corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). The worst corner is named.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Lower end of tuning coverage | at most 2.380 GHz | 2.317 GHz | ff_hot | schematic |
| Upper end of tuning coverage | at least 2.504 GHz | 2.542 GHz | ss_hot | schematic |
| Divider-input swing, least over codes and vtune | at least 400 mVpp | 577 mVpp | ff_cold | schematic |
| Frequency at band 01, vtune 0.9 V | 2.380 to 2.504 GHz | 2.452 GHz | tt | schematic |
| Divider-input swing at band 01, vtune 0.9 V | at least 400 mVpp | 762 mVpp | ff_cold | schematic |
| Wake-up (tail within 2 %, then envelope within 1 dB) | at most 2 us | 0.851 us | ss_cold | schematic |
| Start-up in each of 20 mismatch samples | every sample | 20 of 20 | ss_hot | schematic |
| Reference start-up on supply ramps and pd pulses | starts | starts | every corner | schematic |
| Supply current, running | at most 8 mA | 4.13 mA | tt | schematic |
| Supply current, powered down | at most 2 uA | 0.12 uA | ff_hot | schematic |
| Phase noise at 1 MHz | at most -108 dBc/Hz | not built | | model |
| Model against transistors | at most 1 % | not built | | model |
| Band-search logic rows | | not built | | logic |

Wake-up splits into 0.37 to 0.85 us of tail settling and 6 to 9 ns of envelope growth over the corners (wake bench in the same run). The core is not drawn yet, so the rows that the specification states on the extracted core are held on the schematic for now. Everything that is not met or not built is listed, with its reason, in `signoff/pending`.

Longer records that CI does not run are in `runs/`: the vtune sweep of every band code (`make tune`, `runs/tune.md` and `runs/tune.png`) and the tail recovery after pd pulses (`make pulses`, `runs/pulses.md`).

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
| vco_core | `xschem/vco_core.sch` | pair (W 200 um), cascode tail mirror 100 to 1 with its reference, varactors behind 2.9 pF MIM fed through 20 kohm, fixed MIM, two bank bits with switches and plate bias |
| bias | `xschem/bias.sch` | weak-inversion beta multiplier on res_high_po, start-up, power-down, iref, casc, vbf, idly, vsd, vbank and vocm |
| tail_filter | `xschem/tail_filter.sch` | power-down latch, Rf and Cf, bypass switch, window delay on a MIM capacitor, gate pull-down |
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
