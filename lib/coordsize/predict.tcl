# predict.tcl -- the gm and gain deck that holds cs::size comparator's
# stage predictions against ngspice (checks/comparator_predictions.tcl;
# the delay and the supply current come from cs::bench::comparator_deck).
#
# One deck per netlist, corner, temperature, bias factor kx and vref: the
# comparator of cs::bench::comparator_dut at balance (INP = INN = vref, EN
# high, FRZ low, as the headroom deck). Printed: idd_bal_ua (uA, the
# supply current at balance), gain_db_K (dB, headroom's dc sweep of INP,
# cs::bench::headroom_gains) and gm_K_us (uS) of each gain stage K; with
# probes, gm_probe_K_us too.
#
# gm_K_us, the pair's gm with the stage's outputs held: each stage output
# sits behind a resistor rhold_K{p,n} (1e12 ohm, open, for the operating
# point and the gains) on a source vhold_K{p,n}. After the operating point
# each source is set to its node's voltage there; for stage K alone the
# resistors then go to 1 mohm, and a dc sweep of INP moves its input while
# its outputs stay at their balance voltages. The loads, the clamps and the
# next stage then carry the same current as at balance, and the two sources
# take the change of the pair's drain currents:
#     gm_K = d(i(vhold_Kp) - i(vhold_Kn)) / d(v(INP_K) - v(INN_K))
# which is the gm of one pair device (a differential input splits in half
# over the pair and the drain currents move opposite), the value @m[gm]
# gives. It reads only the stage nets (s1p .. s4n), which xschem's
# hierarchical netlist and signoff's flat extracted one both keep, so the
# same deck runs on both. The gain over R_L would give gm / (1 + gds R_L)
# instead, and R_L of the extracted poly resistor is not known here.
# probes (schematic netlists only: xschem's or cs::topology::spice_all's):
# gm_probe_K_us, @m...[gm] of the pair device gated by the stage's INP, at
# the operating point, the second method for the same number.
#
# As in headroom.tcl, a missing vector, a failed analysis, a stage output
# far outside the supply or a gm that is not positive prints no further
# value and quits with exit code 1.

namespace eval cs::bench {
    namespace export predict_figures predict_holds predict_op predict_gm predict_deck
    # its conditions (hold_open_ohm, hold_closed_ohm, and predict_corner,
    # predict_temp, predict_kx, predict_vref, predict_probe_pct of the
    # check) are in conditions.tcl
}

# cs::bench::predict_figures SIZING ?PROBES? -- the names a predict deck prints.
proc cs::bench::predict_figures {sz {probes 0}} {
    set stages [headroom_stages $sz]
    set names idd_bal_ua
    if {$probes} {foreach s $stages {lappend names gm_probe_[dict get $s k]_us}}
    foreach s $stages {lappend names gain_db_[dict get $s k]}
    foreach s $stages {lappend names gm_[dict get $s k]_us}
    return $names
}

# cs::bench::predict_holds NETS SIZING -- netlist lines: on each output of
# each gain stage an open rhold and its source vhold (0 V until the .control
# code sets it).
proc cs::bench::predict_holds {nets sz} {
    variable hold_open_ohm
    set out "* output holds of the gain stages, open (cs::bench::predict_gm closes them)\n"
    foreach s [headroom_stages $sz] {
        set k [dict get $s k]
        foreach side {p n} port {OUTP OUTN} {
            set node [headroom_node $nets [dict get $s conns $port]]
            append out "rhold_$k$side $node hold_$k$side [fmt $hold_open_ohm]\n"
            append out "vhold_$k$side hold_$k$side 0 0\n"
        }
    }
    return $out
}

