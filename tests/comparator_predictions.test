# comparator_predictions.test -- checks/comparator_predictions.tcl: reading
# comparator.json (a missing, garbled or short file fails), its sizing
# against -sizing, its judgement on made-up runs (each figure kind just
# inside and just past 30 % either way, a missing measurement, a deck that
# cannot run, a wrong sense, the two gm methods), its options, and one run
# on the topology netlist at tt 27 C against tests/cases/comparator.json.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_predictions.tcl]
set cdir [file join $root build tests comparator_predictions]
file delete -force $cdir

# error_of SCRIPT -- the message SCRIPT stops with ("" when it does not).
proc error_of {script} {
    if {[catch {uplevel 1 $script} m]} {return [string map [list $::cdir/ ""] $m]}
    return ""
}
proc case_json {} {cs::read_text [file join $::cases comparator.json] json}
# json NAME MAP -- tests/cases/comparator.json with the string map MAP
# applied, written under build/tests; returns its path.
proc json {name map} {
    set path [file join $::cdir $name.json]
    cs::write_atomic $path [string map $map [case_json]]
    return $path
}
set stage3 {        {"k": 3, "gain_db": 10.10, "gain": 3.20, "itail_ua": 20, "gm_us": 160, "r_l_ohm": 25000, "c_l_ff": 6.5, "tau_ns": 0.16},
}

# ---- comparator.json ----

test cmppred-json-1 {tests/cases/comparator.json: four stages with their gm and gain, the delay, the current, cin_ff} -body {
    set p [cmppred::predictions [file join $cases comparator.json]]
    list [lmap k {1 2 3 4} {dict get $p stages $k gm_us}] [lmap k {1 2 3 4} {dict get $p stages $k gain}] \
        [dict get $p delay_ns] [dict get $p idd_ua] [dict get $p cin_ff]
} -result {{200 160 160 320} {3.20 3.20 3.20 5.25} 0.85 102.5 6.6}

test cmppred-json-2 {a missing file, a garbled file, and a file that is not an object stop} -body {
    cs::write_atomic [file join $cdir garbled.json] [string range [case_json] 0 400]
    cs::write_atomic [file join $cdir list.json] {[1, 2]}
    list [error_of {cmppred::predictions [file join $cdir missing.json]}] \
        [string match {coordsize: comparator_predictions: 'garbled.json' is not JSON: *} [error_of {cmppred::predictions [file join $cdir garbled.json]}]] \
        [string match {coordsize: comparator_predictions: 'list.json' *} [error_of {cmppred::predictions [file join $cdir list.json]}]]
} -result {{coordsize: comparator.json 'missing.json' is missing} 1 1}

test cmppred-json-3 {a stage missing, a stage twice, a stage 5, a stage without gm_us, no stages, no delay: each stops} -body {
    list [error_of {cmppred::predictions [json nostage3 [list $stage3 ""]]}] \
        [error_of {cmppred::predictions [json twice [list {"k": 3,} {"k": 2,}]]}] \
        [error_of {cmppred::predictions [json five [list {"k": 4,} {"k": 5,}]]}] \
        [error_of {cmppred::predictions [json nogm [list {"gm_us": 160, "r_l_ohm": 25000, "c_l_ff": 6.5} {"r_l_ohm": 25000, "c_l_ff": 6.5}]]}] \
        [error_of {cmppred::predictions [json nostages [list {"stages"} {"steps"}]]}] \
        [error_of {cmppred::predictions [json nodelay [list {"delay_ns": 0.85, } {}]]}]
} -result {{coordsize: comparator_predictions: 'nostage3.json' has no stage 3} {coordsize: comparator_predictions: 'twice.json': stage 2 twice} {coordsize: comparator_predictions: 'five.json': no gain stage 5 (stages 1 to 4)} {coordsize: comparator_predictions: 'nogm.json': stage 3 has no gm_us} {coordsize: comparator_predictions: 'nostages.json' has no stages} {coordsize: comparator_predictions: 'nodelay.json' has no predictions delay_ns}}

