# bench.test -- the comparator bench: deck text, the measurement blocks on
# PWL stand-ins of known answer, checks/comparator_test.tcl's runner and
# judgement, and one run on the topology netlist at tt 27 C.
package require tcltest 2.5
namespace import -force ::tcltest::*
package require coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_test.tcl]
set sdir [file join $root build tests bench]

# ---- deck text ----

proc deck_of {mode {vref 0.9} {kx 1.0}} {
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    cs::bench::comparator_deck $nl $sz tt 27 $kx $vref $mode
}
proc lines_like {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test bench-deck-1 {models, temperature, options and one thread} -body {
    set d [deck_of ramp]
    list [llength [lines_like $d {^\.lib ".*/sky130A/libs.tech/combined/sky130.lib.spice" tt$}]] \
        [lines_like $d {^\.temp}] [lines_like $d {^\.options}] [lines_like $d {num_threads}]
} -result {1 {{.temp 27}} {{.options reltol=1e-4 method=gear noopiter}} {{set num_threads=1}}}

test bench-deck-2 {the DUT, its load and the VBN reference on its own supply} -body {
    set d [deck_of ramp 0.9 1.65]
    list [lines_like $d {^xdut}] [lines_like $d {^cload}] [lines_like $d {^(vdd|vddref|iref|xmref) }]
} -result [list {{xdut vdd 0 inp inn vbn en frz out comparator}} {{cload out 0 5f}} [list {vdd vdd 0 1.8} {vddref vddref 0 1.8} {iref vddref vbn 33u} "xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 [cs::sizing::spice_params [dict get [cs::sizing::read [file join [cs::root] tests cases comparator.size]] vbn_ref]]"]]

test bench-deck-3 {the INP ramp: 0.1 V/ns from vref-0.3 to vref+0.3, the run 2 ns past it} -body {
    set d [deck_of ramp 1.29]
    list [lines_like $d {^vin[pn] }] [lines_like $d {^tran }]
} -result {{{vinn inn 0 1.29} {vinp inp 0 pwl(0 0.99 1n 0.99 7n 1.59)}} {{tran 0.01n 9n}}}

test bench-deck-4 {the modes set EN and FRZ} -body {
    lmap m {ramp freeze disable} {lines_like [deck_of $m] {^v(en|frz) }}
} -result {{{ven en 0 1.8} {vfrz frz 0 0}} {{ven en 0 1.8} {vfrz frz 0 1.8}} {{ven en 0 0} {vfrz frz 0 0}}}

test bench-deck-5 {each mode runs its own measurement blocks} -body {
    lmap m {ramp freeze disable} {lines_like [deck_of $m] {^print }}
} -result {{{print comp_sense} {print comp_delay_ns} {print idd_on_ua}} {{print frz_edge}} {{print idd_off_ua}}}

test bench-deck-6 {bad inputs stop with one line naming the value} -body {
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    set r {}
    foreach args [list \
            [list $nl $sz xx 27 1.0 0.9 ramp] \
            [list $nl $sz tt 2x7 1.0 0.9 ramp] \
            [list $nl $sz tt 27 0.79 0.9 ramp] \
            [list $nl $sz tt 27 1.66 0.9 ramp] \
            [list $nl $sz tt 27 1.0 1.6 ramp] \
            [list $nl $sz tt 27 1.0 0.9 hold] \
            [list [file join $::sdir nosuch.spice] $sz tt 27 1.0 0.9 ramp]] {
        catch {cs::bench::comparator_deck {*}$args} m
        lappend r [string map [list $::sdir/ {}] $m]
    }
    join $r \n
} -result {coordsize: unknown corner 'xx' (the kit has tt ss ff sf fs)
coordsize: temp is not a number: '2x7'
coordsize: kx 0.79 is outside the bias span 0.8 .. 1.65
coordsize: kx 1.66 is outside the bias span 0.8 .. 1.65
coordsize: vref 1.6 puts the ramp outside 0 .. 1.8 V
coordsize: unknown comparator bench mode 'hold' (modes: ramp freeze disable)
coordsize: netlist 'nosuch.spice' is missing}

# ---- measurement blocks on PWL stand-ins ----
# vref 0.9: INP rises through INN at 4 ns (ramp 1 ns .. 7 ns), run to 9 ns.
# OUT and FRZ are PWL sources; an edge at T crosses VDD/2 at T exactly
# (20 ps linear transition centred on T). vdd carries a known current.

# pwl LEVEL0 {T LEVEL T LEVEL ...} -- a PWL source text switching at each T (ns)
proc pwl {v0 steps} {
    set s "pwl(0 $v0"
    set v $v0
    foreach {t v1} $steps {
        append s [format " %.4fn %s %.4fn %s" [expr {$t - 0.01}] $v [expr {$t + 0.01}] $v1]
        set v $v1
    }
    return "$s)"
}

# standin NAME MODE SOURCES BLOCKS -- run a stand-in deck through the check's
# runner and parser; returns the parsed job.
proc standin {name mode sources blocks {figures {}}} {
    set deck "* stand-in $name\n"
    # INP and INN of the comparator bench; EN and FRZ are left out
    append deck [join [lsearch -all -inline -not -regexp [split [cs::bench::comparator_stimulus 0.9 ramp] \n] {^v(en|frz) }] \n]
    append deck $sources
    append deck [cs::bench::tran 9] {*}$blocks [cs::bench::done]
    if {$figures eq {}} {set figures [cs::bench::comparator_figures $mode]}
    set job [dict create vref 0.9 mode $mode deck $deck dir [file join $::sdir $name] figures $figures]
    return [cmptest::result [lindex [cmptest::run_all [list $job] 1 60] 0]]
}
proc ramp_standin {name out {supply "vdd vdd 0 1.8\nidd vdd 0 97u\n"}} {
    standin $name ramp "vout out 0 $out\n$supply" [list [cs::bench::meas_delay] [cs::bench::meas_idd_on]]
}
proc vals {job args} {
    lmap n $args {
        if {![dict exists $job values $n]} {set n} else {format %.4f [dict get $job values $n]}
    }
}

test bench-delay-1 {an edge just inside the window: 2.999 ns, within 1 ps} -body {
    set j [ramp_standin delay1 [pwl 0 {6.999 1.8}]]
    list [dict get $j problem] [vals $j comp_sense] \
        [expr {abs([dict get $j values comp_delay_ns] - 2.999) < 0.001}] [cmptest::judge [list $j]]
} -result {{} 1.0000 1 {}}

test bench-delay-2 {an edge just outside the window prints the window, judged no edge} -body {
    set j [ramp_standin delay2 [pwl 0 {7.001 1.8}]]
    list [vals $j comp_sense comp_delay_ns] [cmptest::judge [list $j]]
} -result {{1.0000 3.0000} {{vref 0.9 ramp: no OUT edge within 3.0 ns of the crossing}}}

test bench-delay-3 {no edge at all prints the window} -body {
    set j [ramp_standin delay3 "0"]
    vals $j comp_sense comp_delay_ns
} -result {1.0000 3.0000}

test bench-delay-4 {a hand value: the edge at 4.437 ns is 0.437 ns after the crossing, within 1 ps} -body {
    set j [ramp_standin delay4 [pwl 0 {4.437 1.8}]]
    expr {abs([dict get $j values comp_delay_ns] - 0.437) < 0.001}
} -result 1

test bench-sense-1 {OUT high before the crossing and falling after it: wrong sense} -body {
    set j [ramp_standin sense1 [pwl 1.8 {4.5 0}]]
    list [vals $j comp_sense comp_delay_ns] [cmptest::judge [list $j]]
} -result {{-1.0000 3.0000} {{vref 0.9 ramp: wrong sense (comp_sense = -1)}}}

test bench-sense-2 {OUT rising just before the crossing: wrong sense} -body {
    vals [ramp_standin sense2 [pwl 0 {3.99 1.8}]] comp_sense comp_delay_ns
} -result {-1.0000 3.0000}

test bench-sense-3 {OUT rising, then falling after the crossing: wrong sense} -body {
    vals [ramp_standin sense3 [pwl 0 {4.5 1.8 5.5 0}]] comp_sense comp_delay_ns
} -result {-1.0000 3.0000}

test bench-sense-4 {OUT falling, then rising after the crossing: wrong sense} -body {
    vals [ramp_standin sense4 [pwl 1.8 {4.5 0 5.5 1.8}]] comp_sense comp_delay_ns
} -result {-1.0000 3.0000}

test bench-idd-1 {idd_on_ua is the supply current before the crossing, positive} -body {
    vals [ramp_standin idd1 [pwl 0 {4.5 1.8}]] idd_on_ua
} -result 97.0000

proc freeze_standin {name frz out} {
    standin $name freeze "vfrz frz 0 $frz\nvout out 0 $out\n" [list [cs::bench::meas_freeze]]
}
test bench-freeze-1 {OUT rising while FRZ is high: frz_edge 1, judged a fail} -body {
    set j [freeze_standin frz1 1.8 [pwl 0 {4.5 1.8}]]
    list [vals $j frz_edge] [cmptest::judge [list $j]]
} -result {1.0000 {{vref 0.9 freeze: OUT rose while FRZ was high}}}

test bench-freeze-2 {OUT rising after FRZ fell: frz_edge 0} -body {
    set j [freeze_standin frz2 [pwl 1.8 {4.2 0}] [pwl 0 {4.5 1.8}]]
    list [vals $j frz_edge] [cmptest::judge [list $j]]
} -result {0.0000 {}}

test bench-freeze-3 {FRZ rising while OUT is high: frz_edge 1} -body {
    vals [freeze_standin frz3 [pwl 0 {5.0 1.8}] [pwl 0 {4.5 1.8}]] frz_edge
} -result 1.0000

test bench-freeze-4 {OUT high the whole run under FRZ: frz_edge 1} -body {
    vals [freeze_standin frz4 1.8 1.8] frz_edge
} -result 1.0000

proc off_standin {name ua} {
    standin $name disable "vdd vdd 0 1.8\nidd vdd 0 ${ua}u\n" [list [cs::bench::meas_idd_off]]
}
test bench-leak-1 {idd_off just under the 1 uA limit passes} -body {
    set j [off_standin leak1 0.999]
    list [vals $j idd_off_ua] [cmptest::judge [list $j]]
} -result {0.9990 {}}

test bench-leak-2 {idd_off just over the 1 uA limit fails} -body {
    set j [off_standin leak2 1.001]
    list [vals $j idd_off_ua] [cmptest::judge [list $j]]
} -result {1.0010 {{vref 0.9 disable: idd_off_ua = 1.001 is above the leakage limit of 1 uA}}}

test bench-leak-3 {idd_off averages only the last 1 ns of the run: a 1 uA step at 8.9 ns gives 0.1 uA} -body {
    vals [standin leak3 disable "vdd vdd 0 1.8\nidd vdd 0 [pwl 0 {8.9 1u}]\n" [list [cs::bench::meas_idd_off]]] idd_off_ua
} -result 0.1000

# ---- a missing vector, a garbled line: no value and a non-zero exit ----

proc printed {job} {
    lsearch -all -inline -regexp [split [dict get $job out] \n] {^(comp_\w+|frz_edge|idd_\w+) = }
}
test bench-missing-1 {a probe of a net that does not exist} -body {
    set j [standin miss1 ramp "vout out 0 0\nvdd vdd 0 1.8\n" [list [cs::bench::meas_delay inp inn outx]] {comp_sense}]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1}}

