# size.tcl -- cs::size: cells sized from the gm/ID tables (cs::lut).
#
#   cs::size constgm ?-iref 20u? ?-gmid 14? ?-rbias res_xhigh_po? ?-startup yes?
#       ?-k 4? ?-L 1? ?-char build/char? ?-out build/size? ?-corners {...}? ?-j 2?
#
# constgm solves the constant-gm beta multiplier (the plan, section 1):
# M1 (diode on VBN) and M2 (K units of M1, source on VRB) both carry I
# through the 1:1 PMOS mirror M3, M4, so that
#     V_GS1(I) - V_GS2(I) = I R_b,
# with V_GS from the tables: M1 at gm/ID = -gmid (V_DS = V_GS), M2 at a
# K times lower I_D/W with V_SB = I R_b and V_DS = VBP - V_RB. That gives
# W1 = I / (I_D/W), W2 = K W1, and R_b; R_b becomes a length of
# res_xhigh_po from ngspice runs of the resistor (R = R_0 + r L at each
# corner, two lengths). The mirror is sized at mirror_gmid for matching;
# the start-up (MSU, MSP, MSN) by the rules of the table below. With the
# sizes fixed, the same relation solved for I at every locked corner (the
# specification's corners list, resistor skews included) predicts I and
# gm of M1 there. Writes OUT/constgm.json (sizes, relation, predictions)
# and OUT/bias.size (the bias cell's sizing dict for the views), both
# only when everything was solved.

namespace eval cs::size {
    namespace export constgm si locked_corners held report
    # name  value  unit  source
    variable conditions {
        mirror_gmid 8 1/V
            {bench: the PMOS mirror M3, M4 in strong inversion, for matching (V_GS - V_th about 0.25 V)}
        finger_max_um 10 um
            {bench: widths split into fingers of at most 10 um}
        rb_probe_l_um {2 20} um
            {bench: the two resistor lengths that give R = R_0 + r L at each corner}
        rb_probe_v 0.1 V
            {bench: the voltage on the probed resistors, about V_RB}
        msu {dev nfet_01v8 W 1 L 0.5 nf 1 m 1} {}
            {bench: the start-up device: drives VBN from VDD while sug is high}
        msp {dev pfet_01v8 W 0.42 L 8 nf 1 m 1} {}
            {bench: a weak pull-up of sug, always on}
        msn_units 1 {}
            {bench: MSN is one finger of M1 (same W/nf and L): it sinks about I/nf1 once the bias runs, far more than MSP gives, so sug falls and MSU is off}
        solve_steps 30 {}
            {bench: bisection steps of the prediction's current (I within 1e-9 of its span)}
        predict_pct 30 %
            {plan, section 1 (every prediction held against ngspice): I and gm of M1 within 30 % at tt 27 C}
        timeout_s 600 s
            {bench: the resistor runs' time-out}
    }
    apply {{table} {
        foreach {name value unit source} $table {
            variable $name $value
        }
    } ::cs::size} $conditions
    # resistor kinds of -rbias and the device each means
    variable rkinds {res_xhigh_po res_xhigh_po_0p69 res_xhigh_po_0p69 res_xhigh_po_0p69
        res_xhigh_po_0p35 res_xhigh_po_0p35}
}

# cs::size WHAT ?option value ...? -- size a cell: constgm (the others are
# not built yet).
proc cs::size {what args} {
    switch -- $what {
        constgm {return [cs::size::constgm {*}$args]}
        comparator - relaxosc {cs::fail "size: $what is not built yet (signoff/pending)"}
    }
    cs::fail "size: unknown cell '$what' (constgm)"
}

# cs::size::si WHAT VALUE -- VALUE with an SI suffix (f p n u m k) as a
# number; stops unless it is a positive number.
proc cs::size::si {what value} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} $value -> num suf]} {
        cs::fail "size: $what is not a number: '$value'"
    }
    set x [format %.10g [expr {$num * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3} $suf]}]]
    if {$x <= 0} {cs::fail "size: $what must be above 0: '$value'"}
    return $x
}

