# vco_core drawn from the kit's device generators; run by make layout, writes into build/

# Device sizes, as in xschem/vco_core.sch
set mim_coupling 38
set mim_fixed 16.56
set mim_bit0 13.97
set mim_bit0_l 11.14
set mim_bit1 19.79
set mim_bit1_l 15.79
set pair_finger 5
set pair_l 0.15
set pair_group 10
set tail_finger 5
set tail_l 1
set tail_units 100
set cascode_nf 40
set varactor_finger 6
set varactor_l 0.5
set varactor_nf 60
set switch0_w 45
set switch0_nf 8
set switch1_w 90
set switch1_nf 16
set switch_gate_l 9.2

# Width of each tank rail's landing for the inductor at the top edge
set pin_width 30

source [file join [file dirname [info script]] common.tcl]

drc off
crashbackups stop
# Magic would read a cell of the same name back from an older run and paint over it
cd build
file delete {*}[glob -nocomplain vco_core*.mag]

# Pair: four groups of each device in a cross quad, rows A A B B over B B A A, dummies at the row ends.
# A is M1 (drain tankp, gate tankn), B is M2. Each row has two met3 straps, tankp and tankn,
# landing by via3 on the met4 half of its own side.
proc draw_pair {} {
    global pair_finger pair_l pair_group
    load vco_core_pair
    set pitch 6.4
    set rows {3.1 {A A B B} -3.1 {B B A A}}
    set n 0
    foreach {cy groups} $rows {
        # gate of the groups tied to the upper strap comes in through the top bar
        set upper [expr {[lindex $groups 0] eq "A" ? "tankn" : "tankp"}]
        set column 0
        foreach group $groups {
            set cx [expr {($column - 1.5) * $pitch}]
            lassign [nfet X[expr {$group eq "A" ? "M1" : "M2"}]_$n $cx $cy $pair_finger $pair_l $pair_group] strips b
            lassign $b x1 y1 x2 y2
            set drain [expr {$group eq "A" ? "tankp" : "tankn"}]
            set ydrain [expr {$drain eq $upper ? $cy + 1.4 : $cy - 1.4}]
            set yfar [expr {$drain eq $upper ? $cy + 2.0 : $cy - 2.0}]
            foreach x [every $strips 1] { up3 $x $ydrain; up3 $x $yfar }
            foreach x [every $strips 0] { dot via1 $x $cy }
            if {$drain eq $upper} {
                foreach x [lrange [every $strips 0] 1 end-1] { gate3 $x [expr {$y1 + 0.12}] [expr {$cy - 2.15}] }
            } else {
                foreach x [lrange [every $strips 0] 1 end-1] { gate3 $x [expr {$y2 - 0.12}] [expr {$cy + 2.15}] }
            }
            incr column
            incr n
        }
        # source bus (tail)
        rect m2 -13.025 [expr {$cy - 0.5}] 13.025 [expr {$cy + 0.5}]
        # straps
        rect m3 -12.5 [expr {$cy + 0.35}] 12.5 [expr {$cy + 2.45}]
        rect m3 -12.5 [expr {$cy - 2.45}] 12.5 [expr {$cy - 0.35}]
        # via3 from each strap to the met4 half of its own side, in two rows between its via2
        set side [expr {$upper eq "tankp" ? -1 : 1}]
        foreach {y1 y2} {0.4 1.16 1.62 1.94} {
            set xa [expr {$side * 0.6}]
            set xb [expr {$side * 12.3}]
            via via3 [expr {min($xa, $xb)}] [expr {$cy + $y1}] [expr {max($xa, $xb)}] [expr {$cy + $y2}]
            via via3 [expr {min(-$xa, -$xb)}] [expr {$cy - $y2}] [expr {max(-$xa, -$xb)}] [expr {$cy - $y1}]
        }
        # dummies, every terminal on vss under one met1 plate tied to the guard ring
        foreach side {-1 1} {
            set cx [expr {$side * 14.08}]
            lassign [nfet XD_$n $cx $cy $pair_finger $pair_l 2] strips b
            lassign $b x1 y1 x2 y2
            rect m1 [expr {$x1 - 0.4}] [expr {$y1 - 0.04}] [expr {$x2 + 0.4}] [expr {$y2 + 0.04}]
            incr n
        }
    }
    # tail connectors in the gaps, down through the guard ring
    foreach x {-12.8 -6.4 0 6.4 12.8} {
        rect m2 [expr {$x - 0.225}] -7.6 [expr {$x + 0.225}] 3.4
    }
    # met4 halves that the tank rails land on
    rect m4 -12.6 -6 -0.5 6
    rect m4 0.5 -6 12.6 6
    ring -15.555 -6.94 15.555 6.94
}

