# bias_startup.tcl -- the bias cell's start-up check (design review R1 and
# R4; specification rows bias_startup and bias_no_zero, judged here on the
# bias cell alone at one corner): runs the cs::bench bias decks on one
# netlist with a .subckt bias (ports VDD VSS VBP VBN VRB, in any order),
# each ngspice run in its own folder, and prints a table and the two
# figures:
#   dcsweep.bias_ratio  the bias current at 1.8 V on a slow supply sweep
#                       (a transient, 0 -> 1.8 V in 100 us, 10 us held,
#                       back to 0 V in 100 us), when VDD first reaches
#                       1.8 V and at the turn, the least of the two as a
#                       share of the reference; min 0.9
#   startup.t90_us      from the start of a 10 us supply ramp to 90 % of
#                       the reference; 30 when never within 30 us; max 12
# and, for a sizing with a start-up (msu), whether it has switched off:
#   isu_op_pct          MSU's current at the reference op (on a replica of
#                       the sizing's msu driven with the cell's V(sug) and
#                       V(VBN)) in % of the bias current; max 1 (the
#                       conditions table's startup_off_max_pct)
# The reference is the operating-point current of a .nodeset op at the
# corner, in each deck before its transient, never a late value of the
# run. The bias current is the current in the R_b branch, read on a
# replica of the sizing's rb driven with V(VRB).
# Exit status 1 on any failure: a figure past its limit, a reference
# under 1 uA (the zero-current state) or with a node outside the supply,
# or a deck that cannot run (no ngspice, a crash, an error in its log, a
# missing or unparsed value, a time-out). Exit status 2 on a bad option.
#
#   tclsh checks/bias_startup.tcl -netlist PATH ?-corner tt? ?-temp 27?
#       ?-sizing build/size/bias.size? ?-outdir build/bench/bias_CORNER_TEMP?
#       ?-j 4? ?-timeout 600?
#
#   tclsh checks/bias_startup.tcl -help      this text
#
# Relative paths are from the current folder; the defaults are in the
# project (-sizing: the bias.size that cs::size constgm writes in make views). The bench conditions (ramp and sweep times, 90 %, the window,
# the .nodeset, the limits) are the package's table
# (lib/coordsize/conditions.tcl); the decks run through the package's
# runner (cs::ngspice). Sourced (by tests), it only defines its procs.

set biasstart_root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $biasstart_root lib]] < 0} {
    lappend auto_path [file join $biasstart_root lib]
}
package require coordsize

namespace eval biasstart {
    variable root $::biasstart_root
    variable script [file normalize [info script]]
}

# biasstart::options ARGS -- the options as a dict, defaults filled in;
# stop with one line on an unknown option, a missing value or a bad value.
proc biasstart::options {args} {
    variable root
    return [cs::bench::check_options bias_startup \
                [dict create netlist "" corner tt temp 27 \
                     sizing [file join $root build size bias.size] outdir "" j 4 timeout 600] \
                $args {bias_%s_%s corner temp}]
}

# biasstart::jobs OPTS -- one job per bias deck (dcsweep, startup): a dict
# of mode, its folder, its deck text and its figures.
proc biasstart::jobs {o} {
    set sz [cs::sizing::read [dict get $o sizing]]
    if {[dict get $sz cell] ne "bias"} {
        cs::fail "bias_startup: sizing '[dict get $o sizing]' is of cell '[dict get $sz cell]', not bias"
    }
    set jobs {}
    foreach mode [cs::bench::bias_modes] {
        set deck [cs::bench::bias_deck [dict get $o netlist] $sz [dict get $o corner] [dict get $o temp] $mode]
        lappend jobs [dict create mode $mode deck $deck dir [file join [dict get $o outdir] $mode] \
                          figures [cs::bench::bias_figures $mode [dict exists $sz startup msu]] \
                          startup [dict exists $sz startup msu]]
    }
    return $jobs
}

# biasstart::result JOB -- JOB with figures parsed (cs::ngspice::result):
# a run that exits non-zero, logs an error (a failed measure aside: the
# blocks test their own), starts its transient from a node far outside the
# supply, or prints a figure missing or unparsed, gives a problem.
proc biasstart::result {job} {
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v]]
}

