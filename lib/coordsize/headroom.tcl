# headroom.tcl -- the comparator's headroom and gain deck (design review R7,
# architecture risk 8).
#
# One deck per netlist, corner, temperature, bias factor kx and vref: the
# comparator of cs::bench::comparator_dut at balance (INP = INN = vref, EN
# high, FRZ low). The operating point gives, for each gain stage, the pair's
# and the tail's saturation margins V_DS - V_DSsat, the first stage's R7
# margin vref - 50 mV - (V_GS(pair) + V_DSsat(tail)) and the supply current;
# a dc sweep of INP over vref +- headroom_step_v gives each stage's
# differential gain. The device probes (@m...[vdsat]) follow the topology's
# instance names, so the deck runs on the schematic netlist only (xschem's
# or cs::topology::spice_all's), not on an extracted one.
#
# Printed: sat_margin_K_DEV (V) for each pair and tail device DEV of stage
# K, gm_K_DEV and gds_K_DEV (S) of each pair device, r7_vgs_pair,
# r7_vdsat_tail, r7_margin (V), idd_bal_ua (uA, positive), gain_db_K (dB).
# As in bench.tcl, a missing vector, a failed analysis or a node of a stage
# far outside the supply prints no further value and quits with exit code 1.

namespace eval cs::bench {
    namespace export headroom_stages headroom_devices headroom_figures headroom_deck op_in_supply
    # its conditions (headroom_step_v, headroom_r7_guard_v,
    # headroom_gain_target_db, vdd, op_margin_v) are in conditions.tcl
}

# cs::bench::headroom_stages SIZING -- the gain stages, in order: a list of
# dicts k (the stage number), inst (its instance name in the comparator
# cell), cell (the stage cell) and conns (stage port -> comparator net).
proc cs::bench::headroom_stages {sz} {
    set cells [dict create]
    foreach c [cs::topology::cells $sz] {dict set cells [dict get $c name] $c}
    set stages {}
    foreach i [dict get [cs::topology::comparator $sz] instances] {
        if {[dict get $i kind] ne "cell"} continue
        if {![regexp {^cmp_stage(\d+)$} [dict get $i ref] -> k]} continue
        lappend stages [dict create k $k inst [dict get $i name] \
                            cell [dict get $cells [dict get $i ref]] conns [dict get $i conns]]
    }
    # k is each dict's first key, so its value is element 1
    set stages [lsort -integer -index 1 $stages]
    if {[lsort -integer [lmap s $stages {dict get $s k}]] ne {1 2 3 4}} {
        cs::fail "the comparator topology has stages '[lmap s $stages {dict get $s k}]', not 1 2 3 4"
    }
    return $stages
}

# cs::bench::headroom_devices STAGE -- the stage's pair and tail: a list of
# dicts role (pair or tail), name (instance name), model (kit SPICE
# model) and conns (terminal -> stage net). The pair is the two MOS gated
# by the stage's INP and INN, the tail the MOS whose drain is the pair's
# common source, or, where that is the tail switch (gate RUN: EN and not
# FRZ; in triode while on, not judged), the MOS whose drain is the
# switch's source.
proc cs::bench::headroom_devices {stage} {
    set pair {}
    set tail {}
    set insts [dict get $stage cell instances]
    foreach i $insts {
        if {[dict get $i kind] ne "device"} continue
        if {[dict get [cs::kit::device [dict get $i ref]] class] ne "mos"} continue
        if {[dict get $i conns G] in {INP INN}} {lappend pair $i}
    }
    set cell [dict get $stage cell name]
    if {[llength $pair] != 2} {cs::fail "$cell: [llength $pair] devices gated by INP and INN, not a pair"}
    set src [lsort -unique [lmap i $pair {dict get $i conns S}]]
    if {[llength $src] != 1} {cs::fail "$cell: the pair has sources '$src', not one common source"}
    # the tail drains the pair's source, through the tail switch (a MOS
    # gated by RUN) where the stage has one
    foreach hop {1 2} {
        set tail {}
        foreach i $insts {
            if {[dict get $i kind] eq "device" && [dict get $i name] ni [lmap p $pair {dict get $p name}]
                && [dict get [cs::kit::device [dict get $i ref]] class] eq "mos"
                && [dict get $i conns D] eq $src} {lappend tail $i}
        }
        if {[llength $tail] != 1} {cs::fail "$cell: [llength $tail] devices drain the pair's source '$src', not one tail"}
        if {$hop == 2 || [dict get [lindex $tail 0] conns G] ne "RUN"} break
        set src [dict get [lindex $tail 0] conns S]
    }
    if {[dict get [lindex $tail 0] conns G] eq "RUN"} {cs::fail "$cell: two tail switches in series under the pair"}
    set out {}
    foreach {role list} [list pair $pair tail $tail] {
        foreach i $list {
            lappend out [dict create role $role name [dict get $i name] conns [dict get $i conns] \
                             model [dict get [cs::kit::device [dict get $i ref]] model]]
        }
    }
    return $out
}

