# predict.test -- the gm and gain deck (lib/coordsize/predict.tcl): its
# text; a stand-in comparator of ideal transconductors whose gm and gain
# are known, run through ngspice; a stage that does not respond; and the
# topology netlist at tt 27 C, where the held-output gm of each pair is
# held against its @m gm. The check's judgement and options are in
# comparator_predictions.test.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set pdir [file join $root build tests predict]
namespace import ::testutil::lines_like

proc sizing {} {cs::sizing::read [file join $::cases comparator.size]}
proc topology_netlist {} {
    set nl [file join $::pdir comparator.spice]
    cs::write_atomic $nl [cs::topology::spice_all [sizing]]
    return $nl
}

# standin NAME G ?R? ?RO? -- a netlist of a comparator whose stage K is an
# ideal pair: G(K) (S) from each output to VSS, driven by the stage's
# input difference, 10 uA each side, loads R to VDD and RO to VSS (the
# pair's r_o). One pair device of it has gm 2 G(K). Returns its path.
proc standin {name gs {r 20000} {ro 80000}} {
    set nl ".subckt comparator VDD VSS INP INN VBN EN FRZ OUT\n"
    set in {INP INN}
    foreach k {1 2 3 4} g $gs {
        lassign $in ip inn
        append nl "rlp$k VDD s${k}p $r\nrln$k VDD s${k}n $r\nrop$k s${k}p VSS $ro\nron$k s${k}n VSS $ro\n"
        append nl "iap$k s${k}n VSS 10u\nibp$k s${k}p VSS 10u\n"
        append nl "ga$k s${k}n VSS $ip $inn $g\ngb$k s${k}p VSS $inn $ip $g\n"
        set in [list s${k}p s${k}n]
    }
    append nl "rout OUT VSS 1k\nren EN VSS 1meg\nrfrz FRZ VSS 1meg\n.ends comparator\n"
    set path [file join $::pdir $name.spice]
    cs::write_atomic $path $nl
    return $path
}

# run NAME NETLIST PROBES -- the predict deck of NETLIST at tt 27 C, kx 1,
# vref 0.9 V, run and parsed.
proc run {name nl probes} {
    set sz [sizing]
    set job [dict create dir [file join $::pdir $name] figures [cs::bench::predict_figures $sz $probes] \
                 deck [cs::bench::predict_deck $nl $sz tt 27 1.0 0.9 $probes]]
    cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 300] 0] -measures void
}

# ---- deck text ----

test predict-deck-1 {a hold on each stage output, open; after the op each set to its node; per stage closed, swept, opened} -body {
    set d [cs::bench::predict_deck [topology_netlist] [sizing] tt 27 1.0 0.9]
    list [lines_like $d {^rhold_1}] [lines_like $d {^vhold_4}] [llength [lines_like $d {^rhold_}]] \
        [lines_like $d {^alter vhold_2}] [lines_like $d {^alter rhold_3}] \
        [llength [lines_like $d {^dc vinp 0.8999 0.9001 0.0001$}]] [lines_like $d {^op$}] \
        [lines_like $d {^let cb_hdi = }] [lines_like $d {@m}]
} -result {{{rhold_1p xdut.s1p hold_1p 1e+12} {rhold_1n xdut.s1n hold_1n 1e+12}} {{vhold_4p hold_4p 0 0} {vhold_4n hold_4n 0 0}} 8 {{alter vhold_2p dc = v(xdut.s2p)} {alter vhold_2n dc = v(xdut.s2n)}} {{alter rhold_3p = 0.001} {alter rhold_3n = 0.001} {alter rhold_3p = 1e+12} {alter rhold_3n = 1e+12}} 5 op {{let cb_hdi = i(vhold_1p) - i(vhold_1n)} {let cb_hdi = i(vhold_2p) - i(vhold_2n)} {let cb_hdi = i(vhold_3p) - i(vhold_3n)} {let cb_hdi = i(vhold_4p) - i(vhold_4n)}} {}}