# Tail: the mirror as two halves of 50 unit fingers with the reference unit M5 between them and
# a dummy at each end, the cascode M3 above on the axis and the reference cascode M6 beside it.
proc draw_tail {} {
    global tail_finger tail_l tail_units pair_finger pair_l cascode_nf
    load vco_core_tail
    set half [expr {$tail_units / 2}]

    # mirror row at y 0
    lassign [nfet XM5 0 0 $tail_finger $tail_l 1] m5 b
    set edge 2.09
    set cells {}
    foreach side {-1 1} {
        set w [expr {$half * [pitch $tail_l $half] + 0.29}]
        lassign [nfet XM4_$side [expr {$side * ($edge + $w / 2)}] 0 $tail_finger $tail_l $half] strips b
        foreach x [every $strips 0] { dot via1 $x -1.2 }
        foreach x [every $strips 1] { dot via1 $x 1.2 }
        set outer [expr {$side * ($edge + $w + 0.4 + 0.5 + 0.4 + 0.79)}]
        lassign [nfet XD4_$side $outer 0 $tail_finger $tail_l 1] dummy d
        lassign $d x1 y1 x2 y2
        rect m1 [expr {$x1 - 0.4}] [expr {$y1 - 0.04}] [expr {$x2 + 0.4}] [expr {$y2 + 0.04}]
        dot via1 $outer -1.2
        # mid bus of this half
        set inner [expr {$side * ($edge - 0.01)}]
        set far [expr {$side * ($edge + $w)}]
        rect m2 [expr {min($inner, $far)}] 0.9 [expr {max($inner, $far)}] 1.5
        lappend cells $outer
    }
    lassign $cells left right
    set ring_x [expr {$right + 0.79 + 0.4}]
    # vss bus
    rect m2 [expr {$left - 0.3}] -1.5 [expr {$right + 0.3}] -0.9
    # gate of both halves over M5
    dot via1 -2.6 2.82
    dot via1 2.6 2.82
    rect m2 -2.79 2.66 2.79 2.98
    # M5: source on vss, drain refmid
    dot via1 [lindex $m5 0] -1.2
    up3 [lindex $m5 1] 1.2

    # cascode row
    set cy 8.0
    lassign [nfet XM3 0 $cy $pair_finger $pair_l $cascode_nf] strips b
    lassign $b x1 y1 x2 y2
    foreach x [every $strips 0] { dot via1 $x [expr {$cy - 1.2}] }
    foreach x [every $strips 1] { dot via1 $x [expr {$cy + 1.2}] }
    rect m2 [expr {$x1 - 0.4}] [expr {$cy - 1.5}] [expr {$x2 + 0.4}] [expr {$cy - 0.9}]
    rect m2 -13.025 [expr {$cy + 0.9}] 13.025 [expr {$cy + 1.5}]
    # mid from the mirror halves up to the cascode sources
    foreach x {-8.5 -6 -3.5 3.5 6 8.5} {
        rect m2 [expr {$x - 0.3}] 0.9 [expr {$x + 0.3}] [expr {$cy - 0.9}]
    }
    # tail up to the pair
    set top [expr {$cy + 2.98 + 0.4 + 0.5}]
    foreach x {-12.8 -6.4 0 6.4 12.8} {
        rect m2 [expr {$x - 0.225}] [expr {$cy + 0.9}] [expr {$x + 0.225}] [expr {$top + 0.7}]
    }
    # M6 beside the cascode: left strip ref, right strip refmid, gate on casc with M3
    lassign [nfet XM6 16.5 $cy 2 $pair_l 1] m6 b6
    rect m1 [expr {$x2 + 0.17}] [expr {$cy - 0.115}] [expr {[lindex $b6 0] - 0.17}] [expr {$cy + 0.115}]
    # ref from M6 to the gate ring of M5
    up3 [lindex $m6 0] [expr {$cy + 0.7}]
    up3 -1.075 0
    rect m3 -1.25 -0.17 -0.9 4.6
    set xl [expr {[lindex $m6 0] - 0.76}]
    rect m3 -1.25 4.25 [expr {$xl + 0.175}] 4.6
    rect m3 [expr {$xl - 0.175}] 4.25 [expr {$xl + 0.175}] [expr {$cy + 0.87}]
    rect m3 [expr {$xl - 0.175}] [expr {$cy + 0.53}] [lindex $m6 0] [expr {$cy + 0.87}]
    # refmid from M5 to M6
    set xr [expr {[lindex $m6 1] + 0.6}]
    up3 [lindex $m6 1] [expr {$cy - 0.7}]
    rect m3 [expr {[lindex $m5 1] - 0.175}] 1.03 [expr {[lindex $m5 1] + 0.175}] 3.6
    rect m3 [expr {[lindex $m5 1] - 0.175}] 3.25 [expr {$xr + 0.175}] 3.6
    rect m3 [expr {$xr - 0.175}] 3.25 [expr {$xr + 0.175}] [expr {$cy - 0.53}]
    rect m3 [lindex $m6 1] [expr {$cy - 0.87}] [expr {$xr + 0.175}] [expr {$cy - 0.53}]
    # pins: gate, ref and casc leave at the bottom
    dot via1 -20 -2.82
    rect m2 -20.19 -6 -19.81 -2.66
    dot via1 0 -2.82
    rect m2 -0.19 -6 0.19 -2.66
    rect m1 -14.2 [expr {$cy - 0.115}] [expr {$x1 - 0.17}] [expr {$cy + 0.115}]
    up3 -14 $cy
    rect m3 -14.175 -6 -13.825 [expr {$cy + 0.17}]

    ring [expr {-$ring_x - 0.5}] -4.4 [expr {$ring_x + 0.5}] $top
}


