# draw.tcl -- the cells (comparator, bias) drawn in Magic from the topology and the sizing dict.
#
# Floorplan of every cell: two bands of items, band 0 on the baseline y = 0
# and band 1 on a second baseline Y1 above the tallest device (one Y1 for
# all cells, so that the bands of a cell and of the cells placed in it line
# up). Which band an instance takes, and its place along the band, come from
# the signal flow (plan.tcl): slow instances first, then each driver
# followed by its loads, so that a signal net joins neighbours; the
# comparator's two inputs start in the two bands, and each gain stage is
# placed right after the one that drives it. An item is a device drawn by
# the kit's Magic generator with its own guard ring, or a cell drawn before
# (it spans both bands). A guard ring's lower side lies on its band's
# baseline, where a metal1 rail of the ring's net joins the rings of a run
# of devices.
#
# Wiring: in each band, every net has one horizontal metal3 track, only as
# long as its connections, in the row of the band (rows 0.65 um apart from
# 0.55 um above the baseline; rows may pass over the items) where its
# vertical metal2 risers are shortest. Signal nets (those the flow reaches)
# get rows first, each group short tracks first; a slow net takes a row
# next to a signal track only where no other row is free, a signal net
# only where any other row would cost it two more rows of riser. A quiet
# net (the plan's: a bias net such as the tails' gates behind their
# filter, which no MOS drain or source reaches) takes its row with the
# signal nets, two rows clear of every track but the supplies' as a slow
# net keeps clear of signal tracks, and every other net but a supply keeps
# two rows clear of it the same way: a switching track near it couples its
# edges into the bias (the extracted comparator's enable moved by 10 %
# with enb's track beside the tails' gates, 2026-12-20).
# Connections:
#   - a source or drain contact column, or a resistor's upper head: via1
#     anywhere along its metal1, straight under or over the track;
#   - a MOS gate, or a resistor's lower head: a metal1 bar out through the
#     left side of the guard ring to the item's side riser (one bar per poly
#     piece, at its contact nearest the track);
#   - a rail: a riser at the left end of its run;
#   - a port of a cell placed here: its track in that cell reaches the
#     cell's edge or a column of that cell (below).
# A cell's signal ports run their tracks in row 1 of their band out to the
# cell's left edge (inputs) or right edge (outputs), so that a stage's
# output meets the next stage's input track end to end, with no riser.
# Other ports, and nets with tracks in both bands, get a column in the
# cell's left or right margin (the side nearer their connections) whose
# metal2 joins the net's tracks; the cell placing it joins such a port by
# a riser in that column. Ports are labelled on their tracks.
#
# The procs that draw call Magic's commands, so they run only inside Magic.
# Lengths are integer drawing units (du) of 0.005 um.

