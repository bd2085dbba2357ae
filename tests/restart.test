# restart.test -- the comparator's freeze-and-restart deck and check
# (second review, case 1): deck text, the measurement block on PWL
# stand-ins of known answer, checks/comparator_restart.tcl's judgement and
# options, one run on the topology netlist at tt 27 C, and the case itself
# at four corners (restart-case1-*: they assert the 3 % limit; those that
# fail stay in as listed misses in tests/misses).

package require tcltest 2.5
namespace import -force ::tcltest::*
package require coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_restart.tcl]
set rdir [file join $root build tests restart]

proc rs_netlist {} {
    set nl [file join $::rdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases comparator.size]]]
    return $nl
}
proc rs_lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# ---- deck text ----

test restart-deck-1 {the gated deck: INP holds 50 ns from t_x + f t_d, FRZ high over the same time, EN high} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] tt 27 1.0 0.9 0.5 0.6]
    list [rs_lines $d {^v(inn|inp|en|frz) }] [rs_lines $d {^tran }] [rs_lines $d {num_threads}] \
        [rs_lines $d {^print }] [rs_lines $d {restart_err_pct = }]
} -result {{{vinn inn 0 0.9} {vinp inp 0 pwl(0 0.6 1.000000n 0.6 4.300000n 0.93 54.300000n 0.93 57.000000n 1.2)} {ven en 0 1.8} {vfrz frz 0 pwl(0 0 4.290000n 0 4.310000n 1.8 54.290000n 1.8 54.310000n 0)}} {{tran 0.01n 60n}} {{set num_threads=1}} {{print restart_err_ns} {print restart_err_pct} {print restart_edge_in_stop}} {{let restart_err_pct = 100 * abs(restart_err_ns) / 18.2}}}

test restart-deck-2 {the ungated deck: the same ramp without the hold, FRZ low, run as long, prints the delay} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] tt 27 1.0 0.9]
    list [rs_lines $d {^v(inn|inp|en|frz) }] [rs_lines $d {^tran }] [rs_lines $d {^print }]
} -result {{{vinn inn 0 0.9} {vinp inp 0 pwl(0 0.6 1.000000n 0.6 7.000000n 1.2)} {ven en 0 1.8} {vfrz frz 0 0}} {{tran 0.01n 60n}} {{print comp_sense} {print comp_delay_ns}}}

test restart-deck-3 {T is 18.2 ns, 13.4 ns at ss 125 C; the hot slow deck divides by 13.4} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] ss 125 1.65 0.9 0.1 0.6]
    list [cs::bench::freeze_period tt 27] [cs::bench::freeze_period ss 125] [cs::bench::freeze_period ss -40] \
        [cs::bench::freeze_period ff -40] [rs_lines $d {restart_err_pct = }]
} -result {18.2 13.4 18.2 18.2 {{let restart_err_pct = 100 * abs(restart_err_ns) / 13.4}}}

test restart-deck-4 {bad inputs stop with one line naming the value} -body {
    set nl [rs_netlist]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    set r {}
    foreach args {{tt 27 1.0 0.9 1.0 0.6} {tt 27 1.0 0.9 -0.1 0.6} {tt 27 1.0 0.9 0.5x 0.6}
                  {tt 27 1.0 0.9 0.5 3.0} {tt 27 1.0 0.9 0.5 0} {tt 27 1.0 0.9 0.5} {tt 27 1.0 1.6 0.5 0.6}
                  {xx 27 1.0 0.9 0.5 0.6}} {
        catch {cs::bench::freeze_deck $nl $sz {*}$args} m
        lappend r $m
    }
    join $r \n
} -result {coordsize: fraction 1.0 is outside 0 <= f < 1
coordsize: fraction -0.1 is outside 0 <= f < 1
coordsize: fraction is not a number: '0.5x'
coordsize: t_d 3.0 ns is outside 0 .. 3.0 ns
coordsize: t_d 0 ns is outside 0 .. 3.0 ns
coordsize: freeze deck: give both the fraction and t_d, or neither
coordsize: vref 1.6 puts the ramp outside 0 .. 1.8 V
coordsize: unknown corner 'xx' (the kit has tt ss ff sf fs)}

# ---- the measurement block on PWL stand-ins ----
# vref 0.9, f 0.5, t_d 2.0 ns: INP crosses INN at 4 ns, the stop begins at
# 5 ns, the release is at 55 ns, the ungated remaining delay is 1.0 ns; with
# T = 18.2 ns, 3 % is 0.546 ns. OUT is a PWL source; an edge at T crosses
# VDD/2 at T exactly (20 ps linear transition centred on T).

