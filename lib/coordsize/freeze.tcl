# freeze.tcl -- the comparator's freeze-and-restart deck (second review,
# case 1): how far the first OUT edge after a stop moves against its
# ungated position.
#
# The comparator freezes only its last stage while FRZ is high; stages 1 to
# 3 keep following INP. The deck stops the ramp as the stage does when EN
# falls: INP (0.1 V/ns through INN = vref, as in the comparator bench) holds
# its value for hold_ns from t_stop, FRZ is high over the same time, the
# comparator's EN stays high. The stop begins at the crossing plus a
# fraction f of the ungated delay t_d, which an ungated deck of the same
# form (no hold, FRZ low, run as long) measures first at the same corner:
#
#   t_stop = t_x + f t_d, t_release = t_stop + hold_ns
#   restart_err_ns  = (t_edge - t_release) - (t_d - f t_d)   (negative: early)
#   restart_err_pct = 100 |restart_err_ns| / T
#
# t_edge is OUT's first rise through VDD/2 after the crossing, also when it
# comes before the release (restart_edge_in_stop = 1; during the stop the
# error is then about -hold_ns); an edge later than window_ns after the
# release, or none, prints restart_err_ns = window_ns. T is the stage's
# period at the corner (cs::bench::freeze_period). Uses the deck pieces of
# bench.tcl.

namespace eval cs::bench {
    namespace export freeze_period freeze_times freeze_stimulus freeze_meas freeze_figures freeze_deck
    # its conditions (freeze_hold_ns, freeze_tr_ns, freeze_window_ns,
    # freeze_periods, freeze_period_typ_ns) are in conditions.tcl
}

# cs::bench::freeze_period CORNER TEMP -- T (ns) used for restart_err_pct.
proc cs::bench::freeze_period {corner temp} {
    variable freeze_periods
    variable freeze_period_typ_ns
    if {$corner ni $cs::kit::corners} {
        cs::fail "unknown corner '$corner' (the kit has $cs::kit::corners)"
    }
    check_number temp $temp
    set key ${corner}_[expr {$temp == round($temp) ? int(round($temp)) : $temp}]
    if {[dict exists $freeze_periods $key]} {return [dict get $freeze_periods $key]}
    return $freeze_period_typ_ns
}

# cs::bench::freeze_times VREF ?F TD? -- the freeze deck's times: the ramp
# dict of cs::bench::ramp with tstop moved to t1 + hold_ns + window_ns (the
# ungated and gated decks run equally long); given F and TD (ns) also the
# stop's t_stop, t_release and the held INP level vhold.
proc cs::bench::freeze_times {vref {f ""} {td ""}} {
    variable freeze_hold_ns
    variable freeze_window_ns
    variable slew_v_per_ns
    set r [ramp $vref]
    dict set r tstop [expr {[dict get $r t1] + $freeze_hold_ns + $freeze_window_ns}]
    if {$f eq "" && $td eq ""} {return $r}
    check_number fraction $f
    check_number t_d $td
    if {$f < 0 || $f >= 1} {cs::fail "fraction $f is outside 0 <= f < 1"}
    if {$td <= 0 || $td >= $freeze_window_ns} {
        cs::fail "t_d $td ns is outside 0 .. $freeze_window_ns ns"
    }
    set ts [expr {[dict get $r tx] + $f * $td}]
    dict set r t_stop $ts
    dict set r t_release [expr {$ts + $freeze_hold_ns}]
    dict set r vhold [expr {[dict get $r vlo] + $slew_v_per_ns * ($ts - [dict get $r t0])}]
    return $r
}

# cs::bench::freeze_stimulus VREF ?F TD? -- INN, INP, EN high and FRZ. With
# no F and TD: the ungated ramp, FRZ low. With them: INP holds from t_stop to
# t_release and then ramps on; FRZ crosses VDD/2 at t_stop and at t_release.
proc cs::bench::freeze_stimulus {vref {f ""} {td ""}} {
    variable vdd
    variable freeze_tr_ns
    set r [freeze_times $vref $f $td]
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

# cs::bench::freeze_figures MODE -- the names a freeze deck of MODE
# (ungated or gated) prints.
proc cs::bench::freeze_figures {mode} {
    switch -- $mode {
        ungated {return {comp_sense comp_delay_ns}}
        gated   {return {restart_err_ns restart_err_pct restart_edge_in_stop}}
        default {cs::fail "unknown freeze deck mode '$mode' (modes: ungated gated)"}
    }
}

# cs::bench::freeze_deck NETLIST SIZING CORNER TEMP KX VREF ?F TD? -- the
# ungated deck (no F, TD: prints comp_sense, comp_delay_ns) or the gated deck
# with its stop at fraction F of the ungated delay TD (ns).
proc cs::bench::freeze_deck {netlist sz corner temp kx vref {f ""} {td ""}} {
    check_number temp $temp
    check_number kx $kx
    if {($f eq "") != ($td eq "")} {cs::fail "freeze deck: give both the fraction and t_d, or neither"}
    set r [freeze_times $vref $f $td]
    set mode [expr {$f eq "" ? "ungated" : "gated"}]
    set deck "* comparator freeze-and-restart, $mode, vref [fmt $vref] V, $corner [fmt $temp] C, kx [fmt $kx]\n"
    append deck [models $corner $temp]
    append deck [comparator_dut $netlist $sz $kx]
    append deck [freeze_stimulus $vref $f $td]
    append deck [tran [dict get $r tstop]]
    if {$mode eq "ungated"} {
        append deck [meas_delay]
    } else {
        append deck [freeze_meas $f $td [freeze_period $corner $temp]]
    }
    append deck [done]
    return $deck
}