# cs::size::locked_corners ?PATH? -- the corners of the locked
# specification (default signoff/stage.limits.toml): a list of dicts name,
# process, temp, res (nom, low or high).
proc cs::size::locked_corners {{path ""}} {
    if {$path eq ""} {set path [file join [cs::root] signoff stage.limits.toml]}
    set out {}
    set cur ""
    foreach line [split [cs::read_text $path "limits file"] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> kind]} {
            if {$cur ne ""} {lappend out $cur}
            set cur [expr {$kind eq "corner" ? [dict create res nom] : ""}]
            continue
        }
        if {$cur ne "" && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> k v]} {
            dict set cur $k $v
        }
    }
    if {$cur ne ""} {lappend out $cur}
    foreach c $out {
        foreach k {name process temp} {
            if {![dict exists $c $k]} {cs::fail "size: a corner of '$path' has no $k"}
        }
    }
    if {![llength $out]} {cs::fail "size: '$path' has no corner"}
    return $out
}

# cs::size::held NAME PREDICTED SIMULATED ?PCT? -- "" when PREDICTED lies
# within PCT % (default predict_pct) of SIMULATED, else a line that says
# by how much it misses; stops when either is not a number.
proc cs::size::held {name pred sim {pct ""}} {
    variable predict_pct
    if {$pct eq ""} {set pct $predict_pct}
    cs::bench::check_number "$name predicted" $pred
    cs::bench::check_number "$name simulated" $sim
    if {$sim == 0} {cs::fail "$name simulated is 0"}
    set dev [expr {($pred - $sim) / abs($sim) * 100.0}]
    if {abs($dev) <= $pct} {return ""}
    return [format "%s predicted %s, simulated %s: %+.2f %% (limit %s %%)" $name $pred $sim $dev $pct]
}

# cs::size::grid X -- X (um) on the kit's grid, to the nearest point.
proc cs::size::grid {x} {
    set g [cs::kit::grid]
    return [format %.2f [expr {round($x / $g) * $g}]]
}

# cs::size::fingers W -- {W nf}: W split into the fewest fingers of at
# most finger_max_um, each on the grid (W the sum).
proc cs::size::fingers {w} {
    variable finger_max_um
    set nf [expr {max(1, int(ceil($w / $finger_max_um - 1e-9)))}]
    set wf [grid [expr {$w / $nf}]]
    if {$wf < 0.42} {set wf 0.42}
    return [list [format %.2f [expr {$wf * $nf}]] $nf]
}

# cs::size::diode DEV CORNER TEMP L KEY VALUE DIR -- cs::lut of a
# diode-connected device (V_DS = V_GS) at KEY (gmid or idw) = VALUE.
proc cs::size::diode {dev corner temp l key value dir} {
    set vds 0.9
    for {set i 0} {$i < 8} {incr i} {
        set p [cs::lut $dev -corner $corner -temp $temp -L $l -$key $value -vds $vds -dir $dir]
        if {abs([dict get $p vgs] - $vds) < 1e-4} break
        set vds [dict get $p vgs]
    }
    return $p
}

# cs::size::branch SZ CORNER TEMP I RB DIR -- the relation's two sides at
# current I (A) for the sizes SZ (dict w1 w2 w4 l lp dev_n dev_p): a dict
# vgs1 vgs2 vsg4 vrb gm1 (S) and f = vgs1 - vgs2 - I RB (V).
proc cs::size::branch {sz corner temp i rb dir} {
    set ua [expr {$i * 1e6}]
    set m1 [diode [dict get $sz dev_n] $corner $temp [dict get $sz l] idw [expr {$ua / [dict get $sz w1]}] $dir]
    set m4 [diode [dict get $sz dev_p] $corner $temp [dict get $sz lp] idw [expr {$ua / [dict get $sz w4]}] $dir]
    set vrb [expr {$i * $rb}]
    set vds2 [expr {$cs::bench::vdd - [dict get $m4 vgs] - $vrb}]
    set m2 [cs::lut [dict get $sz dev_n] -corner $corner -temp $temp -L [dict get $sz l] \
                -idw [expr {$ua / [dict get $sz w2]}] -vds $vds2 -vsb $vrb -dir $dir]
    return [dict create vgs1 [dict get $m1 vgs] vgs2 [dict get $m2 vgs] vsg4 [dict get $m4 vgs] \
                vrb $vrb vds2 $vds2 gm1 [expr {[dict get $m1 gm_id] * $i}] gm_id1 [dict get $m1 gm_id] \
                f [expr {[dict get $m1 vgs] - [dict get $m2 vgs] - $vrb}]]
}