# Mirrored MIMs of width w and length l: the left one (top plate on tankp) has its box's east
# edge at x2 and its bottom-plate contact turned west, the right one is its image. Returns the
# left box.
proc mim_twin {left right x2 y1 w {l ""}} {
    if {$l eq ""} { set l $w }
    set bw [expr {$w + 1.86}]
    set bh [expr {$l + 0.4}]
    set cy [expr {$y1 + $bh / 2}]
    set params [list w $w l $l wmax 40 lmax 40]
    place sky130_fd_pr__cap_mim_m3_1 $right [expr {-$x2 + $bw / 2}] $cy $params
    return [place sky130_fd_pr__cap_mim_m3_1 $left [expr {$x2 - $bw / 2}] $cy $params 1]
}

# Capacitors: fixed MIMs on the axis with plates swapped (C4 over C5), bank bits and coupling
# MIMs mirrored beside them. Tank met4 joins the top plates, and met5 covers each side.
proc draw_caps {} {
    global mim_coupling mim_fixed mim_bit0 mim_bit0_l mim_bit1 mim_bit1_l
    load vco_core_caps
    set h [expr {$mim_fixed + 0.4}]
    # the top plate contact covers the west 45 % of C4 and the east 45 % of C5
    set params [list w $mim_fixed l $mim_fixed ccov +45]
    place sky130_fd_pr__cap_mim_m3_1 XC5 -0.73 [expr {$h / 2}] $params 1
    # the bank bits stack beside the fixed MIMs with 1.6 um between them (capm.11)
    set top [expr {max(2 * $h + 1.5, $mim_bit0_l + $mim_bit1_l + 2.4)}]
    place sky130_fd_pr__cap_mim_m3_1 XC4 0.73 [expr {$top - $h / 2}] $params
    set c6 [mim_twin XC6a XC6b -12.5 0 $mim_bit0 $mim_bit0_l]
    set c8 [mim_twin XC8a XC8b -12.5 [expr {$top - $mim_bit1_l - 0.4}] $mim_bit1 $mim_bit1_l]
    set c1 [mim_twin XC1 XC2 -38.5 [expr {$top - $mim_coupling - 0.4}] $mim_coupling]
    lassign $c1 c1x1 c1y1 c1x2
    lassign $c8 c8x1 c8y1 c8x2
    lassign $c6 c6x1 c6y1 c6x2 c6y2
    set ::caps [dict create C1 $c1 C8a $c8 C6a $c6 top $top h $h]

    # met4 bridges between top plates, up to the margin and down to the band below
    # they reach 0.5 um into the fixed MIMs' boxes, whose outer edges move with their size
    set inner [expr {1.23 - ($mim_fixed + 1.86) / 2}]
    both m4 -13.0 [expr {$top - $h + 0.4}] $inner [expr {$top + 1.0}]
    both m4 -13.0 -1.0 $inner [expr {$h - 0.4}]
    both m4 [expr {$c6x1 + 1.9}] [expr {$c6y2 - 0.5}] -13.0 [expr {$c8y1 + 0.5}]
    both m4 [expr {$c6x1 + 1.9}] -1.0 -13.0 0.5
    both m4 [expr {$c1x1 + 1.9}] -1.0 [expr {$c1x2 - 0.4}] [expr {$c1y1 + 0.5}]
    both m4 [expr {$c1x1 + 1.9}] [expr {$top - 0.5}] [expr {$c1x2 - 0.4}] [expr {$top + 1.0}]
    both m4 [expr {$c8x1 + 1.9}] [expr {$top - 0.5}] -13.0 [expr {$top + 1.0}]
    both m4 [expr {$c1x1 + 1.9}] [expr {$top + 0.4}] -1.0 [expr {$top + 4.4}]
    # The fixed MIMs' bottom plates reach their rail through one via3 column only, so each
    # gets a met3 tongue with a via3 array: C5's to the south on tankp, C4's to the north on tankn.
    rect m3 -8.8 -3.0 -1.3 0.2
    via via3 -8.6 -2.8 -1.5 -0.4
    rect m4 -8.8 -3.0 -1.0 -0.2
    rect m3 1.3 [expr {$top - 0.2}] 8.8 [expr {$top + 1.8}]
    via via3 1.5 [expr {$top + 0.5}] 8.6 [expr {$top + 1.7}]

    # via4 beside every MIM contact
    both via4 [expr {$c1x1 + 2.0}] [expr {$top + 2.0}] -1.25 [expr {$top + 4.3}]
    both via4 -12.5 [expr {$top - $h + 1.0}] -9.3 [expr {$top - 1.0}]
    both via4 -12.5 0.2 -9.3 [expr {$h - 1.0}]
    both via4 [expr {$c6x1 + 2.0}] [expr {$c6y2 + 0.2}] -13.1 [expr {$c8y1 - 0.2}]

    both m5 [expr {$c1x1 + 1.8}] -1.0 -1.0 [expr {$top + 4.5}]
}

