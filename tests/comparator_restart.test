# comparator_restart.test -- checks/comparator_restart.tcl (second review,
# case 1; issue 13): its reading of logs, its judgement (just past the
# limit early and late at both holds, the worst in both orders across
# holds, ungated failures, a bias at zero current), its jobs (one ungated
# deck per vref as long as the longest hold, every fraction at every hold),
# its options (-res, -bias, -holds, -constgm) and -help, one run on the
# topology netlist at tt 27 C, and the case itself at four corners
# (restart-case1-*: 50 ns stops at f 0.1 .. 0.9 as before issue 13, T from
# tests/cases/constgm.json; they assert the restart_shift limit; those that
# fail stay in as listed misses in tests/misses).
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_restart.tcl]
set rdir [file join $root build tests comparator_restart]
set constgm [file join $cases constgm.json]
namespace import ::testutil::pwl

proc rs_netlist {} {
    set nl [file join $::rdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases comparator.size]]]
    return $nl
}

# ---- reading logs ----

test restart-missing-4 {a log without the restart values fails} -body {
    set job [dict create rc 0 problem "" out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\nrestart_err_ns = -0.1\n" \
                 err "" mode gated vref 0.9 hold 50 f 0.5 td 2.0 figures [cs::bench::freeze_figures gated]]
    set j [cmprestart::result $job]
    list [dict get $j problem] [cmprestart::judge [list $j]]
} -result {{no value printed for restart_err_pct} {{vref 0.9 hold 50 f 0.5: cannot run: no value printed for restart_err_pct}}}

test restart-missing-6 {with -bias a deck that prints no idd_bias_ua fails} -body {
    set job [dict create rc 0 problem "" out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\ncomp_sense = 1\ncomp_delay_ns = 0.9\n" \
                 err "" mode ungated vref 0.9 hold 500 f - figures [cs::bench::freeze_figures ungated x]]
    set j [cmprestart::result $job]
    list [dict get $j problem] [cmprestart::judge [list $j]]
} -result {{no value printed for idd_bias_ua} {{vref 0.9 ungated: cannot run: no value printed for idd_bias_ua}}}

test restart-missing-5 {a garbled restart_edge_in_stop fails} -body {
    set job [dict create rc 0 problem "" out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\nrestart_err_ns = -0.1\nrestart_err_pct = 0.5\nrestart_edge_in_stop = 0.5\n" \
                 err "" mode gated vref 0.9 f 0.5 td 2.0 figures [cs::bench::freeze_figures gated]]
    dict get [cmprestart::result $job] problem
} -result {unparsed value for restart_edge_in_stop: 0.5}

# ---- the check's judgement, worst pick, ungated failures and options ----

# rs_fake F ?HOLD? NAME VALUE ... -- a parsed gated job at vref 0.9 V
# (HOLD 50 ns unless given as the first name "hold").
proc rs_fake {f args} {
    set hold 50
    if {[lindex $args 0] eq "hold"} {
        set hold [lindex $args 1]
        set args [lrange $args 2 end]
    }
    dict create vref 0.9 mode gated hold $hold f $f td 0.6 problem "" seconds 1 \
        values [dict create restart_edge_in_stop 0 {*}$args]
}
test restart-judge-1 {a fail is found first or last; the worst is picked in both orders} -body {
    set good [rs_fake 0.1 restart_err_ns -0.2 restart_err_pct 1.1]
    set bad [rs_fake 0.9 restart_err_ns 0.6 restart_err_pct 3.3]
    list [cmprestart::judge [list $good $bad]] [cmprestart::judge [list $bad $good]] \
        [dict get [cmprestart::worst [list $good $bad]] f] [dict get [cmprestart::worst [list $bad $good]] f]
} -result {{{vref 0.9 hold 50 f 0.9: restart_err_pct = 3.3 is above 3 % (restart_err_ns = 0.6)}} {{vref 0.9 hold 50 f 0.9: restart_err_pct = 3.3 is above 3 % (restart_err_ns = 0.6)}} 0.9 0.9}

test restart-judge-2 {exactly 3 % passes; 3.0054 % early or late fails, at either hold} -body {
    set r {}
    foreach hold {50 500} {
        lappend r [cmprestart::judge [list [rs_fake 0.5 hold $hold restart_err_ns 0.546 restart_err_pct 3.0]]] \
            [cmprestart::judge [list [rs_fake 0.5 hold $hold restart_err_ns -0.547 restart_err_pct 3.0054]]] \
            [cmprestart::judge [list [rs_fake 0.5 hold $hold restart_err_ns 0.547 restart_err_pct 3.0054]]]
    }
    join $r \n
} -result {
{vref 0.9 hold 50 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = -0.547)}
{vref 0.9 hold 50 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = 0.547)}

{vref 0.9 hold 500 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = -0.547)}
{vref 0.9 hold 500 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = 0.547)}}

