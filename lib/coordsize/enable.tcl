# enable.tcl -- the comparator's enable decks (design review finding L3):
# is a comparator ready when its ramp crosses soon after its EN rises, and
# does switching one comparator disturb another on the same VBN?
#
# Two comparators from the same netlist share VBN from the bias cell's
# netlist (on its own supply, as in comparator_dut_bias): xdut, the one
# measured (INP a 0.1 V/ns ramp through INN = vref, OUT loaded with
# cload_ff), and xnb, its neighbour (INP held 0.3 V below its INN = vref,
# so it never decides). EN's edges take enable_tr_ns. The modes:
#
#   settled  xdut's EN high from the start, xnb's low: the reference delay
#   enable   xdut's EN rises enable_lead_ns before its crossing
#   nb_rise  xdut's EN high; xnb's EN rises at xdut's crossing
#   nb_fall  xdut's EN high; xnb's EN high from the start, falls at the crossing
#
# Every mode prints comp_sense and comp_delay_ns of xdut (cs::bench::
# meas_delay); all but settled also print vbn_dev_mv, the largest
# |V(VBN) - V0| after the edge (V0: V(VBN) at the edge), and
# vbn_settle_ns, the last time after the edge at which |V(VBN) - V0| is
# above vbn_settle_pct of V0, less the edge's time (0 when it never is);
# and idd_bias_ua. The deck's times: the crossing at enable_t0_ns +
# enable_lead_ns in every mode, so that all four run alike; the edge at
# enable_t0_ns in enable mode, at the crossing in nb_rise and nb_fall.

namespace eval cs::bench {
    namespace export enable_modes enable_times enable_stimulus meas_vbn enable_figures comparator_pair enable_deck
    # its conditions (enable_lead_ns, enable_t0_ns, enable_tr_ns,
    # enable_delay_pct, neighbour_shift_pct, vbn_settle_pct) are in conditions.tcl
    variable enable_modes {settled enable nb_rise nb_fall}
}

# cs::bench::enable_times VREF -- a dict of the enable deck's times (ns):
# ten (EN's edge in enable mode), tx (the crossing), t0 and t1 (the ramp's
# start and end), tstop; and the ramp's levels vlo, vhi (V).
proc cs::bench::enable_times {vref} {
    variable enable_t0_ns
    variable enable_lead_ns
    variable window_ns
    # the comparator bench's ramp (its levels and checks), moved in time
    set r [ramp $vref]
    set half [expr {[dict get $r tx] - [dict get $r t0]}]
    set tx [expr {$enable_t0_ns + $enable_lead_ns}]
    return [dict create ten $enable_t0_ns tx $tx t0 [expr {$tx - $half}] t1 [expr {$tx + $half}] \
                tstop [expr {$tx + $half + $window_ns}] vlo [dict get $r vlo] vhi [dict get $r vhi]]
}

# cs::bench::enable_step NAME NET T RISE -- a PWL source on NET that steps
# at T (ns) in enable_tr_ns, rising from 0 to vdd (RISE 1) or falling.
proc cs::bench::enable_step {name net t rise} {
    variable vdd
    variable enable_tr_ns
    lassign [expr {$rise ? [list 0 $vdd] : [list $vdd 0]}] a b
    return [format "%s %s 0 pwl(0 %s %sn %s %sn %s)\n" $name $net [fmt $a] [fmt $t] [fmt $a] \
                [fmt [expr {$t + $enable_tr_ns}]] [fmt $b]]
}

# cs::bench::enable_stimulus VREF MODE -- both comparators' inputs, EN and
# FRZ sources for MODE; returns {text tedge} (tedge: the edge's time in ns,
# "" in settled mode).
proc cs::bench::enable_stimulus {vref mode} {
    variable vdd
    variable enable_modes
    if {$mode ni $enable_modes} {cs::fail "unknown enable deck mode '$mode' (modes: $enable_modes)"}
    set r [enable_times $vref]
    set out "* stimulus: vref [fmt $vref] V, mode $mode\n"
    append out [ramp_sources $r $vref]
    append out "vinp_nb inp_nb 0 [fmt [dict get $r vlo]]\n"
    append out "vfrz frz 0 0\n"
    set tedge ""
    switch -- $mode {
        settled {
            append out "ven en 0 [fmt $vdd]\nven_nb en_nb 0 0\n"
        }
        enable {
            set tedge [dict get $r ten]
            append out [enable_step ven en $tedge 1] "ven_nb en_nb 0 0\n"
        }
        nb_rise {
            set tedge [dict get $r tx]
            append out "ven en 0 [fmt $vdd]\n" [enable_step ven_nb en_nb $tedge 1]
        }
        nb_fall {
            set tedge [dict get $r tx]
            append out "ven en 0 [fmt $vdd]\n" [enable_step ven_nb en_nb $tedge 0]
        }
    }
    return [list $out $tedge]
}