test bench-missing-2 {a supply that does not exist} -body {
    set j [standin miss2 disable "vdd vdd 0 1.8\n" [list [cs::bench::meas_idd_off vddx]]]
    list [dict get $j rc] [printed $j]
} -result {1 {}}

test bench-missing-3 {a FRZ that does not exist} -body {
    set j [standin miss3 freeze "vout out 0 0\n" [list [cs::bench::meas_freeze frzx]]]
    list [dict get $j rc] [printed $j]
} -result {1 {}}

test bench-missing-4 {INP that never crosses INN} -body {
    set j [standin miss4 ramp "vout out 0 0\nvdd vdd 0 1.8\n" [list [cs::bench::meas_delay inn inp out]] {comp_sense}]
    list [dict get $j rc] [printed $j]
} -result {1 {}}

test bench-garbled-1 {a garbled netlist line: no value, non-zero exit} -body {
    set j [ramp_standin garb1 "pwl(0 0 4.5n 0 4.6n l.8)"]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1}}

test bench-garbled-2 {a netlist line that ngspice ignores with a warning fails the run} -body {
    set j [ramp_standin garb2 [pwl 0 {4.5 1.8}] "vdd vdd 0 1.8\nidd vdd 0 97u\nr1 out\n"]
    list [dict get $j rc] [dict get $j problem]
} -result {0 {ngspice: Warning: 'r1 out' is not a valid resistor instance line, ignored!}}

