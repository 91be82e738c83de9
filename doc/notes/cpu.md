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
