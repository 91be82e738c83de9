# LVS of the drawn core

The first LVS of the whole core reported b1, b0 and vdd shorted. The met1 strap that joins the gate rings of each inverter's pfet and nfet ran across the n-tap of the pfet's well, so both bank bits were tied to vdd. The n-tap now sits on the far side of the pfet, and the straps cross nothing.

Before that, LVS refused the schematic for its ideal capacitors C20 to C23, the wire estimates of the undrawn core. They are gone from the sheet now that the layout is extracted.
