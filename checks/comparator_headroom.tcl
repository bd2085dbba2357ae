# comparator_headroom.tcl -- the comparator's headroom and gain check
# (design review R7, architecture risk 8): runs the cs::bench headroom deck
# at each bias factor kx and each vref on one SCHEMATIC netlist, each ngspice
# run in its own folder, and prints a table, one row per kx and vref: the
# per-stage gains (dB, against their targets), the least saturation margin
# V_DS - V_DSsat of the pairs and tails and which device has it, the R7
# margin vref - 50 mV - (V_GS(pair) + V_DSsat(tail)) of stage 1, and the
# supply current at balance.
# Exit status 1 when any pair or tail device has a negative saturation
# margin at any row (stage 1 at every vref, the later stages at every kx),
# or when a deck cannot run (no ngspice, a crash, an error in its log, a
# stage node far outside the supply, a missing or unparsed value, a
# time-out). The gains and the R7 margin are printed only (sizing targets).
#
#   tclsh checks/comparator_headroom.tcl -netlist PATH ?-corner tt? ?-temp 27?
#       ?-kx {0.8 1.0 1.65}? ?-vrefs {0.74 0.9 1.29}?
#       ?-sizing tests/cases/comparator.size?
#       ?-outdir build/bench/headroom_CORNER_TEMP? ?-j 4? ?-timeout 600?
#
#   tclsh checks/comparator_headroom.tcl -help      this text
#
# Relative paths are from the current folder; the defaults are in the
# project. The bias factors, vrefs, gain targets and the R7 guard are the
# package's bench conditions (lib/coordsize/conditions.tcl). Stage 1 is
# judged at every vref only up to stage1_kx_max (x1.0): VREF = I R_th rises
# with the bias current, so x1.65 comes with VREF near 1.29 V, never with
# 0.74 V, while the later stages see every kx at any VREF. The decks run
# through the package's runner (cs::ngspice). Exit status 2 on a bad option.
# Sourced (by tests), it only defines its procs.

set hrcheck_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $hrcheck_root lib]] < 0} {
    lappend auto_path [file join $hrcheck_root lib]
}
package require coordsize

namespace eval hrcheck {
    variable root $::hrcheck_root
    variable script [file normalize [info script]]
}

# hrcheck::options ARGS -- the options as a dict, defaults filled in; stop
# with one line on an unknown option, a missing value or a bad value.
proc hrcheck::options {args} {
    return [cs::bench::check_options comparator_headroom \
                [dict create netlist "" corner tt temp 27 kx $cs::bench::kxs vrefs $cs::bench::vrefs \
                     sizing [file join $hrcheck::root tests cases comparator.size] outdir "" j 4 timeout 600] \
                $args {headroom_%s_%s corner temp} {kx vrefs}]
}

# hrcheck::jobs OPTS -- one job per kx and vref: a dict of kx, vref, its
# folder, its deck text and the figures it prints.
proc hrcheck::jobs {o} {
    set sz [cs::sizing::read [dict get $o sizing]]
    set figures [cs::bench::headroom_figures $sz]
    set jobs {}
    foreach kx [dict get $o kx] {
        foreach vref [dict get $o vrefs] {
            set deck [cs::bench::headroom_deck [dict get $o netlist] $sz [dict get $o corner] \
                          [dict get $o temp] $kx $vref]
            lappend jobs [dict create kx $kx vref $vref deck $deck figures $figures \
                              dir [file join [dict get $o outdir] kx${kx}_v$vref]]
        }
    }
    return $jobs
}

# hrcheck::result JOB -- JOB with its figures parsed (cs::ngspice::result):
# values (name -> number) and problem, the first reason why the run gives
# no result ("" if none): no normal exit, a non-zero exit code, an error
# line in the log (a failed measure too), a missing or unparsed value.
proc hrcheck::result {job} {
    return [cs::ngspice::result $job -measures void]
}

# hrcheck::margins VALUES -- the saturation margins of VALUES: a list of
# {device margin}, device as "K.DEV" (stage K's instance DEV), in the
# order printed.
proc hrcheck::margins {vals} {
    set out {}
    dict for {name v} $vals {
        if {[regexp {^sat_margin_(\d+)_(\w+)$} $name -> k dev]} {
            lappend out [list $k.[string toupper $dev] $v]
        }
    }
    return $out
}

