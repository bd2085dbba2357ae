# bench.tcl -- ngspice decks and their measurement blocks.
#
# A deck is put together from text blocks, one proc each: models, the device
# under test with its bias, the stimulus, the transient run, and measurement
# blocks (.control code run after the transient) that each print
# "name = value" lines. A block first checks that every vector it reads
# exists and otherwise prints no value and quits ngspice with exit code 1.
# Control-code vectors of the blocks are named cb_* so that they never clash
# with a printed figure.
#
# The comparator bench (its numbers are the conditions of conditions.tcl):
# INN at vref, INP a ramp of slew_v_per_ns from vref - span_v to vref +
# span_v, OUT loaded with cload_ff, VBN from a diode-connected NMOS of
# the dict's vbn_ref size fed with kx * ibias_ua from an ideal source on its
# own supply (vddref), so that I(vdd) is the comparator's current alone;
# or (comparator_deck -bias) VBN from the bias cell's netlist on its own
# supply (vddbias), at the corner's own bias current, with no kx.

namespace eval cs::bench {
    namespace export check_number fmt models op_control with_op_method run_decks op_notes \
        ramp ramp_sources comparator_dut comparator_dut_bias dut_with_vbn tran_reached \
        comparator_stimulus tran done need crossing meas_delay meas_freeze \
        average meas_idd_on meas_idd_off meas_idd_bias comparator_figures comparator_deck
    # the comparator bench's modes; its conditions are in conditions.tcl
    variable modes {ramp freeze disable}
    # how ngspice finds the operating point, in the order run_decks tries them
    variable op_methods {gmin source newton transient}
}

# cs::bench::check_number WHAT VALUE -- VALUE if it is a finite number, else stop.
proc cs::bench::check_number {what value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        cs::fail "$what is not a number: '$value'"
    }
    return $value
}

# cs::bench::fmt X -- a number as the decks write it (fixed, byte-stable).
proc cs::bench::fmt {x} {
    return [format %.6g $x]
}

# cs::bench::models CORNER TEMP ?RES? ?SEED? -- the kit's models at a
# process corner, the resistors at RES (nom, or the low or high skew of the
# specification's rc corners), the temperature and the simulator options;
# with a SEED (a positive integer), the corner's section with the kit's
# mismatch on (CORNER_mm, cs::kit::mismatch_section) and .options seed=SEED,
# which fixes the draws of one sample.
proc cs::bench::models {corner temp {res nom} {seed ""}} {
    variable reltol
    if {$corner ni $cs::kit::corners} {
        cs::fail "unknown corner '$corner' (the kit has $cs::kit::corners)"
    }
    check_number temp $temp
    set skew [expr {$res eq "nom" ? "" : ".include \"[cs::kit::res_skew $res]\"\n"}]
    set section $corner
    set opts "reltol=$reltol method=gear"
    if {$seed ne ""} {
        if {![string is integer -strict $seed] || $seed < 1} {
            cs::fail "seed must be a positive integer: '$seed'"
        }
        set section [cs::kit::mismatch_section $corner]
        append opts " seed=$seed"
    }
    # the operating point: cs::bench::op_control, in the .control code
    return ".lib \"[cs::kit::path models]\" $section\n$skew.temp [fmt $temp]\n.options $opts\n"
}

# cs::bench::ramp VREF -- the comparator ramp: a dict of its start, crossing
# and end times (ns), its low and high levels (V) and the run's stop time (ns).
proc cs::bench::ramp {vref} {
    variable slew_v_per_ns
    variable span_v
    variable t_ramp_ns
    variable tail_ns
    variable vdd
    check_number vref $vref
    if {$vref - $span_v < 0 || $vref + $span_v > $vdd} {
        cs::fail "vref $vref puts the ramp outside 0 .. $vdd V"
    }
    set half [expr {$span_v / $slew_v_per_ns}]
    set t0 $t_ramp_ns
    set tx [expr {$t0 + $half}]
    set t1 [expr {$t0 + 2 * $half}]
    return [dict create t0 $t0 tx $tx t1 $t1 tstop [expr {$t1 + $tail_ns}] \
                vlo [expr {$vref - $span_v}] vhi [expr {$vref + $span_v}]]
}

