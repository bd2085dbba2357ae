# freeze.test -- the comparator's freeze-and-restart deck
# (lib/coordsize/freeze.tcl, second review case 1, issue 13): deck text (the
# 50 and 500 ns stops, the max step, -res and -bias), T at the
# specification's corners against hand calculations from
# tests/cases/constgm.json, a missing or garbled constgm.json, the
# measurement block on PWL stand-ins of known answer, and decks that must
# give no value. The restart check's judgement, options and runs are in
# comparator_restart.test.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set rdir [file join $root build tests freeze]

set constgm [file join $cases constgm.json]

proc rs_netlist {} {
    set nl [file join $::rdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases comparator.size]]]
    return $nl
}
# rs_bias_netlist -- the hand calculation's bias (tests/cases/bias.size) as a netlist.
proc rs_bias_netlist {} {
    set nl [file join $::rdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $::cases bias.size]]]
    return $nl
}
namespace import ::testutil::lines_like

# ---- deck text ----

test restart-deck-1 {the gated deck: INP holds 50 ns (the shortest hold, by default) from t_x + f t_d, FRZ high over the same time, EN high, max step 0.03 ns} -body {
    set nl [rs_netlist]
    set d [cs::bench::freeze_deck $nl [cs::sizing::read [file join $::cases comparator.size]] tt 27 1.0 0.9 0.5 0.6 \
               -constgm $::constgm]
    list [lines_like $d {^v(inn|inp|en|frz) }] [lines_like $d {^tran }] [lines_like $d {num_threads}] \
        [lines_like $d {^print }] [lines_like $d {restart_err_pct = }]
} -result {{{vinn inn 0 0.9} {vinp inp 0 pwl(0 0.6 1.000000n 0.6 4.300000n 0.93 54.300000n 0.93 57.000000n 1.2)} {ven en 0 1.8} {vfrz frz 0 pwl(0 0 4.290000n 0 4.310000n 1.8 54.290000n 1.8 54.310000n 0)}} {{tran 0.01n 60n 0 0.03n}} {{set num_threads=1}} {{print restart_err_ns} {print restart_err_pct} {print restart_edge_in_stop}} {{let restart_err_pct = 100 * abs(restart_err_ns) / 18.2}}}

test restart-deck-2 {the ungated deck: the same ramp without the hold, FRZ low, run as long as a gated deck of its -hold, prints the delay} -body {
    set nl [rs_netlist]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    set d [cs::bench::freeze_deck $nl $sz tt 27 1.0 0.9]
    set d500 [cs::bench::freeze_deck $nl $sz tt 27 1.0 0.9 -hold 500]
    list [lines_like $d {^v(inn|inp|en|frz) }] [lines_like $d {^tran }] [lines_like $d {^print }] \
        [lines_like $d500 {^tran }] [string equal [lines_like $d {^v}] [lines_like $d500 {^v}]]
} -result {{{vinn inn 0 0.9} {vinp inp 0 pwl(0 0.6 1.000000n 0.6 7.000000n 1.2)} {ven en 0 1.8} {vfrz frz 0 0}} {{tran 0.01n 60n 0 0.03n}} {{print comp_sense} {print comp_delay_ns}} {{tran 0.01n 510n 0 0.03n}} 1}

test restart-deck-3 {the 500 ns gated deck: INP holds its level from 4.3 to 504.3 ns, FRZ is high from 4.3 to 504.3 ns, the run is 510 ns; the deck at ff_m40_rchigh divides by its T} -body {
    set nl [rs_netlist]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    set d [cs::bench::freeze_deck $nl $sz tt 27 1.0 0.9 0.5 0.6 -hold 500 -constgm $::constgm]
    set dh [cs::bench::freeze_deck $nl $sz ff -40 1.0 0.9 0.5 0.6 -res high -hold 500 -constgm $::constgm]
    list [lines_like $d {^v(inp|frz) }] [lines_like $d {^tran }] [lines_like $d {^\* stimulus}] \
        [lines_like $dh {restart_err_pct = }] [lines_like $dh {parameters_res}]
} -result {{{vinp inp 0 pwl(0 0.6 1.000000n 0.6 4.300000n 0.93 504.300000n 0.93 507.000000n 1.2)} {vfrz frz 0 pwl(0 0 4.290000n 0 4.310000n 1.8 504.290000n 1.8 504.310000n 0)}} {{tran 0.01n 510n 0 0.03n}} {{* stimulus: vref 0.9 V, stop at t_x + 0.5 * 0.6 ns = 4.300000 ns, release at 504.300000 ns}} {{let restart_err_pct = 100 * abs(restart_err_ns) / 23.2767}} {{.include "*/parameters_res_high.spice"}}} -match glob