namespace eval cs::layout {
    variable gap 140      ;# between the outlines of band neighbours, 0.7 um
    variable wellgap 280  ;# the same where either holds an n-well (n-well spacing 1.27 um), 1.4 um
    variable side 70      ;# an item's outline to its side riser, 0.35 um
    variable col 90       ;# pitch of riser columns (rail riser, margin columns), 0.45 um
    variable riser 28     ;# half width of a metal2 riser (0.28 um)
    variable track 34     ;# half height of a metal3 track (0.34 um)
    variable pitch 130    ;# track row pitch (0.65 um; 0.31 um between tracks)
    variable rail 26      ;# half height of a metal1 rail (0.26 um)
    variable ybase 110    ;# a band's baseline to its first track row (0.55 um)
    variable bandgap 280  ;# band 0's highest item to band 1's lowest, 1.4 um
    variable clear 150    ;# band 0's highest track row below Y1, 0.75 um
    variable reach 50     ;# a track runs this far past its outermost riser
    variable edgerow 1    ;# the row of every band that signal ports run in to the cell's edge
    variable space3 80    ;# least gap between two tracks in one row (m3 needs 0.3 um)
    variable staging {}   ;# folder the .mag files are written to before they are moved
    variable y1band 0     ;# Y1, band 1's baseline (du), set by write_cells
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

# cs::layout::riser X YS1 DIR YT -- a metal2 riser at X from via1s at the
# heights YS1 (their metal1 pads along DIR) to a via2 at YT (no via2 when
# YT is empty).
proc cs::layout::riser {x ys1 dir yt} {
    variable riser
    set lo {}
    set hi {}
    foreach y $ys1 {
        via1 $x $y $dir v
        lappend lo [expr {$y - 36}]
        lappend hi [expr {$y + 36}]
    }
    if {$yt ne ""} {
        via2 $x $yt
        lappend lo [expr {$yt - 38}]
        lappend hi [expr {$yt + 38}]
    }
    fill m2 [expr {$x - $riser}] [tcl::mathfunc::min {*}$lo] [expr {$x + $riser}] [tcl::mathfunc::max {*}$hi]
}

# ---- devices ----

# cs::layout::in_session NAME -- 1 if Magic holds a cell NAME ("cellname
# list exists" gives the name itself, or 0).
proc cs::layout::in_session {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

# cs::layout::gencell MAGICNAME PARAMS SUFFIX -- the generator's cell for
# PARAMS (merged over the generator's defaults), drawn once and saved to the
# staging folder; returns {cellname geometry}.
proc cs::layout::gencell {magicname params suffix} {
    variable staging
    variable mags
    set g ${magicname}_$suffix
    if {![info exists mags($g)]} {
        set draw [cs::kit::magic_generator $magicname draw]
        if {[info commands $draw] eq ""} {
            cs::fail "the kit's Magic generator $draw is not loaded"
        }
        set p [dict merge [[cs::kit::magic_generator $magicname defaults]] $params]
        if {![in_session $g]} {
            cellname create $g
            pushstack $g
            set bad [catch {$draw $p} err]
            property library [cs::kit::magic_library]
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

# cs::layout::dim WHAT UM -- UM as the generators take it ("1.00"), on the
# kit's 0.01 um grid (half of it falls on Magic's 0.005 um grid); the
# layout's own guard: cs::sizing::validate refuses an off-grid size first.
proc cs::layout::dim {what v} {
    if {![cs::kit::on_grid $v]} {
        cs::fail "$what = [format %g $v] um is off the [cs::kit::grid] um layout grid"
    }
    return [format %.2f $v]
}

# cs::layout::device_params INST -- the kit generator's Magic name, the
# parameters we pass it and the suffix of its cell name, for one unit of
# the device instance INST: nf fingers of width W/nf in one generator cell,
# gate contacts at the bottom only where the generator allows it (topc 0)
# and metal1 over 30 % of each contact column (viasrc, viadrn: less
# source-drain coupling on the signal nets); a resistor as one bar.
proc cs::layout::device_params {inst} {
    set spec [dict get $inst spec]
    set dev [dict get $inst ref]
    set kd [cs::kit::device $dev]
    set gen [dict get $kd magic]
    switch -- [dict get $kd class] {
        mos {
            set nf [dict get $spec nf]
            set w [dim "[dict get $inst name] W/nf" [expr {double([dict get $spec W]) / $nf}]]
            set l [dim "[dict get $inst name] L" [dict get $spec L]]
            return [list $gen [list w $w l $l nf $nf m 1 guard 1 viagb 100 topc 0 viasrc 30 viadrn 30] \
                        w[tag $w]_l[tag $l]_nf$nf]
        }
        res {
            set l [cs::kit::res_length $dev [dict get $spec sq]]
            return [list $gen [list l $l m 1 nx 1 guard 1 viagb 100] l[tag $l]]
        }
        default {cs::fail "[dict get $inst name]: no layout for device class [dict get $kd class]"}
    }
}

# cs::layout::changed PASSED CHECKED -- the keys of the parameter dict
# PASSED whose values CHECKED (what the kit's check returned) changes, as
# "key from -> to" (numbers compared as numbers); keys that only CHECKED
# holds, or that we did not pass (a resistor's val), are not compared.
proc cs::layout::changed {passed checked} {
    set out {}
    dict for {k v} $passed {
        if {![dict exists $checked $k]} {
            lappend out "$k $v -> (dropped)"
            continue
        }
        set c [dict get $checked $k]
        if {[string is double -strict $v] && [string is double -strict $c]} {
            if {abs($v - $c) > 1e-9} {lappend out "$k $v -> $c"}
        } elseif {$v ne $c} {
            lappend out "$k $v -> $c"
        }
    }
    return $out
}

# cs::layout::kit_check WHERE MAGICNAME PARAMS -- run the kit's check proc
# of the generator MAGICNAME on PARAMS merged over its defaults, and stop
# in one line naming WHERE when it would change a value of PARAMS (the
# generator would draw another size than the schematic's). Magic only.
proc cs::layout::kit_check {where magicname params} {
    set check [cs::kit::magic_generator $magicname check]
    set defaults [cs::kit::magic_generator $magicname defaults]
    if {[info commands $check] eq "" || [info commands $defaults] eq ""} {
        cs::fail "$where: the kit's Magic check $check is not loaded"
    }
    if {[catch {$check [dict merge [$defaults] $params]} checked]} {
        cs::fail "$where: the kit's check [namespace tail $check] failed: [lindex [split $checked \n] 0]"
    }
    set ch [changed $params $checked]
    if {[llength $ch] > 0} {
        cs::fail "$where: the kit's check [namespace tail $check] changes [join $ch {, }]"
    }
    return $params
}

# cs::layout::kit_checks SIZING -- kit_check on every device of every cell,
# before anything is drawn; a refusal names the cell, the instance and the
# sizing dict's key (for example "comparator MENN (enable invn)").
proc cs::layout::kit_checks {sz} {
    # each device entry carries its key path through the topology
    foreach path [cs::sizing::device_keys $sz] {
        if {[dict exists $sz {*}$path]} {dict set sz {*}$path key $path}
    }
    foreach cell [cs::topology::cells $sz] {
        foreach inst [dict get $cell instances] {
            if {[dict get $inst kind] ne "device"} continue
            set where "[dict get $cell name] [dict get $inst name] ([dict get $inst spec key])"
            lassign [device_params $inst] gen params
            kit_check $where $gen $params
        }
    }
}

# cs::layout::tag VALUE -- VALUE for a cell name ("1.00" -> "1p00").
proc cs::layout::tag {v} {string map {. p} $v}

# cs::layout::device_items INST -- one item per unit of the instance's m
# (each with its own guard ring), the generator cell of device_params.
# Item frame: outline's left edge at x = 0, guard ring's lower side on y = 0.
proc cs::layout::device_items {inst} {
    set spec [dict get $inst spec]
    set kd [cs::kit::device [dict get $inst ref]]
    set c [dict get $inst conns]
    set m [dict get $spec m]
    set body [dict get $c B]
    lassign [device_params $inst] gen params suffix
    switch -- [dict get $kd class] {
        mos {
            lassign [gencell $gen $params $suffix] g mag
            if {[dict get $kd type] eq "nmos" && $body ne "VSS"} {
                cs::fail "[dict get $inst name]: an NMOS body is the p-substrate, VSS, not '$body'"
            }
            set pins [mos_pins $mag $c]
        }
        res {
            lassign [gencell $gen $params $suffix] g mag
            if {$body ne "VSS"} {
                cs::fail "[dict get $inst name]: a poly resistor's guard ring is the p-substrate, VSS, not '$body'"
            }
            set pins [res_pins $mag $c]
        }
    }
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
            well [expr {[rects $mag nwell] ne ""}] body $body \
            w [expr {$x2 - $x1}] y1 [expr {$y1 + $oy}] y2 [expr {$y2 + $oy}] pins $moved]
    }
    return $items
}

# cs::layout::mos_pins MAG CONNS -- the contact columns (sources on the even
# columns from the left, drains on the odd ones: with an even nf the drain
# takes the inner, fewer columns) as up pins; the gate as one side pin with
# one group of contacts per poly piece (any contact of a group will do).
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
        set net [dict get $c [expr {$i % 2 == 0 ? "S" : "D"}]]
        lappend pins [dict create kind up net $net x [expr {($x1 + $x2) / 2}] \
                          ylo [expr {$y1 + 36}] yhi [expr {$y2 - 36}]]
        incr i
    }
    set groups {}
    foreach piece [groups [rects $mag {poly polycont nmos pmos nmoslvt pmoslvt}]] {
        set alts {}
        foreach b [holding $gates [list $piece]] {
            lassign $b x1 y1 x2 y2
            set yc [expr {($y1 + $y2) / 2}]
            lappend alts [list $x1 $x2 $yc $yc [expr {($y2 - $y1) / 2}]]
        }
        if {$alts ne ""} {lappend groups $alts}
    }
    lappend pins [dict create kind side net [dict get $c G] groups $groups]
    return $pins
}

# cs::layout::res_pins MAG CONNS -- the upper head (P) as an up pin, the
# lower head (M) as a side pin whose bar may meet it anywhere along it.
proc cs::layout::res_pins {mag c} {
    variable m1_layers
    set heads [holding [groups [rects $mag $m1_layers]] [rects $mag xpolycontact]]
    if {[llength $heads] != 2} {cs::fail "resistor cell has [llength $heads] heads, not 2"}
    set heads [lsort -integer -index 1 $heads]
    lassign [lindex $heads 1] x1 y1 x2 y2
    set top [dict create kind up net [dict get $c P] x [expr {($x1 + $x2) / 2}] \
                 ylo [expr {$y1 + 36}] yhi [expr {$y2 - 36}]]
    lassign [lindex $heads 0] x1 y1 x2 y2
    set bottom [dict create kind side net [dict get $c M] \
                    groups [list [list [list $x1 $x2 [expr {$y1 + 26}] [expr {$y2 - 26}] 26]]]]
    return [list $top $bottom]
}

# cs::layout::shift_pin PIN DX DY -- PIN moved by DX DY.
proc cs::layout::shift_pin {p dx dy} {
    switch -- [dict get $p kind] {
        up {
            dict set p x [expr {[dict get $p x] + $dx}]
            dict set p ylo [expr {[dict get $p ylo] + $dy}]
            dict set p yhi [expr {[dict get $p yhi] + $dy}]
        }
        side {
            set gs {}
            foreach alts [dict get $p groups] {
                set moved {}
                foreach a $alts {
                    lassign $a x1 x2 ylo yhi h
                    lappend moved [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] \
                                       [expr {$ylo + $dy}] [expr {$yhi + $dy}] $h]
                }
                lappend gs $moved
            }
            dict set p groups $gs
            if {[dict exists $p sx]} {dict set p sx [expr {[dict get $p sx] + $dx}]}
        }
        rail - column {
            dict set p x [expr {[dict get $p x] + $dx}]
        }
        port - edge {
            dict set p x [expr {[dict get $p x] + $dx}]
            set ys {}
            dict for {b y} [dict get $p ys] {dict set ys $b [expr {$y + $dy}]}
            dict set p ys $ys
        }
        default {cs::fail "unknown pin kind '[dict get $p kind]'"}
    }
    return $p
}

