# ngspice.test -- the package's ngspice runner and log parsing
# (lib/coordsize/ngspice.tcl): runs of small decks without the kit's models,
# a time-out, a missing ngspice, a netlist that ngspice cannot read, and the
# parsing of logs of known text.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set ndir [file join [cs::root] build tests ngspice]
file delete -force $ndir

# job NAME DECK ?FIGURES? -- a job for the runner in its own folder.
proc job {name deck {figures {}}} {
    dict create name $name dir [file join $::ndir $name] deck $deck figures $figures
}
# divider VOUT -- a deck that prints vout of a divider of 1.8 V (VOUT the
# lower resistor in kohm, the upper 1 kohm) and quits 0.
proc divider {rlow} {
    return "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 ${rlow}k\n.control\nop\nlet vout = v(b)\nprint vout\nquit 0\n.endc\n.end\n"
}

# ---- runs ----

test ngspice-run-1 {a deck runs in its own folder: exit 0, its value printed and read, its logs kept} -body {
    set j [lindex [cs::ngspice::run_all [list [job div [divider 1] {vout}]] 1 60] 0]
    set r [cs::ngspice::result $j]
    list [dict get $j rc] [dict get $r problem] [format %.4f [dict get $r values vout]] \
        [file exists [file join $ndir div deck.sp]] [file exists [file join $ndir div .spiceinit]] \
        [file exists [file join $ndir div stdout.log]] [expr {[dict get $j seconds] > 0}]
} -result {0 {} 0.9000 1 1 1 1}

test ngspice-run-2 {three jobs two at a time come back in their own order, each with its own value} -body {
    set jobs [list [job d3 [divider 3] vout] [job d1 [divider 1] vout] [job d9 [divider 9] vout]]
    lmap j [cs::ngspice::run_all $jobs 2 60] {
        list [dict get $j name] [format %.3f [dict get [cs::ngspice::result $j] values vout]]
    }
} -result {{d3 1.350} {d1 0.900} {d9 1.620}}

test ngspice-run-3 {a deck that runs past the time-out fails} -body {
    set j [job slow "* slow\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1m\n.endc\n.end\n" vout]
    dict get [cs::ngspice::result [lindex [cs::ngspice::run_all [list $j] 1 1] 0]] problem
} -result {time-out after 1 s}

test ngspice-run-4 {no ngspice on PATH fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $ndir nobin]
} -body {
    set j [job nongspice "* x\n.end\n" vout]
    set p [dict get [cs::ngspice::result [lindex [cs::ngspice::run_all [list $j] 1 10] 0]] problem]
    string match {cannot start ngspice*} $p
} -cleanup {
    set ::env(PATH) $path
} -result 1

test ngspice-run-5 {bad runner arguments stop in one line} -body {
    set r {}
    foreach args [list [list [list [job a [divider 1]]] 0 10] [list [list [job a [divider 1]]] 1 0] \
                      [list [list [job a [divider 1]]] x 10] [list [list [dict create dir $ndir/x]] 1 10]] {
        catch {cs::ngspice::run_all {*}$args} m
        lappend r $m
    }
    join $r \n
} -result {coordsize: ngspice runner: J must be a positive integer: '0'
coordsize: ngspice runner: TIMEOUT must be a positive integer: '0'
coordsize: ngspice runner: J must be a positive integer: 'x'
coordsize: ngspice runner: a job has no deck}

test ngspice-garbled-1 {a deck line that ngspice ignores with a warning (exit 0) still voids the run} -body {
    set j [job garbled "* garbled\nv1 a 0 1.8\nr1 a\n.control\nop\nquit 0\n.endc\n.end\n" vout]
    set r [cs::ngspice::result [lindex [cs::ngspice::run_all [list $j] 1 60] 0]]
    list [dict get $r rc] [dict get $r problem]
} -result {0 {ngspice: Warning: 'r1 a' is not a valid resistor instance line, ignored!}}

test ngspice-garbled-2 {an included netlist that ngspice cannot read: exit 1, and the problem names the log's error line and its netlist line} -body {
    set nl [file join $ndir bad.spice]
    cs::write_atomic $nl ".subckt bad a b\nr1 a\n.ends\n"
    set j [job inc "* include\n.include \"$nl\"\nv1 a 0 1.8\nx1 a 0 bad\n.control\nop\nquit 0\n.endc\n.end\n" vout]
    dict get [cs::ngspice::result [lindex [cs::ngspice::run_all [list $j] 1 60] 0]] problem
} -result {ngspice exit code 1: Error: too few nodes: r1 a (line 2 of bad.spice)}

test ngspice-exit-1 {a non-zero exit fails even with every value printed, and names the deck's own error line} -body {
    set j [job quit1 "* q\nv1 a 0 1.8\nr1 a 0 1k\n.control\nop\nlet vout = v(a)\nprint vout\necho \"error: no vector v(outx)\"\nquit 1\n.endc\n.end\n" vout]
    dict get [cs::ngspice::result [lindex [cs::ngspice::run_all [list $j] 1 60] 0]] problem
} -result {ngspice exit code 1: error: no vector v(outx)}

# ---- reading logs of known text ----

proc logged {out {rc 0} {figures {a b}}} {
    dict create rc $rc problem "" out $out err "" figures $figures
}

