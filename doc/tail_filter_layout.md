# Drawn tail filter

The tail filter (`tail_filter`) is drawn by one Magic script, `layout/tail_filter.tcl`, from the kit's device generators with explicit placement and wires; the procedures it shares with the core's script (painting, vias, taps, the generators, ports and the DRC of one cell) are in `layout/common.tcl`. `make layout` runs it and writes `build/tail_filter.mag`, its subcells and `build/tail_filter.gds`. The picture below is made from that GDS by `layout/picture.py` (`make picture`).

![tail_filter](tail_filter_layout.png)

The filter is 188.1 um wide and 101.3 um tall (19,063 um^2 by the area figure of `signoff run signoff/tail_filter.toml` on this revision). The block has no axis of symmetry; it is laid out as two rows of devices about one channel of tracks, with the passives over them.

## Floorplan

From the bottom edge up:

- **The vss rail**, a substrate tap strip along the whole width, under the nfet row.
- **The nfet row.** Every nfet hangs from the channel with its diffusion top at one height, its gate pad on top and its vss sources dropping to the rail in met1.
- **The channel**, 24 met3 tracks 0.4 um wide at a pitch of 0.8 um, one a net. Every other terminal of a device jogs 0.6 um out in met1 to a met2 column of its own, which drops into the channel to its net's track. No two columns share an x, so a column crosses nothing but tracks.
- **The pfet row**, standing on the channel with its diffusion bottoms at one height and its gate pads underneath, under one nwell with the vdd tap rail along its top. The delay MIM C1 (7 um) and the latch's hold MIM C6 (5 um) stand in this row, each with its top plate reaching out in met4 and its bottom plate in met3 to columns of their own.
- **The resistors**, twelve res_high_po segments of W 0.35 um, each folded into 16 strips 33.64 um long with both feet at the bottom (extracted L 536 um, as in the schematic). Left to right: the casc resistor (R5 to R8, casc_raw at its west foot, casc at its east foot), then Rf (R1 to R4 and R15 to R18, ref at the west foot, gate at the east foot). The segments of each chain are joined foot to foot in met1.
- **The large MIMs** over the resistors, bottoms aligned: C2 (the window delay Cd, 36.5 um, on idly), C5 (the ramp detector, 44.5 um, on dn and vdd), C4 (the casc capacitor, 35.4 um) and C3 (Cf, 59.2 um). Their bottom plates on vss sit over the resistors and shield them. Each plate, and each chain end, drops to its track in a met4 column that crosses the rows above their met2.

Left to right, the rows hold:

| Group | Devices |
|---|---|
| ramp hold | M38 (24 fingers of W 5 um, L 1 um: sources down to the rail in met2 across the gate ring, drains up to idly), its diode M37 |
| clear detect | M1 to M4 |
| clear delay | M5 to M8, C1 |
| power-down latch | M9 to M18, C6, the output inverter M19 and M20 |
| window | the Cd reset M21, the Schmitt trigger M22 to M27, the slow inverters M28 to M31 |
| gate pulldown | M34, drawn as two single fingers of W 4 um, L 0.5 um, which LVS merges into the schematic's two-finger device |
| bypass switches | M36 and M35 (casc_raw to casc), M32 and M33 (ref to gate) |

## Sizes

Every device keeps the size of `xschem/tail_filter.sch`; the script holds them in its row list and its head.

| Device | Drawn as | Value in the schematic's notes |
|---|---|---|
| Rf (R1 to R4, R15 to R18) | eight res_high_po segments, W 0.35 um, L 536 um, each 16 strips of 33.64 um in 12.8 by 33.6 um | 4 Mohm |
| casc resistor (R5 to R8) | four segments as Rf's | 2 Mohm |
| Cf (C3) | MIM 59.2 by 59.2 um | 7 pF |
| casc capacitor (C4) | MIM 35.4 by 35.4 um | 2.5 pF |
| window delay Cd (C2) | MIM 36.5 by 36.5 um | 2.7 pF |
| ramp detector (C5) | MIM 44.5 by 44.5 um, top plate on dn, bottom on vdd | 4 pF |
| clear delay load (C1), latch hold (C6) | MIMs 7 and 5 um square | C1 0.1 pF; C6 holds qb up on a fast supply ramp |
| ramp mirror M38 | 24 fingers of W 5 um, L 1 um | 120 to 1 against M37 |
| bypass switches | M32 nfet W 2 um, L 0.15 um; M33 pfet W 6 um, L 0.35 um; M35 nfet W 1 um; M36 pfet W 2 um | |
| gate pulldown M34 | two fingers of W 4 um, L 0.5 um | |

## gate and the lines that switch

gate is the lowest track, with a vss track between it and casc, and it runs only under the switch group, from the pulldown to the east edge, 19 um in all. The lines that switch (pd, pdl, en and enb) sit in the upper half of the channel. gate meets them only where a column crosses its track: the pulldown's pdl gate column and the switch nfets' en and pfets' enb columns. The extraction (`build/signoff/tail_filter/netlists/tail_filter.spice` on this revision) gives gate 0.57 fF to pdl, 0.46 fF to enb, 0.45 fF to en and none to pd, against 7 pF of Cf: a full swing on all three moves gate by under 0.4 mV. casc couples 0.9 fF to en and 0.4 fF to enb on its 2.5 pF.

The casc track runs 105 um along the ref track from the casc resistor's east foot to the switch group (12.3 fF between them); ref is held by the reference diode, and the casc filter's bandwidth is about 30 kHz.

## Ports

| Port | Layer | Place |
|---|---|---|
| pd, pdl, idly, ref, casc_raw | met3 | west edge, on their tracks (towards the bias) |
| gate, casc | met3 | east end of the rows, on their tracks (towards the core) |
| vdd | met1 | the tap rail over the pfet row, west end |
| vss | met1 | the tap rail under the nfet row, west end |

## Checks

The script draws three pieces (`tail_filter_rows`, `tail_filter_res`, `tail_filter_caps`), checks each alone in Magic's full rules, then places them and draws the met4 drops, which fail the script if one would cross a MIM of the rows, and the ports. An error, or any DRC error in a piece or in the whole, stops it with status 1.

`signoff run signoff/tail_filter.toml` holds the filter alone: Magic's full rules and the kit's KLayout deck, LVS against `xschem/tail_filter.sch`, the extraction, and the project's row tail_settle (bench `bench/filter_settle.sp`): the tail current within 2 % of its final value at most 2 us after pd falls, at every corner, on the extraction, with a copy of the core's reference diode and a tail device of W 500 um, L 1 um (each with its cascode) as the load, and the bias replaced by ideal sources at its nominal values (30 uA into ref, 2 uA into idly, casc_raw at 1.22 V through 5 kohm), each off while pdl is high. A planted fault (`tests/faults/bypass_on_ref.patch`) wires the gate side of the bypass nfet M32 to ref, the other end of Rf, and LVS must catch it.

The main configuration lists the filter with its layout, so every bench that holds the filter (wake, wake_mismatch, wake_pulse, bias_start and the rest) runs on its capacitance extraction. `make extract` takes that extraction through `signoff extract` and merges the parallel fingers of M38 and M34 into `build/extracted/tail_filter_merged.spice`, as it does for the core; on the osc bench at tt that took 34 s against 38 s with every finger apart, and 28 s on the schematic filter (three runs of `signoff sim signoff/tamedtank.toml osc --corner tt`, with `make pulses` sharing the machine). Its two planted circuit faults, the weak gate pulldown and the unwired ramp hold, change the schematic and this script alike, so that the extraction still matches and the rows catch them (pulse_overshoot and power_on_settle).
