# layout.test -- the Magic layout generator: the package in Magic, bad input, the five
# cells and where their signal ports meet, the kit's check of every device, the
# floorplan's plan, and the bias (its pins, guard rings and plan; one Magic run for
# the comparator and the bias).
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set cases [file join [file dirname [file normalize [info script]]] cases]
set work [file join [cs::root] build tests layout]
file delete -force $work
file mkdir $work

test layout-1 {package require coordsize works from Magic in batch} -body {
    set script [file join $work version.tcl]
    cs::write_atomic $script [join [list \
        [list lappend auto_path [file join [cs::root] lib]] \
        {puts "VERSION [package require coordsize]"} \
        {quit -noprompt} ""] \n]
    set out [exec magic -dnull -noconsole -rcfile [cs::kit::path magicrc] $script < /dev/null 2>@1]
    lindex [regexp -inline -line {^VERSION (.*)$} $out] 1
} -result 0.1

# bad_run NAME EDIT -- run the layout on comparator.size changed by EDIT (a
# script on the dict d) into a fresh folder; returns the message and whether
# the folder was made.
proc bad_run {name edit} {
    set d [cs::sizing::read [file join $::cases comparator.size]]
    eval $edit
    set size [file join $::work $name.size]
    set text {}
    dict for {k v} $d {append text [list $k $v] \n}
    cs::write_atomic $size $text
    set out [file join $::work $name]
    file delete -force $out
    catch {cs::layout::run $size $out} m
    list $m [file exists $out]
}
test layout-2 {a missing key stops in one line and writes nothing} -body {
    bad_run missing {dict unset d stage3 load}
} -result {{coordsize: sizing dict: stage3 has no key 'load'} 0}
test layout-3 {a negative size stops in one line and writes nothing} -body {
    bad_run negative {dict set d output csp W -2}
} -result {{coordsize: output csp W must be positive: -2} 0}
test layout-4 {the kit nokit stops in one line and writes nothing} -body {
    bad_run nokit {dict set d kit nokit}
} -result {{coordsize: unknown kit 'nokit' (this package knows sky130)} 0}

test layout-grid-1 {a finger width off the 0.01 um grid stops in one line, from the sizing check, and writes nothing} -body {
    bad_run offgrid {dict set d enable invn W 0.425}
} -result {{coordsize: enable invn W/nf = 0.425 um is off the 0.01 um grid} 0}
test layout-grid-2 {the layout's own guard takes a size on the grid and refuses one off it} -body {
    list [cs::layout::dim W 1.0] [cs::layout::dim W [expr {0.84 / 2}]] [catch {cs::layout::dim W 1.005} m] $m
} -result {1.00 0.42 1 {coordsize: W = 1.005 um is off the 0.01 um layout grid}}

# (auto_execok keeps what it found, so its memory of magic is dropped around the change)
test layout-5 {a missing magic stops in one line} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $work nobin]
    unset -nocomplain ::auto_execs(magic)
} -body {
    catch {cs::layout::run [file join $cases comparator.size] [file join $work nomagic]} m
    list $m [file exists [file join $work nomagic]]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(magic)
} -result {{coordsize: magic is not on PATH} 0}

test layout-6 {a magic that exits non-zero stops the run in one line} -setup {
    set path $::env(PATH)
    set fake [file join $work fakebin]
    file mkdir $fake
    cs::write_atomic [file join $fake magic] "#!/bin/sh\necho 'LAYOUT-ERROR coordsize: broken on purpose'\nexit 3\n"
    file attributes [file join $fake magic] -permissions 0755
    set ::env(PATH) $fake:$path
    unset -nocomplain ::auto_execs(magic)
} -body {
    catch {cs::layout::run [file join $cases comparator.size] [file join $work fakemagic]} m
    list [string map [list [file join $work fakemagic] OUT] $m] [glob -nocomplain -directory [file join $work fakemagic] *.mag]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(magic)
} -result {{coordsize: magic stopped (exit 3): broken on purpose; see OUT/magic.log} {}}

