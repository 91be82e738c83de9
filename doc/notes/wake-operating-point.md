# Benches read in the middle of a wake

- **Seen:** with the tail filter on its extraction, row tail_noise read 1140 pA/rtHz at ff_cold against 120, with 987 pA/rtHz of it from the bias, and signoff noted that the operating point had converged only through ngspice's transient fallback. The same bench gave 65 pA/rtHz on the schematic filter.
- **Cause:** the window's capacitor node idly is held at vdd only by the bias's current source into transistors that are off (M21, M38), so Newton's iteration has nothing to pull it there. With the extracted filter, dynamic gmin stepping, true gmin stepping and source stepping all failed at ff_cold under signoff's HSPICE-compatible start-up, and the transient fallback left idly at 28 mV: the window open, the bypass closed and the bias's noise reaching the tail unfiltered. The tail current was 2.61 mA instead of 2.24 mA.
- **Fix:** the bench gives `.nodeset v(xdut.idly)={vdd}`, the state that a wake reaches once its window closes. Every corner then converges by dynamic gmin stepping, with 2.24 mA and 64.7 pA/rtHz at ff_cold, and the transient fallback appears in no bench of the sign-off run. The circuit is unchanged.

## The same in the fixture

- **Seen:** once the filter ran from its extraction with fingers merged, the sign-off run failed row tune_slope at ff_cold: code 11 rose by 3.9 MHz from vtune 0.20 to 0.25 V and read 2.2818 GHz at 0.2 V against 2.2898 GHz with the fingers apart. The operating points of osc, stress, tune and tune_slope at ff_cold had all fallen back to transient ones.
- **Cause:** the same node: every bench built on `bench/fixture.spice` starts its transient from an operating point, and the fallback left the window open with the tail away from its settled value, which moves code 11's frequency near the varactor's knee.
- **Fix:** the fixture gives `.nodeset` on idly at vdd when the deck starts awake and at vss when it starts in power-down. tune_slope at ff_cold then reads 2.2898 GHz at 0.2 V and a largest step of -0.226 MHz, as before, with no transient fallback.