proc rs_pwl {v0 steps} {
    set s "pwl(0 $v0"
    set v $v0
    foreach {t v1} $steps {
        append s [format " %.4fn %s %.4fn %s" [expr {$t - 0.01}] $v [expr {$t + 0.01}] $v1]
        set v $v1
    }
    return "$s)"
}

# rs_standin NAME OUT ?DROP? ?BLOCK? -- the gated stimulus (lines matching
# the regexp DROP left out) with OUT as a PWL source and the measurement
# block, through the check's runner and parser; returns the parsed job.
proc rs_standin {name out {drop {^ven }} {block ""}} {
    set st [cs::bench::freeze_stimulus 0.9 0.5 2.0]
    set deck "* stand-in $name\n"
    append deck [join [lsearch -all -inline -not -regexp [split $st \n] $drop] \n]
    append deck "vout out 0 $out\n"
    if {$block eq ""} {set block [cs::bench::freeze_meas 0.5 2.0 18.2]}
    append deck [cs::bench::tran 60] $block [cs::bench::done]
    set job [dict create vref 0.9 mode gated f 0.5 td 2.0 deck $deck dir [file join $::rdir $name] \
                 figures [cs::bench::freeze_figures gated]]
    return [cmprestart::result [lindex [cmptest::run_all [list $job] 1 60] 0]]
}
proc rs_vals {job} {
    lmap n {restart_err_ns restart_err_pct restart_edge_in_stop} {
        if {![dict exists $job values $n]} {set n} else {format %.4f [dict get $job values $n]}
    }
}

test restart-meas-1 {an early edge just inside 3 %: -0.545 ns, 2.9945 %, passes} -body {
    set j [rs_standin early_in [rs_pwl 0 {55.455 1.8}]]
    list [dict get $j problem] [rs_vals $j] [cmprestart::judge [list $j]]
} -result {{} {-0.5450 2.9945 0.0000} {}}

test restart-meas-2 {an early edge just outside 3 %: -0.547 ns, 3.0055 %, fails} -body {
    set j [rs_standin early_out [rs_pwl 0 {55.453 1.8}]]
    list [rs_vals $j] [cmprestart::judge [list $j]]
} -result {{-0.5470 3.0055 0.0000} {{vref 0.9 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = -0.547)}}}

test restart-meas-3 {a late edge just inside 3 %: +0.545 ns, passes} -body {
    set j [rs_standin late_in [rs_pwl 0 {56.545 1.8}]]
    list [rs_vals $j] [cmprestart::judge [list $j]]
} -result {{0.5450 2.9945 0.0000} {}}

test restart-meas-4 {a late edge just outside 3 %: +0.547 ns, fails} -body {
    set j [rs_standin late_out [rs_pwl 0 {56.547 1.8}]]
    list [rs_vals $j] [cmprestart::judge [list $j]]
} -result {{0.5470 3.0055 0.0000} {{vref 0.9 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = 0.547)}}}

test restart-meas-5 {an edge inside the stop is the first edge: 25 ns before the release, -26 ns} -body {
    set j [rs_standin in_stop [rs_pwl 0 {30 1.8}]]
    list [rs_vals $j] [cmprestart::judge [list $j]]
} -result {{-26.0000 142.8571 1.0000} {{vref 0.9 f 0.5: restart_err_pct = 142.9 is above 3 % (restart_err_ns = -26, the edge came during the stop)}}}

test restart-meas-6 {an edge between the crossing and the stop counts too: -51.5 ns} -body {
    rs_vals [rs_standin before_stop [rs_pwl 0 {4.5 1.8}]]
} -result {-51.5000 282.9670 1.0000}

test restart-meas-7 {no edge prints the 3 ns window, 16.48 %, a fail} -body {
    set j [rs_standin no_edge 0]
    list [rs_vals $j] [llength [cmprestart::judge [list $j]]]
} -result {{3.0000 16.4835 0.0000} 1}

test restart-meas-8 {an edge 2.999 ns after the release is measured; 3.001 ns prints the window} -body {
    list [rs_vals [rs_standin win_in [rs_pwl 0 {57.999 1.8}]]] [rs_vals [rs_standin win_out [rs_pwl 0 {58.001 1.8}]]]
} -result {{1.9990 10.9835 0.0000} {3.0000 16.4835 0.0000}}