test restart-deck-5 {-bias puts the bias cell in on its own supply in place of the ideal reference and adds idd_bias_ua; -res low includes the low resistor skew; SIZING is not read} -body {
    set nl [rs_netlist]
    set bnl [rs_bias_netlist]
    set d [cs::bench::freeze_deck $nl {} ss 125 "" 0.9 0.5 0.6 -res low -bias $bnl -hold 500 -constgm $::constgm]
    list [lindex [split $d \n] 0] [llength [lines_like $d "^\\.include \"[file normalize $bnl]\"$"]] \
        [lines_like $d {^(vddbias|xbias|iref|xmref|vddref) }] [lines_like $d {^print }] \
        [llength [lines_like $d {parameters_res_low\.spice}]] [lines_like $d {restart_err_pct = }]
} -result {{* comparator freeze-and-restart, gated, vref 0.9 V, ss 125 C, VBN from the bias of bias.spice, resistors low, hold 500 ns} 1 {{vddbias vddbias 0 1.8} {xbias vddbias 0 vbp vbn vrb bias}} {{print restart_err_ns} {print restart_err_pct} {print restart_edge_in_stop} {print idd_bias_ua}} 1 {{let restart_err_pct = 100 * abs(restart_err_ns) / 13.4}}}

test restart-deck-6 {the ungated deck with -bias prints idd_bias_ua too; freeze_figures says so} -body {
    set d [cs::bench::freeze_deck [rs_netlist] {} tt 27 "" 0.9 -bias [rs_bias_netlist] -hold 500]
    list [lines_like $d {^print }] [cs::bench::freeze_figures ungated x] [cs::bench::freeze_figures gated]
} -result {{{print comp_sense} {print comp_delay_ns} {print idd_bias_ua}} {comp_sense comp_delay_ns idd_bias_ua} {restart_err_ns restart_err_pct restart_edge_in_stop}}

# ---- T at the specification's corners ----

test restart-period-1 {-corner, -temp and -res name the specification's corner} -body {
    lmap c {{tt 27 nom} {tt -40 nom} {ss 125 low} {ff -40 high} {ss 125 high}} {cs::bench::freeze_corner_name {*}$c}
} -result {tt_27 tt_m40 ss_125_rclow ff_m40_rchigh ss_125_rchigh}

# hand calculations from tests/cases/constgm.json (R_b at tt_27 3371.83 ohm):
#   tt_125         18.2 x 3340.13 / 3371.83          = 18.0289 ns
#   ff_m40_rchigh  18.2 x 3867.6 / 3371.83 x 1.115   = 23.2767 ns
#   ff_m40_rclow   18.2 x 2866.45 / 3371.83 x 0.89   = 13.7702 ns
#   ss_m40         18.2 x 3367.03 / 3371.83          = 18.1741 ns
#   ss_125_rclow   the plan's 13.4 ns
test restart-period-2 {T at a corner against the hand calculation; where it came from} -body {
    set r {}
    foreach c {{tt 27 nom} {tt 125 nom} {ff -40 high} {ff -40 low} {ss -40 nom} {ss 125 low}} {
        lappend r [format %.4f [cs::bench::freeze_period {*}$c $::constgm]]
    }
    list $r [string map [list $::cases/ {}] [dict get [cs::bench::freeze_period_at ff -40 high $::constgm] how]] \
        [dict get [cs::bench::freeze_period_at ss 125 low $::constgm] how]
} -result {{18.2000 18.0289 23.2767 13.7702 18.1741 13.4000} {18.2 ns x R_b 3867.6 / 3371.83 ohm (constgm.json) x MiM 1.115 (cap high)} {13.4 ns at ss_125_rclow from the plan (freeze_periods)}}

