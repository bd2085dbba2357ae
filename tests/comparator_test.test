# comparator_test.test -- checks/comparator_test.tcl: its reading of runs,
# its judgement (just inside and just past each limit, in both orders), its
# options and -help, a netlist that ngspice cannot read, and one run on the
# topology netlist at tt 27 C.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_test.tcl]
set cdir [file join $root build tests comparator_test]
namespace import ::testutil::pwl

proc fake {vref mode args} {
    dict create vref $vref mode $mode problem "" values [dict create {*}$args]
}

# ---- judgement on made-up values ----

test bench-judge-1 {a wrong sense is found first or last, in both orders} -body {
    set good [fake 0.74 ramp comp_sense 1 comp_delay_ns 0.6 idd_on_ua 97]
    set bad [fake 0.9 ramp comp_sense -1 comp_delay_ns 3.0 idd_on_ua 97]
    list [cmptest::judge [list $good $bad]] [cmptest::judge [list $bad $good]]
} -result {{{vref 0.9 ramp: wrong sense (comp_sense = -1)}} {{vref 0.9 ramp: wrong sense (comp_sense = -1)}}}

test bench-judge-2 {a leak is found in both orders} -body {
    set good [fake 0.74 disable idd_off_ua 0.5]
    set bad [fake 1.29 disable idd_off_ua 1.2]
    list [cmptest::judge [list $good $bad]] [cmptest::judge [list $bad $good]]
} -result {{{vref 1.29 disable: idd_off_ua = 1.2 is above the leakage limit of 1 uA}} {{vref 1.29 disable: idd_off_ua = 1.2 is above the leakage limit of 1 uA}}}

test comparator-judge-3 {a delay just under the 3 ns window passes; the window itself is no edge} -body {
    list [cmptest::judge [list [fake 0.9 ramp comp_sense 1 comp_delay_ns 2.999 idd_on_ua 97]]] \
        [cmptest::judge [list [fake 0.9 ramp comp_sense 1 comp_delay_ns 3.0 idd_on_ua 97]]]
} -result {{} {{vref 0.9 ramp: no OUT edge within 3.0 ns of the crossing}}}

test comparator-judge-4 {idd_off just under the 1 uA limit passes, just over fails; an edge under freeze fails} -body {
    list [cmptest::judge [list [fake 0.9 disable idd_off_ua 0.999]]] \
        [cmptest::judge [list [fake 0.9 disable idd_off_ua 1.001]]] \
        [cmptest::judge [list [fake 0.9 freeze frz_edge 0] [fake 0.9 freeze frz_edge 1]]]
} -result {{} {{vref 0.9 disable: idd_off_ua = 1.001 is above the leakage limit of 1 uA}} {{vref 0.9 freeze: OUT rose while FRZ was high}}}

test comparator-judge-5 {-delay_max: a delay just under it passes, just over it fails, in either order of two decks; without it no delay fails} -body {
    set ok [dict merge [fake 0.74 ramp comp_sense 1 comp_delay_ns 1.299 idd_on_ua 75] {delay_max 1.3}]
    set late [dict merge [fake 1.29 ramp comp_sense 1 comp_delay_ns 1.301 idd_on_ua 75] {delay_max 1.3}]
    list [cmptest::judge [list $ok $late]] [cmptest::judge [list $late $ok]] \
        [cmptest::judge [list [dict merge $late {delay_max ""}]]]
} -result {{{vref 1.29 ramp: comp_delay_ns = 1.301 is above -delay_max 1.3 ns}} {{vref 1.29 ramp: comp_delay_ns = 1.301 is above -delay_max 1.3 ns}} {}}

test comparator-options-delay-max {-delay_max: a word, zero, or the window itself stop in one line} -body {
    lmap d {fast 0 3.0} {
        catch {cmptest::options -netlist [file join $::cases comparator.size] -delay_max $d} m
        set m
    }
} -match glob -result {{*-delay_max*} {coordsize: comparator_test: -delay_max 0 is not inside the window of 0 to 3.0 ns} {coordsize: comparator_test: -delay_max 3.0 is not inside the window of 0 to 3.0 ns}}

test comparator-options-delay-budget {-delay_max budget is the conditions table's cmp_delay_max_ns, 1.3 ns} -body {
    dict get [cmptest::options -netlist [file join $::cases comparator.size] -delay_max budget] delay_max
} -result 1.3

