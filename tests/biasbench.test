# biasbench.test -- the bias start-up decks (lib/coordsize/biasbench.tcl):
# deck text, the measurement blocks on stand-ins (a current source standing
# for the bias current through the ammeter vib, with a known answer), and
# the printed reference current against a plain op with an ammeter in the
# R_b branch and against a hand value at tt 27 C. The check's judgement,
# options and runs on the real circuit are in bias_startup.test.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set sdir [file join $root build tests biasbench]
set sz [cs::sizing::read [file join $cases bias.size]]
namespace import ::testutil::lines_like

# ---- deck text ----

proc deck_of {mode} {
    set nl [file join $::sdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all $::sz]
    cs::bench::bias_deck $nl $::sz tt 27 $mode
}

test biasbench-deck-1 {the sweep: VDD 0 to 1.8 V in 100 us, held 10 us, back in 100 us; the ramp: 10 us, run to 30 us} -body {
    list [lines_like [deck_of dcsweep] {^(vdd|tran) }] [lines_like [deck_of startup] {^(vdd|tran) }]
} -result {{{vdd vdd 0 dc 1.8 pwl(0 0 100u 1.8 110u 1.8 210u 0)} {tran 0.1u 210u}} {{vdd vdd 0 dc 1.8 pwl(0 0 10u 1.8)} {tran 0.01u 30u}}}

test biasbench-deck-2 {models, one thread, the .nodeset, the DUT and the replica of rb with its ammeter} -body {
    set d [deck_of startup]
    list [lines_like $d {^\.(lib|temp|options|nodeset)}] [lines_like $d {num_threads}] \
        [lines_like $d {^(xdut|erbc|vib|xrbc) }]
} -result [list [list "\.lib \"[cs::kit::path models]\" tt" {.temp 27} {.options reltol=1e-4 method=gear} {.nodeset v(vbn)=0.6 v(vbp)=1}] \
               {{set num_threads=1}} \
               {{xdut vdd 0 vbp vbn vrb bias} {erbc rbc 0 vrb 0 1} {vib rbc rbi 0} {xrbc rbi 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=1.38 m=1}}]

test biasbench-deck-6 {a sizing with a start-up adds the replica of msu on V(sug) and V(VBN) with its ammeter visu, and its op figures; one without adds neither} -body {
    set nl [file join $::sdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all $::sz]
    set bare $::sz
    dict unset bare startup
    set d [cs::bench::bias_deck $nl $::sz tt 27 startup]
    set d0 [cs::bench::bias_deck $nl $bare tt 27 startup]
    list [lines_like $d {^(esug|esus|visu|xsuc) }] [lines_like $d {^let isu_op}] \
        [lines_like $d0 {^(esug|esus|visu|xsuc) |isu_op}] \
        [cs::bench::bias_figures startup 1] [cs::bench::bias_figures startup]
} -result {{{esug sug_r 0 xdut.sug 0 1} {esus sus_r 0 vbn 0 1} {visu vdd sud_r 0} {xsuc sud_r sug_r sus_r 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1}} {{let isu_op_ua = i(visu) * 1e6} {let isu_op_pct = 100 * i(visu) / i(vib)}} {} {ib_op_ua vbn_op_v vbp_op_v vrb_op_v isu_op_ua isu_op_pct t90_us ib_end_ua} {ib_op_ua vbn_op_v vbp_op_v vrb_op_v t90_us ib_end_ua}}

test biasbench-deck-3 {the reference op runs before the transient, the measurement after it} -body {
    set lines [split [deck_of dcsweep] \n]
    set op [lsearch -exact $lines op]
    set tran [lsearch -regexp $lines {^tran }]
    set meas [lsearch -regexp $lines {^meas tran cb_iup }]
    expr {$op > 0 && $op < $tran && $tran < $meas}
} -result 1

test biasbench-deck-4 {ports in another order and on continuation lines are wired by name} -body {
    set nl [file join $::sdir order.spice]
    cs::write_atomic $nl "* x\n.SUBCKT bias vrb VBN\n+ vbp VSS\n+ VDD\nR1 VDD VSS 1k\nR2 sug VSS 1k\n.ENDS\n"
    lines_like [cs::bench::bias_dut $nl $::sz] {^xdut }
} -result {{xdut vrb vbn vbp 0 vdd bias}}