test cmppred-json-5 {the schematic's delay: delay_schematic_ns read as the delay to hold; a json without it stops} -body {
    list [dict get [cmppred::predictions [file join $cases comparator.json] delay_schematic_ns] delay_ns] \
        [error_of {cmppred::predictions [json noschdelay [list {"delay_schematic_ns": 0.55, } {}]] delay_schematic_ns}]
} -result {0.55 {coordsize: comparator_predictions: 'noschdelay.json' has no predictions delay_schematic_ns}}

test cmppred-json-4 {a figure that is not a number, and a gain that is not its gain_db, stop} -body {
    list [error_of {cmppred::predictions [json nan [list {"idd_ua": 102.5} {"idd_ua": "lots"}]]}] \
        [error_of {cmppred::predictions [json db [list {"gain_db": 14.40, "gain": 5.25} {"gain_db": 14.40, "gain": 5.50}]]}]
} -result {{coordsize: comparator_predictions: 'nan.json': idd_ua is not a number: 'lots'} {coordsize: comparator_predictions: 'db.json': stage 4 gain 5.50 is 14.81 dB, not its gain_db 14.40}}

test cmppred-sizing-1 {the json's sizing against -sizing: the same passes; another load, or a stage 4 without its clamp, stops} -body {
    set sz [cs::sizing::read [file join $cases comparator.size]]
    set ok [cmppred::predictions [file join $cases comparator.json]]
    set sq [cmppred::predictions [json sq [list {"sq": 16} {"sq": 14}]]]
    set nc [cmppred::predictions [json noclamp [list {"clamp"  : } {"clampx" : }]]]
    list [error_of {cmppred::same_sizing $sz [dict get $ok sizing] ok.json}] \
        [error_of {cmppred::same_sizing $sz [dict get $sq sizing] sq.json}] \
        [error_of {cmppred::same_sizing $sz [dict get $nc sizing] noclamp.json}]
} -result {{} {coordsize: comparator_predictions: 'sq.json' is of another sizing: stage4.load.sq differ} {coordsize: comparator_predictions: 'noclamp.json' is of another sizing: stage4.clamp differ}}

# ---- judgement on made-up runs ----

# pred ?KEY VALUE ...? -- predictions: each stage gm 100 uS, gain 10, delay
# 1 ns, idd 100 uA; KEY "gm K", "gain K", delay or idd replaced.
proc pred {args} {
    set p [dict create delay_ns 1.0 idd_ua 100 cin_ff "" sizing {}]
    foreach k {1 2 3 4} {dict set p stages $k [dict create k $k gm_us 100 gain 10 gain_db 20]}
    foreach {key v} $args {
        switch -glob -- $key {
            "gm *"   {dict set p stages [lindex $key 1] gm_us $v}
            "gain *" {dict set p stages [lindex $key 1] gain $v}
            delay    {dict set p delay_ns $v}
            idd      {dict set p idd_ua $v}
        }
    }
    return $p
}
# runs ?DROP? ?PROBLEM? ?RAMP? ?PROBES? -- the two decks, parsed, with
# every simulated figure 100 uS, 20 dB, 1 ns, 100 uA (the predictions of
# pred); DROP a figure left out of the gm_gain deck's values, PROBLEM its
# problem, RAMP a dict over the ramp deck's values, PROBES the @m gm values.
proc runs {{drop ""} {problem ""} {ramp {}} {probes {}}} {
    set g [dict create idd_bal_ua 101]
    foreach k {1 2 3 4} {
        dict set g gm_${k}_us 100.0
        dict set g gain_db_$k 20.0
    }
    foreach {k v} $probes {dict set g gm_probe_${k}_us $v}
    if {$drop ne ""} {dict unset g $drop}
    set r [dict merge [dict create comp_sense 1.0 comp_delay_ns 1.0 idd_on_ua 100.0] $ramp]
    list [dict create label gm_gain probes [expr {[llength $probes] > 0}] problem $problem values $g seconds 1] \
        [dict create label ramp probes 0 problem "" values $r seconds 1]
}
proc judged {args} {cmppred::judge [pred {*}$args] [runs]}

test cmppred-judge-1 {all within 30 %: no failure} -body {
    cmppred::judge [pred] [runs]
} -result {}