test restart-judge-5 {across holds: the worst of unequal values is picked in both orders, and a fail at one hold only is found first or last} -body {
    set a [rs_fake 0.7 hold 50 restart_err_ns 0.40 restart_err_pct 2.2]
    set b [rs_fake 0.7 hold 500 restart_err_ns -0.58 restart_err_pct 3.19]
    set c [rs_fake 0.9 hold 50 restart_err_ns 0.50 restart_err_pct 2.75]
    set w1 [cmprestart::worst [list $a $b $c]]
    set w2 [cmprestart::worst [list $c $b $a]]
    set w3 [cmprestart::worst [list $a $c]]
    set w4 [cmprestart::worst [list $c $a]]
    list [cmprestart::at $w1] [cmprestart::at $w2] [cmprestart::at $w3] [cmprestart::at $w4] \
        [cmprestart::judge [list $a $c $b]] [cmprestart::judge [list $b $c $a]]
} -result {{vref 0.9 hold 500 f 0.7} {vref 0.9 hold 500 f 0.7} {vref 0.9 hold 50 f 0.9} {vref 0.9 hold 50 f 0.9} {{vref 0.9 hold 500 f 0.7: restart_err_pct = 3.19 is above 3 % (restart_err_ns = -0.58)}} {{vref 0.9 hold 500 f 0.7: restart_err_pct = 3.19 is above 3 % (restart_err_ns = -0.58)}}}

test restart-judge-bias-1 {-bias: a bias supply current under 2 uA is the zero-current state and fails, in an ungated or a gated deck; 2 uA passes} -body {
    set u [dict create vref 0.9 mode ungated f - hold 500 problem "" values [dict create comp_sense 1.0 comp_delay_ns 0.9 idd_bias_ua 1.999]]
    set g [rs_fake 0.5 hold 500 restart_err_ns 0.1 restart_err_pct 0.55 idd_bias_ua 2.0]
    set g0 [rs_fake 0.5 restart_err_ns 0.1 restart_err_pct 0.55 idd_bias_ua 0.001]
    list [cmprestart::judge [list $u $g $g0]] [cmprestart::judge [list $g]]
} -result {{{vref 0.9 ungated: the bias draws 1.999 uA, under 2 uA: its zero-current state} {vref 0.9 hold 50 f 0.5: the bias draws 0.001 uA, under 2 uA: its zero-current state}} {}}

test restart-judge-4 {stand-ins judged: an early edge just past 3 % fails, one just inside passes, an edge inside the stop says so} -body {
    lmap {name edge} {early_in 55.455 early_out 55.453 in_stop 30} {
        set j [cmprestart::result [testutil::restart_standin $::rdir $name [pwl 0 [list $edge 1.8]]]]
        cmprestart::judge [list [dict replace $j hold 50]]
    }
} -result {{} {{vref 0.9 hold 50 f 0.5: restart_err_pct = 3.005 is above 3 % (restart_err_ns = -0.547)}} {{vref 0.9 hold 50 f 0.5: restart_err_pct = 142.9 is above 3 % (restart_err_ns = -26, the edge came during the stop)}}}

