# tamedtank

tamedtank is a 2.4 GHz LC voltage-controlled oscillator with its own bias, in SKY130 on 1.8 V devices, for the synthesizer of a duty-cycled 2.4 GHz radio. Its main figure is wake-up time: from power-down to steady amplitude in under 2 us, so that the radio can sleep between packets.

An NMOS cross-coupled pair on a cascode tail mirror drives a 2 nH tank. Inversion-mode nfet_01v8 varactors behind MIM coupling capacitors tune it, and a two-bit MIM bank with NMOS switches picks the band. A weak-inversion beta multiplier biases everything, and source followers, AC-coupled to a common mode of about 1.27 V that tracks the divider's NMOS, drive the NMOS input pair of the next-stage divider.

What sets the design apart is its fast-wake tail filter. The tail mirror's gate is fed from the reference through a 4 Mohm, 7 pF low-pass that keeps reference noise out of the tail. A transmission gate shorts the filter resistor for a window timed by a current-starved delay after wake-up, so the tail settles in about half a microsecond instead of tens of microseconds. The same window bypasses the filter on the cascode gate, and it is also held open while the supply rises, so a power-up ramp from a discharged supply settles as a wake does. At the end of the window no current flows in the resistor, so the switch releases with only its charge injection, under 0.5 mV on the tail gate (wake bench). Any pd pulse empties the filter capacitor, so a pulse that arrives during a wake gives a complete new wake.

```
                  casc_raw
            +-------------+ <------------- +-------------+
   pd ----->| tail_filter |  pdl           |    bias     |--- vbf, vocm ----------------+
            | latch, Rf,  |--------------->| beta mult., |                              |
            | Cf, filters |<---- idly ---- | start-up    |                              v
            | and bypass, |                +-------------+             tankp   +----------+
            | window      |                  | ref, vbank          +---------->| follower |--> outp
            +-------------+                  v                     |           +----------+
                 | gate, casc             +--------------+---------+   tankn   +----------+
                 +----------------------> |   vco_core   |-------------------->| follower |--> outn
                                          | pair, tail,  |                     +----------+
                                          | varactors,   |<-- vtune, b1, b0
                                          | MIM bank     |
                                          +--------------+
   inductor: 2 nH, Q 12, between tankp and tankn with its centre tap on vdd, outside the drawn core
```

The core and the tail filter are drawn (`layout/vco_core.tcl` and `layout/tail_filter.tcl`, pictures and floorplans in `doc/vco_core_layout.md` and `doc/tail_filter_layout.md`). Each passes Magic's full DRC and the kit's KLayout deck and matches its schematic in Netgen, and every bench runs both from their extractions. The bias and the followers are still schematics.

## Results

Every figure below comes from one `signoff run signoff/tamedtank.toml` of this revision over the five corners of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C). In every bench the core and the tail filter are their capacitance extractions, with parallel fingers merged (`make extract`), and bias and followers are schematics. signoff's own table labels such mixed runs "on the schematic". The worst corner is named.

