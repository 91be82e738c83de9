# A larger Cf against wake-up

With casc filtered, the tail noise at 1 MHz is set by M4 itself, with Rf of the tail filter next.
At 1 Mohm, Rf (and, through it, the reference diode and the bias's current noise) left ss_cold at 127 and ff_hot at 135 pA/rtHz.
Rf is now 4 Mohm in eight strips, which gives 113 at ss_cold and 122 at ff_hot.

Raising Cf as well failed the wake rows.
With 20 pF the tail had not settled within 2 % by the end of the 6 us record at ss_cold, and with 14 pF wake_us at ss_cold was 1.17 us, over the 1 us stretch row, while ff_hot gained only 2 pA/rtHz (120.0).
The window charges Cf from ref, which is fed by 30 uA, so a larger Cf slews longer and the window closes on a gate that has not arrived; behind 4 Mohm it then settles with a time constant of tens of microseconds.
Cf stays at 10 pF.

At ff_hot M4 alone gives 117 pA/rtHz, so the 120 pA/rtHz budget cannot be met there by the bias or the filter; it needs a quieter tail device or less tail current at that corner.

Once the tail device had four times the gate area (note on tail noise), Cf was lowered to 7 pF (C3, 59.2 um square). That kept wake-up at ss_cold at 0.95 us, and the tail noise at ff_hot fell to 82 pA/rtHz, because the quieter tail device left room for the filter's own part (35 pA/rtHz at ff_hot).
