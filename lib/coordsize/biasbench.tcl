# biasbench.tcl -- the bias cell's start-up decks (design review R1 and R4;
# specification rows bias_startup and bias_no_zero).
#
# Two decks per corner, named after the specification's figures:
#   dcsweep  VDD 0 -> 1.8 V in sweep_rise_us, held sweep_hold_us, back to
#            0 V in sweep_fall_us, as a transient so that the state carries
#            from point to point (a .dc finds the operating point at every
#            point, start-up or not: R1)
#   startup  VDD 0 -> 1.8 V in startup_ramp_us from t = 0, run to
#            startup_window_us
# Each deck first runs its reference: an op with VDD at its dc value
# (1.8 V) from the .nodeset of bias_nodeset_vbn_v and bias_nodeset_vbp_v,
# never a late value of its own transient (R4). The transient's own
# operating point is at VDD = 0 V (the PWL's value at t = 0).
#
# The bias current is the current in the R_b branch: V(VRB) copied by a
# VCVS onto a replica of R_b (the sizing's rb: same model, length and m,
# its body at 0 V like R_b's on VSS), through the ammeter vib; i(vib) is
# then R_b's current at every instant, at the corner's and temperature's
# resistance, whatever netlist the bias comes from (no inner net is
# probed). A netlist whose R_b differs from the sizing's scales ib_*_ua
# but not the ratios or t90 (for a linear R_b).
#
# Printed (as bench.tcl's blocks: a missing vector or a failed measure
# prints no further value and quits with exit code 1):
#   ib_op_ua, vbn_op_v, vbp_op_v, vrb_op_v   the reference op (both decks)
#   ib_up_ua      at t = sweep_rise_us, VDD first at 1.8 V
#   ib_turn_ua    at t = sweep_rise_us + sweep_hold_us, the last instant at
#                 1.8 V before the way back
#   bias_ratio_up, bias_ratio_turn   each / ib_op_ua
#   bias_ratio    the least of the two (dcsweep.bias_ratio)
#   t90_us        from the ramp's start (t = 0) to the last rise of the
#                 current through startup_fraction * ib_op, when it is
#                 still at or above that at the window's end; else the
#                 window, startup_window_us (startup.t90_us)
#   ib_end_ua     the current at the window's end

namespace eval cs::bench {
    namespace export bias_modes bias_ports bias_conns bias_dut bias_supply bias_op bias_tran \
        meas_bias_sweep meas_bias_startup bias_figures bias_deck bias_op_deck
    # the bias bench's conditions are in conditions.tcl
}

# cs::bench::bias_modes -- the bias decks, in the order the check runs them.
proc cs::bench::bias_modes {} {
    return {dcsweep startup}
}

# cs::bench::bias_ports NETLIST -- the port list of the netlist's
# .subckt bias (continuation lines joined, names as written); stops if the
# file has none or two.
proc cs::bench::bias_ports {netlist} {
    set text [cs::read_text $netlist netlist]
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+bias\s+(.*)$} $line -> rest]} {
            # parameters (name=value) end the port list
            set ports {}
            foreach w [regexp -all -inline {\S+} $rest] {
                if {[string first = $w] >= 0} break
                lappend ports $w
            }
            lappend found $ports
        }
    }
    if {[llength $found] != 1} {
        cs::fail "netlist '$netlist' has [llength $found] .subckt bias, not one"
    }
    return [lindex $found 0]
}

# cs::bench::bias_nets NETLIST -- the nets of the netlist's .subckt bias:
# every word of its element lines after the instance name, parameters
# (name=value) left out, lower case; so model names come too, which is
# enough to ask whether a net is there.
proc cs::bench::bias_nets {netlist} {
    set text [cs::read_text $netlist netlist]
    regsub -all {\n\+} $text { } text
    set nets {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+bias\s} $line]} {set in 1; continue}
        if {!$in} continue
        if {[regexp -nocase {^\s*\.ends} $line]} break
        if {[regexp {^\s*[*.]} $line]} continue
        foreach w [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string first = $w] < 0} {lappend nets [string tolower $w]}
        }
    }
    return [lsort -unique $nets]
}