| Row | Limit | Result | Worst corner | Source |
|---|---|---|---|---|
| Lower end of tuning coverage | at most 2.380 GHz | 2.363 GHz | ss_cold | extracted core |
| Upper end of tuning coverage | at least 2.504 GHz | 2.526 GHz | ss_hot | extracted core |
| Divider-input swing, least over codes and vtune 0.2, 0.5, 0.9 and 1.6 V | at least 400 mVpp | 575 mVpp | ff_cold | extracted core |
| Frequency at band 01, vtune 0.9 V | 2.380 to 2.504 GHz | 2.419 GHz | tt | extracted core |
| Divider-input swing at band 01, vtune 0.9 V | at least 400 mVpp | 680 mVpp | ff_cold | extracted core |
| Wake-up (tail within 2 %, then envelope within 1 dB) | at most 2 us | 0.623 us | ss_hot | schematic bias, extracted filter and core |
| Start-up in each of 20 mismatch samples | every sample | 20 of 20 | ss_hot | extracted core |
| Reference start-up on supply ramps and pd pulses | starts | starts | every corner | schematic bias, extracted filter |
| Supply current, running | at most 8 mA | 4.18 mA | tt | extracted core |
| Supply current, powered down | at most 2 uA | 0.115 uA | ff_hot | extracted core |
| Tuning coverage of the core alone (`signoff/vco_core.toml`) | 0 MHz uncovered | 0 MHz | every corner | extracted core |
| Tail within 2 % after pd falls, the drawn filter alone (`signoff/tail_filter.toml`, a row of the project's own) | at most 2 us | 0.71 us | ss_cold | extracted filter, ideal bias |
| Phase noise at 1 MHz from 2.44 GHz (stretch -114) | at most -108 dBc/Hz | -115.8 dBc/Hz | ff_cold | model estimate |
| Model against transistors, band 01, vtune 0.9 V | at most 1 % | 0.79 % | ss_cold | model against extracted core |
| Band-search testbench failures | 0 | 0 | no corner, five VCO tables and four drift pairs | logic in Icarus |
| Band-search outputs unknown after reset | 0 | 0 | no corner | logic in Icarus |
| Band-search worst slack, slow and fast, 5 % derate | at least 0 ns | 0.054 ns | no corner | OpenROAD flow, sky130hd |
| Band-search routing violations | 0 | 0 | no corner | OpenROAD flow, sky130hd |

The project adds rows of its own from the design review, in the same run:

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| Band search's pick: least room from a channel to the end of its code's reach | at least 12 MHz | 14.2 MHz | ss_hot |
| Divider tail Vds over Vdsat, worst instant of the cycle | at least 100 mV | 183 mV | ff_cold |
| Bias devices' Vds over Vdsat | at least 100 mV | 170 mV | ss_hot |
| Vgs, Vgd and Vds of tank-side devices (tt, ss) | at most 1.95 V | 1.84 V | tt |
| The same above the supply (ff) | at most 0.1 V | 0.049 V | ff_hot |
| Across any MIM | at most 5 V | 2.42 V | ff_hot |
| Any oxide or junction, body included (MIMs excepted) | at most 1.95 V | 2.45 V, missed | ff_hot |
| Start-up margin (running pair's negative conductance over tank loss), every code at vtune 0.2, 0.9 and 1.6 V | at least 2 | 2.37 | ss_hot |
| Tail current noise at 1 MHz | at most 120 pA/rtHz | 82 pA/rtHz | ff_hot |
| Noise across the varactors at 1 MHz | at most 6 nV/rtHz | 5.6 nV/rtHz | ss_hot |
| Frequency settled after a 0.2 V vtune step (tt) | at most 1 us | 0.04 us | tt |
| Largest frequency rise over vtune, codes 00 and 11 | at most 0 MHz | 0 MHz | every corner |
| Tail overshoot after a pd pulse during a wake | at most 5 % | 0.53 % | ff_hot |
| Tail settled after power-on ramps | at most 2 us | 0.65 us | ss_cold |
| Wake-up in 10 mismatch samples | at most 2 us | 0.82 us | ss_cold |
| Band-search failures on the model's fresh table of each corner, both modes | 0 | 0 | every corner |
| Band search, start to done in a warm wake (selection from stored edges), longest | at most 1 us | 0.344 us | no corner, every table |
| Band search, start to done in a search at wake, longest | at most 12 us | 9.625 us | no corner, every table |

Wake-up splits into 0.29 to 0.61 us of tail settling and 6.5 to 8.9 ns of envelope growth over the corners (wake bench in the same run), and the tail gate steps by 24 to 445 uV when the window releases. After a calibration, a wake gives a valid band 0.41 us after pd falls at the longest, before the VCO's own 0.623 us; with nothing stored it takes 9.69 us (bench band_search, every channel on every table). With 1 % of the fdiv edges missing, 70 of 945 starts in that bench end on a wrong code without err, a listed miss that `make signoff` prints after the pending list (`doc/band_search.md`, Limits). Everything that is not met or not built is listed, with its reason, in `signoff/pending`. CI simulates the core's capacitance extraction, which has no wire resistance. One resistance extraction of the core, run outside CI (`make pex-rc`, `runs/pex-rc.md`), gives at ff_cold, code 11, vtune 0.9 V, an Rp of 202 ohm against 246 ohm on the capacitance extraction, a divider-input swing of 488 mVpp against 580 mVpp, and a start-up margin of 2.27 against 2.79, so both still meet their limits (400 mVpp and 2).

Longer records that CI does not run are in `runs/`, each made by a make target. Those that a wake depends on (pulses, wakefull, dip, crossings, model) were made again on the drawn tail filter; tune, ratios, pushing, pex-rc and tailmod run the oscillator in steady state, where the filter only holds gate and casc at DC, and were made before the filter was drawn: the vtune sweep of every band code (`make tune`, `runs/tune.md` and `runs/tune.png`), the tail recovery after pd pulses, also during a wake (`make pulses`, `runs/pulses.md`), the whole wake-up at tt, ss_cold and ff_hot with its frequency settling (`make wakefull`, `runs/wakefull.md` and `runs/wakefull.png`), a supply dip below the range (`make dip`, `runs/dip.md`), the transistor points from which the band search's ratios are generated (`make ratios`, `tests/cases/tune_points.txt`), the shortest bench of each block at the crossings of the specification's ranges that the five corners leave out (`make crossings`, `runs/crossings.md`), supply pushing at band 01 (`make pushing`, `runs/pushing.md`), the model's table and error budget (`make model`, `runs/model.md`), the resistance extraction of the core against its capacitance extraction (`make pex-rc`, `runs/pex-rc.md`, about 15 minutes of one core), and the tail current's pull on frequency on transistors at the model's phase-noise points (`make tailmod`, `runs/tailmod.md`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V; the tank's centre tap is vdd |
| pd | input | power-down, 1.8 V CMOS, high is off; any pulse gives a complete power-down and a complete wake window |
| b1, b0 | input | band code; 00 is the highest band, 11 the lowest |
| vtune | input | 0.2 to 1.6 V, high impedance; frequency falls as vtune rises |
| outp, outn | output | AC-coupled follower outputs at about 1.27 V (1.11 to 1.39 V over corners and crossings), set by a replica of the divider's input device |

## Blocks

| Cell | Source | Contents |
|---|---|---|
| vco_core | `xschem/vco_core.sch`, drawn by `layout/vco_core.tcl` | pair (W 200 um), cascode tail mirror 100 to 1 with its reference, varactors (W 360 um) with their channel on vss behind 2.9 pF MIM fed through 0.5 kohm, fixed MIM, two bank bits with switches and plate bias, sized so that neighbouring bands overlap by 31 MHz or more, bank switch gates fed through 10 kohm from their bits |
| bias | `xschem/bias.sch` | weak-inversion beta multiplier on res_high_po, start-up, power-down, iref, raw casc, vbf, idly, vbank from a class-AB follower, and vocm from a replica of the divider's input device |
| tail_filter | `xschem/tail_filter.sch`, drawn by `layout/tail_filter.tcl` | power-down latch, Rf and Cf, filter on casc, their bypass switches, window delay on a MIM capacitor, supply-ramp hold of the window, gate pull-down |
| follower | `xschem/follower.sch` | NMOS source follower with a 0.5 mA sink, MIM coupling and res_high_po bias to vocm (used twice) |
| inductor | `spice/inductor.spice` | lumped 2 nH in two halves, series loss for Q 12 at 2.44 GHz |
| vco | `spice/vco.spice` | core, bias, tail filter and followers; brings the tank out |
| tamedtank | `spice/tamedtank.spice` | vco and inductor |
| band_search | `rtl/band_search.sv`, `rtl/reach_ratios.svh` | SystemVerilog band search that calibrates once into stored band edges and picks the band code at each wake from them, or counts fdiv per code when nothing is stored, with reach ratios generated by `make ratios` (`doc/band_search.md`) |
| model | `model/` | Python model of frequency, amplitude, wake-up and phase noise, with parameters from block benches at each corner (`doc/model.md`) |

Leaf cells are xschem schematics, netlisted at build time with the kit's xschemrc into `build/netlist/`. The core's and the tail filter's layouts are drawn at build time too, by Magic into `build/`. `make extract` takes each drawn block's extraction through signoff and merges its parallel fingers (`scripts/merge_fingers.py`) into the netlist that the benches simulate. The benches in `bench/` are plain ngspice decks, and `measure/` holds the Python that their post scripts use.

## Using it

The project needs ngspice, xschem, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts under `$FLOW_HOME`, GNU make, Python 3 with the packages in `requirements.txt`, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that holds every figure to the specification. Two commands do all the set-up on a fresh machine:

```
make typ     # the whole oscillator at tt: frequency, swing and current
make test    # pytest, then signoff run on each configuration in signoff/
```

| Target | What it does |
|---|---|
| `make typ` | runs the osc bench at tt and prints frequency, divider-input swing and supply current |
| `make wake CORNER=ss TEMP=85` | runs the bias-settling and envelope benches at that corner and prints their sum |
| `make tune` | sweeps vtune from 0.2 to 1.6 V in 0.1 V steps on each of the four band codes and records a table, Kvco and plots in `runs/` |
| `make pushing` | frequency against the IP's supply at band 01, recorded in `runs/` |
| `make wakefull` | runs the whole enable-to-steady transient at tt, ss_cold and ff_hot and records it in `runs/`, with the frequency 2 us after pd falls |
| `make pulses` | tail recovery after pd pulses from 0.3 ns to 1 us, from steady running at tt, ss_cold and ff_cold and during a wake at every corner |
| `make layout` | draws the core and the tail filter in Magic into `build/`, checks each piece and each whole in Magic's full DRC, and prints the core's tank rail resistance |
| `make extract` | the core's and the tail filter's extractions with their fingers merged, for the benches |
| `make picture` | redraws `doc/vco_core_layout.png` and `doc/tail_filter_layout.png` |
| `make pex` | draws and extracts the core and the tail filter, runs `signoff/vco_core.toml` (DRC, LVS, extraction, core coverage) and `signoff/tail_filter.toml` (DRC, LVS, extraction, the filter's settling), then the main configuration on both extractions |
| `make pex-rc` | one resistance extraction of the core at ff_cold, code 11, against the capacitance extraction, recorded in `runs/` |
| `make tailmod` | df/dItail on transistors at each corner's phase-noise point against the model's, recorded in `runs/` |
| `make crossings` | the shortest bench of each block at seven crossings of the specification's ranges (process skews and passives against transistors), recorded in `runs/` |
| `make dip` | the whole circuit through a supply dip to 1.2 V for 1 us at tt, recorded in `runs/dip.md` |
| `make ratios` | the tune bench at the five corners, its points in `tests/cases/tune_points.txt`, and the band search's reach ratios generated from them into `rtl/reach_ratios.svh` |
| `make test` | what CI runs |
| `make model` | the model at every corner and at the error budget's points; prints its table, writes the VCO tables of the corners and of tt at the budget's temperature and supply ends (the band search's drift tables) in `tests/cases/`, and `runs/model.md` |
| `make logic` | the band search's testbench on every committed VCO table and on the four drift pairs, then its reset test |
| `make flow` | the band search through the stock OpenROAD flow on sky130hd, into `build/flow` |
| `make datasheet` | writes `doc/datasheet.md` from the newest sign-off run of each configuration, running them first if there are none |

`signoff run` ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.

## Documents

- `doc/datasheet.md`: what a user of the IP needs, from one sign-off run.
- `doc/design_review.rst`: the review of the plan, case by case, with the run that covers each.
- `doc/model.md`: the behavioural model, its parameters and its error budget.
- `doc/band_search.md`: the band-search logic in both modes, its margin, drift budget and testbench.
- `doc/vco_core_layout.md`: the drawn core, its floorplan, tank rails and checks.
- `doc/tail_filter_layout.md`: the drawn tail filter, its floorplan, the wiring of gate and its checks.
- `doc/notes/`: each design failure met so far, its cause and its fix; `doc/notes/cpu.md` keeps the run times.
