# size.test -- cs::size constgm (lib/coordsize/size.tcl): its small procs,
# bad calls (one line, nothing written), and one solve at tt from tables
# made here, whose prediction of I and gm of M1 at tt 27 C is held against
# an ngspice operating point of the bias it sized.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set sdir [file join [cs::root] build tests size]
file delete -force $sdir
set chardir [file join $sdir char]

# error_of SCRIPT -- the message SCRIPT stops with ("" when it does not).
proc error_of {script} {
    if {[catch {uplevel 1 $script} m]} {return $m}
    return ""
}

test size-si-1 {SI suffixes; zero, negative, a word or an unknown suffix stop} -body {
    list [cs::size::si -iref 20u] [cs::size::si -iref 1.5m] [cs::size::si -iref 2e-5] \
        [error_of {cs::size::si -iref 0}] [error_of {cs::size::si -iref -1u}] \
        [error_of {cs::size::si -iref abc}] [error_of {cs::size::si -iref 20x}]
} -result {2e-05 0.0015 2e-05 {coordsize: size: -iref must be above 0: '0'} {coordsize: size: -iref must be above 0: '-1u'} {coordsize: size: -iref is not a number: 'abc'} {coordsize: size: -iref is not a number: '20x'}}

test size-held-1 {a prediction within 30 % of ngspice holds; just past it either way, it misses; a missing value stops} -body {
    list [cs::size::held I 13.0 10.0] [cs::size::held I 7.0 10.0] \
        [cs::size::held I 13.01 10.0] [cs::size::held I 6.99 10.0] \
        [error_of {cs::size::held I {} 10.0}] [error_of {cs::size::held I 10.0 nan}]
} -result {{} {} {I predicted 13.01, simulated 10.0: +30.10 % (limit 30 %)} {I predicted 6.99, simulated 10.0: -30.10 % (limit 30 %)} {coordsize: I predicted is not a number: ''} {coordsize: I simulated is not a number: 'nan'}}

test size-corners-1 {the locked corners: 19, the resistor skews among them; a limits file without corners stops} -body {
    set c [cs::size::locked_corners]
    cs::write_atomic [file join $sdir nocorner.toml] "kind = \"analog\"\n\[\[spec\]\]\nname = \"x\"\n"
    list [llength $c] [lmap x $c {expr {[dict get $x res] ne "nom" ? [dict get $x name] : [continue]}}] \
        [dict get [lindex $c 0] process] [dict get [lindex $c 0] temp] \
        [string map [list $sdir/ ""] [error_of {cs::size::locked_corners [file join $sdir nocorner.toml]}]]
} -result {19 {ss_125_rclow ss_125_rchigh ff_m40_rclow ff_m40_rchigh} tt 27 {coordsize: size: 'nocorner.toml' has no corner}}

test size-fingers-1 {widths split into fingers of at most 10 um, each finger on the grid (30.01 in 4: 7.50 each)} -body {
    list [cs::size::fingers 11.1] [cs::size::fingers 9.996] [cs::size::fingers 30.01] [cs::size::fingers 0.3]
} -result {{11.10 2} {10.00 1} {30.00 4} {0.42 1}}

# the tables at tt for the solve (nfet_01v8 and pfet_01v8, L 1 um)
cs::char nfet_01v8 pfet_01v8 -L 1 -corners tt -out $chardir -j [testutil::jobs]

