# topology.tcl -- the circuits of the cells: comparator and bias; cells, ports, devices and nets.
#
# One description that the xschem writer and the Magic layout generator both
# read, so the schematic and the layout are drawn from the same connections
# and the same sizing dict (its pin map included).
#
# A cell is a dict: name, ports (in order), instances (a list), and where
# it drives ports not named OUT*, outputs (those ports). An instance is a
# dict: name, kind (device or cell), ref (device short name or cell
# name), spec (the sizing entry, devices only), conns (terminal -> net).
# MOS terminals are D G S B; resistor terminals are P M B (P the first end).

namespace eval cs::topology {
    namespace export mos res sub stage comparator bias cells spice spice_all cell_ports
}

# cs::topology::mos NAME SPEC D G S B -- one MOS instance.
proc cs::topology::mos {name spec d g s b} {
    return [dict create name $name kind device ref [dict get $spec dev] spec $spec \
                conns [dict create D $d G $g S $s B $b]]
}

# cs::topology::res NAME SPEC P M B -- one poly resistor instance.
proc cs::topology::res {name spec p m b} {
    return [dict create name $name kind device ref [dict get $spec dev] spec $spec \
                conns [dict create P $p M $m B $b]]
}

# cs::topology::sub NAME CELL CONNS -- one instance of a cell of this package.
proc cs::topology::sub {name cell conns} {
    return [dict create name $name kind cell ref $cell conns $conns]
}

# cs::topology::stage SIZING K -- gain stage K: a resistor-loaded NMOS pair,
# tail mirrored from VBT, switched by MEN (gate RUN) between the pair and
# the tail's drain: RUN low stops the current while the tail's gate stays
# on VBT, so that enabling takes no gate charge from the bias's VBN (design
# review finding L3), and freezing stops it (finding L2). Each load reaches
# VDD through its own PMOS switch (MLSP, MLSN; gate frzl): while frozen
# (RUN low, frzl high) OUTP and OUTN are cut from both the loads and the
# tail and keep their charge. The stage makes its own frzl (MZP1, MZP2,
# MZN2; its rise and fall about equal), so that at the stop the tail goes
# off first and the loads one short gate delay later (the state decays for
# that delay) and at the release the tail comes on first and the loads the
# same delay later (the state grows as long): the two cancel to first
# order.
# A stage whose sizing has preset_n (stages 1 to 3) is also preset while
# EN is low: frzl = NOT RUN (MZP1 always on, its gate on VSS, keeps the
# pull-up two PMOS in series), so its loads' switches are open, and MPSP
# (gate ENB) holds OUTP at VSS through its load, from the load's top tp;
# with preset_p MPSN (a PMOS, gate EN) holds OUTN at VDD through the other
# load, else (stage 1, whose INP is the ramp and may stand above INN while
# EN is low) MPSN (an NMOS, gate ENB) holds OUTN at VSS too, so that no
# current flows through the pair. The presets sit on the loads' tops,
# which the switches tie to VDD while the stage runs, so that their
# junctions and wiring load no output. The next stage's pair then rests
# with its INP gate at VSS: its tail cannot charge through it, and at the
# enable the chain starts from the state that INP under INN gives. A stage
# without preset_n (the last) makes frzl = NOR(ENB, RUN) (MZN1 too): its
# loads hold both outputs at VDD while EN is low. The last stage's loads
# are each shunted by a diode-connected PMOS clamp (MCLP, MCLN, sources on
# the switched load tops, so off while frozen) that bounds its swing at
# any bias current; the output PMOS mirrors MCLN; its frzl is also a port
# (FRZL), for the output's header and, inverted, the sink's switch.
proc cs::topology::stage {sz k} {
    set s [dict get $sz stage$k]
    set ports {VDD VSS INP INN OUTP OUTN VBT RUN ENB}
    set fz [expr {[dict exists $s clamp] ? "FRZL" : "frzl"}]
    set preset [dict exists $s preset_n]
    set inst [list \
        [mos MZP1 [dict get $s frzl_p] zlp [expr {$preset ? "VSS" : "ENB"}] VDD VDD] \
        [mos MZP2 [dict get $s frzl_p] $fz RUN zlp VDD]]
    if {!$preset} {
        lappend inst [mos MZN1 [dict get $s frzl_n] $fz ENB VSS VSS]
    }
    lappend inst \
        [mos MZN2 [dict get $s frzl_n] $fz RUN VSS VSS] \
        [mos MLSP [dict get $s loadsw] tp $fz VDD VDD] \
        [mos MLSN [dict get $s loadsw] tn $fz VDD VDD] \
        [res RLP [dict get $s load] tp OUTP VSS] \
        [res RLN [dict get $s load] tn OUTN VSS] \
        [mos MPA [dict get $s pair] OUTN INP TAIL VSS] \
        [mos MPB [dict get $s pair] OUTP INN TAIL VSS] \
        [mos MEN [dict get $s switch] TAIL RUN TD VSS] \
        [mos MT  [dict get $s tail] TD VBT VSS VSS]
    if {$preset} {
        lappend inst [mos MPSP [dict get $s preset_n] tp ENB VSS VSS]
        if {[dict exists $s preset_p]} {
            lappend ports EN
            lappend inst [mos MPSN [dict get $s preset_p] tn EN VDD VDD]
        } else {
            lappend inst [mos MPSN [dict get $s preset_n] tn ENB VSS VSS]
        }
    }
    if {[dict exists $s clamp]} {
        lappend ports FRZL
        lappend inst [mos MCLP [dict get $s clamp] OUTP OUTP tp VDD] \
                     [mos MCLN [dict get $s clamp] OUTN OUTN tn VDD]
    }
    set cell [dict create name cmp_stage$k ports $ports instances $inst]
    if {"FRZL" in $ports} {dict set cell outputs {FRZL}}
    return $cell
}

