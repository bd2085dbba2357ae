# comparator_test.tcl -- the comparator's polarity, delay, freeze and enable
# test: runs the cs::bench comparator decks (ramp, freeze and disable modes
# at each vref) on one netlist, each ngspice run in its own folder, and
# prints a table. Exit status 1 on any failure: a wrong sense (a line that
# says "wrong sense"), no OUT edge within the window, an edge under freeze,
# idd_off above the leakage limit, or a deck that cannot run (no ngspice, a
# crash, an error in its log, an initial node voltage far outside the
# supply, a missing or unparsed value, a time-out).
# The delay is printed only; signoff judges comp_delay.
#
#   tclsh checks/comparator_test.tcl -netlist PATH ?-corner tt? ?-temp 27?
#       ?-kx 1.0? ?-sizing tests/cases/comparator.size?
#       ?-outdir build/bench/comparator_CORNER_TEMP_kxKX?
#       ?-j 4? ?-timeout 600? ?-vrefs {0.74 0.9 1.29}? ?-modes {ramp freeze disable}?
#
# Relative paths are from the current folder; the defaults are in the project.
# Sourced (by tests), it only defines its procs.

set cmptest_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cmptest_root lib]] < 0} {
    lappend auto_path [file join $cmptest_root lib]
}
package require coordsize

namespace eval cmptest {
    # idd_off above this (uA) is a leakage failure
    variable leak_ua 1.0
    variable root $::cmptest_root
}

# cmptest::options ARGS -- the options as a dict, defaults filled in; stop
# with one line on an unknown option, a missing value or a bad value.
proc cmptest::options {args} {
    set o [cs::bench::check_options comparator_test \
               [dict create netlist "" corner tt temp 27 kx 1.0 \
                    sizing [file join $cmptest::root tests cases comparator.size] outdir "" j 4 timeout 600 \
                    vrefs $cs::bench::vrefs modes $cs::bench::modes] \
               $args {comparator_%s_%s_kx%s corner temp kx}]
    foreach k {vrefs modes} {
        if {[catch {llength [dict get $o $k]} n] || $n < 1} {
            cs::fail "comparator_test: -$k is empty: no deck would run"
        }
    }
    foreach m [dict get $o modes] {
        if {$m ni $cs::bench::modes} {cs::fail "comparator_test: unknown mode '$m'"}
    }
    return $o
}

# cmptest::jobs OPTS -- one job per vref and mode: a dict of vref, mode,
# its folder and its deck text.
proc cmptest::jobs {o} {
    set sz [cs::sizing::read [dict get $o sizing]]
    set jobs {}
    foreach vref [dict get $o vrefs] {
        foreach mode [dict get $o modes] {
            set deck [cs::bench::comparator_deck [dict get $o netlist] $sz [dict get $o corner] \
                          [dict get $o temp] [dict get $o kx] $vref $mode]
            lappend jobs [dict create vref $vref mode $mode deck $deck \
                              dir [file join [dict get $o outdir] v${vref}_$mode] \
                              figures [cs::bench::comparator_figures $mode]]
        }
    }
    return $jobs
}

# cmptest::run_all JOBS J TIMEOUT -- run each job's deck with ngspice -b in
# its own folder (emptied first, with the kit's .spiceinit), at most J at a
# time; a run longer than TIMEOUT seconds is killed. Returns the jobs, each
# with rc (exit code, or "" when it did not exit normally), out (stdout),
# err (stderr), seconds, and problem ("" or why the run itself failed).
proc cmptest::run_all {jobs j timeout} {
    variable run
    array unset run
    set run(jobs) $jobs
    set run(next) 0
    set run(left) [llength $jobs]
    set run(timeout) $timeout
    for {set i 0} {$i < $j && $i < [llength $jobs]} {incr i} {start_next}
    while {$run(left) > 0} {vwait cmptest::run(left)}
    return $run(jobs)
}

