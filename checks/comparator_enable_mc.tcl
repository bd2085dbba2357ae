# comparator_enable_mc.tcl -- the comparator's enable from its off state
# on mismatch samples: with VBN from the bias cell's netlist, two
# comparators of one netlist on it (cs::bench::enable_mc_deck), one deck
# per seed and mode, each ngspice run in its own folder; prints a table
# (false_rise, dec_peak_v, pre_out_v), the count of samples whose OUT rose
# in each mode and the greatest dec_peak_v of the others, and judges:
#   - an OUT above VDD/2 after the enable, with INP held at 0 V, far under
#     INN, fails (a decision with no crossing);
#   - in half and idle mode, an OUT not above VDD/2 before EN falls fails
#     (the deck did not start from a decision);
#   - a deck that cannot run (no ngspice, a crash, an error in its log, a
#     missing or unparsed value, a time-out, an operating point outside
#     the supply by every method) fails.
# Exit status 1 on a failure, 2 on a bad option.
#
#   tclsh checks/comparator_enable_mc.tcl -netlist PATH -bias BIASNETLIST
#       ?-corner fs? ?-temp -40? ?-res nom? ?-vref 0.74? ?-seeds {1 2 3 ...}?
#       ?-modes {dc half}? ?-constgm build/size/constgm.json?
#       ?-outdir build/bench/enable_mc_CORNER_TEMP? ?-j 4? ?-timeout 900?
#
#   tclsh checks/comparator_enable_mc.tcl -help      this text
#
# -seeds: the mismatch samples (.options seed=N, positive integers, each
# once; by default 1 to enable_mc_seeds, the characterisation's count);
# -constgm: the bias predictions that set T at the corner for half
# mode (cs::bench::freeze_period). The conditions (VREF, R_th, the ramp
# capacitor, the idle) are the package's table (lib/coordsize/
# conditions.tcl); the decks run through the package's runner
# (cs::ngspice). Relative paths are from the current folder. Sourced (by
# tests), it only defines its procs.

set cmpmc_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cmpmc_root lib]] < 0} {
    lappend auto_path [file join $cmpmc_root lib]
}
package require coordsize

namespace eval cmpmc {
    variable root $::cmpmc_root
    variable script [file normalize [info script]]
}

# cmpmc::options ARGS -- the options as a dict, defaults filled in; stop
# with one line on an unknown option, a missing value or a bad value.
proc cmpmc::options {args} {
    variable root
    set defaults [dict create netlist "" bias "" corner fs temp -40 res nom vref $cs::bench::enable_mc_vref \
                      seeds "" modes {dc half} constgm [file join $root build size constgm.json] \
                      outdir "" j 4 timeout 900]
    set o [cs::bench::bias_options comparator_enable_mc enable_mc $defaults $args]
    set seeds [dict get $o seeds]
    if {$seeds eq ""} {
        # the characterisation's samples, seeds 1 to enable_mc_seeds
        for {set i 1} {$i <= $cs::bench::enable_mc_seeds} {incr i} {lappend seeds $i}
        dict set o seeds $seeds
    }
    if {[catch {llength $seeds} n] || $n < 1} {
        cs::fail "comparator_enable_mc: -seeds is not a list: '$seeds'"
    }
    foreach s $seeds {
        if {![string is integer -strict $s] || $s < 1} {
            cs::fail "comparator_enable_mc: -seeds holds '$s', not a positive integer"
        }
    }
    if {[llength [lsort -unique -integer $seeds]] != $n} {
        cs::fail "comparator_enable_mc: -seeds names a seed twice: '$seeds'"
    }
    set modes [dict get $o modes]
    if {[catch {llength $modes} m] || $m < 1} {
        cs::fail "comparator_enable_mc: -modes is empty: no deck would run"
    }
    foreach mode $modes {
        if {$mode ni $cs::bench::enable_mc_modes} {
            cs::fail "comparator_enable_mc: -modes holds '$mode' (modes: $cs::bench::enable_mc_modes)"
        }
    }
    cs::bench::check_number vref [dict get $o vref]
    dict set o period ""
    if {"half" in $modes} {
        dict set o period [cs::bench::freeze_period [dict get $o corner] [dict get $o temp] \
                               [dict get $o res] [dict get $o constgm]]
    }
    return $o
}

