# A pd pulse inside the wake window

A pd pulse that arrived while the window was still open made the tail overshoot once the pulse was over.
On the wake_pulse bench (the vco with its tank shorted to vdd, pd falling at 1 us and a 50 ns pulse 0.3 us later), the previous tail filter gave a tail current peak of 74 % over final at tt, 53 % at ss_hot, 79 % at ff_hot and 103 % at ff_cold, and the tail gate peaked at 0.985 V against 0.808 V at tt.
ss_cold showed 0.1 %, because its slower wake had not charged Cf far by 0.3 us.
These figures come from the same deck run on the previous tail_filter netlist at each corner.

## Cause

The core's reference diode is cascoded, and its cascode takes its gate from casc.
The pulse set the latch, and pdl emptied casc quickly (the bias pulls casc_raw to vss, and the bypass was still closed), but the old gate pull-down (W 0.42 um, L 4 um) took almost nothing off Cf in the tens of nanoseconds that pdl stays high.
When pdl fell, iref came back at once while casc needed about 0.25 us to climb back at 20 uA.
Until the cascode conducts the reference diode sinks nothing, so all of iref went into Cf through the bypass and pushed the gate 0.18 V past its final value.
The tail, held off by its own cascode meanwhile, then came up on an overcharged gate.
A wake from a long power-down does not do this, because Cf starts empty and needs about 0.19 us of iref to reach its final value, by which time casc is up.

Two scratch runs at tt confirmed it: an ideal 1 kohm switch from gate to vss while pdl is high removed the overshoot (0.16 %), and a 20 kohm one, which leaves Cf part-charged, gave 29 %.

## Fix

Every pulse now empties Cf, so every wake starts from the same state.
M34, the gate pull-down, is W 8 um in two fingers at L 0.5 um, which empties 7 pF within the shortest pdl (8.6 ns at ff).
It leaks 26 pA when off at ff_hot, 0.1 mV across Rf.
A first try at W 4 um left the gate at 0.25 V after a 2 ns pulse at ff_hot and gave 2.3 %, and W 8 um gives 0.66 % there.

The filter_wake bench stands in for the core's reference and tail devices. Its reference diode had no cascode, so it could not show this failure, and it now has one.

## Result

Row pulse_overshoot (at most 5 %), `signoff sim signoff/tamedtank.toml wake_pulse --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --at width=2e-9,50e-9 -j 2`:

| Corner | 50 ns pulse | 2 ns pulse | Tail within 2 % after the 50 ns pulse |
|---|---|---|---|
| tt | 0.25 % | 0.26 % | 0.48 us |
| ss_hot | 0.24 % | 0.24 % | 0.66 us |
| ss_cold | 0.07 % | 0.07 % | 0.88 us |
| ff_hot | 0.49 % | 0.66 % | 0.32 us |
| ff_cold | 0.28 % | 0.25 % | 0.51 us |

A short pulse from steady running now gives a whole wake rather than a partial one, so its recovery at ss_cold is about 0.77 us instead of 0.52 us.
The slowest case in `make pulses` is 0.89 us (ss_cold, pulses of 100 ns and 1 us), against 1.2 us.
