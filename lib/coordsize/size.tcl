# size.tcl -- cs::size: cells sized from the gm/ID tables (cs::lut).
#
#   cs::size constgm ?-iref 20u? ?-gmid 14? ?-rbias res_xhigh_po? ?-startup yes?
#       ?-k 4? ?-L 1? ?-char build/char? ?-out build/size? ?-corners {...}? ?-j 2?
#   cs::size -help, cs::size constgm -help, cs::size comparator -help
#       the options, their defaults and units (constgm_table, cmp_table)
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
    namespace export constgm current locked_corners held report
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
        settle_steps 12 {}
            {bench: runs of the look-up at the finger width drawn (cs::size::settle); a device's width settles on the grid in 2 to 4 (make views, 2026-12-21)}
        settle_pct 0.5 %
            {bench: a finger width drawn within this of the one looked up stands (9.96 against 10 um, a device that swings between two finger counts); the tables' I_D/W moves far less than that over it}
        settle_from_um 2 um
            {bench: the finger width of a device's first look-up, the middle of cs::char's widths}
        predict_pct 30 %
            {plan, section 1 (every prediction held against ngspice): I and gm of M1 within 30 % at tt 27 C}
        timeout_s 600 s
            {bench: the resistor runs' time-out}
    }
    cs::conditions_vars ::cs::size $conditions
    # resistor kinds of -rbias and the device each means
    variable rkinds {res_xhigh_po res_xhigh_po_0p69 res_xhigh_po_0p69 res_xhigh_po_0p69
        res_xhigh_po_0p35 res_xhigh_po_0p35}
    # the options of cs::size constgm: name, default, unit, meaning (the
    # defaults of the call and its usage text, cs::size constgm -help)
    variable constgm_table {
        iref 20u A {the bias current at tt 27 C, with its unit: 20u or 20uA (a bare number is refused)}
        gmid 14 1/V {gm/ID of M1 at tt 27 C}
        rbias res_xhigh_po {} {R_b's resistor: res_xhigh_po (the 0.69 um one), res_xhigh_po_0p69 or res_xhigh_po_0p35}
        startup yes {} {yes: with the start-up (MSU, MSP, MSN); no: without}
        k 4 {} {M2 is K units of M1, an integer of 2 or more}
        L 1 um {L of M1 to M4}
        char build/char {} {folder of the gm/ID tables (cs::char)}
        out build/size {} {folder of constgm.json and bias.size}
        corners all {} {the specification's corners to predict (names of signoff/stage.limits.toml), or all}
        j 2 {} {ngspice runs at once (the resistor runs), one thread each}
    }
}

# cs::size WHAT ?option value ...? -- size a cell: constgm or comparator
# (relaxosc is not built yet). With -help: prints the usage (of the cell
# when one is named) and runs nothing.
proc cs::size {what args} {
    if {[cs::wants_help $what]} {
        puts -nonewline [cs::size::usage]
        return
    }
    switch -- $what {
        constgm - comparator {
            if {[cs::wants_help $args]} {
                puts -nonewline [cs::size::usage $what]
                return
            }
            return [cs::size::$what {*}$args]
        }
        relaxosc {cs::fail "size: $what is not built yet (signoff/pending)"}
    }
    cs::fail "size: unknown cell '$what' (constgm, comparator)"
}

# cs::size::usage ?CELL? -- the usage text of cs::size CELL (constgm or
# comparator), or of cs::size with each cell's call line.
proc cs::size::usage {{cell ""}} {
    variable constgm_table
    variable cmp_table
    switch -- $cell {
        constgm {
            lassign [iref_range] lo hi why_lo why_hi
            return [cs::usage "cs::size constgm ?option value ...?" \
                "the constant-gm bias with its start-up, sized from the gm/ID tables: writes OUT/constgm.json (sizes, R_b, predicted I and gm of M1 at each corner) and OUT/bias.size" \
                $constgm_table "  -iref is taken from $lo to $hi uA: under $lo uA $why_lo; above $hi uA $why_hi"]
        }
        comparator {
            return [cs::usage "cs::size comparator ?option value ...?" \
                "the four-stage comparator, sized from the gm/ID tables and the bias's sizing: writes OUT/comparator.json (stages, predicted delay and current) and OUT/comparator.size" \
                $cmp_table "  -itail: each tail from half a finger of the bias's M1 (the tails are whole fingers of it) to [expr {$cs::size::cmp_limit_ua - $cs::size::out_idd_ua}] uA (the comparator's $cs::size::cmp_limit_ua uA at tt 27 C less the output stage's $cs::size::out_idd_ua uA)"]
        }
        "" {
            return "cs::size CELL ?option value ...?\nsize a cell from the gm/ID tables (cs::char) and write its sizing dict\n  constgm      the constant-gm bias (cs::size constgm -help)\n  comparator   the threshold comparator (cs::size comparator -help)\n  relaxosc     not built yet (signoff/pending)\n"
        }
    }
    cs::fail "size: unknown cell '$cell' (constgm, comparator)"
}

# cs::size::current WHO OPT VALUE RANGE -- the current VALUE in A. A
# current is a number with its unit: an SI prefix (f p n u m), A, or both
# (20u, 20uA, 2e-5A). RANGE is {MIN_UA MAX_UA WHY_MIN WHY_MAX}: the least
# and the most current taken (uA) and where each comes from. Stops with
# one line "size: WHO: OPT ..." on a number without a unit, a value that
# is not a current, or one outside RANGE (the limit it passes and why).
proc cs::size::current {who opt value range} {
    lassign $range lo hi why_lo why_hi
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)(A?)$} $value -> num pre a]} {
        cs::fail "size: $who: $opt '$value' is not a current: give a number and its unit, as 20u or 20uA for 20 uA"
    }
    if {$pre eq "" && $a eq ""} {
        cs::fail "size: $who: $opt '$value' has no unit: a bare number would be A; give ${num}u or ${num}uA for $num uA"
    }
    set ua [expr {$num * [dict get {"" 1e6 f 1e-9 p 1e-6 n 1e-3 u 1.0 m 1e3} $pre]}]
    if {$ua < $lo * (1 - 1e-9)} {
        cs::fail "size: $who: $opt $value ([format %.4g $ua] uA) is under $lo uA: $why_lo"
    }
    if {$ua > $hi * (1 + 1e-9)} {
        cs::fail "size: $who: $opt $value ([format %.4g $ua] uA) is above $hi uA: $why_hi"
    }
    return [format %.10g [expr {$ua * 1e-6}]]
}

# cs::size::iref_range -- {MIN_UA MAX_UA WHY_MIN WHY_MAX} of constgm's
# -iref; the plan's 20 uA lies inside. The most: the stage's supply
# current (specification row supply_current, 350 uA at every corner) as
# the plan counts it (cmp_budget): the bias's two branches, its two
# threshold legs and the ramp source, 5 I at the plan's greatest bias
# factor x1.65 (kx_span), and the logic's 20 uA x1.36 leave no current
# for the comparator above (350 - 27.2) / (5 x 1.65) = 39.12 uA (to
# 0.01 uA, down). The least: at the plan's least factor x0.8 the bias
# must still carry the 1 uA (bias_op_min_ua) under which the bias checks
# read the zero-current state: 1 / 0.8 = 1.25 uA (to 0.01 uA, up).
proc cs::size::iref_range {} {
    variable stage_limit_ua
    variable logic_ua
    variable logic_x
    lassign $cs::bench::kx_span kx_lo kx_hi
    set logic [expr {$logic_ua * $logic_x}]
    set hi [expr {floor(($stage_limit_ua - $logic) / (5 * $kx_hi) * 100 + 1e-9) / 100.0}]
    set lo [expr {ceil($cs::bench::bias_op_min_ua / $kx_lo * 100 - 1e-9) / 100.0}]
    return [list [format %.10g $lo] [format %.10g $hi] \
        "at the plan's least bias factor x$kx_lo it would carry under the $cs::bench::bias_op_min_ua uA that the bias checks read as the zero-current state (bias_op_min_ua)" \
        "the bias's branches, its threshold legs and the ramp source (5 I at the plan's greatest bias factor x$kx_hi) and the logic's [format %.4g $logic] uA pass the specification's supply_current of $stage_limit_ua uA with nothing left for the comparator"]
}

# cs::size::itail_range BZ BIASFILE -- {MIN_UA MAX_UA WHY_MIN WHY_MAX} of
# each of the comparator's -itail, for the bias sizing BZ (read from
# BIASFILE). The least: half a finger of the bias's M1, as the tails are
# whole fingers of it, rounded to the nearest, and under half a finger the
# nearest is none. The most: the comparator's 85 uA at tt 27 C
# (cmp_limit_ua, plan, section 1 budgets) less the output stage's 2.5 uA
# (out_idd_ua): one tail that alone fills it.
proc cs::size::itail_range {bz biasfile} {
    variable cmp_limit_ua
    variable out_idd_ua
    set m1 [dict get $bz core m1]
    set finger [expr {[dict get $bz iref_ua] / double([dict get $m1 nf])}]
    set lo [format %.4g [expr {$finger / 2.0}]]
    set hi [format %.4g [expr {$cmp_limit_ua - $out_idd_ua}]]
    return [list $lo $hi \
        "the tails are whole fingers of the bias's M1 ([format %.4g $finger] uA each in $biasfile), and under half a finger the nearest whole number of fingers is none" \
        "one tail with the output stage's $out_idd_ua uA would fill the comparator's $cmp_limit_ua uA at tt 27 C (plan, section 1 budgets)"]
}