# cs::bench::meas_vbn TEDGE_NS ?NET? -- vbn_dev_mv and vbn_settle_ns of
# V(NET) after the edge at TEDGE_NS (see the head of this file).
proc cs::bench::meas_vbn {tedge {net vbn}} {
    variable vbn_settle_pct
    check_number tedge $tedge
    set code "* vbn_dev_mv, vbn_settle_ns\n"
    append code [need v($net)]
    append code [string map [list @N@ $net @T@ [fmt [expr {$tedge * 1e-9}]] @P@ [fmt [expr {$vbn_settle_pct / 100.0}]]] {meas tran cb_v0 find v(@N@) at=@T@
if length(cb_v0) > 0
else
  echo "error: no value of v(@N@) at the edge"
  quit 1
end
let cb_after = time ge @T@
let cb_dv = abs(v(@N@) - cb_v0) * cb_after
let vbn_dev_mv = vecmax(cb_dv) * 1000
let cb_out = cb_dv gt (@P@ * abs(cb_v0))
let cb_tl = vecmax(cb_out * time)
let vbn_settle_ns = 0
if cb_tl gt @T@
  let vbn_settle_ns = (cb_tl - @T@) * 1e9
end
print vbn_dev_mv
print vbn_settle_ns
}]
    return $code
}

# cs::bench::enable_figures MODE -- the names an enable deck of MODE prints.
proc cs::bench::enable_figures {mode} {
    variable enable_modes
    if {$mode ni $enable_modes} {cs::fail "unknown enable deck mode '$mode' (modes: $enable_modes)"}
    set f {comp_sense comp_delay_ns}
    if {$mode ne "settled"} {lappend f vbn_dev_mv vbn_settle_ns}
    return [concat $f idd_bias_ua]
}

# cs::bench::comparator_pair NETLIST BIAS -- two comparators of NETLIST:
# xdut with VBN from the bias cell of BIAS (comparator_dut_bias), and its
# neighbour xnb (INP inp_nb, EN en_nb, OUT out_nb into cload_ff) on the
# same supply, INN, FRZ and VBN.
proc cs::bench::comparator_pair {netlist bias} {
    variable cload_ff
    set out [comparator_dut_bias $netlist $bias]
    append out "* its neighbour on the same INN, FRZ and VBN\n"
    append out "xnb vdd 0 inp_nb inn vbn en_nb frz out_nb comparator\n"
    append out "cload_nb out_nb 0 ${cload_ff}f\n"
    return $out
}

# cs::bench::enable_deck NETLIST BIAS CORNER TEMP RES VREF MODE -- the
# whole enable deck: the two comparators of NETLIST, VBN from the bias
# cell of BIAS at the corner's own current, the resistors at RES (nom,
# low, high).
proc cs::bench::enable_deck {netlist bias corner temp res vref mode} {
    check_number temp $temp
    if {$res ni {nom low high}} {cs::fail "unknown resistor corner '$res' (nom, low or high)"}
    if {![file readable $netlist]} {cs::fail "netlist '$netlist' is missing"}
    if {![file readable $bias]} {cs::fail "bias netlist '$bias' is missing"}
    lassign [enable_stimulus $vref $mode] stim tedge
    set r [enable_times $vref]
    set rtag [expr {$res eq "nom" ? "" : ", resistors $res"}]
    set deck "* comparator enable, mode $mode, vref [fmt $vref] V, $corner [fmt $temp] C, VBN from the bias of [file tail $bias]$rtag\n"
    append deck [models $corner $temp $res]
    append deck [comparator_pair $netlist $bias]
    append deck $stim
    append deck [tran [dict get $r tstop]]
    append deck [meas_delay]
    if {$tedge ne ""} {append deck [meas_vbn $tedge]}
    append deck [meas_idd_bias]
    append deck [done]
    return $deck
}
