# enable_mc.tcl -- the comparator's enable from its off state, on mismatch
# samples: does OUT stay low while INP is far under INN?
#
# While EN is low a comparator must keep a state from which the enable
# leads to no decision; the kit's mismatch (the process corner's _mm
# section, one sample per deck, drawn with .options seed=N) sets the
# pairs' offsets that decide which way the chain goes at the enable. Two
# comparators of one netlist share VBN from the bias cell's netlist (on
# its own supply, as in the enable decks): xdut, the one judged, and xnb,
# its neighbour, disabled throughout, both with INN from VREF through
# enable_mc_rth_kohm. xdut's INP sits on its ramp capacitor
# (enable_mc_cramp_pf), driven through enable_mc_rreset_kohm (the reset
# switch). OUT is loaded with cload_ff. EN's edges take enable_tr_ns. The
# modes:
#
#   dc    from the DC state with EN low (power-up, or an idle long enough
#         to settle), INP at 0 V; EN rises at enable_t0_ns
#   half  from the DC state with EN high and INP at VREF + span_v (a
#         decision made); at enable_t0_ns EN falls and INP is reset to
#         0 V; EN rises again T/2 later (T: freeze_period at the corner)
#   idle  as half, with EN low for enable_mc_idle_us
#
# Each deck prints false_rise (1 if v(OUT) is above VDD/2 at any time
# point from the (last) EN rise to the end of the run, enable_lead_ns +
# window_ns later, else 0) and dec_peak_v (the largest v(xdut.dec) in that
# time); half and idle also print pre_out_v, v(OUT) just before EN falls
# (the decision the deck starts from).

namespace eval cs::bench {
    namespace export enable_mc_modes enable_mc_times enable_mc_stimulus meas_enable_mc \
        enable_mc_figures enable_mc_deck
    # its conditions (enable_mc_rth_kohm, enable_mc_cramp_pf,
    # enable_mc_rreset_kohm, enable_mc_idle_us, enable_mc_idle_tmax_ns,
    # enable_mc_vref, enable_mc_seeds) are in conditions.tcl
    variable enable_mc_modes {dc half idle}
}

# cs::bench::enable_mc_times MODE ?PERIOD? -- a dict of a deck's times (ns):
# toff (EN's fall; "" in dc mode), ton (EN's last rise), tstop; PERIOD (T
# in ns) is needed in half mode.
proc cs::bench::enable_mc_times {mode {period ""}} {
    variable enable_mc_modes
    variable enable_t0_ns
    variable enable_lead_ns
    variable window_ns
    variable enable_mc_idle_us
    if {$mode ni $enable_mc_modes} {cs::fail "unknown enable_mc mode '$mode' (modes: $enable_mc_modes)"}
    set after [expr {$enable_lead_ns + $window_ns}]
    switch -- $mode {
        dc {
            return [dict create toff "" ton $enable_t0_ns tstop [expr {$enable_t0_ns + $after}]]
        }
        half {
            check_number period $period
            if {$period <= 0} {cs::fail "period $period ns is not positive"}
            set off [expr {$period / 2.0}]
        }
        idle {
            set off [expr {$enable_mc_idle_us * 1000.0}]
        }
    }
    set ton [expr {$enable_t0_ns + $off}]
    return [dict create toff $enable_t0_ns ton $ton tstop [expr {$ton + $after}]]
}

# cs::bench::enable_mc_stimulus VREF MODE TIMES -- the sources: VREF
# through R_th onto inn (both comparators), xdut's INP on its ramp
# capacitor through the reset's resistance from vinp, xnb's INP at 0 V, EN
# of xdut by the times of the dict TIMES (enable_mc_times), xnb's EN and
# FRZ low.
proc cs::bench::enable_mc_stimulus {vref mode times} {
    variable vdd
    variable span_v
    variable enable_tr_ns
    variable enable_mc_rth_kohm
    variable enable_mc_cramp_pf
    variable enable_mc_rreset_kohm
    check_number vref $vref
    set out "* stimulus: vref [fmt $vref] V through R_th, mode $mode\n"
    append out "vref vref 0 [fmt $vref]\n"
    append out "rth vref inn [fmt $enable_mc_rth_kohm]k\n"
    append out "cramp inp 0 [fmt $enable_mc_cramp_pf]p\n"
    append out "rreset inp ninp [fmt $enable_mc_rreset_kohm]k\n"
    append out "vinp_nb inp_nb 0 0\nven_nb en_nb 0 0\nvfrz frz 0 0\n"
    set ton [dict get $times ton]
    if {$mode eq "dc"} {
        append out "vinp ninp 0 0\n"
        append out [enable_step ven en $ton 1]
        return $out
    }
    set toff [dict get $times toff]
    set hi [expr {$vref + $span_v}]
    if {$hi > $vdd} {cs::fail "vref $vref + $span_v V is above vdd"}
    set t1 [expr {$toff + $enable_tr_ns}]
    append out [format "vinp ninp 0 pwl(0 %s %sn %s %sn 0)\n" [fmt $hi] [fmt $toff] [fmt $hi] [fmt $t1]]
    append out [format "ven en 0 pwl(0 %s %sn %s %sn 0 %sn 0 %sn %s)\n" [fmt $vdd] [fmt $toff] [fmt $vdd] \
                    [fmt $t1] [fmt $ton] [fmt [expr {$ton + $enable_tr_ns}]] [fmt $vdd]]
    return $out
}

