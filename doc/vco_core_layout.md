# Drawn core

The core (`vco_core`) is drawn by one Magic script, `layout/vco_core.tcl`, from the kit's device generators with explicit placement and wires. `make layout` runs it and writes `build/vco_core.mag`, its subcells and `build/vco_core.gds`. The picture below is made from that GDS by `layout/picture.py` (`make picture`), with the via4 arrays hidden so that the devices under the rails show.

![vco_core](vco_core_layout.png)

The core is about 168 um wide and 100 um tall (16,293 um^2 by the area figure of `signoff run signoff/vco_core.toml` on this revision), with one vertical axis of symmetry. From the top edge down it holds:

- The capacitors, right at the inductor's landing. The fixed MIMs C4 (upper) and C5 (lower) straddle the axis with their plates swapped: each has its top-plate contact on 45 % of its area, C4's on the tankp side and C5's on the tankn side. The bank MIMs C8a (19.79 by 15.79 um) and C6a (13.97 by 11.14 um), and the coupling MIM C1, sit on the tankp side, and their twins on the tankn side are mirror images. The bank MIMs keep the widths of the square ones they replaced and lose length, so the bank's steps could shrink without moving anything sideways (note on the band overlap).
- The bank: both switches on the axis, M9a above M10a, with their plate combs out to either side. Every finger strip reaches its plate's met2 through four via1, and the met2 reaches met3 through three rows of via2. The plates run out in met3 straps 3.6 um wide to the bottom plates of C8a, C8b, C6a and C6b. The four plate resistors run out from the switches, and their far ends drop to the two pbias lines, which cross the axis to the bits' inverters on the left. Beside the inverters, R5 and R6 feed the switch gates from the bit lines (notes on device stress).
- The pair in a cross quad (A A B B over B B A A, A being M1) with a dummy at each row end and its own guard ring, and a varactor piece on each side of it with its feed resistor. Each varactor has 60 fingers of W 6 um and L 0.5 um in a guard ring 9 um tall. Each varactor's source and drain strips reach a met3 vss plate through three m2 buses, and the two plates are joined by a met3 band under the pair, because the varactors' channel current flows from one to the other. The varactor gates have a met3 strap 2.85 um tall with a via stack every micron.
- The tail: the cascode M3 on the axis under the pair, M6 beside it, and the mirror as two halves of 50 unit fingers with the reference unit M5 between them and a dummy at each end, in a guard ring of its own.

The script draws five pieces (`vco_core_pair`, `vco_core_tail`, `vco_core_caps`, `vco_core_varactor`, `vco_core_bank`), checks each alone in Magic's full rules, then places them and draws the rails, straps, control wires and ports. An error, or any DRC error in a piece or in the whole, stops it with status 1. Every device size is a variable at the head of the script, so that the MIMs can be re-centred together with the sheet.

## Tank rails

Each tank node is one rail of stacked met4 and met5, 71.5 um wide from the pair up to the capacitors, and met5 over the capacitors with met4 bridges between their top plates. The inductor lands on the top edge over 30 um of each rail, where the ports tankp and tankn are labelled. The script prints each rail's resistance from its geometry (`RAIL` lines in `build/layout_vco_core.log`, listed below for this revision): sheet resistance times squares along the rail, and the via3, via4 and MIM contact cuts that the current passes, with the kit's values from Magic's extraction rules. A plate fed from one edge counts a third of a square of its own metal. The rails are symmetric, so one side is listed, with the two fixed MIMs' other plates.

| From the landing to | ohm |
|---|---|
| the pair's straps | 0.084 |
| C1 top plate | 0.053 |
| C8a top plate | 0.047 |
| C6a top plate | 0.056 |
| C4 top plate | 0.036 |
| C5 bottom plate | 0.078 |
| C5 top plate (tankn) | 0.067 |
| C4 bottom plate (tankn) | 0.053 |

The design review (case T1) asks for at most 0.1 ohm a side, and the script fails above that. The fixed MIMs' bottom plates each reached their rail through the generator's single via3 column at first (46 cuts, 0.074 ohm), so each now has a met3 tongue with its own via3 array: C5's under it on tankp, C4's over it on tankn.

## Ports

| Port | Layer | Place |
|---|---|---|
| tankp, tankn | met5 | top edge, 30 um each side of the axis |
| vtune, b1, b0, vbank | met3 | bottom edge, left |
| ref, gate, casc | met3 | bottom edge, under the tail |
| vdd | met2 | rail along the bottom edge |
| vss | met1 | rail along the bottom edge, tied to every guard ring |

## Checks

`signoff run signoff/vco_core.toml` holds the core alone: Magic's full rules and the kit's KLayout deck, LVS against `xschem/vco_core.sch`, and the extraction that the benches simulate. A planted fault (`tests/faults/pair_group_swapped.patch`) types one group of the pair as the other device, and LVS must catch it. `make extract` writes Magic's extraction to `build/extracted/vco_core.spice` through `signoff extract`, and merges its parallel fingers into `build/extracted/vco_core_merged.spice`, which both configurations simulate as the core's extraction (notes on simulating the extracted core and on frequency on the extracted core).
