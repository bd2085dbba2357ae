# freeze.tcl -- the comparator's freeze-and-restart deck (second review,
# case 1; issue 13): how far the first OUT edge after a stop moves against
# its ungated position.
#
# The deck stops the ramp as the stage does when EN falls: INP (0.1 V/ns
# through INN = vref, as in the comparator bench) holds its value for
# hold_ns from t_stop, FRZ is high over the same time, the comparator's EN
# stays high. The stop begins at the crossing plus a fraction f of the
# ungated delay t_d, which an ungated deck of the same form (no hold, FRZ
# low) measures first at the same corner:
#
#   t_stop = t_x + f t_d, t_release = t_stop + hold_ns
#   restart_err_ns  = (t_edge - t_release) - (t_d - f t_d)   (negative: early)
#   restart_err_pct = 100 |restart_err_ns| / T
#
# t_edge is OUT's first rise through VDD/2 after the crossing, also when it
# comes before the release (restart_edge_in_stop = 1; during the stop the
# error is then about -hold_ns); an edge later than window_ns after the
# release, or none, prints restart_err_ns = window_ns. T is the stage's
# period at the specification's corner (cs::bench::freeze_period_at: the
# typical period scaled by R_b from the bias predictions of constgm.json and
# by the MiM capacitance at the corner's cap skew). Every freeze deck runs
# with the max step freeze_tmax_ns (cs::bench::tran), the ungated one too, so
# that the long quiet hold costs little and t_d is taken as the gated decks
# are. Uses the deck pieces of bench.tcl (models with the resistor skew,
# comparator_dut or comparator_dut_bias, tran, meas_delay, meas_idd_bias).

namespace eval cs::bench {
    namespace export freeze_corner_name freeze_constgm freeze_period_at freeze_period freeze_times \
        freeze_hold freeze_stimulus freeze_meas freeze_figures freeze_deck
    # its conditions (freeze_holds_ns, freeze_tr_ns, freeze_window_ns,
    # freeze_fractions, freeze_periods, freeze_period_typ_ns,
    # freeze_cap_ratios, freeze_tmax_ns) are in conditions.tcl
}

# cs::bench::freeze_corner_name CORNER TEMP ?RES? -- the specification's
# name of a corner: process_temp, m for minus (tt_m40), and _rclow or
# _rchigh for the resistors at their low or high skew (ss_125_rclow).
proc cs::bench::freeze_corner_name {corner temp {res nom}} {
    if {$corner ni $cs::kit::corners} {
        cs::fail "unknown corner '$corner' (the kit has $cs::kit::corners)"
    }
    check_number temp $temp
    if {$res ni {nom low high}} {cs::fail "unknown resistor corner '$res' (nom, low or high)"}
    set t [expr {$temp == round($temp) ? int(round($temp)) : $temp}]
    set name ${corner}_[string map {- m} $t]
    if {$res ne "nom"} {append name _rc$res}
    return $name
}

# cs::bench::freeze_constgm PATH -- R_b (ohm) by corner name from the bias
# predictions of a constgm.json (cs::size::bias_predictions, which stops on
# a file that is missing, not JSON or without predictions); stops with one
# line on a prediction without a positive rb_ohm.
proc cs::bench::freeze_constgm {path} {
    set rb [dict create]
    dict for {name p} [cs::size::bias_predictions $path] {
        if {[catch {dict get $p rb_ohm} r]} {
            cs::fail "constgm.json '$path': the prediction at $name has no rb_ohm"
        }
        if {![string is double -strict $r] || [regexp -nocase {nan|inf} $r] || $r <= 0} {
            cs::fail "constgm.json '$path': rb_ohm of $name is not a positive number: '$r'"
        }
        dict set rb $name $r
    }
    return $rb
}