# cs::bench::comparator_dut NETLIST SIZING KX -- the comparator from NETLIST
# (a file holding .subckt comparator), its supply vdd, the VBN reference on
# its own supply vddref, and the OUT load.
proc cs::bench::comparator_dut {netlist sz kx} {
    variable vdd
    variable kx_span
    variable cload_ff
    check_number kx $kx
    lassign $kx_span lo hi
    if {$kx < $lo - 1e-9 || $kx > $hi + 1e-9} {
        cs::fail "kx $kx is outside the bias span $lo .. $hi"
    }
    if {![file readable $netlist]} {cs::fail "netlist '$netlist' is missing"}
    set ref [dict get $sz vbn_ref]
    set kd [cs::kit::device [dict get $ref dev]]
    if {[dict get $kd type] ne "nmos"} {cs::fail "vbn_ref '[dict get $ref dev]' is not an NMOS"}
    set ib [expr {[dict get $sz ibias_ua] * $kx}]
    set out "* device under test\n"
    append out ".include \"[file normalize $netlist]\"\n"
    append out "vdd vdd 0 [fmt $vdd]\n"
    append out "xdut vdd 0 inp inn vbn en frz out comparator\n"
    append out "cload out 0 ${cload_ff}f\n"
    append out "* VBN reference: diode-connected NMOS fed with [fmt $ib] uA (kx [fmt $kx])\n"
    append out "vddref vddref 0 [fmt $vdd]\n"
    append out "iref vddref vbn [fmt $ib]u\n"
    append out "xmref vbn vbn 0 0 [dict get $kd model] [cs::sizing::spice_params $ref]\n"
    return $out
}

# cs::bench::comparator_dut_bias NETLIST BIAS -- the comparator from
# NETLIST with its supply vdd and the OUT load, as comparator_dut, its VBN
# from the bias cell of BIAS (a file with .subckt bias): the bias's ports,
# by name in its own order, on vddbias (VDD), 0 (VSS), vbn (VBN, the
# comparator's) and nets of their own (VBP, VRB). The bias has its own
# supply at vdd so that I(vdd) stays the comparator's current alone, as
# with the ideal reference: idd_on_ua and idd_off_ua (held against leak_ua
# with EN low, where the bias still draws its full current) mean the same
# on either bench; the bias's current is i(vddbias) (meas_idd_bias).
proc cs::bench::comparator_dut_bias {netlist bias} {
    variable vdd
    variable cload_ff
    if {![file readable $netlist]} {cs::fail "netlist '$netlist' is missing"}
    if {![file readable $bias]} {cs::fail "bias netlist '$bias' is missing"}
    set conns [bias_conns $bias {VDD vddbias VSS 0 VBP vbp VBN vbn VRB vrb}]
    set out "* device under test\n"
    append out ".include \"[file normalize $netlist]\"\n"
    append out "vdd vdd 0 [fmt $vdd]\n"
    append out "xdut vdd 0 inp inn vbn en frz out comparator\n"
    append out "cload out 0 ${cload_ff}f\n"
    append out "* VBN from the bias cell, on its own supply vddbias\n"
    if {[file normalize $bias] ne [file normalize $netlist]} {
        append out ".include \"[file normalize $bias]\"\n"
    }
    append out "vddbias vddbias 0 [fmt $vdd]\n"
    append out "xbias $conns bias\n"
    return $out
}

# cs::bench::ramp_sources R VREF -- the sources vinn (VREF) and vinp (the
# ramp of the dict R, as cs::bench::ramp gives it).
proc cs::bench::ramp_sources {r vref} {
    set out "vinn inn 0 [fmt $vref]\n"
    append out [format "vinp inp 0 pwl(0 %s %sn %s %sn %s)\n" \
                    [fmt [dict get $r vlo]] [fmt [dict get $r t0]] [fmt [dict get $r vlo]] \
                    [fmt [dict get $r t1]] [fmt [dict get $r vhi]]]
    return $out
}