test biasbench-deck-5 {bad inputs stop with one line naming the value} -body {
    set r {}
    foreach {name text} {
        none  "* no bias\n.subckt biasx VDD VSS VBP VBN VRB\n.ends\n"
        two   ".subckt bias VDD VSS VBP VBN VRB\n.ends\n.subckt bias VDD VSS VBP VBN VRB\n.ends\n"
        vsub  ".subckt bias VDD VSS VBP VBN VRB VSUB\n.ends\n"
        short ".subckt bias VDD VSS VBP VBN\n.ends\n"
    } {
        set nl [file join $::sdir $name.spice]
        cs::write_atomic $nl $text
        catch {cs::bench::bias_deck $nl $::sz tt 27 startup} m
        lappend r [string map [list $::sdir/ {}] $m]
    }
    set good [file join $::sdir bias.spice]
    foreach args [list [list $good $::sz xx 27 startup] [list $good $::sz tt 2x7 startup] \
                      [list $good $::sz tt 27 dc] [list [file join $::sdir nosuch.spice] $::sz tt 27 startup]] {
        catch {cs::bench::bias_deck {*}$args} m
        lappend r [string map [list $::sdir/ {}] $m]
    }
    join $r \n
} -result {coordsize: netlist 'none.spice' has 0 .subckt bias, not one
coordsize: netlist 'two.spice' has 2 .subckt bias, not one
coordsize: netlist 'vsub.spice': .subckt bias has port 'VSUB', not one of VDD VSS VBP VBN VRB
coordsize: netlist 'short.spice': .subckt bias has ports 'VDD VSS VBP VBN', not VDD VSS VBP VBN VRB
coordsize: unknown corner 'xx' (the kit has tt ss ff sf fs)
coordsize: temp is not a number: '2x7'
coordsize: unknown bias bench mode 'dc' (modes: dcsweep startup)
coordsize: netlist 'nosuch.spice' is missing}

# ---- measurement blocks on stand-ins ----
# The reference op reads the source's dc value, 22 uA; its PWL is the
# transient's current. up is t = 100 us, the turn t = 110 us.

proc standin {name mode ib args} {
    cs::ngspice::result [testutil::bias_standin $::sdir $name $mode $ib {*}$args] \
        -supply [list $cs::bench::vdd $cs::bench::op_margin_v]
}
proc vals {job args} {
    lmap n $args {
        if {![dict exists $job values $n]} {set n} else {format %.4f [dict get $job values $n]}
    }
}
# rise_at T -- a current that rises from 0 to 22 uA and crosses 90 % of it at T us
proc rise_at {t} {
    format "dc 22u pwl(0 0 %.4fu 0 %.4fu 22u)" [expr {$t - 0.009}] [expr {$t + 0.001}]
}
# sweep R_UP R_TURN -- a sweep current at R_UP x 22 uA at the up and R_TURN x at the turn
proc sweep {up turn} {
    format "dc 22u pwl(0 0 100u %gu 110u %gu 210u 0)" [expr {22 * $up}] [expr {22 * $turn}]
}

test biasbench-t90-1 {a crossing at 12.001 us and at 11.999 us prints each within 1 ns; the reference is read} -body {
    set a [standin t90a startup [rise_at 12.001]]
    set b [standin t90b startup [rise_at 11.999]]
    list [dict get $a problem] [dict get $b problem] [vals $a ib_op_ua ib_end_ua] \
        [expr {abs([dict get $a values t90_us] - 12.001) < 0.001}] \
        [expr {abs([dict get $b values t90_us] - 11.999) < 0.001}]
} -result {{} {} {22.0000 22.0000} 1 1}

test biasbench-t90-2 {a current that stays at zero prints the window, 30} -body {
    vals [standin t90zero startup "dc 22u pwl(0 0 1u 0)"] t90_us ib_end_ua
} -result {30.0000 0.0000}

test biasbench-t90-3 {R4: a current that settles at half the op value never reaches 90 % of the op: 30 (90 % of its own late value would read 2 us)} -body {
    vals [standin t90half startup "dc 22u pwl(0 0 1u 0 3u 11u)"] t90_us ib_end_ua
} -result {30.0000 11.0000}