# cmpmc::jobs OPTS -- one job per mode and seed: mode, seed, its folder,
# its deck and the figures it prints.
proc cmpmc::jobs {o} {
    set jobs {}
    foreach mode [dict get $o modes] {
        foreach seed [dict get $o seeds] {
            lappend jobs [dict create mode $mode seed $seed \
                              deck [cs::bench::enable_mc_deck [dict get $o netlist] [dict get $o bias] \
                                        [dict get $o corner] [dict get $o temp] [dict get $o res] \
                                        [dict get $o vref] $mode $seed [dict get $o period]] \
                              dir [file join [dict get $o outdir] ${mode}_s$seed] \
                              figures [cs::bench::enable_mc_figures $mode]]
        }
    }
    return $jobs
}

# cmpmc::result JOB -- JOB with its figures parsed (cs::ngspice::result).
proc cmpmc::result {job} {
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                -allowed {false_rise {0 1}}]
}

# cmpmc::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc cmpmc::judge {jobs} {
    set half [expr {$cs::bench::vdd / 2.0}]
    set fails {}
    foreach job $jobs {
        set at "[dict get $job mode] seed [dict get $job seed]"
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set v [dict get $job values]
        if {[dict exists $v pre_out_v] && [dict get $v pre_out_v] <= $half} {
            lappend fails [format "%s: OUT %.3g V before the disable: no decision to start from" \
                               $at [dict get $v pre_out_v]]
            continue
        }
        if {[dict get $v false_rise] != 0} {
            lappend fails [format "%s: OUT rose after the enable with INP far under INN (dec peak %.3f V)" \
                               $at [dict get $v dec_peak_v]]
        }
    }
    return $fails
}

# cmpmc::summary JOBS -- a line per mode: the samples whose OUT rose, of
# those that ran, and the greatest dec_peak_v of the others ("-" if none).
proc cmpmc::summary {jobs} {
    set out {}
    set modes {}
    foreach job $jobs {
        if {[dict get $job mode] ni $modes} {lappend modes [dict get $job mode]}
    }
    foreach mode $modes {
        set ran 0
        set rose 0
        set peak ""
        foreach job $jobs {
            if {[dict get $job mode] ne $mode || [dict get $job problem] ne ""} continue
            incr ran
            set v [dict get $job values]
            if {[dict get $v false_rise] != 0} {
                incr rose
            } elseif {$peak eq "" || [dict get $v dec_peak_v] > $peak} {
                set peak [dict get $v dec_peak_v]
            }
        }
        lappend out [format "%s: OUT rose in %d of %d samples; greatest dec peak of the others %s" \
                         $mode $rose $ran [expr {$peak eq "" ? "-" : [format "%.3f V" $peak]}]]
    }
    return $out
}

# cmpmc::table JOBS -- the parsed JOBS as a text table; "-" where a deck
# prints no such figure.
proc cmpmc::table {jobs} {
    set fmt "%-5s %5s %10s %10s %9s %7s"
    set out [format $fmt mode seed false_rise dec_peak_v pre_out_v seconds]\n
    foreach job $jobs {
        set v [expr {[dict exists $job values] ? [dict get $job values] : {}}]
        set row [list [dict get $job mode] [dict get $job seed]]
        lappend row [expr {[dict exists $v false_rise] ? [format %d [expr {int([dict get $v false_rise])}]] : "-"}]
        lappend row [expr {[dict exists $v dec_peak_v] ? [format %.3f [dict get $v dec_peak_v]] : "-"}]
        lappend row [expr {[dict exists $v pre_out_v] ? [format %.3f [dict get $v pre_out_v]] : "-"}]
        lappend row [format %.1f [dict get $job seconds]]
        append out [format $fmt {*}$row]\n
    }
    return $out
}

# cmpmc::notes JOBS -- the summary lines, printed after the table.
proc cmpmc::notes {jobs} {
    return [summary $jobs]
}

# cmpmc::main ARGS -- run, print, and return the exit status (cs::bench::check_main).
proc cmpmc::main {argv} {
    variable script
    return [cs::bench::check_main [namespace current] comparator_enable_mc $script $argv \
                "%s, VBN from bias %s, %s %s C%s, VREF %s V" {netlist bias corner temp rtag vref}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cmpmc::main $argv]
}
