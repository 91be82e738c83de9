# Procedures shared by the layout scripts: painting on the 5 nm grid, vias, taps, the kit's
# device generators, pieces, ports and the DRC of one cell. Sourced by layout/*.tcl.

# Painting and vias, in um on the 5 nm grid
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }
proc i {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i $x1]i [i $y1]i [i $x2]i [i $y2]i
    paint $layer
}

# Mirror image about the axis x = 0
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# A via region with the metal margins its rules ask for
array set margin {via1 {m1 0.03 m2 0.03} via2 {m2 0.05 m3 0.03} via3 {m3 0.03 m4 0.01} via4 {m4 0 m5 0.12}}
proc via {kind x1 y1 x2 y2} {
    foreach {metal grow} $::margin($kind) {
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

# Smallest via centred at x y
array set cut {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
proc dot {kind x y} {
    set h [expr {$::cut($kind) / 2.0}]
    via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Substrate tap strip; contacts stop short of the ends so that rings can be built from strips
proc tap {x1 y1 x2 y2 {diff psd} {contact psc}} {
    foreach layer [list $diff li m1] { rect $layer $x1 $y1 $x2 $y2 }
    if {$x2 - $x1 > $y2 - $y1} {
        set x1 [expr {$x1 + 0.3}]; set x2 [expr {$x2 - 0.3}]
        set y1 [expr {$y1 + 0.06}]; set y2 [expr {$y2 - 0.06}]
    } else {
        set y1 [expr {$y1 + 0.3}]; set y2 [expr {$y2 - 0.3}]
        set x1 [expr {$x1 + 0.06}]; set x2 [expr {$x2 - 0.06}]
    }
    rect $contact $x1 $y1 $x2 $y2
    rect viali $x1 $y1 $x2 $y2
}

proc ring {x1 y1 x2 y2 {w 0.5}} {
    tap $x1 $y1 $x2 [expr {$y1 + $w}]
    tap $x1 [expr {$y2 - $w}] $x2 $y2
    tap $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] [expr {$y2 - $w}]
    tap [expr {$x2 - $w}] [expr {$y1 + $w}] $x2 [expr {$y2 - $w}]
}

# Place a generator's device with its box centred at cx cy; flip mirrors it left to right and
# turn rotates it by 90 degrees. Returns the box in um.
proc place {kind name cx cy params {flip 0} {turn 0}} {
    set p [dict merge [sky130::${kind}_defaults] $params]
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    if {$flip} { sideways }
    if {$turn} { clockwise 90 }
    lassign [box values] x1 y1 x2 y2
    set w [expr {($x2 - $x1) / 200.0}]
    set h [expr {($y2 - $y1) / 200.0}]
    move to [i [expr {$cx - $w / 2}]]i [i [expr {$cy - $h / 2}]]i
    select cell $name
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# Contact pitch of the generator's fingers: the gate pads of short fingers alternate and need 0.48 um
proc pitch {l nf} {
    set p [expr {$l + 0.29}]
    if {$nf > 1 && $p < 0.48} { set p 0.48 }
    return $p
}

# A MOS of nf fingers of width w, centred at cx cy, with its gate pads tied in a met1 ring.
# Returns {x of each source and drain strip} {box}.
proc mos {kind name cx cy w l nf} {
    set b [place sky130_fd_pr__$kind $name $cx $cy [list w $w l $l nf $nf guard 0]]
    lassign $b x1 y1 x2 y2
    set pitch [pitch $l $nf]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$cx + ($k - $nf / 2.0) * $pitch}] }
    rect m1 [expr {$x1 - 0.4}] [expr {$y2 - 0.28}] [expr {$x2 + 0.4}] [expr {$y2 + 0.04}]
    rect m1 [expr {$x1 - 0.4}] [expr {$y1 - 0.04}] [expr {$x2 + 0.4}] [expr {$y1 + 0.28}]
    rect m1 [expr {$x1 - 0.4}] [expr {$y1 + 0.05}] [expr {$x1 - 0.17}] [expr {$y2 - 0.05}]
    rect m1 [expr {$x2 + 0.17}] [expr {$y1 + 0.05}] [expr {$x2 + 0.4}] [expr {$y2 - 0.05}]
    return [list $strips $b]
}

proc nfet {name cx cy w l nf} { return [mos nfet_01v8 $name $cx $cy $w $l $nf] }

# Every other strip from first
proc every {strips first} {
    set picked {}
    for {set k $first} {$k < [llength $strips]} {incr k 2} { lappend picked [lindex $strips $k] }
    return $picked
}

# met1 strip to met3 through a via1 and a via2 stacked at x y
proc up3 {x y} {
    dot via1 $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    dot via2 $x $y
}

# Gate ring to met3 at strip x: via1 on the bar at yb, via2 at yv
proc gate3 {x yb yv} {
    dot via1 $x $yb
    rect m2 [expr {$x - 0.19}] [expr {min($yb, $yv) - 0.19}] [expr {$x + 0.19}] [expr {max($yb, $yv) + 0.19}]
    dot via2 $x $yv
}

# Place a piece with its own origin at x y; flip mirrors it about that origin
proc put {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [i $x]i [i $y]i
    } else {
        getcell $cell child 0 0 parent [i $x]i [i $y]i
    }
}

# Label a port on metal over x1 y1 x2 y2
proc pin {name layer x1 y1 x2 y2 index {use signal}} {
    box values [i $x1]i [i $y1]i [i $x2]i [i $y2]i
    label $name c $layer
    select area label
    port make $index
    port class inout
    port use $use
}

# DRC of one cell alone in Magic's full rules, flattened as signoff judges it
proc check {cell} {
    load $cell
    select top cell
    flatten -nolabels flat_$cell
    load flat_$cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "  $cell: [llength $boxes] x $why"
        foreach b [lrange $boxes 0 2] { puts "     at [lmap v $b {expr {$v / 200.0}}] um" }
        incr count [llength $boxes]
    }
    puts "DRC $cell $count"
    load $cell
    cellname delete flat_$cell
    if {$count} { error "$cell has $count DRC errors" }
}
