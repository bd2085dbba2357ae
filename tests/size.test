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

# a range as cs::size::current takes it, wide, with its made-up sources
set wide {0.001 1e6 {low source} {high source}}

test size-current-1 {a current needs its unit: a prefix, A or both; a bare number (it would be A), a word, an unknown suffix, a space or nothing stop in one line} -body {
    set r [list [cs::size::current constgm -iref 20u $wide] [cs::size::current constgm -iref 20uA $wide] \
               [cs::size::current constgm -iref 1.5m $wide] [cs::size::current constgm -iref 2e-5A $wide] \
               [cs::size::current constgm -iref 500n $wide] [cs::size::current constgm -iref .5uA $wide]]
    foreach v {20 2e-5 abc 20x {20 uA} 20ua {} u} {
        lappend r [error_of {cs::size::current constgm -iref $v $wide}]
    }
    join $r \n
} -result {2e-05
2e-05
0.0015
2e-05
5e-07
5e-07
coordsize: size: constgm: -iref '20' has no unit: a bare number would be A; give 20u or 20uA for 20 uA
coordsize: size: constgm: -iref '2e-5' has no unit: a bare number would be A; give 2e-5u or 2e-5uA for 2e-5 uA
coordsize: size: constgm: -iref 'abc' is not a current: give a number and its unit, as 20u or 20uA for 20 uA
coordsize: size: constgm: -iref '20x' is not a current: give a number and its unit, as 20u or 20uA for 20 uA
coordsize: size: constgm: -iref '20 uA' is not a current: give a number and its unit, as 20u or 20uA for 20 uA
coordsize: size: constgm: -iref '20ua' is not a current: give a number and its unit, as 20u or 20uA for 20 uA
coordsize: size: constgm: -iref '' is not a current: give a number and its unit, as 20u or 20uA for 20 uA
coordsize: size: constgm: -iref 'u' is not a current: give a number and its unit, as 20u or 20uA for 20 uA}

test size-current-2 {the range: its ends are taken, just past either end stops with the end and its source; zero and a negative current are under it} -body {
    set range {5 82.5 {why low} {why high}}
    set r [list [cs::size::current comparator -itail 5u $range] [cs::size::current comparator -itail 82.5uA $range] \
               [cs::size::current comparator -itail 5000n $range]]
    foreach v {4.99u 82.51u 0u -20u} {
        lappend r [error_of {cs::size::current comparator -itail $v $range}]
    }
    join $r \n
} -result {5e-06
8.25e-05
5e-06
coordsize: size: comparator: -itail 4.99u (4.99 uA) is under 5 uA: why low
coordsize: size: comparator: -itail 82.51u (82.51 uA) is above 82.5 uA: why high
coordsize: size: comparator: -itail 0u (0 uA) is under 5 uA: why low
coordsize: size: comparator: -itail -20u (-20 uA) is under 5 uA: why low}

test size-iref-1 {-iref's range by hand: (350 - 20 x 1.36) / (5 x 1.65) = 39.127 uA, to 0.01 down: 39.12; 1 / 0.8 = 1.25 uA; the sources name the specification's supply_current, the plan's factors and bias_op_min_ua; the README gives the same range} -body {
    lassign [cs::size::iref_range] lo hi why_lo why_hi
    list $lo $hi [string match "*x0.8*bias_op_min_ua*" $why_lo] [string match "*5 I*x1.65*27.2 uA*supply_current of 350 uA*" $why_hi] \
        [string match "*from $lo to $hi uA*" [regsub -all {\s+} [cs::read_text [file join [cs::root] README.md] README] " "]]
} -result {1.25 39.12 1 1 1}