test restart-meas-9 {OUT high before the crossing gives no rise after it: the window} -body {
    rs_vals [rs_standin high 1.8]
} -result {3.0000 16.4835 0.0000}

# ---- a missing vector or event: no value and a non-zero exit ----

proc rs_printed {job} {
    lsearch -all -inline -regexp [split [dict get $job out] \n] {^restart_\w+ = }
}
test restart-missing-1 {no FRZ source: no value, exit 1, a fail} -body {
    set j [rs_standin miss_frz [rs_pwl 0 {55.5 1.8}] {^v(en|frz) }]
    list [dict get $j rc] [rs_printed $j] [dict get $j problem] [cmprestart::judge [list $j]]
} -result {1 {} {ngspice exit code 1} {{vref 0.9 f 0.5: cannot run: ngspice exit code 1}}}

test restart-missing-2 {a probe of an OUT that does not exist: no value, exit 1} -body {
    set j [rs_standin miss_out [rs_pwl 0 {55.5 1.8}] {^ven } [cs::bench::freeze_meas 0.5 2.0 18.2 inp inn outx frz]]
    list [dict get $j rc] [rs_printed $j]
} -result {1 {}}

test restart-missing-3 {FRZ that never falls after the crossing: no value, exit 1} -body {
    set j [rs_standin miss_rel "[rs_pwl 0 {55.5 1.8}]\nvfrz frz 0 [rs_pwl 0 {5 1.8}]" {^v(en|frz) }]
    list [dict get $j rc] [rs_printed $j]
} -result {1 {}}

test restart-missing-4 {a log without the restart values fails} -body {
    set job [dict create rc 0 problem "" out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\nrestart_err_ns = -0.1\n" \
                 err "" mode gated vref 0.9 f 0.5 td 2.0 figures [cs::bench::freeze_figures gated]]
    set j [cmprestart::result $job]
    list [dict get $j problem] [cmprestart::judge [list $j]]
} -result {{no value printed for restart_err_pct} {{vref 0.9 f 0.5: cannot run: no value printed for restart_err_pct}}}

test restart-missing-5 {a garbled restart_edge_in_stop fails} -body {
    set job [dict create rc 0 problem "" out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\nrestart_err_ns = -0.1\nrestart_err_pct = 0.5\nrestart_edge_in_stop = 0.5\n" \
                 err "" mode gated vref 0.9 f 0.5 td 2.0 figures [cs::bench::freeze_figures gated]]
    dict get [cmprestart::result $job] problem
} -result {unparsed value for restart_edge_in_stop: 0.5}

# ---- the check's judgement, worst pick, ungated failures and options ----

proc rs_fake {f args} {
    dict create vref 0.9 mode gated f $f td 0.6 problem "" seconds 1 values [dict create restart_edge_in_stop 0 {*}$args]
}
test restart-judge-1 {a fail is found first or last; the worst is picked in both orders} -body {
    set good [rs_fake 0.1 restart_err_ns -0.2 restart_err_pct 1.1]
    set bad [rs_fake 0.9 restart_err_ns 0.6 restart_err_pct 3.3]
    list [cmprestart::judge [list $good $bad]] [cmprestart::judge [list $bad $good]] \
        [dict get [cmprestart::worst [list $good $bad]] f] [dict get [cmprestart::worst [list $bad $good]] f]
} -result {{{vref 0.9 f 0.9: restart_err_pct = 3.3 is above 3 % (restart_err_ns = 0.6)}} {{vref 0.9 f 0.9: restart_err_pct = 3.3 is above 3 % (restart_err_ns = 0.6)}} 0.9 0.9}

test restart-judge-2 {exactly 3 % passes} -body {
    cmprestart::judge [list [rs_fake 0.5 restart_err_ns 0.546 restart_err_pct 3.0]]
} -result {}

test restart-judge-3 {an ungated deck with a wrong sense or no edge gives no delay; its gated rows fail with no value} -body {
    set sense [dict create vref 0.9 mode ungated f - problem "" values [dict create comp_sense -1.0 comp_delay_ns 3.0]]
    set noedge [dict create vref 0.74 mode ungated f - problem "" values [dict create comp_sense 1.0 comp_delay_ns 3.0]]
    set o [dict create netlist x corner tt temp 27 kx 1.0 fractions {0.5} outdir [file join $::rdir none]]
    set g [cmprestart::gated_jobs $o {} [list $sense $noedge]]
    list [cmprestart::judge [list $sense $noedge {*}$g]] [string trim [lindex [split [cmprestart::table $g] \n] 1]]
} -result {{{vref 0.9 ungated: wrong sense (comp_sense = -1)} {vref 0.74 ungated: no OUT edge within 3.0 ns of the crossing} {vref 0.9 f 0.5: cannot run: no ungated delay: wrong sense (comp_sense = -1)} {vref 0.74 f 0.5: cannot run: no ungated delay: no OUT edge within 3.0 ns of the crossing}} {0.9    0.5          -          -          -               -               -        -     0.0}}

test restart-run-1 {a comparator whose OUT never rises: no value, exit 1} -body {
    set nl [file join $::rdir dead.spice]
    cs::write_atomic $nl ".subckt comparator vdd vss inp inn vbn en frz out\nrout out vss 1k\nrin inp inn 1meg\n.ends comparator\n"
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -netlist $nl -vrefs 0.9 \
                      -fractions {0.5} -j 1 -outdir [file join $::rdir dead]} out o]
    list [lindex [dict get $o -errorcode] 2] \
        [lmap l [lsearch -all -inline [split $out \n] *FAIL*] {regsub { \(.*\)$} $l {}}]
} -result {1 {{FAIL: vref 0.9 ungated: no OUT edge within 3.0 ns of the crossing} {FAIL: vref 0.9 f 0.5: cannot run: no ungated delay: no OUT edge within 3.0 ns of the crossing} {comparator_restart: FAIL, 2 of 2 rows failed}}}