# cs::layout::cell_item INST -- an item for an instance of a cell drawn before:
# its ports as pins on the parent's nets, its tracks as obstacles.
proc cs::layout::cell_item {inst} {
    variable infos
    set ref [dict get $inst ref]
    if {![info exists infos($ref)]} {cs::fail "cell '$ref' is placed before it is drawn"}
    set info $infos($ref)
    set c [dict get $inst conns]
    set pins {}
    dict for {port at} [dict get $info ports] {
        if {![dict exists $c $port]} {cs::fail "[dict get $inst name]: port $port of $ref is not connected"}
        lappend pins [dict create kind [dict get $at kind] net [dict get $c $port] \
                          x [dict get $at x] ys [dict get $at ys]]
    }
    set tracks {}
    foreach t [dict get $info tracks] {
        lassign $t b y lo hi net
        set pnet [expr {[dict exists $c $net] ? [dict get $c $net] : ""}]
        lappend tracks [list $b $y $lo $hi $pnet]
    }
    return [dict create kind cell name [dict get $inst name] cell $ref ox 0 oy 0 \
                well [dict get $info well] body {} \
                w [dict get $info w] y1 [dict get $info y1] y2 [dict get $info y2] \
                pins $pins tracks $tracks]
}

# ---- one cell ----

# cs::layout::order ITEMS -- items by rank; within a rank, in topology order,
# except that an item whose n-well state matches the last one placed in its
# band goes first (fewer breaks of a rail and fewer well gaps).
proc cs::layout::order {items} {
    set ranks [lsort -integer -unique [lmap it $items {dict get $it rank}]]
    set out {}
    set lastwell [dict create 0 -1 1 -1]
    foreach r $ranks {
        set group [lmap it $items {expr {[dict get $it rank] == $r ? $it : [continue]}}]
        while {[llength $group]} {
            set pick 0
            for {set i 0} {$i < [llength $group]} {incr i} {
                set it [lindex $group $i]
                if {[dict get $it kind] eq "cell" ||
                    [dict get $it well] == [dict get $lastwell [dict get $it band]]} {
                    set pick $i
                    break
                }
            }
            set it [lindex $group $pick]
            set group [lreplace $group $pick $pick]
            lappend out $it
            if {[dict get $it kind] eq "cell"} {
                dict set lastwell 0 [dict get $it well]
                dict set lastwell 1 [dict get $it well]
            } else {
                dict set lastwell [dict get $it band] [dict get $it well]
            }
        }
    }
    return $out
}

