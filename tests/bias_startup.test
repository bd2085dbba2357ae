# bias_startup.test -- checks/bias_startup.tcl: its judgement (just inside
# and just past each limit), stand-in runs read and judged as the check
# does, its options and -help, a netlist that ngspice cannot read, and the
# real circuit at tt 27 C: the bias of tests/cases/bias.size passes both
# figures, the same bias without its start-up fails both.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks bias_startup.tcl]
set cdir [file join $root build tests bias_startup]

# op VALUES -- a parsed job's values with a reference op of 20 uA
proc op {args} {
    dict create ib_op_ua 20.0 vbn_op_v 0.78 vbp_op_v 0.54 vrb_op_v 0.09 {*}$args
}
proc sweep_job {up turn {more {}}} {
    dict create mode dcsweep problem "" startup 0 \
        values [op ib_up_ua [expr {20 * $up}] ib_turn_ua [expr {20 * $turn}] bias_ratio_up $up \
                    bias_ratio_turn $turn bias_ratio [expr {min($up, $turn)}] {*}$more]
}
proc startup_job {t90 {more {}}} {
    dict create mode startup problem "" startup 0 values [op t90_us $t90 ib_end_ua 20.0 {*}$more]
}
# with_startup JOB PCT -- JOB of a sizing with a start-up whose current at
# the op is PCT % of the reference's 20 uA
proc with_startup {job pct} {
    dict set job startup 1
    dict set job values isu_op_pct $pct
    dict set job values isu_op_ua [expr {0.2 * $pct}]
    return $job
}

# ---- judgement on made-up values ----

test bias_startup-judge-1 {t90 at the 12 us limit passes, just over fails; the window says never} -body {
    list [biasstart::judge [list [startup_job 12.0]]] [biasstart::judge [list [startup_job 12.001]]] \
        [biasstart::judge [list [startup_job 30.0 {ib_end_ua 0.0001}]]]
} -result {{} {{startup: t90_us = 12 is over 12 us}} {{startup: t90_us = 30: the bias current never held 90 % of ib_op_ua = 20 within 30 us (ib_end_ua = 0.0001)}}}

test bias_startup-judge-2 {a ratio at 0.9 passes, just under fails, at the up or at the turn} -body {
    list [biasstart::judge [list [sweep_job 0.9 1.0]]] [biasstart::judge [list [sweep_job 0.8999 1.0]]] \
        [biasstart::judge [list [sweep_job 1.0 0.8999]]]
} -result {{} {{dcsweep: bias_ratio = 0.8999 is under 0.9 (up 0.8999, turn 1 of ib_op_ua = 20)}} {{dcsweep: bias_ratio = 0.8999 is under 0.9 (up 1, turn 0.8999 of ib_op_ua = 20)}}}

test bias_startup-judge-3 {both decks failing are both named, in job order} -body {
    biasstart::judge [list [sweep_job 0.0 0.0] [startup_job 30.0]]
} -result {{dcsweep: bias_ratio = 0 is under 0.9 (up 0, turn 0 of ib_op_ua = 20)} {startup: t90_us = 30: the bias current never held 90 % of ib_op_ua = 20 within 30 us (ib_end_ua = 20)}}

test bias_startup-judge-4 {a reference under 1 uA or outside the supply is no reference, whatever the figure; a problem cannot run} -body {
    list [biasstart::judge [list [startup_job 5.0 {ib_op_ua 0.999}]]] \
        [biasstart::judge [list [sweep_job 1.0 1.0 {vbp_op_v 2.2}]]] \
        [biasstart::judge [list [dict create mode startup problem "time-out after 600 s" values {}]]]
} -result {{{startup: ib_op_ua = 0.999 is under 1 uA: the .nodeset op found the zero-current state, no reference}} {{dcsweep: the reference op is outside the supply: vbp_op_v = 2.2 V}} {{startup: cannot run: time-out after 600 s}}}

test bias_startup-judge-5 {the start-up's current at the op: 1 % of the bias current passes, just over fails, in either deck} -body {
    list [biasstart::judge [list [with_startup [sweep_job 1.0 1.0] 1.0] [with_startup [startup_job 8.0] 1.0]]] \
        [biasstart::judge [list [with_startup [sweep_job 1.0 1.0] 1.001] [with_startup [startup_job 8.0] 0.5]]] \
        [biasstart::judge [list [with_startup [sweep_job 1.0 1.0] 0.5] [with_startup [startup_job 8.0] 1.001]]]
} -result {{} {{dcsweep: isu_op_pct = 1.001: the start-up still drives 0.2002 uA into VBN at the operating point, over 1 % of ib_op_ua = 20}} {{startup: isu_op_pct = 1.001: the start-up still drives 0.2002 uA into VBN at the operating point, over 1 % of ib_op_ua = 20}}}