# cs::bench::bias_conns NETLIST NETS -- the nets of an instance of the
# netlist's .subckt bias in the order of its ports: NETS is a dict port ->
# net with the ports VDD VSS VBP VBN VRB (upper case; the file's names are
# matched in any case and order). Stops on a port NETS lacks, or a port of
# NETS that the subckt lacks.
proc cs::bench::bias_conns {netlist nets} {
    set ports [bias_ports $netlist]
    set conns {}
    foreach p $ports {
        set k [string toupper $p]
        if {![dict exists $nets $k]} {
            cs::fail "netlist '$netlist': .subckt bias has port '$p', not one of [dict keys $nets]"
        }
        lappend conns [dict get $nets $k]
    }
    set have [lsort [lmap p $ports {string toupper $p}]]
    if {$have ne [lsort [dict keys $nets]]} {
        cs::fail "netlist '$netlist': .subckt bias has ports '$ports', not [dict keys $nets]"
    }
    return $conns
}

# cs::bench::bias_dut NETLIST SIZING -- the bias from NETLIST (a file with
# .subckt bias; its ports, in its own order, on the bench's nets vdd, 0,
# vbp, vbn, vrb), the replica of R_b with its ammeter vib, with a
# start-up in SIZING the replica of its MSU (bias_startup_replica), and
# the reference op's .nodeset.
proc cs::bench::bias_dut {netlist sz} {
    variable bias_nodeset_vbn_v
    variable bias_nodeset_vbp_v
    set conns [bias_conns $netlist {VDD vdd VSS 0 VBP vbp VBN vbn VRB vrb}]
    set rb [dict get $sz core rb]
    set kd [cs::kit::device [dict get $rb dev]]
    if {[dict get $kd class] ne "res"} {cs::fail "rb '[dict get $rb dev]' is not a resistor"}
    set out "* device under test\n"
    append out ".include \"[file normalize $netlist]\"\n"
    append out "xdut $conns bias\n"
    append out "* R_b's current: V(VRB) on a replica of rb, through the ammeter vib\n"
    append out "erbc rbc 0 vrb 0 1\n"
    append out "vib rbc rbi 0\n"
    append out "xrbc rbi 0 0 [dict get $kd model] [cs::sizing::spice_params $rb]\n"
    if {[dict exists $sz startup msu] && "sug" ni [bias_nets $netlist]} {
        cs::fail "netlist '$netlist': .subckt bias has no net sug (the start-up's gate), though the sizing has a start-up"
    }
    append out [bias_startup_replica $sz]
    append out "* the reference op's starting guess\n"
    append out ".nodeset v(vbn)=[fmt $bias_nodeset_vbn_v] v(vbp)=[fmt $bias_nodeset_vbp_v]\n"
    return $out
}

# cs::bench::bias_startup_replica SIZING -- with a start-up in SIZING,
# MSU's current: the cell's V(sug) (the net xdut.sug, the start-up's
# gate in the topology) and V(VBN) copied by VCVSs onto a replica of the
# sizing's msu, its drain on vdd through the ammeter visu and its body at
# 0 V as MSU's on VSS; i(visu) is then MSU's current. Empty without one.
# (bias_dut stops on a netlist without the net sug.)
proc cs::bench::bias_startup_replica {sz} {
    if {![dict exists $sz startup msu]} {return ""}
    set msu [dict get $sz startup msu]
    set kd [cs::kit::device [dict get $msu dev]]
    if {[dict get $kd type] ne "nmos"} {cs::fail "msu '[dict get $msu dev]' is not an NMOS"}
    set out "* MSU's current: V(sug) and V(VBN) on a replica of msu, through the ammeter visu\n"
    append out "esug sug_r 0 xdut.sug 0 1\n"
    append out "esus sus_r 0 vbn 0 1\n"
    append out "visu vdd sud_r 0\n"
    append out "xsuc sud_r sug_r sus_r 0 [dict get $kd model] [cs::sizing::spice_params $msu]\n"
    return $out
}