# cs::bench::meas_enable_mc TIMES ?OUT DEC? -- false_rise, dec_peak_v and,
# when TIMES has a toff, pre_out_v (see the head of this file).
proc cs::bench::meas_enable_mc {times {out out} {dec xdut.dec}} {
    variable vdd
    variable enable_tr_ns
    set ton [dict get $times ton]
    set code "* false_rise, dec_peak_v\n"
    append code [need v($out) v($dec)]
    append code [string map [list @O@ $out @D@ $dec @H@ [fmt [expr {$vdd / 2}]] @T@ [fmt [expr {$ton * 1e-9}]]] {let cb_on = time ge @T@
let cb_hi = vecmax(cb_on * (v(@O@) gt @H@))
let false_rise = 0
if cb_hi gt 0
  let false_rise = 1
end
meas tran dec_peak_v max v(@D@) from=@T@
if length(dec_peak_v) > 0
else
  echo "error: no peak of v(@D@) after the enable"
  quit 1
end
print false_rise
print dec_peak_v
}]
    if {[dict get $times toff] ne ""} {
        # just before EN starts to fall
        set tpre [expr {([dict get $times toff] - $enable_tr_ns) * 1e-9}]
        append code [string map [list @O@ $out @T@ [fmt $tpre]] {meas tran pre_out_v find v(@O@) at=@T@
if length(pre_out_v) > 0
else
  echo "error: no value of v(@O@) before the disable"
  quit 1
end
print pre_out_v
}]
    }
    return $code
}

# cs::bench::enable_mc_figures MODE -- the names a deck of MODE prints.
proc cs::bench::enable_mc_figures {mode} {
    variable enable_mc_modes
    if {$mode ni $enable_mc_modes} {cs::fail "unknown enable_mc mode '$mode' (modes: $enable_mc_modes)"}
    set f {false_rise dec_peak_v}
    if {$mode ne "dc"} {lappend f pre_out_v}
    return $f
}

# cs::bench::enable_mc_deck NETLIST BIAS CORNER TEMP RES VREF MODE SEED
# ?PERIOD? -- the whole deck: the kit's models with mismatch at CORNER
# (models -seed), the two comparators of NETLIST, VBN from the bias cell
# of BIAS, the resistors at RES; PERIOD (ns) in half mode. The idle deck
# steps at most enable_mc_idle_tmax_ns (its EN edges and what follows are
# stepped by ngspice's time-step control), the others at most tstep_ns.
proc cs::bench::enable_mc_deck {netlist bias corner temp res vref mode seed {period ""}} {
    variable enable_mc_idle_tmax_ns
    check_number temp $temp
    if {$res ni {nom low high}} {cs::fail "unknown resistor corner '$res' (nom, low or high)"}
    if {![file readable $netlist]} {cs::fail "netlist '$netlist' is missing"}
    if {![file readable $bias]} {cs::fail "bias netlist '$bias' is missing"}
    set times [enable_mc_times $mode $period]
    set rtag [expr {$res eq "nom" ? "" : ", resistors $res"}]
    set deck "* comparator enable under mismatch, mode $mode, seed $seed, vref [fmt $vref] V, $corner [fmt $temp] C, VBN from the bias of [file tail $bias]$rtag\n"
    append deck [models $corner $temp $res $seed]
    append deck [comparator_pair $netlist $bias]
    append deck [enable_mc_stimulus $vref $mode $times]
    if {$mode eq "idle"} {
        append deck [tran [dict get $times tstop] $enable_mc_idle_tmax_ns]
    } else {
        append deck [tran [dict get $times tstop]]
    }
    append deck [meas_enable_mc $times]
    append deck [done]
    return $deck
}