# cs::size::step WHO NAME O KEYS SCRIPT -- SCRIPT's result, run in the
# caller; when SCRIPT stops, stop with one line that names the step NAME
# of cs::size WHO, the options KEYS of O that led to it, with their values,
# and SCRIPT's own line.
proc cs::size::step {who name o keys script} {
    if {[catch {uplevel 1 $script} r]} {
        regsub {^coordsize: } [lindex [split $r \n] 0] {} why
        regsub "^size: ($who: )?" $why {} why
        set given [join [lmap k $keys {list -$k [dict get $o $k]}]]
        cs::fail "size: $who: step '$name' failed with $given: $why"
    }
    return $r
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

# cs::size::bias_predictions PATH ?WHO? -- the bias predictions of a
# constgm.json (cs::size constgm): a dict corner name -> that corner's
# prediction (a dict: corner, res, rb_ohm, i_ua, gm1_us, ...). Stops with
# one line that starts with WHO (default "constgm.json") on a missing or
# unreadable file, text that is not JSON, no "predictions" list or an
# empty one, or a prediction without a corner.
proc cs::size::bias_predictions {path {who constgm.json}} {
    package require json
    set text [cs::read_text $path "constgm.json"]
    if {[catch {json::json2dict $text} d]} {cs::fail "$who '$path' is not JSON"}
    if {[catch {dict exists $d predictions} has] || !$has || [catch {llength [dict get $d predictions]} n] || !$n} {
        cs::fail "$who '$path' holds no bias predictions"
    }
    set out [dict create]
    set k 0
    foreach p [dict get $d predictions] {
        incr k
        if {[catch {dict get $p corner} name]} {cs::fail "$who '$path': prediction $k has no corner"}
        dict set out $name $p
    }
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

# cs::size::finger_w SPEC -- the finger width (um) of a sizing entry: W / nf.
proc cs::size::finger_w {spec} {
    return [expr {[dict get $spec W] / double([dict get $spec nf])}]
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

# cs::size::settle WHAT VAR SCRIPT -- {W nf} of a device looked up at its
# own finger width: SCRIPT, run in the caller, looks the device up at the
# finger width in the caller's variable VAR (um) and returns the {W nf} it
# draws (cs::size::fingers); VAR takes W / nf and SCRIPT runs again until
# the finger width it draws stands within one grid step, or within
# settle_pct of it, of the one it was looked up at (VAR then holds the
# width of the last look-up: rounding can swing between two neighbouring
# grid points, and a wide device between two finger counts, 9.96 and 10 um
# at 130 and 131 fingers). Stops with one line that names WHAT and the
# widths tried when it has not settled after settle_steps runs.
proc cs::size::settle {what var script} {
    variable settle_steps
    variable settle_pct
    upvar 1 $var wf
    set tried {}
    for {set n 0} {$n < $settle_steps} {incr n} {
        lassign [uplevel 1 $script] w nf
        set new [grid [expr {$w / double($nf)}]]
        if {abs($new - $wf) <= max([cs::kit::grid] * 1.001, $wf * $settle_pct / 100.0)} {return [list $w $nf]}
        lappend tried [cs::char::num $wf]
        set wf $new
    }
    cs::fail "$what: its finger width does not settle on the [cs::kit::grid] um grid: looked up at [join $tried {, }] um"
}

# cs::size::diode DEV CORNER TEMP L WF KEY VALUE DIR -- cs::lut of a
# diode-connected device (V_DS = V_GS) of finger width WF at KEY (gmid or
# idw) = VALUE.
proc cs::size::diode {dev corner temp l wf key value dir} {
    set vds 0.9
    for {set i 0} {$i < 8} {incr i} {
        set p [cs::lut $dev -corner $corner -temp $temp -L $l -W $wf -$key $value -vds $vds -dir $dir]
        if {abs([dict get $p vgs] - $vds) < 1e-4} break
        set vds [dict get $p vgs]
    }
    return $p
}

# cs::size::branch SZ CORNER TEMP I RB DIR -- the relation's two sides at
# current I (A) for the sizes SZ (dict w1 w2 w4, their finger widths wf1
# wf2 wf4, l lp dev_n dev_p; each device looked up at its finger width): a
# dict vgs1 vgs2 vsg4 vrb gm1 (S) and f = vgs1 - vgs2 - I RB (V).
proc cs::size::branch {sz corner temp i rb dir} {
    set ua [expr {$i * 1e6}]
    set m1 [diode [dict get $sz dev_n] $corner $temp [dict get $sz l] [dict get $sz wf1] idw [expr {$ua / [dict get $sz w1]}] $dir]
    set m4 [diode [dict get $sz dev_p] $corner $temp [dict get $sz lp] [dict get $sz wf4] idw [expr {$ua / [dict get $sz w4]}] $dir]
    set vrb [expr {$i * $rb}]
    set vds2 [expr {$cs::bench::vdd - [dict get $m4 vgs] - $vrb}]
    if {[catch {cs::lut [dict get $sz dev_n] -corner $corner -temp $temp -L [dict get $sz l] -W [dict get $sz wf2] \
                    -idw [expr {$ua / [dict get $sz w2]}] -vds $vds2 -vsb $vrb -dir $dir} m2]} {
        regsub {^coordsize: } $m2 {} why
        cs::fail [format "M2 at %.4g uA has V_DS2 = VDD - V_SG4 - I R_b = %.4g V, V_SB2 %.4g V: %s" $ua $vds2 $vrb $why]
    }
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

# cs::size::constgm_options ARGS -- the checked options of cs::size
# constgm, all before any table is read or ngspice run: iref_a (A), rdev,
# corner_list and out (normalised) added.
proc cs::size::constgm_options {argv} {
    variable rkinds
    variable constgm_table
    set o [cs::options "size constgm" [cs::option_defaults $constgm_table] $argv]
    dict set o iref_a [current constgm -iref [dict get $o iref] [iref_range]]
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
    dict set o corner_list [corner_selection [dict get $o corners]]
    dict set o out [cs::out_folder "size: constgm" -out [dict get $o out]]
    return $o
}

# cs::size::corner_selection NAMES -- the locked corners named in NAMES
# (or all of them for "all"), in the specification's order; stops on a
# name that is not one of them.
proc cs::size::corner_selection {names} {
    set all [locked_corners]
    if {$names eq "all"} {return $all}
    set known [lmap c $all {dict get $c name}]
    foreach n $names {
        if {$n ni $known} {cs::fail "size: -corners: '$n' is not a corner of the specification"}
    }
    return [lmap c $all {expr {[dict get $c name] in $names ? $c : [continue]}}]
}

# cs::size::constgm ?option value ...? -- see the file's header. Returns
# the dict written to constgm.json.
proc cs::size::constgm {args} {
    variable mirror_gmid
    variable msu
    variable msp
    variable msn_units
    variable settle_from_um
    set o [constgm_options $args]
    set iref [dict get $o iref_a]
    set dir [dict get $o char]
    set l [dict get $o L]
    set k [dict get $o k]
    set devn nfet_01v8
    set devp pfet_01v8
    set rdev [dict get $o rdev]
    set ua [cs::char::num [expr {$iref * 1e6}]]
    # Each step's failure names the step and the options that led to it.
    # The steps from the tables come before any ngspice run.
    # M1 at gm/ID -gmid, looked up at the finger width it is drawn with
    set wf1 $settle_from_um
    step constgm "M1 at tt 27 C, in fingers for $ua uA" $o {iref gmid L} {
        lassign [settle M1 wf1 {
            set m1 [diode $devn tt 27 $l $wf1 gmid [dict get $o gmid] $dir]
            fingers [expr {$iref * 1e6 / [dict get $m1 id_w]}]
        }] w1 nf1
        # from here on M1's finger as drawn (MSN is one of them)
        set wf1 [expr {$w1 / double($nf1)}]
    }
    step constgm "M2 in fingers for $ua uA" $o {iref gmid k L} {
        set w2 [format %.2f [expr {$k * $w1}]]
        set nf2 [expr {$k * $nf1}]
        cs::sizing::device M1 [dict create dev $devn W $w1 L $l nf $nf1 m 1] nmos
        cs::sizing::device M2 [dict create dev $devn W $w2 L $l nf $nf2 m 1] nmos
    }
    # the mirror at mirror_gmid
    set wf4 $settle_from_um
    step constgm "the mirror M3, M4 at gm/ID $mirror_gmid, tt 27 C" $o {iref L} {
        lassign [settle M4 wf4 {
            set m4 [diode $devp tt 27 $l $wf4 gmid $mirror_gmid $dir]
            fingers [expr {$iref * 1e6 / [dict get $m4 id_w]}]
        }] w4 nf4
        cs::sizing::device M4 [dict create dev $devp W $w4 L $l nf $nf4 m 1] pmos
    }
    # from here on each device is looked up at its finger width as drawn
    # (settle's last look-up was within one grid step of it)
    set sz [dict create w1 $w1 w2 $w2 w4 $w4 wf1 [expr {$w1 / double($nf1)}] wf2 [expr {$w2 / double($nf2)}] \
                wf4 [expr {$w4 / double($nf4)}] \
                l $l lp $l dev_n $devn dev_p $devp]
    # R_b at iref: V_GS1 - V_GS2 with V_SB2 = V_RB, iterated
    set rb [step constgm "R_b at $ua uA, tt 27 C" $o {iref gmid k L} {
        set rb 0.0
        for {set n 0} {$n < 20} {incr n} {
            set b [branch $sz tt 27 $iref $rb $dir]
            set new [expr {([dict get $b vgs1] - [dict get $b vgs2]) / $iref}]
            if {$new <= 0} {cs::fail "V_GS1 <= V_GS2 at K $k: no R_b"}
            if {abs($new - $rb) < 1e-3 * $new} {set rb $new; break}
            set rb $new
        }
        set rb
    }]
    # the span the predictions search (solve_current), at tt 27 C with this
    # R_b: its ends in the tables, so that the prediction at tt 27 C does
    # not stop there after the resistor runs (another corner still can: its
    # R_b comes from those runs)
    step constgm "the predictions' span at tt 27 C, [cs::char::num [expr {$iref * 5e5}]] to [cs::char::num [expr {$iref * 2e6}]] uA with R_b [cs::char::num $rb] ohm" $o {iref gmid k L} {
        foreach i [list [expr {$iref / 2.0}] [expr {$iref * 2.0}]] {branch $sz tt 27 $i $rb $dir}
    }
    # the resistor's lines from ngspice, its length on the grid
    set corners [dict get $o corner_list]
    set rundir [file join [dict get $o out] .run]
    set lines [step constgm "the resistor runs (ngspice)" $o {rbias corners} {
        rb_lines $corners $rdev $rundir [dict get $o j]
    }]
    lassign [dict get $lines tt,nom,27] r0 slope
    set kd [cs::kit::device $rdev]
    set lrb [grid [expr {($rb - $r0) / $slope}]]
    if {$lrb < [dict get $kd lmin]} {
        cs::fail "size: constgm: R_b [cs::char::num $rb] ohm needs $lrb um of $rdev, below its [dict get $kd lmin] um (-iref [dict get $o iref], -rbias [dict get $o rbias])"
    }
    set sq [format %.10g [expr {$lrb / [dict get $kd w]}]]
    if {$sq > [dict get $kd sqmax]} {
        cs::fail "size: constgm: R_b [cs::char::num $rb] ohm needs $sq squares of $rdev, above its [dict get $kd sqmax] (-iref [dict get $o iref], -rbias [dict get $o rbias])"
    }
    set rb_drawn [expr {$r0 + $slope * $lrb}]
    # predictions: tt 27 C, then every corner
    set typ [step constgm "the prediction at tt 27 C" $o {iref gmid k L} {
        solve_current $sz tt 27 $rb_drawn $iref $dir
    }]
    set preds {}
    foreach c $corners {
        lassign [dict get $lines [dict get $c process],[dict get $c res],[cs::char::num [dict get $c temp]]] cr0 cslope
        set rbc [expr {$cr0 + $cslope * $lrb}]
        set p [step constgm "the prediction at [dict get $c name]" $o {iref gmid k L} {
            solve_current $sz [dict get $c process] [dict get $c temp] $rbc $iref $dir
        }]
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
        lookup_w_um [dict create m1 [cs::char::num [dict get $sz wf1]] m2 [cs::char::num [dict get $sz wf2]] m4 [cs::char::num [dict get $sz wf4]]] \
        typ [dict create i_ua [cs::char::num [expr {[dict get $typ i] * 1e6}]] \
                 gm1_us [cs::char::num [expr {[dict get $typ gm1] * 1e6}]] \
                 vgs1 [cs::char::num [dict get $typ vgs1]] vgs2 [cs::char::num [dict get $typ vgs2]] \
                 vsg4 [cs::char::num [dict get $typ vsg4]] vrb [cs::char::num [dict get $typ vrb]] \
                 vds2 [cs::char::num [dict get $typ vds2]]] \
        sizing $bias predictions $preds]
    set out [dict get $o out]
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
    if {[dict exists $r lookup_w_um]} {
        append t "  looked up at the finger widths drawn: [join [lmap {role w} [dict get $r lookup_w_um] {string cat [string toupper $role] " " $w}] {, }] um\n"
    }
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
    set sections [dict keys [dict get $cs::sizing::schemas [dict get $d cell] roles]]
    set t "# Generated by $how (lib/coordsize/size.tcl), its only writer.\n"
    append t "# [dict get $d cell] sizing; units: um, squares, uA.\n"
    dict for {key v} $d {
        if {$key in $sections} {
            append t "$key \{\n"
            dict for {role spec} $v {append t "    $role [list $spec]\n"}
            append t "\}\n"
        } else {
            append t "$key [list $v]\n"
        }
    }
    return $t
}

# cs::size::json_value V -- V as JSON: a number as it is, else a string.
proc cs::size::json_value {v} {
    package require json::write
    if {[string is double -strict $v]} {return $v}
    return [json::write string $v]
}

# cs::size::json_object DICT -- a flat dict as a JSON object of json_value's.
proc cs::size::json_object {d} {
    package require json::write
    set pairs {}
    dict for {k v} $d {lappend pairs $k [json_value $v]}
    return [json::write object {*}$pairs]
}

# cs::size::json_text RESULT -- constgm.json's text (tcllib json::write).
proc cs::size::json_text {r} {
    package require json::write
    set str cs::size::json_value
    set obj {apply {{str d} {cs::size::json_object $d}}}
    set pairs {}
    foreach key {command relation iref_ua gmid k rb_ohm rb_drawn_ohm rb_len_um rb_dev} {
        lappend pairs $key [{*}$str [dict get $r $key]]
    }
    lappend pairs lookup_w_um [{*}$obj $str [dict get $r lookup_w_um]]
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

# ---- cs::size comparator ----
#
#   cs::size comparator ?-stages 4? ?-gain_db {10 10 10 20}? ?-itail {40u 40u 40u 80u}?
#       ?-gmid 14 (or one per stage)? ?-L {0.15 0.15 0.15 0.3} (or one for all)? ?-bias build/size/bias.size?
#       ?-constgm build/size/constgm.json? ?-char build/char? ?-out build/size? ?-corners all? ?-j 2?
#
# Per stage k: I_D = I_tail,k / 2, gm_k = (gm/ID) I_D from the tables at
# L (stage 1 an nfet_01v8_lvt pair, for its headroom at the lowest VREF;
# the others nfet_01v8), W = I_D / (I_D/W) at the stage's own V_DS and
# V_SB (the common modes follow from the loads), R_L,k from
# A_k = gm_k (R_L,k || r_o), A_k = 10^(gain_db/20); R_L in squares of
# res_xhigh_po_0p35 from ngspice runs of the resistor; the tails are whole
# fingers of the bias's M1 (same W/nf and L), so that VBN from the bias
# sets them (I_tail rounded to whole fingers). The load of node k: the
# next pair's C_gg and its Miller C_gd (1 + A_k+1), the own pair's C_dd
# and cnode_ff for the layout's wiring; tau_k = R_L,k C_L,k. Stage 4's
# load drops out_drop_v at balance, so that its hvt clamps set its swing.
# Predicted delay: tau_1 + tau_2 + tau_3, stage 4's lag (cmp_delay: its
# OUTN falling from where it rests before the crossing, stage4_start,
# to where the output PMOS carries dec_ua), the time the cascade's gain
# needs to bring the ramp's overdrive to out_swing_v, and out_ns
# (out_ext_ns after extraction) for the output stage.

namespace eval cs::size {
    namespace export comparator cmp_report cmp_budget
    # name  value  unit  source
    variable cmp_conditions {
        cnode_ff 3.5 fF
            {bench: wiring per signal node; signoff extract of the hand comparator gives 2.2 to 2.9 fF to VSS per stage node plus about 1 fF of coupling}
        out_swing_v 0.4 V
            {bench: stage 4's differential swing that turns the output PMOS on (about its V_th less V_DS headroom)}
        csp_gmid 5 1/V
            {bench: the output PMOS's C_gg read from the tables at gm/ID 5 (strong inversion, where it is once on; pfet_01v8_lvt at L 0.35 um reaches no more than 9.7 at fs 125 C)}
        dec_ua 55 uA
            {bench: the output PMOS's current when dec rises through 0.9 V, where the model puts the decision: 42 to 71 uA over the 19 corners (signoff extract's netlists of 54f343a, VBN from the extracted bias, VREF 0.9 V, the ramp decks with the devices' currents saved, 2026-12-21 02:35 UTC; docs/comparator.md, the model's corners); the decision needs more than the sink's few uA: dec's capacitance is charged through it}
        hdr_drop_v 0.07 V
            {bench: the drop across the output's two header switches (MHDR, MHDF) at that current: their node vcs at 1.70 to 1.75 V when dec crosses (the same runs)}
        out_drop_v 1.18 V
            {bench: stage 4's load drops 1.18 V at balance (I_tail / 2 of the bias's iref): its hvt clamps, not I R_L, then set the swing that turns the output PMOS on, at every corner; explored sizings on signoff extract's netlist with 10 fF, VBN from the extracted bias (docs/comparator.md): 0.49, 0.88, 1.18, 1.54 V gave 1.18, 1.04, 0.99, 0.94 ns at tt 27 C, and 1.54 V a wrong sense (OUT high before the crossing) at ss and sf -40 C (the off side's leakage through R_L turns the output PMOS on before the crossing)}
        out_ns 0.10 ns
            {bench: the output stage (PMOS common source, NAND, inverter) on xschem's netlist with 10 fF on OUT: what remained of the ramp deck's 0.509 ns at tt 27 C, VREF 0.9 V, the ideal VBN at x1.0, after the model of that time's 0.412 ns for the stages (sizing s1, docs/comparator.md); kept with the model of stage 4's start and slew: it predicts the drawn comparator's schematic delay 17 % long (make check-predictions, 2026-12-21 03:13 UTC, docs/comparator.md)}
        out_ext_ns 0.21 ns
            {bench: the same on signoff extract's netlist, with 10 fF on OUT: what remained of the ramp deck's 0.898 ns at tt 27 C, VREF 0.9 V, VBN from the extracted bias, after the model of that time's 0.684 ns for the stages (explored sizing s1, docs/comparator.md); kept with the model of stage 4's start and slew, whose extracted delays it holds within 2.0 % at tt 27 C (make check-predictions, 2026-12-21 03:13 UTC) and within 15 % at the 19 corners (tests/cases/corners_extracted.tsv)}
        vref_typ_v 0.9 V
            {plan, section 1: the typical threshold}
        out_idd_ua 2.5 uA
            {bench: the output stage's share at tt 27 C beside the tails, before the decision (its sink then carries only MCS's leakage; hand estimate)}
        cmp_limit_ua 85 uA
            {plan, section 1 budgets: the comparator that is on gets at most 85 uA at tt 27 C}
        stage_limit_ua 350 uA
            {specification row supply_current (max 350 uA at every corner)}
        logic_ua 20 uA
            {plan, section 1 budgets: latch and logic at most 20 uA at tt 27 C}
        logic_x 1.36 x
            {plan, section 1 budgets: the logic current follows f, up to x1.36 at ss_125_rclow}
        cmp_fixed {
            enable {invp {dev pfet_01v8 W 4 L 0.15 nf 1 m 1} filter {dev res_xhigh_po_0p35 sq 4 m 1} decap {dev nfet_01v8 W 24 L 15 nf 2 m 4} invn {dev nfet_01v8 W 2 L 0.15 nf 1 m 1}
                    run_p {dev pfet_01v8_hvt W 40 L 0.15 nf 4 m 1} run_n {dev nfet_01v8 W 10 L 0.15 nf 2 m 1}}
            output {header {dev pfet_01v8 W 6 L 0.15 nf 1 m 1} header_frzl {dev pfet_01v8_hvt W 6 L 0.15 nf 1 m 1}
                    csp {dev pfet_01v8_lvt W 3 L 0.35 nf 1 m 1} sink {dev nfet_01v8 W 3.2 L 0.5 nf 1 m 1}
                    sink_run {dev nfet_01v8 W 0.42 L 0.15 nf 1 m 1}
                    frzlb_p {dev pfet_01v8 W 0.84 L 0.15 nf 1 m 1} frzlb_n {dev nfet_01v8 W 0.42 L 0.15 nf 1 m 1}
                    reset {dev nfet_01v8 W 0.42 L 0.15 nf 1 m 1} inv1p {dev pfet_01v8 W 2 L 0.15 nf 1 m 1}
                    inv1n {dev nfet_01v8 W 1 L 0.15 nf 1 m 1} nor_p {dev pfet_01v8 W 6 L 0.15 nf 1 m 1}
                    nor_n {dev nfet_01v8 W 1.5 L 0.15 nf 1 m 1}}
            switch {dev nfet_01v8 W 2 L 0.15 nf 1 m 1}
            clamp {dev pfet_01v8_hvt W 1 L 0.15 nf 1 m 1}
            loadsw {dev pfet_01v8_hvt W 6 L 0.15 nf 1 m 1}
            frzl_p {dev pfet_01v8_hvt W 2.2 L 0.15 nf 1 m 1}
            frzl_n {dev nfet_01v8 W 0.42 L 0.15 nf 1 m 1}
            frzl4_p {dev pfet_01v8_hvt W 4.4 L 0.15 nf 1 m 1}
            frzl4_n {dev nfet_01v8 W 0.84 L 0.15 nf 1 m 1}
            preset_n {dev nfet_01v8 W 0.42 L 0.15 nf 1 m 1}
            preset_p {dev pfet_01v8 W 0.42 L 0.15 nf 1 m 1}
        } {}
            {bench: the enable, output, clamp and freeze devices of the hand sizing (docs/comparator.md), kept until they are sized from the tables; but the output PMOS csp, a pfet_01v8_lvt (a lower |V_th|: the explored sizing c3 against c2 decided 0.31 ns sooner after extraction), the output gates that drive OUT's 10 fF: an inverter (dec to decb) at twice the hand sizing's NAND widths and OUT = NOR(decb, FRZ), its series PMOS at twice the width of the earlier output inverter (explored sizings A against g1 for that inverter; with NAND(dec, frzb) and an inverter, OUT rose inside a stop at f = 0.9 in checks/comparator_restart.tcl on the extracted netlist, and with the NOR no OUT edge came inside any stop at tt 27 C, VREF 0.9 V, the delay 0.946 against 0.936 ns, run of 2026-12-20 about 13:56 UTC; docs/review.md, finding L2), the freeze of every stage (trial D, docs/comparator.md: explored variants d1 to d3 on signoff extract's netlist, tt 27 C, VREF 0.9 V, 2026-12-20 16:00 to 16:28 UTC): each load's switch loadsw (pfet_01v8_hvt W 6: at W 2 its on-resistance, about 2 kohm, was a tenth of stage 1's R_L and put the hand sizing's stage 2 and 3 gains at 11.0 dB against their 10 dB; at W 6 t_d was 1.051, 1.160 and 0.984 ns and the restart errors within 1.67, 1.66 and 1.25 % (50 and 500 ns stops) at tt 27 C, ss -40 C x0.8 and ss 125 C x1.65, signoff extract's netlist, ideal VBN, 2026-12-20 about 17:05 UTC), run's NOR run_p / run_n (W 40 nf 4 / W 10 nf 2: run carries about 120 fF of wiring; W 10 / 3 fell 0.11 ns and rose 0.18 ns after FRZ) and each stage's frzl NOR frzl_p / frzl_n (W 2.2 / 0.42: frzl 0.18 ns after run at the stop, 0.20 ns at the release; W 4 / 0.84 gave 0.12 ns and restart errors from -2.09 to +0.46 %, W 2.2 / 0.42 from -1.74 to +0.82 %; stage 4's frzl4_p / frzl4_n at twice that, W 4.4 / 0.84, for its frzl also drives the output's header MHDF across the top cell: at W 2.2 / 0.42 with the headers at W 6, `dec` crossed 0.9 V in the stop's window (sink off, MHDF still on) at ss 125 C x1.65, f = 0.5, -2.30 %, at W 4.4 / 0.84 -0.02 %, explored copy of d4's netlist, 2026-12-20 16:40 UTC), the PMOS of run's NOR, of the frzl NORs and the second header hvt (with EN low at ff 125 C the comparator drew 6.27 uA, 4.88 uA of it through run's NOR's PMOS, 0.62 uA through the frzl NORs', against the 1 uA of the enable rule, and in a 500 ns stop at ff 125 C the second header's leakage raised `dec` to a decision, -4.37 % at f 0.1; with them hvt at the same widths 0.75 uA and errors within 2.30 % (copies of the extracted netlist with VBN from the extracted bias, 2026-12-20 about 18:00 to 18:15 UTC); drawn so: within 1.47 % at tt 27 C, ss -40 C x0.8 and ss 125 C x1.65 (ideal VBN) and 2.30 % at ff 125 C, 0.75 uA with EN low at ff 125 C, 2026-12-20 about 18:35 UTC; the frzl NORs' PMOS at twice the width, drawn, gave 1.32 % at ff 125 C but an enable 10.5 % sooner than settled at ss -40 C, against 10 %, where these give +1.2 %), the second header header_frzl at W 6 and the header at W 6 (in series they are one W 3, main's header: with both at W 3 MCS's source fell to 1.67 V against main's 1.74 V, and MHDF at W 30 brought dec 0.05 ns sooner; explored copies of d3's netlist, tt 27 C, 2026-12-20 16:32 to 16:36 UTC; variant d5 with these: t_d 1.053 ns at tt 27 C, 1.150 at ss -40 C x0.8, restart errors within 1.78 %, docs/comparator.md), the sink's switch sink_run at the least width, W 0.42 (on dec's side of the sink: at W 2 its channel and junctions and nsk's wiring added about 5 fF to dec, 0.07 ns; the same copies), its gate stage 4's frzl inverted by frzlb_p / frzlb_n (W 0.84 / 0.42), so that at a stop the sink goes off after MHDF (with the gate on run the sink went off first and MCS took dec over the inverter's threshold in the stop's window: 3.15 % at ss_125_rclow, f 0.5, within 1.72 % so; copies of the extracted netlist, 2026-12-20 about 21:15 UTC, docs/comparator.md), the sink at 6.4 times the hand sizing's width, W 3.2, so that it takes the lvt MCS's leakage at fs 125 C with stage 4's OUTN still some tens of mV under VDD after an enable (W 1.1 did not: explored sizing s5; at fs 125 C, V_GS 0, MCS leaks 3.28 uA against the W 1.6 sink's 3.87 uA, an ngspice op of the two devices; with W 1.6 and W 2.4 the freshly enabled comparator gave a wrong-sense edge at fs 125 C, with W 3.2 the enable check passed within 0.92 %, at a delay 0.03 ns longer at ss -40 C and ss 125 C rc high: copies of the extracted netlist of trial D, VBN from the extracted bias, 2026-12-20 about 20:50 UTC), the enable inverter invp / invn at W 4 / 2 (at W 0.84 / 0.42, under the gates of run's NOR, the headers, the frzl NORs and the reset, enb took about 2 ns to fall at fs 125 C and run rose 1.7 ns after EN; at W 4 / 2, 0.5 ns; the same copies), and the header MHDR, which keeps the comparator's current with EN low under 1 uA at ff 125 C (docs/comparator.md); each stage's tail switch (nfet_01v8 W 2 L 0.15: about 5 mV at 20 uA, a hand calculation) in place of the tail-gate switches, and the tails' gates fed through the filter RF (4 squares, about 10 kohm) with the decap MCD behind it (nfet_01v8 W 24 L 15 nf 2 m 4, 1440 um2 of gate, about 12 pF: with 720 um2 and the tails' gate net kept clear of other tracks, run's 10 fF to it moved the enable at sf -40 C by -9.4 %, with 1440 um2 by -5.3 %, a copy of the extracted netlist, 2026-12-20 about 21:40 UTC): the enable check on the extracted netlists (docs/comparator.md) gave, with two comparators on VBN, a neighbour's EN edge moving the delay by 3.2 % at tt 27 C with a decap of 360 um2 and no RF, 0.00 % with RF, and the comparator's own enable -5.8 % (tt 27 C) and -8.8 % (ss -40 C) with RF and 360 um2, -3.7 % and -5.7 % with RF and 720 um2; and the presets of stages 1 to 3 that hold their outputs while EN is low, preset_n / preset_p at the kit's least width, W 0.42 L 0.15 (each pulls a load top and, through the load, an output to its rail well inside half a period off: the half decks of make enable-mc-corners enable the comparator from that state; the least width adds the least junction: drawn on the load tops, the delay at ss 125 C with the resistors high is 1.2786 ns and the EN-low current at ff 125 C 0.717 uA, the 19-corner run of 2026-12-21 16:23 to 17:10 UTC, docs/comparator.md, Held while EN is low; drawn on the outputs themselves the same layout flow gave 1.3074 ns there, over cmp_delay_max_ns)}
    }
    cs::conditions_vars ::cs::size $cmp_conditions
    # the options of cs::size comparator: name, default, unit, meaning (the
    # defaults of the call and its usage text, cs::size comparator -help);
    # the defaults are the plan's example, over the comparator's budget
    variable cmp_table {
        stages 4 {} {gain stages; only the four-stage comparator is drawn}
        gain_db {10 10 10 20} dB {each stage's gain, stage 1 first}
        itail {40u 40u 40u 80u} A {each stage's tail current, with its unit: 20u or 20uA (a bare number is refused)}
        gmid 14 1/V {each pair's gm/ID at tt 27 C: one for all stages, or one per stage}
        L {0.15 0.15 0.15 0.3} um {each pair's L: one for all stages, or one per stage}
        bias build/size/bias.size {} {the bias's sizing (cs::size constgm): the tails are whole fingers of its M1}
        constgm build/size/constgm.json {} {the bias's predictions at each corner (cs::size constgm)}
        char build/char {} {folder of the gm/ID tables (cs::char)}
        out build/size {} {folder of comparator.json and comparator.size}
        corners all {} {the specification's corners to predict (names of signoff/stage.limits.toml), or all}
        j 2 {} {ngspice runs at once (the resistor runs), one thread each}
    }
}

# cs::size::cmp_options ARGS -- the checked options of cs::size
# comparator, all before any table is read or ngspice run: bias_sizing,
# itail_a (A), ratios, corner_list and out (normalised) added.
proc cs::size::cmp_options {argv} {
    variable cmp_table
    set o [cs::options "size comparator" [cs::option_defaults $cmp_table] $argv]
    set n [dict get $o stages]
    if {![string is integer -strict $n] || $n < 1} {cs::fail "size: -stages must be a positive integer: '$n'"}
    if {$n != 4} {cs::fail "size: comparator: -stages $n: only the four-stage comparator is drawn (cs::topology::comparator)"}
    foreach key {gain_db itail} {
        if {![string is list [dict get $o $key]] || [llength [dict get $o $key]] != $n} {
            cs::fail "size: comparator: -$key has [llength [dict get $o $key]] values, not -stages $n"
        }
    }
    foreach g [dict get $o gain_db] {
        cs::bench::check_number "size: -gain_db" $g
        if {$g <= 0} {cs::fail "size: comparator: a stage gain of $g dB is not a gain"}
    }
    foreach key {gmid L} {
        if {![string is list [dict get $o $key]]} {cs::fail "size: comparator: -$key is not a list"}
        if {[llength [dict get $o $key]] == 1} {dict set o $key [lrepeat $n [dict get $o $key]]}
        if {[llength [dict get $o $key]] != $n} {
            cs::fail "size: comparator: -$key has [llength [dict get $o $key]] values, not 1 or -stages $n"
        }
        foreach v [dict get $o $key] {
            cs::bench::check_number "size: -$key" $v
            if {$v <= 0} {cs::fail "size: comparator: -$key $v is not positive"}
        }
    }
    if {![string is integer -strict [dict get $o j]] || [dict get $o j] < 1} {
        cs::fail "size: -j must be a positive integer: '[dict get $o j]'"
    }
    set bz [cs::sizing::read [dict get $o bias]]
    if {[dict get $bz cell] ne "bias"} {cs::fail "size: comparator: -bias '[dict get $o bias]' is a sizing of '[dict get $bz cell]'"}
    dict set o bias_sizing $bz
    # the tails once the bias is known: they are whole fingers of its M1
    set range [itail_range $bz [dict get $o bias]]
    dict set o itail_a [lmap i [dict get $o itail] {current comparator -itail $i $range}]
    dict set o ratios [bias_predictions [dict get $o constgm] "size: comparator: -constgm"]
    set all [corner_selection [dict get $o corners]]
    foreach c $all {
        if {![dict exists $o ratios [dict get $c name]]} {
            cs::fail "size: comparator: -constgm has no bias prediction at [dict get $c name]"
        }
    }
    dict set o corner_list $all
    dict set o out [cs::out_folder "size: comparator" -out [dict get $o out]]
    return $o
}

# cs::size::cmp_delay STAGES CSP_CGG V_START V_THR ?CNODE_FF? ?OUT_NS? --
# STAGES (dicts with W, cdd_w, cgg_w, cgd_w, gain, r_l_ohm, itail_ua: the
# pair's values at one corner) with c_l_ff, tau_ns and lag_ns added, and
# the predicted delay (ns): the lags of stages 1 to 3 (tau_k), the last
# stage's lag, the time the cascade's gain needs to bring the ramp's
# overdrive to out_swing_v, and the output stage's OUT_NS. Once the stages
# before it have steered the last stage's tail to the other side (the gain
# term), its OUTN falls from V_START (where it rests before the crossing,
# stage4_start) at the slew I_tail / C_L,4 to V_THR, where the output PMOS
# carries its decision current (dec_level): lag (V_START - V_THR) C_L,4 /
# I_tail, none when OUTN rests below V_THR already. A slew, not the
# exponential toward VDD - I_tail R_L with tau_4 = R_L C_L: R_L is so large
# (about 118 kohm) that the exponential's bend is a property of the model
# alone, and it made the cold corners' lags 0.05 to 0.17 ns too long against
# the extracted decks (docs/comparator.md, the model's corners). CSP_CGG:
# the output PMOS's gate (fF), part of stage 4's load. Defaults: the
# layout's cnode_ff and out_ext_ns (after extraction); 0 and out_ns give the
# schematic's. Stops when V_END = VDD - I_tail R_L is not below V_THR (the
# output PMOS would never turn on).
proc cs::size::cmp_delay {stages csp_cgg v_start v_thr {cnode_ff ""} {out_ns ""}} {
    variable out_swing_v
    if {$cnode_ff eq ""} {set cnode_ff $cs::size::cnode_ff}
    if {$out_ns eq ""} {set out_ns $cs::size::out_ext_ns}
    set sum_tau 0.0
    set gtot 1.0
    foreach s $stages i {0 1 2 3} {
        set c [expr {[dict get $s cdd_w] * [dict get $s W] + $cnode_ff}]
        if {$i < 3} {
            set nx [lindex $stages $i+1]
            set c [expr {$c + [dict get $nx W] * ([dict get $nx cgg_w] + [dict get $nx cgd_w] * [dict get $nx gain])}]
        } else {
            set c [expr {$c + $csp_cgg}]
        }
        set tau [expr {[dict get $s r_l_ohm] * $c * 1e-6}]
        if {$i < 3} {
            set lag $tau
        } else {
            set v_end [expr {$cs::bench::vdd - [dict get $s itail_ua] * 1e-6 * [dict get $s r_l_ohm]}]
            if {$v_end >= $v_thr} {
                cs::fail [format "size: comparator: stage 4's whole tail current takes its OUTN to %.3g V, not below %.3g V where the output PMOS carries %s uA: it would never turn on" $v_end $v_thr $cs::size::dec_ua]
            }
            set lag [expr {max(0.0, $v_start - $v_thr) * $c / [dict get $s itail_ua]}]
        }
        lset stages $i [dict merge $s [dict create c_l_ff $c tau_ns $tau lag_ns $lag]]
        set sum_tau [expr {$sum_tau + $lag}]
        set gtot [expr {$gtot * [dict get $s gain]}]
    }
    set t_gain [expr {$out_swing_v / ($gtot * $cs::bench::slew_v_per_ns)}]
    return [list $stages [expr {$sum_tau + $t_gain + $out_ns}] $sum_tau $t_gain]
}

# cs::size::pair_current SPEC CORNER TEMP VGS VDS VSB DIR -- the current
# (A) of a pair device SPEC (a sizing entry) at V_GS, V_DS, V_SB from the
# tables: V_GS and V_SB held to the tables' 0 .. 1.8 V and 0 .. 1.2 V, V_DS
# below the tables' least (0.15 V) taken in proportion to V_DS (the linear
# region), above 1.8 V at 1.8 V.
proc cs::size::pair_current {spec corner temp vgs vds vsb dir} {
    set q [cs::lut [dict get $spec dev] -corner $corner -temp $temp -L [dict get $spec L] -W [finger_w $spec] \
               -vgs [expr {max(0.0, min(1.8, $vgs))}] -vds [expr {max(0.15, min(1.8, $vds))}] \
               -vsb [expr {max(0.0, min(1.2, $vsb))}] -dir $dir]
    set i [expr {[dict get $q id_w] * [dict get $spec W] * 1e-6}]
    if {$vds < 0.15} {set i [expr {$i * max(0.0, $vds) / 0.15}]}
    return $i
}

# cs::size::stage4_start STAGES CLAMP CORNER TEMP DIR -- where stage 4's
# OUTN rests before the crossing (V), for the stages' values at a corner
# (itail_ua, r_l_ohm, pair): stage 3 steers its whole tail, so stage 4's
# gates sit at VDD (on side) and VDD - I_tail,3 R_L,3 (off side). The
# common source V_S is where the on side carries what the off side leaves
# of the tail: its drain at VDD less the drop of that current in R_L with
# the clamp CLAMP across it (load_drop), its current from pair_current
# (where the clamp's drop puts its drain near V_S it is in its linear
# region), by bisection on V_S; OUTN at VDD less the drop of the off
# side's current. A dict v_start, i_off (A), v_s, v_on_drain.
proc cs::size::stage4_start {stages clamp corner temp dir} {
    set vdd $cs::bench::vdd
    lassign [lrange $stages 2 3] s3 s4
    set vlo3 [expr {$vdd - [dict get $s3 itail_ua] * 1e-6 * [dict get $s3 r_l_ohm]}]
    set i4 [expr {[dict get $s4 itail_ua] * 1e-6}]
    set rl4 [dict get $s4 r_l_ohm]
    set pair [dict get $s4 pair]
    set lo 0.0
    set hi $vdd
    # 20 halvings: V_S within 1.8 V / 2^20, about 2 uV
    for {set n 0} {$n < 20} {incr n} {
        set vs [expr {($lo + $hi) / 2.0}]
        set ioff [pair_current $pair $corner $temp [expr {$vlo3 - $vs}] [expr {$vdd - $vs}] $vs $dir]
        set want [expr {max(0.0, $i4 - $ioff)}]
        set vdon [expr {$vdd - [load_drop $clamp $corner $temp $want $rl4 $dir]}]
        set ion [pair_current $pair $corner $temp [expr {$vdd - $vs}] [expr {$vdon - $vs}] $vs $dir]
        if {$ion > $want} {set lo $vs} else {set hi $vs}
    }
    set drop [load_drop $clamp $corner $temp $ioff $rl4 $dir]
    return [dict create v_start [expr {$vdd - $drop}] i_off $ioff v_s $vs v_on_drain $vdon]
}

# cs::size::load_drop CLAMP CORNER TEMP I RL DIR -- the drop (V) below VDD
# of a stage-4 output that takes I (A) through R_L (RL, ohm) and the
# diode-connected clamp CLAMP beside it: I = V / RL + I_clamp(V_SG = V),
# by bisection on V (the clamp's current from pair_current at V_SD = V_SG,
# so also where it is far below the tables' least I_D/W).
proc cs::size::load_drop {clamp corner temp i rl dir} {
    set lo 0.0
    set hi [expr {min($i * $rl, $cs::bench::vdd)}]
    # 20 halvings: the drop within 1.8 V / 2^20, about 2 uV
    for {set n 0} {$n < 20} {incr n} {
        set v [expr {($lo + $hi) / 2.0}]
        if {$v / $rl + [pair_current $clamp $corner $temp $v $v 0 $dir] > $i} {set hi $v} else {set lo $v}
    }
    return [expr {($lo + $hi) / 2.0}]
}

# cs::size::dec_level CSP CORNER TEMP RATIO DIR -- stage 4's OUTN level
# (V) at which the output PMOS CSP carries its decision current, dec_ua
# times the bias's factor RATIO at the corner (the sink it overcomes and
# the slew that dec follows both scale with the bias): VDD less the
# headers' drop (hdr_drop_v) and CSP's V_SG at that current.
proc cs::size::dec_level {csp corner temp ratio dir} {
    variable dec_ua
    variable hdr_drop_v
    set q [cs::lut [dict get $csp dev] -corner $corner -temp $temp -L [dict get $csp L] -W [finger_w $csp] \
               -idw [expr {$dec_ua * $ratio / double([dict get $csp W])}] -dir $dir]
    return [expr {$cs::bench::vdd - $hdr_drop_v - [dict get $q vgs]}]
}

# cs::size::cmp_at_corner STAGES CORNER LINES RATIO CSP DIR -- the sized
# stages' values at a corner (a dict of locked_corners) with every tail at
# RATIO times its typical current: each pair at its own I_D/W from the
# tables there, each R_L from the resistor's line there; returns
# cmp_delay's list.
proc cs::size::cmp_at_corner {stages c lines ratio csp dir} {
    variable csp_gmid
    set p [dict get $c process]
    set t [dict get $c temp]
    lassign [dict get $lines $p,[dict get $c res],[cs::char::num $t]] r0 slope
    set out {}
    foreach s $stages {
        set id [expr {[dict get $s itail_ua] / 2.0 * $ratio}]
        set w [dict get $s W]
        set vs [dict get $s vs]
        set q [cs::lut [dict get $s dev] -corner $p -temp $t -L [dict get $s pair L] -W [finger_w [dict get $s pair]] -idw [expr {$id / $w}] -vds [expr {max(0.15, [dict get $s vcm_out] - $vs)}] -vsb [expr {max(0.0, $vs)}] -dir $dir]
        set gm [expr {[dict get $q gm_id] * $id * 1e-6}]
        set gds [expr {$gm / [dict get $q gm_gds]}]
        set rl [expr {$r0 + $slope * [dict get $s len_um]}]
        set gm_c 0.0
        if {[dict get $s k] == 4} {
            set gm_c [dict get [clamp_point [dict get $cs::size::cmp_fixed clamp] $p $t [expr {$id * 1e-6}] $rl $dir] gm_c]
        }
        lappend out [dict merge $s [dict create cgg_w [dict get $q cgg_w] cgd_w [dict get $q cgd_w]             cdd_w [dict get $q cdd_w] r_l_ohm $rl gm_us [expr {$gm * 1e6}]             itail_ua [expr {[dict get $s itail_ua] * $ratio}] gain [expr {$gm / (1.0 / $rl + $gds + $gm_c)}]]]
    }
    set pc [cs::lut [dict get $csp dev] -corner $p -temp $t -L [dict get $csp L] -W [finger_w $csp] -gmid $csp_gmid -dir $dir]
    set start [stage4_start $out [dict get $cs::size::cmp_fixed clamp] $p $t $dir]
    return [cmp_delay $out [expr {[dict get $pc cgg_w] * [dict get $csp W]}] [dict get $start v_start] \
                [dec_level $csp $p $t $ratio $dir]]
}

# cs::size::clamp_point CLAMP CORNER TEMP ID RL DIR -- stage 4's balance:
# ID (A) in each load, shared by R_L (ohm) and the diode-connected clamp
# CLAMP (a sizing entry) from VDD; a dict drop (V below VDD), i_c (A, the
# clamp's share) and gm_c (S), by bisection on the clamp's current.
proc cs::size::clamp_point {clamp corner temp id rl dir} {
    set w [dict get $clamp W]
    set lo 0.0
    set hi $id
    set vds 0.9
    for {set n 0} {$n < 40} {incr n} {
        set ic [expr {($lo + $hi) / 2.0}]
        set q [cs::lut [dict get $clamp dev] -corner $corner -temp $temp -L [dict get $clamp L] \
                   -W [finger_w $clamp] -idw [expr {max($ic, 1e-12) * 1e6 / $w}] -vds $vds -dir $dir]
        set v [dict get $q vgs]
        set vds [expr {min(1.8, max(0.15, $v))}]
        if {$ic + $v / $rl > $id} {set hi $ic} else {set lo $ic}
    }
    return [dict create drop $v i_c $ic gm_c [expr {[dict get $q gm_id] * $ic}]]
}

# cs::size::pair_point DEV CORNER TEMP L WF GMID VCM VOUT DIR -- a pair
# device of finger width WF at gm/ID GMID with its gate at VCM and its
# drain at VOUT: cs::lut's dict with vs (its source), iterated on V_SB =
# V_S and V_DS = VOUT - V_S.
proc cs::size::pair_point {dev corner temp l wf gmid vcm vout dir} {
    set vs 0.3
    for {set n 0} {$n < 10} {incr n} {
        set vds [expr {max(0.15, $vout - $vs)}]
        set p [cs::lut $dev -corner $corner -temp $temp -L $l -W $wf -gmid $gmid -vds $vds -vsb [expr {max(0.0, $vs)}] -dir $dir]
        set new [expr {$vcm - [dict get $p vgs]}]
        if {abs($new - $vs) < 1e-4} break
        set vs $new
    }
    dict set p vs $vs
    return $p
}

# cs::size::gain_most DEV CORNER TEMP L WF GMID VCM DIR -- the most gain
# the tables give a pair device DEV of finger width WF at gm/ID GMID with
# its gate at VCM: its
# intrinsic gain gm/gds (no load gives more), the greatest over V_DS from
# the table's least to VDD - V_S (its drain at most at VDD; at most the
# table's greatest), at V_S and
# V_SB of pair_point with the drain at VDD - 0.3 V. cs::lut is linear in
# V_DS between the table's curves, so the greatest is at one of them or at
# VDD - V_S. A dict gm_gds, vds, vs.
proc cs::size::gain_most {dev corner temp l wf gmid vcm dir} {
    set vdd $cs::bench::vdd
    set vs [dict get [pair_point $dev $corner $temp $l $wf $gmid $vcm [expr {$vdd - 0.3}] $dir] vs]
    set w0 [lindex [cs::lut::widths $dir $dev $corner] 0]
    set axis [dict get [cs::lut::read_table [cs::lut::table_path $dir $dev $corner $w0] $dev $corner $w0] axes vds]
    set top [expr {min($vdd - $vs, [lindex $axis end])}]
    set best {}
    foreach vds [concat [lmap v $axis {expr {$v < $top ? $v : [continue]}}] $top] {
        set q [cs::lut $dev -corner $corner -temp $temp -L $l -W $wf -gmid $gmid -vds $vds -vsb [expr {max(0.0, $vs)}] -dir $dir]
        if {![llength $best] || [dict get $q gm_gds] > [dict get $best gm_gds]} {
            set best [dict create gm_gds [dict get $q gm_gds] vds [cs::char::num $vds] vs [cs::char::num $vs]]
        }
    }
    return $best
}

# cs::size::gain_over K G_DB DEV L GMID MOST WF -- "" when stage K's gain
# of G_DB (dB) lies under the most its pair of finger width WF gives (MOST,
# of gain_most), else the line that refuses it: the stage, the gain asked
# and the most.
proc cs::size::gain_over {k g dev l gmid most wf} {
    set most_db [expr {20 * log10([dict get $most gm_gds])}]
    if {$g < $most_db} {return ""}
    return [format "stage %s cannot give %s dB: the most the tables give is %.4g dB, its pair's intrinsic gain gm/gds %s (%s at L %s um, W %s um, gm/ID %s, tt 27 C, V_DS %s V, V_SB %s V)" \
                $k [cs::char::num $g] $most_db [dict get $most gm_gds] $dev [cs::char::num $l] [cs::char::num $wf] \
                [cs::char::num $gmid] [dict get $most vds] [dict get $most vs]]
}

# cs::size::comparator ?option value ...? -- see above. Returns the dict
# written to comparator.json.
proc cs::size::comparator {args} {
    variable cnode_ff
    variable out_swing_v
    variable out_ns
    variable vref_typ_v
    variable cmp_fixed
    variable out_drop_v
    variable out_ext_ns
    variable csp_gmid
    variable settle_from_um
    set o [cmp_options $args]
    set dir [dict get $o char]
    set bz [dict get $o bias_sizing]
    set m1 [dict get $bz core m1]
    set ibias [expr {[dict get $bz iref_ua] * 1e-6}]
    set i_finger [expr {$ibias / [dict get $m1 nf]}]
    set wf1 [expr {[dict get $m1 W] / double([dict get $m1 nf])}]
    set vdd $cs::bench::vdd
    set slew $cs::bench::slew_v_per_ns
    # tails: whole fingers of M1
    set tails {}
    foreach i [dict get $o itail_a] {
        set nf [expr {max(1, int(round($i / $i_finger)))}]
        lappend tails [dict create nf $nf i [expr {$nf * $i_finger}] \
                           spec [dict create dev [dict get $m1 dev] W [format %.2f [expr {$wf1 * $nf}]] L [dict get $m1 L] nf $nf m 1]]
    }
    # the current budgets first: the comparator's own at tt 27 C and the
    # stage's at ss_125_rclow
    set idd0 [expr {[tcl::mathop::+ {*}[lmap t $tails {dict get $t i}]] * 1e6 + $cs::size::out_idd_ua}]
    set over [cmp_over_budget $idd0 [dict get $bz iref_ua] [dict get $o ratios]]
    if {$over ne ""} {cs::fail "size: comparator: $over"}
    set rdev res_xhigh_po_0p35
    set rundir [file join [dict get $o out] .run_cmp]
    # the resistor runs' folder goes whatever happens
    try {
        set csp [dict get $cmp_fixed output csp]
        # Stage by stage from the input, from the tables alone (before any
        # ngspice run): each pair's point, R_L from the gain, the common
        # mode its load sets for the next stage.
        set vcm $vref_typ_v
        set points {}
        foreach k {1 2 3 4} g [dict get $o gain_db] t $tails l [dict get $o L] gmid [dict get $o gmid] {
            set dev [expr {$k == 1 ? "nfet_01v8_lvt" : "nfet_01v8"}]
            set a [expr {pow(10.0, $g / 20.0)}]
            set id [expr {[dict get $t i] / 2.0}]
            set gm [expr {$gmid * $id}]
            # the pair looked up at the finger width it is drawn with: R_L
            # and the output common mode at that width, W from I_D / (I_D/W)
            # there, until the width settles (settle); while it settles the
            # gain is held under the pair's intrinsic gain there (so that a
            # width on the way cannot refuse it), then checked and solved
            # at the width drawn
            set wf $settle_from_um
            settle "size: comparator: stage $k's pair" wf {
                if {[catch {gain_most $dev tt 27 $l $wf $gmid $vcm $dir} most]} {
                    regsub {^coordsize: } $most {} why
                    cs::fail "size: comparator: stage $k at gm/ID $gmid: $why"
                }
                set a_try [expr {min($a, 0.95 * [dict get $most gm_gds])}]
                set vout [expr {$vdd - 0.3}]
                for {set n 0} {$n < 10} {incr n} {
                    set p [pair_point $dev tt 27 $l $wf $gmid $vcm $vout $dir]
                    set gds [expr {$gm / [dict get $p gm_gds]}]
                    if {$a_try * $gds >= $gm} break
                    set rl [expr {$a_try / ($gm - $a_try * $gds)}]
                    if {$k == 4} {
                        set rl [expr {max($rl, $out_drop_v / $id)}]
                        set new [expr {$vdd - [dict get [clamp_point [dict get $cmp_fixed clamp] tt 27 $id $rl $dir] drop]}]
                    } else {
                        set new [expr {$vdd - $id * $rl}]
                    }
                    if {abs($new - $vout) < 1e-4 || $new - [dict get $p vs] < 0.15} break
                    set vout $new
                }
                fingers [expr {$id * 1e6 / [dict get $p id_w]}]
            }
            # no load gives more than the pair's intrinsic gain at its width
            if {[catch {gain_most $dev tt 27 $l $wf $gmid $vcm $dir} most]} {
                regsub {^coordsize: } $most {} why
                cs::fail "size: comparator: stage $k at gm/ID $gmid: $why"
            }
            set over [gain_over $k $g $dev $l $gmid $most $wf]
            if {$over ne ""} {cs::fail "size: comparator: $over"}
            # R_L and the output common mode together, at the width drawn
            set vout [expr {$vdd - 0.3}]
            for {set n 0} {$n < 10} {incr n} {
                if {[catch {pair_point $dev tt 27 $l $wf $gmid $vcm $vout $dir} p]} {
                    regsub {^coordsize: } $p {} why
                    cs::fail "size: comparator: stage $k at gm/ID $gmid: $why"
                }
                set gds [expr {$gm / [dict get $p gm_gds]}]
                if {$a * $gds >= $gm} {
                    cs::fail [format "size: comparator: stage %s cannot give %s dB with its load: its pair's intrinsic gain gm/gds at V_DS %.3g V is %s (%.4g dB)" \
                                  $k [cs::char::num $g] [expr {$vout - [dict get $p vs]}] [cs::char::num [dict get $p gm_gds]] [expr {20 * log10([dict get $p gm_gds])}]]
                }
                set rl [expr {$a / ($gm - $a * $gds)}]
                set gm_c 0.0
                if {$k == 4} {
                    # the clamps, not I R_L, set the swing (out_drop_v);
                    # at balance they share I_D with R_L
                    set rl [expr {max($rl, $out_drop_v / $id)}]
                    set cp [clamp_point [dict get $cmp_fixed clamp] tt 27 $id $rl $dir]
                    set gm_c [dict get $cp gm_c]
                    set new [expr {$vdd - [dict get $cp drop]}]
                } else {
                    set new [expr {$vdd - $id * $rl}]
                }
                if {$new - [dict get $p vs] < 0.15} {
                    cs::fail "size: comparator: stage $k cannot reach [cs::char::num $g] dB at [cs::char::num [expr {$id * 2e6}]] uA and gm/ID $gmid: its load ([cs::char::num $rl] ohm) would leave its pair [cs::char::num [expr {$new - [dict get $p vs]}]] V of V_DS"
                }
                if {abs($new - $vout) < 1e-4} break
                set vout $new
            }
            lassign [fingers [expr {$id * 1e6 / [dict get $p id_w]}]] w nf
            # stage 4's clamps take their share (gm_c): its gain with the
            # load as solved, before the load is drawn on the grid
            set a_load [expr {$gm / (1.0 / $rl + $gds + $gm_c)}]
            if {$a_load < $a * 0.99} {
                cs::fail "size: comparator: stage $k cannot reach [cs::char::num $g] dB at [cs::char::num [expr {$id * 2e6}]] uA and gm/ID $gmid: its clamps hold it to [format %.3g [expr {20 * log10($a_load)}]] dB"
            }
            lappend points [dict create k $k g $g t $t l $l gmid $gmid dev $dev id $id gm $gm p $p gds $gds \
                                rl $rl gm_c $gm_c vcm $vcm vout $vout w $w nf $nf wf $wf]
            set vcm $vout
        }
        # the output PMOS from the tables
        set pc [cs::lut [dict get $csp dev] -corner tt -temp 27 -L [dict get $csp L] -W [finger_w $csp] -gmid $csp_gmid -dir $dir]
        set csp_cgg [expr {[dict get $pc cgg_w] * [dict get $csp W]}]
        set v_thr [dec_level $csp tt 27 1.0 $dir]
        # the resistor's lines (ngspice); each R_L on the grid, drawn
        set lines [rb_lines [dict get $o corner_list] $rdev $rundir [dict get $o j]]
        lassign [dict get $lines tt,nom,27] r0 slope
        set kd [cs::kit::device $rdev]
        set stages {}
        foreach pt $points {
            dict with pt {}
            set len [grid [expr {($rl - $r0) / $slope}]]
            if {$len < [dict get $kd lmin]} {set len [format %.2f [dict get $kd lmin]]}
            set sq [format %.15g [expr {$len / [dict get $kd w]}]]
            if {$sq > [dict get $kd sqmax]} {
                cs::fail "size: comparator: stage $k's R_L [cs::char::num $rl] ohm needs $sq squares of $rdev, above its [dict get $kd sqmax]"
            }
            set rld [expr {$r0 + $slope * $len}]
            set a [expr {$gm / (1.0 / $rld + $gds + $gm_c)}]
            if {$a < pow(10.0, $g / 20.0) * 0.99} {
                cs::fail "size: comparator: stage $k cannot reach [cs::char::num $g] dB at [cs::char::num [expr {$id * 2e6}]] uA and gm/ID $gmid: its clamps hold it to [format %.3g [expr {20 * log10($a)}]] dB"
            }
            lappend stages [dict create k $k dev $dev gain_db [num3 [expr {20 * log10($a)}]] gain $a itail_ua [expr {[dict get $t i] * 1e6}] \
                gm_us [expr {$gm * 1e6}] gm_gds [dict get $p gm_gds] r_l_ohm [expr {$r0 + $slope * $len}] \
                len_um $len W $w \
                vgs [dict get $p vgs] vs [dict get $p vs] vcm_in $vcm vcm_out $vout \
                cgg_w [dict get $p cgg_w] cgd_w [dict get $p cgd_w] cdd_w [dict get $p cdd_w] \
                pair [dict create dev $dev W $w L $l nf $nf m 1] tail [dict get $t spec] \
                load [dict create dev $rdev sq $sq m 1]]
        }
        # loads, time constants, the delay at tt 27 C; then at every corner
        set v_start [dict get [stage4_start $stages [dict get $cmp_fixed clamp] tt 27 $dir] v_start]
        lassign [cmp_delay $stages $csp_cgg $v_start $v_thr 0 $out_ns] - delay_sch
        lassign [cmp_delay $stages $csp_cgg $v_start $v_thr] stages delay sum_tau t_gain
        set worst [dict create corner tt_27 delay_ns $delay]
        set by_corner {}
        foreach c [dict get $o corner_list] {
            set ratio [dict get $o ratios [dict get $c name] ratio]
            lassign [cmp_at_corner $stages $c $lines $ratio $csp $dir] cst cdelay
            lappend by_corner [dict create corner [dict get $c name] bias_x $ratio delay_ns [num3 $cdelay] \
                gains_db [lmap s $cst {num3 [expr {20 * log10([dict get $s gain])}]}]]
            if {$cdelay > [dict get $worst delay_ns]} {set worst [dict create corner [dict get $c name] delay_ns $cdelay]}
        }
        set s1 [lindex $stages 0]
        set cin [expr {[dict get $s1 pair W] * ([dict get $s1 cgg_w] + [dict get $s1 cgd_w] * [dict get $s1 gain])}]
        set idd [expr {[tcl::mathop::+ {*}[lmap s $stages {dict get $s itail_ua}]] + $cs::size::out_idd_ua}]
        # the sizing dict
        set sz [dict create kit sky130 cell comparator ports {VDD VSS INP INN VBN EN FRZ OUT} \
            pinmap {inp INP inn INN} ibias_ua [dict get $bz iref_ua] vbn_ref $m1]
        foreach s $stages {
            set sec [dict create pair [dict get $s pair] tail [dict get $s tail] switch [dict get $cmp_fixed switch] \
                         load [dict get $s load] loadsw [dict get $cmp_fixed loadsw] \
                         frzl_p [dict get $cmp_fixed frzl_p] frzl_n [dict get $cmp_fixed frzl_n]]
            if {[dict get $s k] < 4} {
                # stages 1 to 3 are preset while EN is low (cs::topology::stage)
                dict set sec preset_n [dict get $cmp_fixed preset_n]
            }
            if {[dict get $s k] in {2 3}} {
                dict set sec preset_p [dict get $cmp_fixed preset_p]
            }
            if {[dict get $s k] == 4} {
                dict set sec clamp [dict get $cmp_fixed clamp]
                dict set sec frzl_p [dict get $cmp_fixed frzl4_p]
                dict set sec frzl_n [dict get $cmp_fixed frzl4_n]
            }
            dict set sz stage[dict get $s k] $sec
        }
        dict set sz enable [dict get $cmp_fixed enable]
        dict set sz output [dict get $cmp_fixed output]
        cs::sizing::validate $sz
        set result [dict create command "cs::size comparator $args" \
            relation "gm_k = (gm/ID) I_tail,k / 2; A_k = gm_k (R_L,k || r_o); tau_k = R_L,k C_L,k; t_d = tau_1 + tau_2 + tau_3 + (V_start - V_dec) C_L,4 / I_tail,4 + out_swing / (prod A_k * slew) + out_ns; V_start stage 4's OUTN before the crossing, V_dec = VDD - V_hdr - V_SG,out(dec_ua x the bias's factor)" \
            stages [lmap s $stages {dict create k [dict get $s k] dev [dict get $s dev] gain_db [dict get $s gain_db] \
                        gain [num3 [dict get $s gain]] itail_ua [num3 [dict get $s itail_ua]] gm_us [num3 [dict get $s gm_us]] \
                        gm_gds [num3 [dict get $s gm_gds]] r_l_ohm [num3 [dict get $s r_l_ohm]] c_l_ff [num3 [dict get $s c_l_ff]] \
                        tau_ns [num3 [dict get $s tau_ns]] vgs [num3 [dict get $s vgs]] vcm_out [num3 [dict get $s vcm_out]]}] \
            predictions [dict create delay_ns [num3 $delay] delay_schematic_ns [num3 $delay_sch] idd_ua [num3 $idd] cin_ff [num3 $cin] \
                             sum_tau_ns [num3 $sum_tau] gain_ns [num3 $t_gain] out_ns $out_ext_ns cnode_ff $cnode_ff \
                             worst_corner [dict get $worst corner] worst_delay_ns [num3 [dict get $worst delay_ns]]] \
            corners $by_corner \
            lookup_w_um [lookup_widths $stages $cmp_fixed] \
            budget [expr {[dict exists $o ratios ss_125_rclow] ? [cmp_budget [dict create predictions [dict create idd_ua $idd]] \
                                            [dict get $bz iref_ua] [dict get $o ratios]] : {}}] \
            sizing $sz]
        set out [dict get $o out]
        cs::write_atomic [file join $out comparator.json] [cmp_json_text $result]
        cs::write_atomic [file join $out comparator.size] [sizing_text $sz "cs::size comparator $args"]
        file delete -force $rundir
        return $result
    } on error {msg opts} {
        file delete -force $rundir
        return -options $opts $msg
    }
}

# cs::size::lookup_widths STAGES FIXED -- the finger width (um) at which
# each device the comparator's sizing looks up was looked up: each stage's
# pair (stage1 .. stage4), stage 4's clamp and the output PMOS (FIXED:
# cmp_fixed); a dict.
proc cs::size::lookup_widths {stages fixed} {
    set out [dict create]
    foreach s $stages {
        dict set out stage[dict get $s k] [cs::char::num [finger_w [dict get $s pair]]]
    }
    dict set out clamp [cs::char::num [finger_w [dict get $fixed clamp]]]
    dict set out csp [cs::char::num [finger_w [dict get $fixed output csp]]]
    return $out
}

# cs::size::cmp_json_text RESULT -- comparator.json's text.
proc cs::size::cmp_json_text {r} {
    package require json::write
    set str cs::size::json_value
    set obj {apply {{str d} {cs::size::json_object $d}}}
    set pairs [list command [{*}$str [dict get $r command]] relation [{*}$str [dict get $r relation]]]
    lappend pairs stages [json::write array {*}[lmap s [dict get $r stages] {{*}$obj $str $s}]]
    lappend pairs predictions [{*}$obj $str [dict get $r predictions]]
    if {[dict exists $r lookup_w_um]} {
        lappend pairs lookup_w_um [{*}$obj $str [dict get $r lookup_w_um]]
    }
    set cs {}
    foreach c [dict get $r corners] {
        lappend cs [json::write object corner [json::write string [dict get $c corner]] \
                        bias_x [dict get $c bias_x] delay_ns [dict get $c delay_ns] \
                        gains_db [json::write array {*}[dict get $c gains_db]]]
    }
    lappend pairs corners [json::write array {*}$cs]
    if {[dict size [dict get $r budget]]} {
        lappend pairs budget [{*}$obj $str [dict map {k v} [dict get $r budget] {num3 $v}]]
    } else {
        lappend pairs budget [json::write string "no bias prediction at ss_125_rclow"]
    }
    set sections [dict keys [dict get $cs::sizing::schemas comparator roles]]
    set sz {}
    dict for {key v} [dict get $r sizing] {
        if {$key in $sections} {
            set roles {}
            dict for {role spec} $v {lappend roles $role [{*}$obj $str $spec]}
            lappend sz $key [json::write object {*}$roles]
        } elseif {$key in {vbn_ref pinmap}} {
            lappend sz $key [{*}$obj $str $v]
        } else {
            lappend sz $key [{*}$str $v]
        }
    }
    lappend pairs sizing [json::write object {*}$sz]
    return "[json::write object {*}$pairs]\n"
}

# cs::size::cmp_budget RESULT BIAS_UA RATIOS -- the stage's predicted
# supply current at ss_125_rclow, as the plan counts it: both bias
# branches and both threshold legs at I (4 I), the running ramp source
# (m I, m = 1 until cs::size relaxosc), the comparator that is on, all
# times the bias's predicted factor there; latch and logic at logic_ua
# times logic_x. A dict of the parts, total_ua and limit_ua; stops when
# RATIOS (constgm's predictions by corner) has no ss_125_rclow.
proc cs::size::cmp_budget {r bias_ua ratios} {
    variable stage_limit_ua
    variable logic_ua
    variable logic_x
    if {![dict exists $ratios ss_125_rclow]} {
        cs::fail "size: comparator: constgm.json has no bias prediction at ss_125_rclow, so no stage budget"
    }
    set x [dict get $ratios ss_125_rclow ratio]
    set parts [dict create x $x bias_and_legs_ua [expr {4 * $bias_ua * $x}] ramp_ua [expr {$bias_ua * $x}] \
                   comparator_ua [expr {[dict get $r predictions idd_ua] * $x}] logic_ua [expr {$logic_ua * $logic_x}]]
    dict set parts total_ua [expr {[dict get $parts bias_and_legs_ua] + [dict get $parts ramp_ua] + \
                                  [dict get $parts comparator_ua] + [dict get $parts logic_ua]}]
    dict set parts limit_ua $stage_limit_ua
    return $parts
}

# cs::size::cmp_over_budget IDD_UA BIAS_UA RATIOS -- "" when a comparator
# drawing IDD_UA at tt 27 C fits its own budget (cmp_limit_ua) and the
# stage's at ss_125_rclow (cmp_budget against stage_limit_ua); else a line
# that gives the prediction against the budget it misses.
proc cs::size::cmp_over_budget {idd bias_ua ratios} {
    variable cmp_limit_ua
    variable stage_limit_ua
    set miss [expr {$idd > $cmp_limit_ua}]
    set t [format "the tails and output stage draw %.4g uA at tt 27 C, %s the comparator's %s uA" \
               $idd [expr {$miss ? "above" : "within"}] $cmp_limit_ua]
    if {[dict exists $ratios ss_125_rclow]} {
        set b [cmp_budget [dict create predictions [dict create idd_ua $idd]] $bias_ua $ratios]
        set over [expr {[dict get $b total_ua] > $stage_limit_ua}]
        append t [format "; the stage at ss_125_rclow (x%.3f): bias and legs %.1f + ramp %.1f + comparator %.1f + logic %.1f = %.2f uA, %s %s uA" \
                      [dict get $b x] [dict get $b bias_and_legs_ua] [dict get $b ramp_ua] [dict get $b comparator_ua] \
                      [dict get $b logic_ua] [dict get $b total_ua] [expr {$over ? "above" : "within"}] $stage_limit_ua]
        set miss [expr {$miss || $over}]
    }
    return [expr {$miss ? $t : ""}]
}

# cs::size::cmp_report RESULT -- comparator's result as text: per stage
# its gain, gm, R_L, C_L, tau; the predicted delay and current; the worst
# corner; and the stage budget at ss_125_rclow against its limit.
proc cs::size::cmp_report {r} {
    set p [dict get $r predictions]
    set t "comparator: predicted delay [dict get $p delay_ns] ns after extraction ([dict get $p delay_schematic_ns] ns schematic), tt 27 C;\
 worst [dict get $p worst_corner] [dict get $p worst_delay_ns] ns; supply [dict get $p idd_ua] uA; C_in [dict get $p cin_ff] fF\n"
    append t [format "  %-5s %8s %8s %9s %8s %8s %8s\n" stage gain_dB I_uA gm_uS R_L_ohm C_L_fF tau_ns]
    foreach s [dict get $r stages] {
        append t [format "  %-5s %8s %8s %9s %8s %8s %8s\n" [dict get $s k] [dict get $s gain_db] [dict get $s itail_ua] \
                      [dict get $s gm_us] [dict get $s r_l_ohm] [dict get $s c_l_ff] [dict get $s tau_ns]]
    }
    if {[dict exists $r budget] && ![dict size [dict get $r budget]]} {
        append t "  no stage budget: constgm.json has no bias prediction at ss_125_rclow\n"
    } elseif {[dict exists $r budget]} {
        set b [dict get $r budget]
        append t [format "  stage at ss_125_rclow (x%.3f): bias and legs %.1f + ramp %.1f + comparator %.1f + logic %.1f = %.1f uA against %s uA\n" \
                      [dict get $b x] [dict get $b bias_and_legs_ua] [dict get $b ramp_ua] [dict get $b comparator_ua] \
                      [dict get $b logic_ua] [dict get $b total_ua] [dict get $b limit_ua]]
    }
    return $t
}

# cs::size::num3 X -- X with 4 significant digits.
proc cs::size::num3 {x} {
    return [format %.4g $x]
}
