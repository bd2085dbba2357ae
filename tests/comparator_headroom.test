# comparator_headroom.test -- checks/comparator_headroom.tcl: its judgement
# on made-up values (just past each limit, in both orders), its reading of
# logs, its options and -help, and one run on the topology netlist at
# tt 27 C with the stage-1 gain against gm * R_L and the gain targets.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_headroom.tcl]
set hdir [file join $root build tests comparator_headroom]

proc sizing {} {cs::sizing::read [file join $::cases comparator.size]}
proc topology_netlist {name} {
    set nl [file join $::hdir $name.spice]
    cs::write_atomic $nl [cs::topology::spice_all [sizing]]
    return $nl
}

# ---- judgement on made-up values ----

proc fake {kx vref args} {
    dict create kx $kx vref $vref problem "" seconds 0 values [dict create {*}$args]
}

test headroom-judge-1 {a margin just below 0 fails} -body {
    hrcheck::judge [list [fake 1.0 0.74 sat_margin_1_mpa 0.2 sat_margin_1_mt -0.0001 sat_margin_2_mt 0.3]]
} -result {{kx 1.0 vref 0.74: stage 1 MT is out of saturation: V_DS - V_DSsat = -0.0001 V}}

test headroom-judge-2 {a margin just above 0, and one of exactly 0, pass} -body {
    hrcheck::judge [list [fake 1.0 0.74 sat_margin_1_mpa 0.2 sat_margin_1_mt 0.0001 sat_margin_4_mpb 0.0]]
} -result {}

test headroom-judge-3 {the least of several margins, in both orders} -body {
    set a {sat_margin_1_mt 0.05 sat_margin_4_mpb 0.049 sat_margin_2_mpa 0.3}
    set b {sat_margin_2_mpa 0.3 sat_margin_4_mpb 0.049 sat_margin_1_mt 0.05}
    list [hrcheck::least [dict create {*}$a]] [hrcheck::least [dict create {*}$b]]
} -result {{4.MPB 0.049} {4.MPB 0.049}}

test headroom-judge-4 {a negative margin in a later stage or kx fails, in both row orders} -body {
    set good [fake 0.8 0.9 sat_margin_1_mt 0.1 sat_margin_3_mt 0.2]
    set bad [fake 1.65 0.9 sat_margin_1_mt 0.1 sat_margin_3_mt -0.02]
    list [hrcheck::judge [list $good $bad]] [hrcheck::judge [list $bad $good]]
} -result {{{kx 1.65 vref 0.9: stage 3 MT is out of saturation: V_DS - V_DSsat = -0.0200 V}} {{kx 1.65 vref 0.9: stage 3 MT is out of saturation: V_DS - V_DSsat = -0.0200 V}}}

test headroom-judge-6 {stage 1 is judged up to kx 1.0 and only printed above it; later stages at every kx} -body {
    list [hrcheck::judge [list [fake 1.0 0.74 sat_margin_1_mt -0.01 sat_margin_2_mt 0.3]]] \
         [hrcheck::judge [list [fake 1.65 0.74 sat_margin_1_mt -0.01 sat_margin_2_mt 0.3]]] \
         [hrcheck::judge [list [fake 1.65 0.74 sat_margin_1_mt 0.1 sat_margin_2_mt -0.01]]]
} -result {{{kx 1.0 vref 0.74: stage 1 MT is out of saturation: V_DS - V_DSsat = -0.0100 V}} {} {{kx 1.65 vref 0.74: stage 2 MT is out of saturation: V_DS - V_DSsat = -0.0100 V}}}

test headroom-judge-5 {a row with no margin at all fails} -body {
    hrcheck::judge [list [fake 1.0 0.9 gain_db_1 10]]
} -result {{kx 1.0 vref 0.9: no saturation margin printed}}

proc logged {out {rc 0}} {
    hrcheck::result [dict create kx 1.0 vref 0.9 rc $rc problem "" out $out err "" seconds 0 \
                         figures {sat_margin_1_mt r7_margin gain_db_1}]
}
test headroom-result-1 {a missing value fails the row} -body {
    set j [logged "sat_margin_1_mt = 1.0e-01\nr7_margin = 2.0e-02\n"]
    list [dict get $j problem] [hrcheck::judge [list $j]]
} -result {{no value printed for gain_db_1} {{kx 1.0 vref 0.9: cannot run: no value printed for gain_db_1}}}

test headroom-result-2 {an unparsed value fails the row} -body {
    dict get [logged "sat_margin_1_mt = 1.0e-01\nr7_margin = 2.0e-02\ngain_db_1 = -inf\n"] problem
} -result {unparsed value for gain_db_1: '-inf'}

test headroom-result-3 {a non-zero exit fails the row even with every value printed} -body {
    dict get [logged "sat_margin_1_mt = 1.0e-01\nr7_margin = 2.0e-02\ngain_db_1 = 10\n" 1] problem
} -result {ngspice exit code 1}

test headroom-result-4 {an error line in the log fails the row} -body {
    dict get [logged "Error: no such device or model name m.xdut.xxs2.xmt.msky130_fd_pr__nfet_01v8\nsat_margin_1_mt = 1.0e-01\nr7_margin = 2.0e-02\ngain_db_1 = 10\n"] problem
} -result {ngspice: Error: no such device or model name m.xdut.xxs2.xmt.msky130_fd_pr__nfet_01v8}

# ---- the script ----