# cs::bench::comparator_stimulus VREF MODE -- INN, the INP ramp, EN and FRZ.
# ramp: EN high, FRZ low; freeze: FRZ high all run; disable: EN low.
proc cs::bench::comparator_stimulus {vref mode} {
    variable vdd
    variable modes
    if {$mode ni $modes} {cs::fail "unknown comparator bench mode '$mode' (modes: $modes)"}
    set r [ramp $vref]
    set en [expr {$mode eq "disable" ? 0 : $vdd}]
    set frz [expr {$mode eq "freeze" ? $vdd : 0}]
    set out "* stimulus: vref [fmt $vref] V, mode $mode\n"
    append out [ramp_sources $r $vref]
    append out "ven en 0 [fmt $en]\n"
    append out "vfrz frz 0 [fmt $frz]\n"
    return $out
}

# cs::bench::op_control ?METHOD? -- the .control line that sets how ngspice
# finds the operating point (its optran command: the first three flags turn
# the direct Newton start, gmin stepping and source stepping on or off, and
# a transient from zero, optran_step_us steps to optran_stop_us with the
# supplies on from the start, comes last):
#   gmin       gmin stepping, then source stepping, then the transient (the
#              bench's first method; the .options noopiter of earlier runs)
#   source     source stepping, then the transient
#   newton     the direct Newton start, then the transient
#   transient  the transient alone
# Each of the first three landed on a root with a poly resistor far outside
# the supply somewhere on the comparator's schematic netlist with junctions
# (ramp and freeze decks of the comparator-corners points, 2026-12-20):
# gmin stepping 35.6 V and -15.2 V (ss -40 C x1.65 and ss 125 C x1.0,
# VREF 0.74 V), source stepping -0.89 V (sf 125 C x1.0, VREF 1.29 V),
# Newton 106 V (tt 27 C x1.65, VREF 0.9 V), the transient 106 V and 91 V
# (freeze decks at tt 125 C and ff 27 C x1.0, VREF 1.29 V); wherever two
# of them found a physical point, the delays agreed to the digit.
# cs::bench::run_decks tries them in the order of op_methods.
proc cs::bench::op_control {{method gmin}} {
    variable optran_step_us
    variable optran_stop_us
    set flags {gmin {0 1 1} source {0 0 1} newton {1 0 0} transient {0 0 0}}
    if {![dict exists $flags $method]} {
        cs::fail "unknown operating-point method '$method' (methods: [dict keys $flags])"
    }
    return "optran [dict get $flags $method] [fmt $optran_step_us]u [fmt $optran_stop_us]u 0\n"
}

# cs::bench::with_op_method DECK METHOD -- DECK with its optran line (one,
# from op_control) set for METHOD; stops if DECK has none or several.
proc cs::bench::with_op_method {deck method} {
    set n [regsub -all -line {^optran [^\n]*$} $deck [string trimright [op_control $method] \n] out]
    if {$n != 1} {cs::fail "the deck has $n optran lines, not the one of cs::bench::op_control"}
    return $out
}

# cs::bench::run_decks JOBS J TIMEOUT PARSE -- run JOBS through
# cs::ngspice::run_all (J at a time, TIMEOUT seconds each) and parse each
# with the command prefix PARSE (which sets its problem); a job whose
# problem names a nonphysical operating point runs again with the next
# method of op_methods, until one gives a physical point or none is left.
# Each job comes back with op_method (the method of its last run) and
# op_tries (a list of {method problem}, one for each method that gave a
# nonphysical point); a job that no method could run keeps the last problem.
proc cs::bench::run_decks {jobs j timeout parse} {
    variable op_methods
    set out $jobs
    set todo [lsearch -all [lrepeat [llength $jobs] x] x]
    set tries [lrepeat [llength $jobs] {}]
    foreach method $op_methods {
        if {![llength $todo]} break
        set batch {}
        foreach i $todo {
            set job [lindex $jobs $i]
            dict set job deck [with_op_method [dict get $job deck] $method]
            dict set job op_method $method
            lappend batch $job
        }
        set again {}
        foreach i $todo job [cs::ngspice::run_all $batch $j $timeout] {
            set job [{*}$parse $job]
            if {[string match "*nonphysical operating point*" [dict get $job problem]]} {
                lset tries $i [linsert [lindex $tries $i] end [list $method [dict get $job problem]]]
                lappend again $i
            }
            lset out $i $job
        }
        set todo $again
    }
    foreach i [lsearch -all [lrepeat [llength $jobs] x] x] {
        set job [lindex $out $i]
        dict set job op_tries [lindex $tries $i]
        lset out $i $job
    }
    return $out
}

