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
# tree DIR -- {name size mtime} of every file under DIR's view folders.
proc tree {dir} {
    set out {}
    foreach f {xschem netlist mag} {
        foreach p [lsort [glob -nocomplain -directory [file join $dir $f] *]] {
            lappend out [list $f/[file tail $p] [file size $p] [file mtime $p]]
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
    list $rc [string match {stage.tcl -- *} $m] [llength [lsearch -all [split $m \n] {*tclsh designs/stage.tcl ?-sizing*}]] \
        $rc2 $m2 $rc3 $m3
} -result {0 1 1 2 {coordsize: stage: unknown option '-bogus'} 2 {coordsize: stage: option '-sizing' has no value}}

test stage-2 {a build prints each folder's files and a closing line; no staging folder stays} -body {
    lassign [stage -build [file join $tdir good]] rc m
    set lines [split $m \n]
    list $rc [llength [lsearch -all $lines {stage: */xschem: 10 files: *}]] \
        [llength [lsearch -all $lines {stage: */netlist: 5 files: *}]] \
        [llength [lsearch -all $lines {stage: */mag: * files: *comparator.mag*}]] \
        [string match {stage: built from tests/cases/comparator.size: 10 in xschem, 5 in netlist, * in mag (*)} [lindex $lines end]] \
        [file exists [file join $tdir good .stage]]
} -result {0 1 1 1 1 0}

test stage-3 {each netlist names its schematic where it lies, not the staging folder} -body {
    set text [cs::read_text [file join $tdir good netlist cmp_stage1.spice] netlist]
    list [regexp -line {^\*\* sch_path: (.*)$} $text -> p] [expr {$p eq [file join $tdir good xschem cmp_stage1.sch]}]
} -result {1 1}

test stage-4 {an off-grid width over a good build: exit 1, and every view of the good build stays as it was} -body {
    set before [tree [file join $tdir good]]
    after 1100
    lassign [stage -sizing [sizing_with offgrid {dict set d enable pass W 0.425}] -build [file join $tdir good]] rc m
    list $rc [lindex [split $m \n] end] [expr {[tree [file join $tdir good]] eq $before}] \
        [file exists [file join $tdir good .stage]]
} -result [list 1 "stage: FAIL: enable pass W/nf = 0.425 um is off the 0.01 um grid; nothing moved into $tdir/good/ (its views are those of the last good build)" 1 0]

cleanupTests
