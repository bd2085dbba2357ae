# corners_table.test -- tools/corners_table.tcl: the summary of a corner
# run read from made-up printouts of checks/comparator_test.tcl (its
# sorting, its coldest and hottest lines, the corners that did not pass),
# and the printouts it refuses rather than leave a corner out.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
source [file join $root tools corners_table.tcl]
set tdir [file join $root build tests corners_table]

# printout NAME HEAD ROWS ?TAIL? -- write DIR/test_NAME.txt as the check
# prints it: its header for HEAD ("ss 125 C, VBN from bias b.spice,
# resistors low"), the table's head, ROWS and TAIL (default a PASS line).
proc printout {dir name head rows {tail "comparator_test: PASS, 3 decks (20.0 s)"}} {
    set t "comparator_test: c.spice, $head, 3 decks, -j 4\n"
    append t "vref   mode     comp_sense comp_delay_ns frz_edge idd_on_ua idd_off_ua idd_bias_ua seconds\n"
    append t [join $rows \n]\n$tail\n
    cs::write_atomic [file join $dir test_$name.txt] $t
}

proc tool {args} {
    set c [catch {exec tclsh [file join $::root tools corners_table.tcl] {*}$args 2>@1} m o]
    list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] [regsub {\nchild process exited abnormally$} $m {}]
}

test corners_table-1 {rows sorted by delay, the longest first; the longest at the coldest and the hottest; a corner that failed named with its verdict} -body {
    set d [file join $tdir good]
    file delete -force $d
    printout $d ss_125_rclow "ss 125 C, VBN from bias b.spice, resistors low" {
        "0.74   ramp              1        1.5659        -     70.15          -       62.56     8.5"
        "0.74   freeze            -             -        0         -          -       62.54     8.8"
        "1.29   ramp              1        1.5546        -     71.58          -       62.55     9.7"}
    printout $d ff_m40 "ff -40 C, VBN from bias b.spice" {
        "0.74   ramp              1        3.0000        -     28.85          -       32.68     7.4"
        "1.29   ramp              1        0.9000        -     29.39          -       32.68     7.1"} \
        "FAIL: vref 0.74 ramp: no OUT edge within 3.0 ns of the crossing\ncomparator_test: FAIL, 1 of 2 decks failed (7.7 s)"
    printout $d tt_27 "tt 27 C, VBN from bias b.spice" {
        "0.9    ramp              1        1.2000        -     39.55          -       39.29     7.1"}
    tool $d
} -result {0 {corner          process    vref comp_delay_ns  idd_on_ua  idd_bias_ua  test
ff_m40          ff -40     0.74        3.0000      28.85        32.68  no OUT edge within 3.0 ns of the crossing
ss_125_rclow    ss 125     0.74        1.5659      70.15        62.56  ok
ss_125_rclow    ss 125     1.29        1.5546      71.58        62.55  ok
tt_27           tt 27       0.9        1.2000      39.55        39.29  ok
ff_m40          ff -40     1.29        0.9000      29.39        32.68  ok
longest delay at the coldest, -40 C: 3.0000 ns, ff_m40 at vref 0.74 (no OUT edge within 3.0 ns of the crossing)
longest delay at the hottest, 125 C: 1.5659 ns, ss_125_rclow at vref 0.74 (ok)
ff_m40: comparator_test: FAIL, 1 of 2 decks failed (7.7 s)}}

test corners_table-2 {a printout without the check's header, without a ramp row, or a ramp row without a delay fails in one line; so does an empty folder} -body {
    set r {}
    foreach {name head rows} {
        nohead "" {}
        noramp "tt 27 C, VBN from bias b.spice" {"0.9    disable           -             -        -         -   0.002556       39.23     8.2"}
        nodelay "tt 27 C, VBN from bias b.spice" {"0.9    ramp              -             -        -         -          -           -     8.2"}
    } {
        set d [file join $tdir $name]
        file delete -force $d
        if {$head eq ""} {
            cs::write_atomic [file join $d test_tt_27.txt] "coordsize: comparator_test: -netlist is required\n"
        } else {
            printout $d tt_27 $head $rows "comparator_test: FAIL, 1 of 1 decks failed (1.0 s)"
        }
        lassign [tool $d] rc m
        lappend r $rc [string map [list $d/ {}] $m]
    }
    set d [file join $tdir empty]
    file delete -force $d
    file mkdir $d
    lassign [tool $d] rc m
    lappend r $rc [string map [list $d {EMPTY}] $m]
    lassign [tool] rc m
    lappend r $rc $m
    join $r \n
} -result {1
coordsize: corners_table: 'test_tt_27.txt' has no header line of the comparator test: coordsize: comparator_test: -netlist is required
1
coordsize: corners_table: 'test_tt_27.txt' has no ramp row: comparator_test: FAIL, 1 of 1 decks failed (1.0 s)
1
coordsize: corners_table: tt_27 vref 0.9: no delay (ok)
1
coordsize: corners_table: no test_*.txt in 'EMPTY'
2
coordsize: corners_table: give one folder}

test corners_table-help-1 {-help prints the usage and exits 0} -body {
    lassign [tool -help] rc m
    list $rc [string match {corners_table.tcl -- *} $m]
} -result {0 1}

cleanupTests
