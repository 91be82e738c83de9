# vbank settling at wake

The off bank bit holds its plates at vbank, about vdd/2, through the core's plate-bias PMOS and two 42 kohm resistors.
vbank used to come straight from a divider of two 545 kohm resistors, switched off by M24 while pdl is high.
During power-down vbank fell to 0 V, and the plates discharged with it.
After pd fell the plates had to be charged again through the divider's 272 kohm and through the plate-bias PMOS, whose gate is at vss and whose Vsg is only vbank, so that PMOS was barely on while vbank was low.
In the wakefull bench at tt (revision 3d91a85) vbank jumped to 0.57 V and then crawled to 0.88 V, and the plates followed 2 to 3 us after pd fell.
The frequency, which depends on the plates' voltage through the off switch's junction capacitance, was still 0.65 MHz low 1 us after pd fell and 0.11 MHz low 2 us after, long after the amplitude had settled in 0.4 us.

## Fix

vbank is now driven by a class-AB follower.
The divider's resistors stay, but two diodes (M28, an NMOS, and M29, a PMOS) sit between them, and vbank is the joined sources of M30 (NMOS, drain on vdd) and M31 (PMOS, drain on vss), each four times its diode.
vbank sits at the midpoint of the diodes, vdd/2 plus half the difference of the PMOS and NMOS gate voltages, which is within 50 mV of the old divider's value at every corner (bias_op bench).
The divider now carries 0.7 uA and the output pair about 2.8 uA at tt, so the bias draws about 2 uA more than before.
With pdl high M24 cuts the divider, both gates fall, M30 is off and vbank drops to about 0.35 V through M31, so nothing conducts from vdd and the sleep current is unchanged.
At wake M30 sees a gate overdrive of about 0.5 V and sources tens of microamperes into the plates, so vbank is within a few millivolts of final 0.5 us after pd falls.

The follower passes the divider resistors' noise to vbank over a wider band than the old RC did.
A noise run of the bias with one off bit's plate load (tt) gives 57 nV/rtHz on the plates at 1 MHz against 25 nV/rtHz before.
With the 2 to 13 MHz/V of frequency per volt of plate bias seen in the wakefull runs, that is below -130 dBc/Hz at 1 MHz, far under the tank and tail terms.

## Runs

The wakefull bench now saves vbank, and `make wakefull` records tt, ss_cold and ff_hot in `runs/wakefull.md` and its picture.

The frequency less its value in the last 50 ns window of the run (4 us after pd falls), from the wakefull bench before (revision 3d91a85, the bench's vbank trace added) and after (revision f7849e9, `make wakefull`):

| Corner | 0.5 us after pd falls (MHz) | 1 us | 2 us | 3 us | vbank less final at 2 us (mV) |
|---|---|---|---|---|---|
| tt, before | -1.71 | -0.66 | -0.11 | -0.02 | -60 |
| tt, after | -0.10 | +0.00 | +0.02 | +0.01 | -4 |
| ss_cold, before | -14.3 | -1.01 | -0.28 | -0.04 | -58 |
| ss_cold, after | -1.94 | +0.04 | +0.06 | +0.03 | -4 |
| ff_hot, before | -1.06 | -0.38 | -0.06 | -0.01 | -28 |
| ff_hot, after | +0.02 | -0.01 | -0.00 | -0.00 | -1 |

Note that before the change the record's last window was itself still drifting, so the old figures 2 us after pd falls understate the creep. The review's 0.45 MHz (tt) and 1.05 MHz (ss_cold) were read from the amplitude's settling onwards.
After the change, the frequency is within 0.1 MHz of final from 1 us after pd falls at all three corners. At ss_cold 0.5 us after pd falls the tail itself is still settling (wake bench, bias_settle_us 0.57).

The vbank level moves a little because it now depends on the diodes' gate voltages (bias_op bench, before at revision 3d91a85 and after at revision 8928291):

| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| vbank before (V) | 0.883 | 0.791 | 0.789 | 0.972 | 0.979 |
| vbank after (V) | 0.880 | 0.793 | 0.833 | 0.931 | 0.965 |

The stress, tune and tank_ac benches were run at the five corners on both revisions to check this shift.
Every stress figure is the same to within 1 mV, coverage is 2.1244 to 2.8137 GHz after against 2.1244 to 2.8135 GHz before, the least swing is 551.2 against 551.5 mVpp (ff_cold) and the least start-up margin 2.193 at ss_hot in both.
