# draw.tcl -- the comparator's cells drawn in Magic from the topology and the sizing dict.
#
# Floorplan of every cell: one row of items on a baseline (y = 0), left to
# right; an item is a device drawn by the kit's Magic generator with its own
# guard ring, or an instance of a cell drawn before. The guard rings' lower
# sides lie on the baseline, where a metal1 rail of the ring's net (VSS for
# the p-taps, VDD for the n-taps in n-well) joins them. Above the row runs a
# channel of horizontal metal3 tracks, one net each (nets whose spans do not
# overlap share a row of the channel, left-edge first). Every terminal rises
# to its net's track on its own vertical metal2 riser:
#   - source and drain contact columns, and a resistor's upper head, straight up;
#   - gate contacts, and a resistor's lower head, by a metal1 bar out through
#     the side of the guard ring to a riser beside the device;
#   - each rail by a riser at its left end;
#   - each port of a cell placed here by a riser from its track in that cell's
#     port columns (right end of the cell, one column per port, port order).
# Each port of a cell is labelled on its own track in its port column.
#
# The procs that draw call Magic's commands, so they run only inside Magic.
# Lengths are integer drawing units (du) of 0.005 um.

namespace eval cs::layout {
    variable gap 140      ;# between the outlines of row neighbours, 0.7 um
    variable wellgap 280  ;# the same where either holds an n-well (n-well spacing 1.27 um), 1.4 um
    variable side 70      ;# an item's outline to its side riser, 0.35 um
    variable col 90       ;# riser column pitch (rail riser, port columns), 0.45 um
    variable riser 28     ;# half width of a metal2 riser (0.28 um)
    variable track 34     ;# half height of a metal3 track (0.34 um)
    variable pitch 130    ;# channel row pitch (0.65 um; 0.31 um between tracks)
    variable rail 26      ;# half height of a metal1 rail (0.26 um)
    variable above 60     ;# highest item outline to the channel's first track edge (0.3 um)
    variable reach 50     ;# a track runs this far past its outermost riser
    variable space3 80    ;# least gap between two tracks in one channel row (m3 needs 0.3 um)
    variable staging {}   ;# folder the .mag files are written to before they are moved
    variable mags         ;# gencell name -> its geometry (mag_read)
    variable infos        ;# cell name -> what a parent needs to place it
}

# ---- painting (Magic) ----

