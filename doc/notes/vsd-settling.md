# vsd settling against vsd noise

The bias drives vsd from a 5 uA mirror into 51 kohm with 20 pF in the bias and 10 pF in the core, so vsd comes back from 0 V in 7.5 to 11 us after a long power-down.
While it settles, the varactors see a changing gate-to-channel voltage and the frequency drifts by several MHz, although the amplitude is steady and the wake row is met.
We tried a stiffer vsd, with four times the current into a quarter of the resistance and only the core's capacitor.
That made vsd noise at 1 MHz rise from 12 to 82 nV/rtHz (tail_noise bench, tt), about -95 dBc/Hz by the Leeson-style estimate, because the mirrored current carries the reference's own noise in proportion and the filter pole moved to 1.2 MHz.
The change was reverted.
The slow settling stays open; a series resistor on vsd that the wake window bypasses, as it bypasses Rf, would give both fast settling and a low-noise vsd.

## Fix

vsd is now the source of an NMOS follower (60 uA, sunk by a res_high_po), whose gate sits on a replica of the follower stacked on a resistor that carries 15 uA from the reference, behind 3 Mohm and 4 pF in the tail filter. The wake window bypasses that resistor as it bypasses Rf.
At the end of the window vsd is within 0.12 % of its final value at tt and ss_cold, and a 0.2 V vtune step settles within 1 MHz in 0.09 us (vtune_step bench, tt, sign-off run).
The follower's own noise is covered in the note on the vsd follower.