test layout-6a {Magic itself stopping with no LAYOUT-ERROR line (a planted script in place of the layout's, its error on stderr): the message gives the log's last line and names the log, which holds Magic's stdout and stderr; an exit 0 with no cells drawn says the same} -setup {
    set path $::env(PATH)
    set real [auto_execok magic]
    set fake [file join $work fakebin2]
    file mkdir $fake
    # the real Magic, on the planted script in place of write_cells.tcl (its last argument)
    set planted [file join $work planted.tcl]
    cs::write_atomic $planted "puts \"planted: drawing\"\nputs stderr \"Error: planted: Magic stops here\"\nexit \$::env(PLANTED_STATUS)\n"
    cs::write_atomic [file join $fake magic] "#!/bin/sh\nexec $real -dnull -noconsole -rcfile \"\$4\" $planted < /dev/null\n"
    file attributes [file join $fake magic] -permissions 0755
    set ::env(PATH) $fake:$path
    unset -nocomplain ::auto_execs(magic)
} -body {
    set r {}
    foreach status {1 0} {
        set ::env(PLANTED_STATUS) $status
        set out [file join $work plantedmagic$status]
        catch {cs::layout::run [file join $cases comparator.size] $out} m
        set log [cs::read_text [file join $out magic.log] log]
        lappend r [string map [list $out OUT] $m] [regexp -line {^Magic \d} $log] \
            [regexp -line {^planted: drawing$} $log]
    }
    set r
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::env(PLANTED_STATUS)
    unset -nocomplain ::auto_execs(magic)
} -result {{coordsize: magic stopped (exit 1): no LAYOUT-ERROR line, its last line: Error: planted: Magic stops here; see OUT/magic.log} 1 1 {coordsize: magic ended without drawing the cells, its last line: Error: planted: Magic stops here; see OUT/magic.log} 1 1}

# the layout of comparator.size, drawn once for the tests that read it
proc layout_out {} {
    set out [file join $::work comparator]
    if {![info exists ::layout_paths]} {
        file delete -force $out
        set ::layout_paths [cs::layout::run [file join $::cases comparator.size] $out]
    }
    return $::layout_paths
}

test layout-7 {the layout of comparator.size writes all five cells} -body {
    set found {}
    foreach p [layout_out] {
        if {[file size $p] > 0} {lappend found [file rootname [file tail $p]]}
    }
    set found
} -result {cmp_stage1 cmp_stage2 cmp_stage3 cmp_stage4 comparator}

# labels PATH -- the port labels of a .mag: name -> {x y} in du
proc labels {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set out [dict create]
    foreach {- x y name} [regexp -all -inline -line {^rlabel metal3 (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)$} $text] {
        dict set out $name [list $x $y]
    }
    return $out
}
test layout-8 {each stage's outputs leave at its right edge in the rows the next stage's inputs enter at its left edge} -body {
    set dir [file dirname [lindex [layout_out] 0]]
    set bad {}
    foreach k {1 2 3} {
        set a [labels [file join $dir cmp_stage$k.mag]]
        set b [labels [file join $dir cmp_stage[expr {$k + 1}].mag]]
        foreach {out in} {OUTP INP OUTN INN} {
            if {[lindex [dict get $a $out] 1] != [lindex [dict get $b $in] 1]
                || [lindex [dict get $b $in] 0] != 45} {
                lappend bad "stage$k $out [dict get $a $out] / stage[expr {$k + 1}] $in [dict get $b $in]"
            }
        }
    }
    set bad
} -result {}

# ---- the kit's check of each device's generator parameters ----

# in_magic LINES -- run the script LINES (after package require coordsize)
# in Magic in batch; each "RESULT name value" line it prints, as a dict.
proc in_magic {name lines} {
    set script [file join $::work $name.tcl]
    cs::write_atomic $script [join [list \
        [list lappend auto_path [file join [cs::root] lib]] \
        {package require coordsize} \
        {*}$lines \
        {quit -noprompt} ""] \n]
    set out [exec magic -dnull -noconsole -rcfile [cs::kit::path magicrc] $script < /dev/null 2>@1]
    set res [dict create]
    foreach {- k v} [regexp -all -inline -line {^RESULT (\S+) (.*)$} $out] {dict set res $k $v}
    return $res
}

test layout-kit-1 {a parameter the kit's check clamps is refused naming the device; ordinary devices pass} -body {
    set r [in_magic kitcheck {
        {set mos {w 0.42 l 0.15 nf 1 m 1 guard 1 viagb 100 topc 0 viasrc 30 viadrn 30}}
        {catch {cs::layout::kit_check {cmp_stage1 MT (stage1 tail)} sky130_fd_pr__nfet_01v8 [dict replace $mos w 0.30]} m}
        {puts "RESULT narrow $m"}
        {catch {cs::layout::kit_check {comparator MENN (enable invn)} sky130_fd_pr__nfet_01v8 [dict replace $mos viasrc 130]} m}
        {puts "RESULT viasrc $m"}
        {catch {cs::layout::kit_check {cmp_stage2 RLP (stage2 load)} sky130_fd_pr__res_xhigh_po_0p35 {l 0.30 m 1 nx 1 guard 1 viagb 100}} m}
        {puts "RESULT short $m"}
        {puts "RESULT mos [catch {cs::layout::kit_check {comparator MENN (enable invn)} sky130_fd_pr__nfet_01v8 $mos} m] $m"}
        {puts "RESULT res [catch {cs::layout::kit_check {cmp_stage1 RLP (stage1 load)} sky130_fd_pr__res_xhigh_po_0p35 {l 2.80 m 1 nx 1 guard 1 viagb 100}} m] $m"}
    }]
    lmap k {narrow viasrc short mos res} {
        if {[dict exists $r $k]} {dict get $r $k} else {list $k gave no result}
    }
} -result {{coordsize: cmp_stage1 MT (stage1 tail): the kit's check sky130_fd_pr__nfet_01v8_check changes w 0.30 -> 0.42} {coordsize: comparator MENN (enable invn): the kit's check sky130_fd_pr__nfet_01v8_check changes viasrc 130 -> 100} {coordsize: cmp_stage2 RLP (stage2 load): the kit's check sky130_fd_pr__res_xhigh_po_0p35_check changes l 0.30 -> 0.50} {0 w 0.42 l 0.15 nf 1 m 1 guard 1 viagb 100 topc 0 viasrc 30 viadrn 30} {0 l 2.80 m 1 nx 1 guard 1 viagb 100}}

test layout-kit-2 {every device of comparator.size and of the widest sizes we allow passes the kit's check} -body {
    set r [in_magic kitchecks [list \
        [list set sz [cs::sizing::read [file join $cases comparator.size]]] \
        {puts "RESULT case [expr {[catch {cs::layout::kit_checks $sz} m] ? $m : {passed}}]"} \
        {dict set sz stage1 pair {dev nfet_01v8_lvt W 896 L 20 nf 32 m 16}} \
        {dict set sz stage1 load {dev res_xhigh_po_0p35 sq 80 m 16}} \
        {dict set sz stage2 load {dev res_xhigh_po_0p69 sq 40 m 16}} \
        {puts "RESULT widest [expr {[catch {cs::layout::kit_checks [cs::sizing::validate $sz]} m] ? $m : {passed}}]"}]]
    lmap k {case widest} {if {[dict exists $r $k]} {dict get $r $k} else {list $k gave no result}}
} -result {passed passed}

test layout-kit-3 {the comparison: numbers as numbers, a changed word, a dropped key; keys the check adds are not compared} -body {
    list [cs::layout::changed {w 0.42 l 0.15} {w 0.420 l 0.150 val 17.075k}] \
        [cs::layout::changed {w 0.42 class mosfet} {w 0.42 class resistor}] \
        [cs::layout::changed {w 0.42 topc 0} {w 0.42}]
} -result {{} {{class mosfet -> resistor}} {{topc 0 -> (dropped)}}}

# ---- the floorplan's plan (plain Tcl) ----

set sz [cs::sizing::read [file join $cases comparator.size]]
test layout-plan-1 {the signal enters each stage in the bands the stage before leaves it} -body {
    set p [cs::layout::plan $sz]
    lmap c {cmp_stage1 cmp_stage2 cmp_stage3 cmp_stage4 comparator} {
        list $c [dict get $p $c inputs] [dict get $p $c outputs]
    }
} -result {{cmp_stage1 {INP 0 INN 1} {OUTP 1 OUTN 0}} {cmp_stage2 {INP 1 INN 0} {OUTP 0 OUTN 1}} {cmp_stage3 {INP 0 INN 1} {OUTP 1 OUTN 0}} {cmp_stage4 {INP 1 INN 0} {OUTP 0 OUTN 1}} {comparator {INP 0 INN 1} {OUT 1}}}

test layout-plan-2 {a stage's pair drives, its loads follow in the band of their net, each load's switch beside its load, the tail switch and the slow tail beside the pair, the frzl NOR first} -body {
    set p [dict get [cs::layout::plan $sz] cmp_stage1 insts]
    lmap i {MZP1 MZN2 MT MEN MPA MPB RLN RLP MLSN MLSP} {list $i [dict get $p $i rank] [dict get $p $i band]}
} -result {{MZP1 -1 0} {MZN2 -1 0} {MT 0 0} {MEN 0 0} {MPA 0 0} {MPB 0 1} {RLN 1 0} {RLP 1 1} {MLSN 1 0} {MLSP 1 1}}

test layout-plan-3 {the comparator places its stages in signal order, enable and freeze first} -body {
    set p [dict get [cs::layout::plan $sz] comparator insts]
    lmap i {MENP MENN XS1 XS2 XS3 XS4 MCS MSINK MI1P MNP2} {dict get $p $i rank}
} -result {-1 -1 0 2 4 6 8 9 10 12}

test layout-plan-4 {a pinmap that names no port stops in one line} -body {
    set d $sz
    dict set d pinmap {inp INX inn INN}
    catch {cs::layout::plan $d} m
    set m
} -result {coordsize: pinmap inp names 'INX', which is not a port of comparator}

test layout-quiet-1 {the quiet nets of comparator.size: the tails' gates behind the filter in the top, VBT in each stage; no port of the top, no supply, no net a drain or source reaches} -body {
    set p [cs::layout::plan $sz]
    lmap c {cmp_stage1 cmp_stage4 comparator} {list $c [dict get $p $c quiet]}
} -result {{cmp_stage1 VBT} {cmp_stage4 VBT} {comparator vbnf}}

# qcell NAME PORTS INSTS -- a topology cell for cs::layout::quiet_nets; INSTS
# is a list of {name kind ref conns}
proc qcell {name ports insts} {
    dict create name $name ports $ports \
        instances [lmap i $insts {lassign $i n k r c; dict create name $n kind $k ref $r conns $c}]
}
test layout-quiet-2 {a net that a drain reaches inside a cell placed here is not quiet; a gate-only net is; a port on a quiet net in one parent and a loud one in another is not quiet, nor what it reaches below} -body {
    set leaf [qcell leaf {A G VSS} {{M1 device nfet {D A G G S VSS B VSS}}}]
    set mid [qcell mid {X Y VSS} {{XL1 cell leaf {A x G X VSS VSS}} {XL2 cell leaf {A Y G g2 VSS VSS}}
        {M2 device nfet {D VSS G x S VSS B VSS}} {M3 device nfet {D VSS G g2 S VSS B VSS}}}]
    set top [qcell top {P Q VSS} {{XM1 cell mid {X b Y P VSS VSS}} {XM2 cell mid {X c Y Q VSS VSS}}
        {M4 device nfet {D c G Q S VSS B VSS}} {M5 device nfet {D VSS G b S VSS B VSS}}}]
    set q [cs::layout::quiet_nets [list $leaf $mid $top] {VSS}]
    lmap c {leaf mid top} {list $c [dict get $q $c]}
} -result {{leaf {}} {mid g2} {top b}}
test layout-quiet-2a {the same cells with the two instances of mid in the other order} -body {
    set top2 [qcell top {P Q VSS} {{XM2 cell mid {X c Y Q VSS VSS}} {XM1 cell mid {X b Y P VSS VSS}}
        {M4 device nfet {D c G Q S VSS B VSS}} {M5 device nfet {D VSS G b S VSS B VSS}}}]
    set q [cs::layout::quiet_nets [list $leaf $mid $top2] {VSS}]
    lmap c {leaf mid top} {list $c [dict get $q $c]}
} -result {{leaf {}} {mid g2} {top b}}
test layout-quiet-2b {with X on a gate-only net in both parents, X is quiet in mid and G in leaf} -body {
    set top3 [qcell top {P Q VSS} {{XM1 cell mid {X b Y P VSS VSS}} {XM2 cell mid {X b2 Y Q VSS VSS}}
        {M4 device nfet {D c G Q S VSS B VSS}} {M5 device nfet {D VSS G b S VSS B VSS}}
        {M6 device nfet {D VSS G b2 S VSS B VSS}}}]
    set q [cs::layout::quiet_nets [list $leaf $mid $top3] {VSS}]
    lmap c {leaf mid top} {list $c [dict get $q $c]}
} -result {{leaf G} {mid {X g2}} {top {b b2}}}
test layout-quiet-3 {a cell placed before it is planned (the list not leaves first) stops in one line} -body {
    catch {cs::layout::quiet_nets [list $mid $leaf $top] {VSS}} m
    set m
} -result {coordsize: mid: cell leaf is placed before it is planned}
test layout-quiet-4 {a cell that nothing places has no quiet port} -body {
    dict get [cs::layout::quiet_nets [list $leaf] {VSS}] leaf
} -result {}

test layout-spaced-1 {a quiet net's margin column gets an empty column beside it unless the neighbour is a supply, in either order} -body {
    list [cs::layout::spaced {VDD VSS VBT RUN ENB} VBT {VDD VSS}] \
        [cs::layout::spaced {RUN VBT ENB} VBT {VDD VSS}] \
        [cs::layout::spaced {ENB VBT RUN} VBT {VDD VSS}] \
        [cs::layout::spaced {VBT VSS} VBT {VDD VSS}] \
        [cs::layout::spaced {VBT} VBT {VDD VSS}] \
        [cs::layout::spaced {a b} VBT {VDD VSS}]
} -result {{VDD VSS VBT {} RUN ENB} {RUN {} VBT {} ENB} {ENB {} VBT {} RUN} {VBT VSS} VBT {a b}}

test layout-order-1 {within a rank an item with the n-well state of the last one goes first} -body {
    set items {}
    foreach {n r w} {A 0 1 B 1 0 C 1 1 D 1 0} {
        lappend items [dict create name $n rank $r well $w band 0 kind device]
    }
    lmap it [cs::layout::order $items] {dict get $it name}
} -result {A C B D}

test layout-row-1 {a track 0.4 um from another in its row fits, 0.395 um does not} -body {
    list [cs::layout::row_free {{0 100}} {} 240 180 400 n] [cs::layout::row_free {{0 100}} {} 240 179 400 n]
} -result {1 0}

test layout-row-2 {a placed cell's track is an obstacle unless it is the same net} -body {
    set obst {{240 0 100 s1p}}
    list [cs::layout::row_free {} $obst 240 50 400 s1n] [cs::layout::row_free {} $obst 240 50 400 s1p] \
        [cs::layout::row_free {} $obst 370 50 400 s1n]
} -result {0 1 1}

test layout-row-3 {a track in the next row beside a span is found, one two rows away or apart along x is not} -body {
    set t {{240 0 500}}
    list [cs::layout::beside $t 370 100 200] [cs::layout::beside $t 500 100 200] [cs::layout::beside $t 370 500 900]
} -result {1 0 0}
test layout-row-4 {within two rows: a track two rows away is found, three rows away or in the same row is not} -body {
    set t {{240 0 500}}
    list [cs::layout::beside $t 500 100 200 2] [cs::layout::beside $t 630 100 200 2] [cs::layout::beside $t 240 100 200 2] \
        [cs::layout::beside $t -20 100 200 2]
} -result {1 0 0 1}

# ---- the bias: no pinmap, NMOS and PMOS bands ----

set bias_sz [cs::sizing::read [file join $cases bias.size]]

# bias_file NAME EDIT -- bias.size changed by EDIT (a script on the dict d),
# written under the work folder; returns its path.
proc bias_file {name edit} {
    set d [cs::sizing::read [file join $::cases bias.size]]
    eval $edit
    set text {}
    dict for {k v} $d {append text [list $k $v] \n}
    set path [file join $::work $name.size]
    cs::write_atomic $path $text
    return $path
}

# ports PATH -- the labels of a .mag that are ports: {name index} in index order
proc ports {path} {
    set text [cs::read_text $path layout]
    set out {}
    foreach {- name k} [regexp -all -inline -line {^rlabel metal3 -?\d+ -?\d+ -?\d+ -?\d+ \S+ (\S+)\nport (\d+) } $text] {
        lappend out [list $name $k]
    }
    return [lsort -integer -index 1 $out]
}

# uses PATH -- {child instance timestamp} of every use line of a .mag
proc uses {path} {
    set text [cs::read_text $path layout]
    regexp -all -inline -line {^use (\S+)\s+(\S+)\ntimestamp (\d+)$} $text
}

# covered RS AXIS LO HI -- 1 if the rects RS together cover [LO, HI] along
# AXIS (x or y)
proc covered {rs axis lo hi} {
    set iv [lsort -integer -index 0 [lmap r $rs {
        expr {$axis eq "x" ? [list [lindex $r 0] [lindex $r 2]] : [list [lindex $r 1] [lindex $r 3]]}}]]
    set at $lo
    foreach i $iv {
        lassign $i a b
        if {$a > $at} break
        if {$b > $at} {set at $b}
    }
    expr {$at >= $hi}
}

# ring PATH -- the tap layer that rings the device in the generator cell
# PATH on all four sides over the device's whole extent (psubdiff or
# nsubdiff), or "none"
proc ring {path} {
    set mag [cs::layout::mag_read $path]
    set dev [cs::layout::rects $mag {ndiff ndiffc pdiff pdiffc xpolyres xpolycontact}]
    if {$dev eq ""} {return none}
    lassign [cs::layout::bbox_union {} [lindex $dev 0]] x1 y1 x2 y2
    foreach r $dev {lassign [cs::layout::bbox_union [list $x1 $y1 $x2 $y2] $r] x1 y1 x2 y2}
    foreach tap {psubdiff nsubdiff} {
        set rs [cs::layout::rects $mag [list $tap ${tap}cont]]
        set l [lmap r $rs {expr {[lindex $r 2] <= $x1 ? $r : [continue]}}]
        set r_ [lmap r $rs {expr {[lindex $r 0] >= $x2 ? $r : [continue]}}]
        set b [lmap r $rs {expr {[lindex $r 3] <= $y1 ? $r : [continue]}}]
        set t [lmap r $rs {expr {[lindex $r 1] >= $y2 ? $r : [continue]}}]
        if {[covered $l y $y1 $y2] && [covered $r_ y $y1 $y2] && [covered $b x $x1 $x2] && [covered $t x $x1 $x2]} {
            return $tap
        }
    }
    return none
}

proc bias_out {} {
    set out [file join $::work bias]
    if {![info exists ::bias_paths]} {
        file delete -force $out
        set ::bias_paths [cs::layout::run [file join $::cases bias.size] $out]
    }
    return $::bias_paths
}

test layout-bias-1 {the layout of bias.size writes bias.mag with the five ports labelled as pins in the topology's order} -body {
    set p [bias_out]
    list [lmap x $p {file tail $x}] [ports [lindex $p 0]]
} -result {bias.mag {{VDD 1} {VSS 2} {VBP 3} {VBN 4} {VRB 5}}}

test layout-bias-2 {every device of bias.mag is a generator cell ringed by its tap: p+ for the NMOS and the resistor, n+ for the PMOS} -body {
    set dir [file dirname [lindex [bias_out] 0]]
    lmap {- child inst -} [uses [lindex [bias_out] 0]] {list $inst [ring [file join $dir $child.mag]]}
} -result {{M1 psubdiff} {M2 psubdiff} {M3 nsubdiff} {M4 nsubdiff} {MSN psubdiff} {MSP nsubdiff} {MSU psubdiff} {RB psubdiff}}

test layout-bias-3 {the bias's plan: NMOS in band 0, the resistor after them, PMOS in band 1; no inputs, outputs or signal nets} -body {
    set p [dict get [cs::layout::plan $bias_sz] bias]
    list [lmap i {M1 M2 RB M3 M4 MSU MSP MSN} {list $i [dict get $p insts $i rank] [dict get $p insts $i band]}] \
        [dict get $p inputs] [dict get $p outputs] [dict get $p signal]
} -result {{{M1 0 0} {M2 0 0} {RB 1 0} {M3 0 1} {M4 0 1} {MSU 0 0} {MSP 0 1} {MSN 0 0}} {} {} {}}

test layout-bias-4 {a bias without its start-up: bias.mag with the five core devices and the five pins} -body {
    set out [file join $work bias_nostartup]
    file delete -force $out
    set p [lindex [cs::layout::run [bias_file nostartup {dict unset d startup}] $out] 0]
    list [lsort [lmap {- child inst -} [uses $p] {set inst}]] [lmap x [ports $p] {lindex $x 0}]
} -result {{M1 M2 M3 M4 RB} {VDD VSS VBP VBN VRB}}

test layout-run-1 {one Magic run draws the comparator and a bias that shares a device cell with it: every use line's timestamp is its child's, and the comparator's cells are those of a run alone} -body {
    set out [file join $work both]
    file delete -force $out
    # MSU as the comparator's nfet_01v8 W 1 L 0.15
    set shared [bias_file shared {dict set d startup msu {dev nfet_01v8 W 1 L 0.15 nf 1 m 1}}]
    set paths [cs::layout::run_files [list [file join $cases comparator.size] $shared] $out]
    set bad {}
    foreach p $paths {
        foreach {- child inst stamp} [uses $p] {
            set f [file join $out $child.mag]
            if {![regexp -line {^timestamp (\d+)$} [cs::read_text $f layout] -> t] || $t != $stamp} {
                lappend bad "[file tail $p] $inst"
            }
        }
    }
    set alone [file dirname [lindex [layout_out] 0]]
    set differ {}
    foreach f [glob -tails -directory $alone *.mag] {
        set a [regsub -all -line {^timestamp \d+$} [cs::read_text [file join $alone $f] layout] {}]
        set b [regsub -all -line {^timestamp \d+$} [cs::read_text [file join $out $f] layout] {}]
        if {$a ne $b} {lappend differ $f}
    }
    list [lmap p $paths {file tail $p}] [file exists [file join $out sky130_fd_pr__nfet_01v8_w1p00_l0p15_nf1.mag]] $bad $differ
} -result {{cmp_stage1.mag cmp_stage2.mag cmp_stage3.mag cmp_stage4.mag comparator.mag bias.mag} 1 {} {}}

test layout-run-2 {two sizing files with a cell of one name stop in one line and write nothing} -body {
    set out [file join $work twice]
    file delete -force $out
    set f [file join $cases bias.size]
    list [catch {cs::layout::run_files [list $f $f] $out} m] $m [file exists $out]
} -result [list 1 "coordsize: cell 'bias' is in two of the sizing files [file join $cases bias.size] [file join $cases bias.size]" 0]

cleanupTests