# cs::layout::place ITEMS -- x of every item along its band, from x = 0
# (the cell's first column after its left margin): {placed rails railpins right}
# with placed a list of {item left}, rails {band net x1 x2}, railpins the
# rail risers as pins (band-relative y 0), right the bands' right end.
proc cs::layout::place {items} {
    variable gap
    variable wellgap
    variable side
    variable col
    set x {0 0}
    set prev {{} {}}
    set seg {{} {}}
    set placed {}
    set rails {}
    set railpins {}
    foreach it $items {
        if {[dict get $it kind] eq "cell"} {
            set left 0
            foreach b {0 1} {
                set p [lindex $prev $b]
                set l [lindex $x $b]
                if {$p ne ""} {
                    incr l [expr {[dict get $p well] || [dict get $it well] ? $wellgap : $gap}]
                }
                set left [expr {max($left, $l)}]
            }
            foreach b {0 1} {
                lset x $b [expr {$left + [dict get $it w]}]
                lset prev $b $it
                lset seg $b {}
            }
            lappend placed [list $it $left]
            continue
        }
        set b [dict get $it band]
        set p [lindex $prev $b]
        set body [dict get $it body]
        set newseg [expr {$body ne [lindex $seg $b]}]
        if {$p eq ""} {
            set left [expr {[lindex $x $b] + $side + $col}]
        } elseif {$newseg} {
            set left [expr {[lindex $x $b] + max($side + 2 * $col, $wellgap)}]
        } else {
            set left [expr {[lindex $x $b] + ([dict get $p well] || [dict get $it well] ? $wellgap : $gap)}]
        }
        set right [expr {$left + [dict get $it w]}]
        if {$newseg} {
            set rx [expr {$left - $side - $col}]
            lappend railpins [dict create kind rail net $body band $b x $rx]
            lappend rails [list $b $body [expr {$rx - 40}] $right]
        } else {
            set k [expr {[llength $rails] - 1}]
            while {[lindex $rails $k 0] != $b} {incr k -1}
            lset rails $k 3 $right
        }
        lset x $b $right
        lset prev $b $it
        lset seg $b $body
        lappend placed [list $it $left]
    }
    return [list $placed $rails $railpins [tcl::mathfunc::max {*}$x]]
}

# cs::layout::pin_x PIN -- the x of the pin's riser.
proc cs::layout::pin_x {p} {
    if {[dict get $p kind] eq "side"} {return [dict get $p sx]}
    return [dict get $p x]
}

# cs::layout::clamp Y LO HI -- Y moved into [LO, HI].
proc cs::layout::clamp {y lo hi} {
    return [expr {$y < $lo ? $lo : ($y > $hi ? $hi : $y)}]
}

# cs::layout::bars PIN Y -- for a side pin and a track at Y: one bar
# {x1 x2 y h} per poly piece, at the contact of the piece nearest to Y.
proc cs::layout::bars {p y} {
    set out {}
    foreach alts [dict get $p groups] {
        set best {}
        foreach a $alts {
            lassign $a x1 x2 ylo yhi h
            set yb [clamp $y $ylo $yhi]
            set d [expr {abs($yb - $y)}]
            if {$best eq "" || $d < [lindex $best 0]} {set best [list $d $x1 $x2 $yb $h]}
        }
        lappend out [lrange $best 1 end]
    }
    return $out
}

