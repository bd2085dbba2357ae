# all.tcl -- run every tests/*.test with tcltest in this one interpreter.
#
# The last line is "N passed, N failed"; the exit status is non-zero on any
# failure. A test named in tests/misses (a case that fails and is kept in,
# with its reason) is printed as a listed miss and does not fail the run:
# its "FAILED" lines in tcltest's report say "(listed miss: not a failure
# of this run)". A skipped test fails the run: nothing here may be skipped
# silently. Each test file also runs alone (tclsh tests/NAME.test).
#
#   tclsh tests/all.tcl ?-j N? ?PATTERN ...?
#
# -j N: the ngspice runs a test may start at once (COORDSIZE_J for the
# test files; make check passes J); PATTERNs match test file names.

package require tcltest 2.5

# The runner keeps its state in its own namespace: test bodies run at
# global level and may set any global name.
namespace eval ::testrun {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable misses [dict create]
    variable failed {}
    variable total 0 passed 0 skipped 0 seen 0
}
lappend auto_path [file join $::testrun::root lib]

# testrun::options ARGV -- {jobs patterns}: -j N first, if given, then the
# patterns; stops on a -j that is not a positive integer.
proc ::testrun::options {argv} {
    set jobs ""
    if {[lindex $argv 0] eq "-j"} {
        set jobs [lindex $argv 1]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts stderr "tests/all.tcl: -j must be a positive integer: '$jobs'"
            exit 2
        }
        set argv [lrange $argv 2 end]
    }
    return [list $jobs $argv]
}

# testrun::mark_misses TEXT MISSES -- TEXT with every "==== NAME ... FAILED"
# line of a test named in MISSES marked as a listed miss.
proc ::testrun::mark_misses {text misses} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name] && [dict exists $misses $name]} {
            append line " (listed miss: not a failure of this run)"
        }
        lappend out $line
    }
    return [join $out \n]
}

# testrun::read_misses -- tests/misses as a dict: test name -> reason.
proc ::testrun::read_misses {} {
    variable here
    set m [dict create]
    set path [file join $here misses]
    if {![file exists $path]} {return $m}
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name why]} {
            error "tests/misses: a listed miss needs a reason: '$line'"
        }
        dict set m $name $why
    }
    close $f
    return $m
}

# testrun::files PATTERNS -- the test files to run.
proc ::testrun::files {patterns} {
    variable here
    set all [lsort [glob -directory $here *.test]]
    if {[llength $patterns] == 0} {return $all}
    set keep {}
    foreach f $all {
        foreach p $patterns {if {[string match $p [file tail $f]]} {lappend keep $f; break}}
    }
    return $keep
}

# testrun::tally TEXT NFILES -- counts and failed names from tcltest's output.
proc ::testrun::tally {text nfiles} {
    variable failed; variable total; variable passed; variable skipped; variable seen
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+) .*FAILED} $line -> name]} {lappend failed $name}
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s x]} {
            incr total $t; incr passed $p; incr skipped $s; incr seen
        }
    }
    if {$seen != $nfiles} {
        puts "ERROR: $nfiles test files, $seen summaries"
        lappend failed "summary-missing"
    }
}

lassign [::testrun::options $argv] ::testrun::jobs ::testrun::patterns
if {$::testrun::jobs ne ""} {set ::env(COORDSIZE_J) $::testrun::jobs}
set ::testrun::misses [::testrun::read_misses]
set ::testrun::log [file join [pwd] build tests tcltest.[pid].out]
file mkdir [file dirname $::testrun::log]
tcltest::configure -singleproc 1 -testdir $::testrun::here \
    -outfile $::testrun::log -errfile $::testrun::log -verbose {error}
proc tcltest::ReportToMaster {args} {}

set ::testrun::list [::testrun::files $::testrun::patterns]
foreach ::testrun::f $::testrun::list {
    puts "== [file tail $::testrun::f]"
    if {[catch {uplevel #0 [list source $::testrun::f]} ::testrun::msg]} {
        puts "ERROR sourcing [file tail $::testrun::f]: $::testrun::msg"
        lappend ::testrun::failed "[file tail $::testrun::f](source)"
    }
}

namespace eval ::testrun {
    set fh [open $log r]; set text [read $fh]; close $fh
    file delete $log
    puts -nonewline [mark_misses $text $misses]
    tally $text [llength $list]
    set listed {}; set real {}
    foreach name [lsort -unique $failed] {
        if {[dict exists $misses $name]} {lappend listed $name} else {lappend real $name}
    }
    foreach name $listed {puts "listed miss: $name -- [dict get $misses $name]"}
    # a listed miss that passed can only be told on a whole run
    if {[llength $patterns] == 0} {
        dict for {name why} $misses {
            if {$name ni $listed} {puts "listed miss that did not fail (drop it from tests/misses): $name"}
        }
    }
    foreach name $real {puts "FAILED: $name"}
    if {$skipped > 0} {puts "skipped: $skipped (a skip is a failure here)"}
    set nfail [expr {[llength $real] + $skipped}]
    if {$total == 0} {puts "no test ran"; set nfail 1}
    # passed excludes listed misses; they are counted on their own line above
    set summary "$passed passed, $nfail failed"
    file mkdir [file join $root build tests]
    set fh [open [file join $root build tests summary.txt] w]; puts $fh $summary; close $fh
    puts $summary
    exit [expr {$nfail > 0}]
}
