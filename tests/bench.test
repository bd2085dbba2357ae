# bench.test -- the comparator bench (lib/coordsize/bench.tcl): deck text,
# the measurement blocks on PWL stand-ins of known answer, and the printed
# delay against the waveform on the topology netlist at tt 27 C. The
# comparator test's judgement and options are in comparator_test.test.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set sdir [file join $root build tests bench]

# ---- deck text ----

proc deck_of {mode {vref 0.9} {kx 1.0}} {
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    cs::bench::comparator_deck $nl $sz tt 27 $kx $vref $mode
}
namespace import ::testutil::lines_like

test bench-deck-1 {models, temperature, options, one thread and the operating point by a transient} -body {
    set d [deck_of ramp]
    list [llength [lines_like $d {^\.lib ".*/sky130A/libs.tech/combined/sky130.lib.spice" tt$}]] \
        [lines_like $d {^\.temp}] [lines_like $d {^\.options}] [lines_like $d {num_threads}] [lines_like $d {^optran }]
} -result {1 {{.temp 27}} {{.options reltol=1e-4 method=gear}} {{set num_threads=1}} {{optran 0 1 1 1u 1000u 0}}}

test bench-deck-2 {the DUT, its load and the VBN reference on its own supply} -body {
    set d [deck_of ramp 0.9 1.65]
    list [lines_like $d {^xdut}] [lines_like $d {^cload}] [lines_like $d {^(vdd|vddref|iref|xmref) }]
} -result [list {{xdut vdd 0 inp inn vbn en frz out comparator}} {{cload out 0 10f}} [list {vdd vdd 0 1.8} {vddref vddref 0 1.8} {iref vddref vbn 33u} "xmref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 [cs::sizing::spice_params [dict get [cs::sizing::read [file join [cs::root] tests cases comparator.size]] vbn_ref]]"]]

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

# ---- VBN from the bias cell (comparator_deck -bias) ----

# bias_deck_of MODE BIASTEXT ?ARGS? -- the comparator deck of MODE at vref
# 0.9 V, tt 27 C, with VBN from a bias netlist of text BIASTEXT
# (build/tests/bench/bias_NAME.spice: NAME from ARGS' -name, default
# stand), ARGS passed on (-res).
proc bias_deck_of {mode biastext args} {
    set name stand
    if {[dict exists $args -name]} {set name [dict get $args -name]; dict unset args -name}
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    set bnl [file join $::sdir bias_$name.spice]
    cs::write_atomic $bnl $biastext
    cs::bench::comparator_deck $nl $sz tt 27 "" 0.9 $mode -bias $bnl {*}$args
}
set standin_bias ".subckt bias VDD VSS VBP VBN VRB\nR1 VDD VBN 100k\nR2 VBN VSS 100k\nR3 VBP VRB 1k\n.ends\n"

