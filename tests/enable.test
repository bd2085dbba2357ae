# enable.test -- lib/coordsize/enable.tcl: the enable deck's times, its
# stimulus for each mode, the VBN measure held against a hand value on a
# stand-in, its figures and its bad inputs.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set edir [file join $root build tests enable]
file delete -force $edir
file mkdir $edir

test enable-times-1 {vref 0.9 V: the edge at 1 ns, the crossing 5.6 ns later, the ramp 3 ns each side, the run 3 ns past the ramp; a ramp outside the supply stops} -body {
    set r [cs::bench::enable_times 0.9]
    list [lmap k {ten tx t0 t1 tstop} {format %.4g [dict get $r $k]}] [lmap k {vlo vhi} {format %.4g [dict get $r $k]}] \
        [catch {cs::bench::enable_times 1.6} m] $m
} -result {{1 6.6 3.6 9.6 12.6} {0.6 1.2} 1 {coordsize: vref 1.6 puts the ramp outside 0 .. 1.8 V}}

test enable-stimulus-1 {each mode's EN sources and edge time: settled none, enable the measured EN rising at 1 ns, nb_rise and nb_fall the neighbour's at the crossing; an unknown mode stops} -body {
    set out {}
    foreach m {settled enable nb_rise nb_fall} {
        lassign [cs::bench::enable_stimulus 0.9 $m] text tedge
        lappend out [list $m $tedge [testutil::lines_like $text {^ven}]]
    }
    lappend out [list [catch {cs::bench::enable_stimulus 0.9 toggle} m] $m]
} -result {{settled {} {{ven en 0 1.8} {ven_nb en_nb 0 0}}} {enable 1.0 {{ven en 0 pwl(0 0 1n 0 1.02n 1.8)} {ven_nb en_nb 0 0}}} {nb_rise 6.6 {{ven en 0 1.8} {ven_nb en_nb 0 pwl(0 0 6.6n 0 6.62n 1.8)}}} {nb_fall 6.6 {{ven en 0 1.8} {ven_nb en_nb 0 pwl(0 1.8 6.6n 1.8 6.62n 0)}}} {1 {coordsize: unknown enable deck mode 'toggle' (modes: settled enable nb_rise nb_fall)}}}

test enable-figures-1 {the figures of each mode; an unknown mode stops} -body {
    list [cs::bench::enable_figures settled] [cs::bench::enable_figures nb_fall] \
        [catch {cs::bench::enable_figures ramp} m] $m
} -result {{comp_sense comp_delay_ns idd_bias_ua} {comp_sense comp_delay_ns vbn_dev_mv vbn_settle_ns idd_bias_ua} 1 {coordsize: unknown enable deck mode 'ramp' (modes: settled enable nb_rise nb_fall)}}

# vbn_run NAME PWL -- a stand-in: VBN a PWL source, an edge at 2 ns, an
# 8 ns run and the VBN measure; returns {problem values}.
proc vbn_run {name pwl} {
    set deck "* stand-in $name\nvvbn vbn 0 $pwl\n"
    append deck [cs::bench::tran 8] [cs::bench::meas_vbn 2.0] [cs::bench::done]
    set job [dict create deck $deck dir [file join $::edir $name] figures {vbn_dev_mv vbn_settle_ns}]
    set job [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 60] 0]]
    list [dict get $job problem] [expr {[dict exists $job values] ? [dict map {k v} [dict get $job values] {format %.3f $v}] : {}}]
}

test enable-vbn-1 {a hand calculation: VBN 0.8 V, up 30 mV at 2 ns in 20 ps, back to 0.8 V in a line by 5.02 ns: vbn_dev_mv 30; 1 % of 0.8 V is 8 mV, left at 2.02 + 3 x 22/30 = 4.22 ns: vbn_settle_ns 2.22 (within a 10 ps step)} -body {
    lassign [vbn_run hand {pwl(0 0.8 2n 0.8 2.02n 0.83 5.02n 0.8)}] problem v
    list $problem [dict get $v vbn_dev_mv] [expr {abs([dict get $v vbn_settle_ns] - 2.22) <= 0.011}]
} -result {{} 30.000 1}

test enable-vbn-2 {a step just under 1 % of VBN (7.9 mV of 0.8 V) settles at once; just over (8.1 mV), not; a dip counts as a rise does} -body {
    lassign [vbn_run under {pwl(0 0.8 2n 0.8 2.02n 0.8079 8n 0.8079)}] p1 v1
    lassign [vbn_run over {pwl(0 0.8 2n 0.8 2.02n 0.8081 8n 0.8081)}] p2 v2
    lassign [vbn_run dip {pwl(0 0.8 2n 0.8 2.02n 0.78 8n 0.78)}] p3 v3
    list [dict get $v1 vbn_settle_ns] [expr {[dict get $v2 vbn_settle_ns] > 5.9}] [dict get $v3 vbn_dev_mv] [expr {[dict get $v3 vbn_settle_ns] > 5.9}]
} -result {0.000 1 20.000 1}

test enable-vbn-3 {no VBN vector: the deck quits with an error and prints no value} -body {
    set deck "* stand-in novbn\nvx x 0 0.8\n"
    append deck [cs::bench::tran 8] [cs::bench::meas_vbn 2.0] [cs::bench::done]
    set job [dict create deck $deck dir [file join $edir novbn] figures {vbn_dev_mv vbn_settle_ns}]
    set job [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 60] 0]]
    string match {*no vector v(vbn)*} [dict get $job problem]
} -result 1

test enable-deck-1 {the deck: both comparators of the netlist on one VBN from the bias, each with its OUT load; a missing netlist or bias, a bad resistor corner stop} -body {
    set cases [file join $root tests cases]
    set nl [file join $edir cmp.spice]
    set bl [file join $edir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    cs::write_atomic $bl [cs::topology::spice_all [cs::sizing::read [file join $cases bias.size]]]
    set d [cs::bench::enable_deck $nl $bl tt 27 nom 0.9 nb_rise]
    list [testutil::lines_like $d {^(x|cload)}] \
        [catch {cs::bench::enable_deck [file join $edir none.spice] $bl tt 27 nom 0.9 settled} m1] $m1 \
        [catch {cs::bench::enable_deck $nl [file join $edir none.spice] tt 27 nom 0.9 settled} m2] [string map [list $edir/ ""] $m2] \
        [catch {cs::bench::enable_deck $nl $bl tt 27 mid 0.9 settled} m3] $m3
} -result [list {{xdut vdd 0 inp inn vbn en frz out comparator} {cload out 0 10f} {xbias vddbias 0 vbp vbn vrb bias} {xnb vdd 0 inp_nb inn vbn en_nb frz out_nb comparator} {cload_nb out_nb 0 10f}} \
               1 "coordsize: netlist '[file join $edir none.spice]' is missing" 1 {coordsize: bias netlist 'none.spice' is missing} \
               1 {coordsize: unknown resistor corner 'mid' (nom, low or high)}]

cleanupTests