# cs::bench::freeze_period_at CORNER TEMP ?RES? ?CONSTGM? -- T (ns) at a
# corner of the specification and where it came from: a dict corner (the
# specification's name), period, how. T is freeze_period_typ_ns times R_b
# at the corner over R_b at tt_27 (the bias predictions of CONSTGM, default
# build/size/constgm.json) times the MiM capacitance ratio at the corner's
# cap skew (freeze_cap_ratios; the specification gives each corner's),
# except where freeze_periods names the corner. CONSTGM is read and must
# hold tt_27 and the corner in every case. Stops with one line on a corner
# that is not the specification's, a constgm.json that cannot be read, or
# one without the corner.
proc cs::bench::freeze_period_at {corner temp {res nom} {constgm ""}} {
    variable freeze_periods
    variable freeze_period_typ_ns
    variable freeze_cap_ratios
    set name [freeze_corner_name $corner $temp $res]
    set spec ""
    foreach c [cs::size::locked_corners] {
        if {[dict get $c name] eq $name} {set spec $c}
    }
    if {$spec eq ""} {cs::fail "corner $name is not a corner of the specification"}
    set cap [expr {[dict exists $spec cap] ? [dict get $spec cap] : "nom"}]
    if {![dict exists $freeze_cap_ratios $cap]} {cs::fail "no MiM capacitance ratio for cap '$cap' at $name"}
    if {$constgm eq ""} {set constgm [file join [cs::root] build size constgm.json]}
    set rb [freeze_constgm $constgm]
    foreach n [list tt_27 $name] {
        if {![dict exists $rb $n]} {cs::fail "constgm.json '$constgm' has no bias prediction at $n"}
    }
    if {[dict exists $freeze_periods $name]} {
        set t [dict get $freeze_periods $name]
        return [dict create corner $name period $t how "$t ns at $name from the plan (freeze_periods)"]
    }
    set r0 [dict get $rb tt_27]
    set r1 [dict get $rb $name]
    set kc [dict get $freeze_cap_ratios $cap]
    set t [expr {$freeze_period_typ_ns * $r1 / $r0 * $kc}]
    set how [format "%s ns x R_b %s / %s ohm (%s) x MiM %s (cap %s)" \
                 $freeze_period_typ_ns $r1 $r0 $constgm $kc $cap]
    return [dict create corner $name period [format %.6g $t] how $how]
}

# cs::bench::freeze_period CORNER TEMP ?RES? ?CONSTGM? -- T (ns) used for
# restart_err_pct (freeze_period_at).
proc cs::bench::freeze_period {corner temp {res nom} {constgm ""}} {
    return [dict get [freeze_period_at $corner $temp $res $constgm] period]
}

# cs::bench::freeze_hold HOLD -- HOLD (ns) if it is a positive number, the
# shortest of freeze_holds_ns for ""; else stop.
proc cs::bench::freeze_hold {hold} {
    variable freeze_holds_ns
    if {$hold eq ""} {return [tcl::mathfunc::min {*}$freeze_holds_ns]}
    check_number hold $hold
    if {$hold <= 0} {cs::fail "hold $hold ns is not positive"}
    return $hold
}

# cs::bench::freeze_times VREF ?F TD? ?HOLD? -- the freeze deck's times:
# the ramp dict of cs::bench::ramp with tstop moved to t1 + HOLD +
# window_ns (HOLD in ns, default the shortest of freeze_holds_ns; an
# ungated deck as long as a gated one of HOLD); given F and TD (ns) also
# the stop's t_stop, t_release and the held INP level vhold.
proc cs::bench::freeze_times {vref {f ""} {td ""} {hold ""}} {
    variable freeze_window_ns
    variable slew_v_per_ns
    set hold [freeze_hold $hold]
    set r [ramp $vref]
    dict set r tstop [expr {[dict get $r t1] + $hold + $freeze_window_ns}]
    if {$f eq "" && $td eq ""} {return $r}
    check_number fraction $f
    check_number t_d $td
    if {$f < 0 || $f >= 1} {cs::fail "fraction $f is outside 0 <= f < 1"}
    if {$td <= 0 || $td >= $freeze_window_ns} {
        cs::fail "t_d $td ns is outside 0 .. $freeze_window_ns ns"
    }
    set ts [expr {[dict get $r tx] + $f * $td}]
    dict set r t_stop $ts
    dict set r t_release [expr {$ts + $hold}]
    dict set r vhold [expr {[dict get $r vlo] + $slew_v_per_ns * ($ts - [dict get $r t0])}]
    return $r
}