test bench-bias-1 {the bias is wired by its port names, in any order and case, on its own supply; no ideal reference} -body {
    set r {}
    foreach {name text} {
        plain ".subckt bias VDD VSS VBP VBN VRB\n.ends\n"
        order "* x\n.SUBCKT bias vrb VBN\n+ vbp VSS\n+ VDD\nR1 VDD VSS 1k\n.ENDS\n"
        lower ".subckt bias vbn vdd vss vrb vbp\n.ends bias\n"
    } {
        set d [bias_deck_of ramp $text -name $name]
        lappend r [lines_like $d {^(xbias|vddbias|xdut|vdd) }]
    }
    set d [bias_deck_of ramp $::standin_bias]
    lappend r [llength [lines_like $d {^\.include .*bias_stand\.spice"$}]] [lines_like $d {^(iref|xmref|vddref) }] \
        [lines_like $d {^\* comparator}]
    join $r \n
} -result {{vdd vdd 0 1.8} {xdut vdd 0 inp inn vbn en frz out comparator} {vddbias vddbias 0 1.8} {xbias vddbias 0 vbp vbn vrb bias}
{vdd vdd 0 1.8} {xdut vdd 0 inp inn vbn en frz out comparator} {vddbias vddbias 0 1.8} {xbias vrb vbn vbp 0 vddbias bias}
{vdd vdd 0 1.8} {xdut vdd 0 inp inn vbn en frz out comparator} {vddbias vddbias 0 1.8} {xbias vbn vddbias 0 vrb vbp bias}
1

{* comparator ramp, vref 0.9 V, tt 27 C, VBN from the bias of bias_stand.spice}}

test bench-bias-2 {every mode prints the bias's supply current last, averaged over the whole run} -body {
    list [lmap m {ramp freeze disable} {lines_like [bias_deck_of $m $::standin_bias] {^print }}] \
        [lmap m {ramp freeze disable} {cs::bench::comparator_figures $m [file join $::sdir bias_stand.spice]}] \
        [lines_like [bias_deck_of ramp $::standin_bias] {^let cb_ibias }]
} -result {{{{print comp_sense} {print comp_delay_ns} {print idd_on_ua} {print idd_bias_ua}} {{print frz_edge} {print idd_bias_ua}} {{print idd_off_ua} {print idd_bias_ua}}} {{comp_sense comp_delay_ns idd_on_ua idd_bias_ua} {frz_edge idd_bias_ua} {idd_off_ua idd_bias_ua}} {{let cb_ibias = -1 * i(vddbias)}}}

test bench-bias-3 {a bias netlist without .subckt bias, a missing one, a kx with -bias, a bad -res: one line each} -body {
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    set bnl [file join $::sdir bias_stand.spice]
    cs::write_atomic $bnl $::standin_bias
    set r {}
    foreach args [list [list $nl $sz tt 27 "" 0.9 ramp -bias $nl] \
                      [list $nl $sz tt 27 "" 0.9 ramp -bias [file join $::sdir nosuch.spice]] \
                      [list $nl $sz tt 27 1.0 0.9 ramp -bias $bnl] \
                      [list $nl $sz tt 27 "" 0.9 ramp] \
                      [list $nl $sz tt 27 1.0 0.9 ramp -res mid] \
                      [list $nl $sz tt 27 1.0 0.9 ramp -kx 1.0]] {
        set c [catch {cs::bench::comparator_deck {*}$args} m]
        lappend r "$c [llength [split $m \n]] [string map [list $::sdir/ {}] $m]"
    }
    join $r \n
} -result {1 1 coordsize: netlist 'comparator.spice' has 0 .subckt bias, not one
1 1 coordsize: bias netlist 'nosuch.spice' is missing
1 1 coordsize: kx 1.0 with -bias: the bias cell sets the current, kx is not used
1 1 coordsize: kx is not a number: ''
1 1 coordsize: unknown resistor corner 'mid' (nom, low or high)
1 1 coordsize: comparator deck: unknown option '-kx'}

test bench-res-1 {-res low and high include the kit's resistor skew after the corner's section; nom none} -body {
    set r {}
    foreach res {nom low high} {
        set d [bias_deck_of ramp $::standin_bias -res $res]
        lappend r [llength [lines_like $d "^\\.include \".*parameters_res_$res\\.spice\"\$"]] \
            [llength [lines_like $d {parameters_res_}]] [lindex [lines_like $d {^\* comparator}] 0]
    }
    set d [deck_of ramp]
    lappend r [llength [lines_like $d {parameters_res_}]]
    join $r \n
} -result {0
0
* comparator ramp, vref 0.9 V, tt 27 C, VBN from the bias of bias_stand.spice
1
1
* comparator ramp, vref 0.9 V, tt 27 C, VBN from the bias of bias_stand.spice, resistors low
1
1
* comparator ramp, vref 0.9 V, tt 27 C, VBN from the bias of bias_stand.spice, resistors high
0}

# ---- VBN from the bias cell against the ideal reference, tt 27 C ----
# The bias: the topology netlist of build/size/bias.size (cs::size
# constgm's, from make views), or of tests/cases/bias.size where build/size
# does not exist yet (a clean clone). The ideal reference made the bias's
# own M1 (the sizing's vbn_ref set to M1's size) and fed with M1's current
# from an op of the same bias gives the same VBN, so the comparator's
# supply current must be the same with either.

set bias_size [file join $root build size bias.size]
if {![file exists $bias_size]} {set bias_size [file join $cases bias.size]}

test bench-bias-real-1 {the comparator's current with VBN from the bias equals, within 2 %, its current from the ideal reference made M1 and fed with M1's current (kx = I(M1) / ibias_ua); the bias's supply current is its two branches' (M1's and R_b's) and under 10 % more (the start-up's)} -body {
    set nl [file join $::sdir comparator.spice]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    set bz [cs::sizing::read $::bias_size]
    set bnl [file join $::sdir bias_real.spice]
    cs::write_atomic $bnl [cs::topology::spice_all $bz]
    # M1's current: the bias's op (.nodeset), as biasbench's reference op
    set m1 "@m.xdut.xm1.[cs::kit::mos_inner [dict get [cs::kit::device [dict get $bz core m1 dev]] model]]\[id\]"
    set opdeck "* M1's current\n[cs::bench::models tt 27][cs::bench::bias_dut $bnl $bz]vdd vdd 0 dc 1.8\n"
    append opdeck [cs::bench::bias_op] "let id1_ua = abs($m1) * 1e6\nprint id1_ua\n" [cs::bench::done]
    set op [cs::ngspice::result [lindex [cs::ngspice::run_all [list [dict create dir [file join $::sdir bias_m1] \
                deck $opdeck figures {ib_op_ua id1_ua}]] 1 300] 0]]
    set id1 [dict get $op values id1_ua]
    set ib_op [dict get $op values ib_op_ua]
    set kx [expr {$id1 / [dict get $sz ibias_ua]}]
    dict set sz vbn_ref [dict get $bz core m1]
    set parse {apply {{j} {cs::ngspice::result $j -supply [list $cs::bench::vdd $cs::bench::op_margin_v]}}}
    set jobs [list \
        [dict create dir [file join $::sdir vbn_ideal] figures [cs::bench::comparator_figures ramp] \
             deck [cs::bench::comparator_deck $nl $sz tt 27 [format %.4f $kx] 0.9 ramp]] \
        [dict create dir [file join $::sdir vbn_bias] figures [cs::bench::comparator_figures ramp $bnl] \
             deck [cs::bench::comparator_deck $nl $sz tt 27 "" 0.9 ramp -bias $bnl]]]
    lassign [cs::bench::run_decks $jobs [testutil::jobs] 300 $parse] ideal bias
    set ii [dict get $ideal values idd_on_ua]
    set ib [dict get $bias values idd_on_ua]
    set ibias [dict get $bias values idd_bias_ua]
    puts [format "bench-bias-real-1: %s: I(M1) %.3f uA (kx %.4f), idd_on_ua %.3f (ideal) %.3f (bias), idd_bias_ua %.3f (branches %.3f), delay %.4f / %.4f ns" \
              [string map [list $::root/ {}] $::bias_size] $id1 $kx $ii $ib $ibias \
              [expr {$id1 + $ib_op}] \
              [dict get $ideal values comp_delay_ns] [dict get $bias values comp_delay_ns]]
    list [dict get $op problem] [dict get $ideal problem] [dict get $bias problem] \
        [expr {abs($ib / $ii - 1) < 0.02}] [dict get $bias values comp_sense] \
        [expr {$ibias > $id1 + $ib_op && $ibias < 1.1 * ($id1 + $ib_op)}]
} -result {{} {} {} 1 1.0 1}

# ---- measurement blocks on PWL stand-ins ----
# vref 0.9: INP rises through INN at 4 ns (ramp 1 ns .. 7 ns), run to 9 ns.
# OUT and FRZ are PWL sources; an edge at T crosses VDD/2 at T exactly
# (20 ps linear transition centred on T). vdd carries a known current.

namespace import ::testutil::pwl

# standin NAME MODE SOURCES BLOCKS ?FIGURES? -- a stand-in deck (testutil::standin)
# parsed as the comparator bench's runs are.
proc standin {name mode sources blocks {figures {}}} {
    if {$figures eq {}} {set figures [cs::bench::comparator_figures $mode]}
    set job [testutil::standin $::sdir $name $mode $sources $blocks $figures]
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                -allowed {comp_sense {-1 1} frz_edge {0 1}}]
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
    list [dict get $j problem] [vals $j comp_sense] [expr {abs([dict get $j values comp_delay_ns] - 2.999) < 0.001}]
} -result {{} 1.0000 1}

test bench-delay-2 {an edge just outside the window prints the window} -body {
    vals [ramp_standin delay2 [pwl 0 {7.001 1.8}]] comp_sense comp_delay_ns
} -result {1.0000 3.0000}

test bench-delay-3 {no edge at all prints the window} -body {
    set j [ramp_standin delay3 "0"]
    vals $j comp_sense comp_delay_ns
} -result {1.0000 3.0000}

test bench-delay-4 {a hand value: the edge at 4.437 ns is 0.437 ns after the crossing, within 1 ps} -body {
    set j [ramp_standin delay4 [pwl 0 {4.437 1.8}]]
    expr {abs([dict get $j values comp_delay_ns] - 0.437) < 0.001}
} -result 1

test bench-sense-1 {OUT high before the crossing and falling after it: wrong sense} -body {
    vals [ramp_standin sense1 [pwl 1.8 {4.5 0}]] comp_sense comp_delay_ns
} -result {-1.0000 3.0000}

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
test bench-freeze-1 {OUT rising while FRZ is high: frz_edge 1} -body {
    vals [freeze_standin frz1 1.8 [pwl 0 {4.5 1.8}]] frz_edge
} -result 1.0000

test bench-freeze-2 {OUT rising after FRZ fell: frz_edge 0} -body {
    vals [freeze_standin frz2 [pwl 1.8 {4.2 0}] [pwl 0 {4.5 1.8}]] frz_edge
} -result 0.0000

test bench-freeze-3 {FRZ rising while OUT is high: frz_edge 1} -body {
    vals [freeze_standin frz3 [pwl 0 {5.0 1.8}] [pwl 0 {4.5 1.8}]] frz_edge
} -result 1.0000

test bench-freeze-4 {OUT high the whole run under FRZ: frz_edge 1} -body {
    vals [freeze_standin frz4 1.8 1.8] frz_edge
} -result 1.0000

proc off_standin {name ua} {
    standin $name disable "vdd vdd 0 1.8\nidd vdd 0 ${ua}u\n" [list [cs::bench::meas_idd_off]]
}
test bench-leak-1 {idd_off_ua reads the supply's current: 0.999 and 1.001 uA} -body {
    list [vals [off_standin leak1 0.999] idd_off_ua] [vals [off_standin leak2 1.001] idd_off_ua]
} -result {0.9990 1.0010}

test bench-leak-3 {idd_off averages only the last 1 ns of the run: a 1 uA step at 8.9 ns gives 0.1 uA} -body {
    vals [standin leak3 disable "vdd vdd 0 1.8\nidd vdd 0 [pwl 0 {8.9 1u}]\n" [list [cs::bench::meas_idd_off]]] idd_off_ua
} -result 0.1000

# ---- a missing vector, a garbled line: no value and a non-zero exit ----

proc printed {job} {
    lsearch -all -inline -regexp [split [dict get $job out] \n] {^(comp_\w+|frz_edge|idd_\w+) = }
}
test bench-missing-1 {a probe of a net that does not exist: exit 1, no value, the block's error named} -body {
    set j [standin miss1 ramp "vout out 0 0\nvdd vdd 0 1.8\n" [list [cs::bench::meas_delay inp inn outx]] {comp_sense}]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: error: no vector v(outx)}}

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
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: error: v(inn) never rises through v(inp)}}