# cs::size::solve_current SZ CORNER TEMP RB IREF DIR -- the current I (A)
# where the relation holds for the sizes SZ and R_b = RB (ohm), found by
# bisection in the logarithm of I between IREF/2 and 2 IREF (the plan
# expects x0.8 to x1.65 over the corners); with the branch values there.
# Stops when the relation has no root in that span.
proc cs::size::solve_current {sz corner temp rb iref dir} {
    variable solve_steps
    set lo [expr {log($iref / 2.0)}]
    set hi [expr {log($iref * 2.0)}]
    set flo [dict get [branch $sz $corner $temp [expr {exp($lo)}] $rb $dir] f]
    set fhi [dict get [branch $sz $corner $temp [expr {exp($hi)}] $rb $dir] f]
    if {$flo * $fhi > 0} {
        cs::fail "size: constgm: at $corner [cs::char::num $temp] C the relation V_GS1 - V_GS2 = I R_b has no root between [cs::char::num [expr {exp($lo) * 1e6}]] and [cs::char::num [expr {exp($hi) * 1e6}]] uA"
    }
    for {set n 0} {$n < $solve_steps} {incr n} {
        set mid [expr {($lo + $hi) / 2.0}]
        set fm [dict get [branch $sz $corner $temp [expr {exp($mid)}] $rb $dir] f]
        if {$fm * $flo > 0} {
            set lo $mid
            set flo $fm
        } else {
            set hi $mid
        }
    }
    set i [expr {exp(($lo + $hi) / 2.0)}]
    return [dict merge [dict create i $i] [branch $sz $corner $temp $i $rb $dir]]
}

# cs::size::rb_deck CORNER RES TEMPS DEV -- a deck that prints the
# resistance of DEV at each probe length and temperature: rb_A_T (ohm),
# A the index of the length, T of the temperature.
proc cs::size::rb_deck {corner res temps dev} {
    variable rb_probe_l_um
    variable rb_probe_v
    set model [dict get [cs::kit::device $dev] model]
    set d "* cs::size: $dev at $corner, resistors $res\n.lib \"[cs::kit::path models]\" $corner\n"
    if {$res ne "nom"} {append d ".include \"[cs::kit::res_skew $res]\"\n"}
    foreach l $rb_probe_l_um a {0 1} {
        append d "vr$a r$a 0 $rb_probe_v\nxr$a r$a 0 0 $model L=$l m=1\n"
    }
    append d ".control\nset num_threads=1\n"
    foreach t $temps ti [lsearch -all $temps *] {
        append d "option temp=[cs::char::num $t]\nop\n"
        foreach a {0 1} {
            append d "let rb_${a}_$ti = $rb_probe_v / abs(i(vr$a))\nprint rb_${a}_$ti\n"
        }
    }
    append d "quit 0\n.endc\n.end\n"
    return $d
}

# cs::size::rb_lines CORNERS DEV OUTDIR J -- R = R_0 + r L of DEV (ohm,
# ohm/um) at each corner of CORNERS (dicts of locked_corners) and at tt
# 27 C: a dict "PROCESS,RES,TEMP" -> {R0 r}, from one ngspice run per
# process and resistor skew.
proc cs::size::rb_lines {corners dev outdir j} {
    variable rb_probe_l_um
    variable timeout_s
    set groups [dict create tt,nom {27}]
    foreach c $corners {
        dict lappend groups [dict get $c process],[dict get $c res] [dict get $c temp]
    }
    set jobs {}
    dict for {key temps} $groups {
        lassign [split $key ,] p res
        set temps [lsort -real -unique $temps]
        lappend jobs [dict create dir [file join $outdir rb_${p}_$res] deck [rb_deck $p $res $temps $dev] \
                          key $key temps $temps]
    }
    set lines [dict create]
    lassign $rb_probe_l_um l0 l1
    foreach job [cs::ngspice::run_all $jobs $j $timeout_s] {
        set names {}
        foreach ti [lsearch -all [dict get $job temps] *] {lappend names rb_0_$ti rb_1_$ti}
        dict set job figures $names
        set job [cs::ngspice::result $job -measures void]
        if {[dict get $job problem] ne ""} {
            cs::fail "size: resistor run [file tail [dict get $job dir]]: [dict get $job problem]"
        }
        foreach t [dict get $job temps] ti [lsearch -all [dict get $job temps] *] {
            set r0 [dict get $job values rb_0_$ti]
            set r1 [dict get $job values rb_1_$ti]
            set slope [expr {($r1 - $r0) / ($l1 - $l0)}]
            dict set lines [dict get $job key],[cs::char::num $t] [list [expr {$r0 - $slope * $l0}] $slope]
        }
    }
    return $lines
}