# cs::bench::headroom_dut_nets DUT SIZING -- from the text of
# cs::bench::comparator_dut: a dict of the DUT's instance name (key "")
# and, for each comparator port, the bench net on it.
proc cs::bench::headroom_dut_nets {dut sz} {
    set line [lsearch -inline -regexp [split $dut \n] {^x\S*\s.*\scomparator\s*$}]
    if {$line eq ""} {cs::fail "the bench has no instance of the comparator"}
    set nets [lrange $line 1 end-1]
    set ports [dict get $sz ports]
    if {[llength $nets] != [llength $ports]} {
        cs::fail "the bench's comparator instance has [llength $nets] nets for the ports '$ports'"
    }
    set d [dict create "" [string tolower [lindex $line 0]]]
    foreach p $ports n $nets {dict set d $p $n}
    return $d
}

# cs::bench::headroom_node NETS NET -- the ngspice node of a comparator net:
# the bench net on a port, else the DUT's internal node.
proc cs::bench::headroom_node {nets net} {
    if {[dict exists $nets $net]} {return [dict get $nets $net]}
    return [string tolower "[dict get $nets {}].$net"]
}

# cs::bench::headroom_stage_node NETS STAGE NET -- the ngspice node of a
# net of the stage cell: the comparator net on a stage port, else the
# stage instance's internal node.
proc cs::bench::headroom_stage_node {nets stage net} {
    if {[dict exists $stage conns $net]} {
        return [headroom_node $nets [dict get $stage conns $net]]
    }
    return [string tolower "[dict get $nets {}].x[dict get $stage inst].$net"]
}

# cs::bench::headroom_probe NETS STAGE DEV PARAM -- the ngspice vector of a
# device parameter: @m.<dut>.x<stage inst>.x<dev>.<inner>[PARAM], with the
# inner MOS name from cs::kit::mos_inner.
proc cs::bench::headroom_probe {nets stage dev param} {
    return [string tolower "@m.[dict get $nets {}].x[dict get $stage inst].x[dict get $dev name].[cs::kit::mos_inner [dict get $dev model]]\[$param\]"]
}

# cs::bench::headroom_label STAGE DEV -- K_DEV, the name part of a figure.
proc cs::bench::headroom_label {stage dev} {
    return [string tolower "[dict get $stage k]_[dict get $dev name]"]
}

# cs::bench::headroom_figures SIZING -- the names a headroom deck prints.
proc cs::bench::headroom_figures {sz} {
    set names {}
    foreach s [headroom_stages $sz] {
        foreach dev [headroom_devices $s] {
            set l [headroom_label $s $dev]
            lappend names sat_margin_$l
            if {[dict get $dev role] eq "pair"} {lappend names gm_$l gds_$l}
        }
    }
    lappend names r7_vgs_pair r7_vdsat_tail r7_margin idd_bal_ua
    foreach s [headroom_stages $sz] {lappend names gain_db_[dict get $s k]}
    return $names
}

# cs::bench::headroom_stimulus VREF -- INN and INP at vref, EN high, FRZ low.
proc cs::bench::headroom_stimulus {vref} {
    variable vdd
    variable headroom_step_v
    check_number vref $vref
    if {$vref - $headroom_step_v <= 0 || $vref + $headroom_step_v >= $vdd} {
        cs::fail "vref $vref puts the sweep outside 0 .. $vdd V"
    }
    set out "* balance: INP = INN = [fmt $vref] V, EN high, FRZ low\n"
    append out "vinn inn 0 [fmt $vref]\n"
    append out "vinp inp 0 [fmt $vref]\n"
    append out "ven en 0 [fmt $vdd]\n"
    append out "vfrz frz 0 0\n"
    return $out
}

# cs::bench::op_in_supply NODES -- .control code after an op: quit 1 unless
# v(NODE) of every node and i(vdd) exist, and each v(NODE) lies within
# op_margin_v of 0 .. vdd (else "nonphysical operating point").
proc cs::bench::op_in_supply {nodes} {
    variable vdd
    variable op_margin_v
    set code [need {*}[lmap n $nodes {string cat v( $n )}] i(vdd)]
    set lo [fmt [expr {-$op_margin_v}]]
    set hi [fmt [expr {$vdd + $op_margin_v}]]
    foreach n $nodes {
        append code [string map [list @N@ $n @LO@ $lo @HI@ $hi] {let cb_v = v(@N@)
if cb_v lt @LO@
  echo "error: nonphysical operating point: v(@N@) = $&cb_v"
  quit 1
end
if cb_v gt @HI@
  echo "error: nonphysical operating point: v(@N@) = $&cb_v"
  quit 1
end
}]
    }
    return $code
}