test size-iref-2 {-iref just past its range stops with the source of the end it passes; its ends pass the options; -iref 20 (20 A), 2m and a word stop in one line before any table is read or ngspice run} -body {
    set r {}
    foreach v {1.24u 39.13u 20 2m abc} {
        lassign [testutil::counting {cs::size constgm -iref $v -corners tt_27 -out [file join $sdir iref]}] m jobs lookups
        lappend r "[string map [list $sdir/ ""] $m] / $jobs $lookups"
    }
    foreach v {1.25u 39.12u} {
        lappend r [dict get [cs::size::constgm_options [list -iref $v -out [file join $sdir iref]]] iref_a]
    }
    lappend r [file exists [file join $sdir iref]]
    join $r \n
} -result {coordsize: size: constgm: -iref 1.24u (1.24 uA) is under 1.25 uA: at the plan's least bias factor x0.8 it would carry under the 1.0 uA that the bias checks read as the zero-current state (bias_op_min_ua) / 0 0
coordsize: size: constgm: -iref 39.13u (39.13 uA) is above 39.12 uA: the bias's branches, its threshold legs and the ramp source (5 I at the plan's greatest bias factor x1.65) and the logic's 27.2 uA pass the specification's supply_current of 350 uA with nothing left for the comparator / 0 0
coordsize: size: constgm: -iref '20' has no unit: a bare number would be A; give 20u or 20uA for 20 uA / 0 0
coordsize: size: constgm: -iref 2m (2000 uA) is above 39.12 uA: the bias's branches, its threshold legs and the ramp source (5 I at the plan's greatest bias factor x1.65) and the logic's 27.2 uA pass the specification's supply_current of 350 uA with nothing left for the comparator / 0 0
coordsize: size: constgm: -iref 'abc' is not a current: give a number and its unit, as 20u or 20uA for 20 uA / 0 0
1.25e-06
3.912e-05
0}

test size-step-1 {a step that stops names the step and the options that led to it, with their values, then its own line (cs::size's and cs::lut's words dropped once)} -body {
    set o {gmid 6 k 4 corners {tt_27 ss_125_rclow}}
    list [error_of {cs::size::step constgm "the prediction at ss_125_rclow" $o {gmid k} {cs::fail "lut: V_DS 0.1 V is outside"}}] \
        [error_of {cs::size::step constgm "R_b" $o {corners} {cs::fail "size: constgm: no R_b"}}] \
        [cs::size::step constgm "R_b" $o {gmid} {expr {6 * 7}}]
} -result {{coordsize: size: constgm: step 'the prediction at ss_125_rclow' failed with -gmid 6 -k 4: lut: V_DS 0.1 V is outside} {coordsize: size: constgm: step 'R_b' failed with -corners {tt_27 ss_125_rclow}: no R_b} 42}