# ---- stand-in runs read and judged as the check does ----

proc judged {name mode sources blocks} {
    set j [cmptest::result [testutil::standin $::cdir $name $mode $sources $blocks \
                                [cs::bench::comparator_figures $mode]]]
    list [dict get $j problem] [cmptest::judge [list $j]]
}

test bench-delay-2 {an edge just outside the window: judged no edge} -body {
    judged delay2 ramp "vout out 0 [pwl 0 {7.001 1.8}]\nvdd vdd 0 1.8\nidd vdd 0 97u\n" \
        [list [cs::bench::meas_delay] [cs::bench::meas_idd_on]]
} -result {{} {{vref 0.9 ramp: no OUT edge within 3.0 ns of the crossing}}}

test bench-sense-1 {OUT high before the crossing and falling after it: judged a wrong sense} -body {
    judged sense1 ramp "vout out 0 [pwl 1.8 {4.5 0}]\nvdd vdd 0 1.8\nidd vdd 0 97u\n" \
        [list [cs::bench::meas_delay] [cs::bench::meas_idd_on]]
} -result {{} {{vref 0.9 ramp: wrong sense (comp_sense = -1)}}}

test bench-freeze-1 {OUT rising while FRZ is high: judged a fail} -body {
    judged frz1 freeze "vfrz frz 0 1.8\nvout out 0 [pwl 0 {4.5 1.8}]\n" [list [cs::bench::meas_freeze]]
} -result {{} {{vref 0.9 freeze: OUT rose while FRZ was high}}}

test bench-leak-2 {idd_off just over the 1 uA limit: judged a leak} -body {
    judged leak2 disable "vdd vdd 0 1.8\nidd vdd 0 1.001u\n" [list [cs::bench::meas_idd_off]]
} -result {{} {{vref 0.9 disable: idd_off_ua = 1.001 is above the leakage limit of 1 uA}}}

test bench-op-1 {a node far outside the supply at the operating point fails the run} -body {
    lindex [judged op1 ramp "vout out 0 [pwl 0 {4.5 1.8}]\nvdd vdd 0 1.8\nidd vdd 0 97u\nvbig big 0 2.11\n" \
                [list [cs::bench::meas_delay] [cs::bench::meas_idd_on]]] 0
} -result {nonphysical operating point: big = 2.11 V}

test bench-op-2 {a node just inside the margin passes} -body {
    lindex [judged op2 ramp "vout out 0 [pwl 0 {4.5 1.8}]\nvdd vdd 0 1.8\nidd vdd 0 97u\nvbig big 0 2.09\nvneg neg 0 -0.29\n" \
                [list [cs::bench::meas_delay] [cs::bench::meas_idd_on]]] 0
} -result {}

test comparator-result-1 {a comp_sense or frz_edge that is none of its values fails} -body {
    set out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\n"
    list [dict get [cmptest::result [dict create rc 0 problem "" err "" out "${out}comp_sense = 0.5\n" figures {comp_sense}]] problem] \
        [dict get [cmptest::result [dict create rc 0 problem "" err "" out "${out}frz_edge = 2\n" figures {frz_edge}]] problem]
} -result {{unparsed value for comp_sense: 0.5} {unparsed value for frz_edge: 2.0}}

# ---- the script ----

proc script {args} {
    set c [catch {exec tclsh [file join $::root checks comparator_test.tcl] {*}$args 2>@1} m o]
    list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] $m
}

test bench-run-5 {the script's bad options stop with one line and exit 2} -body {
    set r {}
    foreach args {{} {-netlist build/tests/bench/nosuch.spice} {-netlist tests/cases/comparator.size -corner}
                  {-netlist tests/cases/comparator.size -bogus 1} {-netlist tests/cases/comparator.size -outdir tests}
                  {-netlist tests/cases/comparator.size -j 0}} {
        lassign [script {*}$args] rc m
        lappend r $rc [lindex [split $m \n] 0]
    }
    join $r \n
} -result {2
coordsize: comparator_test: -netlist is required
2
coordsize: comparator_test: netlist 'build/tests/bench/nosuch.spice' is missing
2
coordsize: comparator_test: option '-corner' has no value
2
coordsize: comparator_test: unknown option '-bogus'
2
coordsize: comparator_test: -outdir 'tests' is not inside build/
2
coordsize: comparator_test: -j must be a positive integer: '0'}