test size-bad-1 {bad calls stop in one line and write nothing} -body {
    set out [file join $sdir bad]
    set r {}
    foreach args {
        {-iref 0}
        {-iref -1u}
        {-gmid 40}
        {-rbias res_foo}
        {-startup maybe}
        {-k 1}
        {-corners {tt_27 xx_27}}
        {-bogus 1}
    } {
        lappend r [error_of {cs::size constgm {*}$args -char $chardir -corners {tt_27} -out $out {*}$args}]
    }
    lappend r [error_of {cs::size relaxosc}] [error_of {cs::size bandgap}] [file exists $out]
    join $r \n
} -result {coordsize: size: -iref must be above 0: '0'
coordsize: size: -iref must be above 0: '-1u'
coordsize: size: constgm: -gmid 40 at tt 27 C, L 1 um: lut: gm/ID 40 1/V is above the largest of the table, 28.515 1/V (nfet_01v8 tt, L 1 um, 27 C, V_SB 0 V, V_DS 0.9 V)
coordsize: size: -rbias: unknown resistor kind 'res_foo' (res_xhigh_po, res_xhigh_po_0p69, res_xhigh_po_0p35)
coordsize: size: -startup is yes or no, not 'maybe'
coordsize: size: -k must be an integer of 2 or more: '1'
coordsize: size: -corners: 'xx_27' is not a corner of the specification
coordsize: size constgm: unknown option '-bogus'
coordsize: size: relaxosc is not built yet (signoff/pending)
coordsize: size: unknown cell 'bandgap' (constgm, comparator)
0}

set out [file join $sdir a]
set r [cs::size constgm -iref 20u -gmid 14 -rbias res_xhigh_po -startup yes -char $chardir \
           -corners {tt_27 tt_m40 tt_125} -out $out -j [testutil::jobs]]

test size-constgm-1 {the solve writes constgm.json and bias.size; the sizing is a valid bias dict with MSU; M2 is K units of M1} -body {
    package require json
    set j [json::json2dict [cs::read_text [file join $out constgm.json] json]]
    set sz [cs::sizing::read [file join $out bias.size]]
    set m1 [dict get $sz core m1]
    set m2 [dict get $sz core m2]
    list [lsort [dict keys $j]] [dict get $j k] [llength [dict get $j predictions]] \
        [dict exists $sz startup msu] \
        [expr {abs([dict get $m2 W] - 4 * [dict get $m1 W]) < 1e-9}] [expr {[dict get $m2 nf] == 4 * [dict get $m1 nf]}] \
        [string match "# Generated by cs::size constgm*" [cs::read_text [file join $out bias.size] size]] \
        [file exists [file join $out .run]]
} -result {{command gmid iref_ua k predictions rb_dev rb_drawn_ohm rb_len_um rb_ohm relation sizing typ} 4 3 1 1 1 1 0}

test size-constgm-2 {the relation at tt 27 C: V_GS1 - V_GS2 = I R_b within 1 mV; I near iref; gm/ID of M1 is 14 within 5 % (the drawn R_b moves I a little)} -body {
    set t [dict get $r typ]
    list [expr {abs([dict get $t vgs1] - [dict get $t vgs2] - [dict get $t i_ua] * 1e-6 * [dict get $r rb_drawn_ohm]) < 1e-3}] \
        [expr {abs([dict get $t i_ua] - 20) < 2}] \
        [expr {abs([dict get $t gm1_us] / [dict get $t i_ua] - 14) < 0.7}]
} -result {1 1 1}

test size-constgm-3 {the predictions rise with temperature (the current of a constant-gm bias grows as the mobility falls)} -body {
    set p [dict create]
    foreach x [dict get $r predictions] {dict set p [dict get $x corner] [dict get $x i_ua]}
    expr {[dict get $p tt_m40] < [dict get $p tt_27] && [dict get $p tt_27] < [dict get $p tt_125]}
} -result 1

# the bias that was sized, at tt 27 C in ngspice: an operating point from a
# .nodeset (VBN 0.7 V, VBP 0.6 V), printing M1's drain current and gm
set sz [cs::sizing::read [file join $out bias.size]]
set inner [cs::kit::mos_inner [dict get [cs::kit::device nfet_01v8] model]]
set deck "* the sized bias at tt 27 C\n[cs::bench::models tt 27][cs::topology::spice_all $sz]"
append deck "vdd vdd 0 $cs::bench::vdd\nxb vdd 0 vbp vbn vrb bias\n.nodeset v(vbn)=0.7 v(vbp)=0.6\n"
append deck ".control\nset num_threads=1\nop\nlet i_m1_ua = @m.xb.xm1.$inner\[id\] * 1e6\n"
append deck "let gm_m1_us = @m.xb.xm1.$inner\[gm\] * 1e6\nprint i_m1_ua gm_m1_us\nquit 0\n.endc\n.end\n"
set job [dict create dir [file join $sdir op] deck $deck figures {i_m1_ua gm_m1_us}]
set job [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 300] 0] -measures void]

