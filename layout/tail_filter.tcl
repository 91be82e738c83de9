# tail_filter drawn from the kit's device generators; run by make layout, writes into build/
#
# Floorplan, bottom to top: the vss tap rail; the nfet row; a channel of met3 tracks, one a net;
# the pfet row under its nwell and vdd tap rail; the twelve folded res_high_po segments of Rf and
# the casc resistor; the four large MIMs over them. Every device of the rows stands in a column
# of its own, so its met2 drops into the channel cross nothing but tracks. Left to right the rows
# hold the ramp hold (M38, M37), the clear detect, the clear delay, the power-down latch, the
# window with its Schmitt trigger, and at the right end the gate pulldown and both bypass
# switches beside gate and casc. gate is the lowest track, under a vss track, and meets pd, en
# and enb only where a column crosses it.

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in xschem/tail_filter.sch. A row item is
#   fet ROW NAME L W LEFT GATE RIGHT   (the nets on its left strip, gate and right strip)
#   mim NAME SIDE TOP BOTTOM            (a square MIM in the pfet row; top plate net first)
#   hold                                (M38, 24 fingers)
set items {
    hold
    {fet n M37 1 1 vss dn dn}
    {fet p M1 1 0.42 vdd pd rx1}
    {fet p M2 1 0.42 rx1 idly rx}
    {fet n M3 0.15 0.42 vss pd rx}
    {fet n M4 0.15 1 rx idly vss}
    {fet p M5 1 0.42 vdd pdl pdlx}
    {fet n M6 0.15 0.42 vss pdl pdlx}
    {fet p M7 2 0.42 vdd pdlx pdld}
    {fet n M8 0.15 1 vss pdlx pdld}
    {mim C1 7 pdld vss}
    {fet p M9 1 1 vdd pd qb1}
    {fet p M10 1 1 qb1 q qb}
    {fet n M11 0.15 1 vss pd qb}
    {fet n M12 0.15 0.42 qb q vss}
    {fet p M13 0.35 1 vdd rx q1}
    {fet p M14 0.35 1 q1 pdld vdd}
    {fet p M15 0.35 1 q1 qb q}
    {fet n M16 0.15 0.42 vss qb q}
    {fet n M17 0.15 0.42 q rx q2}
    {fet n M18 0.15 0.42 q2 pdld vss}
    {mim C6 5 vdd qb}
    {fet p M19 0.35 2 vdd qb pdl}
    {fet n M20 0.15 1 vss qb pdl}
    {fet n M21 0.15 4 vss pdl idly}
    {fet p M22 1 0.42 vdd idly sp1}
    {fet p M23 1 0.42 sp1 idly s}
    {fet n M24 1 1.25 s idly sn1}
    {fet n M25 1 1.25 sn1 idly vss}
    {fet p M26 1 0.42 sp1 s vss}
    {fet n M27 4 0.42 sn1 s vdd}
    {fet p M28 4 0.42 vdd s enb}
    {fet n M29 4 0.42 vss s enb}
    {fet p M30 4 0.42 vdd enb en}
    {fet n M31 4 0.42 vss enb en}
    {fet n M34a 0.5 4 vss pdl gate}
    {fet n M34b 0.5 4 gate pdl vss}
    {fet p M36 0.35 2 casc_raw enb casc}
    {fet n M35 0.15 1 casc_raw en casc}
    {fet n M32 0.15 2 ref en gate}
    {fet p M33 0.35 6 ref enb gate}
}
# M34 (W 8, two fingers) is drawn as two single fingers of W 4, which LVS merges.
set hold_w 5
set hold_l 1
set hold_nf 24
# Rf: eight segments of 536 um (R1 to R4, R15 to R18); the casc resistor: four (R5 to R8). A
# segment folds into 16 strips; the generator's length per strip gives 536.0 um extracted.
set segment_l 33.64
set segment_nx 16
# Large MIMs over the resistors, west to east: name, side, top plate net, bottom plate net, and
# where the top plate drops to its track, in um from the MIM's west edge
set mims {C2 36.5 idly vss 30 C5 44.5 dn vdd 12 C4 35.4 casc vss 4 C3 59.2 gate vss 43.2}

# Channel tracks from top to bottom: the lines that switch at the top, gate at the bottom
set tracks {vdd enb en pd pdl s sp1 sn1 idly dn rx1 rx pdlx pdld qb1 qb q1 q q2 casc_raw ref casc vss gate}
# Ports: those from the bias on the west edge, those to the core on the east edge
set west {pd pdl idly ref casc_raw}
set east {gate casc}