# cs::topology::comparator SIZING -- the comparator top cell: four stages
# with their tails' gates on vbnf, VBN through the resistor RF onto the MOS
# capacitor MCD: the tails' channel charge, which moves when the tails
# switch, then goes mostly into MCD, and what reaches VBN, and through
# another comparator's RF its tails, is low-passed twice. EN inverted to
# enb; run = NOR(enb, FRZ) (MRP1, MRP2, MRN1, MRN2, strong: run is a long
# net) drives the stages' tail switches; each stage makes its own frzl
# from run and enb, stage 4's also for the output's second header and the
# sink's switch. The output: a PMOS common-source stage (MCS) on stage 4's
# OUTN into dec, fed through the header MHDR (gate enb: off while EN is
# low) and MHDF (gate frzl), with a sink mirrored from vbnf as the tails are (MSINK, strong enough to take
# MCS's leakage at 125 C) through its switch MSKR, gated by frzlb, stage
# 4's frzl inverted (MFBP, MFBN), so that dec keeps its charge while
# frozen: at a stop the sink goes off an inverter delay after MHDF, so
# that MCS never charges dec against no sink while stage 4 settles behind
# its tail switch, and at a release it comes on that delay after MHDF;
# MRST (gate enb) resets dec while EN is low. Then an inverter to decb and
# OUT = NOR(decb, FRZ): OUT stays low while FRZ is high, whatever dec does.
proc cs::topology::comparator {sz} {
    set pm [dict get $sz pinmap]
    set en [dict get $sz enable]
    set o [dict get $sz output]
    set inst {}
    set prev [list [dict get $pm inp] [dict get $pm inn]]
    foreach k {1 2 3 4} {
        set conns [dict create VDD VDD VSS VSS INP [lindex $prev 0] INN [lindex $prev 1] \
                       OUTP s${k}p OUTN s${k}n VBT vbnf RUN run ENB enb]
        if {[dict exists $sz stage$k preset_p]} {dict set conns EN EN}
        if {[dict exists $sz stage$k clamp]} {dict set conns FRZL frzl}
        lappend inst [sub XS$k cmp_stage$k $conns]
        set prev [list s${k}p s${k}n]
    }
    lappend inst \
        [mos MENP  [dict get $en invp]     enb EN  VDD VDD] \
        [mos MENN  [dict get $en invn]     enb EN  VSS VSS] \
        [res RF    [dict get $en filter]   VBN vbnf VSS] \
        [mos MCD   [dict get $en decap]    VSS vbnf VSS VSS] \
        [mos MRP1  [dict get $en run_p]    rnp FRZ VDD VDD] \
        [mos MRP2  [dict get $en run_p]    run enb rnp VDD] \
        [mos MRN1  [dict get $en run_n]    run enb VSS VSS] \
        [mos MRN2  [dict get $en run_n]    run FRZ VSS VSS] \
        [mos MHDR  [dict get $o header]    vhd enb VDD VDD] \
        [mos MHDF  [dict get $o header_frzl] vcs frzl vhd VDD] \
        [mos MCS   [dict get $o csp]       dec s4n vcs VDD] \
        [mos MSKR  [dict get $o sink_run]  dec frzlb nsk VSS] \
        [mos MFBP  [dict get $o frzlb_p]   frzlb frzl VDD VDD] \
        [mos MFBN  [dict get $o frzlb_n]   frzlb frzl VSS VSS] \
        [mos MSINK [dict get $o sink]      nsk vbnf VSS VSS] \
        [mos MRST  [dict get $o reset]     dec enb VSS VSS] \
        [mos MI1P  [dict get $o inv1p]     decb dec VDD VDD] \
        [mos MI1N  [dict get $o inv1n]     decb dec VSS VSS] \
        [mos MNP1  [dict get $o nor_p]     no FRZ VDD VDD] \
        [mos MNP2  [dict get $o nor_p]     OUT decb no VDD] \
        [mos MNN1  [dict get $o nor_n]     OUT decb VSS VSS] \
        [mos MNN2  [dict get $o nor_n]     OUT FRZ VSS VSS]
    return [dict create name comparator ports [dict get $sz ports] instances $inst]
}