# One varactor with its feed resistor, drawn for the tankp side; the tankn side is its mirror
# image. The channel, source, drain and body are all on vss.
proc draw_varactor {} {
    global varactor_finger varactor_l varactor_nf
    load vco_core_varactor
    lassign [nfet XM7 0 0 $varactor_finger $varactor_l $varactor_nf] strips b
    lassign $b x1 y1 x2 y2
    set edge [expr {$x2 + 0.4 + 0.65}]
    # The channel current of one varactor returns through vss to its twin, in series with the
    # tank, so the strips reach a met3 plate through three m2 buses and rows of via2.
    foreach y {-1.5 0 1.5} {
        foreach x $strips { dot via1 $x $y }
        rect m2 [expr {-$edge - 0.25}] [expr {$y - 0.3}] [expr {$edge + 0.25}] [expr {$y + 0.3}]
        dot via1 [expr {-$edge - 0.25}] $y
        dot via1 [expr {$edge + 0.25}] $y
        for {set x [expr {$x1 + 1.9}]} {$x < $x2 - 0.5} {set x [expr {$x + 0.6}]} { dot via2 $x $y }
    }
    rect m3 [expr {$x1 + 1.6}] -3.3 [expr {$x2 - 0.2}] [expr {$y2 - 0.76}]
    set ::varactor_plate [list [expr {$x1 + 1.6}] [expr {$x2 - 0.2}]]
    ring [expr {-$edge - 0.5}] -4.5 [expr {$edge + 0.5}] 4.5
    # gate strap (varp), 2.85 um tall and fed through a via stack every micron
    for {set x [expr {$x1 + 1.5}]} {$x < $x2 - 1} {set x [expr {$x + 1}]} { up3 $x [expr {$y2 - 0.12}] }
    rect m3 [expr {$x1 + 1}] [expr {$y2 - 0.35}] [expr {$x2 - 1}] [expr {$y2 + 2.5}]
    # feed resistor: vtune at the bottom, varp at the top; it sits 0.5 um high to clear the tail ring
    set xr [expr {-$edge - 2.6}]
    place sky130_fd_pr__res_high_po_0p35 XR1 $xr 0.5 {w 2 l 2 wmax 2 guard 0}
    up3 $xr 2.5
    rect m3 [expr {$xr - 0.17}] 2.33 [expr {$x1 + 1.2}] [expr {$y2 + 0.25}]
    dot via1 $xr -1.5
    rect m2 [expr {$xr - 1.6}] -1.69 [expr {$xr + 0.19}] -1.31
    set ::varactor_edge [expr {$xr - 1.6}]
}

