# Band search: margin between codes 00 and 01

The plan counts fdiv over a 2 us window and takes each code's reach ratios at the least favourable corner. With the provisional VCO tables (tune_sweep on the extracted core, five corners, 200 mV steps) that cannot pick codes 00 and 01 correctly at ss_hot and ff_cold.

At ss_hot code 00 reaches down to 2.4485 GHz and code 01 up to 2.4523 GHz, an overlap of 3.8 MHz (0.16 %) against the 0.8 % of the plan. At ff_cold code 00 stops at 2.4506 GHz. On the 2 MHz channel grid the switching point between the two codes must lie above 2.450 GHz at ff_cold and below 2.454 GHz at ss_hot, that is 1.04794 to 1.04958 times code 01's count at 0.9 V.

The reach ratios differ by up to 0.8 % between corners (f(0.2 V) / f(0.9 V) of code 01 is 1.0407 at ff_hot and 1.0616 at ff_cold), more than the whole interval. With the least favourable ratio of all corners the switching point falls at 1.0446, and the 2.450 GHz channel at ff_cold gets code 00.

Each ratio is now the least favourable over the corners where that edge bounds a channel, and the high ratio of the lower code of each pair is moved so the switching point sits in the middle of its interval (`scripts/reach_ratios.py`). That leaves 0.078 % either side, of which 20 mV of vtune hold error takes up to 0.045 %.

Window lengths were tried in a scratch Python copy of the search (same fixed point, every channel, vtune 0.88, 0.90 and 0.92 V, fdiv phase swept):

| Window (clk cycles) | Counts at 2.34 GHz | Count error | Wrong codes |
|---|---|---|---|
| 128 (4 us) | 585 | phase and one added or dropped edge | 96 |
| 512 (16 us) | 2340 | phase and one added or dropped edge | 11 |
| 1024 (32 us) | 4680 | phase and one added or dropped edge | 1 to 6, depending on the ratio |
| 2048 (64 us) | 9350 | phase and one added or dropped edge | 0 over a range of 7 codes of the 01 high ratio |
| 1024 (32 us) | 4680 | phase only (one count) | 0 over a range of 13 codes of the 01 high ratio |

The design uses 1024 cycles, so one count of error fits at every corner, and a search takes 67 to 99 us. An added or dropped edge on top of the phase does not fit. A VCO whose bands 00 and 01 overlap by 0.8 % at ss_hot would let the window return to a few microseconds.

## With the model's tables

The layout revision that cut the tank's loss in a resistance extraction moved every band down by about 0.5 %, and `make model` then wrote 50 mV tables from the model at each corner. On those tables codes 00 and 01 overlap by 12.2 MHz at ss_hot and 26.7 MHz at ff_cold, and `scripts/reach_ratios.py` puts the switching point in 1.04610 to 1.05151 times code 01's count, that is 0.26 % either side of its middle. The ratios in the RTL were printed again from these tables.

The window is now 256 cycles (8 us). One count is 0.086 % at ss_hot (1161 counts), the target's rounding 0.011 % and 20 mV of vtune hold error at most 0.069 % (ss_cold), 0.166 % in all. `make logic` gives 0 failures on the five tables with a longest search of 27.5 us (18.8 us with two windows), against 99.5 us with the 1024-cycle window. The added or dropped edge on top of the phase was not rerun in the Python copy at this window.