# cs::layout::pin_cost PIN BAND Y -- metal2 length the pin needs to reach a
# track at Y in BAND.
proc cs::layout::pin_cost {p b y} {
    switch -- [dict get $p kind] {
        up {return [expr {abs([clamp $y [dict get $p ylo] [dict get $p yhi]] - $y)}]}
        side {
            set ys {}
            foreach bar [bars $p $y] {lappend ys [lindex $bar 2]}
            lappend ys $y
            return [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        }
        rail {return [expr {abs($y - [dict get $p y])}]}
        port {return [expr {abs($y - [dict get $p ys $b])}]}
        edge {return [expr {$y == [dict get $p ys $b] ? 0 : 1000000}]}
        column {return 0}
    }
    cs::fail "unknown pin kind '[dict get $p kind]'"
}

# cs::layout::row_free USED OBST Y LO HI NET -- 1 if a track of NET over
# [LO, HI] at Y keeps clear of the tracks USED in its row ({lo hi}) and of
# the obstacles OBST ({y lo hi net}, tracks of cells placed here).
proc cs::layout::row_free {used obst y lo hi net} {
    variable space3
    variable track
    foreach u $used {
        lassign $u ulo uhi
        if {$lo < $uhi + $space3 && $ulo < $hi + $space3} {return 0}
    }
    foreach o $obst {
        lassign $o oy olo ohi onet
        if {$onet ne "" && $onet eq $net} continue
        if {abs($oy - $y) >= 2 * $track + 60} continue
        if {$lo < $ohi + $space3 && $olo < $hi + $space3} {return 0}
    }
    return 1
}

# cs::layout::spaced COLS QUIET SUPPLIES -- the margin columns COLS (nets,
# in order) with an empty column ("") put beside each net of QUIET wherever
# its neighbour would be neither empty nor one of SUPPLIES.
proc cs::layout::spaced {cols quiet supplies} {
    set shield [concat [list ""] $supplies]
    set out {}
    foreach c $cols {
        set prev [lindex $out end]
        if {[llength $out] && ($c in $quiet && $prev ni $shield || $prev in $quiet && $c ni $shield)} {
            lappend out ""
        }
        lappend out $c
    }
    return $out
}

# cs::layout::beside TRACKS Y LO HI ?ROWS? -- 1 if one of TRACKS ({y lo
# hi}) lies within ROWS rows of Y (default 1: the next row) and overlaps
# [LO, HI].
proc cs::layout::beside {tracks y lo hi {rows 1}} {
    variable pitch
    foreach t $tracks {
        lassign $t ty tlo thi
        if {abs($ty - $y) <= $rows * $pitch && $ty != $y && $lo < $thi && $tlo < $hi} {return 1}
    }
    return 0
}

# cs::layout::draw_cell CELL PLAN -- draw the topology cell CELL as PLAN
# (cs::layout::plan) lays it out, save it to the staging folder and keep
# what a parent needs to place it.
proc cs::layout::draw_cell {cell plan} {
    variable edgerow
    variable side
    variable col
    variable track
    variable pitch
    variable rail
    variable ybase
    variable clear
    variable reach
    variable staging
    variable infos
    variable y1band
    set name [dict get $cell name]
    set ports [dict get $cell ports]
    if {[in_session $name]} {cs::fail "cell '$name' is already in this Magic session"}
    set pl [dict get $plan $name]
    set Y [list 0 $y1band]

    # items in flow order, placed along their bands
    set items {}
    foreach inst [dict get $cell instances] {
        set at [dict get $pl insts [dict get $inst name]]
        if {[dict get $inst kind] eq "cell"} {
            set its [list [cell_item $inst]]
        } else {
            set its [device_items $inst]
        }
        foreach it $its {
            dict set it rank [dict get $at rank]
            dict set it band [expr {[dict get $it kind] eq "cell" ? "both" : [dict get $at band]}]
            lappend items $it
        }
    }
    lassign [place [order $items]] placed rails railpins right

    # pins in cell coordinates: net -> list of {band pin}
    set pins [dict create]
    set nets {}
    set obst {{} {}}
    foreach pi $placed {
        lassign $pi it left
        if {[dict get $it kind] eq "cell"} {
            foreach p [dict get $it pins] {
                set p [shift_pin $p $left 0]
                dict lappend pins [dict get $p net] [list {} $p]
                if {[dict get $p net] ni $nets} {lappend nets [dict get $p net]}
            }
            foreach t [dict get $it tracks] {
                lassign $t b y lo hi pnet
                lset obst $b [linsert [lindex $obst $b] end \
                                  [list $y [expr {$lo + $left}] [expr {$hi + $left}] $pnet]]
            }
            continue
        }
        set b [dict get $it band]
        foreach p [dict get $it pins] {
            set p [shift_pin $p $left [lindex $Y $b]]
            if {[dict get $p kind] eq "side"} {dict set p sx [expr {$left - $side}]}
            dict lappend pins [dict get $p net] [list $b $p]
            if {[dict get $p net] ni $nets} {lappend nets [dict get $p net]}
        }
    }
    foreach p $railpins {
        set b [dict get $p band]
        dict set p y [lindex $Y $b]
        dict lappend pins [dict get $p net] [list $b $p]
        if {[dict get $p net] ni $nets} {lappend nets [dict get $p net]}
    }
    foreach p $ports {
        if {![dict exists $pins $p]} {cs::fail "$name: port $p is connected to nothing"}
    }

    # bands of each net: those of its device pins and of single-band ports
    set bands [dict create]
    foreach n $nets {
        set bs {}
        foreach bp [dict get $pins $n] {
            lassign $bp b p
            if {$b eq ""} {
                set pb [dict keys [dict get $p ys]]
                if {[llength $pb] == 1} {set b [lindex $pb 0]}
            }
            if {$b ne "" && $b ni $bs} {lappend bs $b}
        }
        if {$bs eq ""} {
            foreach bp [dict get $pins $n] {
                lassign $bp b p
                foreach pb [dict keys [dict get $p ys]] {if {$pb ni $bs} {lappend bs $pb}}
            }
            set bs [lindex [lsort -integer $bs] 0]
        }
        dict set bands $n [lsort -integer $bs]
    }
    # a port pin of a placed cell attaches in the first of the net's bands it has
    set fixed [dict create]
    dict for {n bps} $pins {
        set out {}
        foreach bp $bps {
            lassign $bp b p
            if {$b eq ""} {
                foreach nb [dict get $bands $n] {
                    if {[dict exists $p ys $nb]} {set b $nb; break}
                }
            }
            lappend out [list $b $p]
        }
        dict set fixed $n $out
    }
    set pins $fixed

    # the quiet nets (not the signal's) and the supplies
    set quiet [lmap n [dict get $pl quiet] {expr {$n in [dict get $pl signal] ? [continue] : $n}}]
    set supplies [supply_nets [list $cell]]

    # signal ports in one band run to the cell's edge (inputs left, outputs
    # right) in row edgerow; other ports, and nets with tracks in both bands,
    # get margin columns (a quiet net's with a free column on each side that
    # is not a supply's)
    set edge [dict create]
    foreach n $ports {
        if {[llength [dict get $bands $n]] != 1} continue
        if {[dict exists $pl inputs $n]} {dict set edge $n left}
        if {[dict exists $pl outputs $n]} {dict set edge $n right}
    }
    set colnets {}
    foreach n $ports {if {![dict exists $edge $n]} {lappend colnets $n}}
    foreach n $nets {
        if {$n ni $colnets && [llength [dict get $bands $n]] > 1} {lappend colnets $n}
    }
    set leftcols {}
    set rightcols {}
    foreach n $colnets {
        if {[dict exists $pl inputs $n]} {
            set s left
        } elseif {[dict exists $pl outputs $n]} {
            set s right
        } else {
            set sum 0.0
            foreach bp [dict get $pins $n] {set sum [expr {$sum + [pin_x [lindex $bp 1]]}]}
            set mean [expr {$sum / [llength [dict get $pins $n]]}]
            set s [expr {$mean < $right / 2.0 ? "left" : "right"}]
        }
        if {$s eq "left"} {lappend leftcols $n} else {lappend rightcols $n}
    }
    # ports outermost on both sides
    set rightcols [concat [lmap n $rightcols {expr {$n in $ports ? [continue] : $n}}] \
                       [lmap n $rightcols {expr {$n in $ports ? $n : [continue]}}]]
    set leftcols [spaced $leftcols $quiet $supplies]
    set rightcols [spaced $rightcols $quiet $supplies]
    set xs [expr {70 + [llength $leftcols] * $col}]
    set colx [dict create]
    set i 0
    foreach n $leftcols {if {$n ne ""} {dict set colx $n [expr {70 + $i * $col}]}; incr i}
    set i 0
    foreach n $rightcols {incr i; if {$n ne ""} {dict set colx $n [expr {$xs + $right + $i * $col}]}}
    set width [expr {$xs + $right + [llength $rightcols] * $col + 70}]
    # everything else moves right by the left margin
    set moved {}
    foreach pi $placed {lappend moved [list [lindex $pi 0] [expr {[lindex $pi 1] + $xs}]]}
    set placed $moved
    set rails [lmap r $rails {lassign $r b n x1 x2; list $b $n [expr {$x1 + $xs}] [expr {$x2 + $xs}]}]
    dict for {n bps} $pins {
        dict set pins $n [lmap bp $bps {list [lindex $bp 0] [shift_pin [lindex $bp 1] $xs 0]}]
    }
    foreach b {0 1} {
        lset obst $b [lmap o [lindex $obst $b] {
            lassign $o y lo hi pn; list $y [expr {$lo + $xs}] [expr {$hi + $xs}] $pn}]
    }

    # tracks: per band, nets that meet a cell edge (their row is set), then
    # signal nets, then the others, each group short first, each net in its
    # cheapest free row
    set tracks [dict create]   ;# {net band} -> {y lo hi pins}
    foreach b {0 1} {
        set todo {}
        foreach n $nets {
            if {$b ni [dict get $bands $n]} continue
            set bps [lmap bp [dict get $pins $n] {expr {[lindex $bp 0] == $b ? [lindex $bp 1] : [continue]}}]
            set force {}
            foreach p $bps {
                if {[dict get $p kind] eq "edge"} {lappend force [dict get $p ys $b]}
            }
            if {[dict exists $colx $n]} {
                lappend bps [dict create kind column net $n x [dict get $colx $n]]
            } elseif {[dict exists $edge $n]} {
                set ex [expr {[dict get $edge $n] eq "left" ? $reach : $width - $reach}]
                lappend bps [dict create kind column net $n x $ex]
                lappend force [expr {[lindex $Y $b] + $ybase + $edgerow * $pitch}]
            } elseif {[llength $bps] < 2} {
                continue
            }
            if {[llength [lsort -unique $force]] > 1} {
                cs::fail "$name: net $n meets cell edges in different rows ([lsort -unique $force])"
            }
            set xs_ [lmap p $bps {pin_x $p}]
            set lo [expr {[tcl::mathfunc::min {*}$xs_] - $reach}]
            set hi [expr {max([tcl::mathfunc::max {*}$xs_] + $reach, $lo + 160)}]
            set slow [expr {$n ni [dict get $pl signal] && $n ni $quiet}]
            set key [expr {($force eq "" ? 1000000 : 0) + $slow * 1000000 + $hi - $lo}]
            lappend todo [list $key [llength $todo] $n $lo $hi $bps [lindex $force 0]]
        }
        set used [dict create]
        set fast [lmap o [lindex $obst $b] {
            expr {[lindex $o 3] in [dict get $pl signal] ? [lrange $o 0 2] : [continue]}}]
        # every track of the band so far but the supplies', and the quiet ones
        set every [lmap o [lindex $obst $b] {
            expr {[lindex $o 3] in $supplies ? [continue] : [lrange $o 0 2]}}]
        set hush [lmap o [lindex $obst $b] {
            expr {[lindex $o 3] in $quiet ? [lrange $o 0 2] : [continue]}}]
        foreach t [lsort -integer -index 0 [lsort -integer -index 1 $todo]] {
            lassign $t len k n lo hi bps force
            set slow [expr {$n ni [dict get $pl signal]}]
            set isquiet [expr {$n in $quiet}]
            set best {}
            for {set r 0} {$r < 200} {incr r} {
                set y [expr {[lindex $Y $b] + $ybase + $r * $pitch}]
                if {$b == 0 && $y > $y1band - $clear} break
                if {$force ne "" && $y != $force} continue
                set u [expr {[dict exists $used $r] ? [dict get $used $r] : {}}]
                if {![row_free $u [lindex $obst $b] $y $lo $hi $n]} continue
                set cost 0
                foreach p $bps {incr cost [pin_cost $p $b $y]}
                # a slow net keeps a row away from signal tracks when it can;
                # a signal net when that costs it less than two rows of riser
                if {$isquiet} {
                    set near [beside $every $y $lo $hi 2]
                } elseif {$n in $supplies} {
                    set near [beside $fast $y $lo $hi]
                } else {
                    set near [expr {[beside $fast $y $lo $hi] || [beside $hush $y $lo $hi 2]}]
                }
                if {$slow} {
                    set score [list $near $cost]
                } else {
                    set score [list 0 [expr {$cost + $near * 2 * $pitch}]]
                }
                if {$best eq "" || [lindex $score 0] < [lindex $best 0] ||
                    ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
                    set best [list {*}$score $r $y]
                }
                if {!$near && $cost == 0} break
            }
            if {$best eq ""} {
                if {$force ne ""} {cs::fail "$name: row [expr {$force - [lindex $Y $b]}] of band $b is not free for net $n, which meets a cell edge there"}
                cs::fail "$name: no free track row in band $b for net $n"
            }
            lassign $best near score r y
            dict lappend used $r [list $lo $hi]
            if {!$slow} {lappend fast [list $y $lo $hi]}
            if {$n ni $supplies} {lappend every [list $y $lo $hi]}
            if {$isquiet} {lappend hush [list $y $lo $hi]}
            dict set tracks [list $n $b] [list $y $lo $hi $bps]
        }
    }

    # draw
    cellname create $name
    load $name
    foreach pi $placed {
        lassign $pi it left
        set b [dict get $it band]
        set yb [expr {$b eq "both" ? 0 : [lindex $Y $b]}]
        set x [expr {$left + [dict get $it ox]}]
        set y [expr {$yb + [dict get $it oy]}]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell [dict get $it cell] child 0 0 parent [um $x] [um $y]
        identify [dict get $it name]
    }
    foreach r $rails {
        lassign $r b net x1 x2
        set yb [lindex $Y $b]
        fill m1 $x1 [expr {$yb - $rail}] $x2 [expr {$yb + $rail}]
    }
    set infotracks {}
    dict for {nb t} $tracks {
        lassign $nb n b
        lassign $t yt lo hi bps
        fill m3 $lo [expr {$yt - $track}] $hi [expr {$yt + $track}]
        lappend infotracks [list $b $yt $lo $hi $n]
        foreach p $bps {
            switch -- [dict get $p kind] {
                up {riser [dict get $p x] [list [clamp $yt [dict get $p ylo] [dict get $p yhi]]] v $yt}
                rail {riser [dict get $p x] [list [dict get $p y]] h $yt}
                side {
                    set sx [dict get $p sx]
                    set ys {}
                    foreach bar [bars $p $yt] {
                        lassign $bar x1 x2 yb h
                        fill m1 [expr {min($x1, $sx - 26)}] [expr {$yb - $h}] \
                            [expr {max($x2, $sx + 26)}] [expr {$yb + $h}]
                        lappend ys $yb
                    }
                    riser $sx $ys h $yt
                }
                port {
                    set ya [dict get $p ys $b]
                    if {$ya != $yt} {
                        via2 [dict get $p x] $ya
                        riser [dict get $p x] {} v $yt
                        fill m2 [expr {[dict get $p x] - 28}] [expr {min($ya, $yt) - 38}] \
                            [expr {[dict get $p x] + 28}] [expr {max($ya, $yt) + 38}]
                    }
                }
                column - edge {}
            }
        }
    }
    # columns join a net's tracks in both bands
    set portat [dict create]
    dict for {n s} $edge {
        set b [lindex [dict get $bands $n] 0]
        set yt [lindex [dict get $tracks [list $n $b]] 0]
        dict set portat $n [dict create kind edge x [expr {$s eq "left" ? 0 : $width}] ys [list $b $yt]]
    }
    dict for {n x} $colx {
        set ys {}
        dict set portat $n [dict create kind port x $x ys {}]
        foreach b [dict get $bands $n] {
            if {![dict exists $tracks [list $n $b]]} continue
            set yt [lindex [dict get $tracks [list $n $b]] 0]
            lappend ys $yt
            dict set portat $n ys $b $yt
        }
        if {[llength $ys] > 1} {
            foreach y $ys {via2 $x $y}
            fill m2 [expr {$x - 28}] [expr {[tcl::mathfunc::min {*}$ys] - 38}] \
                [expr {$x + 28}] [expr {[tcl::mathfunc::max {*}$ys] + 38}]
        }
    }
    set i 0
    foreach p $ports {
        incr i
        set at [dict get $portat $p]
        if {[dict size [dict get $at ys]] == 0} {cs::fail "$name: port $p has no track"}
        # on the track, clear of the column's via2
        set px [dict get $at x]
        if {$px < $width / 2} {incr px 45} else {incr px -45}
        set py [lindex [dict values [dict get $at ys]] 0]
        box values [um $px] [um $py] [um $px] [um $py]
        label $p c metal3
        port make $i
    }
    select clear
    cellname filepath $name $staging
    writeall force $name

    # what a parent needs
    set bottom [expr {-$rail}]
    set top 0
    set well 0
    foreach pi $placed {
        lassign $pi it left
        set b [dict get $it band]
        set yb [expr {$b eq "both" ? 0 : [lindex $Y $b]}]
        set bottom [expr {min($bottom, $yb + [dict get $it y1])}]
        set top [expr {max($top, $yb + [dict get $it y2])}]
        if {[dict get $it well]} {set well 1}
    }
    foreach t $infotracks {set top [expr {max($top, [lindex $t 1] + $track)}]}
    set portinfo [dict create]
    foreach p $ports {dict set portinfo $p [dict get $portat $p]}
    set infos($name) [dict create w $width y1 $bottom y2 $top ports $portinfo \
                          tracks $infotracks well $well]
    return $infos($name)
}

# ---- all cells ----

# cs::layout::band_height SIZING -- Y1 for band 1: the tallest device item
# of any cell plus bandgap above its lowest (generator cells drawn here).
proc cs::layout::band_height {sz} {
    variable bandgap
    set top 0
    set bottom 0
    foreach cell [cs::topology::cells $sz] {
        foreach inst [dict get $cell instances] {
            if {[dict get $inst kind] ne "device"} continue
            foreach it [device_items $inst] {
                set top [expr {max($top, [dict get $it y2])}]
                set bottom [expr {min($bottom, [dict get $it y1])}]
            }
        }
    }
    set y [expr {$top - $bottom + $bandgap}]
    return [expr {$y + ($y % 2)}]
}

# cs::layout::write_cells SIZING ?OUTDIR? -- draw every cell of the sizing
# (leaves first) in Magic and write OUTDIR/CELL.mag and the generators' device
# cells; OUTDIR defaults to build/mag under the project root. Files are
# written to a staging folder in OUTDIR and moved in when all are drawn.
# Returns the names of the files written.
proc cs::layout::write_cells {sz {outdir {}}} {
    variable staging
    variable mags
    variable infos
    variable y1band
    if {[info commands ::getcell] eq ""} {cs::fail "cs::layout::write_cells runs inside Magic"}
    cs::sizing::validate $sz
    kit_checks $sz
    set plan [plan $sz]
    if {$outdir eq ""} {set outdir [file join [cs::root] build mag]}
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set staging [file join $outdir .staging[pid]]
    file delete -force $staging
    file mkdir $staging
    array unset mags
    array unset infos
    if {[catch {
        set y1band [band_height $sz]
        foreach cell [cs::topology::cells $sz] {draw_cell $cell $plan}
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
