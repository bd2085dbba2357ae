# mag.tcl -- reading the geometry of a Magic .mag file (plain Tcl).
#
# The layout generator draws each device with the kit's Magic generator,
# saves it, and reads back where its contacts are. Coordinates here are
# drawing units (du) of 0.005 um, integers throughout.

namespace eval cs::layout {
    # um per drawing unit
    variable du 0.005
    # .mag layer names that make first metal (mcon is viali)
    variable m1_layers {metal1 viali}
}

# cs::layout::mag_read PATH -- {layers {NAME {rect ...}} fixed {x1 y1 x2 y2}}
# with every rect {x1 y1 x2 y2} in du; fixed is the FIXED_BBOX property
# (the generators' guard-ring centre line), empty when there is none.
proc cs::layout::mag_read {path} {
    set text [cs::read_text $path "layout file"]
    set scale {}
    set layer {}
    set layers [dict create]
    set fixed {}
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> a b]} {
            # a .mag unit is 0.01 um * a/b; in du that is 2a/b
            if {(2 * $a) % $b != 0} {cs::fail "$path: magscale $a $b is finer than 0.005 um"}
            set scale [expr {2 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$scale eq ""} {cs::fail "$path: rect before magscale"}
            dict lappend layers $layer [list [expr {$x1*$scale}] [expr {$y1*$scale}] \
                                            [expr {$x2*$scale}] [expr {$y2*$scale}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set fixed [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
    if {$scale eq ""} {cs::fail "$path is not a Magic layout (no magscale line)"}
    return [dict create layers $layers fixed $fixed]
}

# cs::layout::rects MAG LAYERS -- all rects of the named layers.
proc cs::layout::rects {mag names} {
    set out {}
    foreach n $names {
        if {[dict exists $mag layers $n]} {lappend out {*}[dict get $mag layers $n]}
    }
    return $out
}

# cs::layout::outline MAG -- bounding box of all drawn layers (not checkpaint).
proc cs::layout::outline {mag} {
    set box {}
    dict for {n rs} [dict get $mag layers] {
        if {$n eq "checkpaint"} continue
        foreach r $rs {set box [bbox_union $box $r]}
    }
    if {$box eq ""} {cs::fail "layout has no drawn layer"}
    return $box
}

# cs::layout::bbox_union A B -- smallest box holding A and B (A may be empty).
proc cs::layout::bbox_union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1,$bx1)}] [expr {min($ay1,$by1)}] \
                [expr {max($ax2,$bx2)}] [expr {max($ay2,$by2)}]]
}

# cs::layout::touch A B -- 1 if boxes A and B overlap or share an edge.
proc cs::layout::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# cs::layout::groups RECTS -- the bounding boxes of the connected groups of
# RECTS (rects that overlap or abut are one group), sorted by x then y.
proc cs::layout::groups {rs} {
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} {set up($i) $i}
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rs $i] [lindex $rs $j]]} {
                set a [root_of up $i]; set b [root_of up $j]
                if {$a != $b} {set up($b) $a}
            }
        }
    }
    set boxes [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r [root_of up $i]
        set old [expr {[dict exists $boxes $r] ? [dict get $boxes $r] : {}}]
        dict set boxes $r [bbox_union $old [lindex $rs $i]]
    }
    return [lsort -command cs::layout::by_x [dict values $boxes]]
}

proc cs::layout::root_of {arrname i} {
    upvar 1 $arrname up
    while {$up($i) != $i} {set i $up($i)}
    return $i
}

proc cs::layout::by_x {a b} {
    foreach k {0 1 2 3} {
        set d [expr {[lindex $a $k] - [lindex $b $k]}]
        if {$d != 0} {return [expr {$d < 0 ? -1 : 1}]}
    }
    return 0
}

# cs::layout::holding BOXES RECTS -- the boxes that overlap at least one of RECTS.
proc cs::layout::holding {boxes rs} {
    set out {}
    foreach b $boxes {
        foreach r $rs {
            if {[touch $b $r]} {lappend out $b; break}
        }
    }
    return $out
}

# cs::layout::um DU -- DU as Magic's micron value ("1.230um").
proc cs::layout::um {v} {
    return [format %.3fum [expr {$v * 0.005}]]
}

# cs::layout::to_du UM -- UM on the 0.01 um grid, in du.
proc cs::layout::to_du {v} {
    return [expr {2 * int(round($v * 100.0))}]
}