test bench-run-6 {an empty list of vrefs or modes stops in one line rather than pass with no deck} -body {
    set r {}
    foreach args {{-vrefs ""} {-modes ""}} {
        lassign [script -netlist tests/cases/comparator.size {*}$args] rc m
        lappend r $rc [lindex [split $m \n] 0]
    }
    join $r \n
} -result {2
coordsize: comparator_test: -vrefs is empty: no deck would run
2
coordsize: comparator_test: -modes is empty: no deck would run}

test comparator-help-1 {-help prints the usage and exits 0, with or without other options} -body {
    lassign [script -help] rc m
    lassign [script -netlist nosuch -help] rc2 m2
    list $rc [string match {comparator_test.tcl -- *} $m] [llength [lsearch -all [split $m \n] {*tclsh checks/comparator_test.tcl -netlist PATH*}]] $rc2
} -result {0 1 1 0}

test comparator-unreadable-1 {a netlist that ngspice cannot read: one FAIL line for all decks, naming the error and its line} -body {
    set nl [file join $cdir unreadable.spice]
    cs::write_atomic $nl ".subckt comparator VDD VSS INP INN VBN EN FRZ OUT\nR1 VDD\n.ends\n"
    lassign [script -netlist $nl -modes {ramp disable} -vrefs 0.9 -j [testutil::jobs] \
                 -outdir [file join $cdir unreadable]] rc m
    list $rc [lmap l [lsearch -all -inline [split $m \n] {*FAIL*}] {regsub { \([0-9.]+ s\)$} $l {}}]
} -result {1 {{FAIL: 2 decks (vref 0.9 ramp, vref 0.9 disable): cannot run: ngspice exit code 1: Error: too few nodes: r1 vdd (line 2 of unreadable.spice)} {comparator_test: FAIL, 2 of 2 decks failed}}}

# ---- -bias and -res ----

test comparator-bias-options-1 {-kx with -bias, a missing bias netlist, one without .subckt bias, a bad -res: one line each, exit 2} -body {
    set r {}
    foreach args {{-bias tests/cases/bias.size -kx 1.0} {-kx 1.0 -bias tests/cases/bias.size}
                  {-bias build/tests/nosuch.spice} {-bias tests/cases/bias.size} {-res mid}} {
        lassign [script -netlist tests/cases/comparator.size {*}$args] rc m
        lappend r $rc [lindex [split $m \n] 0]
    }
    join $r \n
} -result {2
coordsize: comparator_test: -kx with -bias: the bias cell sets the current, kx is not used
2
coordsize: comparator_test: -kx with -bias: the bias cell sets the current, kx is not used
2
coordsize: comparator_test: bias netlist 'build/tests/nosuch.spice' is missing
2
coordsize: netlist 'tests/cases/bias.size' has 0 .subckt bias, not one
2
coordsize: comparator_test: -res is nom, low or high, not 'mid'}

test comparator-bias-options-2 {kx 1.0 without -bias, none with it; the default folder names VBN's source and a resistor skew} -body {
    set nl [file join $root tests cases comparator.size]
    set r {}
    foreach args {{} {-bias tests/cases/bias.size} {-res low} {-corner ss -temp 125 -res high -bias tests/cases/bias.size}} {
        set o [cmptest::options -netlist $nl {*}$args]
        lappend r [list [dict get $o kx] [dict get $o res] [file tail [dict get $o outdir]]]
    }
    join $r \n
} -result {1.0 nom comparator_tt_27_kx1.0
{} nom comparator_tt_27_bias
1.0 low comparator_tt_27_kx1.0_rlow
{} high comparator_ss_125_bias_rhigh}

test comparator-judge-bias-1 {a bias supply current under 2 uA is the zero-current state: fails in any mode; at 2 uA passes} -body {
    list [cmptest::judge [list [fake 0.9 ramp comp_sense 1 comp_delay_ns 0.6 idd_on_ua 97 idd_bias_ua 2.0]]] \
        [cmptest::judge [list [fake 0.9 freeze frz_edge 0 idd_bias_ua 1.999] [fake 0.9 disable idd_off_ua 0.5 idd_bias_ua 0.001]]]
} -result {{} {{vref 0.9 freeze: the bias draws 1.999 uA, under 2 uA: its zero-current state} {vref 0.9 disable: the bias draws 0.001 uA, under 2 uA: its zero-current state}}}

