# Band search

The band search picks tamedtank's band code at wake-up. While it runs, `hold` is high and the synthesizer keeps its loop open with vtune held at 0.9 V. The logic counts edges of `fdiv` (the VCO divided by 16, about 150 MHz) over a window of 256 cycles of `clk` (the 32 MHz reference, so 8 us), one band code a window, and compares each count with `target`, the count that the wanted channel would give.

A code is not chosen by the nearest count. Each count is scaled by that code's reach ratios, its frequency at vtune 1.6 V and at 0.2 V over its frequency at 0.9 V, which gives the lowest and highest count that the code can reach once the loop closes. The score of a code is the distance from the target to the nearer of the two, and the code with the highest score wins. Scores rise and then fall along the codes, because the bands are monotonic, so we start at code 01 and walk towards the neighbour on the side where the target is nearer the edge, for as long as the score improves. A search therefore takes two windows, or three when it walks from 01 to 11.

The RTL is `rtl/band_search.sv`. The reach ratios are Q2.14 constants in `rtl/reach_ratios.svh`, which `make ratios` generates from the transistor frequencies of the five corners. The RTL includes that file, and the tune bench reads the same file to judge the pick (row pick_margin), so the logic and its check cannot disagree.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 32 MHz reference |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser in each clock domain |
| start | input | 1 | a rising edge starts a search; ignored while pd is high or a search runs |
| pd | input | 1 | VCO power-down; high aborts a search at the next clk edge |
| fdiv | input | 1 | VCO divided by 16 |
| target | input | 15 | wanted count over one window with 2 fraction bits, round(4 f / 16 x 8 us); 4880 for 2.440 GHz |
| band | output | 2 | band code b1 b0; the code being counted during a search, the chosen code after done |
| hold | output | 1 | high from the start until done or an abort |
| done | output | 1 | the search has ended; stays high until the next start or an abort |
| err | output | 1 | with done, a window saw no fdiv edge or fdiv stopped inside it; band is then not valid |

## Clock crossings

The counter runs on fdiv. The window enable crosses into the fdiv domain through two flops, and the counter clears on the first fdiv edge that sees it. Since the enable takes the same path when it falls, the counted interval is 256 clk periods within one fdiv period. The counter's own `counting` flag crosses back to clk through two more flops, and the clk side copies the count only after that flag has fallen, so the count is frozen while it crosses. The flow constrains both crossings with `set_max_delay -ignore_clock_latency` of 4 ns and no hold check.

If the flag never rises within a window, no fdiv edge came, and the search ends with done and err and releases hold. If fdiv stops inside a window, the flag never falls, and the same happens after 16 more clk cycles.

## Timing of a search

| Step | clk cycles | Time |
|---|---|---|
| Wake delay after start | 40 | 1.25 us |
| Window | 256 | 8 us |
| Crossing back, scaling by the ratios (one bit a cycle) and scoring | about 22 | 0.7 us |
| Settling after a band change | 4 | 0.125 us |

The delay covers the slowest wake of the VCO (0.95 us at ss_cold in the sign-off run). A whole search takes 18.8 us with two windows and 27.5 us with three (`make logic`, every table). The window is still 8 us, although the margin in the next section would now leave room for a shorter one.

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

The counted search spends part of that margin:

| Error | Size | Why |
|---|---|---|
| One count | 0.086 % | 1161 counts for code 01 at ss_hot (2.32 GHz / 16 over 8 us) |
| Rounding of the target | 0.011 % | 2 fraction bits, so at most 1/8 count |
| 20 mV of vtune hold error | up to 0.07 % | the slope near 0.9 V |
| Sum | 0.17 %, 4 MHz | against 14.2 MHz (0.59 %) |

The ratios used to come from the model's tables. The model places the top of each band up to 1 % away from the transistors (tt, code 00: 1.0600 against 1.0492), which alone would use most of the margin, so the ratios are now taken from transistor points. The model's tables still drive the testbench, and the model's own bench runs it on its fresh table at every corner (row band_failures), so a band plan that moves away from the committed ratios is judged in two rows of the sign-off.

## Testbench

`rtl/band_search_tb.sv` runs the RTL around a behavioural VCO whose frequency is read from one corner's table and interpolated linearly in vtune. `scripts/band_bench.py TABLE [TABLE ...]` checks each table, compiles the bench with Icarus and runs it once per table. It prints the failures summed over every table and the longest search, and it exits non-zero if a table is missing or garbled, Icarus fails, or a run prints no verdict. With `--reset` it also runs the reset test.

| Case | Check |
|---|---|
| Every channel from 2.380 to 2.504 GHz in 2 MHz steps, vtune held at 0.88 and 0.92 V, fdiv starting at 0, 1/3 and 2/3 of its period after the wake | done without err, hold high until done, and the chosen code reaches the channel within vtune 0.2 to 1.6 V at that corner |
| VCO running only 1.1 us after the start | the same |
| Start 20 us after the VCO settled | the same |
| fdiv absent | done and err, hold released |
| fdiv stopping inside the first window | done and err, hold released |
| Start while pd is high | ignored |
| pd pulse inside the first window, then a new start | hold released within one clk period, no done or err, then a correct search |

The fdiv phase moves each window's count by up to one. The reset test (`rtl/band_search_reset_tb.sv`) checks every output for unknown bits in reset and after it, with fdiv flat and running, during a search and after a pd abort. `scripts/band_flow.py` runs it on the routed netlist too.

## Results

The figures come from the sign-off run named in the datasheet (benches band_search and band_flow, which have no corner of their own) and from `make logic` on this revision.

| Figure | Result | Command |
|---|---|---|
| Testbench failures, five tables from the model, 378 channel searches each and the special cases | 0 | `make logic` |
| Longest search | 27.5 us | `make logic` |
| Unknown outputs after reset, RTL | 0 | `make logic` |

The flow's slack and routing figures are in the datasheet. The planted fault `tests/faults/ratio_case_copied.patch` leaves the line of code 10 in `ratio_high` reading the low ratio, as if the case table had been copied from `ratio_low`. On a patched copy of this revision, `python3 scripts/band_bench.py tests/cases/vco_table_*.txt` gives 281 failures, so logic_bench fails. The fault it replaces, each high ratio typed from the code above, gives no failure once the bands overlap as they do now, because the ratios of neighbouring codes differ by less than the margin.
