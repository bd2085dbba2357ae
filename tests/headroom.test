# headroom.test -- the comparator's headroom and gain deck
# (lib/coordsize/headroom.tcl): the deck text, and decks that must give no
# value. The check's judgement, options and runs on the topology netlist
# are in comparator_headroom.test.
source [file join [file dirname [file normalize [info script]]] testutilities.tcl]
testsNeed coordsize
set root [cs::root]
set cases [file join $root tests cases]
set hdir [file join $root build tests headroom]

proc sizing {} {cs::sizing::read [file join $::cases comparator.size]}
# topology_netlist ?EDIT? -- the topology netlist under build/, EDIT a
# string map applied to it; returns its path.
proc topology_netlist {name {edit {}}} {
    set nl [file join $::hdir $name.spice]
    cs::write_atomic $nl [string map $edit [cs::topology::spice_all [sizing]]]
    return $nl
}
namespace import ::testutil::lines_like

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
        [lines_like $d {^optran }] [lines_like $d {^(op|dc) }] [lines_like $d {^op$}] [lines_like $d {^let r7_}]
} -result {{{vinn inn 0 0.74} {vinp inp 0 0.74} {ven en 0 1.8} {vfrz frz 0 0}} {{iref vddref vbn 33u}} {{set num_threads=1}} {{optran 0 1 1 1u 1000u 0}} {{dc vinp 0.7399 0.7401 0.0001}} op {{let r7_vgs_pair = cb_vgs_1_mpa} {let r7_vdsat_tail = cb_vdsat_1_mt} {let r7_margin = 0.74 - 0.05 - (r7_vgs_pair + r7_vdsat_tail)}}}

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
} -result {coordsize: cmp_stage2: 0 devices drain the pair's source 'TD', not one tail}

test headroom-deck-7 {the tail is found through the tail switch (MEN, gate RUN), which is not among the judged devices; a second switch in series is refused} -body {
    set sz [sizing]
    set st [lindex [cs::bench::headroom_stages $sz] 0]
    set names [lmap d [cs::bench::headroom_devices $st] {list [dict get $d role] [dict get $d name]}]
    set insts [lmap i [dict get $st cell instances] {
        if {[dict get $i name] eq "MT"} {dict set i conns G RUN}
        set i
    }]
    dict set st cell instances $insts
    catch {cs::bench::headroom_devices $st} m
    list $names $m
} -result {{{pair MPA} {pair MPB} {tail MT}} {coordsize: cmp_stage1: two tail switches in series under the pair}}

# ---- decks that must give no value: ngspice runs ----

# run_deck NAME NETLIST ?OPONLY? -- the headroom deck on NETLIST at tt 27 C,
# kx 1, vref 0.9, through the package's runner, read as the headroom check
# reads it (a failed measure voids it too); returns the parsed job. OPONLY 1:
# the deck without its gain sweep.
proc run_deck {name nl {oponly 0}} {
    set sz [sizing]
    set deck [cs::bench::headroom_deck $nl $sz tt 27 1.0 0.9]
    set figures [cs::bench::headroom_figures $sz]
    if {$oponly} {
        set deck [regsub {\* stage gains from a dc sweep.*} $deck [cs::bench::done]]
        set figures [lsearch -all -inline -not $figures gain_db_*]
    }
    set job [dict create kx 1.0 vref 0.9 dir [file join $::hdir $name] deck $deck figures $figures]
    return [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 300] 0] -measures void]
}
proc printed {job {glob *}} {
    lsearch -all -inline -glob [lsearch -all -inline -regexp [split [dict get $job out] \n] \
                                    {^(sat_margin|gm|gds|r7|idd|gain)_\w* = }] $glob
}

test headroom-run-1 {a tail that the probes do not find: no value, exit code 1} -body {
    set j [run_deck notail [topology_netlist notail {"XMT TD" "XMX TD"}]]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: Error: no such device or model name m.xdut.xxs1.xmt.msky130_fd_pr__nfet_01v8}}

test headroom-run-2 {a failed operating point: no value, exit code 1} -body {
    set nl [topology_netlist badop]
    set f [open $nl a]; puts $f "vbad1 bad 0 1\nvbad2 bad 0 2"; close $f
    set j [run_deck badop $nl]
    list [dict get $j rc] [printed $j] [dict get $j problem]
} -result {1 {} {ngspice exit code 1: Error: Transient op failed, timestep too small}}

test headroom-run-3 {a stage node more than 0.3 V below ground: no value, exit code 1} -body {
    set j [run_deck lowtail [topology_netlist lowtail {".ends cmp_stage2" "vlow TAIL VSS -0.31\n.ends cmp_stage2"}]]
    list [dict get $j rc] [printed $j] [lines_like [dict get $j out] {nonphysical}]
} -result {1 {} {{error: nonphysical operating point: v(xdut.xxs2.tail) = -0.31}}}

test headroom-run-4 {a stage node just inside the limit passes the op (deck without its sweep), and its tail prints a negative saturation margin} -body {
    set j [run_deck lowtail2 [topology_netlist lowtail2 {".ends cmp_stage2" "vlow TAIL VSS -0.29\n.ends cmp_stage2"}] 1]
    list [dict get $j problem] [expr {[dict get $j values sat_margin_2_mt] < 0}]
} -result {{} 1}

test headroom-run-5 {a stage whose input does not move in the sweep (stage 2 pinned): no gain, exit code 1} -body {
    set j [run_deck deadstage [topology_netlist deadstage {".ends cmp_stage2" "vlow TAIL VSS -0.29\n.ends cmp_stage2"}]]
    list [dict get $j rc] [printed $j gain_*] [lines_like [dict get $j out] {^error: stage}]
} -match glob -result {1 {} {{error: stage 3's *}}}

cleanupTests
