# Latch clear in the envelope deck

The envelope deck, which the wake bench and the startup bench both run, held the tail filter's latch node q at vss through a 1 kohm switch for the whole run.
pd never rises in that deck, and the switch was there because an operating point can land on the latch's unstable solution (note on the latch in an operating point).
Held for the whole run, it also kept q at vss while the oscillation grew in every mismatch sample, so a latch upset during start-up could not have shown in rows wake, wake_mismatch or startup_mismatch.

## Fix

The switch now takes its dc value of 1 for the operating points of op and noise, and its transient value of 0 from time zero.
ngspice evaluates a source at time zero for the transient's own operating point, so the switch is already open there.
For that operating point alone `.ic v(xdut.xvco.xfilter.q)=0` holds q at vss, and ngspice releases it when the transient starts (checked on a small RC deck).
No ideal element then touches the latch during the transient.
The deck prints pdl at the start of the transient and its peak, and the wake bench prints the peak as pdl_peak_mv.

## Result

Every figure is unchanged to the printed digits, and pdl never rises.
Runs with `signoff sim signoff/tamedtank.toml`, on revision 3d91a85 for the hold over the whole run and d9251e5 for the release:

| Run | Hold over the whole run | Release after the operating point | pdl peak |
|---|---|---|---|
| wake, tt, ss_hot, ss_cold, ff_hot, ff_cold (`--samples 0`) | 0.496, 0.678, 0.908, 0.328, 0.529 us | the same | 0.021, 0.035, 0.011, 0.70, 0.011 mV |
| wake_mismatch, ss_cold, 10 samples | 0.878 to 0.969 us | the same | 0.011 to 0.012 mV |
| startup_mismatch, ss_hot, 20 samples | 20 of 20 reached, envelope 7.64 to 9.48 ns | the same | 0.028 to 0.042 mV |

At ff_hot pdl already sits at 0.68 mV at the start, from junction leakage at 85 C, and moves by 16 uV during the start-up.