test size-out-1 {constgm: an -out that is a file, under a file, or in a folder that cannot be written (/proc, the kernel's) stops in one line before any table is read or ngspice run; nothing is made} -body {
    set f [file join $sdir afile.txt]
    cs::write_atomic $f "not a folder\n"
    set r {}
    foreach out [list $f [file join $f sub] /proc /proc/coordsize_out] {
        lassign [testutil::counting {cs::size constgm -out $out}] m jobs lookups
        lappend r "[string map [list $sdir/ ""] $m] / $jobs $lookups"
    }
    lappend r [string trim [cs::read_text $f file]] [glob -nocomplain -directory $sdir .coordsize_probe*]
    join $r \n
} -match glob -result {coordsize: size: constgm: -out 'afile.txt' is a file, not a folder / 0 0
coordsize: size: constgm: -out 'afile.txt/sub' is under 'afile.txt', a file, not a folder / 0 0
coordsize: size: constgm: -out '/proc' cannot be written: * / 0 0
coordsize: size: constgm: -out '/proc/coordsize_out' cannot be made: its folder '/proc' cannot be written: * / 0 0
not a folder
}

test size-help-1 {cs::size -help, cs::size constgm -help and cs::size comparator -help print their usage and run nothing: no table read, no ngspice run, no folder made, even with other options} -body {
    set r {}
    foreach call [list {cs::size -help} {cs::size constgm -help} [list cs::size constgm -iref 20 -out [file join $sdir help] -help] \
                      {cs::size comparator -help} {cs::size comparator --help}] {
        lassign [testutil::stdout_of {testutil::counting $call}] c counts text
        lappend r [list $c $counts $text]
    }
    list [lmap x $r {lrange $x 0 1}] \
        [expr {[lindex $r 0 2] eq [cs::size::usage]}] \
        [expr {[lindex $r 1 2] eq [cs::size::usage constgm] && [lindex $r 2 2] eq [cs::size::usage constgm]}] \
        [expr {[lindex $r 3 2] eq [cs::size::usage comparator] && [lindex $r 4 2] eq [cs::size::usage comparator]}] \
        [file exists [file join $sdir help]]
} -result {{{0 {{} 0 0 0}} {0 {{} 0 0 0}} {0 {{} 0 0 0}} {0 {{} 0 0 0}} {0 {{} 0 0 0}}} 1 1 1 0}

test size-help-2 {each usage names every option with its default and unit, the -iref range and -help; the README's calls name every option} -body {
    set r {}
    foreach {cell table} [list constgm $cs::size::constgm_table comparator $cs::size::cmp_table] {
        set u [cs::size::usage $cell]
        foreach {name value unit meaning} $table {
            if {![string match "*  -$name *[string trim "[list $value] $unit"] *" $u]} {lappend r "$cell -$name"}
        }
        lappend r [string match "*  -help *" $u] \
            [testutil::options_missing [testutil::readme_call "cs::size $cell ?"] $table]
    }
    lassign [cs::size::iref_range] lo hi
    lappend r [string match "*-iref is taken from $lo to $hi uA*" [cs::size::usage constgm]] \
        [error_of {cs::size::usage relaxosc}]
} -result {1 {} 1 {} 1 {coordsize: size: unknown cell 'relaxosc' (constgm, comparator)}}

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
        {-iref 0u}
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
} -match glob -result {coordsize: size: constgm: -iref 0u (0 uA) is under 1.25 uA: *
coordsize: size: constgm: -iref -1u (-1 uA) is under 1.25 uA: *
coordsize: size: constgm: step 'M1 at tt 27 C, in fingers for 20 uA' failed with -iref 20u -gmid 40 -L 1: lut: gm/ID 40 1/V is above the largest of the table, 29.5373 1/V (nfet_01v8 tt, L 1 um, W 1 um, 27 C, V_SB 0 V, V_DS 0.9 V)
coordsize: size: -rbias: unknown resistor kind 'res_foo' (res_xhigh_po, res_xhigh_po_0p69, res_xhigh_po_0p35)
coordsize: size: -startup is yes or no, not 'maybe'
coordsize: size: -k must be an integer of 2 or more: '1'
coordsize: size: -corners: 'xx_27' is not a corner of the specification
coordsize: size constgm: unknown option '-bogus'
coordsize: size: relaxosc is not built yet (signoff/pending)
coordsize: size: unknown cell 'bandgap' (constgm, comparator)
0}

test size-steps-1 {constgm's steps from the tables stop before any ngspice run, naming the step and its options: -gmid 27.30 just past the largest of the W 10 table, which every look-up of M1 from 1 to 10 um reads (27.2921 at L 1 um, tt 27 C), 25 (M1 in 212 fingers), 4.82 just under the least whose predictions' span (10 to 40 uA) stays in the tables at tt 27 C, and 2; -gmid 4.83 and 14 pass every step from the tables and reach the resistor runs} -body {
    set r {}
    foreach g {27.30 25 4.82 2 4.83 14} {
        lassign [testutil::counting {cs::size constgm -gmid $g -char $chardir -corners tt_27 -out [file join $sdir steps]}] m jobs
        lappend r "[regsub {(failed with [^:]*:).*} $m {\1}] / $jobs"
    }
    join $r \n
} -result {coordsize: size: constgm: step 'M1 at tt 27 C, in fingers for 20 uA' failed with -iref 20u -gmid 27.30 -L 1: / 0
coordsize: size: constgm: step 'M2 in fingers for 20 uA' failed with -iref 20u -gmid 25 -k 4 -L 1: / 0
coordsize: size: constgm: step 'the predictions' span at tt 27 C, 10 to 40 uA with R_b * ohm' failed with -iref 20u -gmid 4.82 -k 4 -L 1: / 0
coordsize: size: constgm: step 'the predictions' span at tt 27 C, 10 to 40 uA with R_b * ohm' failed with -iref 20u -gmid 2 -k 4 -L 1: / 0
coordsize: size: constgm: step 'the resistor runs (ngspice)' failed with -rbias res_xhigh_po -corners tt_27: / 1
coordsize: size: constgm: step 'the resistor runs (ngspice)' failed with -rbias res_xhigh_po -corners tt_27: / 1} -match glob

