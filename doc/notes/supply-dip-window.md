# Supply dip below the range

The ramp detector in the tail filter holds the wake window open while the supply rises (note on slow supply ramps).
C5 couples vdd onto node dn, whose diode M37 is mirrored onto Cd.
When the supply falls, C5 pulls dn below vss until the drain junction of M37 clamps it, and dn stays there for as long as the supply stays low.
The return then lifts dn by the same step, back to about vss, so M37 never conducts and the window does not open.
The tail current comes back through Rf and Cf and through the filter on casc instead of through the bypass.

The dip bench (`make dip`, `runs/dip.md`, bench dip at tt on revision 1acb0c6) runs the whole circuit, pd low, band 01, vtune 0.9 V, through a fall from 1.8 V to 1.2 V in 10 ns, 1 us at 1.2 V, and a return in 10 ns:

| Figure | Value |
|---|---|
| dn, least during the dip | -549 mV |
| dn at the return | -1 mV |
| window open again after the return | no |
| tail within 2 % of its value before the dip | 2 ns after the return |
| swing within 1 dB | at every cycle after the return |
| tail error from 0.1 to 3 us after the return | -0.67 to -0.82 % |

The VCO keeps running through the dip (least cycle 2.64 mA of tail and 790 mVpp of swing, against 3.05 mA and 945 mVpp before it).
So the dip leaves the tail under 1 % low, and that error decays with the filter's time constant of about 28 us.
The wake row does not cover this case, because 1.2 V is outside the specification's supply range.

## Why it stays

A clamp that kept dn from going below vss would re-arm the detector, but it must not take current from dn when dn is above vss during a slow ramp, where the displacement current of C5 is only about 0.7 uA (10 us ramp).
A diode to vss conducts only 0.5 V below it, which is where the junction of M37 already clamps.
An NMOS from dn to vss whose gate sits near its threshold would clamp near vss, but it would also draw a subthreshold current from dn during every ramp, and would need its own bias and a fresh check of rows power_on_settle, wake and wake_mismatch at every corner.
The specification does not cover dips below its range, so the circuit is left as it is and the behaviour is stated in the datasheet's operating notes.