# Bank: the two switches on the axis with plate combs, the plate bias resistors running out
# from the switches, their pbias lines back across the axis, and the two inverters on the left.
proc draw_bank {} {
    global switch0_w switch0_nf switch1_w switch1_nf
    load vco_core_bank
    set y10 8.3
    set y9 15.8
    set ::bank_rows [list $y10 $y9]
    foreach {name w nf cy} [list XM10a $switch1_w $switch1_nf $y10 XM9a $switch0_w $switch0_nf $y9] {
        lassign [nfet $name 0 $cy [expr {double($w) / $nf}] 0.15 $nf] strips b
        # plate p on the even strips, plate n on the odd ones, four via1 along each strip and
        # three rows of via2 up to each plate's met3, because the bank's current crosses them
        set east [expr {[lindex $strips end] + 0.16}]
        set west [expr {[lindex $strips 1] - 0.16}]
        foreach y {0.8 1.26 1.72 2.18} {
            foreach x [every $strips 0] { dot via1 $x [expr {$cy + $y}] }
            foreach x [every $strips 1] { dot via1 $x [expr {$cy - $y}] }
        }
        rect m2 -5.5 [expr {$cy + 0.55}] $east [expr {$cy + 2.4}]
        rect m2 $west [expr {$cy - 2.4}] 5.5 [expr {$cy - 0.55}]
        # met3 stops short of the m2, 0.4 um clear of C5's tongue above (met3.3d)
        rect m3 -5.5 [expr {$cy + 0.55}] $east [expr {$cy + 2.25}]
        rect m3 $west [expr {$cy - 2.25}] 5.5 [expr {$cy - 0.55}]
        foreach y {0.85 1.45 2.05} {
            for {set x -5.2} {$x < $east - 0.25} {set x [expr {$x + 0.6}]} { dot via2 $x [expr {$cy + $y}] }
            for {set x 5.2} {$x > $west + 0.25} {set x [expr {$x - 0.6}]} { dot via2 $x [expr {$cy - $y}] }
        }
        # gate from the bit line, on the west end of the bottom bar
        dot via1 -2.0 [expr {[lindex $b 1] + 0.12}]
    }
    # plate bias resistors, 50 kohm each, and the plate met3 out to the capacitor straps
    set drops {}
    foreach {cy inner drop pbias} [list $y10 8.0 33.2 0.75 $y9 6.2 18.5 1.75] {
        set len 50.16
        place sky130_fd_pr__res_high_po_0p35 R$cy [expr {-$inner - $len / 2}] $cy {l 46 guard 0} 0 1
        place sky130_fd_pr__res_high_po_0p35 Q$cy [expr {$inner + $len / 2}] $cy {l 46 guard 0} 0 1
        set end [expr {$inner + 1.08}]
        set far [expr {$inner + $len - 1.08}]
        up3 [expr {-$end}] $cy
        up3 $end $cy
        rect m3 [expr {-$drop - 1.8}] [expr {$cy - 1.3}] -5.03 [expr {$cy + 2.25}]
        rect m3 5.03 [expr {$cy - 2.25}] [expr {$drop + 1.8}] [expr {$cy + 1.3}]
        both m3 [expr {-$drop - 1.8}] [expr {$cy - 1.3}] [expr {-$drop + 1.8}] 20.5
        # pbias: the far ends drop to their line across the axis
        foreach x [list [expr {-$far}] $far] {
            up3 $x $cy
            rect m3 [expr {$x - 0.175}] [expr {$pbias - 0.17}] [expr {$x + 0.175}] [expr {$cy + 0.17}]
            dot via2 $x $pbias
        }
        rect m2 -66 [expr {$pbias - 0.25}] [expr {$far + 0.19}] [expr {$pbias + 0.25}]
    }
    # vss taps beside the switches and over them
    # taps of different cells never overlap, since their contact arrays would not line up
    tap -5.4 19.6 5.4 20.1
    foreach x {-5.4 5.0} {
        tap $x 0.8 [expr {$x + 0.4}] 19.6
        rect m1 $x 0 [expr {$x + 0.4}] 0.8
    }
    # inverters: pbias is vbank when the bit is low and vss when it is high
    foreach {k yk line switch} [list 1 4.35 0.75 $y10 0 11.85 1.75 $y9] {
        lassign [mos pfet_01v8_lvt XM1${k}b -66 $yk 1 0.35 1] ps pb
        lassign [nfet XM1${k}c -61.5 $yk 1 0.15 1] ns nb
        rect m1 [expr {[lindex $pb 2] + 0.17}] [expr {$yk - 0.115}] [expr {[lindex $nb 0] - 0.17}] [expr {$yk + 0.115}]
        tap -67.8 [expr {$yk - 1.2}] -67.3 [expr {$yk + 1.0}] nsd nsc
        rect nwell -68.1 [expr {$yk - 1.45}] -65.2 [expr {$yk + 1.25}]
        # drains to pbias; the nfet's contacts are too close for vias side by side
        set yd [expr {$yk - 0.25}]
        set ys [expr {$yk + 0.25}]
        dot via1 [lindex $ps 1] $yd
        dot via1 [lindex $ns 0] $yd
        rect m2 [lindex $ps 1] [expr {$yd - 0.16}] [lindex $ns 0] [expr {$yd + 0.16}]
        set xj [expr {$k ? -63.6 : -62.9}]
        dot via2 $xj $yd
        rect m3 [expr {$xj - 0.175}] [expr {$line - 0.17}] [expr {$xj + 0.175}] [expr {$yd + 0.17}]
        dot via2 $xj $line
        # nfet source to the tap, pfet source to vbank, tap to vdd
        dot via1 [lindex $ns 1] $ys
        dot via1 -59.55 $ys
        rect m2 [lindex $ns 1] [expr {$ys - 0.16}] -59.55 [expr {$ys + 0.16}]
        dot via1 [lindex $ps 0] $ys
        rect m2 -72 [expr {$ys - 0.16}] [lindex $ps 0] [expr {$ys + 0.16}]
        dot via1 -67.55 [expr {$yk - 0.85}]
        rect m2 -72 [expr {$yk - 1.01}] -67.55 [expr {$yk - 0.69}]
        # gate: in from the left on the pfet top bar, out to the switch from the nfet top bar
        set yb [expr {[lindex $pb 3] - 0.12}]
        dot via1 -66 $yb
        rect m2 -72 [expr {$yb - 0.16}] -66 [expr {$yb + 0.16}]
        dot via1 -61.5 $yb
        # The switch gate reaches the bit line through its own 10 kohm (R5, R6), so that it rides on
        # the plates' ripple and leaves the bit line quiet for the inverter.
        set yr [expr {$yb - 1.5}]
        lassign [place sky130_fd_pr__res_high_po_0p35 XR[expr {5 + $k}] -50 $yr [list l $::switch_gate_l guard 0] 0 1] rx1
        set west [expr {$rx1 + 1.08}]
        set east [expr {-100 - $west}]
        foreach x [list $west $east] {
            dot via1 $x $yr
            rect m2 [expr {$x - 0.19}] [expr {$yr - 0.19}] [expr {$x + 0.19}] $yb
        }
        rect m2 -61.5 [expr {$yb - 0.22}] [expr {$west + 0.19}] [expr {$yb + 0.22}]
        rect m2 [expr {$east - 0.19}] [expr {$yb - 0.22}] -2.0 [expr {$yb + 0.22}]
    }
    tap -59.8 -1.0 -59.3 14.0
}

