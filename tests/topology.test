# topology.test -- the comparator's cells and the bias as SPICE
# (cs::topology::spice): each device's line, and the source and drain
# junctions it carries (cs::sizing::spice_params, cs::kit::mos_junctions)
# against a hand calculation from the columns that the kit's Magic
# generator draws.

source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize

set sizing [cs::sizing::read [file join $::testutil::here cases comparator.size]]
# the port lists of the sub-cells, which the top cell's lines need
cs::topology::spice_all $sizing

# device_line CELL NAME -- the line of instance NAME in cs::topology::spice of CELL.
proc device_line {cell name} {
    foreach line [split [cs::topology::spice $cell] \n] {
        if {[lindex $line 0] eq "X$name"} {return $line}
    }
    return "no line X$name"
}

# junctions LINE -- the values of ad as pd ps on LINE, in that order.
proc junctions {line} {
    set out {}
    foreach k {ad as pd ps} {
        if {[regexp "(?:^|\\s)$k=(\\S+)" $line -> v]} {lappend out $v} else {lappend out "no $k"}
    }
    return $out
}

# near GOT WANT -- "ok" if each value of GOT is within 0.1 % of WANT's, else both.
proc near {got want} {
    foreach g $got w $want {
        if {![string is double -strict $g] || abs($g - $w) > 1e-3 * $w} {return [list $got not $want]}
    }
    return ok
}

test topology-1 {stage 1 as SPICE: the subcircuit line, each device's nets, model and parameters in order} -body {
    cs::topology::spice [cs::topology::stage $sizing 1]
} -result {.subckt cmp_stage1 VDD VSS INP INN OUTP OUTN VBT RUN ENB
XMZP1 zlp VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1
XMZP2 frzl RUN zlp VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1
XMZN2 frzl RUN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMLSP tp frzl VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XMLSN tn frzl VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1
XRLP tp OUTP VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.80 m=1
XRLN tn OUTN VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.80 m=1
XMPA OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9 m=1
XMPB OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9 m=1
XMEN TAIL RUN TD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMT TD VBT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XMPSP tp ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMPSN tn ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends cmp_stage1
}

test topology-preset-1 {the presets: stage 2 holds tp at VSS (gate ENB) and tn at VDD (a PMOS, gate EN, a port), its frzl NOT RUN; stage 4 has none and its frzl is NOR(ENB, RUN); the top cell ties stage 2's and 3's EN to EN} -body {
    set s2 [cs::topology::stage $sizing 2]
    set s4 [cs::topology::stage $sizing 4]
    set top [cs::topology::comparator $sizing]
    set ens {}
    foreach i [dict get $top instances] {
        if {[dict get $i kind] eq "cell" && [dict exists $i conns EN]} {lappend ens [dict get $i name] [dict get $i conns EN]}
    }
    list [dict get $s2 ports] \
        [testutil::lines_like [cs::topology::spice $s2] {^XM(PS|ZP1|ZN1)}] \
        [testutil::lines_like [cs::topology::spice $s4] {^XM(PS|ZP1|ZN1)}] $ens
} -result {{VDD VSS INP INN OUTP OUTN VBT RUN ENB EN} {{XMZP1 zlp VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 m=1} {XMPSP tp ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1} {XMPSN tn EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1}} {{XMZP1 zlp ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 m=1} {XMZN1 FRZL ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1}} {XS2 EN XS3 EN}}

test topology-2 {every MOS line of every cell: D G S B, the model, then L W nf ad as pd ps m; no mult=} -body {
    set n 0
    set bad {}
    foreach line [split [cs::topology::spice_all $sizing] \n] {
        if {![regexp {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__[np]fet_\S+ (.*)$} $line -> params]} continue
        incr n
        if {![regexp {^L=[0-9.]+ W=[0-9.]+ nf=[0-9]+ ad=[0-9.]+ as=[0-9.]+ pd=[0-9.]+ ps=[0-9.]+ m=[0-9]+$} $params]} {
            lappend bad $line
        }
    }
    list $n $bad
} -result {66 {}}

# Hand calculation. The generator draws nf + 1 contact columns of width
# W/nf; draw.tcl's mos_pins puts the sources on the even columns from the
# left (0, 2, ...) and the drains on the odd ones. A column is 0.29 um
# long, except with nf > 1 and L = 0.15 um, where the generator stretches
# the finger pitch: end columns 0.31 um, inner ones 0.33 um (measured on
# the generator's cells, 2026-12-19). Area = W/nf * column; perimeter =
# 2 (column + W/nf) per column, gate edges included (as Magic's extraction
# gives them).
#
# stage 1 pair, nfet_01v8_lvt W 8 L 0.15 nf 4: W/nf = 2, columns
# S 0.31 | D 0.33 | S 0.33 | D 0.33 | S 0.31
#   ad = 2 * (0.33 + 0.33)               = 1.32 um^2
#   as = 2 * (0.31 + 0.33 + 0.31)        = 1.90 um^2
#   pd = 2 * (0.33 + 2) * 2              = 9.32 um
#   ps = 2 * (0.31 + 2) * 2 + 2 * (0.33 + 2) = 9.24 + 4.66 = 13.90 um
# (the kit symbol's 0.29 would give ad 1.16, as 1.74, pd 9.16, ps 13.74;
# ad and as swapped, or one finger's values, are off by 30 % and more)
test topology-3 {stage 1 pair (lvt, W 8, L 0.15, nf 4): ad 1.32, as 1.90, pd 9.32, ps 13.90 (hand calculation)} -body {
    near [junctions [device_line [cs::topology::stage $sizing 1] MPA]] {1.32 1.90 9.32 13.90}
} -result ok