test bench-op-1 {a node far outside the supply at the operating point fails the run} -body {
    set j [ramp_standin op1 [pwl 0 {4.5 1.8}] "vdd vdd 0 1.8\nidd vdd 0 97u\nvbig big 0 2.11\n"]
    dict get $j problem
} -result {nonphysical operating point: big = 2.11 V}

test bench-op-2 {a node just inside the margin passes} -body {
    set j [ramp_standin op2 [pwl 0 {4.5 1.8}] "vdd vdd 0 1.8\nidd vdd 0 97u\nvbig big 0 2.09\nvneg neg 0 -0.29\n"]
    dict get $j problem
} -result {}

test bench-op-3 {a log without an operating point fails} -body {
    cs::bench::op_problems "comp_sense = 1\n"
} -result {{no initial transient solution in the log}}

# ---- the check's runner and judgement ----

proc fake {vref mode args} {
    dict create vref $vref mode $mode problem "" values [dict create {*}$args]
}
test bench-judge-1 {a wrong sense is found first or last, in both orders} -body {
    set good [fake 0.74 ramp comp_sense 1 comp_delay_ns 0.6 idd_on_ua 97]
    set bad [fake 0.9 ramp comp_sense -1 comp_delay_ns 3.0 idd_on_ua 97]
    list [cmptest::judge [list $good $bad]] [cmptest::judge [list $bad $good]]
} -result {{{vref 0.9 ramp: wrong sense (comp_sense = -1)}} {{vref 0.9 ramp: wrong sense (comp_sense = -1)}}}