test bias_startup-figures-1 {the start-up line: the greater of two unequal shares in both orders; '-' when no deck printed one; a sizing without a start-up says so} -body {
    set a [with_startup [sweep_job 1.0 1.0] 0.25]
    set b [with_startup [startup_job 8.0] 0.75]
    set none [list [dict create mode dcsweep problem "no ngspice" startup 1 values {}]]
    list [lindex [biasstart::figures [list $a $b]] end] [lindex [biasstart::figures [list $b $a]] end] \
        [lindex [biasstart::figures $none] end] [lindex [biasstart::figures [list [sweep_job 1.0 1.0]]] end]
} -result {{startup off: isu_op_pct = 0.75 (max 1 %)} {startup off: isu_op_pct = 0.75 (max 1 %)} {startup off: isu_op_pct = - (max 1 %)} {startup off: none measured, the sizing has no start-up (no msu)}}

# ---- stand-in runs read and judged as the check does ----

proc judged {name mode ib} {
    set j [biasstart::result [testutil::bias_standin $::cdir $name $mode $ib]]
    list [dict get $j problem] [biasstart::judge [list $j]]
}

test bias_startup-standin-1 {a crossing at 12.01 us fails, at 11.99 us passes} -body {
    list [judged t90over startup "dc 22u pwl(0 0 12.001u 0 12.011u 22u)"] \
        [judged t90under startup "dc 22u pwl(0 0 11.981u 0 11.991u 22u)"]
} -result {{{} {{startup: t90_us = 12.01 is over 12 us}}} {{} {}}}

test bias_startup-standin-2 {a sweep at 0.899 of the reference at the up fails} -body {
    judged ratio899 dcsweep "dc 22u pwl(0 0 100u 19.778u 110u 22u 210u 0)"
} -result {{} {{dcsweep: bias_ratio = 0.899 is under 0.9 (up 0.899, turn 1 of ib_op_ua = 22)}}}

test bias_startup-standin-3 {the op block's start-up share: 0.22 of 22 uA (1 %) passes, 0.2202 uA fails; a deck without the ammeter visu cannot run} -body {
    set ok [biasstart::result [testutil::bias_standin $::cdir su100 dcsweep "dc 22u" "" "" "dc 0.22u"]]
    set over [biasstart::result [testutil::bias_standin $::cdir su1001 dcsweep "dc 22u" "" "" "dc 0.2202u"]]
    set j [testutil::bias_standin $::cdir sunone dcsweep "dc 22u"]
    dict set j figures [cs::bench::bias_figures dcsweep 1]
    dict set j deck [string map [list [cs::bench::bias_op] [cs::bench::bias_op 1]] [dict get $j deck]]
    set j [lindex [cs::ngspice::run_all [list $j] 1 60] 0]
    set none [biasstart::result $j]
    list [dict get $ok problem] [biasstart::judge [list $ok]] [format %.4f [dict get $ok values isu_op_pct]] \
        [biasstart::judge [list $over]] [string match {*no vector i(visu)*} [dict get $none problem]]
} -result {{} {} 1.0000 {{dcsweep: isu_op_pct = 1.001: the start-up still drives 0.2202 uA into VBN at the operating point, over 1 % of ib_op_ua = 22}} 1}

# ---- the script ----

proc script {args} {
    set c [catch {exec tclsh [file join $::root checks bias_startup.tcl] {*}$args 2>@1} m o]
    list [expr {$c ? [lindex [dict get $o -errorcode] 2] : 0}] $m
}