test restart-period-3 {a missing, garbled or incomplete constgm.json, a corner it lacks, a corner that is not the specification's: one line each} -body {
    set bad [file join $::rdir bad.json]
    set r {}
    foreach {text corner} [list "\{\"predictions\": \[\{\"corner\": \"tt_27\", \"rb_ohm\": 33" {tt 27 nom} \
                               "\{\"typ\": \{\}\}" {tt 27 nom} \
                               "\{\"predictions\": \[\{\"corner\": \"tt_27\", \"rb_ohm\": -3\}\]\}" {tt 27 nom} \
                               "\{\"predictions\": \[\{\"corner\": \"tt_27\"\}\]\}" {tt 27 nom} \
                               "\{\"predictions\": \[\{\"corner\": \"tt_125\", \"rb_ohm\": 3340\}\]\}" {tt 125 nom}] {
        cs::write_atomic $bad $text
        catch {cs::bench::freeze_period {*}$corner $bad} m
        lappend r [string map [list $::rdir/ {}] $m]
    }
    foreach {corner path} [list {tt 27 nom} [file join $::rdir nosuch.json] {tt 27 nom} $::rdir \
                               {fs 27 nom} $::constgm {tt 27 low} $::constgm {ss 125 low} [file join $::rdir nosuch.json]] {
        catch {cs::bench::freeze_period {*}$corner $path} m
        lappend r [string map [list $::rdir/ {} $::rdir {RDIR} $::cases/ {}] $m]
    }
    join $r \n
} -result {coordsize: constgm.json 'bad.json' is not JSON
coordsize: constgm.json 'bad.json' holds no bias predictions
coordsize: constgm.json 'bad.json': rb_ohm of tt_27 is not a positive number: '-3'
coordsize: constgm.json 'bad.json': the prediction at tt_27 has no rb_ohm
coordsize: constgm.json 'bad.json' has no bias prediction at tt_27
coordsize: constgm.json 'nosuch.json' is missing
coordsize: constgm.json 'RDIR' is a folder, not a constgm.json
coordsize: constgm.json 'constgm.json' has no bias prediction at fs_27
coordsize: corner tt_27_rclow is not a corner of the specification
coordsize: constgm.json 'nosuch.json' is missing}

test restart-deck-4 {bad inputs stop with one line naming the value} -body {
    set nl [rs_netlist]
    set sz [cs::sizing::read [file join $::cases comparator.size]]
    set r {}
    foreach args [list {tt 27 1.0 0.9 1.0 0.6} {tt 27 1.0 0.9 -0.1 0.6} {tt 27 1.0 0.9 0.5x 0.6} \
                      {tt 27 1.0 0.9 0.5 3.0} {tt 27 1.0 0.9 0.5 0} {tt 27 1.0 0.9 0.5} {tt 27 1.0 1.6 0.5 0.6} \
                      {xx 27 1.0 0.9 0.5 0.6} {tt 27 1.0 0.9 -res mid} {tt 27 1.0 0.9 -hold 0} {tt 27 1.0 0.9 -hold -5} \
                      {tt 27 1.0 0.9 0.5 0.6 -hold x} {tt 27 1.0 0.9 -bogus 1} \
                      [list tt 27 1.0 0.9 -bias [rs_bias_netlist]]] {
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
coordsize: unknown corner 'xx' (the kit has tt ss ff sf fs)
coordsize: unknown resistor corner 'mid' (nom, low or high)
coordsize: hold 0 ns is not positive
coordsize: hold -5 ns is not positive
coordsize: hold is not a number: 'x'
coordsize: freeze deck: unknown option '-bogus'
coordsize: kx 1.0 with -bias: the bias cell sets the current, kx is not used}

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

test restart-period-4 {a prediction without a corner stops in one line (cs::size::bias_predictions)} -body {
    set bad [file join $::rdir nocorner.json]
    cs::write_atomic $bad "\{\"predictions\": \[\{\"rb_ohm\": 3340\}\]\}"
    catch {cs::bench::freeze_period tt 27 nom $bad} m
    string map [list $::rdir/ {}] $m
} -result {coordsize: constgm.json 'nocorner.json': prediction 1 has no corner}

cleanupTests