test cmppred-judge-2 {gm: 29.9 % either way passes, 30.1 % either way fails} -body {
    list [judged {gm 2} 129.9] [judged {gm 2} 70.1] [judged {gm 2} 130.1] [judged {gm 4} 69.9]
} -result {{} {} {{gm_gain: stage 2 gm_uS predicted 130.1, simulated 100.0: +30.10 % (limit 30 %)}} {{gm_gain: stage 4 gm_uS predicted 69.9, simulated 100.0: -30.10 % (limit 30 %)}}}

test cmppred-judge-3 {gain (linear, from gain_db 20): 29.9 % either way passes, 30.1 % either way fails} -body {
    list [judged {gain 1} 12.99] [judged {gain 1} 7.01] [judged {gain 1} 13.01] [judged {gain 3} 6.99]
} -result {{} {} {{gm_gain: stage 1 gain predicted 13.01, simulated 10.0: +30.10 % (limit 30 %)}} {{gm_gain: stage 3 gain predicted 6.99, simulated 10.0: -30.10 % (limit 30 %)}}}

test cmppred-judge-4 {delay and supply current: 29.9 % either way passes, 30.1 % either way fails; a factor of 2 fails} -body {
    list [judged delay 1.299] [judged delay 0.701] [judged delay 1.301] [judged delay 0.699] \
        [judged idd 129.9] [judged idd 70.1] [judged idd 130.1] [judged idd 69.9] [judged idd 50]
} -result {{} {} {{ramp: delay_ns predicted 1.301, simulated 1.0: +30.10 % (limit 30 %)}} {{ramp: delay_ns predicted 0.699, simulated 1.0: -30.10 % (limit 30 %)}} {} {} {{ramp: idd_uA predicted 130.1, simulated 100.0: +30.10 % (limit 30 %)}} {{ramp: idd_uA predicted 69.9, simulated 100.0: -30.10 % (limit 30 %)}} {{ramp: idd_uA predicted 50, simulated 100.0: -50.00 % (limit 30 %)}}}

test cmppred-judge-5 {a missing measurement fails; a deck that cannot run fails once, its figures not judged} -body {
    list [cmppred::judge [pred] [runs gm_3_us]] [cmppred::judge [pred] [runs gain_db_1]] \
        [cmppred::judge [pred {gm 1} 300] [runs "" "ngspice exit code 1: error: no vector v(xdut.s1p)"]]
} -result {{{gm_gain: stage 3 gm_uS: no simulated value}} {{gm_gain: stage 1 gain: no simulated value}} {{gm_gain: cannot run: ngspice exit code 1: error: no vector v(xdut.s1p)}}}

test cmppred-judge-6 {a wrong sense, and no OUT edge (the delay at the window), fail; the delay is then not judged} -body {
    list [cmppred::judge [pred] [runs "" "" {comp_sense -1.0 comp_delay_ns 3.0}]] \
        [cmppred::judge [pred delay 2.5] [runs "" "" {comp_delay_ns 3.0}]]
} -result {{{ramp: wrong sense (comp_sense = -1)}} {{ramp: no OUT edge within 3.0 ns of the crossing}}}

test cmppred-judge-7 {the two gm methods: 4.9 % apart either way passes, 5.1 % fails, a missing @m gm fails} -body {
    list [cmppred::judge [pred] [runs "" "" {} {1 100 2 100 3 105.15 4 95.34}]] \
        [cmppred::judge [pred] [runs "" "" {} {1 100 2 100 3 100 4 105.4}]] \
        [cmppred::judge [pred] [runs "" "" {} {1 100 2 100 3 100}]]
} -result {{} {{gm_gain: stage 4: held-output gm 100 uS and @m gm 105.4 uS differ by -5.12 % (limit 5 %)}} {{gm_gain: stage 4: no @m gm printed}}}

test cmppred-table-1 {the table: a row per figure with its deviation, "-" where a deck printed none} -body {
    set t [cmppred::table [pred {gm 1} 120] [runs gm_2_us]]
    list [lindex [split $t \n] 1] [lindex [split $t \n] 3] [llength [lsearch -all -regexp [split $t \n] {^(stage \d (gm_uS|gain)|delay_ns|idd_uA) }]]
} -result {{stage 1 gm_uS    gm_gain         120        100    +20.0} {stage 2 gm_uS    gm_gain         100          -        -} 10}

