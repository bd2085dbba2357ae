# comparator_restart.tcl -- the comparator's freeze-and-restart check (second
# review, case 1; issue 13): at each vref, an ungated deck measures the
# delay t_d, then one gated deck per hold and fraction f stops the ramp (and
# raises FRZ) for the hold from the crossing plus f t_d
# (cs::bench::freeze_deck), and prints how far the first OUT edge after the
# release lies from its ungated position, in ns and in % of the stage's
# period T at the corner. Prints a table. Exit status 1 when any
# restart_err_pct is above the specification's restart_shift limit
# (restart_shift_pct of the bench conditions), or a value is missing: an
# ungated deck with a wrong sense or no edge within 3 ns, a bias at its
# zero-current state (-bias), or a deck that cannot run (no ngspice, a
# crash, an error in its log, an initial node voltage far outside the
# supply, a missing or unparsed value, a time-out). Exit status 2 on a bad
# option, a constgm.json that cannot be read or lacks the corner.
#
#   tclsh checks/comparator_restart.tcl -netlist PATH ?-corner tt? ?-temp 27?
#       ?-res nom? ?-kx 1.0 | -bias BIASNETLIST? ?-sizing tests/cases/comparator.size?
#       ?-constgm build/size/constgm.json?
#       ?-outdir build/bench/restart_CORNER_TEMP_kxKX? ?-j 4? ?-timeout 600?
#       ?-vrefs {0.74 0.9 1.29}? ?-holds {50 500}? ?-fractions {0.1 0.3 0.5 0.7 0.9 0.95}?
#
#   tclsh checks/comparator_restart.tcl -help      this text
#
# -res nom|low|high: the resistors at their nominal value or at the low or
# high skew. -corner, -temp and -res name a corner of the specification
# (tt_27, tt_m40, ss_125_rclow, ff_m40_rchigh); T there is the typical
# 18.2 ns scaled by R_b at the corner over R_b at tt_27 (the bias
# predictions of -constgm) and by the MiM capacitance ratio at the corner's
# cap skew, except at ss_125_rclow (the plan's 13.4 ns, until the stage
# exists); the first line prints T and where it came from.
# VBN: without -bias, from the ideal reference (the sizing's vbn_ref fed
# with kx times its ibias_ua; -kx default 1.0); with -bias, from the bias
# cell of BIASNETLIST (a file with .subckt bias) on its own supply, at the
# corner's own current: -kx is then not used and giving both stops (exit
# 2), -sizing is not read, and every deck also prints idd_bias_ua; the
# default folder is then build/bench/restart_CORNER_TEMP_bias (with _rRES
# appended for a resistor skew, in either case).
# -holds: the stops' lengths (ns); every fraction runs at every hold. One
# ungated deck per vref, as long as the longest gated one: with the freeze
# decks' max step (freeze_tmax_ns) t_d does not depend on the run's length
# (0.733978 ns in 60 and 510 ns decks at the print step, 0.735373 ns in
# both at 0.03 ns; tt 27 C, schematic netlist, runs of 2026-12-20), so each
# gated row's t_d is its vref's one ungated deck's.
# Relative paths are from the current folder; the defaults are in the
# project. The limit, the fractions, the holds, the max step and the periods
# are the package's bench conditions (lib/coordsize/conditions.tcl); the
# decks run through the package's runner (cs::ngspice).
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
# with one line on an unknown option, a missing value or a bad value, and
# on a constgm.json that cannot be read or lacks the corner.
proc cmprestart::options {args} {
    variable root
    set defaults [dict create netlist "" corner tt temp 27 res nom kx "" bias "" \
                      sizing [file join $root tests cases comparator.size] \
                      constgm [file join $root build size constgm.json] outdir "" j 4 timeout 600 \
                      vrefs $cs::bench::vrefs holds $cs::bench::freeze_holds_ns \
                      fractions $cs::bench::freeze_fractions]
    set o [cs::bench::vbn_options comparator_restart restart $defaults $args]
    if {[dict get $o bias] eq ""} {cs::bench::check_number "comparator_restart: -kx" [dict get $o kx]}
    foreach k {vrefs holds fractions} {
        if {[catch {llength [dict get $o $k]} n] || $n < 1} {
            cs::fail "comparator_restart: -$k is empty"
        }
    }
    foreach f [dict get $o fractions] {
        if {![string is double -strict $f] || $f < 0 || $f >= 1} {
            cs::fail "comparator_restart: fraction '$f' is outside 0 <= f < 1"
        }
    }
    foreach h [dict get $o holds] {
        if {![string is double -strict $h] || [regexp -nocase {nan|inf} $h] || $h <= 0} {
            cs::fail "comparator_restart: hold '$h' is not a positive number of ns"
        }
    }
    # T at the corner; also checks the corner, the temperature and constgm.json
    set p [cs::bench::freeze_period_at [dict get $o corner] [dict get $o temp] [dict get $o res] \
               [dict get $o constgm]]
    dict set o period [dict get $p period]
    dict set o period_how [dict get $p how]
    dict set o spec_corner [dict get $p corner]
    return $o
}

# cmprestart::sizing OPTS -- the sizing dict that comparator_dut reads, or
# {} with -bias (the bias cell sets VBN).
proc cmprestart::sizing {o} {
    if {[dict get $o bias] ne ""} {return {}}
    return [cs::sizing::read [dict get $o sizing]]
}

