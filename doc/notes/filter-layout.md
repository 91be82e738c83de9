# Drawing the tail filter

Failures met while `layout/tail_filter.tcl` was written, each caught by the script's own checks or by `signoff run signoff/tail_filter.toml`.

## The tallest pfet against the vdd tap

- **Seen:** the rows piece failed Magic's full rules: diffusion spacing under 0.27 um (diff/tap.3) and a pFET abutting N-diffusion, at the top of M33.
- **Cause:** the vdd tap rail stood 6.6 um above the pfets' diffusion bottoms, and M33, the bypass pfet, is 6 um wide, which left 0.2 um between its diffusion and the tap.
- **Fix:** the rail stands 7.0 um above the diffusion bottoms.

## Chain ends alone in the resistor piece

- **Seen:** the resistor piece, checked alone, failed met4.4a (minimum area) twelve times.
- **Cause:** each chain end climbs to a via3 whose met4 meets its drop only in the whole filter, so alone it was a 0.34 um square.
- **Fix:** each chain end gets a met4 pad of 0.6 by 0.6 um.

## MIM drops on the wrong plates

- **Seen:** LVS reported cap_mim_m3_1 on idly and vdd and one on dn and vss where the schematic has C2 on idly and vss and C5 on dn and vdd; after the first repair, C3 and C4 exchanged their areas.
- **Cause:** the x of each large MIM's top-plate drop was kept in a list of its own, written in a different order from the MIMs' placement, so two drops landed on their neighbours' plates.
- **Fix:** each MIM's drop is given in the MIM list beside its size and nets, as an offset from its own west edge, and the script stops if a drop misses its top plate.

## Drops across the row MIMs

- **Seen:** the script stopped: the casc and ref drops from the resistor chain ends would cross C1 in the pfet row.
- **Cause:** met4 drops from the resistor feet down to the channel share met4 with the row MIMs' top plates.
- **Fix:** the resistor row moved 5.5 um east, so the chain ends fall between C1 and C6; the script's check that no drop crosses a row MIM stays.