test biasbench-t90-4 {the last rise counts: up at 5 us, down to 0 at 15 us, back at 20 us: 20; still under at the end: 30} -body {
    list [vals [standin t90dip startup "dc 22u pwl(0 0 4.991u 0 5.001u 22u 15u 22u 15.01u 0 19.991u 0 20.001u 22u)"] t90_us] \
        [vals [standin t90drop startup "dc 22u pwl(0 0 4.991u 0 5.001u 22u 15u 22u 15.01u 0)"] t90_us]
} -result {20.0000 30.0000}

test biasbench-ratio-1 {a ratio just under 0.9 at the up is the least: 0.899} -body {
    vals [standin ratio1 dcsweep [sweep 0.899 1.0]] ib_up_ua ib_turn_ua bias_ratio_up bias_ratio_turn bias_ratio
} -result {19.7780 22.0000 0.8990 1.0000 0.8990}

test biasbench-ratio-2 {the least of two unequal ratios, in both orders} -body {
    list [vals [standin ratio2 dcsweep [sweep 0.95 0.92]] bias_ratio_up bias_ratio_turn bias_ratio] \
        [vals [standin ratio3 dcsweep [sweep 0.92 0.95]] bias_ratio_up bias_ratio_turn bias_ratio]
} -result {{0.9500 0.9200 0.9200} {0.9200 0.9500 0.9200}}

test biasbench-ratio-3 {a current that stays at zero on the sweep: ratio 0} -body {
    vals [standin ratio0 dcsweep "dc 22u pwl(0 0 1u 0)"] ib_up_ua bias_ratio
} -result {0.0000 0.0000}

# ---- missing vectors and a reference that is not positive: no value, exit 1 ----

proc printed {job} {
    lsearch -all -inline -regexp [split [dict get $job out] \n] {^(ib_\w+|v\w+_op_v|bias_ratio\w*|t90_us) = }
}
test biasbench-missing-1 {a sweep block on an ammeter that does not exist: exit 1, no figure of its own, the error named} -body {
    set j [standin miss1 dcsweep "dc 22u pwl(0 0 1u 0)" [cs::bench::meas_bias_sweep vibx]]
    list [dict get $j rc] [lsearch -all -inline -regexp [printed $j] {^(bias|ib_up|ib_turn)}] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: error: no vector i(vibx)}}

test biasbench-missing-2 {a start-up block on an ammeter that does not exist} -body {
    set j [standin miss2 startup "dc 22u pwl(0 0 1u 0)" [cs::bench::meas_bias_startup vibx]]
    list [dict get $j rc] [lsearch -all -inline -regexp [printed $j] {^(t90|ib_end)}]
} -result {1 {}}

test biasbench-missing-3 {the reference op without v(vrb): no value at all} -body {
    set j [standin miss3 startup [rise_at 5] "" "vvbn vbn 0 0.78\nvvbp vbp 0 0.54\n"]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: error: no vector v(vrb)}}

test biasbench-op-1 {a reference op current of 0: exit 1 after the op's figures, no transient figure} -body {
    set j [standin op0 startup "dc 0 pwl(0 0 5u 22u)"]
    list [dict get $j rc] [lsearch -all -inline -regexp [printed $j] {^(t90|ib_end)}] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: error: the reference op current is not positive}}

# ---- the printed reference at tt 27 C against a plain op and a hand value ----
# Deck A: the bench's reference op block on the topology netlist. Deck B:
# a plain op (.nodeset, VDD 1.8 V) on the same netlist with an ammeter
# put in the R_b branch inside the subcircuit. Hand value: V(VRB) over
# the kit's nominal R_b, 2000 ohm/sq x 1.38 um / 0.69 um = 4000 ohm (the
# model adds the heads and the narrower effective width: 8.7 % more at
# tt 27 C in the run of 2026-12-20, so the hand value is held to 15 %).

