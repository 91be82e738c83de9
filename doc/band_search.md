# Band search

The band search picks tamedtank's band code. While it runs, `hold` is high and the synthesizer keeps its loop open with vtune held at 0.9 V. The logic counts edges of `fdiv` (the VCO divided by 16, about 150 MHz) against `clk` (the 32 MHz reference) and compares each count with `target`, the count that the wanted channel gives over 32 us.

It has two modes. A calibration (a start with `cal` high) counts all four codes over 32 us windows and stores where each code's reach begins and ends. After that, every wake is a warm wake: a start with `cal` low picks the code from the stored edges in about 0.3 us, without counting. The VCO's frequency at fixed vtune moves by only about 0.3 % with temperature and supply between two wakes, while process moves it by about 4 %, so one calibration at power-on serves every later wake. With nothing stored (after reset, or after a calibration that ended with err) a start searches at wake. It counts 2 us windows, one code a window, which takes about 7 us with two windows and 9.6 us with three.

A code is not chosen by the nearest count. Each count is scaled by that code's reach ratios, its frequency at vtune 1.6 V and at 0.2 V over its frequency at 0.9 V, which gives the lowest and highest count that the code can reach once the loop closes. These are the code's two band edges. The score of a code is the distance from the target to the nearer edge, and the code with the highest score wins. Scores rise and then fall along the codes, because the bands are monotonic, so we start at code 01 and walk towards the neighbour on the side where the target is nearer the edge, for as long as the score improves. Both modes take the same walk, one over counted windows and the other over stored edges, so they pick the same code from the same counts.

The RTL is `rtl/band_search.sv`. The reach ratios are Q2.14 constants in `rtl/reach_ratios.svh`, which `make ratios` generates from the transistor frequencies of the five corners. The RTL includes that file, and the tune bench reads the same file to judge the pick (row pick_margin), so the logic and its check cannot disagree.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 32 MHz reference |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser in each clock domain; clears the stored edges |
| start | input | 1 | a rising edge starts a calibration, a selection or a search; a start that is high when pd falls counts as a rising edge; ignored while a run is in progress |
| cal | input | 1 | read with start; high calibrates |
| pd | input | 1 | VCO power-down; high clears hold, done and err at once and aborts a run, and its fall reaches the logic through two clk flops; band and the stored edges are kept |
| fdiv | input | 1 | VCO divided by 16 |
| target | input | 15 | wanted count over 32 us (1024 clk cycles), round(f / 16 x 32 us); 4880 for 2.440 GHz |
| band | output | 2 | band code b1 b0; the code being counted during a calibration or a search, the chosen code after done; a selection changes it only at done, and pd keeps it |
| hold | output | 1 | high from the start until done or pd |
| done | output | 1 | the run has ended; stays high until the next start or pd |
| err | output | 1 | with done, the result cannot be used (next table) |

A result ends with err in these cases:

| Case | How it is seen | band |
|---|---|---|
| No fdiv edge in a window | the counting flag never rises | not valid |
| fdiv stops inside a window | the counting flag never falls, 16 clk cycles after the window | not valid |
| The window outruns its clk count | 10 fdiv cycles pass with no clk cycle (5 is usual), or the counter's top bit falls | not valid |
| No code reaches the target | the best score lies more than 0.39 % (1/256) of the target outside the code's reach | the nearest code |

The 0.39 % allowance keeps a channel near the ends of the coverage from raising err on a count that drift or hold error has moved. The reach that the ratios give for code 00 ends 0.9 to 2.4 % below its real top on the model's tables, so a target above about 2.52 GHz can raise err at ss_hot and ff_cold although code 00 reaches it. No channel from 2.380 to 2.504 GHz raises it.

## Operation

A calibration waits 40 clk cycles for the VCO to wake, then counts codes 00, 01, 10 and 11 in turn over 1024 clk cycles each, with 4 cycles of settling after each band change. Each count is multiplied by its two ratios at once, one ratio bit a cycle, and the two edges are stored as soon as they are known. After the last code the calibration selects for its own target from the fresh edges and raises done. It clears the store when it starts and marks it valid only after code 11, so a calibration cut short by pd or err leaves nothing valid, and the next start searches at wake.

A search at wake counts code 01 over 64 clk cycles, scales the count by 16 to the 32 us target units and by the ratios, scores it, and moves to the next code as the walk decides. A selection takes the same steps with the stored edges in place of the counts. It walks on an internal code and leaves `band` alone until done, so that the bank of a waking VCO switches at most once.

## Clock crossings

The counter runs on fdiv. The window enable crosses into the fdiv domain through two flops, and the counter clears on the first fdiv edge that sees it. Since the enable takes the same path when it falls, the counted interval is the window's length within one fdiv period. The counter's own `counting` flag crosses back to clk through two more flops, and the clk side copies the count and the overrun flag only after that flag has fallen, so both are frozen while they cross. The flow constrains both crossings with `set_max_delay -ignore_clock_latency` of 4 ns and no hold check.