# cs::size::constgm_options ARGS -- the checked options of cs::size constgm.
proc cs::size::constgm_options {argv} {
    variable rkinds
    set o [cs::options "size constgm" [dict create iref 20u gmid 14 rbias res_xhigh_po startup yes \
              k 4 L 1 char build/char out build/size corners all j 2] $argv]
    dict set o iref_a [si -iref [dict get $o iref]]
    cs::bench::check_number "size: -gmid" [dict get $o gmid]
    if {[dict get $o gmid] <= 0} {cs::fail "size: -gmid must be above 0: '[dict get $o gmid]'"}
    if {![dict exists $rkinds [dict get $o rbias]]} {
        cs::fail "size: -rbias: unknown resistor kind '[dict get $o rbias]' ([join [dict keys $rkinds] {, }])"
    }
    dict set o rdev [dict get $rkinds [dict get $o rbias]]
    if {[dict get $o startup] ni {yes no}} {
        cs::fail "size: -startup is yes or no, not '[dict get $o startup]'"
    }
    if {![string is integer -strict [dict get $o k]] || [dict get $o k] < 2} {
        cs::fail "size: -k must be an integer of 2 or more: '[dict get $o k]'"
    }
    cs::bench::check_number "size: -L" [dict get $o L]
    if {![string is integer -strict [dict get $o j]] || [dict get $o j] < 1} {
        cs::fail "size: -j must be a positive integer: '[dict get $o j]'"
    }
    set all [locked_corners]
    if {[dict get $o corners] eq "all"} {
        dict set o corner_list $all
    } else {
        set names [lmap c $all {dict get $c name}]
        foreach n [dict get $o corners] {
            if {$n ni $names} {cs::fail "size: -corners: '$n' is not a corner of the specification"}
        }
        dict set o corner_list [lmap c $all {expr {[dict get $c name] in [dict get $o corners] ? $c : [continue]}}]
    }
    return $o
}

