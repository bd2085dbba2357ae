# comparator_enable.test -- checks/comparator_enable.tcl: its judgement
# (just inside and just past each limit, in both orders of the decks, a
# missing settled delay, a wrong sense, no edge, a deck that cannot run),
# its options, and one run on the topology netlists at tt 27 C.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_enable.tcl]
set cdir [file join $root build tests comparator_enable]
file delete -force $cdir
file mkdir $cdir

proc fake {vref mode args} {
    dict create vref $vref mode $mode problem "" values [dict create {*}$args]
}
set settled [fake 0.9 settled comp_sense 1 comp_delay_ns 1.0]

# ---- judgement on made-up values ----

test enable-judge-1 {enable: 9.99 % later than the settled delay passes, 10.01 % fails, 10.01 % sooner fails; the settled deck first or last} -body {
    set ok [fake 0.9 enable comp_sense 1 comp_delay_ns 1.0999]
    set late [fake 0.9 enable comp_sense 1 comp_delay_ns 1.1001]
    set soon [fake 0.9 enable comp_sense 1 comp_delay_ns 0.8999]
    list [cmpen::judge [list $settled $ok]] [cmpen::judge [list $ok $settled]] \
        [cmpen::judge [list $late $settled]] [cmpen::judge [list $settled $soon]]
} -result {{} {} {{vref 0.9 enable: delay 1.1 ns is +10.01 % of the settled 1 ns (limit 10 %)}} {{vref 0.9 enable: delay 0.8999 ns is -10.01 % of the settled 1 ns (limit 10 %)}}}

test enable-judge-2 {a neighbour's edge: 1.99 % passes, 2.01 % fails either way; both neighbour decks judged, in either order} -body {
    set r [fake 0.9 nb_rise comp_sense 1 comp_delay_ns 0.9801]
    set f [fake 0.9 nb_fall comp_sense 1 comp_delay_ns 1.0201]
    set fok [fake 0.9 nb_fall comp_sense 1 comp_delay_ns 1.0199]
    list [cmpen::judge [list $settled $r $fok]] [cmpen::judge [list $fok $r $settled]] \
        [cmpen::judge [list $f $settled $r]]
} -result {{} {} {{vref 0.9 nb_fall: delay 1.02 ns is +2.01 % of the settled 1 ns (limit 2 %)}}}

test enable-judge-3 {a settled deck that cannot run or has no edge leaves nothing to hold the others against: both fail; each vref has its own settled delay} -body {
    set bad [dict replace [fake 0.9 settled] problem "ngspice exit code 1"]
    set noedge [fake 0.9 settled comp_sense 1 comp_delay_ns 3.0]
    set en [fake 0.9 enable comp_sense 1 comp_delay_ns 1.0]
    set other [fake 1.29 settled comp_sense 1 comp_delay_ns 0.5]
    list [cmpen::judge [list $bad $en]] [cmpen::judge [list $noedge $en $other]]
} -result {{{vref 0.9 settled: cannot run: ngspice exit code 1} {vref 0.9 enable: no settled delay at vref 0.9 to hold it against}} {{vref 0.9 settled: no OUT edge within 3.0 ns of the crossing} {vref 0.9 enable: no settled delay at vref 0.9 to hold it against}}}

test enable-judge-4 {a wrong sense and no edge after an enable fail} -body {
    cmpen::judge [list $settled [fake 0.9 enable comp_sense -1 comp_delay_ns 3.0] [fake 0.9 nb_rise comp_sense 1 comp_delay_ns 3.0]]
} -result {{vref 0.9 enable: wrong sense (comp_sense = -1)} {vref 0.9 nb_rise: no OUT edge within 3.0 ns of the crossing}}

# ---- options ----

test enable-options-1 {-bias is required and must exist; -res and -vrefs are checked; the default folder names corner, temperature and a resistor skew} -body {
    set nl [file join $cases comparator.size]
    list [catch {cmpen::options -netlist $nl} m1] $m1 \
        [catch {cmpen::options -netlist $nl -bias [file join $cdir none.spice]} m2] [string map [list $cdir/ ""] $m2] \
        [catch {cmpen::options -netlist $nl -bias $nl -res mid} m3] $m3 \
        [catch {cmpen::options -netlist $nl -bias $nl -vrefs {}} m4] $m4 \
        [file tail [dict get [cmpen::options -netlist $nl -bias $nl -corner ss -temp 125 -res high] outdir]]
} -result {1 {coordsize: comparator_enable: -bias BIASNETLIST is required (VBN from the bias cell)} 1 {coordsize: comparator_enable: bias netlist 'none.spice' is missing} 1 {coordsize: comparator_enable: -res is nom, low or high, not 'mid'} 1 {coordsize: comparator_enable: -vrefs is empty: no deck would run} enable_ss_125_rhigh}

# ---- one run ----

test enable-run-1 {the topology netlists of the hand sizing and the hand bias at tt 27 C, VREF 0.9 V: four decks, each delay near the settled one, PASS} -body {
    set nl [file join $cdir cmp.spice]
    set bl [file join $cdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    cs::write_atomic $bl [cs::topology::spice_all [cs::sizing::read [file join $cases bias.size]]]
    set c [catch {exec tclsh [file join $root checks comparator_enable.tcl] -netlist $nl -bias $bl -vrefs 0.9 \
                      -outdir [file join $cdir run] -j [testutil::jobs] 2>@1} m]
    puts $m
    list $c [lindex [split $m \n] end]
} -match glob -result {0 {comparator_enable: PASS, 4 decks (*)}}

cleanupTests