test size-predict-1 {tt 27 C: the predicted I and gm of M1 within 30 % of the ngspice operating point of the sized bias} -body {
    list [dict get $job problem] \
        [cs::size::held I_uA [dict get $r typ i_ua] [dict get $job values i_m1_ua]] \
        [cs::size::held gm1_uS [dict get $r typ gm1_us] [dict get $job values gm_m1_us]]
} -result {{} {} {}}

test size-report-1 {the report names the greatest and the least predicted current, in both orders of two corners} -body {
    set r0 [dict create iref_ua 20 gmid 14 k 4 sizing {} rb_ohm 1 rb_drawn_ohm 1 rb_len_um 1 rb_dev res_xhigh_po_0p69 \
        typ {i_ua 20 gm1_us 280 vgs1 0.7 vgs2 0.63 vsg4 1.2 vrb 0.067 vds2 0.53}]
    set a {corner hot i_ua 25.5 gm1_us 280 ratio 1.28 rb_ohm 3340}
    set b {corner cold i_ua 16.4 gm1_us 285 ratio 0.83 rb_ohm 3367}
    set r1 [cs::size::report [dict merge $r0 [dict create predictions [list $a $b]]]]
    set r2 [cs::size::report [dict merge $r0 [dict create predictions [list $b $a]]]]
    list [lindex [split [string trim $r1] \n] end] [expr {[lindex [split [string trim $r1] \n] end] eq [lindex [split [string trim $r2] \n] end]}]
} -result {{  greatest I: hot 25.5 uA (x1.28); least: cold 16.4 uA (x0.83)} 1}

# ---- cs::size comparator ----

# the comparator's tables at tt (its pairs at L 0.15 and 0.3, the lvt pair
# of stage 1, the output PMOS) and a constgm.json with tt_27 only
cs::char nfet_01v8 nfet_01v8_lvt -L {0.15 0.3} -corners tt -out $chardir -j [testutil::jobs]
cs::char pfet_01v8_lvt -L 0.35 -corners tt -out $chardir -j [testutil::jobs]
cs::char pfet_01v8_hvt -L 0.15 -corners tt -out $chardir -j [testutil::jobs]
set cmpargs [list -char $chardir -bias [file join $out bias.size] -constgm [file join $out constgm.json] \
                 -corners tt_27 -j [testutil::jobs]]

