# comparator_enable_mc.test -- checks/comparator_enable_mc.tcl: its
# judgement (a false rise, no decision before the disable just at and
# past VDD/2, a deck that cannot run, in both orders), its summary (the
# greatest dec peak of the samples that did not rise, in both orders), its
# options, and one run on the topology netlists of the hand sizing.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_enable_mc.tcl]
set cdir [file join $root build tests comparator_enable_mc]
file delete -force $cdir
file mkdir $cdir

proc fake {mode seed args} {
    dict create mode $mode seed $seed problem "" seconds 1.0 values [dict create {*}$args]
}

# ---- judgement on made-up values ----

test enable_mc-judge-1 {no rise passes; a rise fails with its dec peak; either order} -body {
    set ok [fake dc 1 false_rise 0 dec_peak_v 0.4]
    set bad [fake dc 2 false_rise 1 dec_peak_v 1.7]
    list [cmpmc::judge [list $ok]] [cmpmc::judge [list $ok $bad]] [cmpmc::judge [list $bad $ok]]
} -result {{} {{dc seed 2: OUT rose after the enable with INP far under INN (dec peak 1.700 V)}} {{dc seed 2: OUT rose after the enable with INP far under INN (dec peak 1.700 V)}}}

test enable_mc-judge-2 {half: OUT at 0.901 V before the disable is a decision; at 0.9 V (VDD/2) it is none and fails, whatever came after} -body {
    list [cmpmc::judge [list [fake half 1 false_rise 0 dec_peak_v 0.1 pre_out_v 0.901]]] \
        [cmpmc::judge [list [fake half 1 false_rise 0 dec_peak_v 0.1 pre_out_v 0.9]]]
} -result {{} {{half seed 1: OUT 0.9 V before the disable: no decision to start from}}}

test enable_mc-judge-3 {a deck that cannot run fails, before or after one that passes} -body {
    set bad [dict replace [fake dc 4] problem "ngspice exit code 1"]
    set ok [fake dc 5 false_rise 0 dec_peak_v 0.2]
    list [cmpmc::judge [list $bad $ok]] [cmpmc::judge [list $ok $bad]]
} -result {{{dc seed 4: cannot run: ngspice exit code 1}} {{dc seed 4: cannot run: ngspice exit code 1}}}

test enable_mc-summary-1 {per mode: the rises of the samples that ran, the greatest dec peak of the others whichever comes first; a mode whose every sample rose prints -} -body {
    set a [fake dc 1 false_rise 0 dec_peak_v 0.30]
    set b [fake dc 2 false_rise 0 dec_peak_v 0.31]
    set c [fake dc 3 false_rise 1 dec_peak_v 1.7]
    set d [dict replace [fake dc 4] problem "time-out"]
    set h [fake half 1 false_rise 1 dec_peak_v 1.2 pre_out_v 1.8]
    list [cmpmc::summary [list $a $b $c $d $h]] [cmpmc::summary [list $b $a]]
} -result {{{dc: OUT rose in 1 of 3 samples; greatest dec peak of the others 0.310 V} {half: OUT rose in 1 of 1 samples; greatest dec peak of the others -}} {{dc: OUT rose in 0 of 2 samples; greatest dec peak of the others 0.310 V}}}

# ---- options ----

test enable_mc-options-1 {-bias is required; seeds default to 1 .. 40; a seed of 0, x or twice, an empty or unknown mode fail; the default folder names corner, temperature and a resistor skew} -body {
    set nl [file join $cases comparator.size]
    set o [cmpmc::options -netlist $nl -bias $nl -modes dc]
    list [catch {cmpmc::options -netlist $nl} m1] $m1 \
        [llength [dict get $o seeds]] [lindex [dict get $o seeds] end] [dict get $o vref] \
        [catch {cmpmc::options -netlist $nl -bias $nl -seeds {1 0}} m2] $m2 \
        [catch {cmpmc::options -netlist $nl -bias $nl -seeds {x}} m3] $m3 \
        [catch {cmpmc::options -netlist $nl -bias $nl -seeds {3 3}} m4] $m4 \
        [catch {cmpmc::options -netlist $nl -bias $nl -modes {}} m5] $m5 \
        [catch {cmpmc::options -netlist $nl -bias $nl -modes {dc wake}} m6] $m6 \
        [file tail [dict get [cmpmc::options -netlist $nl -bias $nl -modes dc -corner tt -temp 27 -res low] outdir]]
} -result {1 {coordsize: comparator_enable_mc: -bias BIASNETLIST is required (VBN from the bias cell)} 40 40 0.74 1 {coordsize: comparator_enable_mc: -seeds holds '0', not a positive integer} 1 {coordsize: comparator_enable_mc: -seeds holds 'x', not a positive integer} 1 {coordsize: comparator_enable_mc: -seeds names a seed twice: '3 3'} 1 {coordsize: comparator_enable_mc: -modes is empty: no deck would run} 1 {coordsize: comparator_enable_mc: -modes holds 'wake' (modes: dc half idle)} enable_mc_tt_27_rlow}

test enable_mc-options-2 {half mode takes T at the corner from -constgm; a constgm.json that is missing fails} -body {
    set nl [file join $cases comparator.size]
    set o [cmpmc::options -netlist $nl -bias $nl -modes {dc half} -corner tt -temp 27 -constgm [file join $cases constgm.json]]
    list [dict get $o period] \
        [catch {cmpmc::options -netlist $nl -bias $nl -modes half -constgm [file join $cdir none.json]} m] \
        [string match {*none.json*} $m]
} -result {18.2 1 1}

# ---- one run ----

test enable_mc-run-1 {the topology netlists of the hand sizing and the hand bias at tt 27 C, seed 1, the enable from the DC state: OUT stays low, PASS} -body {
    set nl [file join $cdir cmp.spice]
    set bl [file join $cdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    cs::write_atomic $bl [cs::topology::spice_all [cs::sizing::read [file join $cases bias.size]]]
    set c [catch {exec tclsh [file join $root checks comparator_enable_mc.tcl] -netlist $nl -bias $bl \
                      -corner tt -temp 27 -seeds 1 -modes dc -outdir [file join $cdir run] -j 1 2>@1} m]
    puts $m
    list $c [lindex [split $m \n] end]
} -match glob -result {0 {comparator_enable_mc: PASS, 1 decks (*)}}

cleanupTests
