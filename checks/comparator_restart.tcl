# comparator_restart.tcl -- the comparator's freeze-and-restart check (second
# review, case 1): at each vref, an ungated deck measures the delay t_d, then
# one gated deck per fraction f stops the ramp (and raises FRZ) for 50 ns
# from the crossing plus f t_d (cs::bench::freeze_deck), and prints how far
# the first OUT edge after the release lies from its ungated position, in ns
# and in % of the stage's period T at the corner. Prints a table. Exit
# status 1 when any restart_err_pct is above the specification's
# restart_shift limit (restart_shift_pct of the bench conditions), or a value
# is missing: an ungated deck with a wrong sense or no edge
# within 3 ns, or a deck that cannot run (no ngspice, a crash, an error in its
# log, an initial node voltage far outside the supply, a missing or unparsed
# value, a time-out). Exit status 2 on a bad option.
#
#   tclsh checks/comparator_restart.tcl -netlist PATH ?-corner tt? ?-temp 27?
#       ?-kx 1.0? ?-sizing tests/cases/comparator.size?
#       ?-outdir build/bench/restart_CORNER_TEMP_kxKX? ?-j 4? ?-timeout 600?
#       ?-vrefs {0.74 0.9 1.29}? ?-fractions {0.1 0.3 0.5 0.7 0.9}?
#
#   tclsh checks/comparator_restart.tcl -help      this text
#
# Relative paths are from the current folder; the defaults are in the
# project. The limit, the fractions, the stop and the periods are the
# package's bench conditions (lib/coordsize/conditions.tcl); the decks run
# through the package's runner (cs::ngspice).
# Sourced (by tests), it only defines its procs.

set cmprestart_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cmprestart_root lib]] < 0} {
    lappend auto_path [file join $cmprestart_root lib]
}
package require coordsize

namespace eval cmprestart {
    variable root $::cmprestart_root
    variable script [file normalize [info script]]
}

# cmprestart::options ARGS -- the options as a dict, defaults filled in; stop
# with one line on an unknown option, a missing value or a bad value.
proc cmprestart::options {args} {
    variable root
    set o [cs::bench::check_options comparator_restart \
               [dict create netlist "" corner tt temp 27 kx 1.0 \
                    sizing [file join $root tests cases comparator.size] outdir "" j 4 timeout 600 \
                    vrefs $cs::bench::vrefs fractions $cs::bench::freeze_fractions] \
               $args {restart_%s_%s_kx%s corner temp kx}]
    if {[llength [dict get $o fractions]] == 0} {cs::fail "comparator_restart: -fractions is empty"}
    foreach f [dict get $o fractions] {
        if {![string is double -strict $f] || $f < 0 || $f >= 1} {
            cs::fail "comparator_restart: fraction '$f' is outside 0 <= f < 1"
        }
    }
    if {[llength [dict get $o vrefs]] == 0} {cs::fail "comparator_restart: -vrefs is empty"}
    # the period also checks the corner and the temperature
    dict set o period [cs::bench::freeze_period [dict get $o corner] [dict get $o temp]]
    return $o
}

# cmprestart::ungated_jobs OPTS SIZING -- one ungated deck per vref.
proc cmprestart::ungated_jobs {o sz} {
    set jobs {}
    foreach vref [dict get $o vrefs] {
        set deck [cs::bench::freeze_deck [dict get $o netlist] $sz [dict get $o corner] \
                      [dict get $o temp] [dict get $o kx] $vref]
        lappend jobs [dict create vref $vref mode ungated f - deck $deck \
                          dir [file join [dict get $o outdir] v${vref}_ungated] \
                          figures [cs::bench::freeze_figures ungated]]
    }
    return $jobs
}

# cmprestart::delay JOB -- t_d (ns) of a parsed ungated JOB, or "" with the
# reason in the second element when it gives none.
proc cmprestart::delay {job} {
    if {[dict get $job problem] ne ""} {return [list "" "cannot run: [dict get $job problem]"]}
    set v [dict get $job values]
    if {[dict get $v comp_sense] != 1} {
        return [list "" [format "wrong sense (comp_sense = %g)" [dict get $v comp_sense]]]
    }
    if {[dict get $v comp_delay_ns] >= $cs::bench::freeze_window_ns} {
        return [list "" "no OUT edge within $cs::bench::freeze_window_ns ns of the crossing"]
    }
    return [list [dict get $v comp_delay_ns] ""]
}

# cmprestart::gated_jobs OPTS SIZING UNGATED -- one gated deck per vref and
# fraction, with t_d from the parsed UNGATED jobs; a vref without t_d gets
# jobs that do not run and carry the reason as their problem.
proc cmprestart::gated_jobs {o sz ungated} {
    set jobs {}
    foreach u $ungated {
        set vref [dict get $u vref]
        lassign [delay $u] td why
        foreach f [dict get $o fractions] {
            set job [dict create vref $vref mode gated f $f td $td \
                         dir [file join [dict get $o outdir] v${vref}_f$f] \
                         figures [cs::bench::freeze_figures gated]]
            if {$td eq ""} {
                dict set job problem "no ungated delay: $why"
                dict set job values {}
                dict set job seconds 0
            } else {
                dict set job deck [cs::bench::freeze_deck [dict get $o netlist] $sz [dict get $o corner] \
                                       [dict get $o temp] [dict get $o kx] $vref $f $td]
            }
            lappend jobs $job
        }
    }
    return $jobs
}

