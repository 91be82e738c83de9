# The latch in an operating point

With pd low the power-down latch has, besides its cleared state, an unstable solution with pdl part-way up, and an operating point can land on it.
The wake bench takes its final tail current from the pd-low operating point, so such a run judges the wake against a wrong final value.
It showed in two of ten mismatch samples at ff_hot (3 and 6) once the gate pull-down was made strong (note on a pd pulse inside the wake window).
There the operating point had pdl at 0.245 V, M34 then drew about 6 nA through Rf, the gate sat 25 mV under ref, and the final tail current came out at 3.54 mA while the transient settled at 4.18 mA.
The bench stopped with "not settled within 2 %".

A `.nodeset` of q and pdl at 0 V fixed those samples but made ff_cold sample 6 fail every stepping method.
ngspice then fell back to a transient operating point and left pdl at vdd.

## Fix

The decks that take a final value from an operating point (wake_bias, envelope, wake_pulse, bias_start) hold q at vss through a 1 kohm switch that is closed for the operating point and open for the transient.
In envelope, where pd never rises, the switch is now also open for the transient, and `.ic` holds q for its operating point alone (note on the latch clear in the envelope deck).
The decks also print no final value when the operating point has pdl above 0.1 V, so such a run fails rather than passes on a wrong reference.
`signoff sim signoff/tamedtank.toml wake --corner ff_cold,ff_hot --samples 10 -j 2` then passed all 20 samples with no stepping failure, 0.31 to 0.54 us.

The other benches that start from an operating point with pd low (osc, tune, stress, tank_ac, tail_noise, vtune_step) do not have the switch yet.

## Same mismatch in both wake decks

The wake bench runs two decks for one sample. Both instantiate the devices in the same order, so one seed gives each device the same draw in both.
wake.py checks this on every run: ref, casc and vocm of the awake operating point must agree within 0.2 mV between the decks.
One sample at ff_cold differed by 24 uV, which is the operating point's own precision, while different draws move each of them by millivolts.
One extra nfet placed ahead of the fixture in envelope shifted every later draw, and the check stopped both samples of a two-sample run at ss_cold (vocm 1286.19 against 1247.58 mV).
