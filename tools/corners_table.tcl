# corners_table.tcl -- the summary of a corner run of the comparator test
# (make comparator-corners-extracted): reads every test_NAME.txt in DIR
# (what checks/comparator_test.tcl printed at corner NAME) and prints one
# row per ramp deck: corner, process and temperature, vref, comp_delay_ns,
# idd_on_ua (the comparator's supply current), idd_bias_ua (the bias
# cell's, "-" without -bias) and what the test said of that deck (ok, or
# its failure), sorted by delay, the longest first; then the longest delay
# at the coldest and at the hottest temperature, and the test's verdict
# line of each corner that did not pass. A delay of window_ns (3 ns) is no
# OUT edge within the window.
#
#   tclsh tools/corners_table.tcl DIR
#   tclsh tools/corners_table.tcl -help      this text
#
# Exit status 1 when DIR has no test_*.txt, or a file has no header line
# or no ramp row, or a ramp row prints no delay (a deck that could not run
# is not left out); 2 on a bad argument. Sourced (by tests), it only
# defines its procs.

set cornertab_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cornertab_root lib]] < 0} {
    lappend auto_path [file join $cornertab_root lib]
}
package require coordsize

namespace eval cornertab {
    variable script [file normalize [info script]]
}

# cornertab::read_run PATH -- a dict of one corner's printout: name (from
# test_NAME.txt), process, temp, verdict (the last line) and rows (a list
# of dicts vref, comp_delay_ns, idd_on_ua, idd_bias_ua, fail: one per ramp
# deck, "-" where the table prints none). Stops with one line on a file
# without the check's header or without a ramp row.
proc cornertab::read_run {path} {
    set text [cs::read_text $path "corner printout"]
    if {![regexp {^test_(.+)\.txt$} [file tail $path] -> name]} {
        cs::fail "corners_table: '$path' is not named test_NAME.txt"
    }
    set lines [split [string trimright $text \n] \n]
    set head [lsearch -inline -regexp $lines {^comparator_test: .*, \S+ \S+ C, }]
    if {![regexp {^comparator_test: .*?, (\S+) (\S+) C, } $head -> process temp]} {
        cs::fail "corners_table: '$path' has no header line of the comparator test: [lindex $lines end]"
    }
    set cols [lsearch -inline -regexp $lines {^vref +mode }]
    set rows {}
    foreach line $lines {
        if {![regexp {^\d+(\.\d+)? +ramp } $line]} continue
        set r [dict create]
        foreach c $cols v $line {
            if {$c ne ""} {dict set r $c $v}
        }
        set vref [dict get $r vref]
        set fail [lsearch -inline -glob $lines "FAIL: vref $vref ramp: *"]
        set row [dict create vref $vref fail [expr {$fail eq "" ? "ok" : [string range $fail [string length "FAIL: vref $vref ramp: "] end]}]]
        foreach c {comp_delay_ns idd_on_ua idd_bias_ua} {
            # (not expr's ?: which would print 3.0000 as 3.0)
            dict set row $c [if {[dict exists $r $c]} {dict get $r $c} else {string cat -}]
        }
        lappend rows $row
    }
    if {![llength $rows]} {cs::fail "corners_table: '$path' has no ramp row: [lindex $lines end]"}
    return [dict create name $name process $process temp $temp verdict [lindex $lines end] rows $rows]
}

# cornertab::summary RUNS -- the text of the summary of RUNS (read_run's
# dicts); stops on a ramp row without a delay.
proc cornertab::summary {runs} {
    set all {}
    foreach run $runs {
        foreach row [dict get $run rows] {
            if {![string is double -strict [dict get $row comp_delay_ns]]} {
                cs::fail "corners_table: [dict get $run name] vref [dict get $row vref]: no delay ([dict get $row fail])"
            }
            lappend all [list [dict get $row comp_delay_ns] [dict merge [dict remove $run rows verdict] $row]]
        }
    }
    # lsort is stable: equal delays keep the files' and vrefs' order
    set all [lmap p [lsort -real -decreasing -index 0 $all] {lindex $p 1}]
    set fmt "%-15s %-8s %6s %13s %10s %12s  %s"
    set out [format $fmt corner process vref comp_delay_ns idd_on_ua idd_bias_ua test]\n
    foreach r $all {
        append out [format $fmt [dict get $r name] "[dict get $r process] [dict get $r temp]" [dict get $r vref] \
                        [dict get $r comp_delay_ns] [dict get $r idd_on_ua] [dict get $r idd_bias_ua] [dict get $r fail]]\n
    }
    set temps [lsort -real -unique [lmap r $all {dict get $r temp}]]
    foreach {what t} [list coldest [lindex $temps 0] hottest [lindex $temps end]] {
        foreach r $all {
            if {[dict get $r temp] == $t} break
        }
        append out [format "longest delay at the %s, %s C: %s ns, %s at vref %s (%s)\n" $what $t \
                        [dict get $r comp_delay_ns] [dict get $r name] [dict get $r vref] [dict get $r fail]]
    }
    foreach run $runs {
        if {![string match "comparator_test: PASS*" [dict get $run verdict]]} {
            append out "[dict get $run name]: [dict get $run verdict]\n"
        }
    }
    return $out
}

# cornertab::main ARGV -- print the summary of DIR; return the exit status.
proc cornertab::main {argv} {
    variable script
    set rc [cs::bench::script_start $script $argv {
        if {[llength $argv] != 1} {cs::fail "corners_table: give one folder"}
        set dir [lindex $argv 0]
    }]
    if {$rc ne ""} {return $rc}
    if {[catch {
        set files [lsort [glob -nocomplain -directory $dir test_*.txt]]
        if {![llength $files]} {cs::fail "corners_table: no test_*.txt in '$dir'"}
        puts -nonewline [summary [lmap f $files {read_run $f}]]
    } msg]} {
        puts stderr $msg
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cornertab::main $argv]
}