# biasstart::judge JOBS -- the failure lines of the parsed JOBS, in job order.
proc biasstart::judge {jobs} {
    set vdd $cs::bench::vdd
    set margin $cs::bench::op_margin_v
    set fails {}
    foreach job $jobs {
        set at [dict get $job mode]
        if {[dict get $job problem] ne ""} {
            lappend fails "$at: cannot run: [dict get $job problem]"
            continue
        }
        set v [dict get $job values]
        set iop [dict get $v ib_op_ua]
        if {$iop < $cs::bench::bias_op_min_ua} {
            lappend fails [format "%s: ib_op_ua = %.4g is under %g uA: the .nodeset op found the zero-current state, no reference" \
                               $at $iop $cs::bench::bias_op_min_ua]
            continue
        }
        set off {}
        foreach n {vbn_op_v vbp_op_v vrb_op_v} {
            set x [dict get $v $n]
            if {$x < -$margin || $x > $vdd + $margin} {lappend off [format "%s = %.4g V" $n $x]}
        }
        if {[llength $off]} {
            lappend fails "$at: the reference op is outside the supply: [join $off {, }]"
            continue
        }
        if {[dict get $job startup]} {
            set su [dict get $v isu_op_pct]
            if {$su > $cs::bench::startup_off_max_pct} {
                lappend fails [format "%s: isu_op_pct = %.4g: the start-up still drives %.4g uA into VBN at the operating point, over %g %% of ib_op_ua = %.4g" \
                                   $at $su [dict get $v isu_op_ua] $cs::bench::startup_off_max_pct $iop]
            }
        }
        switch -- $at {
            dcsweep {
                set r [dict get $v bias_ratio]
                if {$r < $cs::bench::bias_ratio_min} {
                    lappend fails [format "dcsweep: bias_ratio = %.4g is under %g (up %.4g, turn %.4g of ib_op_ua = %.4g)" \
                                       $r $cs::bench::bias_ratio_min [dict get $v bias_ratio_up] \
                                       [dict get $v bias_ratio_turn] $iop]
                }
            }
            startup {
                set t [dict get $v t90_us]
                if {$t >= $cs::bench::startup_window_us} {
                    lappend fails [format "startup: t90_us = %g: the bias current never held %g %% of ib_op_ua = %.4g within %g us (ib_end_ua = %.4g)" \
                                       $t [expr {100 * $cs::bench::startup_fraction}] $iop \
                                       $cs::bench::startup_window_us [dict get $v ib_end_ua]]
                } elseif {$t > $cs::bench::startup_t90_max_us} {
                    lappend fails [format "startup: t90_us = %.4g is over %g us" $t $cs::bench::startup_t90_max_us]
                }
            }
        }
    }
    return $fails
}

# biasstart::table JOBS -- the parsed JOBS as a text table, "-" where a
# deck does not print a figure.
proc biasstart::table {jobs} {
    set cols {ib_op_ua vbn_op_v vbp_op_v vrb_op_v isu_op_pct ib_up_ua ib_turn_ua bias_ratio t90_us ib_end_ua}
    set fmt "%-8s %9s %9s %9s %9s %10s %9s %10s %10s %8s %10s %7s"
    set out [format $fmt deck {*}$cols seconds]\n
    foreach job $jobs {
        set row [list [dict get $job mode]]
        foreach c $cols {
            if {[dict exists $job values $c]} {
                set x [dict get $job values $c]
                switch -glob -- $c {
                    *_v        {lappend row [format %.4f $x]}
                    bias_ratio {lappend row [format %.4f $x]}
                    t90_us     {lappend row [format %.3f $x]}
                    default    {lappend row [format %.4g $x]}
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

# biasstart::figures JOBS -- the two specification figures with their
# limits, a line each, "-" for a deck without a value; then the start-up's
# share of the bias current at the operating point, the greatest of the
# decks' (the same op in each), or that the sizing has no start-up.
proc biasstart::figures {jobs} {
    set out {}
    set su {}
    set has 0
    foreach job $jobs {
        if {[dict get $job startup]} {set has 1}
        if {[dict exists $job values isu_op_pct]} {lappend su [dict get $job values isu_op_pct]}
    }
    if {!$has} {
        set suline "startup off: none measured, the sizing has no start-up (no msu)"
    } elseif {![llength $su]} {
        set suline "startup off: isu_op_pct = - (max $cs::bench::startup_off_max_pct %)"
    } else {
        set suline [format "startup off: isu_op_pct = %.4g (max %g %%)" \
                        [tcl::mathfunc::max {*}$su] $cs::bench::startup_off_max_pct]
    }
    foreach job $jobs {
        switch -- [dict get $job mode] {
            dcsweep {set row bias_no_zero; set name dcsweep.bias_ratio; set key bias_ratio
                     set fmt %.4f; set lim "min $cs::bench::bias_ratio_min"}
            startup {set row bias_startup; set name startup.t90_us; set key t90_us
                     set fmt "%.3f us"; set lim "max $cs::bench::startup_t90_max_us us"}
        }
        set x -
        if {[dict exists $job values $key]} {set x [format $fmt [dict get $job values $key]]}
        lappend out "$row: $name = $x ($lim)"
    }
    lappend out $suline
    return $out
}

# biasstart::main ARGS -- run, print, and return the exit status.
proc biasstart::main {argv} {
    variable script
    set rc [cs::bench::script_start $script $argv {
        set o [options {*}$argv]
        set jobs [jobs $o]
    }]
    if {$rc ne ""} {return $rc}
    puts [format "bias_startup: %s, %s %s C, sizing %s, %d decks, -j %d" [dict get $o netlist] \
              [dict get $o corner] [dict get $o temp] [dict get $o sizing] [llength $jobs] [dict get $o j]]
    set t0 [clock milliseconds]
    set jobs [lmap job [cs::ngspice::run_all $jobs [dict get $o j] [dict get $o timeout]] {result $job}]
    puts -nonewline [table $jobs]
    foreach line [figures $jobs] {puts $line}
    return [cs::ngspice::verdict bias_startup [judge $jobs] [llength $jobs] $t0]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [biasstart::main $argv]
}