# cs::bench::headroom_op NETS SIZING VREF -- .control code: the operating
# point, a check that each stage's outputs and tail node lie within
# op_margin_v of 0 .. vdd, and the printed margins, gm, gds, R7 terms and
# idd_bal_ua.
proc cs::bench::headroom_op {nets sz vref} {
    variable vdd
    variable op_margin_v
    variable headroom_r7_guard_v
    check_number vref $vref
    set stages [headroom_stages $sz]
    set code "* operating point at balance\nop\n"
    set nodes {}
    foreach s $stages {
        # the pair's drains and common source: the stage's outputs and tail node
        foreach dev [headroom_devices $s] {
            if {[dict get $dev role] ne "pair"} continue
            foreach t {D S} {lappend nodes [headroom_stage_node $nets $s [dict get $dev conns $t]]}
        }
    }
    set nodes [lsort -unique $nodes]
    append code [op_in_supply $nodes]
    # every probe read into a cb_ vector, each checked before any is printed
    set print ""
    foreach s $stages {
        set devs [headroom_devices $s]
        foreach dev $devs {
            set l [headroom_label $s $dev]
            set params {vds vdsat}
            if {[dict get $dev role] eq "pair"} {lappend params vgs gm gds}
            foreach p $params {
                append code "let cb_${p}_$l = [headroom_probe $nets $s $dev $p]\n"
                append code [need cb_${p}_$l]
            }
            append print "let sat_margin_$l = cb_vds_$l - cb_vdsat_$l\nprint sat_margin_$l\n"
            if {[dict get $dev role] eq "pair"} {
                append print "let gm_$l = cb_gm_$l\nprint gm_$l\nlet gds_$l = cb_gds_$l\nprint gds_$l\n"
            }
        }
        if {[dict get $s k] == 1} {
            # R7 terms: the first pair device's V_GS and the tail's V_DSsat
            foreach dev [lreverse $devs] {set first([dict get $dev role]) [headroom_label $s $dev]}
            set r7 [list @P@ $first(pair) @T@ $first(tail) @V@ [fmt $vref] @G@ [fmt $headroom_r7_guard_v]]
        }
    }
    append code $print
    append code [string map $r7 {let r7_vgs_pair = cb_vgs_@P@
let r7_vdsat_tail = cb_vdsat_@T@
let r7_margin = @V@ - @G@ - (r7_vgs_pair + r7_vdsat_tail)
print r7_vgs_pair
print r7_vdsat_tail
print r7_margin
let idd_bal_ua = -1e6 * i(vdd)
print idd_bal_ua
}]
    return $code
}

# cs::bench::headroom_gains NETS SIZING VREF -- .control code: a dc sweep of
# INP over vref - step, vref, vref + step; stage K's gain is the change of
# v(OUTP) - v(OUTN) over the change of v(INP) - v(INN) of the same stage
# (stage K-1's output; stage 1's are the comparator's inputs). A gain that
# is not positive is no value.
proc cs::bench::headroom_gains {nets sz vref} {
    variable headroom_step_v
    check_number vref $vref
    set h $headroom_step_v
    set code "* stage gains from a dc sweep of INP around vref\n"
    append code "dc vinp [fmt [expr {$vref - $h}]] [fmt [expr {$vref + $h}]] [fmt $h]\n"
    set stages [headroom_stages $sz]
    set vecs {}
    foreach s $stages {
        foreach p {INP INN OUTP OUTN} {lappend vecs "v([headroom_node $nets [dict get $s conns $p]])"}
    }
    set vecs [lsort -unique $vecs]
    append code [need {*}$vecs]
    append code [string map [list @V@ [lindex $vecs 0]] {if length(@V@) eq 3
else
  echo "error: the dc sweep did not reach its three points"
  quit 1
end
}]
    foreach s $stages {
        set c [dict get $s conns]
        set n [dict create]
        foreach p {INP INN OUTP OUTN} {dict set n $p [headroom_node $nets [dict get $c $p]]}
        append code [string map [list @K@ [dict get $s k] @IP@ [dict get $n INP] @IN@ [dict get $n INN] \
                                     @OP@ [dict get $n OUTP] @ON@ [dict get $n OUTN]] {let cb_din = v(@IP@) - v(@IN@)
let cb_dout = v(@OP@) - v(@ON@)
let cb_den = cb_din[2] - cb_din[0]
if abs(cb_den) gt 0
else
  echo "error: stage @K@'s input does not move in the sweep"
  quit 1
end
let cb_g@K@ = (cb_dout[2] - cb_dout[0]) / cb_den
if cb_g@K@ gt 0
else
  echo "error: stage @K@'s gain is not positive: $&cb_g@K@"
  quit 1
end
}]
    }
    foreach s $stages {
        set k [dict get $s k]
        append code "let gain_db_$k = 20 * log10(cb_g$k)\nprint gain_db_$k\n"
    }
    return $code
}

# cs::bench::headroom_deck NETLIST SIZING CORNER TEMP KX VREF -- the whole
# headroom and gain deck at one point.
proc cs::bench::headroom_deck {netlist sz corner temp kx vref} {
    check_number temp $temp
    check_number kx $kx
    check_number vref $vref
    set dut [comparator_dut $netlist $sz $kx]
    set nets [headroom_dut_nets $dut $sz]
    set deck "* comparator headroom and gain, vref [fmt $vref] V, $corner [fmt $temp] C, kx [fmt $kx]\n"
    append deck [models $corner $temp]
    append deck $dut
    append deck [headroom_stimulus $vref]
    append deck ".control\nset num_threads=1\n" [op_control]
    append deck [headroom_op $nets $sz $vref]
    append deck [headroom_gains $nets $sz $vref]
    append deck [done]
    return $deck
}
