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

# ---- the record and the hold of the model's corner delays

test corners_table-record-1 {the record: the longest delay of each corner over its VREFs (unequal delays in either order of the decks), the sizing's digest of its non-comment lines (a header that names other folders gives the same digest), read back whole} -body {
    set d [file join $tdir rec]
    file delete -force $d
    printout $d tt_27 "tt 27 C, VBN from bias b.spice" {
        "0.74   ramp              1        1.1200        -     39.55          -       39.29     7.1"
        "1.29   ramp              1        1.1300        -     39.55          -       39.29     7.1"}
    printout $d ss_m40 "ss -40 C, VBN from bias b.spice" {
        "0.74   ramp              1        1.2400        -     39.55          -       39.29     7.1"
        "1.29   ramp              1        1.2300        -     39.55          -       39.29     7.1"}
    cs::write_atomic [file join $d a.size] "# Generated by cs::size comparator -char /one/build/char\nkit sky130\ncell comparator\n"
    cs::write_atomic [file join $d b.size] "# Generated by cs::size comparator -char /other/build/char\nkit sky130\ncell comparator\n"
    set rec [file join $d rec.tsv]
    lassign [tool -record $rec -sizing [file join $d a.size] $d] rc m
    set r [cornertab::read_record $rec]
    list $rc [dict get $r delays] [expr {[dict get $r digest] eq [cornertab::sizing_digest [file join $d b.size]]}] \
        [string length [dict get $r digest]] [lindex [split [cs::read_text $rec r] \n] 0]
} -result {0 {ss_m40 1.2400 tt_27 1.1300} 1 32 {# Generated by tools/corners_table.tcl -record (its only writer) from the printouts of}}

test corners_table-record-2 {a missing record, one without its digest, with another header, a garbled row, a corner twice or no corner fails in one line} -body {
    set d [file join $tdir recbad]
    set good "# sizing md5 0123456789abcdef0123456789abcdef\ncorner\tcomp_delay_ns\tvref\ntt_27\t1.12\t0.74\n"
    set r {}
    foreach {name text} [list \
        nodigest "corner\tcomp_delay_ns\tvref\ntt_27\t1.12\t0.74\n" \
        header "# sizing md5 0123456789abcdef0123456789abcdef\ncorner\tdelay\ntt_27\t1.12\t0.74\n" \
        garbled [string map {1.12 1.1x} $good] \
        twice "${good}tt_27\t1.13\t0.9\n" \
        none [lindex [split $good \n] 0]\n[lindex [split $good \n] 1]\n] {
        cs::write_atomic [file join $d $name.tsv] $text
        lappend r [string map [list $d/ ""] [lindex [list [catch {cornertab::read_record [file join $d $name.tsv]} m] $m] 1]]
    }
    lappend r [string map [list $d/ ""] [lindex [list [catch {cornertab::read_record [file join $d missing.tsv]} m] $m] 1]]
    join $r \n
} -result {coordsize: corners_table: record 'nodigest.tsv' names no sizing md5
coordsize: corners_table: record 'header.tsv' line 2 is not its header
coordsize: corners_table: record 'garbled.tsv' line 3 is not a corner, a delay and a vref: 'tt_27	1.1x	0.74'
coordsize: corners_table: record 'twice.tsv' holds tt_27 twice
coordsize: corners_table: record 'none.tsv' holds no corner
coordsize: corner record 'missing.tsv' is missing}

test corners_table-hold-1 {the hold: 14.9 % either way within 15 %, 15.1 % either way not; a corner missing on either side stops} -body {
    set meas {a 1.0 b 1.0 c 1.0 d 1.0}
    set rows [cornertab::hold {a 1.149 b 0.851 c 1.151 d 0.849} $meas]
    list [lmap r $rows {dict get $r ok}] [lmap r $rows {dict get $r dev_pct}] \
        [catch {cornertab::hold {a 1.0} $meas} m1] $m1 [catch {cornertab::hold {a 1 b 1 c 1 d 1 e 1} $meas} m2] $m2
} -result {{1 1 0 0} {+14.9 -14.9 +15.1 -15.1} 1 {coordsize: corners_table: corner b of the record has no prediction} 1 {coordsize: corners_table: corner e is predicted but not in the record}}

# The drawn comparator's corner predictions (build/size/comparator.json of
# make views) against the extracted decks' delays of
# tests/cases/corners_extracted.tsv (make comparator-corners-extracted, a
# characterisation outside make test): the record must be of the sizing
# make views drew; each corner within hold_pct. A corner that is not is a
# listed miss (tests/misses) with its figure.
set held_record [file join $root tests cases corners_extracted.tsv]
set held_json [file join $root build size comparator.json]
set held_size [file join $root build size comparator.size]
test corners_table-held-sizing {the record of tests/cases is of the comparator that make views drew (build/size/comparator.size's digest)} -body {
    expr {[dict get [cornertab::read_record $held_record] digest] eq [cornertab::sizing_digest $held_size]}
} -result 1
foreach c [cs::size::locked_corners] {
    set name [dict get $c name]
    test corners_table-held-$name "the model's delay at $name within $cornertab::hold_pct % of the extracted comparator's (the record's longest of VREF 0.74, 0.9 and 1.29 V)" -body {
        set rec [cornertab::read_record $held_record]
        if {[dict get $rec digest] ne [cornertab::sizing_digest $held_size]} {
            error "tests/cases/corners_extracted.tsv was measured on another sizing than build/size/comparator.size: run make comparator-corners-extracted and commit its record"
        }
        set row [lsearch -inline -index 1 [cornertab::hold [cornertab::predicted $held_json] [dict get $rec delays]] $name]
        list [dict get $row ok] [dict get $row predicted] [dict get $row measured] [dict get $row dev_pct]
    } -match glob -result {1 *}
}

test corners_table-help-1 {-help prints the usage and exits 0} -body {
    lassign [tool -help] rc m
    list $rc [string match {corners_table.tcl -- *} $m]
} -result {0 1}

cleanupTests