test size-cmp-bad-1 {bad comparator calls stop in one line and write nothing: list lengths, a tail of 0, three stages, a gain the stage cannot reach (its intrinsic gain; stage 4's clamps), a gm/ID list of 3 and a gm/ID of 0, the plan's 200 uA of tails over the comparator's 85 uA, a missing table, a bias file of another cell, no bias prediction at a corner} -body {
    set o [file join $sdir cmpbad]
    set r {}
    foreach args [list \
        {-gain_db {10 10 10}} {-itail {20u 20u 0 20u}} {-stages 3 -gain_db {10 10 10} -itail {20u 20u 20u}} \
        {-gain_db {10 10 10 40} -L 0.15} {-gain_db {8 8 8 14}} {-gmid {20 14 14}} {-gmid {20 14 0 14}} \
        {-itail {40u 40u 40u 80u}} \
        [list -char [file join $sdir nochar]] \
        [list -bias [file join [cs::root] tests cases comparator.size]] {-corners {tt_27 ss_27}}] {
        lappend r [string map [list $sdir/ ""] [error_of {cs::size comparator {*}$cmpargs -itail {20u 20u 20u 20u} -out $o {*}$args}]]
    }
    lappend r [llength [glob -nocomplain -directory $o * .run_cmp]]
    join $r \n
} -match glob -result {coordsize: size: comparator: -gain_db has 3 values, not -stages 4
coordsize: size: -itail must be above 0: '0'
coordsize: size: comparator: -stages 3: only the four-stage comparator is drawn (cs::topology::comparator)
coordsize: size: comparator: stage 4 cannot reach 40 dB at L 0.15 um: its intrinsic gain gm/gds is *
coordsize: size: comparator: stage 4 cannot reach 14 dB at 20 uA and gm/ID 14: its clamps hold it to * dB
coordsize: size: comparator: -gmid has 3 values, not 1 or -stages 4
coordsize: size: comparator: -gmid 0 is not positive
coordsize: size: comparator: the tails and output stage draw 202.5 uA at tt 27 C, above the comparator's 85 uA
coordsize: size: comparator: stage 1 at gm/ID 14: lut: no table of nfet_01v8_lvt at corner tt: 'nochar/nfet_01v8_lvt/tt.tsv' is missing (cs::char nfet_01v8_lvt -corners tt makes it)
coordsize: size: comparator: -bias '*comparator.size' is a sizing of 'comparator'
coordsize: size: comparator: -constgm has no bias prediction at ss_27
0}

set co [file join $sdir cmp]
set rc [cs::size comparator {*}$cmpargs -gain_db {8 8 8 8} -itail {20u 20u 20u 20u} -gmid {20 14 14 14} -L 0.15 -out $co]

test size-cmp-1 {a solve: comparator.json and comparator.size; a valid comparator dict; stage 1's gm = gm/ID x I_tail / 2 (20 x 10 uA); stages 1-3 at their gains (R_L on the resistor's grid: 0.1 dB); stage 4 at least its; tails whole fingers of the bias's M1} -body {
    package require json
    set j [json::json2dict [cs::read_text [file join $co comparator.json] json]]
    set sz [cs::sizing::read [file join $co comparator.size]]
    set m1 [dict get [cs::sizing::read [file join $out bias.size]] core m1]
    set st [dict get $rc stages]
    list [lsort [dict keys $j]] [dict get [lindex $st 0] gm_us] \
        [lmap s [lrange $st 0 2] {expr {abs([dict get $s gain_db] - 8) < 0.1}}] \
        [expr {[dict get [lindex $st 3] gain_db] >= 8 - 0.1}] \
        [expr {[dict get $sz stage1 tail L] == [dict get $m1 L] && [dict get $sz stage1 tail W] / [dict get $sz stage1 tail nf] == [dict get $m1 W] / [dict get $m1 nf]}] \
        [dict get $sz vbn_ref] [dict get $sz stage1 pair dev] [dict get $sz output csp dev]
} -result [list {budget command corners predictions relation sizing stages} 200 {1 1 1} 1 1 \
               [dict get [cs::sizing::read [file join $out bias.size]] core m1] nfet_01v8_lvt pfet_01v8_lvt]

test size-cmp-2 {a stage's gain recomputed from its gm, gm/gds and R_L: A = gm (R_L || r_o), within 1 %; tau = R_L C_L} -body {
    set s [lindex [dict get $rc stages] 1]
    set gm [expr {[dict get $s gm_us] * 1e-6}]
    set ro [expr {[dict get $s gm_gds] / $gm}]
    set rl [dict get $s r_l_ohm]
    set a [expr {$gm * $rl * $ro / ($rl + $ro)}]
    list [expr {abs(20 * log10($a) - [dict get $s gain_db]) < 0.1}] \
        [expr {abs($rl * [dict get $s c_l_ff] * 1e-6 - [dict get $s tau_ns]) < 1e-3}]
} -result {1 1}

test size-cmp-4 {stage 4's load: R_L = out_drop_v / (I_tail / 2) (1.18 V / 10 uA = 118 kohm, on the resistor's grid: 1 %); at balance its R_L and clamp share I_tail / 2 (the clamp's current plus the drop over R_L within 0.1 %)} -body {
    set s4 [lindex [dict get $rc stages] 3]
    set rl [dict get $s4 r_l_ohm]
    set cp [cs::size::clamp_point [dict get $cs::size::cmp_fixed clamp] tt 27 10e-6 $rl $chardir]
    list [expr {abs($rl / 118e3 - 1) < 0.01}] \
        [expr {abs(([dict get $cp i_c] + [dict get $cp drop] / $rl) / 10e-6 - 1) < 1e-3}] \
        [expr {[dict get $cp drop] < 1.18 && [dict get $cp gm_c] > 0}]
} -result {1 1 1}

