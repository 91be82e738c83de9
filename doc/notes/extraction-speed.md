# Simulating the extracted core

Magic extracts every finger of the core as a device of its own, so the core came out as 380 transistors where the sheet has 16 multi-finger devices. With that netlist every bench ran about ten times slower than on the schematic (osc 5.6 min, tune 10 min and one startup sample 5.3 min at tt, against 28 s, 59 s and 35 s), and one whole `signoff run signoff/tamedtank.toml` would have taken well over an hour on 8 cores.

We now simulate Magic's extraction with its parallel fingers merged. `make extract` runs `signoff extract` on the drawn core and then `scripts/merge_fingers.py`, which joins fingers that share their four nets, model and length into one device with nf fingers, summed width and summed junction areas and perimeters. Every parasitic capacitor of the extraction is kept as it is. Both configurations name the result as the core's `extracted` netlist, and signoff checks that it matches the schematic and holds Magic's capacitance. The 380 fingers become 16 devices, and osc at tt takes 34 s again.

The two netlists were compared with core_tune at tt (`signoff sim`, one run each, mim_fixed 16.5 um). The lower end of coverage agrees within 0.3 MHz (2.2319 GHz on Magic's netlist, 2.2321 GHz merged). The upper end, code 00 at vtune 0.2 V, is 2.6819 GHz on Magic's netlist and 2.6966 GHz merged, 0.55 % apart, and the tuning rows have more margin than that at every corner.