# cs::bench::freeze_stimulus VREF ?F TD? ?HOLD? -- INN, INP, EN high and
# FRZ. With no F and TD: the ungated ramp, FRZ low. With them: INP holds
# from t_stop to t_release (HOLD ns later, freeze_times) and then ramps on;
# FRZ crosses VDD/2 at t_stop and at t_release.
proc cs::bench::freeze_stimulus {vref {f ""} {td ""} {hold ""}} {
    variable vdd
    variable freeze_tr_ns
    set r [freeze_times $vref $f $td $hold]
    set out "vinn inn 0 [fmt $vref]\n"
    if {$f eq ""} {
        append out [format "vinp inp 0 pwl(0 %s %.6fn %s %.6fn %s)\n" \
                        [fmt [dict get $r vlo]] [dict get $r t0] [fmt [dict get $r vlo]] \
                        [dict get $r t1] [fmt [dict get $r vhi]]]
        append out "ven en 0 [fmt $vdd]\nvfrz frz 0 0\n"
        return "* stimulus: vref [fmt $vref] V, ungated\n$out"
    }
    set ts [dict get $r t_stop]
    set tr [dict get $r t_release]
    set h [expr {$freeze_tr_ns / 2}]
    set hold [expr {$tr - $ts}]
    set head [format "* stimulus: vref %s V, stop at t_x + %s * %s ns = %.6f ns, release at %.6f ns\n" \
                  [fmt $vref] [fmt $f] [fmt $td] $ts $tr]
    append out [format "vinp inp 0 pwl(0 %s %.6fn %s %.6fn %.9g %.6fn %.9g %.6fn %s)\n" \
                    [fmt [dict get $r vlo]] [dict get $r t0] [fmt [dict get $r vlo]] \
                    $ts [dict get $r vhold] $tr [dict get $r vhold] \
                    [expr {[dict get $r t1] + $hold}] [fmt [dict get $r vhi]]]
    append out "ven en 0 [fmt $vdd]\n"
    append out [format "vfrz frz 0 pwl(0 0 %.6fn 0 %.6fn %s %.6fn %s %.6fn 0)\n" \
                    [expr {$ts - $h}] [expr {$ts + $h}] [fmt $vdd] [expr {$tr - $h}] [fmt $vdd] [expr {$tr + $h}]]
    return $head$out
}

# cs::bench::freeze_meas F TD T ?INP INN OUT FRZ? -- restart_err_ns,
# restart_err_pct and restart_edge_in_stop for a stop placed at fraction F
# of the ungated delay TD (ns), T the period (ns). The release is FRZ's first
# fall through VDD/2 after the crossing; quits 1 if it never falls.
proc cs::bench::freeze_meas {f td period {inp inp} {inn inn} {out out} {frz frz}} {
    variable vdd
    variable freeze_window_ns
    check_number fraction $f
    check_number t_d $td
    check_number period $period
    if {$period <= 0} {cs::fail "period $period ns is not positive"}
    set code "* restart_err_ns, restart_err_pct, restart_edge_in_stop\n"
    append code [need v($inp) v($inn) v($out) v($frz)]
    append code [crossing $inp $inn]
    append code [string map [list @O@ $out @F@ $frz @H@ [fmt [expr {$vdd / 2}]] @W@ [fmt $freeze_window_ns] \
                                 @REM@ [fmt [expr {$td - $f * $td}]] @T@ [fmt $period]] {meas tran cb_trel when v(@F@)=@H@ fall=1 from=$&cb_tx
if length(cb_trel) > 0
else
  echo "error: v(@F@) never falls through @H@ V after the crossing"
  quit 1
end
meas tran cb_tedge when v(@O@)=@H@ rise=1 from=$&cb_tx
let restart_err_ns = @W@
let restart_edge_in_stop = 0
if length(cb_tedge) > 0
  let cb_after = (cb_tedge - cb_trel) * 1e9
  if cb_after le @W@
    let restart_err_ns = cb_after - @REM@
  end
  if cb_tedge lt cb_trel
    let restart_edge_in_stop = 1
  end
end
let restart_err_pct = 100 * abs(restart_err_ns) / @T@
print restart_err_ns
print restart_err_pct
print restart_edge_in_stop
}]
    return $code
}