# cs::size::constgm ?option value ...? -- see the file's header. Returns
# the dict written to constgm.json.
proc cs::size::constgm {args} {
    variable mirror_gmid
    variable msu
    variable msp
    variable msn_units
    set o [constgm_options $args]
    set iref [dict get $o iref_a]
    set dir [dict get $o char]
    set l [dict get $o L]
    set k [dict get $o k]
    set devn nfet_01v8
    set devp pfet_01v8
    set rdev [dict get $o rdev]
    # M1 at the wanted gm/ID, tt 27 C
    if {[catch {diode $devn tt 27 $l gmid [dict get $o gmid] $dir} m1]} {
        regsub {^coordsize: } $m1 {} why
        cs::fail "size: constgm: -gmid [dict get $o gmid] at tt 27 C, L $l um: $why"
    }
    lassign [fingers [expr {$iref * 1e6 / [dict get $m1 id_w]}]] w1 nf1
    set wf1 [expr {$w1 / $nf1}]
    set w2 [format %.2f [expr {$k * $w1}]]
    set nf2 [expr {$k * $nf1}]
    # the mirror at mirror_gmid
    set m4 [diode $devp tt 27 $l gmid $mirror_gmid $dir]
    lassign [fingers [expr {$iref * 1e6 / [dict get $m4 id_w]}]] w4 nf4
    set sz [dict create w1 $w1 w2 $w2 w4 $w4 l $l lp $l dev_n $devn dev_p $devp]
    # R_b at iref: V_GS1 - V_GS2 with V_SB2 = V_RB, iterated
    set rb 0.0
    for {set n 0} {$n < 20} {incr n} {
        set b [branch $sz tt 27 $iref $rb $dir]
        set new [expr {([dict get $b vgs1] - [dict get $b vgs2]) / $iref}]
        if {$new <= 0} {cs::fail "size: constgm: V_GS1 <= V_GS2 at K $k: no R_b"}
        if {abs($new - $rb) < 1e-3 * $new} {set rb $new; break}
        set rb $new
    }
    # the resistor's lines from ngspice, its length on the grid
    set corners [dict get $o corner_list]
    set rundir [file join [file normalize [dict get $o out]] .run]
    set lines [rb_lines $corners $rdev $rundir [dict get $o j]]
    lassign [dict get $lines tt,nom,27] r0 slope
    set kd [cs::kit::device $rdev]
    set lrb [grid [expr {($rb - $r0) / $slope}]]
    if {$lrb < [dict get $kd lmin]} {
        cs::fail "size: constgm: R_b [cs::char::num $rb] ohm needs $lrb um of $rdev, below its [dict get $kd lmin] um"
    }
    set sq [format %.10g [expr {$lrb / [dict get $kd w]}]]
    if {$sq > [dict get $kd sqmax]} {
        cs::fail "size: constgm: R_b [cs::char::num $rb] ohm needs $sq squares of $rdev, above its [dict get $kd sqmax]"
    }
    set rb_drawn [expr {$r0 + $slope * $lrb}]
    # predictions: tt 27 C, then every corner
    set typ [solve_current $sz tt 27 $rb_drawn $iref $dir]
    set preds {}
    foreach c $corners {
        lassign [dict get $lines [dict get $c process],[dict get $c res],[cs::char::num [dict get $c temp]]] cr0 cslope
        set rbc [expr {$cr0 + $cslope * $lrb}]
        set p [solve_current $sz [dict get $c process] [dict get $c temp] $rbc $iref $dir]
        lappend preds [dict create corner [dict get $c name] process [dict get $c process] \
            temp [dict get $c temp] res [dict get $c res] rb_ohm [cs::char::num $rbc] \
            i_ua [cs::char::num [expr {[dict get $p i] * 1e6}]] \
            gm1_us [cs::char::num [expr {[dict get $p gm1] * 1e6}]] \
            vgs1 [cs::char::num [dict get $p vgs1]] vgs2 [cs::char::num [dict get $p vgs2]] \
            vrb [cs::char::num [dict get $p vrb]] \
            ratio [format %.3f [expr {[dict get $p i] / [dict get $typ i]}]]]
    }
    # the sizing dict of the bias cell
    set msn [dict create dev $devn W [format %.2f [expr {$wf1 * $msn_units}]] L $l nf $msn_units m 1]
    set bias [dict create kit sky130 cell bias ports {VDD VSS VBP VBN VRB} k $k \
        iref_ua [cs::char::num [expr {$iref * 1e6}]] \
        core [dict create \
            m1 [dict create dev $devn W $w1 L $l nf $nf1 m 1] \
            m2 [dict create dev $devn W $w2 L $l nf $nf2 m 1] \
            m3 [dict create dev $devp W $w4 L $l nf $nf4 m 1] \
            m4 [dict create dev $devp W $w4 L $l nf $nf4 m 1] \
            rb [dict create dev $rdev sq $sq m 1]]]
    if {[dict get $o startup] eq "yes"} {
        dict set bias startup [dict create msu $msu msp $msp msn $msn]
    }
    cs::sizing::validate $bias
    set result [dict create \
        command "cs::size constgm $args" \
        relation "V_GS1(I) - V_GS2(I) = I R_b; M1 diode at gm/ID [dict get $o gmid], M2 = K M1 with V_SB2 = I R_b, V_DS2 = VDD - V_SG4 - I R_b; 1:1 PMOS mirror" \
        iref_ua [cs::char::num [expr {$iref * 1e6}]] gmid [dict get $o gmid] k $k \
        rb_ohm [cs::char::num $rb] rb_drawn_ohm [cs::char::num $rb_drawn] rb_len_um $lrb rb_dev $rdev \
        typ [dict create i_ua [cs::char::num [expr {[dict get $typ i] * 1e6}]] \
                 gm1_us [cs::char::num [expr {[dict get $typ gm1] * 1e6}]] \
                 vgs1 [cs::char::num [dict get $typ vgs1]] vgs2 [cs::char::num [dict get $typ vgs2]] \
                 vsg4 [cs::char::num [dict get $typ vsg4]] vrb [cs::char::num [dict get $typ vrb]] \
                 vds2 [cs::char::num [dict get $typ vds2]]] \
        sizing $bias predictions $preds]
    set out [file normalize [dict get $o out]]
    set json [json_text $result]
    set size [sizing_text $bias "cs::size constgm $args"]
    cs::write_atomic [file join $out constgm.json] $json
    cs::write_atomic [file join $out bias.size] $size
    file delete -force $rundir
    return $result
}

