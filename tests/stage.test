# stage.test -- designs/stage.tcl, the main job: its options and usage,
# what it prints, and that a bad sizing leaves the last good build as it was.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set tdir [file join $root build tests stage]
file delete -force $tdir
file mkdir $tdir

# stage ARGS -- run the main job; returns {exit-status output}.
proc stage {args} {
    set c [catch {exec tclsh [file join $::root designs stage.tcl] {*}$args 2>@1} m o]
    list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] [regsub {\nchild process exited abnormally$} $m {}]
}
# tree DIR -- {name size mtime} of every file under DIR's view folders
# (the gm/ID tables under char/DEVICE/).
proc tree {dir} {
    set out {}
    foreach f {xschem netlist mag char} {
        set pat [expr {$f eq "char" ? "*/*.tsv" : "*"}]
        foreach p [lsort [glob -nocomplain -directory [file join $dir $f] $pat]] {
            lappend out [list [string range $p [string length $dir/] end] [file size $p] [file mtime $p]]
        }
    }
    return $out
}
# sizing_with NAME EDIT -- comparator.size changed by EDIT (a script on the
# dict d), written under build/tests/stage; returns its path.
proc sizing_with {name edit} {
    set d [cs::sizing::read [file join $::cases comparator.size]]
    eval $edit
    set text {}
    dict for {k v} $d {append text [list $k $v] \n}
    set path [file join $::tdir $name.size]
    cs::write_atomic $path $text
    return $path
}

test stage-1 {-help prints the usage and exits 0; a bad option stops in one line with exit 2} -body {
    lassign [stage -help] rc m
    lassign [stage -bogus 1] rc2 m2
    lassign [stage -sizing] rc3 m3
    lassign [stage -j 0] rc4 m4
    list $rc [string match {stage.tcl -- *} $m] [llength [lsearch -all [split $m \n] {*tclsh designs/stage.tcl ?-sizing*}]] \
        $rc2 $m2 $rc3 $m3 $rc4 $m4
} -result {0 1 1 2 {coordsize: stage: unknown option '-bogus'} 2 {coordsize: stage: option '-sizing' has no value} 2 {coordsize: stage: -j must be a positive integer: '0'}}

test stage-2 {a build prints each folder's files (the comparator's five cells and the bias in xschem, netlist and mag; the gm/ID tables of five MOS devices at five corners and three widths; both sizings and their json) and cs::size comparator's report, and a closing line; no staging folder stays} -body {
    lassign [stage -build [file join $tdir good] -j [testutil::jobs]] rc m
    set lines [split $m \n]
    list $rc [llength [lsearch -all $lines {stage: */xschem: 12 files: bias.sch bias.sym cmp_stage1.sch *}]] \
        [llength [lsearch -all $lines {stage: */netlist: 6 files: bias.spice cmp_stage1.spice *}]] \
        [llength [lsearch -all $lines {stage: */mag: * files: bias.mag *comparator.mag*}]] \
        [llength [lsearch -all $lines {stage: */char: 75 files: nfet_01v8/ff_w0p42.tsv * pfet_01v8_lvt/tt_w10.tsv}]] \
        [llength [lsearch -all $lines {stage: */size: 4 files: bias.size comparator.json comparator.size constgm.json}]] \
        [llength [lsearch -all $lines {comparator: predicted delay * ns after extraction *}]] \
        [string match {stage: built from */size/comparator.size (cs::size comparator) and */size/bias.size (cs::size constgm): 12 in xschem, 6 in netlist, * in mag, 75 in char, 4 in size (*)} [lindex $lines end]] \
        [file exists [file join $tdir good .stage]] [file exists [file join $tdir good char .run]]
} -result {0 1 1 1 1 1 1 1 0 0}

test stage-3 {each netlist names its schematic where it lies, not the staging folder} -body {
    set text [cs::read_text [file join $tdir good netlist cmp_stage1.spice] netlist]
    list [regexp -line {^\*\* sch_path: (.*)$} $text -> p] [expr {$p eq [file join $tdir good xschem cmp_stage1.sch]}]
} -result {1 1}