# hrcheck::least VALUES -- {device margin} of the least saturation margin
# (the first of equal ones), or {} if VALUES holds none.
proc hrcheck::least {vals} {
    set best {}
    foreach m [margins $vals] {
        if {$best eq {} || [lindex $m 1] < [lindex $best 1]} {set best $m}
    }
    return $best
}

# hrcheck::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc hrcheck::judge {jobs} {
    set fails {}
    foreach job $jobs {
        set at "kx [dict get $job kx] vref [dict get $job vref]"
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set ms [margins [dict get $job values]]
        if {![llength $ms]} {
            lappend fails "$at: no saturation margin printed"
            continue
        }
        foreach m $ms {
            lassign $m dev v
            lassign [split $dev .] k name
            if {$k == 1 && [dict get $job kx] > $cs::bench::stage1_kx_max} continue
            if {$v < 0} {
                lappend fails [format "%s: stage %s %s is out of saturation: V_DS - V_DSsat = %.4f V" \
                                   $at $k $name $v]
            }
        }
    }
    return $fails
}

# hrcheck::shown VALUES NAME FORMAT -- the value NAME in FORMAT, or "-".
proc hrcheck::shown {vals name fmt} {
    if {![dict exists $vals $name]} {return -}
    return [format $fmt [dict get $vals $name]]
}

# hrcheck::table JOBS -- the parsed JOBS as a text table, "-" where a deck
# gave no value.
proc hrcheck::table {jobs} {
    set fmt "%-5s %-5s %7s %7s %7s %7s %10s %-7s %9s %8s %7s"
    set head [list kx vref]
    foreach k {1 2 3 4} t $cs::bench::headroom_gain_target_db {lappend head "g${k}/$t"}
    lappend head min_sat_V device r7_V idd_uA seconds
    set out "gains in dB against their targets (gK/target); margins in V\n"
    append out [format $fmt {*}$head]\n
    foreach job $jobs {
        set v [dict get $job values]
        set row [list [dict get $job kx] [dict get $job vref]]
        foreach k {1 2 3 4} {lappend row [shown $v gain_db_$k %.2f]}
        set m [least $v]
        if {[llength $m]} {
            lappend row [format %.4f [lindex $m 1]] [lindex $m 0]
        } else {
            lappend row - -
        }
        lappend row [shown $v r7_margin %.4f] [shown $v idd_bal_ua %.1f]
        lappend row [format %.1f [dict get $job seconds]]
        append out [format $fmt {*}$row]\n
    }
    return $out
}

# hrcheck::notes JOBS -- one line for each parsed job whose R7 margin is
# negative (a sizing target, printed after the table, not judged).
proc hrcheck::notes {jobs} {
    set out {}
    foreach job $jobs {
        set v [dict get $job values]
        if {![dict exists $v r7_margin] || [dict get $v r7_margin] >= 0} continue
        lappend out [format "R7 not met (sizing target, not judged): kx %s vref %s: V_GS(pair) + V_DSsat(tail) = %.4f + %.4f = %.4f V > vref - %g mV = %.4f V (margin %.4f V)" \
                         [dict get $job kx] [dict get $job vref] [dict get $v r7_vgs_pair] [dict get $v r7_vdsat_tail] \
                         [expr {[dict get $v r7_vgs_pair] + [dict get $v r7_vdsat_tail]}] \
                         [expr {$cs::bench::headroom_r7_guard_v * 1000}] \
                         [expr {[dict get $job vref] - $cs::bench::headroom_r7_guard_v}] [dict get $v r7_margin]]
    }
    return $out
}

# hrcheck::main ARGS -- run, print, and return the exit status (cs::bench::check_main).
proc hrcheck::main {argv} {
    variable script
    return [cs::bench::check_main [namespace current] comparator_headroom $script $argv \
                "%s, %s %s C, kx {%s}, vrefs {%s}" {netlist corner temp kx vrefs}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hrcheck::main $argv]
}