test bias_startup-options-1 {bad options stop with one line and exit 2} -body {
    set r {}
    foreach args {{} {-netlist build/tests/bias_startup/nosuch.spice} {-netlist tests/cases/bias.size -corner}
                  {-netlist tests/cases/bias.size -bogus 1} {-netlist tests/cases/bias.size -outdir tests}
                  {-netlist tests/cases/bias.size -j 0}
                  {-netlist tests/cases/bias.size -sizing tests/cases/comparator.size}} {
        lassign [script {*}$args] rc m
        lappend r $rc [lindex [split $m \n] 0]
    }
    join $r \n
} -result {2
coordsize: bias_startup: -netlist is required
2
coordsize: bias_startup: netlist 'build/tests/bias_startup/nosuch.spice' is missing
2
coordsize: bias_startup: option '-corner' has no value
2
coordsize: bias_startup: unknown option '-bogus'
2
coordsize: bias_startup: -outdir 'tests' is not inside build/
2
coordsize: bias_startup: -j must be a positive integer: '0'
2
coordsize: bias_startup: sizing 'tests/cases/comparator.size' is of cell 'comparator', not bias}

test bias_startup-options-2 {a netlist without .subckt bias stops in one line} -body {
    lassign [script -netlist tests/cases/bias.size -sizing tests/cases/bias.size] rc m
    list $rc [lindex [split $m \n] 0]
} -result {2 {coordsize: netlist 'tests/cases/bias.size' has 0 .subckt bias, not one}}

