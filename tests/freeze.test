# freeze.test -- the comparator's freeze-and-restart deck
# (lib/coordsize/freeze.tcl, second review case 1): deck text, the
# measurement block on PWL stand-ins of known answer, and decks that must
# give no value. The restart check's judgement, options and runs are in
# comparator_restart.test.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set rdir [file join $root build tests freeze]

proc rs_netlist {} {
    set nl [file join $::rdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases comparator.size]]]
    return $nl
}
namespace import ::testutil::lines_like

# ---- deck text ----

test restart-deck-1 {the gated deck: INP holds 50 ns from t_x + f t_d, FRZ high over the same time, EN high} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] tt 27 1.0 0.9 0.5 0.6]
    list [lines_like $d {^v(inn|inp|en|frz) }] [lines_like $d {^tran }] [lines_like $d {num_threads}] \
        [lines_like $d {^print }] [lines_like $d {restart_err_pct = }]
} -result {{{vinn inn 0 0.9} {vinp inp 0 pwl(0 0.6 1.000000n 0.6 4.300000n 0.93 54.300000n 0.93 57.000000n 1.2)} {ven en 0 1.8} {vfrz frz 0 pwl(0 0 4.290000n 0 4.310000n 1.8 54.290000n 1.8 54.310000n 0)}} {{tran 0.01n 60n}} {{set num_threads=1}} {{print restart_err_ns} {print restart_err_pct} {print restart_edge_in_stop}} {{let restart_err_pct = 100 * abs(restart_err_ns) / 18.2}}}

test restart-deck-2 {the ungated deck: the same ramp without the hold, FRZ low, run as long, prints the delay} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] tt 27 1.0 0.9]
    list [lines_like $d {^v(inn|inp|en|frz) }] [lines_like $d {^tran }] [lines_like $d {^print }]
} -result {{{vinn inn 0 0.9} {vinp inp 0 pwl(0 0.6 1.000000n 0.6 7.000000n 1.2)} {ven en 0 1.8} {vfrz frz 0 0}} {{tran 0.01n 60n}} {{print comp_sense} {print comp_delay_ns}}}

test restart-deck-3 {T is 18.2 ns, 13.4 ns at ss 125 C; the hot slow deck divides by 13.4} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] ss 125 1.65 0.9 0.1 0.6]
    list [cs::bench::freeze_period tt 27] [cs::bench::freeze_period ss 125] [cs::bench::freeze_period ss -40] \
        [cs::bench::freeze_period ff -40] [lines_like $d {restart_err_pct = }]
} -result {18.2 13.4 18.2 18.2 {{let restart_err_pct = 100 * abs(restart_err_ns) / 13.4}}}

test restart-deck-4 {bad inputs stop with one line naming the value} -body {
    set nl [rs_netlist]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    set r {}
    foreach args {{tt 27 1.0 0.9 1.0 0.6} {tt 27 1.0 0.9 -0.1 0.6} {tt 27 1.0 0.9 0.5x 0.6}
                  {tt 27 1.0 0.9 0.5 3.0} {tt 27 1.0 0.9 0.5 0} {tt 27 1.0 0.9 0.5} {tt 27 1.0 1.6 0.5 0.6}
                  {xx 27 1.0 0.9 0.5 0.6}} {
        catch {cs::bench::freeze_deck $nl $sz {*}$args} m
        lappend r $m
    }
    join $r \n
} -result {coordsize: fraction 1.0 is outside 0 <= f < 1
coordsize: fraction -0.1 is outside 0 <= f < 1
coordsize: fraction is not a number: '0.5x'
coordsize: t_d 3.0 ns is outside 0 .. 3.0 ns
coordsize: t_d 0 ns is outside 0 .. 3.0 ns
coordsize: freeze deck: give both the fraction and t_d, or neither
coordsize: vref 1.6 puts the ramp outside 0 .. 1.8 V
coordsize: unknown corner 'xx' (the kit has tt ss ff sf fs)}

# ---- the measurement block on PWL stand-ins ----
# vref 0.9, f 0.5, t_d 2.0 ns: INP crosses INN at 4 ns, the stop begins at
# 5 ns, the release is at 55 ns, the ungated remaining delay is 1.0 ns; with
# T = 18.2 ns, 3 % is 0.546 ns. OUT is a PWL source; an edge at T crosses
# VDD/2 at T exactly (20 ps linear transition centred on T).