# The core: tail at the bottom, the pair on it with the varactors beside it, the bank above
# and the capacitors at the top edge where the inductor lands.
proc draw_core {} {
    global rail
    load vco_core
    set yt 10
    set yp [expr {$yt + 19.12}]
    set yv [expr {$yt + 16.68}]
    set yb [expr {$yp + 6.44}]
    set yc [expr {$yb + 21.5}]
    set top [expr {$yc + [dict get $::caps top] + 4.5}]
    set xv 41.95
    put vco_core_tail 0 $yt
    put vco_core_pair 0 $yp
    put vco_core_varactor [expr {-$xv}] $yv
    put vco_core_varactor $xv $yv 1
    put vco_core_bank 0 $yb
    put vco_core_caps 0 $yc

    # tank rails: met4 and met5 from the pair to the capacitors, met5 over the capacitors
    set trunk 72.5
    both m4 -$trunk [expr {$yp - 6}] -1.0 [expr {$yc - 0.5}]
    both m5 -$trunk [expr {$yp - 6}] -1.0 [expr {$yc - 0.5}]
    both via4 [expr {0.2 - $trunk}] [expr {$yp - 5.8}] -1.2 [expr {$yc - 3.4}]

    # plate straps from the bank up to the bottom plates, varp down to the varactors
    set reach1 [expr {[lindex [dict get $::caps C8a] 1] + 4.1}]
    foreach {x reach} [list 18.5 0.6 33.2 $reach1] { both m3 [expr {-$x - 1.8}] [expr {$yb + 20.0}] [expr {-$x + 1.8}] [expr {$yc + $reach}] }
    both m3 -46.0 [expr {$yv + 3.1}] -44.0 [expr {$yc + 1.0}]

    # the varactors' vss plates joined under the pair in met3, so that their channel current
    # does not cross the thin met1 between the guard rings
    set far [expr {$xv - [lindex $::varactor_plate 0]}]
    rect m3 -$far [expr {$yt + 9.3}] $far [expr {$yp - 6.03}]
    both m3 -$far [expr {$yp - 6.5}] [expr {[lindex $::varactor_plate 1] - $xv}] [expr {$yv - 3.0}]

    # vss: the tail ring down to a rail along the bottom, the inverter tap down to the varactor ring
    rect m1 -84 0.5 84 2.5
    rect m1 -15.555 [expr {$yt + 11.38}] 15.555 [expr {$yp - 6.44}]
    both m1 -67.345 [expr {$yt + 11.38}] -16.555 [expr {$yv - 4.0}]
    foreach x {-60 -40 30 50} { rect m1 [expr {$x - 0.5}] 2.5 [expr {$x + 0.5}] [expr {$yt - 4.0}] }
    rect m1 -59.8 [expr {$yv + 4.0}] -59.3 [expr {$yb - 0.5}]
    # vdd rail
    rect m2 -84 2.9 84 3.7

    # tail pins down to the bottom edge
    foreach x {-20 0} {
        dot via2 $x [expr {$yt - 5.7}]
        rect m3 [expr {$x - 0.175}] 0 [expr {$x + 0.175}] [expr {$yt - 5.53}]
    }
    rect m3 -14.175 0 -13.825 [expr {$yt - 5.8}]

    # bank controls up the left edge: b0, b1, vbank, vdd
    set yk1 [expr {$yb + 4.35}]
    set yk0 [expr {$yb + 11.85}]
    set controls [list -74 b0 [list [expr {$yk0 + 0.82}]] -75.5 b1 [list [expr {$yk1 + 0.82}]] \
        -77 vbank [list [expr {$yk1 + 0.25}] [expr {$yk0 + 0.25}]] -78.5 vdd [list [expr {$yk1 - 0.85}] [expr {$yk0 - 0.85}]]]
    foreach {x name stubs} $controls {
        set bottom [expr {$name eq "vdd" ? 2.95 : 0}]
        rect m3 [expr {$x - 0.175}] $bottom [expr {$x + 0.175}] [expr {[lindex $stubs end] + 0.17}]
        foreach y $stubs {
            rect m2 [expr {$x - 0.19}] [expr {$y - 0.16}] -71.9 [expr {$y + 0.16}]
            dot via2 $x $y
        }
    }
    dot via2 -78.5 3.3

    # vtune: up both edges to the feed resistors, joined under the tail in met4
    set yr [expr {$yv - 1.5}]
    foreach side {-1 1} {
        set x [expr {$side * 82}]
        rect m3 [expr {$x - 0.175}] [expr {$side < 0 ? 0 : 3.0}] [expr {$x + 0.175}] [expr {$yr + 0.17}]
        dot via2 $x $yr
        set inner [expr {$side * ($xv - $::varactor_edge)}]
        rect m2 [expr {min($x, $inner)}] [expr {$yr - 0.19}] [expr {max($x, $inner)}] [expr {$yr + 0.19}]
        via via3 [expr {$x - 0.3}] 3.2 [expr {$x + 0.3}] 3.8
    }
    rect m4 -82.4 3.0 82.4 4.0

    # ports, in the schematic's order
    set w [expr {$::pin_width}]
    pin tankp m5 [expr {-1.0 - $w}] [expr {$top - 1.0}] -1.0 $top 1
    pin tankn m5 1.0 [expr {$top - 1.0}] [expr {1.0 + $w}] $top 2
    pin vtune m3 -82.175 0 -81.825 0.5 3
    pin b1 m3 -75.675 0 -75.325 0.5 4
    pin b0 m3 -74.175 0 -73.825 0.5 5
    pin ref m3 -0.175 0 0.175 0.5 6
    pin gate m3 -20.175 0 -19.825 0.5 7
    pin casc m3 -14.175 0 -13.825 0.5 8
    pin vbank m3 -77.175 0 -76.825 0.5 9
    pin vdd m2 -84 2.9 84 3.7 10 power
    pin vss m1 -84 0.5 84 2.5 11 ground
    set rail [dict create yp $yp yc $yc top $top trunk $trunk]
}