# cs::layout::fill LAYER X1 Y1 X2 Y2 -- paint LAYER on a box given in du.
proc cs::layout::fill {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# cs::layout::via1 X Y M1 M2 -- a via1 centred at X Y; M1 and M2 say along
# which axis (h or v) the metal1 and metal2 pads reach past the cut.
proc cs::layout::via1 {x y m1 m2} {
    fill via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    foreach layer {m1 m2} dir [list $m1 $m2] {
        if {$dir eq "h"} {
            fill $layer [expr {$x-36}] [expr {$y-26}] [expr {$x+36}] [expr {$y+26}]
        } else {
            fill $layer [expr {$x-26}] [expr {$y-36}] [expr {$x+26}] [expr {$y+36}]
        }
    }
}

# cs::layout::via2 X Y -- a via2 centred at X Y (metal2 pad along y, metal3 along x).
proc cs::layout::via2 {x y} {
    fill via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
    fill m2 [expr {$x-28}] [expr {$y-38}] [expr {$x+28}] [expr {$y+38}]
    fill m3 [expr {$x-38}] [expr {$y-33}] [expr {$x+38}] [expr {$y+33}]
}

# ---- devices ----

# cs::layout::gencell MAGICNAME PARAMS SUFFIX -- the generator's cell for
# PARAMS (merged over the generator's defaults), drawn once and saved to the
# staging folder; returns {cellname geometry}.
proc cs::layout::gencell {magicname params suffix} {
    variable staging
    variable mags
    set g ${magicname}_$suffix
    if {![info exists mags($g)]} {
        if {[info commands ::sky130::${magicname}_draw] eq ""} {
            cs::fail "the kit's Magic generator sky130::${magicname}_draw is not loaded"
        }
        set p [dict merge [sky130::${magicname}_defaults] $params]
        if {![cellname list exists $g]} {
            cellname create $g
            pushstack $g
            set bad [catch {sky130::${magicname}_draw $p} err]
            property library sky130
            property gencell $magicname
            property parameters $p
            popstack
            if {$bad} {cs::fail "generator $magicname failed for '$params': $err"}
        }
        cellname filepath $g $staging
        writeall force $g
        set mags($g) [mag_read [file join $staging $g.mag]]
    }
    return [list $g $mags($g)]
}

# cs::layout::dim WHAT UM -- UM on the 0.01 um grid the generators draw on
# ("1.00"; half of it falls on Magic's 0.005 um grid); stops when that moves
# the size by more than 0.5 % (LVS allows 1 %).
proc cs::layout::dim {what v} {
    set d [format %.2f [expr {round($v * 100.0) / 100.0}]]
    if {abs($d - $v) > 0.005 * $v} {
        cs::fail "$what = [format %g $v] um is off the 0.01 um layout grid by more than 0.5 %"
    }
    return $d
}

# cs::layout::check SIZING -- stop unless every MOS of every cell can be drawn
# at its size (W/nf and L on the layout grid); plain Tcl, run before Magic.
proc cs::layout::check {sz} {
    foreach cell [cs::topology::cells $sz] {
        foreach inst [dict get $cell instances] {
            if {[dict get $inst kind] ne "device"} continue
            set spec [dict get $inst spec]
            if {[dict get [cs::kit::device [dict get $inst ref]] class] ne "mos"} continue
            set where "[dict get $cell name] [dict get $inst name]"
            dim "$where W/nf" [expr {double([dict get $spec W]) / [dict get $spec nf]}]
            dim "$where L" [dict get $spec L]
        }
    }
    return $sz
}

# cs::layout::tag VALUE -- VALUE for a cell name ("1.00" -> "1p00").
proc cs::layout::tag {v} {string map {. p} $v}

# cs::layout::device_items INST -- one row item per unit of the instance's m
# (each with its own guard ring); nf fingers of width W/nf in one generator cell.
proc cs::layout::device_items {inst} {
    set spec [dict get $inst spec]
    set dev [dict get $inst ref]
    set kd [cs::kit::device $dev]
    set c [dict get $inst conns]
    set gen [dict get $kd magic]
    set m [dict get $spec m]
    switch -- [dict get $kd class] {
        mos {
            set nf [dict get $spec nf]
            set w [dim "[dict get $inst name] W/nf" [expr {double([dict get $spec W]) / $nf}]]
            set l [dim "[dict get $inst name] L" [dict get $spec L]]
            lassign [gencell $gen [list w $w l $l nf $nf m 1 guard 1 viagb 100] \
                         w[tag $w]_l[tag $l]_nf$nf] g mag
            set body [dict get $c B]
            if {[dict get $kd type] eq "nmos" && $body ne "VSS"} {
                cs::fail "[dict get $inst name]: an NMOS body is the p-substrate, VSS, not '$body'"
            }
            set pins [mos_pins $mag $c]
        }
        res {
            set l [cs::kit::res_length $dev [dict get $spec sq]]
            lassign [gencell $gen [list l $l m 1 nx 1 guard 1 viagb 100] l[tag $l]] g mag
            set body [dict get $c B]
            if {$body ne "VSS"} {
                cs::fail "[dict get $inst name]: a poly resistor's guard ring is the p-substrate, VSS, not '$body'"
            }
            set pins [res_pins $mag $c]
        }
        default {cs::fail "[dict get $inst name]: no layout for device class [dict get $kd class]"}
    }
    # item frame: outline's left edge at x = 0, guard ring's lower side on y = 0
    lassign [outline $mag] x1 y1 x2 y2
    set fixed [dict get $mag fixed]
    if {$fixed eq ""} {cs::fail "generator cell $g has no guard ring (FIXED_BBOX)"}
    set ox [expr {-$x1}]
    set oy [expr {-[lindex $fixed 1]}]
    set moved {}
    foreach p $pins {lappend moved [shift_pin $p $ox $oy]}
    set items {}
    for {set k 1} {$k <= $m} {incr k} {
        set iname [dict get $inst name]
        if {$m > 1} {append iname _$k}
        lappend items [dict create kind device name $iname cell $g ox $ox oy $oy \
            well [expr {[rects $mag nwell] ne ""}] \
            w [expr {$x2 - $x1}] y1 [expr {$y1 + $oy}] y2 [expr {$y2 + $oy}] \
            pins $moved rails [list [list $body 0 [expr {$x2 - $x1}]]]]
    }
    return $items
}

# cs::layout::mos_pins MAG CONNS -- source/drain columns (left to right drain,
# source, drain, ... as the generator alternates them) rise straight up; gate
# contacts leave by the side.
proc cs::layout::mos_pins {mag c} {
    variable m1_layers
    set m1 [groups [rects $mag $m1_layers]]
    set cols [holding $m1 [rects $mag {ndiffc pdiffc}]]
    set gates [holding $m1 [rects $mag polycont]]
    if {[llength $cols] < 2 || [llength $gates] < 1} {
        cs::fail "generator cell has [llength $cols] contact columns and [llength $gates] gate contacts"
    }
    set pins {}
    set i 0
    foreach b $cols {
        lassign $b x1 y1 x2 y2
        set net [dict get $c [expr {$i % 2 == 0 ? "D" : "S"}]]
        lappend pins [list up $net [expr {($x1 + $x2) / 2}] [expr {$y2 - 36}]]
        incr i
    }
    foreach b $gates {
        lassign $b x1 y1 x2 y2
        lappend pins [list side [dict get $c G] $x1 $y1 $y2]
    }
    return $pins
}

# cs::layout::res_pins MAG CONNS -- the upper head (P) rises straight up, the
# lower head (M) leaves by the side.
proc cs::layout::res_pins {mag c} {
    variable m1_layers
    set heads [holding [groups [rects $mag $m1_layers]] [rects $mag xpolycontact]]
    if {[llength $heads] != 2} {cs::fail "resistor cell has [llength $heads] heads, not 2"}
    set heads [lsort -integer -index 1 $heads]
    lassign [lindex $heads 1] x1 y1 x2 y2
    set top [list up [dict get $c P] [expr {($x1 + $x2) / 2}] [expr {$y2 - 36}]]
    lassign [lindex $heads 0] x1 y1 x2 y2
    set bottom [list side [dict get $c M] $x1 [expr {$y1 + 40}] [expr {$y1 + 100}]]
    return [list $top $bottom]
}

# cs::layout::shift_pin PIN DX DY -- PIN moved by DX DY.
proc cs::layout::shift_pin {p dx dy} {
    switch -- [lindex $p 0] {
        up - port {
            lassign $p kind net x y
            return [list $kind $net [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        side {
            lassign $p kind net x y1 y2
            return [list $kind $net [expr {$x + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
        }
    }
    cs::fail "unknown pin kind '[lindex $p 0]'"
}

# cs::layout::cell_item INST -- a row item for an instance of a cell drawn before.
proc cs::layout::cell_item {inst} {
    variable infos
    set ref [dict get $inst ref]
    if {![info exists infos($ref)]} {cs::fail "cell '$ref' is placed before it is drawn"}
    set info $infos($ref)
    set c [dict get $inst conns]
    set pins {}
    dict for {port at} [dict get $info ports] {
        if {![dict exists $c $port]} {cs::fail "[dict get $inst name]: port $port of $ref is not connected"}
        lappend pins [list port [dict get $c $port] {*}$at]
    }
    set rails {}
    foreach r [dict get $info rails] {
        lassign $r net x1 x2
        if {![dict exists $c $net]} {cs::fail "[dict get $inst name]: rail $net of $ref is not a port"}
        lappend rails [list [dict get $c $net] $x1 $x2]
    }
    return [dict create kind cell name [dict get $inst name] cell $ref ox 0 oy 0 \
                well [dict get $info well] \
                w [dict get $info w] y1 [dict get $info y1] y2 [dict get $info y2] \
                pins $pins rails $rails]
}

# ---- one cell ----

# cs::layout::draw_cell CELL -- draw the topology cell CELL, save it to the
# staging folder and keep what a parent needs to place it.
proc cs::layout::draw_cell {cell} {
    variable gap
    variable wellgap
    variable side
    variable col
    variable riser
    variable track
    variable pitch
    variable rail
    variable above
    variable reach
    variable space3
    variable staging
    variable infos
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    if {[cellname list exists $name]} {cs::fail "cell '$name' is already in this Magic session"}

    # items, grouped by their rail's net in order of first appearance (stable)
    set items {}
    foreach inst [dict get $cell instances] {
        if {[dict get $inst kind] eq "cell"} {
            lappend items [cell_item $inst]
        } else {
            lappend items {*}[device_items $inst]
        }
    }
    set railnets {}
    foreach it $items {
        set n [lindex [dict get $it rails] 0 0]
        if {$n ni $railnets} {lappend railnets $n}
    }
    set sorted {}
    foreach n $railnets {
        foreach it $items {
            if {[lindex [dict get $it rails] 0 0] eq $n} {lappend sorted $it}
        }
    }

    # place along the row: pins in cell coordinates, riser x for each
    set x 0
    set prev {}
    set prevwell 0
    set placed {}       ;# {item left}
    set risers {}       ;# {net x ylow kind} kind: up side rail port
    set bars {}         ;# metal1 side bars {x1 riserx y1 y2}
    set segments {}     ;# rail segments {net x1 x2}
    foreach it $sorted {
        set rails [dict get $it rails]
        set first [lindex $rails 0 0]
        if {$placed eq ""} {
            set x [expr {70 + $col}]
        } elseif {$first eq $prev} {
            set x [expr {$x + ($prevwell || [dict get $it well] ? $wellgap : $gap)}]
        } else {
            set x [expr {max($x + $side + $col + $col, $x + $wellgap)}]
        }
        if {$first ne $prev} {
            set rx [expr {$x - $col}]
            lappend risers [list $first $rx 0 rail]
            lappend segments [list $first [expr {$rx - 40}] [expr {$rx - 40}]]
        }
        set left $x
        lappend placed [list $it $left]
        set right [expr {$left + [dict get $it w]}]
        foreach r $rails {
            lassign $r net x1 x2
            lassign [lindex $segments end] snet sx1 sx2
            if {$net ne $snet} {cs::fail "$name: [dict get $it name] changes rail net inside the row"}
            lset segments end [list $snet $sx1 [expr {max($sx2, $left + $x2)}]]
        }
        set prev [lindex $rails end 0]
        set prevwell [dict get $it well]
        set sx [expr {$right + $side}]
        set sidenet {}
        set sidey {}
        foreach p [dict get $it pins] {
            set p [shift_pin $p $left 0]
            switch -- [lindex $p 0] {
                up   {lappend risers [list [lindex $p 1] [lindex $p 2] [lindex $p 3] up]}
                port {lappend risers [list [lindex $p 1] [lindex $p 2] [lindex $p 3] port]}
                side {
                    lassign $p kind net x1 y1 y2
                    if {$sidenet ne "" && $sidenet ne $net} {
                        cs::fail "$name: [dict get $it name] has two nets ($sidenet $net) leaving by the side"
                    }
                    set sidenet $net
                    lappend bars [list $x1 $sx $y1 $y2]
                    lappend sidey [expr {($y1 + $y2) / 2}]
                }
            }
        }
        if {$sidenet ne ""} {
            lappend risers [list $sidenet $sx [tcl::mathfunc::min {*}$sidey] side]
        }
        set x $right
    }
    # port columns
    set portx [dict create]
    set x [expr {$x + $side + $col}]
    foreach p $ports {
        dict set portx $p $x
        set x [expr {$x + $col}]
    }
    set width [expr {$x - $col + 70}]

    # channel rows by the left-edge rule; nets ordered ports first, then as met
    set nets $ports
    foreach r $risers {
        if {[lindex $r 0] ni $nets} {lappend nets [lindex $r 0]}
    }
    set span [dict create]
    foreach n $nets {
        set xs {}
        foreach r $risers {if {[lindex $r 0] eq $n} {lappend xs [lindex $r 1]}}
        if {[dict exists $portx $n]} {lappend xs [dict get $portx $n]}
        if {$xs eq ""} {cs::fail "$name: port $n is connected to nothing"}
        set lo [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set hi [expr {max([tcl::mathfunc::max {*}$xs] + $reach, $lo + 160)}]
        dict set span $n [list $lo $hi]
    }
    set order [lsort -command [list cs::layout::by_span $span $nets] $nets]
    set rowend {}
    set row [dict create]
    foreach n $order {
        lassign [dict get $span $n] lo hi
        set r 0
        while {$r < [llength $rowend] && $lo - [lindex $rowend $r] < $space3} {incr r}
        if {$r == [llength $rowend]} {lappend rowend $hi} else {lset rowend $r $hi}
        dict set row $n $r
    }
    set top 0
    set bottom [expr {-$rail}]
    foreach pl $placed {
        set top [expr {max($top, [dict get [lindex $pl 0] y2])}]
        set bottom [expr {min($bottom, [dict get [lindex $pl 0] y1])}]
    }
    set y0 [expr {$top + $above + $track}]
    set ytrack [dict create]
    foreach n $nets {dict set ytrack $n [expr {$y0 + [dict get $row $n] * $pitch}]}
    set ytop [expr {$y0 + ([llength $rowend] - 1) * $pitch + $track}]

    # draw
    cellname create $name
    load $name
    foreach pl $placed {
        lassign $pl it left
        box values [um [expr {$left + [dict get $it ox]}]] [um [dict get $it oy]] \
            [um [expr {$left + [dict get $it ox]}]] [um [dict get $it oy]]
        getcell [dict get $it cell] child 0 0 parent \
            [um [expr {$left + [dict get $it ox]}]] [um [dict get $it oy]]
        identify [dict get $it name]
    }
    foreach s $segments {
        lassign $s net x1 x2
        fill m1 $x1 -$rail $x2 $rail
    }
    foreach b $bars {
        lassign $b x1 sx y1 y2
        fill m1 $x1 $y1 [expr {$sx + 26}] $y2
        via1 $sx [expr {($y1 + $y2) / 2}] h v
    }
    foreach r $risers {
        lassign $r net rx ylow kind
        set yt [dict get $ytrack $net]
        switch -- $kind {
            up   {via1 $rx $ylow v v; set yb [expr {$ylow - 36}]}
            rail {via1 $rx $ylow h v; set yb [expr {$ylow - 36}]}
            side {set yb [expr {$ylow - 36}]}
            port {via2 $rx $ylow; set yb [expr {$ylow - 38}]}
        }
        fill m2 [expr {$rx - $riser}] $yb [expr {$rx + $riser}] [expr {$yt + 38}]
        via2 $rx $yt
    }
    dict for {n s} $span {
        lassign $s lo hi
        set yt [dict get $ytrack $n]
        fill m3 $lo [expr {$yt - $track}] $hi [expr {$yt + $track}]
    }
    set i 0
    set portat [dict create]
    foreach p $ports {
        incr i
        set px [dict get $portx $p]
        set py [dict get $ytrack $p]
        box values [um $px] [um $py] [um $px] [um $py]
        label $p c metal3
        port make $i
        dict set portat $p [list $px $py]
    }
    select clear
    cellname filepath $name $staging
    writeall force $name
    set well 0
    foreach pl $placed {if {[dict get [lindex $pl 0] well]} {set well 1}}
    set infos($name) [dict create w $width y1 $bottom y2 $ytop ports $portat rails $segments well $well]
    return $infos($name)
}

# cs::layout::by_span SPAN NETS A B -- left-edge order: by a span's left end,
# then by the net's place in NETS.
proc cs::layout::by_span {span nets a b} {
    set d [expr {[lindex [dict get $span $a] 0] - [lindex [dict get $span $b] 0]}]
    if {$d != 0} {return [expr {$d < 0 ? -1 : 1}]}
    return [expr {[lsearch -exact $nets $a] - [lsearch -exact $nets $b]}]
}

# ---- all cells ----

# cs::layout::write_cells SIZING ?OUTDIR? -- draw every cell of the comparator
# (leaves first) in Magic and write OUTDIR/CELL.mag and the generators' device
# cells; OUTDIR defaults to build/mag under the project root. Files are
# written to a staging folder in OUTDIR and moved in when all are drawn.
# Returns the names of the files written.
proc cs::layout::write_cells {sz {outdir {}}} {
    variable staging
    variable mags
    variable infos
    if {[info commands ::getcell] eq ""} {cs::fail "cs::layout::write_cells runs inside Magic"}
    check [cs::sizing::validate $sz]
    if {$outdir eq ""} {set outdir [file join [cs::root] build mag]}
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set staging [file join $outdir .staging[pid]]
    file delete -force $staging
    file mkdir $staging
    array unset mags
    array unset infos
    if {[catch {
        foreach cell [cs::topology::cells $sz] {draw_cell $cell}
    } msg opts]} {
        file delete -force $staging
        return -options $opts $msg
    }
    set written {}
    foreach f [lsort [glob -nocomplain -directory $staging *.mag]] {
        file rename -force $f [file join $outdir [file tail $f]]
        lappend written [file tail $f]
    }
    file delete -force $staging
    return $written
}