test bench-garbled-1 {a garbled source value: no value, non-zero exit} -body {
    set j [ramp_standin garb1 "pwl(0 0 4.5n 0 4.6n l.8)"]
    list [dict get $j rc] [printed $j] [string match {ngspice exit code 1*} [dict get $j problem]]
} -result {1 {} 1}

test bench-garbled-2 {a netlist line that ngspice ignores with a warning fails the run} -body {
    set j [ramp_standin garb2 [pwl 0 {4.5 1.8}] "vdd vdd 0 1.8\nidd vdd 0 97u\nr1 out\n"]
    list [dict get $j rc] [dict get $j problem]
} -result {0 {ngspice: Warning: 'r1 out' is not a valid resistor instance line, ignored!}}

test bench-run-1 {a block that prints other figures: the first missing one fails the run} -body {
    set j [standin nofig ramp "vdd vdd 0 1.8\n" [list [cs::bench::meas_idd_off]]]
    dict get $j problem
} -result {no value printed for comp_sense}

# ---- the operating-point methods and the runs that fall back on them ----

test bench-op-method-1 {each method's optran line; an unknown method, and a deck without or with two optran lines, stop} -body {
    set d "* x\n.control\noptran 0 1 1 1u 1000u 0\ntran 1n 2n\n.endc\n"
    list [lmap m $cs::bench::op_methods {string trim [cs::bench::op_control $m]}] \
        [lines_like [cs::bench::with_op_method $d newton] {^optran }] \
        [catch {cs::bench::op_control gmn} m1] $m1 \
        [catch {cs::bench::with_op_method "* x\n" source} m2] $m2 \
        [catch {cs::bench::with_op_method "$d$d" source} m3] $m3
} -result {{{optran 0 1 1 1u 1000u 0} {optran 0 0 1 1u 1000u 0} {optran 1 0 0 1u 1000u 0} {optran 0 0 0 1u 1000u 0}} {{optran 1 0 0 1u 1000u 0}} 1 {coordsize: unknown operating-point method 'gmn' (methods: gmin source newton transient)} 1 {coordsize: the deck has 0 optran lines, not the one of cs::bench::op_control} 1 {coordsize: the deck has 2 optran lines, not the one of cs::bench::op_control}}