test biasbench-cross-1 {ib_op_ua equals the R_b branch's own current to 0.1 % and V(VRB)/4000 ohm to 15 %} -body {
    set nl [file join $::sdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all $::sz]
    set am [file join $::sdir bias_ammeter.spice]
    set text [cs::topology::spice_all $::sz]
    if {[regsub -line {^XRB VRB } $text "VRBAM VRB rbam 0\nXRB rbam " text] != 1} {error "no XRB line"}
    cs::write_atomic $am $text
    set a "* deck A\n[cs::bench::models tt 27][cs::bench::bias_dut $nl $::sz][cs::bench::bias_supply startup][cs::bench::bias_op][cs::bench::done]"
    set b "* deck B\n[cs::bench::models tt 27].include \"$am\"\nxdut vdd 0 vbp vbn vrb bias\nvdd vdd 0 1.8\n"
    append b ".nodeset v(vbn)=0.6 v(vbp)=1.0\n.control\nset num_threads=1\nop\n"
    append b "let ib_direct_ua = i(v.xdut.vrbam) * 1e6\nlet vrb_direct_v = v(vrb)\nprint ib_direct_ua\nprint vrb_direct_v\nquit 0\n.endc\n.end\n"
    set jobs [cs::ngspice::run_all [list \
        [dict create dir [file join $::sdir crossA] deck $a figures {ib_op_ua vrb_op_v}] \
        [dict create dir [file join $::sdir crossB] deck $b figures {ib_direct_ua vrb_direct_v}]] [testutil::jobs] 120]
    lassign [lmap j $jobs {cs::ngspice::result $j}] ja jb
    set iop [dict get $ja values ib_op_ua]
    set idir [dict get $jb values ib_direct_ua]
    set ihand [expr {[dict get $jb values vrb_direct_v] / (2000.0 * 1.38 / 0.69) * 1e6}]
    puts [format "biasbench-cross-1: ib_op_ua %.5g, R_b branch %.5g uA, V(VRB)/4000 ohm %.5g uA" $iop $idir $ihand]
    list [dict get $ja problem] [dict get $jb problem] [expr {abs($iop / $idir - 1) < 1e-3}] \
        [expr {abs($iop / $ihand - 1) < 0.15}] [expr {$iop > 10 && $iop < 40}]
} -result {{} {} 1 1 1}

# Deck A as above on the bias with MSN at the kit's weakest (W 0.42 L 20:
# the startup_never_off case, MSU left on); deck B: a plain op on the same
# netlist with an ammeter in MSU's drain inside the subcircuit.

test biasbench-cross-2 {isu_op_ua, read on the replica of msu, equals MSU's own drain current to 0.1 % (4.70 uA on this sizing with MSN at W 0.42 L 20, run of 2026-12-20)} -body {
    set sz $::sz
    dict set sz startup msn {dev nfet_01v8 W 0.42 L 20 nf 1 m 1}
    set text [cs::topology::spice_all $sz]
    set nl [file join $::sdir bias_never_off.spice]
    cs::write_atomic $nl $text
    set am [file join $::sdir bias_never_off_ammeter.spice]
    if {[regsub -line {^XMSU VDD } $text "VSUAM VDD suam 0\nXMSU suam " text] != 1} {error "no XMSU line"}
    cs::write_atomic $am $text
    set a "* deck A\n[cs::bench::models tt 27][cs::bench::bias_dut $nl $sz][cs::bench::bias_supply startup][cs::bench::bias_op 1][cs::bench::done]"
    set b "* deck B\n[cs::bench::models tt 27].include \"$am\"\nxdut vdd 0 vbp vbn vrb bias\nvdd vdd 0 1.8\n"
    append b ".nodeset v(vbn)=0.6 v(vbp)=1.0\n.control\nset num_threads=1\nop\n"
    append b "let isu_direct_ua = i(v.xdut.vsuam) * 1e6\nprint isu_direct_ua\nquit 0\n.endc\n.end\n"
    set jobs [cs::ngspice::run_all [list \
        [dict create dir [file join $::sdir cross2A] deck $a figures {ib_op_ua isu_op_ua isu_op_pct}] \
        [dict create dir [file join $::sdir cross2B] deck $b figures {isu_direct_ua}]] [testutil::jobs] 120]
    lassign [lmap j $jobs {cs::ngspice::result $j}] ja jb
    set isu [dict get $ja values isu_op_ua]
    set idir [dict get $jb values isu_direct_ua]
    puts [format "biasbench-cross-2: isu_op_ua %.5g, MSU's drain %.5g uA, isu_op_pct %.4g" $isu $idir [dict get $ja values isu_op_pct]]
    list [dict get $ja problem] [dict get $jb problem] [expr {abs($isu / $idir - 1) < 1e-3}] [expr {$isu > 1 && $isu < 30}]
} -result {{} {} 1 1}

cleanupTests
