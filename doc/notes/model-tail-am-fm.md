# The model's tail AM-to-FM slope

The model's phase-noise estimate adds an FM term for the tail current's noise at 1 MHz, (K_tail i_tail)^2 / (2 fm^2), with K_tail = df/dI_tail taken from the model itself: a tail step changes the amplitude, and the amplitude changes the varactor's capacitance averaged over the swing. The plan's review (case R8) asked for a 1 MHz tail-modulation run on transistors to check that slope.

## What was run

`make tailmod` runs bench tail_mod at each corner, at the code and vtune where `runs/model.md` puts the worst phase noise. The bench puts a voltage source in series with the tail gate and steps it by -6, 0 and +6 mV, which moves the tail current by 4 to 7 %, and reads frequency and tail current over 50 to 100 ns of each transient. The tank's envelope settles in a few ns, so at 1 MHz it follows the tail as a step does. The bench also reads the tail current's noise at 1 MHz. `runs/tailmod.md` holds the figures.

## What it found

| Corner | Point | K_tail, transistors | K_tail, model |
|---|---|---|---|
| tt | 01, 0.71 V | 7.6 MHz/mA | 2.4 MHz/mA |
| ss_hot | 00, 0.84 V | 7.8 | 1.6 |
| ss_cold | 11, 0.38 V | -3.2 | -3.5 |
| ff_hot | 10, 0.72 V | 1.8 | 1.6 |
| ff_cold | 01, 0.34 V | -1.4 | -3.8 |

The model has only the varactor's part of the slope. Where the varactor is flat (vtune 0.7 to 0.85 V) the transistors add about +5 MHz/mA that the model lacks. No run here splits that part; the candidates are the other capacitances that move with the swing or the tail node (the pair's, the followers' and the bank switches'), and the harmonics that grow with the tail current. Where the varactor is steep (0.34 to 0.38 V) its part dominates, and the two agree within 0.2 MHz/mA at ss_cold. They differ by 2.4 MHz/mA at ff_cold, where the model's is the larger.

## Why it stays as it is

With the transistors' slope, the FM term is -128.4 dBc/Hz at most, 8 dB under the tail's mixed-down thermal term. In `runs/tailmod.md` the totals move by 0.3 dB at most (tt: -117.4 to -117.1 dBc/Hz; ss_hot: -117.9 to -117.6). At ff_cold, where the total is worst (-115.9 dBc/Hz), the model's slope is the larger, so the figure that the phase-noise rows judge errs on the safe side there. The stretch goal of -114 dBc/Hz keeps at least 1.9 dB.

Taking K_tail from a transistor run inside the model bench would cost about 80 s of one core for each corner and each fault that runs the model. It would not change a row's verdict, so it was not done. A model that averages every nonlinear tank capacitance over the swing, not the varactor's alone, would carry the missing part.