test restart-judge-3 {an ungated deck with a wrong sense or no edge gives no delay; its gated rows fail with no value} -body {
    set sense [dict create vref 0.9 mode ungated f - problem "" values [dict create comp_sense -1.0 comp_delay_ns 3.0]]
    set noedge [dict create vref 0.74 mode ungated f - problem "" values [dict create comp_sense 1.0 comp_delay_ns 3.0]]
    set o [dict create netlist x corner tt temp 27 res nom kx 1.0 bias "" constgm $::constgm holds {50} fractions {0.5} \
               outdir [file join $::rdir none]]
    set g [cmprestart::gated_jobs $o {} [list $sense $noedge]]
    list [cmprestart::judge [list $sense $noedge {*}$g]] [string trim [lindex [split [cmprestart::table $g] \n] 1]]
} -result {{{vref 0.9 ungated: wrong sense (comp_sense = -1)} {vref 0.74 ungated: no OUT edge within 3.0 ns of the crossing} {vref 0.9 hold 50 f 0.5: cannot run: no ungated delay: wrong sense (comp_sense = -1)} {vref 0.74 hold 50 f 0.5: cannot run: no ungated delay: no OUT edge within 3.0 ns of the crossing}} {0.9    50      0.5          -          -          -               -               -        -     0.0}}

# ---- the jobs: one ungated deck per vref, every fraction at every hold ----

test restart-jobs-1 {holds {50 500}: one ungated deck per vref as long as the 500 ns hold's; gated decks for every hold and fraction, each with t_d of its vref's ungated deck} -body {
    set o [cmprestart::options -netlist [rs_netlist] -vrefs {0.74 0.9} -holds {50 500} -fractions {0.1 0.95} \
               -constgm $::constgm -outdir [file join $::rdir jobs]]
    set sz [cmprestart::sizing $o]
    set u [cmprestart::ungated_jobs $o $sz]
    set done [lmap job $u td {0.8 0.7} {
        dict merge $job [dict create problem "" values [dict create comp_sense 1.0 comp_delay_ns $td]]
    }]
    set g [cmprestart::gated_jobs $o $sz $done]
    list [lmap j $u {list [dict get $j vref] [lindex [testutil::lines_like [dict get $j deck] {^tran }] 0] [file tail [dict get $j dir]]}] \
        [lmap j $g {list [cmprestart::at $j] [dict get $j td] [file tail [dict get $j dir]] [lindex [testutil::lines_like [dict get $j deck] {^tran }] 0]}]
} -result {{{0.74 {tran 0.01n 510n 0 0.03n} v0.74_ungated} {0.9 {tran 0.01n 510n 0 0.03n} v0.9_ungated}} {{{vref 0.74 hold 50 f 0.1} 0.8 v0.74_h50_f0.1 {tran 0.01n 60n 0 0.03n}} {{vref 0.74 hold 50 f 0.95} 0.8 v0.74_h50_f0.95 {tran 0.01n 60n 0 0.03n}} {{vref 0.74 hold 500 f 0.1} 0.8 v0.74_h500_f0.1 {tran 0.01n 510n 0 0.03n}} {{vref 0.74 hold 500 f 0.95} 0.8 v0.74_h500_f0.95 {tran 0.01n 510n 0 0.03n}} {{vref 0.9 hold 50 f 0.1} 0.7 v0.9_h50_f0.1 {tran 0.01n 60n 0 0.03n}} {{vref 0.9 hold 50 f 0.95} 0.7 v0.9_h50_f0.95 {tran 0.01n 60n 0 0.03n}} {{vref 0.9 hold 500 f 0.1} 0.7 v0.9_h500_f0.1 {tran 0.01n 510n 0 0.03n}} {{vref 0.9 hold 500 f 0.95} 0.7 v0.9_h500_f0.95 {tran 0.01n 510n 0 0.03n}}}}

test restart-jobs-2 {the defaults: holds {50 500}, fractions {0.1 0.3 0.5 0.7 0.9 0.95}, T from -constgm at the corner; with -bias the sizing is not read} -body {
    set o [cmprestart::options -netlist [rs_netlist] -constgm $::constgm -corner ff -temp -40 -res high \
               -bias [rs_netlist] -sizing [file join $::rdir nosuch.size]]
    list [dict get $o holds] [dict get $o fractions] [dict get $o period] [dict get $o spec_corner] \
        [cmprestart::sizing $o] [file tail [dict get $o outdir]]
} -result {{50 500} {0.1 0.3 0.5 0.7 0.9 0.95} 23.2767 ff_m40_rchigh {} restart_ff_-40_bias_rhigh}