To see clk stop, a flag that turns over on every clk cycle crosses into fdiv through two flops. The fdiv side counts its own cycles since the flag last changed, and inside a window it raises `overrun` when that count reaches 10. A clk that stops for 45 ns or more is therefore seen at every frequency of the bands. Without this, a clk stopped inside a window lets the count grow for as long as it is stopped, and the walk picks a wrong code.

pd drives the asynchronous clear of a two-flop synchroniser in the clk domain. Its output gates hold, done and err, so they fall as pd rises whether clk runs or not, and it holds the sequencer idle until two clk cycles after pd falls. band keeps its code through pd, so the VCO wakes on the code it had, and a warm wake that picks the same code does not switch the bank. The edge detector of start is cleared while pd is high, which makes a start that is high when pd falls count as a new one.

## Timing

| Step | clk cycles | Time |
|---|---|---|
| Wake delay after a start that counts | 40 | 1.25 us |
| Window of a search at wake | 64 | 2 us |
| Window of a calibration | 1024 | 32 us |
| Crossing back, scaling by the ratios and scoring | about 24 | 0.75 us |
| Settling after a band change | 4 | 0.125 us |
| One code of a selection | 3 | 0.094 us |

The delay covers the slowest wake of the VCO (0.61 us at ss_hot in the sign-off run). From the testbench (`make logic`, every channel on every table), a selection takes 0.34 us at most from start to done, a search at wake 9.63 us at most and 7.86 us on average, and a calibration 132.5 us. Counted from pd falling with start already high, add 0.06 us.

## Margin arithmetic

Neighbouring bands overlap by 31 to 74 MHz over the corners (tune bench, extracted core), and at each corner the point where the choice switches between two codes must leave every channel inside the reach of the code it gets. The reach is what the code covers with vtune from 0.2 to 1.6 V once the loop closes. Row pick_margin measures this directly on transistors: the tune bench measures every code at vtune 0.2, 0.5, 0.9 and 1.6 V, its post script picks a code for every channel from 2.380 to 2.504 GHz in 1 MHz steps with the RTL's own walk and ratios, and prints the least distance from a channel to the nearer end of its code's reach. It must be 12 MHz or more at every corner.

The ratios cannot be exact at every corner, because the top of each band moves with temperature. At vtune 0.2 V the varactor's gate swings into its C-V knee, which moves with temperature, so f(0.2 V) / f(0.9 V) runs from about 1.040 at ff_hot to 1.064 at ff_cold (tune bench, this revision). `scripts/reach_ratios.py` therefore takes each low ratio at its least favourable corner and then moves the high ratios of codes 01, 10 and 11, which set the switching points, to the middle of the values that give the most margin at all five corners at once. `make ratios` runs the tune bench at the five corners, writes their points to `tests/cases/tune_points.txt`, and generates the include from them. It prints:

| Corner | Pick margin | Worst channel | Code |
|---|---|---|---|
| tt | 26.6 MHz | 2.435 GHz | 10 |
| ss_hot | 14.2 MHz | 2.416 GHz | 01 |
| ss_cold | 17.5 MHz | 2.380 GHz | 11 |
| ff_hot | 18.6 MHz | 2.448 GHz | 10 |
| ff_cold | 14.5 MHz | 2.415 GHz | 00 |

A search at wake spends part of that margin, and the window is as short as the 12 MHz of the row allows:

| Error | Size | Why |
|---|---|---|
| One count | 0.37 % | at least 270 counts over 2 us (code 11 at ff_cold, 2.161 GHz at vtune 0.9 V) |
| Rounding of the target and the edges | 0.02 % | one count in 4880 |
| 20 mV of vtune hold error | up to 0.07 % | the slope near 0.9 V |
| Sum | 0.46 % | against 0.49 % (12 MHz) for the row, and 0.58 % (14.2 MHz) at ss_hot |

A 1.6 us window would already use the whole 12 MHz, and 2 us is the shortest window that keeps a power of two between the two window lengths.

A warm wake counts nothing, but the VCO may have moved since the calibration. The drift budget holds the move between calibration and use:

| Source | Size | Run |
|---|---|---|
| Temperature, -40 to 85 C | 0.11 % | 2.7 MHz at band 01, vtune 0.9 V, transistors (`make model`, `runs/model.md`) |
| Supply, 1.62 to 1.98 V | 0.15 % | 3.4 MHz, same run |
| vtune hold error during the calibration, 20 mV | 0.07 % | the slope near 0.9 V |
| Rounding of the target and one count in a 32 us window | 0.03 % | at least 4300 counts |
| Sum | 0.36 % | against 0.49 % (12 MHz) for the row, and 0.58 % at ss_hot |

