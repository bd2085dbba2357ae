# headroom.test -- the comparator headroom and gain check: its judgement on
# made-up values, the deck text, decks that must give no value, and one run
# on the topology netlist at tt 27 C with the stage-1 gain against gm * R_L.
package require tcltest 2.5
namespace import -force ::tcltest::*
package require coordsize
set root [cs::root]
set cases [file join $root tests cases]
source [file join $root checks comparator_headroom.tcl]
set hdir [file join $root build tests headroom]

proc sizing {} {cs::sizing::read [file join $::cases comparator.size]}
# topology_netlist ?EDIT? -- the topology netlist under build/, EDIT a
# string map applied to it; returns its path.
proc topology_netlist {name {edit {}}} {
    set nl [file join $::hdir $name.spice]
    cs::write_atomic $nl [string map $edit [cs::topology::spice_all [sizing]]]
    return $nl
}
proc lines_like {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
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

# ---- deck text ----

proc deck_of {{vref 0.9} {kx 1.0}} {
    cs::bench::headroom_deck [topology_netlist comparator] [sizing] tt 27 $kx $vref
}

test headroom-deck-1 {the probes of all four stages: pair and tail, V_DS and V_DSsat, from the topology and kit names} -body {
    set d [deck_of]
    set sz [sizing]
    set missing {}
    foreach k {1 2 3 4} {
        foreach {dev role} {mpa pair mpb pair mt tail} {
            set model [dict get [cs::kit::device [dict get $sz stage$k $role dev]] model]
            foreach p {vds vdsat} {
                set want "let cb_${p}_${k}_$dev = @m.xdut.xxs$k.x$dev.m$model\[$p\]"
                if {[lsearch -exact [split $d \n] $want] < 0} {lappend missing $want}
            }
            if {[lsearch -exact [split $d \n] "print sat_margin_${k}_$dev"] < 0} {lappend missing "print sat_margin_${k}_$dev"}
        }
    }
    list $missing [llength [lines_like $d {^let cb_vds_\d_m}]] [llength [lines_like $d {^let cb_vdsat_\d_m}]]
} -result {{} 12 12}

test headroom-deck-2 {the stage gains: each stage's output over its input, stage 1's input the comparator's} -body {
    lines_like [deck_of] {^let cb_d(in|out) = }
} -result {{let cb_din = v(inp) - v(inn)} {let cb_dout = v(xdut.s1p) - v(xdut.s1n)} {let cb_din = v(xdut.s1p) - v(xdut.s1n)} {let cb_dout = v(xdut.s2p) - v(xdut.s2n)} {let cb_din = v(xdut.s2p) - v(xdut.s2n)} {let cb_dout = v(xdut.s3p) - v(xdut.s3n)} {let cb_din = v(xdut.s3p) - v(xdut.s3n)} {let cb_dout = v(xdut.s4p) - v(xdut.s4n)}}

test headroom-deck-3 {balance, one thread, the op then a 0.1 mV sweep, R7 from stage 1's MPA and MT} -body {
    set d [deck_of 0.74 1.65]
    list [lines_like $d {^v(inp|inn|en|frz) }] [lines_like $d {^iref }] [lines_like $d {num_threads}] \
        [lines_like $d {^(op|dc) }] [lines_like $d {^op$}] [lines_like $d {^let r7_}]
} -result {{{vinn inn 0 0.74} {vinp inp 0 0.74} {ven en 0 1.8} {vfrz frz 0 0}} {{iref vddref vbn 33u}} {{set num_threads=1}} {{dc vinp 0.7399 0.7401 0.0001}} op {{let r7_vgs_pair = cb_vgs_1_mpa} {let r7_vdsat_tail = cb_vdsat_1_mt} {let r7_margin = 0.74 - 0.05 - (r7_vgs_pair + r7_vdsat_tail)}}}

test headroom-deck-4 {the figures: 12 margins, 8 gm and 8 gds, R7, idd and 4 gains} -body {
    set f [cs::bench::headroom_figures [sizing]]
    list [llength [lsearch -all $f sat_margin_*]] [llength [lsearch -all -regexp $f {^(gm|gds)_}]] \
        [lsearch -all -inline $f r7_*] [lsearch -all -inline $f idd_*] [lsearch -all -inline $f gain_*]
} -result {12 16 {r7_vgs_pair r7_vdsat_tail r7_margin} idd_bal_ua {gain_db_1 gain_db_2 gain_db_3 gain_db_4}}

test headroom-deck-5 {bad inputs stop with one line naming the value} -body {
    set nl [topology_netlist comparator]
    set sz [sizing]
    set r {}
    foreach args [list [list $nl $sz xx 27 1.0 0.9] [list $nl $sz tt 27 1.66 0.9] \
                      [list $nl $sz tt 27 1.0 1.8] [list $nl $sz tt 27 1.0 0,9] \
                      [list [file join $::hdir nosuch.spice] $sz tt 27 1.0 0.9]] {
        catch {cs::bench::headroom_deck {*}$args} m
        lappend r [string map [list $::hdir/ {}] $m]
    }
    join $r \n
} -result {coordsize: unknown corner 'xx' (the kit has tt ss ff sf fs)
coordsize: kx 1.66 is outside the bias span 0.8 .. 1.65
coordsize: vref 1.8 puts the sweep outside 0 .. 1.8 V
coordsize: vref is not a number: '0,9'
coordsize: netlist 'nosuch.spice' is missing}

test headroom-deck-6 {a stage without a tail under its pair is refused} -body {
    set sz [sizing]
    set st [lindex [cs::bench::headroom_stages $sz] 1]
    set insts [lmap i [dict get $st cell instances] {
        if {[dict get $i name] eq "MT"} {dict set i conns D VSS}
        set i
    }]
    dict set st cell instances $insts
    catch {cs::bench::headroom_devices $st} m
    set m
} -result {coordsize: cmp_stage2: 0 devices drain the pair's source 'TAIL', not one tail}

# ---- decks that must give no value: ngspice runs ----

# run_deck NAME NETLIST ?OPONLY? -- the headroom deck on NETLIST at tt 27 C,
# kx 1, vref 0.9, through the check's runner and parser; returns the parsed
# job. OPONLY 1: the deck without its gain sweep.
proc run_deck {name nl {oponly 0}} {
    set sz [sizing]
    set deck [cs::bench::headroom_deck $nl $sz tt 27 1.0 0.9]
    set figures [cs::bench::headroom_figures $sz]
    if {$oponly} {
        set deck [regsub {\* stage gains from a dc sweep.*} $deck [cs::bench::done]]
        set figures [lsearch -all -inline -not $figures gain_db_*]
    }
    set job [dict create kx 1.0 vref 0.9 dir [file join $::hdir $name] deck $deck figures $figures]
    return [hrcheck::result [lindex [cmptest::run_all [list $job] 1 300] 0]]
}
proc printed {job {glob *}} {
    lsearch -all -inline -glob [lsearch -all -inline -regexp [split [dict get $job out] \n] \
                                    {^(sat_margin|gm|gds|r7|idd|gain)_\w* = }] $glob
}

test headroom-run-1 {a tail that the probes do not find: no value, exit code 1} -body {
    set j [run_deck notail [topology_netlist notail {"XMT TAIL" "XMX TAIL"}]]
    list [dict get $j rc] [printed $j] [dict get $j problem] [llength [hrcheck::judge [list $j]]]
} -result {1 {} {ngspice exit code 1} 1}

test headroom-run-2 {a failed operating point: no value, exit code 1} -body {
    set nl [topology_netlist badop]
    set f [open $nl a]; puts $f "vbad1 bad 0 1\nvbad2 bad 0 2"; close $f
    set j [run_deck badop $nl]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1}}

test headroom-run-3 {a stage node more than 0.3 V below ground: no value, exit code 1} -body {
    set j [run_deck lowtail [topology_netlist lowtail {".ends cmp_stage2" "vlow TAIL VSS -0.31\n.ends cmp_stage2"}]]
    list [dict get $j rc] [printed $j] [lines_like [dict get $j out] {nonphysical}]
} -result {1 {} {{error: nonphysical operating point: v(xdut.xxs2.tail) = -0.31}}}

test headroom-run-4 {a stage node just inside the limit passes the op (deck without its sweep), and its tail is judged out of saturation} -body {
    set j [run_deck lowtail2 [topology_netlist lowtail2 {".ends cmp_stage2" "vlow TAIL VSS -0.29\n.ends cmp_stage2"}] 1]
    list [dict get $j problem] [lsearch -all -inline [hrcheck::judge [list $j]] *stage?2?MT*]
} -match regexp -result {^\{\} \{\{kx 1.0 vref 0.9: stage 2 MT is out of saturation: V_DS - V_DSsat = -0\.\d+ V\}\}$}

test headroom-run-5 {a stage whose input does not move in the sweep (stage 2 pinned): no gain, exit code 1} -body {
    set j [run_deck deadstage [topology_netlist deadstage {".ends cmp_stage2" "vlow TAIL VSS -0.29\n.ends cmp_stage2"}]]
    list [dict get $j rc] [printed $j gain_*] [lines_like [dict get $j out] {^error: stage}]
} -match glob -result {1 {} {{error: stage 3's *}}}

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
                      -kx 1.0 -vrefs 0.9 -j 1 -outdir [file join $::hdir topo]} out]
    list $c [llength [lsearch -all -regexp [split $out \n] {^1\.0 +0\.9 +\d}]] [lindex [split $out \n] end]
} -cleanup {
    puts $out
} -match glob -result {0 1 {comparator_headroom: PASS, 1 decks (*}}

proc topo_values {} {
    set f [open [file join $::hdir topo kx1.0_v0.9 stdout.log]]
    set v [cs::bench::values [read $f]]
    close $f
    return $v
}

test headroom-topology-2 {stage-1 gain against gm(MPA) * R_L, within 30 %} -body {
    set v [topo_values]
    set rl [hand_rl [dict get [sizing] stage1 load sq]]
    set hand [expr {[cs::bench::figure $v gm_1_mpa] * $rl}]
    set sim [expr {pow(10, [cs::bench::figure $v gain_db_1] / 20.0)}]
    set ratio [expr {$sim / $hand}]
    puts [format "stage 1: gm %.4g S, R_L %.0f ohm, gm R_L %.3f, simulated %.3f V/V (ratio %.3f)" \
              [dict get $v gm_1_mpa] $rl $hand $sim $ratio]
    expr {abs($ratio - 1) <= 0.30}
} -result 1

test headroom-topology-3 {stage-1 gain against gm(MPA) * (R_L || 1/gds(MPA)), within 5 %} -body {
    set v [topo_values]
    set rl [hand_rl [dict get [sizing] stage1 load sq]]
    set hand [expr {[cs::bench::figure $v gm_1_mpa] * $rl / (1 + [cs::bench::figure $v gds_1_mpa] * $rl)}]
    set sim [expr {pow(10, [cs::bench::figure $v gain_db_1] / 20.0)}]
    puts [format "stage 1: gm (R_L || r_o) %.3f, simulated %.3f V/V" $hand $sim]
    expr {abs($sim / $hand - 1) <= 0.05}
} -result 1

# The topology's gain targets (10, 10, 10, 20 dB) at tt 27 C, x1.0, VREF 0.9 V,
# each within 1 dB. Stage 4 reaches about 14.4 dB (docs/comparator.md): this
# case fails and stays in as a listed miss until the stage is sized again.
foreach {k target} {1 10 2 10 3 10 4 20} {
    test headroom-gain-target-$k "stage $k gain within 1 dB of its $target dB target at tt 27 C" -body {
        set g [cs::bench::figure [topo_values] gain_db_$k]
        expr {abs($g - $target) <= 1.0 ? "ok" : [format "%.2f dB" $g]}
    } -result ok
}

cleanupTests