# divider_job NAME -- a small deck (no models) with the bench's optran line
proc divider_job {name} {
    dict create dir [file join $::sdir $name] figures {vout} \
        deck "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 1k\n.control\n[cs::bench::op_control]op\nlet vout = v(b)\nprint vout\nquit 0\n.endc\n.end\n"
}
# nonphysical_under METHODS NAMES JOB -- parse JOB, and give it a
# nonphysical operating point when its folder is one of NAMES and its deck
# runs by one of METHODS (a stand-in for a netlist on which those methods
# find a root far outside the supply)
proc nonphysical_under {methods names job} {
    set job [cs::ngspice::result $job]
    if {[file tail [dict get $job dir]] ni $names} {return $job}
    foreach m $methods {
        if {[string first [string trim [cs::bench::op_control $m]] [dict get $job deck]] >= 0} {
            dict set job problem "nonphysical operating point: b = 35.6 V"
        }
    }
    return $job
}

test bench-op-method-2 {a deck nonphysical by gmin stepping runs again by source stepping; a physical one runs once; order kept} -body {
    set r {}
    foreach order {{fall once} {once fall}} {
        set jobs [cs::bench::run_decks [lmap n $order {divider_job $n}] 2 60 [list nonphysical_under {gmin} {fall}]]
        lappend r [lmap j $jobs {list [file tail [dict get $j dir]] [dict get $j op_method] [dict get $j problem] \
                                    [llength [dict get $j op_tries]] [format %.3f [dict get $j values vout]]}] \
            [cs::bench::op_notes $jobs]
    }
    set r
} -result {{{fall source {} 1 0.900} {once gmin {} 0 0.900}} {{note: fall: operating point by source (gmin: nonphysical operating point: b = 35.6 V)}} {{once gmin {} 0 0.900} {fall source {} 1 0.900}} {{note: fall: operating point by source (gmin: nonphysical operating point: b = 35.6 V)}}}

