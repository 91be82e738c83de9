# Run times

Each bench was run once at one corner with `signoff sim signoff/tamedtank.toml BENCH --corner tt` (startup at ss_hot with one sample), one after another, while up to three other simulations shared the 8 cores. Times are wall-clock seconds of the whole command, schematics, one ngspice thread each.

| Bench | One run | Runs in `signoff run` | CPU in `signoff run` |
|---|---|---|---|
| osc | 28 s | 5 | 140 s |
| tune | 59 s | 5 | 295 s |
| sleep | 2.4 s | 1 | 2 s |
| bias_start | 11 s | 5 | 56 s |
| wake | 39 s | 5 | 196 s |
| startup | 35 s | 20 | 690 s |
| bias_op | 1.2 s | 5 | 6 s |
| stress | 75 s | 3 | 224 s |
| tank_ac | 2.2 s | 5 | 11 s |
| tail_noise | 4.0 s | 5 | 20 s |
| vtune_step | 153 s | 1 | 153 s |
| fault fixed_cap_copied (osc again) | 28 s | 5 | 140 s |
| total | | | about 32 CPU-minutes |

The mismatch run of startup is the largest item, then tune, stress and wake.

Two whole runs were timed with `time signoff run signoff/tamedtank.toml` before stress, tank_ac, tail_noise and vtune_step were added: 3 min 49 s of wall time (25 CPU-minutes) on 8 cores, and 11 min 16 s (22 CPU-minutes) under `taskset -c 0,1`, that is on 2 cores, while other simulations also ran on the machine. With the four benches added, the table above gives about 16 minutes on 2 cores, inside the 30 minutes aimed at.

With every bench of the table in place, one whole `time signoff run signoff/tamedtank.toml` on 8 cores took 6 min 25 s of wall time and 35 CPU-minutes, while single simulations of make targets shared the machine.

## With the drawn core

Magic extracts one device per finger, and with that netlist every bench ran about ten times slower than on the schematic (note on simulating the extracted core), which would have taken one sign-off run well past an hour on 8 cores. The benches now run the extraction with its fingers merged. These are the run times of one corner in the sign-off run of this revision on 8 cores (time from a run folder's first file to its last):

| Bench | One run | Runs in `signoff run` | CPU in `signoff run` |
|---|---|---|---|
| osc | 30 s | 5 | 150 s |
| tune | 74 s | 5 | 370 s |
| tune_slope | 44 s | 5 | 220 s |
| stress | 61 s | 5 | 305 s |
| startup | 48 s | 20 | 960 s |
| wake | 46 s | 5, and 10 samples of wake_mismatch | 690 s |
| vtune_step | 154 s | 1 | 154 s |
| bias_start | 10 s | 5 | 50 s |
| bias_op, sleep, tail_noise, tank_ac, wake_pulse | 2 s each | 21 | about 40 s |
| faults weak_gate_pulldown and ramp_hold_unwired | | 10 | about 100 s |
| core_tune (`signoff/vco_core.toml`) | about 20 s | 5 | about 100 s |

One whole `time signoff run signoff/tamedtank.toml` took 6 min 38 s of wall time and 42 CPU-minutes, and `time signoff run signoff/vco_core.toml` took 34 s and 2 CPU-minutes, both on 8 cores with one other simulation (make pex-rc) sharing the machine. On 2 cores the same work comes to about 23 minutes by the CPU time, inside the 30 minutes aimed at; that was not run.

## With the model and the band search

One whole `time signoff run signoff/tamedtank.toml` of this revision took 22 min 20 s of wall time and 90 CPU-minutes on 8 cores, and `time signoff run signoff/vco_core.toml` took 1 min 25 s and 3 CPU-minutes. Both ran while a standalone run of the flow (two cores), `make pex-rc` (one core) and each other shared the machine, so every bench ran slower than alone. These are the times of each bench in that run (time from a run folder's first file to its last):

| Bench | One run | Runs | Time in the run |
|---|---|---|---|
| band_flow | 789 s | 1 | 13.2 min of wall time on two cores |
| startup | 81 s | 20 | 22.0 min |
| wake | 97 s | 5, and 10 samples of wake_mismatch | 20.7 min |
| tune | 153 s | 5 | 11.9 min |
| stress | 131 s | 5 | 10.3 min |
| model | 120 s | 5 | 8.8 min |
| tune_slope | 104 s | 5 | 8.0 min |
| vtune_step | 311 s | 1 | 5.2 min |
| osc | 74 s | 5 | 5.1 min |
| bias_start | 26 s | 5 | 1.9 min |
| band_search | 37 s | 1 | 0.6 min |
| the other five benches | 8 s or less | 21 | 1.3 min |

The four faults took 181 s of wall time together. The flow is the longest single item, so the whole run cannot end sooner than the flow does; alone on the machine the flow took about 9 minutes (`python3 scripts/band_flow.py`, two cores). The last clean-clone CI run before this step passed in 452 s.

## After the resistance extraction and the fifth fault

With the planted fault bank_bit0_grown added, one whole `time signoff run signoff/tamedtank.toml` took 10 min 15 s of wall time and 46 CPU-minutes (user time) on 8 cores with nothing else running, and `time signoff run signoff/vco_core.toml` took 26 s and 1.5 CPU-minutes. The five faults took 190 s together; the new one rebuilds the core's layout and extraction in its copy and runs the model bench at each corner. The spec check took 424 s, while the flow ran beside it.

## After the band plan was widened

The tune bench now reads sixteen points a corner instead of eight, tank_ac twelve codes and points instead of four, and bias, core and benches changed as the design review's fourth step asked. One `time make signoff` of this revision (both configurations, one after the other) took 13 min 0 s of wall time and 58 CPU-minutes (user time) on 8 cores with nothing else running. The five faults took 179 s together. On 2 cores the same work comes to about 30 minutes by the CPU time, at the edge of the 30 minutes aimed at; that was not run.

## With the warm wake

The band search's testbench now also calibrates, selects, stops clk and drops fdiv edges, and runs four drift pairs beside the five tables. It took 19 s in the sign-off run, and the flow of the larger logic 462 s on two cores. One `time make signoff` of this revision (both configurations, one after the other) took 14 min 37 s of wall time and 64 CPU-minutes (user time) on 8 cores with nothing else running. The six faults took 209 s together. On 2 cores the same work comes to about 32 minutes by the CPU time, above the 30 minutes aimed at; that was not run.

## With the drawn tail filter

Every bench that holds the tail filter now runs its extraction. With every finger apart, one whole `time signoff run signoff/tamedtank.toml` took 16 min 38 s of wall time and 81 CPU-minutes (user time) on 8 cores, the osc bench at tt 38 s against 28 s on the schematic filter; with the fingers of M38 and M34 merged (`make extract`), osc took 34 s (three runs of `signoff sim signoff/tamedtank.toml osc --corner tt` beside `make pulses`). One `time make signoff` of this revision with the merged extraction (the three configurations, one after the other) took 13 min 42 s of wall time and 64 CPU-minutes (user time) on 8 cores with nothing else running; `signoff/tail_filter.toml` alone takes about 17 s. The six faults of the main configuration took 205 s together. On 2 cores the same work comes to about 32 minutes by the CPU time, above the 30 minutes aimed at; that was not run.
