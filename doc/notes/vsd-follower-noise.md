# Noise of the vsd follower

The first cut of the varactor source used a 30 uA follower of W 20 um and L 1 um (nfet_01v8) on a 15 uA replica.
vsd noise at 1 MHz came out at 10.7 nV/rtHz at tt (tail_noise bench), against about 6 nV/rtHz wanted.
Almost all of it was the follower itself: 8.5 nV/rtHz of flicker and 5.9 nV/rtHz of channel noise.
The gate filter (3 Mohm and 4 pF) and the sink resistor added less than 2 nV/rtHz each.

Flicker at 1 MHz goes with the gate area and channel noise with the current, so the follower now runs at 60 uA with W 120 um and L 3 um (360 um2), and the replica M25 at the same density (W 30 um, L 3 um, 15 uA).
vsd noise is now 5.3 to 7.0 nV/rtHz over the corners, 6.2 at tt.
The hot corners stay near 7 nV/rtHz, where the follower's channel noise is about 4.6 nV/rtHz; a further 1.4 times lower would take about twice the current.