The testbench offsets the counted frequency by 0.36 % either way with 20 mV of hold error either way, which covers the sum and counts the hold error twice. The temperature move is larger at vtune 0.2 V, where code 00 moves by 1.6 % from -40 to 85 C at tt, but that move is in the ratios and is judged by row pick_margin at the hot and cold corners. It does not add to the drift of the stored counts, which are taken at 0.9 V.

## Testbench

`rtl/band_search_tb.sv` runs the RTL around a behavioural VCO whose frequency is read from one corner's table and interpolated linearly in vtune. `scripts/band_bench.py TABLE [TABLE ...] [--drift CALIBRATION SELECTION ...]` checks each table, compiles the bench with Icarus and runs it once per table and once per drift pair, two at a time. It prints the failures summed over every run, the longest and mean times of both modes, and the missing-edge figure, and it exits non-zero if a table is missing or garbled, Icarus fails, or a run prints no verdict or makes no check. With `--reset` it also runs the reset test.

| Case | Check |
|---|---|
| Search at wake, every channel from 2.380 to 2.504 GHz in 2 MHz steps, vtune held at 0.88 and 0.92 V, fdiv starting at 0, 1/3 and 2/3 of its period | done without err, hold high until done, the code reaches the channel within vtune 0.2 to 1.6 V at that corner, and the start took longer than 1 us |
| VCO running only 1.1 us after the start; start 20 us after the VCO settled | the same |
| Targets of 2.20 and 2.70 GHz, out of every band, searched and selected | done and err with the nearest code |
| fdiv absent; fdiv stopping inside the first window; fdiv absent in a calibration; fdiv fast enough (the VCO at 1.8 times its table) to wrap the counter in a calibration window | done and err, then a search at wake on the next start |
| Start pulse while pd is high | ignored, also after pd falls |
| pd pulse inside the first window | hold, done and err low within 1 ns, then a correct search |
| Start held high across a pd pulse inside a search, and across one after done | done cleared within 1 ns, then a new correct search |
| Start raised while pd is high, every channel, before and after a calibration, VCO running 0.6 us after pd falls | a correct search or selection, timed from pd falling |
| clk stopped for 0.1 to 80 us (log-uniform, fixed seed) inside the first or second window, 40 searches, and inside a calibration window, 5 calibrations | done and err; after each calibration, the next start searches at wake |
| Calibration, then every channel | the calibration's own pick and every selection correct, and band unchanged until done in every selection |
| pd pulse with clk stopped, after a selection for 2.380 and for 2.504 GHz | done and hold low within 1 ns, band unchanged through pd, then a correct selection |
| Calibration with the VCO 0.36 % above and below its table, vtune held at 0.88 and 0.92 V, then every channel on the table | every selection correct |
| Calibration 3 % off the table, then reset, then every channel | each start searches at wake and is correct |
| Drift pairs: calibration on tt's table at -40 C and selection on its table at 85 C, the reverse, and 1.62 against 1.98 V both ways, vtune held at 0.88 and 0.92 V | every selection correct |
| 1 % of fdiv pulses left out (fixed seed), 126 searches and a calibration with 63 selections | counted as a figure, not as failures (see Limits) |

The drift tables are the model's tables of tt at the error budget's points, which `make model` copies to `tests/cases/drift_table_*.txt`. The reset test (`rtl/band_search_reset_tb.sv`) checks every output for unknown bits in reset and after it, with fdiv flat and running, during a search, a calibration, pd aborts and a start on an empty store. `scripts/band_flow.py` runs it on the routed netlist too.

## Results

The figures come from `make logic` on this revision. The sign-off run named in the datasheet gives the same.

| Figure | Result |
|---|---|
| Testbench failures, five corner tables and four drift pairs | 0 |
| Selection, start to done, longest | 0.344 us (row select_time_us, at most 1 us) |
| Search at wake, start to done, longest | 9.625 us (row search_time_us, at most 12 us) |
| Wrong codes with 1 % of fdiv edges missing, without err | 70 of 945 starts |
| Unknown outputs after reset, RTL | 0 |

The flow's slack and routing figures are in the datasheet. Two planted faults guard the logic. `tests/faults/ratio_case_copied.patch` leaves the line of code 10 in `ratio_high` reading the low ratio, as if the case table had been copied from `ratio_low`. `tests/faults/store_kept_through_reset.patch` leaves the stored flag out of the reset, so that a reset keeps the last calibration's edges valid. On patched copies of this revision `python3 scripts/band_bench.py tests/cases/vco_table_*.txt` gives 1145 and 2136 failures, so logic_bench fails.

## Limits

A missing fdiv edge cannot be seen, because no clock faster than fdiv reaches the logic. With 1 % of the edges missing, every count reads 1 % low, which is twice the pick margin, so channels near a switching point get the lower neighbour. The bench counts these starts and prints them as a listed miss. A start that ends with err is not counted as wrong.
