# Tank loss in a resistance extraction

The capacitance extraction that CI simulates has no wire resistance. The plan's review (case T1) asked for one resistance extraction of the core outside CI, compared with it at ff_cold, code 11, where swing and start-up margin are least. `make pex-rc` runs the tank_rp bench (tank conductance at its own resonance, read at the pins) and osc on the schematic, the capacitance extraction and Magic's resistance extraction of the core, and records them in `runs/pex-rc.md`.

On the drawn core with the fixed MIMs at 18.2 um, the record gave an Rp of 182 ohm on the capacitance extraction and 138 ohm on the resistance one. The divider-input swing fell from 521 to 371 mVpp and the start-up margin from 2.24 to 1.69, both under their limits (400 mVpp and 2). That record was made by an earlier form of the script. The tank rails themselves are under 0.1 ohm a side by the script's own count, so the loss is elsewhere.

Scratch runs of tank_rp on the resistance extraction, each with the resistors of one group of nets shorted, split the 1.78 mS of extra loss roughly as follows: the bank's plate nets 0.62 mS, the tail node 0.30, the tank nets 0.26 and the varactor gates 0.23. With both bits on in code 11, the plates carry the bank's current through the switches, whose fingers reach the plate straps through one via stack each.

The bank's plate buses then reached their met3 straps through one via2 cut each, so each bus now reaches its strap through a row of via2 along its whole length. With those rows, the tank_ac step of `make pex-rc` (ff_cold, code 11, tank read at its pins) gave an Rp of 244 ohm on the schematic, 235 ohm on the capacitance extraction and 178 ohm on the resistance extraction, with start-up margins of 2.74, 2.66 and 2.00. The runs before the via2 rows used another measure of Rp (with the pair's gm taken from the schematic), so the two revisions are not compared here.

## Where the rest went

On that revision we split the loss again, with scratch runs of the powered-down tank at ff_cold, code 11, on the resistance extraction. One run shorted the resistors of one group of nets at a time, another took the power in every wire resistor from one AC point at resonance. The two agree, and together they give 1.40 mS of extra loss:

| Nets | Extra loss | Where |
|---|---|---|
| plate0p, plate0n, plate1p, plate1n | 0.49 mS | the met3 plate straps (1.8 um), the single via1 on each switch strip, the MIM bottom plates |
| varp, varn | 0.42 mS | the varactor gate strap (met3 0.6 um tall, a via stack every 4 um), C1's and C2's bottom plates, the poly of each finger |
| vss | 0.36 mS | the varactors' channel current, which flows from one varactor to the other through 1.3 um of met1 between the guard rings |
| tankp, tankn | 0.12 mS | the pair's drain strips, one via stack each |
| tail | none powered down | with the pair running, shorting it adds 0.6 mS to the pair's negative conductance |

The vss share was the surprise. The varactors' channels sit on vss, so the current through one varactor returns through the other, and every ohm of vss between them is in series with the tank.

## What was changed

All in `layout/vco_core.tcl`, with the sheet unchanged:

- Each varactor's strips reach a met3 vss plate through three m2 buses with a via1 on every strip, and the two plates are joined by a met3 band 3.8 um tall under the pair.
- The varactor gate strap is 2.85 um tall, with a via stack every micron of the gate bar.
- Every bank switch strip has four via1, the plate buses are 1.85 um wide with three rows of via2, and the plate straps out to the MIMs are 3.6 um wide.
- Every pair drain strip has a second via stack, and the pair's source bus is 1.0 um tall.

The tank_ac step of `make pex-rc` (`signoff sim sweeps/pex_rc.toml tank_ac --corner ff_cold --at bit1=1 --at bit0=1`) then gave an Rp of 195 ohm on the resistance extraction (178 before) and a start-up margin of 2.19 (2.00 before). The core's capacitance rose by about 1 %, mostly from the vss plates under the tank rail, so code 11 now resonates at 2.134 GHz instead of 2.145 GHz. The loss map of the new extraction gives 0.89 mS of extra loss: 0.37 mS in the varactor gates, 0.34 mS in the plates, 0.11 mS in the tank nets and 0.04 mS in vss. Most of what is left sits in the devices' own terminals, the poly of each varactor finger (200 to 700 ohm a finger in Magic's extraction) and the contacts of each switch finger (30 to 100 ohm a finger). Shorter fingers would cut both, which changes the sheet and the floorplan.

## The swing on the resistance extraction

The osc step on the resistance extraction (about 24,000 wire resistors) ran for over an hour of one core, twice, without ending. The cause was the solver: ngspice's default, Sparse 1.3, had reached 0.58 ns after 3 minutes of a core on a copy of the osc deck cut to `tran 2p 1n`, while KLU ran that whole copy in 26 s. `sweeps/pex_rc.toml` now sets `options = "klu"` for that configuration alone. On the capacitance extraction, the osc and tank_ac decks of `make pex-rc`, run once with `.option klu` and once with `.option sparse`, gave the same figures to every printed digit (568.0 mVpp, 2.13719 GHz, Rp 233.271 ohm, margin 2.64432), so the two solvers are taken as interchangeable here.

`make pex-rc` then ran whole, its osc step on the resistance extraction in 12 minutes of one core, and recorded in `runs/pex-rc.md` at ff_cold, code 11, vtune 0.9 V: Rp 243.8, 233.3 and 195.2 ohm, divider-input swing 575.5, 568.0 and 469.2 mVpp, start-up margin 2.74, 2.64 and 2.19 on the schematic, the capacitance extraction and the resistance extraction. The swing keeps 69 mV over its 400 mVpp limit and the margin 0.19 over 2, so T1 is closed on this layout. The swing on the resistance extraction is 17 % under the capacitance extraction's, about as much as Rp falls (16 %), so a swing that CI reads on the capacitance extraction stands about 17 % over what the resistance extraction gives at the same point. The record holds one point, code 11 at vtune 0.9 V. The sign-off's swing row, the least over codes and vtune on the capacitance extraction, gave 552 mVpp at ff_cold; taken 17 % lower, as an estimate and not a run, it would be about 458 mVpp on the resistance extraction, still over 400.
