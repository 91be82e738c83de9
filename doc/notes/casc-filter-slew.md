# casc filter slew at wake

The first cascode gate filter had 1 Mohm and 4 pF between the bias's raw cascode voltage and the core's casc, bypassed by the wake window.
It brought casc noise at 1 MHz from 229 to 9 nV/rtHz at tt, but bias_settle_us rose from 0.56 to 0.87 us at tt and to 1.08 us at ss_cold, past the 1 us stretch row.

The cause was slew, not the time constant.
casc_raw is fed by M17 alone, 10 uA at the time, and during the window that current had to charge the filter capacitor as well as the cascode gates, about 0.5 us for 1.2 V.
After the window opened, casc_raw also jumped by about 20 mV while the filtered casc stayed behind.

The fix doubles the replica current and halves its resistor (M17 4 units, 20 uA; M18 W 2 um; R2 L 60 um), so casc keeps its level and slews twice as fast, and trades capacitance for resistance in the filter (2 Mohm and 2.5 pF).
casc noise is 5.6 to 9.6 nV/rtHz over the corners, and the wake figures are back within 0.04 us (tt) and 0.08 us (ss_cold) of their values without the filter.
