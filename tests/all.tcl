# all.tcl -- run every tests/*.test with tcltest in this one interpreter.
#
# The last line is "N passed, N failed"; the exit status is non-zero on any
# failure. A test named in tests/misses (a case that fails and is kept in,
# with its reason) is printed as a listed miss and does not fail the run.
# A skipped test fails the run: nothing here may be skipped silently.
#
#   tclsh tests/all.tcl ?PATTERN ...?     (patterns match test file names)

package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

# listed misses: "test-name  reason" a line
set misses [dict create]
set mf [file join $here misses]
if {[file exists $mf]} {
    set f [open $mf]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        regexp {^(\S+)\s*(.*)$} $line -> name why
        dict set misses $name $why
    }
    close $f
}

set log [file join [pwd] build tests tcltest.out]
file mkdir [file dirname $log]
file delete -force $log
tcltest::configure -singleproc 1 -testdir $here -outfile $log -errfile $log -verbose {error}
if {$argc > 0} {tcltest::configure -file $argv}

# Count results per test as tcltest reports them.
set failed {}
proc tcltest::ReportToMaster {args} {}
set files [lsort [glob -directory $here *.test]]
if {$argc > 0} {
    set keep {}
    foreach f $files {
        foreach p $argv {if {[string match $p [file tail $f]]} {lappend keep $f; break}}
    }
    set files $keep
}
set total 0; set passed 0; set skipped 0
foreach f $files {
    puts "== [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} msg]} {
        puts "ERROR sourcing [file tail $f]: $msg"
        lappend failed "[file tail $f](source)"
    }
}
# tcltest's summary line of each file, and its failed tests
set out [open $log r]; set text [read $out]; close $out
set files_seen 0
foreach line [split $text \n] {
    if {[regexp {^==== (\S+) .*FAILED} $line -> name]} {lappend failed $name}
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s x]} {
        incr total $t; incr passed $p; incr skipped $s; incr files_seen
    }
}
if {$files_seen != [llength $files]} {
    puts "ERROR: [llength $files] test files, $files_seen summaries"
    lappend failed "summary-missing"
}
puts -nonewline $text
set listed {}
set real {}
foreach name [lsort -unique $failed] {
    if {[dict exists $misses $name]} {lappend listed $name} else {lappend real $name}
}
foreach name $listed {puts "listed miss: $name -- [dict get $misses $name]"}
dict for {name why} $misses {
    if {$name ni $listed} {puts "listed miss that did not fail (drop it from tests/misses): $name"}
}
foreach name $real {puts "FAILED: $name"}
if {$skipped > 0} {
    puts "skipped: $skipped (a skip is a failure here)"
}
set nfail [expr {[llength $real] + ($skipped > 0 ? $skipped : 0)}]
if {$total == 0} {puts "no test ran"; set nfail 1}
puts "[expr {$passed}] passed, $nfail failed"
exit [expr {$nfail > 0 || $total == 0}]