# cmptest::start_next -- start the next waiting job, if any.
proc cmptest::start_next {} {
    variable run
    set i $run(next)
    if {$i >= [llength $run(jobs)]} return
    incr run(next)
    set job [lindex $run(jobs) $i]
    set dir [dict get $job dir]
    file delete -force $dir
    file mkdir $dir
    cs::write_atomic [file join $dir .spiceinit] [cs::bench::spiceinit]
    cs::write_atomic [file join $dir deck.sp] [dict get $job deck]
    set run($i,out) ""
    set run($i,killed) 0
    set run($i,t0) [clock milliseconds]
    set here [pwd]
    cd $dir
    set bad [catch {open [list | ngspice -b deck.sp 2> stderr.log] r} ch]
    cd $here
    if {$bad} {
        finish $i "" "cannot start ngspice: $ch"
        return
    }
    fconfigure $ch -blocking 0 -translation auto
    set run($i,timer) [after [expr {$run(timeout) * 1000}] [list cmptest::kill $i $ch]]
    fileevent $ch readable [list cmptest::readable $i $ch]
}

# cmptest::kill I CHAN -- job I ran out of time: kill its ngspice.
proc cmptest::kill {i ch} {
    variable run
    set run($i,killed) 1
    catch {exec kill -9 {*}[pid $ch]}
}

# cmptest::readable I CHAN -- collect job I's output; at its end, its exit.
proc cmptest::readable {i ch} {
    variable run
    append run($i,out) [read $ch]
    if {![eof $ch]} return
    after cancel $run($i,timer)
    fconfigure $ch -blocking 1
    set rc 0
    set problem ""
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS {set rc [lindex $ec 2]}
            CHILDKILLED {set rc ""; set problem "ngspice killed by [lindex $ec 2]"}
            default     {set rc ""; set problem "ngspice: $msg"}
        }
    }
    if {$run($i,killed)} {
        set rc ""
        set problem "time-out after $run(timeout) s"
    }
    finish $i $rc $problem
}

# cmptest::finish I RC PROBLEM -- record job I's end and start the next.
proc cmptest::finish {i rc problem} {
    variable run
    set job [lindex $run(jobs) $i]
    set dir [dict get $job dir]
    set out [expr {[info exists run($i,out)] ? $run($i,out) : ""}]
    set err ""
    if {[file readable [file join $dir stderr.log]]} {
        set f [open [file join $dir stderr.log]]
        set err [read $f]
        close $f
    }
    cs::write_atomic [file join $dir stdout.log] $out
    dict set job rc $rc
    dict set job out $out
    dict set job err $err
    dict set job seconds [expr {([clock milliseconds] - $run($i,t0)) / 1000.0}]
    dict set job problem $problem
    lset run(jobs) $i $job
    start_next
    incr run(left) -1
}

# cmptest::exit_problem JOB -- why JOB's run gives no result before its log
# is read: the runner's problem, else a non-zero ngspice exit code, else "".
proc cmptest::exit_problem {job} {
    set problem [dict get $job problem]
    if {$problem eq "" && [dict get $job rc] != 0} {
        set problem "ngspice exit code [dict get $job rc]"
    }
    return $problem
}

# cmptest::parse_figures JOB -- {values problem}: JOB's figures as printed
# (name -> number), and the first one missing or unparsed ("" if none).
proc cmptest::parse_figures {job} {
    set vals [dict create]
    set printed [cs::bench::values [dict get $job out]]
    foreach name [dict get $job figures] {
        if {[catch {cs::bench::figure $printed $name} v]} {
            return [list $vals [string map {"coordsize: " ""} $v]]
        }
        dict set vals $name $v
    }
    return [list $vals ""]
}

# cmptest::result JOB -- JOB with figures parsed: values (name -> number)
# and problem, the first reason why the run gives no result ("" if none).
proc cmptest::result {job} {
    set vals [dict create]
    set problem [exit_problem $job]
    if {$problem eq ""} {
        set errs [cs::bench::log_errors "[dict get $job out]\n[dict get $job err]"]
        if {[llength $errs]} {set problem "ngspice: [lindex $errs 0]"}
    }
    if {$problem eq ""} {
        set ops [cs::bench::op_problems [dict get $job out]]
        if {[llength $ops]} {set problem "nonphysical operating point: [lindex $ops 0] V"}
    }
    if {$problem eq ""} {
        lassign [parse_figures $job] vals problem
    }
    if {$problem eq ""} {
        foreach {name allowed} {comp_sense {-1 1} frz_edge {0 1}} {
            if {[dict exists $vals $name] && [dict get $vals $name] ni [lmap a $allowed {expr {double($a)}}]} {
                set problem "unparsed value for $name: [dict get $vals $name]"
            }
        }
    }
    dict set job values $vals
    dict set job problem $problem
    return $job
}

