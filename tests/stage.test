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

test stage-2 {a build prints each folder's files (the comparator's five cells and the bias in xschem, netlist and mag; the gm/ID tables of five MOS devices at five corners; both sizings and their json) and cs::size comparator's report, and a closing line; no staging folder stays} -body {
    lassign [stage -build [file join $tdir good] -j [testutil::jobs]] rc m
    set lines [split $m \n]
    list $rc [llength [lsearch -all $lines {stage: */xschem: 12 files: bias.sch bias.sym cmp_stage1.sch *}]] \
        [llength [lsearch -all $lines {stage: */netlist: 6 files: bias.spice cmp_stage1.spice *}]] \
        [llength [lsearch -all $lines {stage: */mag: * files: bias.mag *comparator.mag*}]] \
        [llength [lsearch -all $lines {stage: */char: 25 files: nfet_01v8/ff.tsv * pfet_01v8_lvt/tt.tsv}]] \
        [llength [lsearch -all $lines {stage: */size: 4 files: bias.size comparator.json comparator.size constgm.json}]] \
        [llength [lsearch -all $lines {comparator: predicted delay * ns after extraction *}]] \
        [string match {stage: built from */size/comparator.size (cs::size comparator) and */size/bias.size (cs::size constgm): 12 in xschem, 6 in netlist, * in mag, 25 in char, 4 in size (*)} [lindex $lines end]] \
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
} -result {0 1 1 25 1 2 {coordsize: stage: -char is yes or no, not 'maybe'}}

test stage-7 {-bias takes another bias sizing (one without its start-up): the bias's views are its, and cs::size comparator sizes the comparator against it (its tails: fingers of that M1, W 4 L 1)} -body {
    set d [cs::sizing::read [file join $cases bias.size]]
    dict unset d startup
    set text {}
    dict for {k v} $d {append text [list $k $v] \n}
    set nostartup [file join $tdir nostartup.size]
    cs::write_atomic $nostartup $text
    lassign [stage -bias $nostartup -build [file join $tdir good] -char no] rc m
    set bias [cs::read_text [file join $tdir good netlist bias.spice] netlist]
    set tail [dict get [cs::sizing::read [file join $tdir good size comparator.size]] stage1 tail]
    list $rc [llength [regexp -all -inline -line {^X\S+ } $bias]] \
        [expr {[dict get $tail W] == 4 && [dict get $tail L] == 1 && [dict get $tail nf] == 1}] \
        [string match "stage: built from */size/comparator.size (cs::size comparator) and $nostartup: 12 in xschem, 6 in netlist, * in mag, 4 in size;*" [lindex [split $m \n] end]]
} -result {0 5 1 1}

test stage-8 {a -bias that is not a bias sizing stops in one line and leaves the last good build as it was} -body {
    set before [tree [file join $tdir good]]
    lassign [stage -bias tests/cases/comparator.size -build [file join $tdir good] -char no] rc m
    list $rc [lindex [split $m \n] end] [expr {[tree [file join $tdir good]] eq $before}]
} -result [list 1 "stage: FAIL: stage: -bias tests/cases/comparator.size is a sizing of 'comparator', not of the bias; nothing moved into $tdir/good/ (its views are those of the last good build)" 1]

cleanupTests
