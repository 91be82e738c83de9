# DRC rules that bit while drawing the core

The core is drawn by `layout/vco_core.tcl`, and each piece is checked alone in Magic's full rules before the next is drawn. These are the rules that failed on the way, with the cause and the fix now in the script.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| met1.4 | substrate taps | mcon painted over a whole tap strip, so met1 did not surround it by 0.03 um | contacts stop 0.3 um short of the strip ends and 0.06 um short of its sides |
| met1.2, met1.1 | gate rings | a via1 on a 0.23 um gate bar stuck out of the bar and left a 0.03 um sliver | the gate bars are 0.32 um tall, so a via1 with its margins fits inside |
| met1.2 | outer strips | the via1 pads on the end strips came within 0.1 um of the gate ring | the ring stands 0.17 um off the device box |
| met1.2, met2.2 | inverter nfet, W 1 um | a single finger has its contacts 0.44 um apart, not 0.48, so two via1 side by side are 0.12 um apart | the generator's pitch is L + 0.29 um, and 0.48 um only for several fingers of L 0.15 um; the two vias are staggered in y |
| met4.5b | bridge between C6a and C8a | the bridge came 0.06 um from C6a's bottom-plate contact | bridges stop 1.9 um inside the capacitor's box on the side of its contact |
| met5.3 | via4 at the axis | via4 ran to the edge of the met5 slab | via4 stays 0.25 um inside the slab |
| licon.14, poly.5, li.3 | bank | the tap over the switches touched M9a's gate pads | the tap is moved 0.5 um up |
| poly.9 | feed resistors | R1 and R2 sat 0.42 um from the tail's guard ring | the resistors sit 0.5 um higher in the varactor piece |
| met3.2, met3.3d | C5's met3 tongue | the tongue under C5 came 0.14 um from the bank's plate strap once the bank moved up | the capacitors sit 21.5 um above the bank's origin |
| licon.2, ct.2, ct.1_b (KLayout only) | every place where two pieces met | guard rings of two pieces overlapped, and each piece cut its own contact array, so the cuts collided; Magic passed it | taps of different pieces never overlap; they stand 0.3 um apart and are joined in met1 |

KLayout's deck found only the last one; Magic found all the others first.
