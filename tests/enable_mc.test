# enable_mc.test -- lib/coordsize/enable_mc.tcl: the times of each mode,
# the stimulus, the models with the kit's mismatch and a seed, the
# measure held against hand values on stand-ins, the figures, a whole
# deck's parts, and bad inputs.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set mdir [file join $root build tests enable_mc]
file delete -force $mdir
file mkdir $mdir

test enable_mc-times-1 {dc: EN rises at 1 ns, the run ends 5.6 + 3 ns later; half: EN falls at 1 ns and rises T/2 later; idle: 100 us later; half without a positive T and an unknown mode stop} -body {
    set dc [cs::bench::enable_mc_times dc]
    set half [cs::bench::enable_mc_times half 18.2]
    set idle [cs::bench::enable_mc_times idle]
    list [lmap k {toff ton tstop} {dict get $dc $k}] \
        [lmap k {toff ton tstop} {format %.6g [dict get $half $k]}] \
        [lmap k {toff ton tstop} {format %.8g [dict get $idle $k]}] \
        [catch {cs::bench::enable_mc_times half 0} m1] $m1 [catch {cs::bench::enable_mc_times half} m2] $m2 \
        [catch {cs::bench::enable_mc_times wake} m3] $m3
} -result {{{} 1.0 9.6} {1 10.1 18.7} {1 100001 100009.6} 1 {coordsize: period 0 ns is not positive} 1 {coordsize: period is not a number: ''} 1 {coordsize: unknown enable_mc mode 'wake' (modes: dc half idle)}}

test enable_mc-stimulus-1 {dc: INP's source at 0 V behind 1 kohm onto 0.2 pF, INN from VREF through 45 kohm, EN rising at 1 ns in 20 ps, the neighbour's EN and FRZ low} -body {
    set text [cs::bench::enable_mc_stimulus 0.74 dc [cs::bench::enable_mc_times dc]]
    testutil::lines_like $text {^[a-z]}
} -result {{vref vref 0 0.74} {rth vref inn 45k} {cramp inp 0 0.2p} {rreset inp ninp 1k} {vinp_nb inp_nb 0 0} {ven_nb en_nb 0 0} {vfrz frz 0 0} {vinp ninp 0 0} {ven en 0 pwl(0 0 1n 0 1.02n 1.8)}}

test enable_mc-stimulus-2 {half: INP's source at VREF + 0.3 V until 1 ns and reset to 0 V in 20 ps, EN high, low from 1.02 ns, high again at T/2 after 1 ns; a VREF whose decided level passes VDD stops} -body {
    set t [cs::bench::enable_mc_times half 18.2]
    set text [cs::bench::enable_mc_stimulus 0.74 half $t]
    list [testutil::lines_like $text {^v(inp|en) }] \
        [catch {cs::bench::enable_mc_stimulus 1.6 half $t} m] $m
} -result {{{vinp ninp 0 pwl(0 1.04 1n 1.04 1.02n 0)} {ven en 0 pwl(0 1.8 1n 1.8 1.02n 0 10.1n 0 10.12n 1.8)}} 1 {coordsize: vref 1.6 + 0.3 V is above vdd}}

test enable_mc-models-1 {a seed takes the corner's section with the kit's mismatch and sets .options seed; none keeps the plain section; a seed of 0, -3 or x stops; a corner the kit has not stops} -body {
    set with [cs::bench::models fs -40 nom 7]
    set without [cs::bench::models fs -40]
    list [regexp {\.lib "[^"]*" fs_mm\n} $with] [regexp {\.options [^\n]* seed=7\n} $with] \
        [regexp {\.lib "[^"]*" fs\n} $without] [regexp {seed} $without] \
        [catch {cs::bench::models fs -40 nom 0} m1] $m1 [catch {cs::bench::models fs -40 nom -3} m2] \
        [catch {cs::bench::models fs -40 nom x} m3] [catch {cs::kit::mismatch_section nokit} m4] $m4
} -result {1 1 1 0 1 {coordsize: seed must be a positive integer: '0'} 1 1 1 {coordsize: unknown corner 'nokit' (the kit has tt ss ff sf fs)}}

test enable_mc-figures-1 {dc prints false_rise and dec_peak_v; half and idle also pre_out_v; an unknown mode stops} -body {
    list [cs::bench::enable_mc_figures dc] [cs::bench::enable_mc_figures idle] \
        [catch {cs::bench::enable_mc_figures ramp} m] $m
} -result {{false_rise dec_peak_v} {false_rise dec_peak_v pre_out_v} 1 {coordsize: unknown enable_mc mode 'ramp' (modes: dc half idle)}}