test comparator-table-bias-1 {the table has a column idd_bias_ua only when a deck prints it} -body {
    set a [dict merge [fake 0.9 ramp comp_sense 1 comp_delay_ns 0.6 idd_on_ua 97] {seconds 1.0}]
    set b [dict merge [fake 0.9 ramp comp_sense 1 comp_delay_ns 0.6 idd_on_ua 97 idd_bias_ua 39.3] {seconds 1.0}]
    list [lindex [split [cmptest::table [list $a]] \n] 0] [lindex [split [cmptest::table [list $b]] \n] 0] [lindex [split [cmptest::table [list $b]] \n] 1]
} -result {{vref   mode     comp_sense comp_delay_ns frz_edge idd_on_ua idd_off_ua seconds} {vref   mode     comp_sense comp_delay_ns frz_edge idd_on_ua idd_off_ua idd_bias_ua seconds} {0.9    ramp              1        0.6000        -     97.00          -       39.30     1.0}}

# ---- the topology netlist at tt 27 C ----

test bench-topology-1 {the topology netlist: right sense at all three vrefs} -body {
    set nl [file join $cdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    set c [catch {exec tclsh [file join $root checks comparator_test.tcl] -netlist $nl -corner tt -temp 27 \
                      -kx 1.0 -modes ramp -j [testutil::jobs] -outdir [file join $cdir topo]} out]
    set rows [lsearch -all -inline -regexp [split $out \n] {^\d\.\d+ +ramp }]
    list $c [lmap r $rows {lrange $r 0 2}] [llength [lsearch -all [split $out \n] *wrong*]]
} -cleanup {
    puts $out
} -result {0 {{0.74 ramp 1} {0.9 ramp 1} {1.29 ramp 1}} 0}

test comparator-op-1 {ss 125 C x1.0, VREF 0.74 V, where gmin stepping lands on a root far outside the supply: the deck runs by source stepping, says so, and passes} -body {
    set nl [file join $cdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    set c [catch {exec tclsh [file join $root checks comparator_test.tcl] -netlist $nl -corner ss -temp 125 \
                      -kx 1.0 -vrefs 0.74 -modes ramp -j 1 -outdir [file join $cdir ss125]} out]
    list $c [lsearch -all -inline -regexp [split $out \n] {^note: }] [lindex [split $out \n] end-0]
} -cleanup {
    puts $out
} -match glob -result {0 {{note: v0.74_ramp: operating point by source (gmin: nonphysical operating point: xdut.* = * V)}} {comparator_test: PASS, 1 decks (*}}

test comparator-bias-run-1 {-bias at tt 27 C on the topology netlists (the bias of build/size/bias.size, or tests/cases/bias.size in a clean clone): the header names the bias, every deck prints idd_bias_ua above 2 uA, right sense, no edge under freeze, no leak; a failure, if any, is only a late edge} -body {
    set nl [file join $cdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    set bsize [file join $root build size bias.size]
    if {![file exists $bsize]} {set bsize [file join $cases bias.size]}
    set bnl [file join $cdir bias.spice]
    cs::write_atomic $bnl [cs::topology::spice_all [cs::sizing::read $bsize]]
    set c [catch {exec tclsh [file join $root checks comparator_test.tcl] -netlist $nl -bias $bnl -corner tt -temp 27 \
                      -vrefs 0.9 -j [testutil::jobs] -outdir [file join $cdir bias_tt27]} out]
    set lines [split $out \n]
    set rows [lsearch -all -inline -regexp $lines {^0\.9 +(ramp|freeze|disable) }]
    list [string match "comparator_test: *, tt 27 C, VBN from bias $bnl, 3 decks, -j *" [lindex $lines 0]] \
        [lmap r $rows {list [lindex $r 0] [lindex $r 1] [lindex $r 2] [lindex $r 4]}] \
        [lmap r $rows {expr {[lindex $r 7] > 2.0}}] \
        [lsearch -all -inline -not -regexp [lsearch -all -inline $lines FAIL:*] {^FAIL: vref 0\.9 ramp: no OUT edge within }]
} -cleanup {
    puts "comparator-bias-run-1 ([string map [list $root/ {}] $bsize]):\n$out"
} -result {1 {{0.9 ramp 1 -} {0.9 freeze - 0} {0.9 disable - -}} {1 1 1} {}}

cleanupTests