# Tank rail resistance (T1), from the drawn geometry and the kit's sheet and via resistances
# (ohm per square, ohm per cut, as in Magic's extraction rules). Each path starts at the
# inductor's landing at the top edge: down or across the met5 over the capacitors, down the
# stacked met4 and met5 to the pair, then through the vias into the strap or plate. Spreading
# inside a plate fed from one edge counts as a third of a square.
array set sheet {m3 0.047 m4 0.047 m5 0.029}
array set per_cut {via3 3.41 via4 0.38 mimcc 4.5}
array set grid {via3 {0.06 0.2 0.4} via4 {0.19 0.8 1.6} mimcc {0.06 0.2 0.4}}

proc cuts {kind w h} {
    lassign $::grid($kind) border size pitch
    set nx [expr {int(floor(($w - 2 * $border - $size) / $pitch)) + 1}]
    set ny [expr {int(floor(($h - 2 * $border - $size) / $pitch)) + 1}]
    return [expr {max($nx, 0) * max($ny, 0)}]
}

proc vias {kind n} { return [expr {$::per_cut($kind) / double($n)}] }

proc report_rails {} {
    global rail sheet pin_width mim_coupling mim_fixed mim_bit0 mim_bit0_l mim_bit1 mim_bit1_l
    set r5 $sheet(m5)
    set r45 [expr {$sheet(m4) * $sheet(m5) / ($sheet(m4) + $sheet(m5))}]
    set top [dict get $rail top]
    set yc [dict get $rail yc]
    set yp [dict get $rail yp]
    set band [expr {$top - $yc}]
    set w $pin_width
    set caps $::caps
    set ctop [dict get $caps top]
    set h [dict get $caps h]
    lassign [dict get $caps C1] c1x1 c1y1 c1x2
    lassign [dict get $caps C8a] c8x1 c8y1 c8x2
    lassign [dict get $caps C6a] c6x1 c6y1 c6x2 c6y2
    # the pair's met4 half is 12.1 um wide; the trunk narrows to it from the landing
    set wp 12.1
    set pair_cuts [expr {4 * [cuts via3 11.7 0.76] + 4 * [cuts via3 11.7 0.32]}]
    set to_pair [expr {$r5 * $band / $w + $r45 * ($yc - $yp) / ($w - $wp) * log($w / $wp) \
        + [vias via3 [expr {$pair_cuts / 2}]]}]
    set plate [expr {$sheet(m4) / 3.0}]
    set bottom_plate [expr {$sheet(m3) / 3.0}]
    set strip [cuts via3 0.32 [expr {$h - 0.28}]]
    set full_c1 [cuts mimcc [expr {$mim_coupling - 0.4}] [expr {$mim_coupling - 0.4}]]
    set full_c8 [cuts mimcc [expr {$mim_bit1 - 0.4}] [expr {$mim_bit1_l - 0.4}]]
    set full_c6 [cuts mimcc [expr {$mim_bit0 - 0.4}] [expr {$mim_bit0_l - 0.4}]]
    set part [cuts mimcc [expr {0.45 * ($mim_fixed - 0.4)}] [expr {$mim_fixed - 0.4}]]
    set across [expr {(($c1x1 + $c1x2) / -2.0 - 1.0 - $w) / $band}]
    set bridge [cuts via4 [expr {-13.1 - $c6x1 - 2.0}] [expr {$c8y1 - $c6y2 - 0.4}]]
    set side_bridge [cuts via4 3.2 [expr {$h - 1.2}]]
    set paths [list \
        "the pair" $to_pair \
        "C1 top plate" [expr {$r5 * $across + [vias via4 [cuts via4 [expr {$c1x2 - $c1x1 - 2.0}] 2.3]] + $plate + [vias mimcc $full_c1]}] \
        "C8a top plate" [expr {[vias via4 [cuts via4 [expr {$c8x2 - $c8x1}] 2.3]] + $plate + [vias mimcc $full_c8]}] \
        "C6a top plate" [expr {$r5 * ($ctop - $c6y2) / $w + [vias via4 $bridge] + $plate + [vias mimcc $full_c6]}] \
        "C4 top plate" [expr {[vias via4 [expr {[cuts via4 11.75 2.3] + $side_bridge}]] + $plate + [vias mimcc $part]}] \
        "C5 bottom plate" [expr {$r5 * $band / $w + [vias via3 [expr {$strip + [cuts via3 7.1 2.4]}]] + $bottom_plate}] \
        "C5 top plate (tankn)" [expr {$r5 * ($ctop - $h / 2) / $w + [vias via4 $side_bridge] + $plate + [vias mimcc $part]}] \
        "C4 bottom plate (tankn)" [expr {[vias via3 [expr {$strip + [cuts via3 7.1 1.2]}]] + $bottom_plate}]]
    set worst 0
    foreach {what r} $paths {
        puts [format "RAIL to %-24s %.4f ohm" $what $r]
        set worst [expr {max($worst, $r)}]
    }
    puts [format "RAIL worst %.4f ohm a side, limit 0.1" $worst]
    if {$worst > 0.1} { error "tank rail resistance [format %.3f $worst] ohm exceeds 0.1 ohm a side" }
}

# Magic ends a script that fails with status 0, so every error is caught and exits 1
if {[catch {
    foreach piece {pair tail caps varactor bank} {
        draw_$piece
        check vco_core_$piece
    }
    draw_core
    check vco_core
    report_rails
    cellname delete (UNNAMED)
    writeall force
    load vco_core
    gds write vco_core.gds
} problem]} {
    puts stderr "layout/vco_core.tcl: $problem"
    exit 1
}
quit -noprompt
