# Model frequency against the transistors

The specification asks the model to agree with the extracted transistors within 1 % at band 01, vtune 0.9 V. Three ways of reading the tank's capacitance were tried at tt against the vtune sweep of every code (`make tune`, `runs/tune.md`), all from the model_tank bench (AC at the tank's pins, vtune 0.2 to 1.6 V in 0.1 V steps).

1. The small-signal resonance of the running circuit, at its balanced operating point, came out 1.0 to 2.2 % below the oscillation (1.7 % at band 01, vtune 0.9 V). At that point both pair devices conduct and their gate capacitance is largest, while in the oscillation each device is cut off for part of the cycle.
2. The resonance of the powered-down tank came within 0.85 % everywhere and within 0.45 % at band 01, vtune 0.9 V. Its error changes sign with vtune (0.47 % high at 0.2 V, 0.8 % low at 0.8 V on code 00), because the varactor under the running swing averages its C-V curve.
3. The model as built (table of `signoff sim signoff/tamedtank.toml model --corner tt`): the powered-down capacitance with a tanh fitted per code, the varactor part averaged over the gate's swing (the tank's amplitude times the gate's coupling ratio, both from the bench), and the inductor's series loss folded into L as L (1 + 1/Q_L^2). It lands within 0.72 % of `runs/tune.md` at all 32 points (largest on code 00 at vtune 1.0 V) and within 0.40 % at band 01, vtune 0.9 V.

The largest errors by code are 0.72, 0.44, 0.35 and 0.33 % for codes 00 to 11, and at high vtune the model reads low on code 00 and high on code 11. The off bank switches and their plates see the full swing, and the model treats them as small-signal, which is a likely cause that we have not checked.

One bench failure came up on the way. The AC sweep first ran from 2.1 to 2.8 GHz, and at ss_cold and ff_hot (low MIM) code 00 resonates above 2.8 GHz at vtune 0.2 V, so the model stopped with no resonance found. The sweep now runs from 1.9 to 3.1 GHz.
