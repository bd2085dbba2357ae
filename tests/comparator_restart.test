# comparator_restart.test -- checks/comparator_restart.tcl (second review,
# case 1): its reading of logs, its judgement (just past the limit, the
# worst in both orders, ungated failures), its options and -help, one run on
# the topology netlist at tt 27 C, and the case itself at four corners
# (restart-case1-*: they assert the restart_shift limit; those that fail
# stay in as listed misses in tests/misses).
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_restart.tcl]
set rdir [file join $root build tests comparator_restart]
namespace import ::testutil::pwl

proc rs_netlist {} {
    set nl [file join $::rdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases comparator.size]]]
    return $nl
}

# ---- reading logs ----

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

test restart-judge-2 {exactly 3 % passes; 3.0054 % early or late fails} -body {
    list [cmprestart::judge [list [rs_fake 0.5 restart_err_ns 0.546 restart_err_pct 3.0]]] \
        [cmprestart::judge [list [rs_fake 0.5 restart_err_ns -0.547 restart_err_pct 3.0054]]] \
        [cmprestart::judge [list [rs_fake 0.5 restart_err_ns 0.547 restart_err_pct 3.0054]]]
} -result {{} {{vref 0.9 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = -0.547)}} {{vref 0.9 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = 0.547)}}}

test restart-judge-4 {stand-ins judged: an early edge just past 3 % fails, one just inside passes, an edge inside the stop says so} -body {
    lmap {name edge} {early_in 55.455 early_out 55.453 in_stop 30} {
        cmprestart::judge [list [cmprestart::result [testutil::restart_standin $::rdir $name [pwl 0 [list $edge 1.8]]]]]
    }
} -result {{} {{vref 0.9 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = -0.547)}} {{vref 0.9 f 0.5: restart_err_pct = 142.9 is above 3 % (restart_err_ns = -26, the edge came during the stop)}}}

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

test restart-help-1 {-help prints the usage and exits 0} -body {
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -help} m]
    list $c [string match {comparator_restart.tcl -- *} $m]
} -result {0 1}

# ---- the topology netlist ----

# rs_check CORNER TEMP KX FRACTIONS -- run the check on the topology netlist
# at vref 0.9; returns {exit-status output}.
proc rs_check {corner temp kx fractions} {
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -netlist [rs_netlist] \
                      -corner $corner -temp $temp -kx $kx -vrefs 0.9 -fractions $fractions -j [testutil::jobs] \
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