test bias_startup-options-3 {a sizing with a start-up and a netlist without its gate net sug stop in one line} -body {
    set nl [file join $cdir nosug.spice]
    cs::write_atomic $nl ".subckt bias VDD VSS VBP VBN VRB\nR1 VDD VSS 1k\n* sug in a comment\n.ends\nR9 sug 0 1k\n"
    lassign [script -netlist $nl -sizing [file join $cases bias.size]] rc m
    list $rc [string map [list $cdir/ {}] [lindex [split $m \n] 0]]
} -result {2 {coordsize: netlist 'nosug.spice': .subckt bias has no net sug (the start-up's gate), though the sizing has a start-up}}

test bias_startup-help-1 {-help prints the usage and exits 0, with or without other options} -body {
    lassign [script -help] rc m
    lassign [script -netlist nosuch -help] rc2 m2
    list $rc [string match {bias_startup.tcl -- *} $m] [llength [lsearch -all [split $m \n] {*tclsh checks/bias_startup.tcl -netlist PATH*}]] $rc2
} -result {0 1 1 0}

test bias_startup-unreadable-1 {a netlist that ngspice cannot read: one FAIL line for both decks, naming the error and its line} -body {
    set nl [file join $cdir unreadable.spice]
    cs::write_atomic $nl ".subckt bias VDD VSS VBP VBN VRB\nR1 VDD\nR2 sug VSS 1k\n.ends\n"
    lassign [script -netlist $nl -sizing [file join $cases bias.size] -j [testutil::jobs] -outdir [file join $cdir unreadable]] rc m
    list $rc [lmap l [lsearch -all -inline [split $m \n] {*FAIL*}] {regsub { \([0-9.]+ s\)$} $l {}}]
} -result {1 {{FAIL: 2 decks (dcsweep, startup): cannot run: ngspice exit code 1: Error: too few nodes: r1 vdd (line 2 of unreadable.spice)} {bias_startup: FAIL, 2 of 2 decks failed}}}

# ---- the real circuit at tt 27 C (four ngspice runs of about 5 s) ----

# figures OUT -- the two figure lines and the FAIL and summary lines of a
# check's output, seconds left out
proc figures {out} {
    lmap l [lsearch -all -inline -regexp [split $out \n] {^(bias_no_zero|bias_startup): |^FAIL}] {
        regsub { \([0-9.]+ s\)$} $l {}
    }
}

test bias_startup-real-1 {the bias of tests/cases/bias.size: both figures pass (t90 about 8 us, ratio about 1)} -body {
    set nl [file join $cdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases bias.size]]]
    lassign [script -netlist $nl -sizing [file join $cases bias.size] -corner tt -temp 27 -j [testutil::jobs] -outdir [file join $cdir real]] rc out
    set f [figures $out]
    regexp {startup.t90_us = ([0-9.]+) us} $out -> t90
    regexp {dcsweep.bias_ratio = ([0-9.]+)} $out -> ratio
    list $rc [lindex $f end] [expr {$t90 > 2 && $t90 < 12}] [expr {$ratio > 0.99 && $ratio < 1.01}]
} -cleanup {
    puts $out
} -result {0 {bias_startup: PASS, 2 decks} 1 1}

test bias_startup-real-2 {the same bias without its start-up: the sweep reads about 0 and the ramp never gets there (t90 30): both fail} -body {
    set sz [cs::sizing::read [file join $cases bias.size]]
    dict unset sz startup
    set nl [file join $cdir bias_nostartup.spice]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    set szf [file join $cdir bias_nostartup.size]
    cs::write_atomic $szf [cs::size::sizing_text $sz "tests/bias_startup.test, bias_startup-real-2: tests/cases/bias.size without its start-up"]
    lassign [script -netlist $nl -sizing $szf -corner tt -temp 27 -j [testutil::jobs] -outdir [file join $cdir nostartup]] rc out
    regexp {dcsweep.bias_ratio = ([0-9.]+)} $out -> ratio
    list $rc [lsearch -all -inline [figures $out] {*t90_us*}] [expr {$ratio < 0.01}] \
        [llength [lsearch -all [split $out \n] {FAIL: dcsweep: bias_ratio = *}]] [lindex [figures $out] end]
} -cleanup {
    puts $out
} -result {1 {{bias_startup: startup.t90_us = 30.000 us (max 12 us)} {FAIL: startup: t90_us = 30: the bias current never held 90 % of ib_op_ua = 20.62 within 30 us (ib_end_ua = 0.0001122)}} 1 1 {bias_startup: FAIL, 2 of 2 decks failed}}

test bias_startup-real-3 {startup_never_off: the bias of tests/cases/bias.size with MSN at the kit's weakest (W 0.42 L 20) keeps MSU on: the start-up share fails in both decks while the sweep and t90 pass} -body {
    set sz [cs::sizing::read [file join $cases bias.size]]
    dict set sz startup msn {dev nfet_01v8 W 0.42 L 20 nf 1 m 1}
    set nl [file join $cdir bias_never_off.spice]
    cs::write_atomic $nl [cs::topology::spice_all $sz]
    lassign [script -netlist $nl -sizing [file join $cases bias.size] -corner tt -temp 27 -j [testutil::jobs] -outdir [file join $cdir never_off]] rc out
    regexp {startup off: isu_op_pct = ([0-9.]+)} $out -> pct
    list $rc [expr {$pct > 10}] [llength [lsearch -all [split $out \n] {FAIL: *: isu_op_pct = *}]] \
        [llength [lsearch -all [split $out \n] {FAIL: *bias_ratio*}]] [llength [lsearch -all [split $out \n] {FAIL: *t90_us*}]]
} -cleanup {
    puts $out
} -result {1 1 2 0 0}

# ---- the weak_startup fault at the kit's weakest MSU (tests/cases/weak_startup_kitmin.patch) ----

test bias_startup-fault-weak {the weak_startup fault at the kit's weakest MSU (W 0.42 L 20), planted in a copy of the package: the bias that cs::size constgm sizes with it must fail the slow sweep at tt 27 C (a ratio of about 0)} -setup {
    set copy [file join $cdir weak]
    file delete -force $copy
    file mkdir [file join $copy signoff]
    file copy [file join $root lib] [file join $root checks] $copy
    file copy [file join $root signoff stage.limits.toml] [file join $copy signoff]
    exec patch -p1 --batch --forward -d $copy -i [file join $root tests cases weak_startup_kitmin.patch]
    cs::write_atomic [file join $copy size.tcl] [string map [list @LIB@ [file join $copy lib] @OUT@ $copy @J@ [testutil::jobs]] {
        lappend auto_path @LIB@
        package require coordsize
        cs::char nfet_01v8 pfet_01v8 -L 1 -corners tt -temps 27 -out @OUT@/char -j @J@
        cs::size constgm -char @OUT@/char -corners tt_27 -out @OUT@/size -j @J@
        set sz [cs::sizing::read @OUT@/size/bias.size]
        cs::write_atomic @OUT@/bias.spice [cs::topology::spice_all $sz]
        puts [dict get $sz startup msu]
    }]
} -body {
    set msu [exec tclsh [file join $copy size.tcl]]
    set rc [catch {exec tclsh [file join $copy checks bias_startup.tcl] -netlist [file join $copy bias.spice] \
                       -sizing [file join $copy size bias.size] -corner tt -temp 27 -j [testutil::jobs] \
                       -outdir [file join $copy build weak_run] 2>@1} out]
    set ratio ""
    regexp {dcsweep.bias_ratio = ([0-9.]+)} $out -> ratio
    list $msu $rc [expr {$ratio < 0.1}]
} -cleanup {
    puts $out
} -result {{dev nfet_01v8 W 0.42 L 20 nf 1 m 1} 1 1}

cleanupTests