test bench-op-method-3 {nonphysical by every method: the last problem stays, every method is named} -body {
    set j [lindex [cs::bench::run_decks [list [divider_job never]] 1 60 [list nonphysical_under $cs::bench::op_methods {never}]] 0]
    list [dict get $j op_method] [dict get $j problem] [llength [dict get $j op_tries]] [cs::bench::op_notes [list $j]]
} -result {transient {nonphysical operating point: b = 35.6 V} 4 {{note: never: no method gave a physical operating point (gmin: nonphysical operating point: b = 35.6 V; source: nonphysical operating point: b = 35.6 V; newton: nonphysical operating point: b = 35.6 V; transient: nonphysical operating point: b = 35.6 V)}}}

test bench-op-method-4 {a job physical by the first method keeps it and has no note} -body {
    set j [lindex [cs::bench::run_decks [list [divider_job first]] 1 60 [list nonphysical_under {} {}]] 0]
    list [dict get $j op_method] [dict get $j op_tries] [format %.3f [dict get $j values vout]] [cs::bench::op_notes [list $j]]
} -result {gmin {} 0.900 {}}

# ---- the topology netlist at tt 27 C ----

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
    set j [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 300] 0]]
    lassign [wrcross [file join $dir wave.txt]] tx dl
    set printed [dict get $j values comp_delay_ns]
    list [dict get $j problem] [expr {abs($tx - 4.0) < 0.001}] [expr {abs($dl - $printed) < 0.001}] \
        [expr {$printed > 0.05 && $printed < 3.0}]
} -result {{} 1 1 1}

cleanupTests