# cmptest::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc cmptest::judge {jobs} {
    variable leak_ua
    set fails {}
    foreach job $jobs {
        set at "vref [dict get $job vref] [dict get $job mode]"
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set v [dict get $job values]
        switch -- [dict get $job mode] {
            ramp {
                if {[dict get $v comp_sense] != 1} {
                    lappend fails "$at: wrong sense (comp_sense = [format %g [dict get $v comp_sense]])"
                } elseif {[dict get $v comp_delay_ns] >= $cs::bench::window_ns} {
                    lappend fails "$at: no OUT edge within $cs::bench::window_ns ns of the crossing"
                }
            }
            freeze {
                if {[dict get $v frz_edge] != 0} {lappend fails "$at: OUT rose while FRZ was high"}
            }
            disable {
                if {[dict get $v idd_off_ua] > $leak_ua} {
                    lappend fails [format "%s: idd_off_ua = %.4g is above the leakage limit of %g uA" \
                                       $at [dict get $v idd_off_ua] $leak_ua]
                }
            }
        }
    }
    return $fails
}

# cmptest::table JOBS -- the parsed JOBS as a text table, "-" where a deck
# does not print a figure.
proc cmptest::table {jobs} {
    set cols {comp_sense comp_delay_ns frz_edge idd_on_ua idd_off_ua}
    set fmt "%-6s %-8s %10s %13s %8s %9s %10s %7s"
    set out [format $fmt vref mode {*}$cols seconds]\n
    foreach job $jobs {
        set row [list [dict get $job vref] [dict get $job mode]]
        foreach c $cols {
            if {[dict exists $job values $c]} {
                set x [dict get $job values $c]
                switch -- $c {
                    comp_sense - frz_edge {lappend row [format %d [expr {int($x)}]]}
                    comp_delay_ns {lappend row [format %.4f $x]}
                    idd_on_ua     {lappend row [format %.2f $x]}
                    idd_off_ua    {lappend row [format %.4g $x]}
                }
            } else {
                lappend row -
            }
        }
        lappend row [format %.1f [dict get $job seconds]]
        append out [format $fmt {*}$row]\n
    }
    return $out
}

# cmptest::verdict CHECK FAILS NDECKS T0 -- print each of the failure lines
# FAILS (each "where: what") and the summary line of CHECK, with the
# seconds since T0 (clock milliseconds); returns the exit status, 1 on any
# failure, else 0.
proc cmptest::verdict {check fails ndecks t0} {
    foreach f $fails {puts "FAIL: $f"}
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[llength $fails]} {
        puts [format "%s: FAIL, %d of %d decks failed (%.1f s)" $check \
                  [llength [lsort -unique [lmap f $fails {lindex [split $f :] 0}]]] $ndecks $wall]
        return 1
    }
    puts [format "%s: PASS, %d decks (%.1f s)" $check $ndecks $wall]
    return 0
}

# cmptest::main ARGS -- run, print, and return the exit status.
proc cmptest::main {argv} {
    if {[catch {
        set o [options {*}$argv]
        set jobs [jobs $o]
    } msg]} {
        puts stderr $msg
        return 2
    }
    puts [format "comparator_test: %s, %s %s C, kx %s, %d decks, -j %d" \
              [dict get $o netlist] [dict get $o corner] [dict get $o temp] [dict get $o kx] \
              [llength $jobs] [dict get $o j]]
    set t0 [clock milliseconds]
    set jobs [lmap job [run_all $jobs [dict get $o j] [dict get $o timeout]] {result $job}]
    puts -nonewline [table $jobs]
    return [verdict comparator_test [judge $jobs] [llength $jobs] $t0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cmptest::main $argv]
}