# Rows, in um: nfet diffusion tops, channel tracks, pfet diffusion bottoms
set y_nt 7.0
set track_pitch 0.8
set y_track0 [expr {$y_nt + 1.7}]
set y_pb [expr {$y_track0 + ([llength $tracks] - 1) * $track_pitch + 1.9}]
set y_vdd [expr {$y_pb + 7.0}]
set y_res [expr {$y_vdd + 2.4}]

drc off
crashbackups stop
# Magic would read a cell of the same name back from an older run and paint over it
cd build
file delete {*}[glob -nocomplain tail_filter*.mag]

proc track_y {net} {
    set k [lsearch $::tracks $net]
    if {$k < 0} { error "no track for $net" }
    return [expr {$::y_track0 + ([llength $::tracks] - 1 - $k) * $::track_pitch}]
}

# Every point where a net meets the channel, for the tracks' extents
proc touch {net x} { dict lappend ::touches $net $x }

# met2 column from a via1 at x y to its net's track
proc column {net x y} {
    set yt [track_y $net]
    dot via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
    dot via2 $x $yt
    touch $net $x
}

# One single-finger MOS at column position cx. An nfet hangs from the channel with its gate pad
# on top and its sources to the vss rail below; a pfet stands on the channel with its gate pad
# underneath and its sources to the vdd rail above. Any other strip jogs 0.6 um out in met1 to
# a column of its own. Returns the x where the next item may begin.
proc fet {row name l w left gate right x0} {
    global y_nt y_pb y_vdd
    set p [expr {$l + 0.29}]
    set cx [expr {$x0 + 0.6 + $p / 2}]
    if {$row eq "n"} {
        set kind nfet_01v8
        set contacts {topc 1 botc 0}
        set ydiff [expr {$y_nt - $w / 2.0}]
        set sign 1
        set supply vss
        set yrail 0.4
    } else {
        set kind pfet_01v8_lvt
        set contacts {topc 0 botc 1}
        set ydiff [expr {$y_pb + $w / 2.0}]
        set sign -1
        set supply vdd
        set yrail $y_vdd
    }
    set b [place sky130_fd_pr__$kind X$name $cx 0 [concat [list w $w l $l nf 1 guard 0] $contacts]]
    # move it so that its diffusion is centred at ydiff: the generator's box reaches 0.13 um
    # below an nfet's diffusion and 0.5 um below a pfet's, whose gate pad is there
    set below [expr {$row eq "n" ? 0.13 : 0.5}]
    select cell X$name
    move to [i [lindex $b 0]]i [i [expr {$ydiff - $w / 2.0 - $below}]]i
    # gate: a met1 stub from the pad out to a via1 0.84 um beyond the diffusion
    set edge [expr {$ydiff + $sign * $w / 2.0}]
    rect m1 [expr {$cx - 0.145}] [expr {min($edge + $sign * 0.2, $edge + $sign * 1.0)}] \
        [expr {$cx + 0.145}] [expr {max($edge + $sign * 0.2, $edge + $sign * 1.0)}]
    column $gate $cx [expr {$edge + $sign * 0.84}]
    foreach net [list $left $right] side {-1 1} {
        set xs [expr {$cx + $side * $p / 2}]
        if {$net eq $supply} {
            rect m1 [expr {$xs - 0.115}] [expr {min($ydiff, $yrail)}] [expr {$xs + 0.115}] [expr {max($ydiff, $yrail)}]
        } else {
            set xc [expr {$xs + $side * 0.6}]
            rect m1 [expr {min($xs, $xc)}] [expr {$ydiff - 0.115}] [expr {max($xs, $xc)}] [expr {$ydiff + 0.115}]
            column $net $xc $ydiff
        }
    }
    return [expr {$cx + $p / 2 + 1.3}]
}

# A square MIM in the pfet row: its top plate reaches west through a met4 tab to a via3, its
# bottom plate east through a met3 tab to a via2; each drops to its track in met2.
proc mim {name side top bottom x0} {
    global y_pb
    set bw [expr {$side + 1.86}]
    set bh [expr {$side + 0.4}]
    set x1 [expr {$x0 + 2.1}]
    set y1 [expr {$y_pb - 0.5}]
    lappend ::row_mims [expr {$x1 - 1.9}] [expr {$x1 + $bw + 0.8}]
    puts [format "ROWMIM %s %.2f %.2f" $name [expr {$x1 - 1.9}] [expr {$x1 + $bw + 0.8}]]
    place sky130_fd_pr__cap_mim_m3_1 X$name [expr {$x1 + $bw / 2}] [expr {$y1 + $bh / 2}] [list w $side l $side]
    set ym [expr {$y1 + $bh / 2}]
    set xt [expr {$x1 - 1.6}]
    rect m4 [expr {$xt - 0.2}] [expr {$ym - 0.3}] [expr {$x1 + 1.0}] [expr {$ym + 0.3}]
    dot via3 $xt $ym
    rect m3 [expr {$xt - 0.19}] [expr {$ym - 0.9}] [expr {$xt + 0.19}] [expr {$ym + 0.19}]
    dot via2 $xt [expr {$ym - 0.7}]
    set yt [track_y $top]
    rect m2 [expr {$xt - 0.13}] $yt [expr {$xt + 0.13}] [expr {$ym - 0.7}]
    dot via2 $xt $yt
    touch $top $xt
    set xb [expr {$x1 + $bw + 0.6}]
    rect m3 [expr {$x1 + $bw - 0.5}] [expr {$ym - 0.3}] [expr {$xb + 0.19}] [expr {$ym + 0.3}]
    dot via2 $xb $ym
    set yt [track_y $bottom]
    rect m2 [expr {$xb - 0.13}] $yt [expr {$xb + 0.13}] $ym
    dot via2 $xb $yt
    touch $bottom $xb
    return [expr {$xb + 0.7}]
}