test size-steps-2 {the M2 step's line says why: M2's V_DS2 = VDD - V_SG4 - I R_b at the span's top, 40 uA, under the table's 0.15 V} -body {
    lindex [testutil::counting {cs::size constgm -gmid 2 -char $chardir -corners tt_27 -out [file join $sdir steps]}] 0
} -match glob -result {*failed with -iref 20u -gmid 2 -k 4 -L 1: M2 at 40 uA has V_DS2 = VDD - V_SG4 - I R_b = -0.0* V, V_SB2 0.* V: lut: V_DS of nfet_01v8 at tt: -0.0* V is outside the table's 0.15 .. 1.8 V}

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
} -result {{command gmid iref_ua k lookup_w_um predictions rb_dev rb_drawn_ohm rb_len_um rb_ohm relation sizing typ} 4 3 1 1 1 1 0}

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

test size-cmp-bad-1 {bad comparator calls stop in one line and write nothing: list lengths, a tail of 0 uA, three stages, a gain the stage cannot reach (its intrinsic gain; stage 4's clamps), a gm/ID list of 3 and a gm/ID of 0, the plan's 200 uA of tails over the comparator's 85 uA, a missing table, a bias file of another cell, no bias prediction at a corner} -body {
    set o [file join $sdir cmpbad]
    set r {}
    foreach args [list \
        {-gain_db {10 10 10}} {-itail {20u 20u 0u 20u}} {-stages 3 -gain_db {10 10 10} -itail {20u 20u 20u}} \
        {-gain_db {10 10 10 40} -L 0.15} {-gain_db {8 8 8 14}} {-gmid {20 14 14}} {-gmid {20 14 0 14}} \
        {-itail {40u 40u 40u 80u}} \
        [list -char [file join $sdir nochar]] \
        [list -bias [file join [cs::root] tests cases comparator.size]] {-corners {tt_27 ss_27}}] {
        lappend r [string map [list $sdir/ ""] [error_of {cs::size comparator {*}$cmpargs -itail {20u 20u 20u 20u} -out $o {*}$args}]]
    }
    lappend r [llength [glob -nocomplain -directory $o * .run_cmp]]
    join $r \n
} -match glob -result {coordsize: size: comparator: -gain_db has 3 values, not -stages 4
coordsize: size: comparator: -itail 0u (0 uA) is under 5 uA: the tails are whole fingers of the bias's M1 (10 uA each in *bias.size), and under half a finger the nearest whole number of fingers is none
coordsize: size: comparator: -stages 3: only the four-stage comparator is drawn (cs::topology::comparator)
coordsize: size: comparator: stage 4 cannot give 40 dB: the most the tables give is * dB, its pair's intrinsic gain gm/gds * (nfet_01v8 at L 0.15 um, W * um, gm/ID 14, tt 27 C, V_DS * V, V_SB * V)
coordsize: size: comparator: stage 4 cannot reach 14 dB at 20 uA and gm/ID 14: its clamps hold it to * dB
coordsize: size: comparator: -gmid has 3 values, not 1 or -stages 4
coordsize: size: comparator: -gmid 0 is not positive
coordsize: size: comparator: the tails and output stage draw 202.5 uA at tt 27 C, above the comparator's 85 uA
coordsize: size: comparator: stage 1 at gm/ID 14: lut: no table of nfet_01v8_lvt at corner tt: 'nochar/nfet_01v8_lvt/tt_w*.tsv' is missing (cs::char nfet_01v8_lvt -corners tt makes them)
coordsize: size: comparator: -bias '*comparator.size' is a sizing of 'comparator'
coordsize: size: comparator: -constgm has no bias prediction at ss_27
0}

test size-cmp-gain-1 {-gain_db {60 8 8 8} stops in one line before any ngspice run: stage 1, the 60 dB asked and the most the tables give (its pair's gm/gds at L 0.15 um and gm/ID 20); a stage after the first (stage 3 at 40 dB) is named too} -body {
    set r {}
    foreach g {{60 8 8 8} {8 8 40 8}} {
        lassign [testutil::counting {cs::size comparator {*}$cmpargs -gain_db $g -itail {20u 20u 20u 20u} -gmid {20 14 14 14} -L 0.15 -out [file join $sdir cmpgain]}] m jobs
        lappend r "$m / $jobs"
    }
    join $r \n
} -match glob -result {coordsize: size: comparator: stage 1 cannot give 60 dB: the most the tables give is * dB, its pair's intrinsic gain gm/gds * (nfet_01v8_lvt at L 0.15 um, W * um, gm/ID 20, tt 27 C, V_DS * V, V_SB * V) / 0
coordsize: size: comparator: stage 3 cannot give 40 dB: the most the tables give is * dB, its pair's intrinsic gain gm/gds * (nfet_01v8 at L 0.15 um, W * um, gm/ID 14, tt 27 C, V_DS * V, V_SB * V) / 0}

test size-cmp-gain-2 {the most the tables give, at the width the pair is drawn with (the W that the refusal of 60 dB names): stage 1's gm/gds the greatest over the table's V_DS up to VDD - V_S (lookups at 0.15, 0.9 V and at the top are no greater); 0.01 dB past it stops, 0.01 dB under it passes that check (and stops later on the load's headroom, still before any ngspice run); gain_over by hand at gm/gds 10 (20 dB)} -body {
    set m60 [lindex [testutil::counting {cs::size comparator {*}$cmpargs -gain_db {60 8 8 8} -itail {20u 20u 20u 20u} -gmid {20 14 14 14} -L 0.15 -out [file join $sdir cmpgain]}] 0]
    regexp {, W ([0-9.]+) um,} $m60 -> wf
    set most [cs::size::gain_most nfet_01v8_lvt tt 27 0.15 $wf 20 0.9 $chardir]
    set most_db [expr {20 * log10([dict get $most gm_gds])}]
    set vs [dict get $most vs]
    set others [lmap vds [list 0.15 0.9 [expr {1.8 - $vs}]] {
        expr {[dict get [cs::lut nfet_01v8_lvt -corner tt -temp 27 -L 0.15 -W $wf -gmid 20 -vds $vds -vsb $vs -dir $chardir] gm_gds] <= [dict get $most gm_gds]}
    }]
    set r [list $others]
    foreach d {0.01 -0.01} {
        set g [format %.4f [expr {$most_db + $d}]]
        lassign [testutil::counting {cs::size comparator {*}$cmpargs -gain_db [list $g 8 8 8] -itail {20u 20u 20u 20u} -gmid {20 14 14 14} -L 0.15 -out [file join $sdir cmpgain]}] m jobs
        lappend r [string match "*stage 1 cannot give $g dB: the most the tables give*" $m] [expr {$m ne ""}] $jobs
    }
    lappend r [cs::size::gain_over 2 19.99 nfet_01v8 0.15 14 {gm_gds 10 vds 1.2 vs 0.3} 1.2] \
        [string match "stage 2 cannot give 20 dB: the most the tables give is 20 dB, *" [cs::size::gain_over 2 20 nfet_01v8 0.15 14 {gm_gds 10 vds 1.2 vs 0.3} 1.2]] \
        [cs::size::gain_over 2 20.01 nfet_01v8 0.15 14 {gm_gds 10 vds 1.2 vs 0.3} 1.2]
} -result {{1 1 1} 1 1 0 0 1 0 {} 1 {stage 2 cannot give 20.01 dB: the most the tables give is 20 dB, its pair's intrinsic gain gm/gds 10 (nfet_01v8 at L 0.15 um, W 1.2 um, gm/ID 14, tt 27 C, V_DS 1.2 V, V_SB 0.3 V)}}

test size-cmp-gain-3 {a gain stage 4's clamps cannot give (14 dB at 20 uA, gm/ID 14) stops before any ngspice run} -body {
    testutil::counting {cs::size comparator {*}$cmpargs -gain_db {8 8 8 14} -itail {20u 20u 20u 20u} -out [file join $sdir cmpgain]}
} -match glob -result {{coordsize: size: comparator: stage 4 cannot reach 14 dB at 20 uA and gm/ID 14: its clamps hold it to * dB} 0 *}

test size-itail-1 {-itail: half a finger of the bias's M1 (20 uA in 2 fingers: 5 uA) and 82.5 uA are taken, just past either stops with its source; a tail without a unit (20 A) or garbled stops; all before any table is read or ngspice run} -body {
    set r {}
    foreach t {{5u 20u 20u 20u} {82.5u 20u 20u 20u}} {
        lappend r [dict get [cs::size::cmp_options [list {*}$cmpargs -itail $t -out [file join $sdir cmpitail]]] itail_a]
    }
    foreach t {{4.99u 20u 20u 20u} {82.51u 20u 20u 20u} {20u 20u 20 20u} {20u 20u 20u 2O}} {
        lassign [testutil::counting {cs::size comparator {*}$cmpargs -itail $t -out [file join $sdir cmpitail]}] m jobs lookups
        lappend r "[string map [list $out/ ""] $m] / $jobs $lookups"
    }
    lappend r [file exists [file join $sdir cmpitail]]
    join $r \n
} -result {5e-06 2e-05 2e-05 2e-05
8.25e-05 2e-05 2e-05 2e-05
coordsize: size: comparator: -itail 4.99u (4.99 uA) is under 5 uA: the tails are whole fingers of the bias's M1 (10 uA each in bias.size), and under half a finger the nearest whole number of fingers is none / 0 0
coordsize: size: comparator: -itail 82.51u (82.51 uA) is above 82.5 uA: one tail with the output stage's 2.5 uA would fill the comparator's 85 uA at tt 27 C (plan, section 1 budgets) / 0 0
coordsize: size: comparator: -itail '20' has no unit: a bare number would be A; give 20u or 20uA for 20 uA / 0 0
coordsize: size: comparator: -itail '2O' is not a current: give a number and its unit, as 20u or 20uA for 20 uA / 0 0
0}

test size-cmp-out-1 {comparator: an -out that is a file, under a file, or in a folder that cannot be written stops in one line before any table is read or ngspice run} -body {
    set f [file join $sdir afile.txt]
    cs::write_atomic $f "not a folder\n"
    set r {}
    foreach o [list $f [file join $f sub] /proc /proc/coordsize_out] {
        lassign [testutil::counting {cs::size comparator {*}$cmpargs -itail {20u 20u 20u 20u} -out $o}] m jobs lookups
        lappend r "[string map [list $sdir/ ""] $m] / $jobs $lookups"
    }
    join $r \n
} -match glob -result {coordsize: size: comparator: -out 'afile.txt' is a file, not a folder / 0 0
coordsize: size: comparator: -out 'afile.txt/sub' is under 'afile.txt', a file, not a folder / 0 0
coordsize: size: comparator: -out '/proc' cannot be written: * / 0 0
coordsize: size: comparator: -out '/proc/coordsize_out' cannot be made: its folder '/proc' cannot be written: * / 0 0}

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
} -result [list {budget command corners lookup_w_um predictions relation sizing stages} 200 {1 1 1} 1 1 \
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

test size-cmp-5 {the delay as a hand calculation on made-up stages: three stages of R_L 10 kohm, C_L (cnode 1 fF + own drain 2 um x 1 fF/um + next gate 2 um x 0.5 fF/um) 4 fF: tau 0.04 ns each; stage 4 C_L 1 + 2 + 7 = 10 fF at 20 uA, its OUTN from 1.7 to 1.2 V: lag 0.5 V x 10 fF / 20 uA = 0.25 ns; gains 2 each: out_swing 0.4 V / (16 x 0.1 V/ns) = 0.25 ns; out 0.1 ns. Total 0.72 ns; an OUTN that rests below the level has no lag (0.47 ns); a level at or under VDD - I_tail R_L (1.8 - 2 = -0.2 V) stops} -body {
    set s {W 2 cdd_w 1 cgg_w 0.5 cgd_w 0 gain 2 r_l_ohm 10e3 itail_ua 20}
    set st [list $s $s $s [dict replace $s r_l_ohm 100e3]]
    lassign [cs::size::cmp_delay $st 7 1.7 1.2 1 0.1] out delay sum_tau t_gain
    lassign [cs::size::cmp_delay $st 7 1.1 1.2 1 0.1] - below
    list [format %.5f $delay] [format %.5f [dict get [lindex $out 3] lag_ns]] [format %.3f [dict get [lindex $out 0] tau_ns]] \
        [format %.5f $below] [error_of {cs::size::cmp_delay $st 7 1.7 -0.2 1 0.1}]
} -result {0.72000 0.25000 0.040 0.47000 {coordsize: size: comparator: stage 4's whole tail current takes its OUTN to -0.2 V, not below -0.2 V where the output PMOS carries 55 uA: it would never turn on}}

test size-cmp-load-1 {stage 4's load: at 1 uA through 100 kohm the clamp (pfet_01v8_hvt W 1 L 0.15) carries next to nothing and the drop is I R = 0.1 V; at 20 uA the clamp carries what R_L leaves, I - drop / R, at its own V_SG = drop (a lone look-up by V_GS)} -body {
    set clamp {dev pfet_01v8_hvt W 1 L 0.15 nf 1 m 1}
    set d1 [cs::size::load_drop $clamp tt 27 1e-6 100e3 $chardir]
    set d20 [cs::size::load_drop $clamp tt 27 20e-6 100e3 $chardir]
    set ic [expr {[dict get [cs::lut pfet_01v8_hvt -corner tt -temp 27 -L 0.15 -W 1 -vgs $d20 -vds $d20 -dir $chardir] id_w] * 1e-6}]
    list [format %.4f $d1] [expr {$d20 < 2.0}] [expr {abs($ic - (20e-6 - $d20 / 100e3)) < 0.01 * 20e-6}]
} -result {0.1000 1 1}

test size-cmp-start-1 {stage 4's rest before the crossing (stage4_start): with stage 3's off level far under the on side's (a 1 V swing) its off side carries nothing and OUTN rests at VDD; with a 0.4 V swing it rests a little below; a lower stage-3 swing never raises it} -body {
    set pair {dev nfet_01v8 W 1.2 L 0.15 nf 1 m 1}
    set clamp {dev pfet_01v8_hvt W 1 L 0.15 nf 1 m 1}
    set r {}
    foreach rl3 {50e3 20e3 10e3} {
        set st [list {} {} [dict create itail_ua 20 r_l_ohm $rl3] [dict create itail_ua 20 r_l_ohm 118e3 pair $pair]]
        lappend r [dict get [cs::size::stage4_start $st $clamp tt 27 $chardir] v_start]
    }
    list [expr {abs([lindex $r 0] - 1.8) < 0.002}] [expr {[lindex $r 1] < 1.8 && [lindex $r 1] > 1.5}] \
        [expr {[lindex $r 0] >= [lindex $r 1] && [lindex $r 1] >= [lindex $r 2]}]
} -result {1 1 1}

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