test size-cmp-5 {the delay as a hand calculation on made-up stages: three stages of R_L 10 kohm, C_L (cnode 1 fF + own drain 2 um x 1 fF/um + next gate 2 um x 0.5 fF/um) 4 fF: tau 0.04 ns each; stage 4 R_L 100 kohm, C_L 1 + 2 + 7 = 10 fF, tau 1 ns, 20 uA: lag = ln(1 / (1 - 0.5 / 2)) = 0.28768 ns; gains 2 each: out_swing 0.4 V / (16 x 0.1 V/ns) = 0.25 ns; out 0.1 ns. Total 0.75768 ns. A drop not above V_ON stops} -body {
    set s {W 2 cdd_w 1 cgg_w 0.5 cgd_w 0 gain 2 r_l_ohm 10e3 itail_ua 20}
    set st [list $s $s $s [dict replace $s r_l_ohm 100e3]]
    lassign [cs::size::cmp_delay $st 7 0.5 1 0.1] out delay sum_tau t_gain
    list [format %.5f $delay] [format %.5f [dict get [lindex $out 3] lag_ns]] [format %.3f [dict get [lindex $out 0] tau_ns]] \
        [error_of {cs::size::cmp_delay $st 7 2.0 1 0.1}]
} -result {0.75768 0.28768 0.040 {coordsize: size: comparator: stage 4's whole tail current drops 2 V across R_L, not above the output PMOS's V_SG 2 V: it would never turn on}}

test size-cmp-3 {the report: per stage, the worst corner, and the stage budget at ss_125_rclow against 350 uA (made-up numbers: 4 x 20 x 1.6 + 20 x 1.6 + 80 x 1.6 + 20 x 1.36 = 128 + 32 + 128 + 27.2 = 315.2)} -body {
    set b [cs::size::cmp_budget [dict create predictions {idd_ua 80}] 20 {ss_125_rclow {ratio 1.6}}]
    list [dict get $b total_ua] [dict get $b limit_ua] \
        [error_of {cs::size::cmp_budget [dict create predictions {idd_ua 80}] 20 {tt_27 {ratio 1}}}] \
        [llength [lsearch -all [split [cs::size::cmp_report $rc] \n] {  [1-4] *}]]
} -result {315.2 350 {coordsize: size: comparator: constgm.json has no bias prediction at ss_125_rclow, so no stage budget} 4}

test size-cmp-6 {the current budgets checked before sizing: the comparator just under and just past 85 uA at tt 27 C; the stage just under and just past 350 uA at ss_125_rclow (bias 20 uA, comparator 80 uA: (100 + 80) x + 27.2, x 1.7933 gives 349.99, 1.7934 gives 350.01); no ss_125_rclow: only the comparator's own} -body {
    list [cs::size::cmp_over_budget 85.0 20 {}] \
        [cs::size::cmp_over_budget 85.01 20 {}] \
        [cs::size::cmp_over_budget 80 20 {ss_125_rclow {ratio 1.7933}}] \
        [cs::size::cmp_over_budget 80 20 {ss_125_rclow {ratio 1.7934}}] \
        [string match {*above the comparator's 85 uA; the stage*within 350 uA} [cs::size::cmp_over_budget 86 20 {ss_125_rclow {ratio 1.0}}]]
} -result {{} {the tails and output stage draw 85.01 uA at tt 27 C, above the comparator's 85 uA} {} {the tails and output stage draw 80 uA at tt 27 C, within the comparator's 85 uA; the stage at ss_125_rclow (x1.793): bias and legs 143.5 + ramp 35.9 + comparator 143.5 + logic 27.2 = 350.01 uA, above 350 uA} 1}

cleanupTests