# cs::bench::op_notes JOBS -- a line for each job of cs::bench::run_decks
# that needed more than one method: where (its folder's name), the method
# that ran it, and what the others gave.
proc cs::bench::op_notes {jobs} {
    set out {}
    foreach job $jobs {
        if {![dict exists $job op_tries] || ![llength [dict get $job op_tries]]} continue
        set tried [lmap t [dict get $job op_tries] {string cat [lindex $t 0] ": " [lindex $t 1]}]
        set how [expr {[dict get $job problem] eq "" ? "operating point by [dict get $job op_method]" : "no method gave a physical operating point"}]
        lappend out "note: [file tail [dict get $job dir]]: $how ([join $tried {; }])"
    }
    return $out
}

# cs::bench::tran TSTOP_NS ?TMAX_NS? -- start of the .control code: one
# thread, the operating point (op_control), the transient to TSTOP_NS (with
# the max step TMAX_NS when given; else ngspice steps at most tstep_ns),
# and a check that it reached TSTOP_NS.
proc cs::bench::tran {tstop {tmax ""}} {
    variable tstep_ns
    check_number tstop $tstop
    set ts [fmt [expr {$tstop * 1e-9}]]
    set line "tran [fmt $tstep_ns]n [fmt $tstop]n"
    if {$tmax ne ""} {
        check_number tmax $tmax
        append line " 0 [fmt $tmax]n"
    }
    return [string cat ".control\nset num_threads=1\n" [op_control] \
                "$line\n" [tran_reached $ts "[fmt $tstop] ns"]]
}

# cs::bench::tran_reached TS_S WHEN -- control code that quits ngspice with
# exit code 1 unless the transient just run reached TS_S seconds (WHEN: the
# same as the error message shows it).
proc cs::bench::tran_reached {ts when} {
    return [string map [list @TS@ $ts @WHEN@ $when] {if length(time) > 0
  let cb_tend = time[length(time)-1]
else
  echo "error: the transient made no time vector"
  quit 1
end
if cb_tend lt @TS@ * (1 - 1e-6)
  echo "error: the transient stopped before @WHEN@"
  quit 1
end
}]
}

# cs::bench::done -- end of the .control code and of the deck.
proc cs::bench::done {} {
    return "quit 0\n.endc\n.end\n"
}

# cs::bench::need VECTOR ... -- control code that quits ngspice with exit
# code 1, printing no value, unless every VECTOR (v(net), i(source)) exists.
proc cs::bench::need {args} {
    set out ""
    foreach v $args {
        append out "if length($v) > 0\nelse\n  echo \"error: no vector $v\"\n  quit 1\nend\n"
    }
    return $out
}

# cs::bench::crossing INP INN -- control code: cb_tx, the time (s) at which
# v(INP) first rises through v(INN); quits 1 if it never does.
proc cs::bench::crossing {inp inn} {
    return [string map [list @P@ $inp @N@ $inn] {let cb_d = v(@P@) - v(@N@)
meas tran cb_tx when cb_d=0 rise=1
if length(cb_tx) > 0
else
  echo "error: v(@P@) never rises through v(@N@)"
  quit 1
end
}]
}