# stage 2 pair, nfet_01v8 W 2 L 0.15 nf 1: columns S 0.29 | D 0.29
#   ad = as = 2 * 0.29 = 0.58 um^2; pd = ps = 2 * (0.29 + 2) = 4.58 um
test topology-4 {stage 2 pair (W 2, L 0.15, nf 1): ad = as = 0.58, pd = ps = 4.58 (hand calculation)} -body {
    near [junctions [device_line [cs::topology::stage $sizing 2] MPA]] {0.58 0.58 4.58 4.58}
} -result ok

# stage 4 pair, nfet_01v8 W 4 L 0.15 nf 2: W/nf = 2, columns S 0.31 | D 0.33 | S 0.31
#   ad = 2 * 0.33 = 0.66; as = 2 * (0.31 + 0.31) = 1.24
#   pd = 2 * (0.33 + 2) = 4.66; ps = 2 * 2 * (0.31 + 2) = 9.24
# stage 4 tail, nfet_01v8 W 8 L 0.5 nf 2: W/nf = 4, columns 0.29 each
#   ad = 4 * 0.29 = 1.16; as = 2 * 1.16 = 2.32; pd = 2 * (0.29 + 4) = 8.58; ps = 17.16
test topology-5 {stage 4 pair (nf 2, L 0.15) and tail (nf 2, L 0.5): hand calculation} -body {
    set s4 [cs::topology::stage $sizing 4]
    list [near [junctions [device_line $s4 MPA]] {0.66 1.24 4.66 9.24}] \
        [near [junctions [device_line $s4 MT]] {1.16 2.32 8.58 17.16}]
} -result {ok ok}

# output inverter NMOS MI2N, nfet_01v8 W 0.5 L 0.15 nf 1:
#   ad = as = 0.5 * 0.29 = 0.145; pd = ps = 2 * (0.29 + 0.5) = 1.58
test topology-6 {an nf 1 device of the top cell (MI1N, W 0.5): ad = as = 0.145, pd = ps = 1.58} -body {
    near [junctions [device_line [cs::topology::comparator $sizing] MI1N]] {0.145 0.145 1.58 1.58}
} -result ok

test topology-7 {the junctions scale with m as SPICE's m does: the same per unit, m=2 on the line} -body {
    set sz $sizing
    dict set sz stage2 pair m 2
    set line [device_line [cs::topology::stage $sz 2] MPA]
    list [junctions $line] [regexp {\sm=2$} $line]
} -result {{0.58 0.58 4.58 4.58} 1}

test topology-8 {a resistor's line carries L and m only} -body {
    device_line [cs::topology::stage $sizing 4] RLP
} -result {XRLP tp OUTP VSS sky130_fd_pr__res_xhigh_po_0p35 L=5.60 m=1}

test topology-9 {the junctions of a resistor are refused in one line} -body {
    list [catch {cs::kit::mos_junctions res_xhigh_po_0p35 1 1 1} m] $m
} -result {1 {coordsize: device 'res_xhigh_po_0p35' is not a MOS}}

# ---- the bias: constant-gm beta multiplier, K = 4, with its start-up ----

set bias_sizing [cs::sizing::read [file join $::testutil::here cases bias.size]]

test topology-bias-1 {a bias dict has one cell, bias, with its ports in order and VBP VBN VRB as its outputs} -body {
    set cells [cs::topology::cells $bias_sizing]
    list [lmap c $cells {dict get $c name}] [dict get [lindex $cells 0] ports] [dict get [lindex $cells 0] outputs]
} -result {bias {VDD VSS VBP VBN VRB} {VBP VBN VRB}}

test topology-bias-2 {the bias as SPICE: M1 diode on VBN, M2 from VBP to VRB, RB from VRB to VSS, the PMOS mirror M3 M4 on VBP, the start-up MSU MSP MSN on sug} -body {
    cs::topology::spice [cs::topology::bias $bias_sizing]
} -result {.subckt bias VDD VSS VBP VBN VRB
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XM2 VBP VBN VRB VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 m=1
XRB VRB VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=1.38 m=1
XM3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
XM4 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=1
XMSU VDD sug VBN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMSP sug VSS VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMSN sug VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends bias
}

# M2, nfet_01v8 W 16 L 1 nf 4: W/nf = 4, L past min_effl, columns 0.29 each
# S | D | S | D | S:
#   ad = 2 * 0.29 * 4 = 2.32; as = 3 * 1.16 = 3.48
#   pd = 2 * 2 * (0.29 + 4) = 17.16; ps = 3 * 8.58 = 25.74
test topology-bias-3 {bias M2 (W 16, L 1, nf 4): ad 2.32, as 3.48, pd 17.16, ps 25.74 (hand calculation)} -body {
    near [junctions [device_line [cs::topology::bias $bias_sizing] M2]] {2.32 3.48 17.16 25.74}
} -result ok

test topology-bias-4 {a bias dict without its start-up gives the five core devices and no net sug} -body {
    set d $bias_sizing
    dict unset d startup
    set cell [cs::topology::bias [cs::sizing::validate $d]]
    list [lmap i [dict get $cell instances] {dict get $i name}] [regexp {\msug\M} [cs::topology::spice $cell]]
} -result {{M1 M2 RB M3 M4} 0}

cleanupTests
