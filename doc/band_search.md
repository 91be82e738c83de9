# Band search

The band search picks tamedtank's band code at wake-up. While it runs, `hold` is high and the synthesizer keeps its loop open with vtune held at 0.9 V. The logic counts edges of `fdiv` (the VCO divided by 16, about 150 MHz) over a window of 256 cycles of `clk` (the 32 MHz reference, so 8 us), one band code a window, and compares each count with `target`, the count that the wanted channel would give.

A code is not chosen by the nearest count. Each count is scaled by that code's reach ratios, its frequency at vtune 1.6 V and at 0.2 V over its frequency at 0.9 V, which gives the lowest and highest count that the code can reach once the loop closes. The score of a code is the distance from the target to the nearer of the two, and the code with the highest score wins. Scores rise and then fall along the codes, because the bands are monotonic, so we start at code 01 and walk towards the neighbour on the side where the target is nearer the edge, for as long as the score improves. A search therefore takes two windows, or three when it walks from 01 to 11.

The RTL is `rtl/band_search.sv`. The reach ratios are Q2.14 constants in it, printed by `scripts/reach_ratios.py` from the VCO tables in `tests/cases/`.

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

The delay covers the slowest wake of the VCO (0.95 us at ss_cold in the sign-off run). A whole search takes 18.8 us with two windows and 27.5 us with three (`make logic`, every table). The plan's 2 us window does not fit, for the reason in the next section.

## Margin arithmetic

Neighbouring bands overlap, and at each corner the switching point between two codes must fall between the channels that only one of them reaches. The tightest case is codes 00 and 01. On the model's tables they overlap by 12.2 MHz at ss_hot (code 00 reaches down to 2.4235 GHz and code 01 up to 2.4357 GHz). Over the five corners the switching point must lie within 1.04610 to 1.05151 times code 01's count at 0.9 V, which is 0.26 % either side of its middle.

| Error | Size | Why |
|---|---|---|
| One count | 0.086 % | 1161 counts for code 01 at ss_hot (2.322 GHz / 16 over 8 us) |
| Rounding of the target | 0.011 % | 2 fraction bits, so at most 1/8 count |
| 20 mV of vtune hold error | 0.039 to 0.069 % | the slope of each table near 0.9 V, worst at ss_cold |
| Sum | 0.166 % | against 0.26 % |

A 4 us window (about 580 counts) makes one count 0.17 %, and the sum of 0.25 % would leave almost nothing of the interval. Earlier tables, taken from transistor sweeps of the core before its last layout revision, gave only 3.8 MHz of overlap at ss_hot and needed a 32 us window (note on the band-search margin).

The reach ratios of different corners differ by up to 0.8 %, which is more than the interval. The least favourable ratio over all five corners would move the switching point out of it, so each ratio is the least favourable over the corners at which that edge of that code bounds a channel between 2.380 and 2.504 GHz. The high ratio of codes 01, 10 and 11 is then moved so that each switching point lies at the middle of its allowed interval over all corners. `scripts/reach_ratios.py` prints the intervals and the constants from the tables that `make model` writes, and they must be printed again whenever those tables change. The model's own bench runs this testbench on its fresh table at every corner (row band_failures), so a stale constant fails the sign-off.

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

The flow's slack and routing figures are in the datasheet. The planted fault `tests/faults/threshold_off_by_one.patch` types each high ratio from the row of the code above. On a patched copy of this revision, `python3 scripts/band_bench.py tests/cases/vco_table_*.txt` gives 6 failures, so logic_bench fails.