test stage-4 {an off-grid width over a good build: exit 1, and every view of the good build stays as it was} -body {
    set before [tree [file join $tdir good]]
    after 1100
    lassign [stage -sizing [sizing_with offgrid {dict set d enable invn W 0.425}] -build [file join $tdir good]] rc m
    list $rc [lindex [split $m \n] end] [expr {[tree [file join $tdir good]] eq $before}] \
        [file exists [file join $tdir good .stage]]
} -result [list 1 "stage: FAIL: enable invn W/nf = 0.425 um is off the 0.01 um grid; nothing moved into $tdir/good/ (its views are those of the last good build)" 1 0]

test stage-5 {the gm/ID tables' calls: every MOS of the sizing but its decap (L 15 is not among the L) and the size commands' five devices, each at the L it can take of cs::char's list and the sizing's own; for a generated sizing (none yet) the five at cs::char's list} -setup {
    source [file join $root designs stage.tcl]
} -body {
    set d [cs::sizing::read [file join $cases comparator.size]]
    set a [stage::char_groups $d]
    dict set d stage4 clamp {dev pfet_01v8_lvt W 1 L 0.35 nf 1 m 1}
    dict set d output sink {dev nfet_01v8 W 0.5 L 0.6 nf 1 m 1}
    list $a [stage::char_groups $d] [stage::char_groups ""]
} -result [list [list {{0.15 0.3 0.5 1} {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}} {{0.35 0.5 1} pfet_01v8_lvt}] \
               [list {{0.15 0.3 0.35 0.5 0.6 1} {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}} {{0.35 0.5 0.6 1} pfet_01v8_lvt}] \
               [list {{0.15 0.3 0.5 1} {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}} {{0.35 0.5 1} pfet_01v8_lvt}]]

