# Tank loss in a resistance extraction

The capacitance extraction that CI simulates has no wire resistance. The plan's review (case T1) asked for one resistance extraction of the core outside CI, compared with it at ff_cold, code 11, where swing and start-up margin are least. `make pex-rc` runs the tank_rp bench (tank conductance at its own resonance, read at the pins) and osc on the schematic, the capacitance extraction and Magic's resistance extraction of the core, and records them in `runs/pex-rc.md`.

On the drawn core with the fixed MIMs at 18.2 um, the record gave an Rp of 182 ohm on the capacitance extraction and 138 ohm on the resistance one. The divider-input swing fell from 521 to 371 mVpp and the start-up margin from 2.24 to 1.69, both under their limits (400 mVpp and 2). That record was made by an earlier form of the script. The tank rails themselves are under 0.1 ohm a side by the script's own count, so the loss is elsewhere.

Scratch runs of tank_rp on the resistance extraction, each with the resistors of one group of nets shorted, split the 1.78 mS of extra loss roughly as follows: the bank's plate nets 0.62 mS, the tail node 0.30, the tank nets 0.26 and the varactor gates 0.23. With both bits on in code 11, the plates carry the bank's current through the switches, whose fingers reach the plate straps through one via stack each.

The bank's plate buses then reached their met3 straps through one via2 cut each, so each bus now reaches its strap through a row of via2 along its whole length. On this revision the tank_ac step of `make pex-rc` (ff_cold, code 11, tank read at its pins) gave an Rp of 244 ohm on the schematic, 235 ohm on the capacitance extraction and 178 ohm on the resistance extraction, with start-up margins of 2.74, 2.66 and 2.00. The runs before the via2 rows used another measure of Rp (with the pair's gm taken from the schematic), so the two revisions are not compared here.

This is open. The fix is in the layout: via arrays along every finger of the bank switches and the pair, wider plate straps, and more contacts on the varactor gate straps, checked again with `make pex-rc`. CI does not see this loss, because the extraction it simulates has no resistance, so it stands in `signoff/pending`.