test ngspice-result-1 {a missing figure, an unparsed one and a nan each fail; both values read} -body {
    list [dict get [cs::ngspice::result [logged "a = 1\n"]] problem] \
        [dict get [cs::ngspice::result [logged "a = 1\nb = 1.0x\n"]] problem] \
        [dict get [cs::ngspice::result [logged "a = nan\nb = 1\n"]] problem] \
        [dict get [cs::ngspice::result [logged "a = 1\nB = -2.5e-3\n"]] values]
} -result {{no value printed for b} {unparsed value for b: '1.0x'} {unparsed value for a: 'nan'} {a 1.0 b -0.0025}}

test ngspice-result-2 {-allowed: a value outside its set fails, one inside passes} -body {
    list [dict get [cs::ngspice::result [logged "a = 0.5\nb = 1\n"] -allowed {a {0 1}}] problem] \
        [dict get [cs::ngspice::result [logged "a = 1\nb = 1\n"] -allowed {a {0 1}}] problem]
} -result {{unparsed value for a: 0.5} {}}

test ngspice-result-3 {-measures: a failed measure voids a run only with void} -body {
    set t "Error: measure cb_tx failed\na = 1\nb = 1\n"
    list [dict get [cs::ngspice::result [logged $t]] problem] \
        [dict get [cs::ngspice::result [logged $t] -measures void] problem]
} -result {{} {ngspice: Error: measure cb_tx failed}}

test ngspice-result-4 {-supply: a node of the initial solution just past the margin fails, just inside passes} -body {
    set op "Initial Transient Solution\n\nNode Voltage\nbig %s\nneg %s\nv1#branch -9\n\nNo. of Data Rows : 9\na = 1\nb = 1\n"
    lmap pair {{2.11 0} {2.09 -0.29} {0 -0.31}} {
        dict get [cs::ngspice::result [logged [format $op {*}$pair]] -supply {1.8 0.3}] problem
    }
} -result {{nonphysical operating point: big = 2.11 V} {} {nonphysical operating point: neg = -0.31 V}}

test ngspice-result-5 {an unknown option or one without a value stops} -body {
    list [catch {cs::ngspice::result [logged "a = 1\nb = 1\n"] -supplies {1.8 0.3}} m] $m \
        [catch {cs::ngspice::result [logged "a = 1\nb = 1\n"] -supply} m2] $m2
} -result {1 {coordsize: ngspice result: unknown option '-supplies'} 1 {coordsize: ngspice result: option '-supply' has no value}}

test ngspice-op-1 {a log without an initial transient solution gives one problem line} -body {
    cs::ngspice::op_problems "comp_sense = 1\n" 1.8 0.3
} -result {{no initial transient solution in the log}}

test ngspice-log-errors-1 {an Error or Fatal line voids a run; a failed measure alone does not, unless asked} -body {
    list [cs::ngspice::log_errors "Error: unknown subckt: x1"] [cs::ngspice::log_errors "Fatal error in x"] \
         [cs::ngspice::log_errors "error: measure cb_tx failed"] [cs::ngspice::log_errors "Errors are none"] \
         [cs::ngspice::log_errors "Error: measure cb_tx failed" void] \
         [cs::ngspice::log_errors "Warning: 'r1 out' is not a valid resistor instance line, ignored!"] \
         [catch {cs::ngspice::log_errors x all}]
} -result {{{Error: unknown subckt: x1}} {{Fatal error in x}} {} {} {{Error: measure cb_tx failed}} {{Warning: 'r1 out' is not a valid resistor instance line, ignored!}} 1}

test ngspice-first-error-1 {stderr's error comes before stdout's; none gives ""} -body {
    list [cs::ngspice::first_error [dict create err "Error: from stderr\n" out "error: from stdout\n"]] \
        [cs::ngspice::first_error [dict create err "Note: fine\n" out "error: from stdout\n"]] \
        [cs::ngspice::first_error [dict create err "" out "all = 1\n"]]
} -result {{Error: from stderr} {error: from stdout} {}}

# ---- the summary ----

test ngspice-verdict-1 {decks that fail alike print as one line; others each their own; the count is of decks} -body {
    set fails [list "vref 0.74 ramp: cannot run: ngspice exit code 1: Error: x" \
                   "vref 0.9 ramp: wrong sense (comp_sense = -1)" \
                   "vref 0.9 freeze: cannot run: ngspice exit code 1: Error: x" \
                   "vref 1.29 ramp: cannot run: time-out after 1 s"]
    cs::ngspice::verdict chk $fails 9 [clock milliseconds]
} -match glob -result 1 -output {FAIL: 2 decks (vref 0.74 ramp, vref 0.9 freeze): cannot run: ngspice exit code 1: Error: x
FAIL: vref 0.9 ramp: wrong sense (comp_sense = -1)
FAIL: vref 1.29 ramp: cannot run: time-out after 1 s
chk: FAIL, 4 of 9 decks failed (* s)
}

test ngspice-verdict-2 {no failure: PASS and exit status 0; a failure: exit status 1} -body {
    list [cs::ngspice::verdict chk {} 3 [clock milliseconds]] [cs::ngspice::verdict chk {{a: b}} 3 [clock milliseconds]]
} -output {*chk: PASS, 3 decks*chk: FAIL, 1 of 3 decks failed*} -match glob -result {0 1}

cleanupTests