# M38, 24 fingers in the nfet row: sources down to the rail through met2 across the gate ring,
# drains up to idly, the gate ring up to dn from above three sources
proc hold {x0} {
    global hold_w hold_l hold_nf y_nt
    set p [pitch $hold_l $hold_nf]
    set cx [expr {$x0 + 0.8 + $hold_nf * $p / 2}]
    lassign [nfet XM38 $cx [expr {$y_nt - $hold_w / 2.0}] $hold_w $hold_l $hold_nf] strips b
    lassign $b x1 y1 x2 y2
    set ybot [expr {$y_nt - $hold_w + 0.3}]
    foreach x [every $strips 0] {
        dot via1 $x $ybot
        dot via1 $x 0.4
        rect m2 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] $ybot
    }
    foreach x [every $strips 1] { column idly $x [expr {$y_nt - 0.3}] }
    foreach k {4 12 20} { column dn [lindex $strips $k] [expr {$y2 - 0.12}] }
    return [expr {$x2 + 1.2}]
}

# The rows and their channel
proc draw_rows {} {
    global items tracks west east y_nt y_pb y_vdd
    load tail_filter_rows
    set ::touches [dict create]
    set x 1.6
    foreach item $items {
        set x [[lindex $item 0] {*}[lrange $item 1 end] $x]
    }
    set width [expr {$x + 0.6}]
    set ::rows_width $width
    # rails: vss tap along the bottom, vdd tap under the nwell along the top
    tap 0 0 $width 0.8
    tap 0 [expr {$y_vdd - 0.4}] $width [expr {$y_vdd + 0.4}] nsd nsc
    rect nwell -0.3 [expr {$y_pb - 0.6}] [expr {$width + 0.3}] [expr {$y_vdd + 0.7}]
    # the vdd and vss tracks reach their rails at the west end
    column vdd 0.5 $y_vdd
    column vss 1.1 0.4
    # tracks over the extent of their columns, and to the edge for ports
    dict for {net xs} $::touches {
        set xa [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$net in $west} { set xa 0 }
        if {$net in $east} { set xb $width }
        set yt [track_y $net]
        rect m3 $xa [expr {$yt - 0.2}] $xb [expr {$yt + 0.2}]
        dict set ::extent $net [list $xa $xb]
        puts [format "TRACK %-9s %7.2f %7.2f" $net $xa $xb]
    }
}

# Rf and the casc resistor, each segment folded into 16 strips with both ends at its foot. Left
# to right: casc_raw, R5 to R8, casc; ref, R1 to R4, R15 to R18, gate. Each chain's segments are
# joined foot to foot in met1, and each chain end climbs to met3 under its foot for a met4 drop.
proc draw_resistors {} {
    global segment_l segment_nx
    load tail_filter_res
    set pitch 13.8
    set k 0
    set ends {}
    foreach {chain first last} {{R5 R6 R7 R8} casc_raw casc {R1 R2 R3 R4 R15 R16 R17 R18} ref gate} {
        set x0 [expr {$k * $pitch}]
        foreach name $chain {
            set x [expr {$k * $pitch}]
            box values [i $x]i 0 [i $x]i 0
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 X$name \
                {*}[dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
                [list l $segment_l nx $segment_nx snake 1 guard 0]]
            # met1 over both feet
            foreach xe [list $x [expr {$x + 12.45}]] {
                rect viali [expr {$xe + 0.09}] 0.2 [expr {$xe + 0.26}] 1.96
                rect m1 [expr {$xe + 0.02}] 0.14 [expr {$xe + 0.33}] 2.02
            }
            if {$name ne [lindex $chain 0]} {
                rect m1 [expr {$x - 1.35}] 0.14 [expr {$x + 0.33}] 2.02
            }
            incr k
        }
        set x1 [expr {($k - 1) * $pitch + 12.8}]
        foreach net [list $first $last] xe [list [expr {$x0 + 0.175}] [expr {$x1 - 0.175}]] {
            rect m1 [expr {$xe - 0.155}] -0.7 [expr {$xe + 0.155}] 0.5
            dot via1 $xe -0.5
            rect m2 [expr {$xe - 0.16}] -1.36 [expr {$xe + 0.16}] -0.34
            dot via2 $xe -1.2
            rect m3 [expr {$xe - 0.19}] -2.1 [expr {$xe + 0.19}] -1.03
            dot via3 $xe -1.9
            rect m4 [expr {$xe - 0.3}] -2.2 [expr {$xe + 0.3}] -1.6
            lappend ends $net $xe
        }
    }
    set ::res_ends $ends
}