# cs::bench::predict_op NETS SIZING PROBES -- .control code: the operating
# point, a check that each stage output lies within op_margin_v of
# 0 .. vdd, idd_bal_ua, with PROBES the pair's @m gm of each stage, and
# each vhold set to its node's voltage.
proc cs::bench::predict_op {nets sz probes} {
    set stages [headroom_stages $sz]
    set code "* operating point at balance\nop\n"
    set nodes {}
    foreach s $stages {
        foreach port {OUTP OUTN} {lappend nodes [headroom_node $nets [dict get $s conns $port]]}
    }
    append code [op_in_supply $nodes]
    append code "let idd_bal_ua = -1e6 * i(vdd)\nprint idd_bal_ua\n"
    if {$probes} {
        foreach s $stages {
            set k [dict get $s k]
            foreach d [headroom_devices $s] {
                if {[dict get $d role] eq "pair" && [dict get $d conns G] eq "INP"} {set dev $d}
            }
            set p [headroom_probe $nets $s $dev gm]
            append code "let cb_gmp = $p\n" [need cb_gmp]
            append code "let gm_probe_${k}_us = 1e6 * cb_gmp\nprint gm_probe_${k}_us\n"
        }
    }
    foreach s $stages {
        set k [dict get $s k]
        foreach side {p n} port {OUTP OUTN} {
            append code "alter vhold_$k$side dc = v([headroom_node $nets [dict get $s conns $port]])\n"
        }
    }
    return $code
}

# cs::bench::predict_gm NETS SIZING VREF -- .control code: for each stage
# in turn its outputs held (rhold closed), a dc sweep of INP over vref +-
# headroom_step_v, gm_K_us printed, the holds opened again.
proc cs::bench::predict_gm {nets sz vref} {
    variable headroom_step_v
    variable hold_open_ohm
    variable hold_closed_ohm
    check_number vref $vref
    set h $headroom_step_v
    set sweep "dc vinp [fmt [expr {$vref - $h}]] [fmt [expr {$vref + $h}]] [fmt $h]"
    set code "* gm of each stage's pair, its outputs held at their balance voltages\n"
    foreach s [headroom_stages $sz] {
        set c [dict get $s conns]
        set ip [headroom_node $nets [dict get $c INP]]
        set in [headroom_node $nets [dict get $c INN]]
        set k [dict get $s k]
        append code "alter rhold_${k}p = [fmt $hold_closed_ohm]\nalter rhold_${k}n = [fmt $hold_closed_ohm]\n"
        append code "$sweep\n"
        append code [need v($ip) v($in) i(vhold_${k}p) i(vhold_${k}n)]
        append code [string map [list @K@ $k @IP@ $ip @IN@ $in @OPEN@ [fmt $hold_open_ohm]] {if length(v(@IP@)) eq 3
else
  echo "error: stage @K@'s held sweep did not reach its three points"
  quit 1
end
let cb_hdin = v(@IP@) - v(@IN@)
let cb_hden = cb_hdin[2] - cb_hdin[0]
if abs(cb_hden) gt 0
else
  echo "error: stage @K@'s input does not move in the held sweep"
  quit 1
end
let cb_hdi = i(vhold_@K@p) - i(vhold_@K@n)
let gm_@K@_us = 1e6 * (cb_hdi[2] - cb_hdi[0]) / cb_hden
if gm_@K@_us gt 0
else
  echo "error: stage @K@'s gm is not positive: $&gm_@K@_us"
  quit 1
end
print gm_@K@_us
alter rhold_@K@p = @OPEN@
alter rhold_@K@n = @OPEN@
}]
    }
    return $code
}

# cs::bench::predict_deck NETLIST SIZING CORNER TEMP KX VREF ?PROBES? --
# the whole gm and gain deck at one point; PROBES 1 adds the @m gm of each
# pair (schematic netlists only).
proc cs::bench::predict_deck {netlist sz corner temp kx vref {probes 0}} {
    check_number temp $temp
    check_number kx $kx
    check_number vref $vref
    if {$probes ni {0 1}} {cs::fail "probes is 0 or 1, not '$probes'"}
    set dut [comparator_dut $netlist $sz $kx]
    set nets [headroom_dut_nets $dut $sz]
    set deck "* comparator gm and gain, vref [fmt $vref] V, $corner [fmt $temp] C, kx [fmt $kx]\n"
    append deck [models $corner $temp]
    append deck $dut
    append deck [predict_holds $nets $sz]
    append deck [headroom_stimulus $vref]
    append deck ".control\nset num_threads=1\n" [op_control]
    append deck [predict_op $nets $sz $probes]
    append deck [headroom_gains $nets $sz $vref]
    append deck [predict_gm $nets $sz $vref]
    append deck [done]
    return $deck
}