# cs::bench::bias_supply MODE -- the supply vdd: its dc value (vdd, for the
# reference op) and the PWL of MODE (for the transient).
proc cs::bench::bias_supply {mode} {
    variable vdd
    variable sweep_rise_us
    variable sweep_hold_us
    variable sweep_fall_us
    variable startup_ramp_us
    switch -- $mode {
        dcsweep {
            set t1 $sweep_rise_us
            set t2 [expr {$t1 + $sweep_hold_us}]
            set t3 [expr {$t2 + $sweep_fall_us}]
            set pwl [format "pwl(0 0 %su %s %su %s %su 0)" [fmt $t1] [fmt $vdd] [fmt $t2] [fmt $vdd] [fmt $t3]]
        }
        startup {
            set pwl [format "pwl(0 0 %su %s)" [fmt $startup_ramp_us] [fmt $vdd]]
        }
        default {cs::fail "unknown bias bench mode '$mode' (modes: [bias_modes])"}
    }
    return "* supply: dc for the reference op, $mode PWL for the transient\nvdd vdd 0 dc [fmt $vdd] $pwl\n"
}

# cs::bench::bias_op ?STARTUP? -- start of the .control code: one thread,
# the reference op (.nodeset, VDD at its dc value), its figures, with
# STARTUP (1: the deck has bias_startup_replica's ammeter) MSU's current
# isu_op_ua and its share of the bias current isu_op_pct, and the
# reference current in the variable cb_ibop (A, 6 digits) for the blocks
# that run after the transient; quits 1 if the current is not positive.
proc cs::bench::bias_op {{startup 0}} {
    set su ""
    if {$startup} {
        set su [string cat "* isu_op_ua, isu_op_pct\n" [need i(visu)] {let isu_op_ua = i(visu) * 1e6
let isu_op_pct = 100 * i(visu) / i(vib)
print isu_op_ua
print isu_op_pct
}]
    }
    return [string cat ".control\nset num_threads=1\nop\n* ib_op_ua, vbn_op_v, vbp_op_v, vrb_op_v\n" \
                [need i(vib) v(vbn) v(vbp) v(vrb)] {let cb_ibop = i(vib)
let ib_op_ua = cb_ibop * 1e6
let vbn_op_v = v(vbn)
let vbp_op_v = v(vbp)
let vrb_op_v = v(vrb)
print ib_op_ua
print vbn_op_v
print vbp_op_v
print vrb_op_v
if cb_ibop le 0
  echo "error: the reference op current is not positive"
  quit 1
end
} $su {set cb_ibop = "$&cb_ibop"
}]
}

# cs::bench::bias_tran MODE -- the transient of MODE and a check that it
# reached its end.
proc cs::bench::bias_tran {mode} {
    variable sweep_rise_us
    variable sweep_hold_us
    variable sweep_fall_us
    variable sweep_step_us
    variable startup_window_us
    variable startup_step_us
    switch -- $mode {
        dcsweep {
            set stop [expr {$sweep_rise_us + $sweep_hold_us + $sweep_fall_us}]
            set step $sweep_step_us
        }
        startup {
            set stop $startup_window_us
            set step $startup_step_us
        }
        default {cs::fail "unknown bias bench mode '$mode' (modes: [bias_modes])"}
    }
    return "tran [fmt $step]u [fmt $stop]u\n[tran_reached [fmt [expr {$stop * 1e-6}]] "[fmt $stop] us"]"
}

# cs::bench::meas_bias_sweep ?AMMETER? -- ib_up_ua, ib_turn_ua,
# bias_ratio_up, bias_ratio_turn and bias_ratio, from i(AMMETER) and the
# reference cb_ibop of bias_op.
proc cs::bench::meas_bias_sweep {{ammeter vib}} {
    variable sweep_rise_us
    variable sweep_hold_us
    set tup [fmt [expr {$sweep_rise_us * 1e-6}]]
    set tturn [fmt [expr {($sweep_rise_us + $sweep_hold_us) * 1e-6}]]
    set code "* ib_up_ua, ib_turn_ua, bias_ratio_up, bias_ratio_turn, bias_ratio\n"
    append code [need i($ammeter)]
    append code [string map [list @A@ $ammeter @UP@ $tup @TURN@ $tturn] {let cb_ib = i(@A@)
meas tran cb_iup find cb_ib at=@UP@
meas tran cb_iturn find cb_ib at=@TURN@
if length(cb_iup) > 0
else
  echo "error: no current at VDD's first arrival at 1.8 V"
  quit 1
end
if length(cb_iturn) > 0
else
  echo "error: no current at the turn"
  quit 1
end
let ib_up_ua = cb_iup * 1e6
let ib_turn_ua = cb_iturn * 1e6
let bias_ratio_up = cb_iup / $cb_ibop
let bias_ratio_turn = cb_iturn / $cb_ibop
let bias_ratio = bias_ratio_up
if bias_ratio_turn lt bias_ratio_up
  let bias_ratio = bias_ratio_turn
end
print ib_up_ua
print ib_turn_ua
print bias_ratio_up
print bias_ratio_turn
print bias_ratio
}]
    return $code
}