test bench-judge-2 {a leak is found in both orders} -body {
    set good [fake 0.74 disable idd_off_ua 0.5]
    set bad [fake 1.29 disable idd_off_ua 1.2]
    list [llength [cmptest::judge [list $good $bad]]] [llength [cmptest::judge [list $bad $good]]]
} -result {1 1}

test bench-run-1 {a missing figure line fails the run} -body {
    set j [standin nofig ramp "vdd vdd 0 1.8\n" [list [cs::bench::meas_idd_off]]]
    dict get $j problem
} -result {no value printed for comp_sense}

test bench-run-2 {an unparsed value fails} -body {
    set job [dict create rc 0 problem "" out "Initial Transient Solution\nout 0\nNo. of Data Rows : 9\ncomp_sense = 1.0\ncomp_delay_ns = nan\nidd_on_ua = 97\n" err "" figures {comp_sense comp_delay_ns idd_on_ua}]
    dict get [cmptest::result $job] problem
} -result {unparsed value for comp_delay_ns: 'nan'}

test bench-run-3 {a deck that runs past the time-out fails} -body {
    set job [dict create vref 0.9 mode ramp figures {comp_sense} dir [file join $::sdir slow] \
                 deck "* slow\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1m\n.endc\n.end\n"]
    dict get [cmptest::result [lindex [cmptest::run_all [list $job] 1 1] 0]] problem
} -result {time-out after 1 s}

test bench-run-4 {no ngspice on PATH fails} -body {
    set path $::env(PATH)
    set ::env(PATH) [file join $::sdir nobin]
    set job [dict create vref 0.9 mode ramp figures {comp_sense} dir [file join $::sdir nongspice] deck "* x\n.end\n"]
    set r [catch {dict get [cmptest::result [lindex [cmptest::run_all [list $job] 1 10] 0]] problem} m]
    set ::env(PATH) $path
    list $r [string match {cannot start ngspice*} $m]
} -result {0 1}