# cmprestart::run JOBS J TIMEOUT -- run and parse the JOBS that have a deck;
# the others are kept as they are.
proc cmprestart::run {jobs j timeout} {
    set torun {}
    foreach job $jobs {
        if {[dict exists $job deck]} {lappend torun $job}
    }
    set done {}
    if {[llength $torun]} {
        set done [cs::bench::run_decks $torun $j $timeout [namespace current]::result]
    }
    set out {}
    set k 0
    foreach job $jobs {
        if {[dict exists $job deck]} {lappend out [lindex $done $k]; incr k} else {lappend out $job}
    }
    return $out
}

# cmprestart::result JOB -- JOB with figures parsed (cs::ngspice::result),
# as the comparator test reads its decks; restart_edge_in_stop and
# comp_sense must be one of their values.
proc cmprestart::result {job} {
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                -allowed {comp_sense {-1 1} restart_edge_in_stop {0 1}}]
}

# cmprestart::at JOB -- where a row is: "vref V f F" or "vref V ungated".
proc cmprestart::at {job} {
    if {[dict get $job mode] eq "ungated"} {return "vref [dict get $job vref] ungated"}
    return "vref [dict get $job vref] f [dict get $job f]"
}

# cmprestart::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc cmprestart::judge {jobs} {
    set max_pct $cs::bench::restart_shift_pct
    set fails {}
    foreach job $jobs {
        if {[dict get $job mode] eq "ungated"} {
            lassign [delay $job] td why
            if {$td eq ""} {lappend fails "[at $job]: $why"}
            continue
        }
        if {[dict get $job problem] ne ""} {
            lappend fails "[at $job]: cannot run: [dict get $job problem]"
            continue
        }
        set v [dict get $job values]
        if {[dict get $v restart_err_pct] > $max_pct} {
            lappend fails [format "%s: restart_err_pct = %.4g is above %g %% (restart_err_ns = %.4g%s)" \
                               [at $job] [dict get $v restart_err_pct] $max_pct [dict get $v restart_err_ns] \
                               [expr {[dict get $v restart_edge_in_stop] == 1 ? ", the edge came during the stop" : ""}]]
        }
    }
    return $fails
}

# cmprestart::worst JOBS -- the gated job with the largest restart_err_pct,
# or "" when no gated job has a value.
proc cmprestart::worst {jobs} {
    set w ""
    foreach job $jobs {
        if {[dict get $job mode] ne "gated" || ![dict exists $job values restart_err_pct]} continue
        if {$w eq "" || [dict get $job values restart_err_pct] > [dict get $w values restart_err_pct]} {
            set w $job
        }
    }
    return $w
}

# cmprestart::table JOBS -- the parsed gated JOBS as a text table,
# "-" where a value is missing; expect_ns is the ungated remaining delay
# (1 - f) t_d, after_ns the edge's time after the release.
proc cmprestart::table {jobs} {
    set fmt "%-6s %-5s %8s %10s %10s %15s %15s %8s %7s"
    set out [format $fmt vref f t_d_ns expect_ns after_ns restart_err_ns restart_err_pct in_stop seconds]\n
    foreach job $jobs {
        if {[dict get $job mode] ne "gated"} continue
        set f [dict get $job f]
        set td [dict get $job td]
        set row [list [dict get $job vref] $f]
        if {$td eq ""} {lappend row - -} else {
            lappend row [format %.4f $td] [format %.4f [expr {(1 - $f) * $td}]]
        }
        if {[dict exists $job values restart_err_ns]} {
            set e [dict get $job values restart_err_ns]
            lappend row [format %.4f [expr {$e + (1 - $f) * $td}]] [format %.4f $e] \
                [format %.3f [dict get $job values restart_err_pct]] \
                [format %d [expr {int([dict get $job values restart_edge_in_stop])}]]
        } else {
            lappend row - - - -
        }
        lappend row [format %.1f [dict get $job seconds]]
        append out [format $fmt {*}$row]\n
    }
    return $out
}

# cmprestart::main ARGS -- run, print, and return the exit status.
proc cmprestart::main {argv} {
    variable script
    set max_pct $cs::bench::restart_shift_pct
    set rc [cs::bench::script_start $script $argv {
        set o [options {*}$argv]
        set sz [cs::sizing::read [dict get $o sizing]]
        set ungated [ungated_jobs $o $sz]
    }]
    if {$rc ne ""} {return $rc}
    puts [format "comparator_restart: %s, %s %s C, kx %s, T = %s ns, vrefs {%s}, fractions {%s}, -j %d" \
              [dict get $o netlist] [dict get $o corner] [dict get $o temp] [dict get $o kx] \
              [dict get $o period] [dict get $o vrefs] [dict get $o fractions] [dict get $o j]]
    set t0 [clock milliseconds]
    set ungated [run $ungated [dict get $o j] [dict get $o timeout]]
    if {[catch {gated_jobs $o $sz $ungated} gated]} {
        puts stderr $gated
        return 1
    }
    set gated [run $gated [dict get $o j] [dict get $o timeout]]
    set jobs [concat $ungated $gated]
    puts -nonewline [table $gated]
    foreach line [cs::bench::op_notes $jobs] {puts $line}
    set w [worst $gated]
    if {$w ne ""} {
        puts [format "worst: %s, restart_err_pct = %.3f (restart_err_ns = %.4f)" \
                  [at $w] [dict get $w values restart_err_pct] [dict get $w values restart_err_ns]]
    }
    set fails [judge $jobs]
    foreach f $fails {puts "FAIL: $f"}
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set n [expr {[llength $ungated] + [llength $gated]}]
    if {[llength $fails]} {
        puts [format "comparator_restart: FAIL, %d of %d rows failed (%.1f s)" [llength $fails] $n $wall]
        return 1
    }
    puts [format "comparator_restart: PASS, %d decks, every restart_err_pct <= %g %% (%.1f s)" $n $max_pct $wall]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cmprestart::main $argv]
}