# ---- the script ----

proc script {args} {
    set c [catch {exec tclsh [file join $::root checks comparator_predictions.tcl] {*}$args 2>@1} m o]
    list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] $m
}

test cmppred-script-1 {bad options exit 2 with one line; -help exits 0} -body {
    set nl [file join $cases comparator.size]
    set r {}
    foreach args [list {} [list -netlist $nl -bogus 1] [list -netlist $nl -probes maybe] \
                      [list -netlist $nl -outdir tests] [list -netlist $nl -j 0]] {
        lassign [script {*}$args] rc m
        lappend r $rc [lindex [split $m \n] 0]
    }
    lassign [script -help] rc m
    lappend r $rc [string match {comparator_predictions.tcl -- *} $m]
    join $r \n
} -result {2
coordsize: comparator_predictions: -netlist is required
2
coordsize: comparator_predictions: unknown option '-bogus'
2
coordsize: comparator_predictions: -probes is auto, yes or no, not 'maybe'
2
coordsize: comparator_predictions: -outdir 'tests' is not inside build/
2
coordsize: comparator_predictions: -j must be a positive integer: '0'
0
1}

test cmppred-script-2 {a missing json, a json without stage 3, a json of another sizing: FAIL, exit 1, no deck run} -body {
    set nl [file join $cdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    set r {}
    foreach j [list [file join $cdir missing.json] [json nostage3 [list $stage3 ""]] [json sq [list {"sq": 16} {"sq": 14}]]] {
        lassign [script -netlist $nl -json $j -outdir [file join $cdir none]] rc m
        set lines [lsearch -all -inline -not [lrange [split [string map [list $cdir/ ""] $m] \n] 1 end] "child process exited abnormally"]
        lappend r $rc {*}[lmap l $lines {regsub { \([0-9.]+ s\)$} $l {}}]
    }
    join $r \n
} -result {1
FAIL: comparator.json 'missing.json' is missing
comparator_predictions: FAIL, no deck run
1
FAIL: comparator_predictions: 'nostage3.json' has no stage 3
comparator_predictions: FAIL, no deck run
1
FAIL: comparator_predictions: 'sq.json' is of another sizing: stage4.load.sq differ
comparator_predictions: FAIL, no deck run}

test cmppred-script-3 {a netlist that ngspice cannot read: both decks cannot run, exit 1} -body {
    set nl [file join $cdir unreadable.spice]
    cs::write_atomic $nl ".subckt comparator VDD VSS INP INN VBN EN FRZ OUT\nR1 VDD\n.ends\n"
    lassign [script -netlist $nl -json [file join $cases comparator.json] -probes no -j [testutil::jobs] \
                 -outdir [file join $cdir unreadable]] rc m
    list $rc [lmap l [lsearch -all -inline [split $m \n] {*FAIL*}] {regsub { \([0-9.]+ s\)$} $l {}}]
} -result {1 {{FAIL: 2 decks (gm_gain, ramp): cannot run: ngspice exit code 1: Error: too few nodes: r1 vdd (line 2 of unreadable.spice)} {comparator_predictions: FAIL, 2 of 2 decks failed}}}

# ---- the topology netlist at tt 27 C ----

test cmppred-topology-1 {the topology netlist against tests/cases/comparator.json at tt 27 C: every figure within 30 %, the two gm methods printed, PASS} -body {
    set nl [file join $cdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    lassign [script -netlist $nl -json [file join $cases comparator.json] -j [testutil::jobs] \
                 -outdir [file join $cdir topo]] rc out
    set lines [split $out \n]
    list $rc [llength [lsearch -all -regexp $lines {^(stage \d (gm_uS|gain)|delay_ns|idd_uA) }]] \
        [llength [lsearch -all $lines {stage ? gm: held outputs *, @m\[gm\] of MPA *}]] \
        [regexp {comparator_predictions: PASS, 2 decks} [lindex $lines end]]
} -cleanup {
    puts $out
} -result {0 10 4 1}

cleanupTests