# cs::bench::meas_delay ?INP INN OUT? -- comp_sense and comp_delay_ns.
# comp_delay_ns: from v(INP) rising through v(INN) to v(OUT) rising through
# VDD/2, in ns; an edge later than window_ns, or none, prints window_ns.
# comp_sense = -1 if OUT is above VDD/2 at or before the crossing, or falls
# through VDD/2 after it (and the delay prints window_ns); else 1.
proc cs::bench::meas_delay {{inp inp} {inn inn} {out out}} {
    variable vdd
    variable window_ns
    set code "* comp_delay_ns, comp_sense\n"
    append code [need v($inp) v($inn) v($out)]
    append code [crossing $inp $inn]
    append code [string map [list @O@ $out @H@ [fmt [expr {$vdd / 2}]] @W@ [fmt $window_ns]] {let cb_pre = vecmax((time le cb_tx) * (v(@O@) gt @H@))
meas tran cb_tfall when v(@O@)=@H@ fall=1 from=$&cb_tx
meas tran cb_trise when v(@O@)=@H@ rise=1 from=$&cb_tx
let comp_sense = 1
if cb_pre gt 0
  let comp_sense = -1
end
if length(cb_tfall) > 0
  let comp_sense = -1
end
let comp_delay_ns = @W@
if comp_sense gt 0
  if length(cb_trise) > 0
    let cb_dl = (cb_trise - cb_tx) * 1e9
    if cb_dl le @W@
      let comp_delay_ns = cb_dl
    end
  end
end
print comp_sense
print comp_delay_ns
}]
    return $code
}

# cs::bench::meas_freeze ?FRZ OUT? -- frz_edge: 1 if v(OUT) is above VDD/2
# at any time point at which v(FRZ) is above VDD/2, else 0.
proc cs::bench::meas_freeze {{frz frz} {out out}} {
    variable vdd
    set code "* frz_edge\n"
    append code [need v($frz) v($out)]
    append code [string map [list @F@ $frz @O@ $out @H@ [fmt [expr {$vdd / 2}]]] {let cb_fo = vecmax((v(@F@) gt @H@) * (v(@O@) gt @H@))
let frz_edge = 0
if cb_fo gt 0
  let frz_edge = 1
end
print frz_edge
}]
    return $code
}

# cs::bench::average VEC FROM TO RESULT -- control code: RESULT, the time
# average of VEC between the times held in vectors FROM and TO, from its
# trapezoidal integral (exact for a piecewise-linear VEC; ngspice-45's
# "meas avg" is off by half a time step here). Quits 1 if it finds none.
proc cs::bench::average {vec from to result} {
    return [string map [list @V@ $vec @F@ $from @T@ $to @R@ $result] {let @R@_q = integ(@V@)
meas tran @R@_q0 find @R@_q at=$&@F@
meas tran @R@_q1 find @R@_q at=$&@T@
if length(@R@_q0) > 0
  if length(@R@_q1) > 0
    let @R@ = (@R@_q1 - @R@_q0) / (@T@ - @F@)
  end
end
if length(@R@) > 0
else
  echo "error: no average of @V@"
  quit 1
end
}]
}

# cs::bench::meas_idd_on ?SUPPLY INP INN? -- idd_on_ua: -I(SUPPLY) in uA,
# averaged from 0 to guard_ns before v(INP) rises through v(INN).
proc cs::bench::meas_idd_on {{supply vdd} {inp inp} {inn inn}} {
    variable guard_ns
    set code "* idd_on_ua\n"
    append code [need i($supply) v($inp) v($inn)]
    append code [crossing $inp $inn]
    append code [string map [list @S@ $supply @G@ [fmt [expr {$guard_ns * 1e-9}]] @GN@ [fmt $guard_ns]] {let cb_ton = cb_tx - @G@
if cb_ton le 0
  echo "error: the crossing comes before @GN@ ns"
  quit 1
end
let cb_idd = -1 * i(@S@)
let cb_t0 = 0
}]
    append code [average cb_idd cb_t0 cb_ton cb_idd_on]
    append code "let idd_on_ua = cb_idd_on * 1e6\nprint idd_on_ua\n"
    return $code
}

# cs::bench::meas_idd_off ?SUPPLY? -- idd_off_ua: -I(SUPPLY) in uA, averaged
# over the last off_ns of the run.
proc cs::bench::meas_idd_off {{supply vdd}} {
    variable off_ns
    set code "* idd_off_ua\n"
    append code [need i($supply)]
    append code [string map [list @S@ $supply @G@ [fmt [expr {$off_ns * 1e-9}]] @GN@ [fmt $off_ns]] {let cb_toff = cb_tend - @G@
if cb_toff le 0
  echo "error: the run is shorter than @GN@ ns"
  quit 1
end
let cb_idd = -1 * i(@S@)
}]
    append code [average cb_idd cb_toff cb_tend cb_idd_off]
    append code "let idd_off_ua = cb_idd_off * 1e6\nprint idd_off_ua\n"
    return $code
}