test restart-run-1 {a comparator whose OUT never rises: no value, exit 1} -body {
    set nl [file join $::rdir dead.spice]
    cs::write_atomic $nl ".subckt comparator vdd vss inp inn vbn en frz out\nrout out vss 1k\nrin inp inn 1meg\n.ends comparator\n"
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -netlist $nl -vrefs 0.9 \
                      -fractions {0.5} -holds {50 500} -constgm $::constgm -corner ff -temp -40 -res high -j 1 \
                      -outdir [file join $::rdir dead]} out o]
    list [lindex [dict get $o -errorcode] 2] [lindex [split $out \n] 0] \
        [lmap l [lsearch -all -inline [split $out \n] *FAIL*] {regsub { \(.*\)$} $l {}}]
} -match glob -result {1 {comparator_restart: *dead.spice, ff -40 C (ff_m40_rchigh), kx 1.0, resistors high, T = 23.2767 ns (18.2 ns x R_b 3867.6 / 3371.83 ohm (*tests/cases/constgm.json) x MiM 1.115 (cap high)), vrefs {0.9}, holds {50 500} ns, fractions {0.5}, -j 1} {{FAIL: vref 0.9 ungated: no OUT edge within 3.0 ns of the crossing} {FAIL: vref 0.9 hold 50 f 0.5: cannot run: no ungated delay: no OUT edge within 3.0 ns of the crossing} {FAIL: vref 0.9 hold 500 f 0.5: cannot run: no ungated delay: no OUT edge within 3.0 ns of the crossing} {comparator_restart: FAIL, 3 of 3 rows failed}}}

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

test restart-run-3 {-kx with -bias, a bad -res, bad -holds, a missing, garbled or incomplete -constgm, a corner it lacks, a corner not of the specification: one line each, exit 2} -body {
    set nl [rs_netlist]
    set bad [file join $::rdir garbled.json]
    cs::write_atomic $bad "\{\"predictions\": \[\{\"corner\": \"tt_27\", \"rb_ohm\": 33"
    set r {}
    foreach args [list [list -bias $nl -kx 1.0] [list -kx 1.0 -bias $nl] {-res mid} {-holds 0} {-holds {50 -5}} {-holds x} {-holds {}} \
                      {-constgm build/tests/nosuch.json} [list -constgm $bad] {-corner fs -temp 27} {-res low} \
                      {-kx x}] {
        if {"-constgm" ni $args} {lappend args -constgm $::constgm}
        catch {exec tclsh [file join $::root checks comparator_restart.tcl] -netlist $nl {*}$args 2>@1} m o
        lappend r [lindex [dict get $o -errorcode] 2] [string map [list $::rdir/ {} $::root/ {}] [lindex [split $m \n] 0]]
    }
    join $r \n
} -result {2
coordsize: comparator_restart: -kx with -bias: the bias cell sets the current, kx is not used
2
coordsize: comparator_restart: -kx with -bias: the bias cell sets the current, kx is not used
2
coordsize: comparator_restart: -res is nom, low or high, not 'mid'
2
coordsize: comparator_restart: hold '0' is not a positive number of ns
2
coordsize: comparator_restart: hold '-5' is not a positive number of ns
2
coordsize: comparator_restart: hold 'x' is not a positive number of ns
2
coordsize: comparator_restart: -holds is empty
2
coordsize: constgm.json 'build/tests/nosuch.json' is missing
2
coordsize: constgm.json 'garbled.json' is not JSON
2
coordsize: constgm.json 'tests/cases/constgm.json' has no bias prediction at fs_27
2
coordsize: corner tt_27_rclow is not a corner of the specification
2
coordsize: comparator_restart: -kx is not a number: 'x'}

test restart-options-1 {the default folder names VBN's source and a resistor skew, as comparator_test's} -body {
    set nl [rs_netlist]
    lmap args [list {} [list -bias $nl] {-res low -corner ss -temp 125} [list -corner ss -temp 125 -res high -bias $nl]] {
        file tail [dict get [cmprestart::options -netlist $nl -constgm $::constgm {*}$args] outdir]
    }
} -result {restart_tt_27_kx1.0 restart_tt_27_bias restart_ss_125_kx1.0_rlow restart_ss_125_bias_rhigh}