test stage-6 {-char no rebuilds the cells' views and leaves the tables of the last build as they were; -char takes yes or no} -body {
    set before [lsearch -all -inline -glob [tree [file join $tdir good]] {char/*}]
    set sch [file mtime [file join $tdir good xschem comparator.sch]]
    after 1100
    lassign [stage -build [file join $tdir good] -char no] rc m
    set after [tree [file join $tdir good]]
    lassign [stage -char maybe] rc2 m2
    list $rc [string match {stage: built from *: 12 in xschem, 6 in netlist, * in mag, 4 in size; */char left as it was (-char no) (*)} [lindex [split $m \n] end]] \
        [expr {[lsearch -all -inline -glob $after {char/*}] eq $before}] [llength $before] \
        [expr {[file mtime [file join $tdir good xschem comparator.sch]] > $sch}] \
        $rc2 $m2
} -result {0 1 1 75 1 2 {coordsize: stage: -char is yes or no, not 'maybe'}}

# write_dict PATH D -- the dict D as a sizing file PATH; returns PATH.
proc write_dict {path d} {
    set text {}
    dict for {k v} $d {append text [list $k $v] \n}
    cs::write_atomic $path $text
    return $path
}

test stage-7 {-bias FILE with -constgm (the good build's bias without its start-up, and that build's constgm.json): cs::size constgm does not run, cs::size comparator sizes against that bias (its tails: fingers of its M1) and its predictions; BUILD/size holds copies of both files and the comparator's two} -body {
    set d [cs::sizing::read [file join $tdir good size bias.size]]
    dict unset d startup
    set nostartup [write_dict [file join $tdir nostartup.size] $d]
    set json [file join $tdir good_constgm.json]
    file copy -force [file join $tdir good size constgm.json] $json
    lassign [stage -bias $nostartup -constgm $json -build [file join $tdir good] -char no] rc m
    set bias [cs::read_text [file join $tdir good netlist bias.spice] netlist]
    set tail [dict get [cs::sizing::read [file join $tdir good size comparator.size]] stage1 tail]
    list $rc [llength [regexp -all -inline -line {^X\S+ } $bias]] \
        [expr {[dict get $tail W] / [dict get $tail nf] == [dict get $d core m1 W] / [dict get $d core m1 nf] && [dict get $tail L] == [dict get $d core m1 L]}] \
        [llength [lsearch -all [split $m \n] {stage: bias sized*}]] [llength [lsearch -all [split $m \n] {stage: comparator sized*}]] \
        [lsort [glob -tails -directory [file join $tdir good size] *]] \
        [expr {[cs::read_text [file join $tdir good size bias.size] b] eq [cs::read_text $nostartup b]}] \
        [expr {[cs::read_text [file join $tdir good size constgm.json] j] eq [cs::read_text $json j]}] \
        [string match "stage: built from */size/comparator.size (cs::size comparator) and */size/bias.size (a copy of $nostartup): 12 in xschem, 6 in netlist, * in mag, 4 in size; bias predictions */size/constgm.json (a copy of $json);*" [lindex [split $m \n] end]]
} -result {0 5 1 0 1 {bias.size comparator.json comparator.size constgm.json} 1 1 1}

test stage-8 {a -bias that is not a bias sizing stops in one line and leaves the last good build as it was} -body {
    set before [tree [file join $tdir good]]
    lassign [stage -sizing tests/cases/comparator.size -bias tests/cases/comparator.size -build [file join $tdir good] -char no] rc m
    list $rc [lindex [split $m \n] end] [expr {[tree [file join $tdir good]] eq $before}]
} -result [list 1 "stage: FAIL: stage: -bias tests/cases/comparator.size is a sizing of 'comparator', not of the bias; nothing moved into $tdir/good/ (its views are those of the last good build)" 1]

test stage-9 {-constgm with -bias generated, and -sizing generated with a -bias file but no -constgm, stop in one line (exit 2) before anything runs} -body {
    lassign [stage -constgm tests/cases/constgm.json -build [file join $tdir none]] rc m
    lassign [stage -bias tests/cases/bias.size -build [file join $tdir none]] rc2 m2
    list $rc $m $rc2 $m2 [file exists [file join $tdir none]]
} -result {2 {coordsize: stage: -constgm tests/cases/constgm.json goes with a -bias file; with -bias generated the predictions are the constgm.json that cs::size constgm writes in the run} 2 {coordsize: stage: -sizing generated sizes the comparator against the drawn bias's predictions, and -bias tests/cases/bias.size comes with none: give -constgm (the constgm.json of that bias), -bias generated or a -sizing file} 0}

test stage-10 {a size step runs only when its sizing is drawn: constgm for a generated bias, comparator for a generated comparator} -setup {
    source [file join $root designs stage.tcl]
} -body {
    lmap {s b} {generated generated file generated generated file file file} {stage::size_steps $s $b}
} -result {{constgm comparator} constgm comparator {}}

test stage-11 {predictions hold for a bias of the same K, iref and core (numbers as numbers; the start-up is not compared); the first difference is named} -setup {
    source [file join $root designs stage.tcl]
    package require json
} -body {
    set js [dict get [json::json2dict [cs::read_text [file join $tdir good_constgm.json] j]] sizing]
    set bz [cs::sizing::read [file join $tdir nostartup.size]]
    set r [list [stage::same_bias $bz $js]]
    dict set bz core m1 W 10.500
    lappend r [stage::same_bias $bz $js]
    dict set bz core m1 W 4
    lappend r [stage::same_bias $bz $js]
    dict set bz core m1 W 10.50
    dict set bz iref_ua 10
    lappend r [stage::same_bias $bz $js]
    dict set bz iref_ua 20
    dict unset bz core rb
    lappend r [stage::same_bias $bz $js]
} -result {{} {} {core m1 W 4 against 10.5} {iref_ua 10 against 20} {core rb dev (none) against res_xhigh_po_0p69}}

test stage-12 {a -constgm that is missing, not JSON, without predictions, without the sizing of its bias, of another bias, or without a corner that the generated comparator needs stops in one line (exit 1) and leaves the last good build as it was} -setup {
    cs::write_atomic [file join $tdir garbled.json] "\{\"predictions\": \[\{\"corner\" \n"
    cs::write_atomic [file join $tdir nopred.json] "\{\"predictions\": \[\]\}\n"
    cs::write_atomic [file join $tdir nottm40.json] [string map {{"tt_m40"} {"tt_m41"}} [cs::read_text [file join $tdir good_constgm.json] j]]
} -body {
    set before [tree [file join $tdir good]]
    set r {}
    foreach {bias json} [list $tdir/nostartup.size $tdir/missing.json $tdir/nostartup.size $tdir/garbled.json \
                             $tdir/nostartup.size $tdir/nopred.json $tdir/nostartup.size tests/cases/constgm.json \
                             tests/cases/bias.size $tdir/good_constgm.json $tdir/nostartup.size $tdir/nottm40.json] {
        lassign [stage -bias $bias -constgm $json -build [file join $tdir good] -char no] rc m
        lappend r $rc [string map [list "$tdir/" ""] [lindex [split $m \n] end]]
    }
    lappend r [expr {[tree [file join $tdir good]] eq $before}]
} -result [list \
    1 "stage: FAIL: constgm.json 'missing.json' is missing; nothing moved into good/ (its views are those of the last good build)" \
    1 "stage: FAIL: stage: -constgm 'garbled.json' is not JSON; nothing moved into good/ (its views are those of the last good build)" \
    1 "stage: FAIL: stage: -constgm 'nopred.json' holds no bias predictions; nothing moved into good/ (its views are those of the last good build)" \
    1 "stage: FAIL: stage: -constgm tests/cases/constgm.json holds no bias sizing, so nothing ties its predictions to -bias nostartup.size; nothing moved into good/ (its views are those of the last good build)" \
    1 "stage: FAIL: stage: -constgm good_constgm.json predicts another bias than -bias tests/cases/bias.size (core m1 W 4 against 10.5); nothing moved into good/ (its views are those of the last good build)" \
    1 "stage: FAIL: stage: -constgm nottm40.json has no bias prediction at tt_m40, and cs::size comparator sizes at every corner of the specification; nothing moved into good/ (its views are those of the last good build)" \
    1]

# same_views BUILD -- 1 when BUILD/netlist holds, cell by cell, the
# netlists that xschem makes again from the sizings in BUILD/size (the
# schematics' and symbols' path lines aside): what is drawn is what BUILD/size holds.
proc same_views {build} {
    set again [file join $build .again]
    file delete -force $again
    foreach f {comparator.size bias.size} {
        set sz [cs::sizing::read [file join $build size $f]]
        cs::xschem::write_cells $sz [file join $again xschem]
        foreach cell [cs::topology::cells $sz] {
            set name [dict get $cell name]
            set a [cs::read_text [cs::xschem::netlist $name [file join $again xschem] [file join $again netlist]] netlist]
            set b [cs::read_text [file join $build netlist $name.spice] netlist]
            if {[regsub -all -line {^\*\* s(ch|ym)_path: .*$} $a {}] ne [regsub -all -line {^\*\* s(ch|ym)_path: .*$} $b {}]} {
                file delete -force $again
                return 0
            }
        }
    }
    file delete -force $again
    return 1
}

test stage-13 {-sizing and -bias from files (the hand sizings) with -char no into a build that holds an earlier run's size folder: no size step runs and no table is read; BUILD/size holds copies of the two files and nothing else; the netlists are those of the copies} -setup {
    set b [file join $tdir files]
    file delete -force $b
    foreach f {comparator.json constgm.json comparator.size bias.size} {cs::write_atomic [file join $b size $f] "earlier run\n"}
} -body {
    lassign [stage -sizing tests/cases/comparator.size -bias tests/cases/bias.size -build $b -char no] rc m
    list $rc [llength [lsearch -all [split $m \n] {*cs::size*}]] [llength [lsearch -all [split $m \n] {*gm/ID tables*}]] \
        [lsort [glob -tails -directory [file join $b size] *]] \
        [expr {[cs::read_text [file join $b size comparator.size] s] eq [cs::read_text [file join $cases comparator.size] s]}] \
        [expr {[cs::read_text [file join $b size bias.size] s] eq [cs::read_text [file join $cases bias.size] s]}] \
        [file exists [file join $b char]] [same_views $b] \
        [string match "stage: built from */size/comparator.size (a copy of tests/cases/comparator.size) and */size/bias.size (a copy of tests/cases/bias.size): 12 in xschem, 6 in netlist, * in mag, 2 in size; no bias predictions (no -constgm); */char left as it was (-char no) (*)" [lindex [split $m \n] end]]
} -result {0 0 0 {bias.size comparator.size} 1 1 0 1 1}

test stage-14 {a Magic failure (the real Magic on a planted script, its error on stderr) over a good build: exit 1, the views stay, the failed run's folder is kept as BUILD/failed, the message names its magic.log, which exists, and prints its last lines with the tool's stderr; the next good run removes BUILD/failed} -setup {
    set b [file join $tdir files]
    set path $::env(PATH)
    set fake [file join $tdir fakebin]
    file mkdir $fake
    set planted [file join $tdir planted.tcl]
    cs::write_atomic $planted "puts \"planted: drawing\"\nputs stderr \"Error: planted: Magic stops here\"\nexit 1\n"
    cs::write_atomic [file join $fake magic] "#!/bin/sh\nexec [auto_execok magic] -dnull -noconsole -rcfile \"\$4\" $planted < /dev/null\n"
    file attributes [file join $fake magic] -permissions 0755
} -body {
    set before [tree $b]
    set ::env(PATH) $fake:$path
    lassign [stage -sizing tests/cases/comparator.size -bias tests/cases/bias.size -build $b -char no] rc m
    set ::env(PATH) $path
    set lines [split $m \n]
    set fail [lsearch -inline $lines {stage: FAIL: *}]
    set named [lindex [regexp -inline {see (\S+);} $fail] 1]
    set at [lsearch $lines {  last lines of *}]
    set r [list $rc $fail [expr {$named eq "$b/failed/mag/magic.log"}] [file isfile $named] \
               [lindex $lines $at] [lindex $lines end] [expr {[lsearch $lines {  | planted: drawing}] > $at}] \
               [file exists [file join $b .stage]] [file isdirectory [file join $b failed xschem]] [expr {[tree $b] eq $before}]]
    lassign [stage -sizing tests/cases/comparator.size -bias tests/cases/bias.size -build $b -char no] rc2 m2
    lappend r $rc2 [file exists [file join $b failed]]
} -cleanup {
    set ::env(PATH) $path
} -result [list 1 "stage: FAIL: magic stopped (exit 1): no LAYOUT-ERROR line, its last line: Error: planted: Magic stops here; see $tdir/files/failed/mag/magic.log; nothing moved into $tdir/files/ (its views are those of the last good build)" \
               1 1 "  last lines of $tdir/files/failed/mag/magic.log:" "  | Error: planted: Magic stops here" 1 0 1 1 0 0]

test stage-15 {an xschem failure (a stand-in that says why on stderr and exits 1): exit 1, the message carries xschem's line and names no file, the views stay} -setup {
    set b [file join $tdir files]
    set path $::env(PATH)
    set fake [file join $tdir fakexschem]
    file mkdir $fake
    cs::write_atomic [file join $fake xschem] "#!/bin/sh\necho 'xschem stand-in: starting'\necho 'Error: planted: symbol library not found' >&2\nexit 1\n"
    file attributes [file join $fake xschem] -permissions 0755
} -body {
    set before [tree $b]
    set ::env(PATH) $fake:$path
    lassign [stage -sizing tests/cases/comparator.size -bias tests/cases/bias.size -build $b -char no] rc m
    set ::env(PATH) $path
    list $rc [lsearch -inline [split $m \n] {stage: FAIL: *}] [llength [lsearch -all [split $m \n] {  last lines of *}]] [expr {[tree $b] eq $before}]
} -cleanup {
    set ::env(PATH) $path
} -result [list 1 "stage: FAIL: xschem failed on 'cmp_stage1' (status 1): Error: planted: symbol library not found; nothing moved into $tdir/files/ (its views are those of the last good build)" 0 1]

cleanupTests
