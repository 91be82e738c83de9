# Slow supply ramps and the wake window

With pd held low and the supply ramped in 10 us, the tail settled long after the ramp.
On the bias_start deck run with the previous tail_filter netlist, the tail came within 2 % of final 1.34 us after the ramp at ss_hot, and not within the 10 us left in the record at tt, ff_hot and ff_cold.
ss_cold settled by the end of the ramp, and a 10 ns ramp settled in 0.29 to 0.84 us at every corner.

## Cause

The window ran during the ramp and closed before the supply had arrived.
At tt the reference started 6.3 us into the ramp, with vdd at 1.13 V, and the window closed at 7.4 us with vdd at 1.33 V.
The awake operating point moves with the supply, through iref and casc_raw: at tt the tail carries 2.78 mA at 1.3 V and 3.04 mA at 1.8 V, about 1.6 % per 100 mV (operating points of the vco with its tank shorted).
Once the window has closed, gate follows through Rf and Cf (28 us) and casc through its own filter (5 us), so the rest of the ramp left the tail several percent low for tens of microseconds.

A supply-level detector that holds the latch until vdd passes a threshold cannot fix this.
The window has to close within about 0.1 V of the final supply, and at ff_hot a 10 us ramp climbs 0.16 V during its 0.8 us window, so the release would have to lie above 1.70 V at ff_hot and below 1.62 V at ss_cold.

## Fix

The window is held open for as long as the supply rises.
C5 (4 pF MIM) from vdd feeds its displacement current into the diode M37, and M38 mirrors it 120 to 1 onto Cd.
While that current exceeds idly, Cd stays empty and the bypass stays closed, so gate and casc follow their unfiltered values up the ramp.
When the ramp ends, the diode's current dies away and Cd charges as after a pd edge.
The window then closes 12 to 21 us after the ramp, and the tail is settled by then.

The hold does not power anything down. A rising step on the supply in operation therefore only closes the bypass for a while, with the tail running throughout, where a power-down would have stopped the oscillator.
With a steady supply the detector takes under 1 nA from Cd, and it draws no current in sleep.

The size took four tries, each checked on ramps from 30 to 200 us at ff_hot, the corner with the most idly and the least MIM.

| C5 | Mirror | Tail within 2 % after the ramp, ff_hot |
|---|---|---|
| 2 pF | 20 to 1 | not within 30 us after ramps of 30 and 100 us |
| 2 pF | 80 to 1 | 8.5 us after 100 us, 2.3 us after 200 us |
| 4 pF | 80 to 1 | 4.4 us after 200 us |
| 4 pF | 120 to 1 | before the end of every ramp |

## Result

Row power_on_settle (at most 2 us), `signoff sim signoff/tamedtank.toml bias_start --corner tt,ss_hot,ss_cold,ff_hot,ff_cold -j 2`:

| Corner | After the 10 ns ramp | After the 10 us ramp |
|---|---|---|
| tt | 0.46 us | 0 |
| ss_hot | 0.63 us | 0 |
| ss_cold | 0.84 us | 0 |
| ff_hot | 0.29 us | 0 |
| ff_cold | 0.49 us | 0 |

A zero means that the tail was within 2 % before the ramp ended.

Other ramp times were run once on a scratch deck (the vco with its tank shorted and pd low) at three corners.
The figure is the time from the end of the ramp until the tail stays within 2 % of its operating point, negative where it was settled before the ramp ended.

| Ramp | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 us | 0.26 us | 0.74 us | 0.00 us |
| 3 us | -0.22 us | 0.50 us | -0.33 us |
| 30 us | -2.2 us | -1.8 us | -2.5 us |
| 100 us | -7.0 us | -5.9 us | -8.1 us |
| 200 us | -14 us | -12 us | -16 us |
| 300 us | -21 us | -17 us | -4.7 us |
| 1 ms | -37 us | -37 us | -53 us |

Beyond about 300 us the window closes during the ramp, but the filters then keep up with the supply on their own.