# cs::topology::bias SIZING -- the constant-gm bias (beta multiplier):
# M1 diode-connected on VBN; M2 (K times M1) with its source on VRB, R_b
# from VRB to VSS, so that V_GS1 - V_GS2 = I R_b; the PMOS mirror M4
# (diode on VBP) and M3 feed both branches with the same I. The start-up
# (when the dict has one): MSP, a weak PMOS always on, pulls sug up; MSN
# (gate on VBN) pulls it down once the bias runs; while sug is high, MSU
# drives current from VDD into VBN, so the zero-current state cannot hold.
proc cs::topology::bias {sz} {
    set c [dict get $sz core]
    set inst [list \
        [mos M1 [dict get $c m1] VBN VBN VSS VSS] \
        [mos M2 [dict get $c m2] VBP VBN VRB VSS] \
        [res RB [dict get $c rb] VRB VSS VSS] \
        [mos M3 [dict get $c m3] VBN VBP VDD VDD] \
        [mos M4 [dict get $c m4] VBP VBP VDD VDD]]
    if {[dict exists $sz startup]} {
        set s [dict get $sz startup]
        lappend inst \
            [mos MSU [dict get $s msu] VDD sug VBN VSS] \
            [mos MSP [dict get $s msp] sug VSS VDD VDD] \
            [mos MSN [dict get $s msn] sug VBN VSS VSS]
    }
    return [dict create name bias ports [dict get $sz ports] outputs {VBP VBN VRB} instances $inst]
}

# cs::topology::cells SIZING -- every cell of the sizing's cell, leaves
# first: the comparator's four stages and the comparator, or the bias.
proc cs::topology::cells {sz} {
    switch -- [dict get $sz cell] {
        comparator {
            set cells {}
            foreach k {1 2 3 4} {lappend cells [stage $sz $k]}
            lappend cells [comparator $sz]
            return $cells
        }
        bias {return [list [bias $sz]]}
    }
    cs::fail "no topology for cell '[dict get $sz cell]'"
}

# cs::topology::spice CELL -- the cell as a SPICE subcircuit (for sizing runs
# and tests; the signed-off netlist is xschem's).
proc cs::topology::spice {cell} {
    set out ".subckt [dict get $cell name] [dict get $cell ports]\n"
    foreach i [dict get $cell instances] {
        set c [dict get $i conns]
        if {[dict get $i kind] eq "cell"} {
            set nets {}
            foreach p [cell_ports [dict get $i ref]] {lappend nets [dict get $c $p]}
            append out "X[dict get $i name] $nets [dict get $i ref]\n"
            continue
        }
        set kd [cs::kit::device [dict get $i ref]]
        if {[dict get $kd class] eq "res"} {
            set nets [list [dict get $c P] [dict get $c M] [dict get $c B]]
        } else {
            set nets [list [dict get $c D] [dict get $c G] [dict get $c S] [dict get $c B]]
        }
        append out "X[dict get $i name] $nets [dict get $kd model] [cs::sizing::spice_params [dict get $i spec]]\n"
    }
    append out ".ends [dict get $cell name]\n"
    return $out
}

# cs::topology::cell_ports NAME -- port order of a cell of this package
# (set by cs::topology::spice_all for the cells it has written).
proc cs::topology::cell_ports {name} {
    variable ports
    if {![info exists ports($name)]} {cs::fail "cell '$name' has no port list yet"}
    return $ports($name)
}

# cs::topology::spice_all SIZING -- every cell as SPICE, leaves first.
proc cs::topology::spice_all {sz} {
    variable ports
    set out {}
    foreach cell [cells $sz] {
        set ports([dict get $cell name]) [dict get $cell ports]
        append out [spice $cell]
    }
    return $out
}
