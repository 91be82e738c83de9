# Latch came up set on a fast supply ramp

On a 10 ns supply ramp with pd low, pdl rose with vdd at tt, ss_cold, ss_hot and ff_hot and only cleared after the clear delay.
Node q, pulled up through L 0.35 um devices, won the race against qb, whose pull-up is a stack of two L 1 um devices.
A 54 fF MIM from vdd to qb now holds qb up during the ramp; pdl peaks at 0.24 to 0.30 V and the tail settles 0.33 to 0.81 us after the ramp.
