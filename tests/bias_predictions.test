# bias_predictions.test -- checks/bias_predictions.tcl: reading
# constgm.json, its options, and its judgement on made-up runs (a
# prediction just inside and just past 30 % either way, a run that cannot
# run, a corner without a prediction). No ngspice run here: `make
# check-bias-predictions` runs it on the sized bias in `make test`.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
source [file join $root checks bias_predictions.tcl]
set pdir [file join $root build tests bias_predictions]
file delete -force $pdir

# error_of SCRIPT -- the message SCRIPT stops with ("" when it does not).
proc error_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return ""
}
# run CORNER PRED_I PRED_GM SIM_I ?SIM_GM? ?PROBLEM? -- a made-up parsed job.
proc run {corner pi pg si {sg ""} {problem ""}} {
    set v [dict create ib_op_ua $si]
    if {$sg ne ""} {dict set v gm1_us $sg}
    dict create corner $corner predicted [dict create i_ua $pi gm1_us $pg] values $v \
        problem $problem seconds 1.0
}

test bias_predictions-json-1 {constgm.json's predictions by corner; a missing file, a file that is not JSON and one without predictions stop} -body {
    cs::write_atomic [file join $pdir ok.json] {{"predictions": [{"corner": "tt_27", "i_ua": 19.9, "gm1_us": 279.1}]}}
    cs::write_atomic [file join $pdir bad.json] "not json\n"
    cs::write_atomic [file join $pdir none.json] {{"k": 4}}
    list [biaspred::predictions [file join $pdir ok.json]] \
        [string map [list $pdir/ ""] [error_of {biaspred::predictions [file join $pdir missing.json]}]] \
        [string match {coordsize: bias_predictions: '*bad.json' is not JSON} [error_of {biaspred::predictions [file join $pdir bad.json]}]] \
        [string map [list $pdir/ ""] [error_of {biaspred::predictions [file join $pdir none.json]}]]
} -result {{tt_27 {i_ua 19.9 gm1_us 279.1}} {coordsize: constgm.json 'missing.json' is missing} 1 {coordsize: bias_predictions: 'none.json' holds no bias predictions}}

test bias_predictions-judge-1 {within 30 % of the simulated value both ways passes; just past it either way fails, for I and for gm1 (100 against 76.9 is +30.04 %, against 143 is -30.07 %); a run that cannot run fails} -body {
    biaspred::judge [list \
        [run a 13.0 100 10.0 130.0] \
        [run b 7.0 100 10.0 77.0] \
        [run c 13.01 100 10.0] \
        [run d 6.99 100 10.0] \
        [run e 10.0 100 10.0 76.9] \
        [run f 10.0 100 10.0 143.0] \
        [run g 10.0 100 {} {} "ngspice exit code 1"]]
} -result {{c: I_uA predicted 13.01, simulated 10.0: +30.10 % (limit 30 %)} {d: I_uA predicted 6.99, simulated 10.0: -30.10 % (limit 30 %)} {e: gm1_uS predicted 100, simulated 76.9: +30.04 % (limit 30 %)} {f: gm1_uS predicted 100, simulated 143.0: -30.07 % (limit 30 %)} {g: cannot run: ngspice exit code 1}}

test bias_predictions-jobs-1 {a corner not in the specification or without a prediction, a sizing of another cell, an empty corner list stop before ngspice runs} -setup {
    set nl [file join $pdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $root tests cases bias.size]]]
} -body {
    set j [file join $pdir ok.json]
    set sz [file join $root tests cases bias.size]
    list [error_of {biaspred::jobs [biaspred::options -netlist $nl -sizing $sz -json $j -corners {xx_27}]}] \
        [error_of {biaspred::jobs [biaspred::options -netlist $nl -sizing $sz -json $j -corners {tt_27 ss_125}]}] \
        [string match {*is of cell 'comparator', not bias} [error_of {biaspred::jobs [biaspred::options -netlist $nl \
            -sizing [file join $root tests cases comparator.size] -json $j]}]] \
        [error_of {biaspred::options -netlist $nl -corners {}}] \
        [llength [biaspred::jobs [biaspred::options -netlist $nl -sizing $sz -json $j -corners tt_27]]]
} -match glob -result {{coordsize: bias_predictions: 'xx_27' is not a corner of the specification} {coordsize: bias_predictions: */ok.json has no prediction at ss_125} 1 {coordsize: bias_predictions: -corners is empty} 1}

cleanupTests