test predict-deck-2 {with probes: the @m gm of each stage's MPA (gate INP); the figures with and without} -body {
    set d [cs::bench::predict_deck [topology_netlist] [sizing] tt 27 1.0 0.9 1]
    list [lines_like $d {^let cb_gmp = }] [cs::bench::predict_figures [sizing]] \
        [lsearch -all -inline [cs::bench::predict_figures [sizing] 1] gm_probe_*]
} -result {{{let cb_gmp = @m.xdut.xxs1.xmpa.msky130_fd_pr__nfet_01v8_lvt[gm]} {let cb_gmp = @m.xdut.xxs2.xmpa.msky130_fd_pr__nfet_01v8[gm]} {let cb_gmp = @m.xdut.xxs3.xmpa.msky130_fd_pr__nfet_01v8[gm]} {let cb_gmp = @m.xdut.xxs4.xmpa.msky130_fd_pr__nfet_01v8[gm]}} {idd_bal_ua gain_db_1 gain_db_2 gain_db_3 gain_db_4 gm_1_us gm_2_us gm_3_us gm_4_us} {gm_probe_1_us gm_probe_2_us gm_probe_3_us gm_probe_4_us}}

test predict-deck-3 {bad inputs stop with one line} -body {
    set nl [topology_netlist]
    set r {}
    foreach args [list [list $nl [sizing] tt 27 1.0 0.9 2] [list $nl [sizing] tt 27 1.7 0.9] \
                      [list $nl [sizing] tt 27 1.0 1.8] [list [file join $::pdir nosuch.spice] [sizing] tt 27 1.0 0.9]] {
        catch {cs::bench::predict_deck {*}$args} m
        lappend r [string map [list $::pdir/ {}] $m]
    }
    join $r \n
} -result {coordsize: probes is 0 or 1, not '2'
coordsize: kx 1.7 is outside the bias span 0.8 .. 1.65
coordsize: vref 1.8 puts the sweep outside 0 .. 1.8 V
coordsize: netlist 'nosuch.spice' is missing}

# ---- the stand-in: known gm and gain ----

test predict-standin-1 {ideal pairs: gm 2G of each stage within 0.1 %, not gm R_L || r_o / R_L (x0.8 here); gain 2G (R_L || r_o) within 0.05 dB} -body {
    set gs {1e-4 8e-5 8e-5 1.6e-4}
    set j [run standin [standin standin $gs] 0]
    set out [list [dict get $j problem]]
    foreach k {1 2 3 4} g $gs {
        set gm [dict get $j values gm_${k}_us]
        set want [expr {2 * $g * 1e6}]
        set db [expr {20 * log10(2 * $g * 16000)}]
        lappend out [expr {abs($gm / $want - 1) < 1e-3}] [expr {abs([dict get $j values gain_db_$k] - $db) < 0.05}]
    }
    # 8 loads of (1.8 - 1.28) V / 20 kohm: each output at 1.8 x 0.8 - 10 uA x 16 kohm
    lappend out [expr {abs([dict get $j values idd_bal_ua] - 208) < 0.1}]
} -result {{} 1 1 1 1 1 1 1 1 1}

test predict-standin-2 {a stage that does not respond gives no gain and no gm: the run fails, naming the stage} -body {
    dict get [run dead [standin dead {1e-4 8e-5 0 1.6e-4}] 0] problem
} -result {ngspice exit code 1: error: stage 3's gain is not positive: 0}

# ---- the topology netlist at tt 27 C ----

test predict-topology-1 {held-output gm against @m gm of each pair within 2 % (a factor of 2 fails), and within 50 % of the hand values 200, 160, 160, 320 uS} -body {
    set j [run topology [topology_netlist] 1]
    set out [list [dict get $j problem]]
    foreach k {1 2 3 4} hand {200 160 160 320} {
        set a [dict get $j values gm_${k}_us]
        set b [dict get $j values gm_probe_${k}_us]
        lappend out [expr {abs($a / $b - 1) < 0.02}] [expr {abs($a / $hand - 1) < 0.5}]
    }
    set out
} -cleanup {
    if {[info exists j]} {puts [dict get $j values]}
} -result {{} 1 1 1 1 1 1 1 1}

cleanupTests
