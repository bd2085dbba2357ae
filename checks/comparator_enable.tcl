# comparator_enable.tcl -- the comparator's enable check (design review
# finding L3): with VBN from the bias cell's netlist, two comparators of
# one netlist on it (cs::bench::enable_deck), at each vref the four decks
# settled, enable, nb_rise and nb_fall, each ngspice run in its own folder;
# prints a table and judges:
#   - settled: an OUT edge of the right sense within the window;
#   - enable (EN rising enable_lead_ns before the crossing): the delay
#     within enable_delay_pct of the settled delay at the same vref;
#   - nb_rise, nb_fall (the neighbour's EN rising or falling at the
#     crossing): the delay within neighbour_shift_pct of the settled delay;
#   - a deck that cannot run (no ngspice, a crash, an error in its log, a
#     missing or unparsed value, a time-out), or a settled delay missing
#     for a vref, fails.
# VBN's deviation after each edge and its settling time to vbn_settle_pct
# are printed, not judged. Exit status 1 on a failure, 2 on a bad option.
#
#   tclsh checks/comparator_enable.tcl -netlist PATH -bias BIASNETLIST
#       ?-corner tt? ?-temp 27? ?-res nom?
#       ?-outdir build/bench/enable_CORNER_TEMP? ?-j 4? ?-timeout 600?
#       ?-vrefs {0.74 0.9 1.29}?
#
#   tclsh checks/comparator_enable.tcl -help      this text
#
# The conditions (lead, edges, limits) are the package's table
# (lib/coordsize/conditions.tcl); the decks run through the package's
# runner (cs::ngspice). Relative paths are from the current folder.
# Sourced (by tests), it only defines its procs.

set cmpen_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $cmpen_root lib]] < 0} {
    lappend auto_path [file join $cmpen_root lib]
}
package require coordsize

namespace eval cmpen {
    variable root $::cmpen_root
    variable script [file normalize [info script]]
}

# cmpen::options ARGS -- the options as a dict, defaults filled in; stop
# with one line on an unknown option, a missing value or a bad value.
proc cmpen::options {args} {
    set defaults [dict create netlist "" bias "" corner tt temp 27 res nom outdir "" j 4 timeout 600 \
                      vrefs $cs::bench::vrefs]
    set o [cs::bench::bias_options comparator_enable enable $defaults $args]
    if {[catch {llength [dict get $o vrefs]} n] || $n < 1} {
        cs::fail "comparator_enable: -vrefs is empty: no deck would run"
    }
    return $o
}

# cmpen::jobs OPTS -- one job per vref and mode: vref, mode, its folder,
# its deck and the figures it prints.
proc cmpen::jobs {o} {
    set jobs {}
    foreach vref [dict get $o vrefs] {
        foreach mode $cs::bench::enable_modes {
            lappend jobs [dict create vref $vref mode $mode \
                              deck [cs::bench::enable_deck [dict get $o netlist] [dict get $o bias] \
                                        [dict get $o corner] [dict get $o temp] [dict get $o res] $vref $mode] \
                              dir [file join [dict get $o outdir] v${vref}_$mode] \
                              figures [cs::bench::enable_figures $mode]]
        }
    }
    return $jobs
}

# cmpen::result JOB -- JOB with its figures parsed (cs::ngspice::result).
proc cmpen::result {job} {
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                -allowed {comp_sense {-1 1}}]
}

# cmpen::shift_pct D D0 -- 100 (D - D0) / D0.
proc cmpen::shift_pct {d d0} {
    return [expr {100.0 * ($d - $d0) / $d0}]
}

# cmpen::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc cmpen::judge {jobs} {
    set window $cs::bench::window_ns
    set fails {}
    # the settled delay of each vref, where its deck gave one
    set settled [dict create]
    foreach job $jobs {
        if {[dict get $job mode] ne "settled" || [dict get $job problem] ne ""} continue
        set v [dict get $job values]
        if {[dict get $v comp_sense] == 1 && [dict get $v comp_delay_ns] < $window} {
            dict set settled [dict get $job vref] [dict get $v comp_delay_ns]
        }
    }
    foreach job $jobs {
        set vref [dict get $job vref]
        set mode [dict get $job mode]
        set at "vref $vref $mode"
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set v [dict get $job values]
        if {[dict get $v comp_sense] != 1} {
            lappend fails "$at: wrong sense (comp_sense = [format %g [dict get $v comp_sense]])"
            continue
        }
        if {[dict get $v comp_delay_ns] >= $window} {
            lappend fails "$at: no OUT edge within $window ns of the crossing"
            continue
        }
        if {$mode eq "settled"} continue
        if {![dict exists $settled $vref]} {
            lappend fails "$at: no settled delay at vref $vref to hold it against"
            continue
        }
        set limit [expr {$mode eq "enable" ? $cs::bench::enable_delay_pct : $cs::bench::neighbour_shift_pct}]
        set s [shift_pct [dict get $v comp_delay_ns] [dict get $settled $vref]]
        if {abs($s) > $limit} {
            lappend fails [format "%s: delay %.4g ns is %+.2f %% of the settled %.4g ns (limit %g %%)" \
                               $at [dict get $v comp_delay_ns] $s [dict get $settled $vref] $limit]
        }
    }
    return $fails
}

# cmpen::table JOBS -- the parsed JOBS as a text table with each delay's
# shift against the settled delay of its vref; "-" where a deck prints no
# such figure.
proc cmpen::table {jobs} {
    set settled [dict create]
    foreach job $jobs {
        if {[dict get $job mode] eq "settled" && [dict exists $job values comp_delay_ns]} {
            dict set settled [dict get $job vref] [dict get $job values comp_delay_ns]
        }
    }
    set fmt "%-6s %-8s %10s %13s %9s %11s %14s %11s %7s"
    set out [format $fmt vref mode comp_sense comp_delay_ns shift_% vbn_dev_mv vbn_settle_ns idd_bias_ua seconds]\n
    foreach job $jobs {
        set row [list [dict get $job vref] [dict get $job mode]]
        set v [expr {[dict exists $job values] ? [dict get $job values] : {}}]
        lappend row [expr {[dict exists $v comp_sense] ? [format %d [expr {int([dict get $v comp_sense])}]] : "-"}]
        lappend row [expr {[dict exists $v comp_delay_ns] ? [format %.4f [dict get $v comp_delay_ns]] : "-"}]
        if {[dict get $job mode] ne "settled" && [dict exists $v comp_delay_ns] && [dict exists $settled [dict get $job vref]]} {
            lappend row [format %+.2f [shift_pct [dict get $v comp_delay_ns] [dict get $settled [dict get $job vref]]]]
        } else {
            lappend row -
        }
        lappend row [expr {[dict exists $v vbn_dev_mv] ? [format %.3f [dict get $v vbn_dev_mv]] : "-"}]
        lappend row [expr {[dict exists $v vbn_settle_ns] ? [format %.3f [dict get $v vbn_settle_ns]] : "-"}]
        lappend row [expr {[dict exists $v idd_bias_ua] ? [format %.2f [dict get $v idd_bias_ua]] : "-"}]
        lappend row [format %.1f [dict get $job seconds]]
        append out [format $fmt {*}$row]\n
    }
    return $out
}

# cmpen::main ARGS -- run, print, and return the exit status (cs::bench::check_main).
proc cmpen::main {argv} {
    variable script
    return [cs::bench::check_main [namespace current] comparator_enable $script $argv \
                "%s, VBN from bias %s, %s %s C%s" {netlist bias corner temp rtag}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [cmpen::main $argv]
}