# cs::size::report RESULT -- constgm's result as text: the sizes, the
# typical point, and a line per corner of the predictions with the
# greatest and least current named.
proc cs::size::report {r} {
    set t "constgm: iref [dict get $r iref_ua] uA, gm/ID [dict get $r gmid], K [dict get $r k]\n"
    dict for {section roles} [dict filter [dict get $r sizing] key core startup] {
        dict for {role spec} $roles {
            append t [format "  %-4s %s\n" $role [join [lmap {key v} $spec {string cat $key " " $v}] {, }]]
        }
    }
    append t "  R_b [dict get $r rb_ohm] ohm solved, [dict get $r rb_drawn_ohm] ohm drawn ([dict get $r rb_len_um] um of [dict get $r rb_dev])\n"
    set typ [dict get $r typ]
    append t "  tt 27 C: I [dict get $typ i_ua] uA, gm1 [dict get $typ gm1_us] uS, V_GS1 [dict get $typ vgs1] V,\
 V_GS2 [dict get $typ vgs2] V, V_SG4 [dict get $typ vsg4] V, V_RB [dict get $typ vrb] V, V_DS2 [dict get $typ vds2] V\n"
    append t [format "  %-14s %9s %9s %7s %9s\n" corner I_uA gm1_uS x_tt R_b_ohm]
    set preds [dict get $r predictions]
    foreach p $preds {
        append t [format "  %-14s %9s %9s %7s %9s\n" [dict get $p corner] [dict get $p i_ua] \
                      [dict get $p gm1_us] [dict get $p ratio] [dict get $p rb_ohm]]
    }
    set sorted [lsort -command {apply {{a b} {expr {[dict get $a i_ua] < [dict get $b i_ua] ? -1 : [dict get $a i_ua] > [dict get $b i_ua]}}}} $preds]
    set lo [lindex $sorted 0]
    set hi [lindex $sorted end]
    append t "  greatest I: [dict get $hi corner] [dict get $hi i_ua] uA (x[dict get $hi ratio]); least: [dict get $lo corner] [dict get $lo i_ua] uA (x[dict get $lo ratio])\n"
    return $t
}

# cs::size::sizing_text DICT HOW -- a sizing dict as the text of a .size
# file, with a header naming the command that wrote it.
proc cs::size::sizing_text {d how} {
    set t "# Generated by $how (lib/coordsize/size.tcl), its only writer.\n"
    append t "# Bias cell sizing; units: um, squares, uA.\n"
    dict for {key v} $d {
        if {$key in {core startup}} {
            append t "$key \{\n"
            dict for {role spec} $v {append t "    $role [list $spec]\n"}
            append t "\}\n"
        } else {
            append t "$key [list $v]\n"
        }
    }
    return $t
}

# cs::size::json_text RESULT -- constgm.json's text (tcllib json::write).
proc cs::size::json_text {r} {
    package require json::write
    set str {apply {{v} {
        if {[string is double -strict $v]} {return $v}
        return [json::write string $v]
    }}}
    set obj {apply {{str d} {
        set pairs {}
        dict for {k v} $d {lappend pairs $k [{*}$str $v]}
        return [json::write object {*}$pairs]
    }}}
    set pairs {}
    foreach key {command relation iref_ua gmid k rb_ohm rb_drawn_ohm rb_len_um rb_dev} {
        lappend pairs $key [{*}$str [dict get $r $key]]
    }
    lappend pairs typ [{*}$obj $str [dict get $r typ]]
    set sz {}
    dict for {key v} [dict get $r sizing] {
        if {$key in {core startup}} {
            set roles {}
            dict for {role spec} $v {lappend roles $role [{*}$obj $str $spec]}
            lappend sz $key [json::write object {*}$roles]
        } else {
            lappend sz $key [{*}$str $v]
        }
    }
    lappend pairs sizing [json::write object {*}$sz]
    lappend pairs predictions [json::write array {*}[lmap p [dict get $r predictions] {{*}$obj $str $p}]]
    return "[json::write object {*}$pairs]\n"
}