namespace import ::testutil::pwl

# rs_standin NAME OUT ?DROP? ?BLOCK? -- testutil::restart_standin, read as
# the restart check reads its decks.
proc rs_standin {name out {drop {^ven }} {block ""}} {
    set job [testutil::restart_standin $::rdir $name $out $drop $block]
    return [cs::ngspice::result $job -supply [list $cs::bench::vdd $cs::bench::op_margin_v] \
                -allowed {comp_sense {-1 1} restart_edge_in_stop {0 1}}]
}
proc rs_vals {job} {
    lmap n {restart_err_ns restart_err_pct restart_edge_in_stop} {
        if {![dict exists $job values $n]} {set n} else {format %.4f [dict get $job values $n]}
    }
}

test restart-meas-1 {an early edge just inside 3 %: -0.545 ns, 2.9945 %} -body {
    set j [rs_standin early_in [pwl 0 {55.455 1.8}]]
    list [dict get $j problem] [rs_vals $j]
} -result {{} {-0.5450 2.9945 0.0000}}

test restart-meas-2 {an early edge just outside 3 %: -0.547 ns, 3.0055 %} -body {
    rs_vals [rs_standin early_out [pwl 0 {55.453 1.8}]]
} -result {-0.5470 3.0055 0.0000}

test restart-meas-3 {a late edge just inside 3 %: +0.545 ns} -body {
    rs_vals [rs_standin late_in [pwl 0 {56.545 1.8}]]
} -result {0.5450 2.9945 0.0000}

test restart-meas-4 {a late edge just outside 3 %: +0.547 ns} -body {
    rs_vals [rs_standin late_out [pwl 0 {56.547 1.8}]]
} -result {0.5470 3.0055 0.0000}

test restart-meas-5 {an edge inside the stop is the first edge: 25 ns before the release, -26 ns} -body {
    rs_vals [rs_standin in_stop [pwl 0 {30 1.8}]]
} -result {-26.0000 142.8571 1.0000}

test restart-meas-6 {an edge between the crossing and the stop counts too: -51.5 ns} -body {
    rs_vals [rs_standin before_stop [pwl 0 {4.5 1.8}]]
} -result {-51.5000 282.9670 1.0000}

test restart-meas-7 {no edge prints the 3 ns window, 16.48 %} -body {
    rs_vals [rs_standin no_edge 0]
} -result {3.0000 16.4835 0.0000}

test restart-meas-8 {an edge 2.999 ns after the release is measured; 3.001 ns prints the window} -body {
    list [rs_vals [rs_standin win_in [pwl 0 {57.999 1.8}]]] [rs_vals [rs_standin win_out [pwl 0 {58.001 1.8}]]]
} -result {{1.9990 10.9835 0.0000} {3.0000 16.4835 0.0000}}

test restart-meas-9 {OUT high before the crossing gives no rise after it: the window} -body {
    rs_vals [rs_standin high 1.8]
} -result {3.0000 16.4835 0.0000}

# ---- a missing vector or event: no value and a non-zero exit ----

proc rs_printed {job} {
    lsearch -all -inline -regexp [split [dict get $job out] \n] {^restart_\w+ = }
}
test restart-missing-1 {no FRZ source: no value, exit 1} -body {
    set j [rs_standin miss_frz [pwl 0 {55.5 1.8}] {^v(en|frz) }]
    list [dict get $j rc] [rs_printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: error: no vector v(frz)}}

test restart-missing-2 {a probe of an OUT that does not exist: no value, exit 1} -body {
    set j [rs_standin miss_out [pwl 0 {55.5 1.8}] {^ven } [cs::bench::freeze_meas 0.5 2.0 18.2 inp inn outx frz]]
    list [dict get $j rc] [rs_printed $j]
} -result {1 {}}

test restart-missing-3 {FRZ that never falls after the crossing: no value, exit 1} -body {
    set j [rs_standin miss_rel "[pwl 0 {55.5 1.8}]\nvfrz frz 0 [pwl 0 {5 1.8}]" {^v(en|frz) }]
    list [dict get $j rc] [rs_printed $j]
} -result {1 {}}

cleanupTests
