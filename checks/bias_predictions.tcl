# bias_predictions.tcl -- cs::size constgm's predictions held against
# ngspice: the bias current I (and gm of M1, where the netlist keeps the
# schematic's device names) of a bias netlist, from its .nodeset operating
# point at each corner of -corners (the specification's corners list,
# resistor skews included), each within 30 % of constgm.json's prediction
# for that corner (the plan, section 1: every prediction held against
# ngspice). Prints a table (with the cell's supply current and the share
# of it that is not the two branches', the start-up's) and the verdict.
# Exit status 1 on a miss or a deck that cannot run (no ngspice, an error
# in its log, a missing value, a time-out, a corner without a prediction);
# 2 on a bad option.
#
#   tclsh checks/bias_predictions.tcl -netlist PATH ?-sizing build/size/bias.size?
#       ?-json build/size/constgm.json? ?-corners {tt_27 ss_125_rclow}?
#       ?-m1 xdut.xm1? ?-outdir build/bench/bias_predictions? ?-j 4? ?-timeout 600?
#
#   tclsh checks/bias_predictions.tcl -help      this text
#
# -m1 none leaves gm of M1 out (an extracted netlist). The current is R_b's,
# read as in checks/bias_startup.tcl (a replica of the sizing's rb). Sourced
# (by tests), it only defines its procs.

set biaspred_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $biaspred_root lib]] < 0} {
    lappend auto_path [file join $biaspred_root lib]
}
package require coordsize

namespace eval biaspred {
    variable root $::biaspred_root
    variable script [file normalize [info script]]
}

# biaspred::options ARGS -- the options as a dict, defaults filled in.
proc biaspred::options {args} {
    variable root
    set o [cs::bench::check_options bias_predictions \
               [dict create netlist "" sizing [file join $root build size bias.size] \
                    json [file join $root build size constgm.json] corners {tt_27 ss_125_rclow} \
                    m1 xdut.xm1 outdir "" j 4 timeout 600] \
               $args {bias_predictions}]
    if {![string is list [dict get $o corners]] || ![llength [dict get $o corners]]} {
        cs::fail "bias_predictions: -corners is empty"
    }
    return $o
}

# biaspred::predictions PATH -- dict corner -> {i_ua gm1_us} of a
# constgm.json; stops when the file is missing or not constgm's.
proc biaspred::predictions {path} {
    set out [dict create]
    dict for {name p} [cs::size::bias_predictions $path bias_predictions:] {
        dict set out $name [dict create i_ua [dict get $p i_ua] gm1_us [dict get $p gm1_us]]
    }
    return $out
}

# biaspred::jobs OPTS -- one job per corner: its op deck and figures.
proc biaspred::jobs {o} {
    set sz [cs::sizing::read [dict get $o sizing]]
    if {[dict get $sz cell] ne "bias"} {
        cs::fail "bias_predictions: sizing '[dict get $o sizing]' is of cell '[dict get $sz cell]', not bias"
    }
    set preds [predictions [dict get $o json]]
    set corners [dict create]
    foreach c [cs::size::locked_corners] {dict set corners [dict get $c name] $c}
    set m1 [expr {[dict get $o m1] eq "none" ? "" : [dict get $o m1]}]
    set jobs {}
    foreach name [dict get $o corners] {
        if {![dict exists $corners $name]} {cs::fail "bias_predictions: '$name' is not a corner of the specification"}
        if {![dict exists $preds $name]} {cs::fail "bias_predictions: [dict get $o json] has no prediction at $name"}
        set c [dict get $corners $name]
        set deck [cs::bench::bias_op_deck [dict get $o netlist] $sz [dict get $c process] [dict get $c temp] \
                      [dict get $c res] $m1]
        set figures {ib_op_ua vbn_op_v vbp_op_v vrb_op_v idd_ua}
        if {$m1 ne ""} {lappend figures gm1_us}
        lappend jobs [dict create corner $name deck $deck dir [file join [dict get $o outdir] $name] \
                          figures $figures predicted [dict get $preds $name]]
    }
    return $jobs
}

# biaspred::judge JOBS -- the failure lines: a deck that cannot run, or a
# prediction more than 30 % off.
proc biaspred::judge {jobs} {
    set fails {}
    foreach job $jobs {
        set at [dict get $job corner]
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set miss [cs::size::held I_uA [dict get $job predicted i_ua] [dict get $job values ib_op_ua]]
        if {$miss ne ""} {lappend fails "$at: $miss"}
        if {[dict exists $job values gm1_us]} {
            set miss [cs::size::held gm1_uS [dict get $job predicted gm1_us] [dict get $job values gm1_us]]
            if {$miss ne ""} {lappend fails "$at: $miss"}
        }
    }
    return $fails
}

# biaspred::table JOBS -- predicted and simulated side by side.
proc biaspred::table {jobs} {
    set fmt "%-14s %10s %10s %8s %10s %10s %8s %9s %9s %7s"
    set out [format $fmt corner I_pred_uA I_sim_uA dev_% gm1_pred gm1_sim dev_% idd_uA startup_uA seconds]\n
    foreach job $jobs {
        set row [list [dict get $job corner]]
        foreach {p s} {i_ua ib_op_ua gm1_us gm1_us} {
            set pv [dict get $job predicted $p]
            if {[dict exists $job values $s]} {
                set sv [dict get $job values $s]
                lappend row [format %.4g $pv] [format %.4g $sv] [format %+.1f [expr {($pv - $sv) / $sv * 100}]]
            } else {
                lappend row [format %.4g $pv] - -
            }
        }
        # the start-up's share: the supply current less the two branches
        if {[dict exists $job values idd_ua]} {
            set idd [dict get $job values idd_ua]
            lappend row [format %.4g $idd] [format %.3g [expr {$idd - 2 * [dict get $job values ib_op_ua]}]]
        } else {
            lappend row - -
        }
        lappend row [format %.1f [dict get $job seconds]]
        append out [format $fmt {*}$row]\n
    }
    return $out
}

# biaspred::main ARGS -- run, print, and return the exit status.
proc biaspred::main {argv} {
    variable script
    set rc [cs::bench::script_start $script $argv {
        set o [options {*}$argv]
        set jobs [jobs $o]
    }]
    if {$rc ne ""} {return $rc}
    puts [format "bias_predictions: %s, %s, corners %s, -j %d" [dict get $o netlist] [dict get $o json] \
              [dict get $o corners] [dict get $o j]]
    set t0 [clock milliseconds]
    set jobs [lmap job [cs::ngspice::run_all $jobs [dict get $o j] [dict get $o timeout]] {
        cs::ngspice::result $job -measures void
    }]
    puts -nonewline [table $jobs]
    return [cs::ngspice::verdict bias_predictions [judge $jobs] [llength $jobs] $t0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [biaspred::main $argv]
}
