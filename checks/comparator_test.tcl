# comparator_test.tcl -- the comparator's polarity, delay, freeze and enable
# test: runs the cs::bench comparator decks (ramp, freeze and disable modes
# at each vref) on one netlist, each ngspice run in its own folder, and
# prints a table. Exit status 1 on any failure: a wrong sense (a line that
# says "wrong sense"), no OUT edge within the window, an edge under freeze,
# idd_off above the leakage limit, or a deck that cannot run (no ngspice, a
# crash, an error in its log, an initial node voltage far outside the
# supply, a missing or unparsed value, a time-out).
# The delay is printed only, unless -delay_max is given (ns, or "budget":
# cmp_delay_max_ns of the conditions table): a delay above it then fails
# too; signoff judges comp_delay.
#
#   tclsh checks/comparator_test.tcl -netlist PATH ?-corner tt? ?-temp 27?
#       ?-res nom? ?-kx 1.0 | -bias BIASNETLIST? ?-sizing tests/cases/comparator.size?
#       ?-outdir build/bench/comparator_CORNER_TEMP_kxKX?
#       ?-j 4? ?-timeout 600? ?-vrefs {0.74 0.9 1.29}? ?-modes {ramp freeze disable}?
#       ?-delay_max NS|budget?
#
#   tclsh checks/comparator_test.tcl -help      this text
#
# -res nom|low|high: the resistors at their nominal value or at the low or
# high skew (the specification's rc corners, such as ss_125_rclow).
# VBN: without -bias, from the ideal reference (the sizing's vbn_ref fed
# with kx times its ibias_ua; -kx default 1.0); with -bias, from the bias
# cell of BIASNETLIST (a file with .subckt bias, ports VDD VSS VBP VBN VRB
# in any order) on its own supply, at the corner's own current: -kx is then
# not used and giving both stops (exit 2). With -bias every deck also
# prints the bias's supply current idd_bias_ua, and one under
# bias_idd_min_ua (the bias at its zero-current state) fails; the default
# folder is then build/bench/comparator_CORNER_TEMP_bias (with _rRES
# appended for a resistor skew, in either case).
# Relative paths are from the current folder; the defaults are in the
# project. The bench conditions (vrefs, the delay window, the leakage limit)
# are the package's table (lib/coordsize/conditions.tcl); the decks run
# through the package's runner (cs::ngspice). Exit status 2 on a bad option.
# Sourced (by tests), it only defines its procs.

set cmptest_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cmptest_root lib]] < 0} {
    lappend auto_path [file join $cmptest_root lib]
}
package require coordsize

namespace eval cmptest {
    variable root $::cmptest_root
    variable script [file normalize [info script]]
}

# cmptest::options ARGS -- the options as a dict, defaults filled in; stop
# with one line on an unknown option, a missing value or a bad value.
proc cmptest::options {args} {
    set defaults [dict create netlist "" corner tt temp 27 res nom kx "" bias "" \
                      sizing [file join $cmptest::root tests cases comparator.size] outdir "" j 4 timeout 600 \
                      vrefs $cs::bench::vrefs modes $cs::bench::modes delay_max ""]
    set o [cs::bench::vbn_options comparator_test comparator $defaults $args]
    foreach k {vrefs modes} {
        if {[catch {llength [dict get $o $k]} n] || $n < 1} {
            cs::fail "comparator_test: -$k is empty: no deck would run"
        }
    }
    foreach m [dict get $o modes] {
        if {$m ni $cs::bench::modes} {cs::fail "comparator_test: unknown mode '$m'"}
    }
    if {[dict get $o delay_max] eq "budget"} {dict set o delay_max $cs::bench::cmp_delay_max_ns}
    if {[dict get $o delay_max] ne ""} {
        cs::bench::check_number "comparator_test: -delay_max" [dict get $o delay_max]
        if {[dict get $o delay_max] <= 0 || [dict get $o delay_max] >= $cs::bench::window_ns} {
            cs::fail "comparator_test: -delay_max [dict get $o delay_max] is not inside the window of 0 to $cs::bench::window_ns ns"
        }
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
                          [dict get $o temp] [dict get $o kx] $vref $mode \
                          -res [dict get $o res] -bias [dict get $o bias]]
            lappend jobs [dict create vref $vref mode $mode deck $deck \
                              dir [file join [dict get $o outdir] v${vref}_$mode] delay_max [dict get $o delay_max] \
                              figures [cs::bench::comparator_figures $mode [dict get $o bias]]]
        }
    }
    return $jobs
}

# cmptest::result JOB -- JOB with figures parsed (cs::ngspice::result): a
# run that exits non-zero, logs an error (a failed measure aside), starts
# from a node far outside the supply, or prints a figure missing, unparsed
# or (comp_sense, frz_edge) none of its values, gives a problem.
proc cmptest::result {job} {
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                -allowed {comp_sense {-1 1} frz_edge {0 1}}]
}

# cmptest::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc cmptest::judge {jobs} {
    set leak_ua $cs::bench::leak_ua
    set fails {}
    foreach job $jobs {
        set at "vref [dict get $job vref] [dict get $job mode]"
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set v [dict get $job values]
        if {[dict exists $v idd_bias_ua] && [dict get $v idd_bias_ua] < $cs::bench::bias_idd_min_ua} {
            lappend fails [format "%s: the bias draws %.4g uA, under %g uA: its zero-current state" \
                               $at [dict get $v idd_bias_ua] $cs::bench::bias_idd_min_ua]
        }
        switch -- [dict get $job mode] {
            ramp {
                if {[dict get $v comp_sense] != 1} {
                    lappend fails "$at: wrong sense (comp_sense = [format %g [dict get $v comp_sense]])"
                } elseif {[dict get $v comp_delay_ns] >= $cs::bench::window_ns} {
                    lappend fails "$at: no OUT edge within $cs::bench::window_ns ns of the crossing"
                } elseif {[dict exists $job delay_max] && [dict get $job delay_max] ne "" && \
                              [dict get $v comp_delay_ns] > [dict get $job delay_max]} {
                    lappend fails [format "%s: comp_delay_ns = %.4g is above -delay_max %g ns" \
                                       $at [dict get $v comp_delay_ns] [dict get $job delay_max]]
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
# does not print a figure; a column idd_bias_ua when a deck prints it.
proc cmptest::table {jobs} {
    set cols {comp_sense comp_delay_ns frz_edge idd_on_ua idd_off_ua}
    set fmt "%-6s %-8s %10s %13s %8s %9s %10s"
    if {[llength [lsearch -all [lmap j $jobs {dict exists $j values idd_bias_ua}] 1]]} {
        lappend cols idd_bias_ua
        append fmt " %11s"
    }
    append fmt " %7s"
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
                    idd_bias_ua   {lappend row [format %.2f $x]}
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

# cmptest::main ARGS -- run, print, and return the exit status (cs::bench::check_main).
proc cmptest::main {argv} {
    variable script
    return [cs::bench::check_main [namespace current] comparator_test $script $argv \
                "%s, %s %s C, %s%s" {netlist corner temp vbn rtag}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cmptest::main $argv]
}