# cs::bench::freeze_figures MODE ?BIAS? -- the names a freeze deck of MODE
# (ungated or gated) prints; with a bias netlist BIAS (freeze_deck -bias)
# also idd_bias_ua.
proc cs::bench::freeze_figures {mode {bias ""}} {
    switch -- $mode {
        ungated {set f {comp_sense comp_delay_ns}}
        gated   {set f {restart_err_ns restart_err_pct restart_edge_in_stop}}
        default {cs::fail "unknown freeze deck mode '$mode' (modes: ungated gated)"}
    }
    if {$bias ne ""} {lappend f idd_bias_ua}
    return $f
}

# cs::bench::freeze_deck NETLIST SIZING CORNER TEMP KX VREF ?F TD?
# ?-res nom|low|high? ?-bias BIAS? ?-hold NS? ?-constgm PATH? -- the
# ungated deck (no F, TD: prints comp_sense, comp_delay_ns) or the gated
# deck with its stop of -hold ns (default the shortest of freeze_holds_ns)
# at fraction F of the ungated delay TD (ns). The ungated deck runs as long
# as a gated one of -hold. The resistors at -res (cs::bench::models); VBN
# as comparator_deck has it: from the ideal reference at KX
# (comparator_dut), or with -bias from the bias cell of the netlist BIAS at
# the corner's own current (comparator_dut_bias; KX must then be "",
# SIZING is not read, and the deck also prints idd_bias_ua). The gated
# deck's T is freeze_period at the corner with -res, from -constgm
# (default build/size/constgm.json).
proc cs::bench::freeze_deck {netlist sz corner temp kx vref args} {
    variable freeze_tmax_ns
    set pos {}
    while {[llength $args] && [llength $pos] < 2 && ![regexp {^-[a-z]} [lindex $args 0]]} {
        lappend pos [lindex $args 0]
        set args [lrange $args 1 end]
    }
    lassign $pos f td
    set o [cs::options "freeze deck" {res nom bias "" hold "" constgm ""} $args]
    set res [dict get $o res]
    set bias [dict get $o bias]
    set hold [freeze_hold [dict get $o hold]]
    check_number temp $temp
    if {$res ni {nom low high}} {cs::fail "unknown resistor corner '$res' (nom, low or high)"}
    if {($f eq "") != ($td eq "")} {cs::fail "freeze deck: give both the fraction and t_d, or neither"}
    lassign [dut_with_vbn $netlist $sz $kx $bias $res] dut vbn rtag
    set r [freeze_times $vref $f $td $hold]
    set mode [expr {$f eq "" ? "ungated" : "gated"}]
    set what [expr {$mode eq "ungated" ? "run as a hold of [fmt $hold] ns" : "hold [fmt $hold] ns"}]
    set deck "* comparator freeze-and-restart, $mode, vref [fmt $vref] V, $corner [fmt $temp] C, $vbn$rtag, $what\n"
    append deck [models $corner $temp $res]
    append deck $dut
    append deck [freeze_stimulus $vref $f $td $hold]
    append deck [tran [dict get $r tstop] $freeze_tmax_ns]
    if {$mode eq "ungated"} {
        append deck [meas_delay]
    } else {
        append deck [freeze_meas $f $td [freeze_period $corner $temp $res [dict get $o constgm]]]
    }
    if {$bias ne ""} {append deck [meas_idd_bias]}
    append deck [done]
    return $deck
}