# The large MIMs side by side over the resistors, bottoms aligned. Keeps, for each, where its
# top plate and its bottom plate contact drop in met4, in the piece's own um.
proc draw_caps {} {
    global mims
    load tail_filter_caps
    set x 0
    set drops {}
    foreach {name side top bottom at} $mims {
        set bw [expr {$side + 1.86}]
        set bh [expr {$side + 0.4}]
        # Cf's bottom plate contact faces west, towards the vss of the window section
        set flip [expr {$name eq "C3"}]
        place sky130_fd_pr__cap_mim_m3_1 X$name [expr {$x + $bw / 2}] [expr {$bh / 2}] \
            [list w $side l $side wmax 60 lmax 60] $flip
        if {$flip} {
            set strip [expr {$x + 0.26}]
            set plate [list [expr {$x + 1.86}] [expr {$x + $bw - 0.4}]]
        } else {
            set strip [expr {$x + $bw - 0.26}]
            set plate [list [expr {$x + 0.4}] [expr {$x + $side}]]
        }
        lassign $plate west east
        if {$x + $at < $west + 0.5 || $x + $at > $east - 0.5} { error "$name's drop at $at misses its top plate" }
        lappend drops $top [expr {$x + $at}] $bottom $strip
        set x [expr {$x + $bw + 1.6}]
    }
    set ::cap_drops $drops
}

# A met4 drop at x from ytop down to its net's track, which grows to meet it
proc drop {net x ytop {w 0.6}} {
    foreach {x1 x2} $::row_mims {
        if {$x > $x1 - 1.0 && $x < $x2 + 1.0} { error "drop of $net at $x crosses a MIM of the rows" }
    }
    set yt [track_y $net]
    rect m4 [expr {$x - $w / 2}] [expr {$yt - 0.25}] [expr {$x + $w / 2}] $ytop
    dot via3 $x $yt
    lassign [dict get $::extent $net] xa xb
    rect m3 [expr {min($xa, $x - 0.2)}] [expr {$yt - 0.2}] [expr {max($xb, $x + 0.2)}] [expr {$yt + 0.2}]
}

# The filter: rows at the origin, resistors over the vdd rail, MIMs over the resistors
proc draw_filter {} {
    global y_res y_vdd rows_width cap_x res_x
    load tail_filter
    put tail_filter_rows 0 0
    put tail_filter_res $res_x $y_res
    set y_caps [expr {$y_res + 3.2}]
    put tail_filter_caps $cap_x $y_caps
    foreach {net x} $::res_ends { drop $net [expr {$res_x + $x}] [expr {$y_res - 1.7}] }
    foreach {top at bottom strip} $::cap_drops {
        drop $top [expr {$cap_x + $at}] [expr {$y_caps + 1.0}]
        drop $bottom [expr {$cap_x + $strip}] [expr {$y_caps + 1.0}] 0.44
    }
    # ports
    set k 1
    foreach net {vdd vss pd pdl ref gate idly casc_raw casc} {
        if {$net eq "vdd"} {
            pin vdd m1 0 [expr {$y_vdd - 0.3}] 1.0 [expr {$y_vdd + 0.3}] $k power
        } elseif {$net eq "vss"} {
            pin vss m1 0 0.1 1.0 0.7 $k ground
        } else {
            set yt [track_y $net]
            set x [expr {$net in $::west ? 0 : $rows_width - 0.5}]
            pin $net m3 $x [expr {$yt - 0.2}] [expr {$x + 0.5}] [expr {$yt + 0.2}] $k
        }
        incr k
    }
}

set res_x 20
set cap_x 0

# Magic ends a script that fails with status 0, so every error is caught and exits 1
if {[catch {
    foreach piece {rows resistors caps} {
        draw_$piece
        check tail_filter_[string map {resistors res} $piece]
    }
    draw_filter
    check tail_filter
    cellname delete (UNNAMED)
    writeall force
    load tail_filter
    gds write tail_filter.gds
} problem]} {
    puts stderr "layout/tail_filter.tcl: $problem"
    exit 1
}
quit -noprompt