test bench-run-5 {the script's bad options stop with one line and exit 2} -body {
    set r {}
    foreach args {{} {-netlist build/tests/bench/nosuch.spice} {-netlist tests/cases/comparator.size -corner}
                  {-netlist tests/cases/comparator.size -bogus 1} {-netlist tests/cases/comparator.size -outdir tests}
                  {-netlist tests/cases/comparator.size -j 0}} {
        set c [catch {exec tclsh [file join $::root checks comparator_test.tcl] {*}$args 2>@1} m o]
        lappend r [lindex [dict get $o -errorcode] 2] [lindex [split $m \n] 0]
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

# ---- the topology netlist at tt 27 C ----

test bench-topology-1 {the topology netlist: right sense at all three vrefs} -body {
    set nl [file join $::sdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases comparator.size]]]
    set c [catch {exec tclsh [file join $::root checks comparator_test.tcl] -netlist $nl -corner tt -temp 27 \
                      -kx 1.0 -modes ramp -j 3 -outdir [file join $::sdir topo]} out]
    set rows [lsearch -all -inline -regexp [split $out \n] {^\d\.\d+ +ramp }]
    list $c [lmap r $rows {lrange $r 0 2}] [llength [lsearch -all [split $out \n] *wrong*]]
} -cleanup {
    puts $out
} -result {0 {{0.74 ramp 1} {0.9 ramp 1} {1.29 ramp 1}} 0}

# wrcross FILE -- delay (ns) from the written data: first rise of inp-inn
# through 0, then the first rise of out through 0.9 V, linear between points.
proc wrcross {file} {
    set f [open $file]
    gets $f
    set rows {}
    while {[gets $f line] >= 0} {if {[llength $line] == 4} {lappend rows $line}}
    close $f
    set tx ""; set tr ""
    set prev ""
    foreach r $rows {
        lassign $r t p n o
        if {$prev ne ""} {
            lassign $prev t0 p0 n0 o0
            set d0 [expr {$p0 - $n0}]; set d1 [expr {$p - $n}]
            if {$tx eq "" && $d0 < 0 && $d1 >= 0} {set tx [expr {$t0 + ($t - $t0) * (0 - $d0) / ($d1 - $d0)}]}
            if {$tx ne "" && $tr eq "" && $t0 >= $tx && $o0 < 0.9 && $o >= 0.9} {
                set tr [expr {$t0 + ($t - $t0) * (0.9 - $o0) / ($o - $o0)}]
            }
        }
        set prev $r
    }
    return [list [expr {$tx * 1e9}] [expr {($tr - $tx) * 1e9}]]
}

test bench-topology-2 {the printed delay against the written waveform and the ramp's crossing at 4 ns} -body {
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    set deck "* delay cross-check\n"
    append deck [cs::bench::models tt 27] [cs::bench::comparator_dut $nl $sz 1.0] \
        [cs::bench::comparator_stimulus 0.9 ramp] [cs::bench::tran 9] [cs::bench::meas_delay] \
        "set wr_singlescale\nset wr_vecnames\nwrdata wave.txt v(inp) v(inn) v(out)\n" [cs::bench::done]
    set dir [file join $::sdir cross]
    set job [dict create vref 0.9 mode ramp figures {comp_sense comp_delay_ns} dir $dir deck $deck]
    set j [cmptest::result [lindex [cmptest::run_all [list $job] 1 300] 0]]
    lassign [wrcross [file join $dir wave.txt]] tx dl
    set printed [dict get $j values comp_delay_ns]
    list [dict get $j problem] [expr {abs($tx - 4.0) < 0.001}] [expr {abs($dl - $printed) < 0.001}] \
        [expr {$printed > 0.05 && $printed < 3.0}]
} -result {{} 1 1 1}

test bench-run-6 {an empty list of vrefs or modes stops in one line rather than pass with no deck} -body {
    set r {}
    foreach args {{-vrefs ""} {-modes ""}} {
        set c [catch {exec tclsh [file join $::root checks comparator_test.tcl] \
                          -netlist tests/cases/comparator.size {*}$args 2>@1} m o]
        lappend r [lindex [dict get $o -errorcode] 2] [lindex [split $m \n] 0]
    }
    join $r \n
} -result {2
coordsize: comparator_test: -vrefs is empty: no deck would run
2
coordsize: comparator_test: -modes is empty: no deck would run}

test bench-log-errors-1 {an Error or Fatal line voids a run; a failed measure alone does not} -body {
    list [cs::bench::log_errors "Error: unknown subckt: x1"] [cs::bench::log_errors "Fatal error in x"] \
         [cs::bench::log_errors "error: measure cb_tx failed"] [cs::bench::log_errors "Errors are none"]
} -result {{{Error: unknown subckt: x1}} {{Fatal error in x}} {} {}}

cleanupTests