# mc_standin NAME MODE OUTPWL DECPWL -- a stand-in: xdut a subcircuit
# whose OUT and internal dec are PWL sources, the measure of MODE's times
# (half with T 10 ns); returns {problem values}.
proc mc_standin {name mode outpwl decpwl} {
    set t [cs::bench::enable_mc_times $mode 10]
    set deck "* stand-in $name\n.subckt standin out\nvout out 0 $outpwl\nvdec dec 0 $decpwl\n.ends\n"
    append deck "xdut out standin\n"
    append deck [cs::bench::tran [dict get $t tstop]] [cs::bench::meas_enable_mc $t] [cs::bench::done]
    set job [dict create deck $deck dir [file join $::mdir $name] figures [cs::bench::enable_mc_figures $mode]]
    set job [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 60] 0] -allowed {false_rise {0 1}}]
    list [dict get $job problem] [expr {[dict exists $job values] ? [dict map {k v} [dict get $job values] {format %.3f $v}] : {}}]
}

test enable_mc-meas-1 {hand values, dc (EN at 1 ns): OUT high before the enable and low after it is no false rise; OUT to 0.91 V (just past VDD/2) at 4 ns is one, to 0.89 V none; dec_peak_v the largest dec after 1 ns (0.62 V), not the 1.5 V before it} -body {
    set dec [testutil::pwl 1.5 {0.9 0 3 0.62 5 0.3}]
    list [mc_standin pre dc [testutil::pwl 1.8 {0.9 0}] $dec] \
        [mc_standin over dc [testutil::pwl 0 {4 0.91 6 0}] $dec] \
        [mc_standin under dc [testutil::pwl 0 {4 0.89 6 0}] $dec]
} -result {{{} {false_rise 0.000 dec_peak_v 0.620}} {{} {false_rise 1.000 dec_peak_v 0.620}} {{} {false_rise 0.000 dec_peak_v 0.620}}}

test enable_mc-meas-2 {hand values, half (EN falls at 1 ns, rises at 6 ns): pre_out_v is OUT just before EN falls (1.8 V), an OUT high at the re-enable counts as a false rise; dec's peak from 6 ns} -body {
    list [mc_standin halfok half [testutil::pwl 1.8 {1.5 0}] [testutil::pwl 1.7 {1.5 0 7 0.4 8 0}]] \
        [mc_standin halfbad half [testutil::pwl 1.8 {1.5 0 6.5 1.8}] [testutil::pwl 1.7 {1.5 0 6.3 1.2}]]
} -result {{{} {false_rise 0.000 dec_peak_v 0.400 pre_out_v 1.800}} {{} {false_rise 1.000 dec_peak_v 1.200 pre_out_v 1.800}}}

test enable_mc-meas-3 {no dec vector: the deck quits with an error and prints no value} -body {
    set t [cs::bench::enable_mc_times dc]
    set deck "* stand-in nodec\nvout out 0 0\n"
    append deck [cs::bench::tran [dict get $t tstop]] [cs::bench::meas_enable_mc $t] [cs::bench::done]
    set job [dict create deck $deck dir [file join $mdir nodec] figures {false_rise dec_peak_v}]
    set job [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 60] 0]]
    string match {*no vector v(xdut.dec)*} [dict get $job problem]
} -result 1

test enable_mc-deck-1 {a whole deck: mismatch models with its seed, both comparators on VBN from the bias, INN through R_th, the idle deck's max step; a missing netlist stops} -body {
    set nl [file join $mdir cmp.spice]
    set bl [file join $mdir bias.spice]
    cs::write_atomic $nl [cs::topology::spice_all [cs::sizing::read [file join $cases comparator.size]]]
    cs::write_atomic $bl [cs::topology::spice_all [cs::sizing::read [file join $cases bias.size]]]
    set d [cs::bench::enable_mc_deck $nl $bl tt 27 nom 0.74 dc 3]
    set i [cs::bench::enable_mc_deck $nl $bl tt 27 nom 0.74 idle 3]
    list [llength [testutil::lines_like $d {^\.lib .* tt_mm$}]] [llength [testutil::lines_like $d {seed=3$}]] \
        [testutil::lines_like $d {^x}] [testutil::lines_like $i {^tran }] \
        [catch {cs::bench::enable_mc_deck [file join $mdir none.spice] $bl tt 27 nom 0.74 dc 3} m] [string map [list $mdir/ ""] $m]
} -result {1 1 {{xdut vdd 0 inp inn vbn en frz out comparator} {xbias vddbias 0 vbp vbn vrb bias} {xnb vdd 0 inp_nb inn vbn en_nb frz out_nb comparator}} {{tran 0.01n 100010n 0 10n}} 1 {coordsize: netlist 'none.spice' is missing}}

cleanupTests