# cs::bench::meas_idd_bias ?SUPPLY? -- idd_bias_ua: -I(SUPPLY) in uA (the
# bias cell's supply current: both branches and the start-up's), averaged
# over the whole run.
proc cs::bench::meas_idd_bias {{supply vddbias}} {
    set code "* idd_bias_ua\n"
    append code [need i($supply)]
    append code [string map [list @S@ $supply] {let cb_ibias = -1 * i(@S@)
let cb_tb0 = 0
}]
    append code [average cb_ibias cb_tb0 cb_tend cb_ibias_avg]
    append code "let idd_bias_ua = cb_ibias_avg * 1e6\nprint idd_bias_ua\n"
    return $code
}

# cs::bench::comparator_figures MODE ?BIAS? -- the names a comparator deck
# of MODE prints; with a bias netlist BIAS (comparator_deck -bias) also
# idd_bias_ua.
proc cs::bench::comparator_figures {mode {bias ""}} {
    switch -- $mode {
        ramp    {set f {comp_sense comp_delay_ns idd_on_ua}}
        freeze  {set f {frz_edge}}
        disable {set f {idd_off_ua}}
        default {cs::fail "unknown comparator bench mode '$mode'"}
    }
    if {$bias ne ""} {lappend f idd_bias_ua}
    return $f
}

# cs::bench::dut_with_vbn NETLIST SIZING KX BIAS RES -- {dut vbn rtag}:
# the device under test with VBN from the bias cell of BIAS
# (comparator_dut_bias; KX must then be "") or, with BIAS "", from the
# ideal reference at KX (comparator_dut); the deck head's words for VBN
# and for the resistors at RES (nom, low or high).
proc cs::bench::dut_with_vbn {netlist sz kx bias res} {
    if {$res ni {nom low high}} {cs::fail "unknown resistor corner '$res' (nom, low or high)"}
    if {$bias ne ""} {
        if {$kx ne ""} {cs::fail "kx $kx with -bias: the bias cell sets the current, kx is not used"}
        set vbn "VBN from the bias of [file tail $bias]"
        set dut [comparator_dut_bias $netlist $bias]
    } else {
        check_number kx $kx
        set vbn "kx [fmt $kx]"
        set dut [comparator_dut $netlist $sz $kx]
    }
    return [list $dut $vbn [expr {$res eq "nom" ? "" : ", resistors $res"}]]
}

# cs::bench::comparator_deck NETLIST SIZING CORNER TEMP KX VREF MODE
# ?-res nom|low|high? ?-bias BIAS? -- the whole comparator deck of one mode
# at one vref, the resistors at -res (cs::bench::models). Without -bias
# (or -bias ""), VBN from the ideal reference at KX (comparator_dut); with
# -bias, from the bias cell of the netlist BIAS (comparator_dut_bias) at
# the corner's own current: KX must then be "" (the bias sets the current;
# a KX given with it stops), SIZING is not read, and the deck also prints
# idd_bias_ua.
proc cs::bench::comparator_deck {netlist sz corner temp kx vref mode args} {
    set o [cs::options "comparator deck" {res nom bias ""} $args]
    set res [dict get $o res]
    set bias [dict get $o bias]
    check_number temp $temp
    lassign [dut_with_vbn $netlist $sz $kx $bias $res] dut vbn rtag
    set r [ramp $vref]
    set deck "* comparator $mode, vref [fmt $vref] V, $corner [fmt $temp] C, $vbn$rtag\n"
    append deck [models $corner $temp $res]
    append deck $dut
    append deck [comparator_stimulus $vref $mode]
    append deck [tran [dict get $r tstop]]
    switch -- $mode {
        ramp    {append deck [meas_delay] [meas_idd_on]}
        freeze  {append deck [meas_freeze]}
        disable {append deck [meas_idd_off]}
    }
    if {$bias ne ""} {append deck [meas_idd_bias]}
    append deck [done]
    return $deck
}
