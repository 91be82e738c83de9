# Tail noise read in the middle of a wake

- **Seen:** with the tail filter on its extraction, row tail_noise read 1140 pA/rtHz at ff_cold against 120, with 987 pA/rtHz of it from the bias, and signoff noted that the operating point had converged only through ngspice's transient fallback. The same bench gave 65 pA/rtHz on the schematic filter.
- **Cause:** the window's capacitor node idly is held at vdd only by the bias's current source into transistors that are off (M21, M38), so Newton's iteration has nothing to pull it there. With the extracted filter, dynamic gmin stepping, true gmin stepping and source stepping all failed at ff_cold under signoff's HSPICE-compatible start-up, and the transient fallback left idly at 28 mV: the window open, the bypass closed and the bias's noise reaching the tail unfiltered. The tail current was 2.61 mA instead of 2.24 mA.
- **Fix:** the bench gives `.nodeset v(xdut.idly)={vdd}`, the state that a wake reaches once its window closes. Every corner then converges by dynamic gmin stepping, with 2.24 mA and 64.7 pA/rtHz at ff_cold, and the transient fallback appears in no bench of the sign-off run. The circuit is unchanged.