test headroom-script-1 {bad options stop with one line and exit 2} -body {
    set r {}
    foreach args {{} {-netlist build/tests/headroom/nosuch.spice} {-netlist tests/cases/comparator.size -kx}
                  {-netlist tests/cases/comparator.size -bogus 1} {-netlist tests/cases/comparator.size -outdir tests}
                  {-netlist tests/cases/comparator.size -j 0} {-netlist tests/cases/comparator.size -vrefs {}}} {
        set c [catch {exec tclsh [file join $::root checks comparator_headroom.tcl] {*}$args 2>@1} m o]
        lappend r [lindex [dict get $o -errorcode] 2] [lindex [split $m \n] 0]
    }
    join $r \n
} -result {2
coordsize: comparator_headroom: -netlist is required
2
coordsize: comparator_headroom: netlist 'build/tests/headroom/nosuch.spice' is missing
2
coordsize: comparator_headroom: option '-kx' has no value
2
coordsize: comparator_headroom: unknown option '-bogus'
2
coordsize: comparator_headroom: -outdir 'tests' is not inside build/
2
coordsize: comparator_headroom: -j must be a positive integer: '0'
2
coordsize: comparator_headroom: -vrefs must be a list of numbers: ''}

test headroom-help-1 {-help prints the usage and exits 0} -body {
    set c [catch {exec tclsh [file join $::root checks comparator_headroom.tcl] -help} m]
    list $c [string match {comparator_headroom.tcl -- *} $m]
} -result {0 1}

# ---- the topology netlist at tt 27 C ----

# hand_rl SQ -- the load resistance (ohm) of SQ squares of res_xhigh_po_0p35
# at tt, from the kit model's body and end terms ($PDK_ROOT/sky130A/libs.tech/
# combined/continuous/models_resistors.spice, subckt sky130_fd_pr__res_xhigh_po:
# leff = l - 0.0592, weff = w - 0.056 + 2 sw_polycd (sw_polycd = 0 at tt),
# body rs leff / (weff - 0.0672 max(0.69 - w, 0)) with rs = 2000 ohm/sq at tt,
# two heads of 188.2 / (weff - 0.0672 max(0.69 - w, 0) + 1.41) each; its
# voltage and temperature terms are below 1 % here and left out).
proc hand_rl {sq} {
    set kd [cs::kit::device res_xhigh_po_0p35]
    set w [dict get $kd w]
    set l [cs::kit::res_length res_xhigh_po_0p35 $sq]
    set wc [expr {$w - 0.056 - 0.0672 * max(0.69 - $w, 0)}]
    return [expr {[dict get $kd rsheet] * ($l - 0.0592) / $wc + 2 * 188.2 / ($wc + 1.41)}]
}

test headroom-topology-1 {the topology netlist at tt 27 C, kx 1, vref 0.9: the check passes} -body {
    set nl [topology_netlist topo]
    set c [catch {exec tclsh [file join $::root checks comparator_headroom.tcl] -netlist $nl -corner tt -temp 27 \
                      -kx 1.0 -vrefs 0.9 -j [testutil::jobs] -outdir [file join $::hdir topo]} out]
    list $c [llength [lsearch -all -regexp [split $out \n] {^1\.0 +0\.9 +\d}]] [lindex [split $out \n] end]
} -cleanup {
    puts $out
} -match glob -result {0 1 {comparator_headroom: PASS, 1 decks (*}}

proc topo_values {} {
    set f [open [file join $::hdir topo kx1.0_v0.9 stdout.log]]
    set v [cs::ngspice::values [read $f]]
    close $f
    return $v
}

test headroom-topology-2 {stage-1 gain against gm(MPA) * R_L, within 30 %} -body {
    set v [topo_values]
    set rl [hand_rl [dict get [sizing] stage1 load sq]]
    set hand [expr {[cs::ngspice::figure $v gm_1_mpa] * $rl}]
    set sim [expr {pow(10, [cs::ngspice::figure $v gain_db_1] / 20.0)}]
    set ratio [expr {$sim / $hand}]
    puts [format "stage 1: gm %.4g S, R_L %.0f ohm, gm R_L %.3f, simulated %.3f V/V (ratio %.3f)" \
              [dict get $v gm_1_mpa] $rl $hand $sim $ratio]
    expr {abs($ratio - 1) <= 0.30}
} -result 1

test headroom-topology-3 {stage-1 gain against gm(MPA) * (R_L || 1/gds(MPA)), within 5 %} -body {
    set v [topo_values]
    set rl [hand_rl [dict get [sizing] stage1 load sq]]
    set hand [expr {[cs::ngspice::figure $v gm_1_mpa] * $rl / (1 + [cs::ngspice::figure $v gds_1_mpa] * $rl)}]
    set sim [expr {pow(10, [cs::ngspice::figure $v gain_db_1] / 20.0)}]
    puts [format "stage 1: gm (R_L || r_o) %.3f, simulated %.3f V/V" $hand $sim]
    expr {abs($sim / $hand - 1) <= 0.05}
} -result 1

# The topology's gain targets (10, 10, 10, 20 dB) at tt 27 C, x1.0, VREF 0.9 V,
# each within 1 dB. Stage 4 reaches about 14.4 dB (docs/comparator.md): this
# case fails and stays in as a listed miss until the stage is sized again.
foreach {k target} {1 10 2 10 3 10 4 20} {
    test headroom-gain-target-$k "stage $k gain within 1 dB of its $target dB target at tt 27 C" -body {
        set g [cs::ngspice::figure [topo_values] gain_db_$k]
        expr {abs($g - $target) <= 1.0 ? "ok" : [format "%.2f dB" $g]}
    } -result ok
}

cleanupTests
