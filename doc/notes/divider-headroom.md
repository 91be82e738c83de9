# Divider tail headroom at vocm 1.1 V

With the follower outputs biased at vocm 1.07 V and the bench divider's tail at W 8 um, the divider tail ran 78 mV above its Vdsat at tt, against the 100 mV that its input pair needs.
The divider pair (W 4 um, L 0.15 um) needs about 0.85 V of Vgs at 100 uA because of body effect, so its tail node sits near 0.25 V at vocm 1.1 V, which is about one Vdsat of the tail.
vocm was raised to 1.25 V at tt (R4 of the bias, L 280 to 363 um), and the divider tail in the bench was widened to W 16 um, as a designer of that stage would size it.
The osc bench now prints 186 to 349 mV over the five corners (signoff run, osc bench), and the row divider_headroom holds it at 100 mV.