test restart-help-1 {-help prints the usage and exits 0} -body {
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -help} m]
    list $c [string match {comparator_restart.tcl -- *} $m]
} -result {0 1}

# ---- the topology netlist ----

# rs_check CORNER TEMP KX FRACTIONS -- run the check on the topology netlist
# at vref 0.9 with stops of 50 ns (-holds 50, the one hold before issue 13)
# and T from tests/cases/constgm.json; returns {exit-status output}.
proc rs_check {corner temp kx fractions} {
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] -netlist [rs_netlist] \
                      -corner $corner -temp $temp -kx $kx -vrefs 0.9 -holds 50 -fractions $fractions \
                      -constgm $::constgm -j [testutil::jobs] \
                      -outdir [file join $::rdir ${corner}_${temp}_kx$kx]} out o]
    return [list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] $out]
}

test restart-topology-1 {tt 27 C, vref 0.9, f 0.5: the run completes with a value (pass or fail not asserted)} -body {
    lassign [rs_check tt 27 1.0 0.5] rc out
    set row [lsearch -inline -regexp [split $out \n] {^0\.9 +50 +0\.5 }]
    list [expr {$rc in {0 1}}] [llength $row] [string is double -strict [lindex $row 7]] \
        [llength [lsearch -all [split $out \n] {*cannot run*}]]
} -cleanup {
    puts $out
} -result {1 10 1 0}

# The case itself: every restart_err_pct <= 3 % at f = 0.1 .. 0.9, vref 0.9.
foreach {name corner temp kx} {tt27 tt 27 1.0 ss125 ss 125 1.65 ssm40 ss -40 0.8 ffm40 ff -40 0.8} {
    test restart-case1-$name "second review case 1 at $corner $temp C, kx $kx: restart_err_pct <= 3 % at f 0.1 .. 0.9" -body {
        lassign [rs_check $corner $temp $kx {0.1 0.3 0.5 0.7 0.9}] rc out
        list $rc [lsearch -all -inline [split $out \n] FAIL:*]
    } -cleanup {
        puts $out
    } -result {0 {}}
}

# ---- the drawn comparator, extracted (issue 13) ----

# The comparator and bias that make views drew (build/mag), extracted by
# signoff, VBN from the extracted bias; T from make views' constgm.json;
# vref 0.9, stops of 50 and 500 ns at f = 0.1 .. 0.95. A missing view or
# file fails the case: make test runs make views before the suite.
proc rs_extracted {corner temp res} {
    foreach cell {comparator bias} {
        exec signoff extract [file join $::root signoff stage.toml] $cell 2>@1
    }
    set c [catch {exec tclsh [file join $::root checks comparator_restart.tcl] \
                      -netlist [file join $::root build extracted comparator.spice] \
                      -bias [file join $::root build extracted bias.spice] \
                      -constgm [file join $::root build size constgm.json] \
                      -corner $corner -temp $temp -res $res -vrefs 0.9 -j [testutil::jobs] \
                      -outdir [file join $::rdir extracted_${corner}_${temp}_$res]} out o]
    return [list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] $out]
}

# The restart rule at tt 27 C, at the worst cold corner of the extracted
# comparator test (ss -40 C, its longest delay), at ss_125_rclow, the hot
# corner with the shortest period (T 13.4 ns), and at fs -40 C, the corner
# with the largest restart error over the 19 of `make
# comparator-corners-extracted` (2.33 %, docs/comparator.md): every
# restart_err_pct <= 3 %, no OUT edge inside a stop.
foreach {name corner temp res} {tt27 tt 27 nom ssm40 ss -40 nom ss125rclow ss 125 low fsm40 fs -40 nom} {
    test restart-extracted-$name "the drawn comparator, extracted, $corner $temp C, resistors $res: restart_err_pct <= 3 % at f 0.1 .. 0.95, stops of 50 and 500 ns" -body {
        lassign [rs_extracted $corner $temp $res] rc out
        list $rc [lsearch -all -inline [split $out \n] FAIL:*]
    } -cleanup {
        puts $out
    } -result {0 {}}
}

cleanupTests