test restart-run-2 {the script's bad options stop with one line and exit 2} -body {
    set nl [rs_netlist]
    set r {}
    foreach args [list {} {-netlist build/tests/restart/nosuch.spice} [list -netlist $nl -fractions {0.5 1}] \
                      [list -netlist $nl -fractions {}] [list -netlist $nl -corner qq] [list -netlist $nl -outdir tests] \
                      [list -netlist $nl -bogus 1] [list -netlist $nl -j 0]] {
        catch {exec tclsh [file join $::root checks comparator_restart.tcl] {*}$args 2>@1} m o
        lappend r [lindex [dict get $o -errorcode] 2] [string map [list $::root/ {}] [lindex [split $m \n] 0]]
    }
    join $r \n
} -result {2
coordsize: comparator_restart: -netlist is required
2
coordsize: comparator_restart: netlist 'build/tests/restart/nosuch.spice' is missing
2
coordsize: comparator_restart: fraction '1' is outside 0 <= f < 1
2
coordsize: comparator_restart: -fractions is empty
2
coordsize: unknown corner 'qq' (the kit has tt ss ff sf fs)
2
coordsize: comparator_restart: -outdir 'tests' is not inside build/
2
coordsize: comparator_restart: unknown option '-bogus'
2
coordsize: comparator_restart: -j must be a positive integer: '0'}

# ---- the topology netlist ----

# rs_check CORNER TEMP KX FRACTIONS -- run the check on the topology netlist
# at vref 0.9; returns {exit-status output}.
proc rs_check {corner temp kx fractions} {
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -netlist [rs_netlist] \
                      -corner $corner -temp $temp -kx $kx -vrefs 0.9 -fractions $fractions -j 5 \
                      -outdir [file join $::rdir ${corner}_${temp}_kx$kx]} out o]
    return [list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] $out]
}

test restart-topology-1 {tt 27 C, vref 0.9, f 0.5: the run completes with a value (pass or fail not asserted)} -body {
    lassign [rs_check tt 27 1.0 0.5] rc out
    set row [lsearch -inline -regexp [split $out \n] {^0\.9 +0\.5 }]
    list [expr {$rc in {0 1}}] [llength $row] [string is double -strict [lindex $row 6]] \
        [llength [lsearch -all [split $out \n] {*cannot run*}]]
} -cleanup {
    puts $out
} -result {1 9 1 0}

# The case itself: every restart_err_pct <= 3 % at f = 0.1 .. 0.9, vref 0.9.
foreach {name corner temp kx} {tt27 tt 27 1.0 ss125 ss 125 1.65 ssm40 ss -40 0.8 ffm40 ff -40 0.8} {
    test restart-case1-$name "second review case 1 at $corner $temp C, kx $kx: restart_err_pct <= 3 % at f 0.1 .. 0.9" -body {
        lassign [rs_check $corner $temp $kx {0.1 0.3 0.5 0.7 0.9}] rc out
        list $rc [lsearch -all -inline [split $out \n] FAIL:*]
    } -cleanup {
        puts $out
    } -result {0 {}}
}

cleanupTests