# cmprestart::deck OPTS SIZING VREF HOLD ?F TD? -- a freeze deck with the
# check's options.
proc cmprestart::deck {o sz vref hold args} {
    cs::bench::freeze_deck [dict get $o netlist] $sz [dict get $o corner] [dict get $o temp] \
        [expr {[dict get $o bias] eq "" ? [dict get $o kx] : ""}] $vref {*}$args \
        -res [dict get $o res] -bias [dict get $o bias] -hold $hold -constgm [dict get $o constgm]
}

# cmprestart::ungated_jobs OPTS SIZING -- one ungated deck per vref, as
# long as a gated deck of the longest hold.
proc cmprestart::ungated_jobs {o sz} {
    set hold [tcl::mathfunc::max {*}[dict get $o holds]]
    set jobs {}
    foreach vref [dict get $o vrefs] {
        lappend jobs [dict create vref $vref mode ungated f - hold $hold deck [deck $o $sz $vref $hold] \
                          dir [file join [dict get $o outdir] v${vref}_ungated] \
                          figures [cs::bench::freeze_figures ungated [dict get $o bias]]]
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

# cmprestart::gated_jobs OPTS SIZING UNGATED -- one gated deck per vref,
# hold and fraction, with t_d from the parsed UNGATED job of its vref; a
# vref without t_d gets jobs that do not run and carry the reason as their
# problem.
proc cmprestart::gated_jobs {o sz ungated} {
    set jobs {}
    foreach u $ungated {
        set vref [dict get $u vref]
        lassign [delay $u] td why
        foreach hold [dict get $o holds] {
            foreach f [dict get $o fractions] {
                set job [dict create vref $vref mode gated hold $hold f $f td $td \
                             dir [file join [dict get $o outdir] v${vref}_h${hold}_f$f] \
                             figures [cs::bench::freeze_figures gated [dict get $o bias]]]
                if {$td eq ""} {
                    dict set job problem "no ungated delay: $why"
                    dict set job values {}
                    dict set job seconds 0
                } else {
                    dict set job deck [deck $o $sz $vref $hold $f $td]
                }
                lappend jobs $job
            }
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

# cmprestart::at JOB -- where a row is: "vref V hold H f F" or "vref V ungated".
proc cmprestart::at {job} {
    if {[dict get $job mode] eq "ungated"} {return "vref [dict get $job vref] ungated"}
    return "vref [dict get $job vref] hold [dict get $job hold] f [dict get $job f]"
}

# cmprestart::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc cmprestart::judge {jobs} {
    set max_pct $cs::bench::restart_shift_pct
    set fails {}
    foreach job $jobs {
        if {[dict get $job problem] eq "" && [dict exists $job values idd_bias_ua] && \
                [dict get $job values idd_bias_ua] < $cs::bench::bias_idd_min_ua} {
            lappend fails [format "%s: the bias draws %.4g uA, under %g uA: its zero-current state" \
                               [at $job] [dict get $job values idd_bias_ua] $cs::bench::bias_idd_min_ua]
        }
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

# cmprestart::worst JOBS -- the gated job with the largest restart_err_pct
# over every hold and fraction, or "" when no gated job has a value.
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
    set fmt "%-6s %-7s %-5s %8s %10s %10s %15s %15s %8s %7s"
    set out [format $fmt vref hold_ns f t_d_ns expect_ns after_ns restart_err_ns restart_err_pct in_stop seconds]\n
    foreach job $jobs {
        if {[dict get $job mode] ne "gated"} continue
        set f [dict get $job f]
        set td [dict get $job td]
        set row [list [dict get $job vref] [dict get $job hold] $f]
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

# cmprestart::ungated_lines JOBS -- a line per ungated job: its t_d, the
# run's length, the bias's current where printed, and its seconds.
proc cmprestart::ungated_lines {jobs} {
    set out {}
    foreach job $jobs {
        if {[dict get $job mode] ne "ungated"} continue
        set v [expr {[dict exists $job values] ? [dict get $job values] : {}}]
        set td [expr {[dict exists $v comp_delay_ns] ? [format "%.4f ns" [dict get $v comp_delay_ns]] : "-"}]
        set ib [expr {[dict exists $v idd_bias_ua] ? [format ", idd_bias_ua %.2f" [dict get $v idd_bias_ua]] : ""}]
        lappend out [format "ungated: vref %s, t_d %s (a run as long as the %s ns hold's)%s, %.1f s" \
                         [dict get $job vref] $td [dict get $job hold] $ib [dict get $job seconds]]
    }
    return $out
}

# cmprestart::main ARGS -- run, print, and return the exit status.
proc cmprestart::main {argv} {
    variable script
    set max_pct $cs::bench::restart_shift_pct
    set rc [cs::bench::script_start $script $argv {
        set o [options {*}$argv]
        set sz [sizing $o]
        set ungated [ungated_jobs $o $sz]
    }]
    if {$rc ne ""} {return $rc}
    puts [format "comparator_restart: %s, %s %s C (%s), %s%s, T = %s ns (%s), vrefs {%s}, holds {%s} ns, fractions {%s}, -j %d" \
              [dict get $o netlist] [dict get $o corner] [dict get $o temp] [dict get $o spec_corner] \
              [dict get $o vbn] [dict get $o rtag] [dict get $o period] [dict get $o period_how] \
              [dict get $o vrefs] [dict get $o holds] [dict get $o fractions] [dict get $o j]]
    set t0 [clock milliseconds]
    set ungated [run $ungated [dict get $o j] [dict get $o timeout]]
    if {[catch {gated_jobs $o $sz $ungated} gated]} {
        puts stderr $gated
        return 1
    }
    set gated [run $gated [dict get $o j] [dict get $o timeout]]
    set jobs [concat $ungated $gated]
    puts -nonewline [table $gated]
    foreach line [ungated_lines $ungated] {puts $line}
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
