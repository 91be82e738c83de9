# Short pd pulses left Cd charged

With pd pulses of 0.3 ns and 2 ns from steady running, pdl stayed high for only 6.4 ns and Cd was released at 137 to 150 mV, which cut the following window to 0.94 us at tt.
The clear delay ran out before the discharge switch (W 2 um) had emptied 2.7 pF from vdd.
The switch is now W 4 um and the delay capacitor 7 um square, so pdl stays high 8.5 ns (ff) to 24.5 ns (ss_hot) and Cd is below 1 mV at release at every corner.