# cs::bench::meas_bias_startup ?AMMETER? -- t90_us and ib_end_ua, from
# i(AMMETER) and the reference cb_ibop of bias_op.
proc cs::bench::meas_bias_startup {{ammeter vib}} {
    variable startup_fraction
    variable startup_window_us
    set code "* t90_us, ib_end_ua\n"
    append code [need i($ammeter)]
    append code [string map [list @A@ $ammeter @F@ [fmt $startup_fraction] @W@ [fmt $startup_window_us]] {let cb_ib = i(@A@)
let cb_i90 = @F@ * $cb_ibop
let cb_iend = cb_ib[length(cb_ib)-1]
let ib_end_ua = cb_iend * 1e6
meas tran cb_t90 when cb_ib=$&cb_i90 rise=last
let t90_us = @W@
if length(cb_t90) > 0
  if cb_iend ge cb_i90
    let t90_us = cb_t90 * 1e6
  end
end
print t90_us
print ib_end_ua
}]
    return $code
}

# cs::bench::bias_op_deck NETLIST SIZING CORNER TEMP RES ?M1? -- the
# reference op alone at a corner (resistors at RES: nom, low or high),
# VDD at its dc value: ib_op_ua, vbn_op_v, vbp_op_v, vrb_op_v, idd_ua (the
# cell's supply current: both branches and the start-up's), and with M1
# (the instance path of M1's kit subcircuit, such as xdut.xm1: xschem's
# netlist; an extracted one renumbers its devices) gm1_us, M1's gm.
proc cs::bench::bias_op_deck {netlist sz corner temp res {m1 ""}} {
    variable vdd
    set deck "* bias reference op, $corner [fmt $temp] C, resistors $res\n"
    append deck [models $corner $temp $res] [bias_dut $netlist $sz]
    append deck "vdd vdd 0 dc [fmt $vdd]\n" [bias_op [dict exists $sz startup msu]]
    append deck "let idd_ua = -i(vdd) * 1e6\nprint idd_ua\n"
    if {$m1 ne ""} {
        set probe "@m.$m1.[cs::kit::mos_inner [dict get [cs::kit::device [dict get $sz core m1 dev]] model]]\[gm\]"
        append deck "let gm1_us = $probe * 1e6\nprint gm1_us\n"
    }
    append deck [done]
    return $deck
}

# cs::bench::bias_figures MODE ?STARTUP? -- the names a bias deck of MODE
# prints (with STARTUP 1, MSU's current as well).
proc cs::bench::bias_figures {mode {startup 0}} {
    set op {ib_op_ua vbn_op_v vbp_op_v vrb_op_v}
    if {$startup} {lappend op isu_op_ua isu_op_pct}
    switch -- $mode {
        dcsweep {return [concat $op {ib_up_ua ib_turn_ua bias_ratio_up bias_ratio_turn bias_ratio}]}
        startup {return [concat $op {t90_us ib_end_ua}]}
        default {cs::fail "unknown bias bench mode '$mode' (modes: [bias_modes])"}
    }
}

# cs::bench::bias_deck NETLIST SIZING CORNER TEMP MODE -- the whole bias
# deck of MODE.
proc cs::bench::bias_deck {netlist sz corner temp mode} {
    check_number temp $temp
    bias_figures $mode
    set deck "* bias $mode, $corner [fmt $temp] C\n"
    append deck [models $corner $temp]
    append deck [bias_dut $netlist $sz]
    append deck [bias_supply $mode]
    append deck [bias_op [dict exists $sz startup msu]]
    append deck [bias_tran $mode]
    switch -- $mode {
        dcsweep {append deck [meas_bias_sweep]}
        startup {append deck [meas_bias_startup]}
    }
    append deck [done]
    return $deck
}
