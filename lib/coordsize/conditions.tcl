# conditions.tcl -- the comparator benches' conditions and budgets, in one
# table: each line is a name, its value, its unit and where the value comes
# from: a specification row by name (signoff/stage.limits.toml, the locked
# specification), the plan (the architecture document, section and budget),
# or the bench itself (a choice of the bench, with its reason). Every
# comparator deck and check reads these names (as cs::bench variables);
# none of them carries a number of its own. tests/conditions.test holds the
# specification's values against the locked file.

namespace eval cs::bench {
    namespace export table_value condition condition_source conditions_table
    # name  value  unit  source
    variable conditions {
        vdd 1.8 V
            {specification: vdd of every corner}
        vrefs {0.74 0.9 1.29} V
            {plan, section 1 budgets: VREF over the corners, 0.74 V (ff_m40_rchigh) to 1.29 V (ss_125_rclow); 0.9 V the typical threshold (-vth 0.9)}
        slew_v_per_ns 0.1 V/ns
            {plan, section 1: the ramp m I / C, VREF 0.9 V over the half-period 9.09 ns, until cs::size relaxosc sets it}
        span_v 0.3 V
            {bench: the ramp runs from vref - 0.3 V to vref + 0.3 V, 3 ns each side of the crossing}
        t_ramp_ns 1.0 ns
            {bench: the ramp starts 1 ns into the run, after the operating point}
        tail_ns 2.0 ns
            {bench: the run goes on 2 ns past the ramp's end}
        window_ns 3.0 ns
            {bench: an OUT rise later than 3 ns after the crossing is no edge; twice the specification row comp_delay (max 1.5 ns)}
        guard_ns 1.0 ns
            {bench: idd_on averages from 0 to 1 ns before the crossing}
        off_ns 1.0 ns
            {bench: idd_off averages over the last 1 ns of the run}
        cmp_delay_max_ns 1.3 ns
            {plan, section 1 budgets: comparator and latch delay at most 1.3 ns at the worst corner; make test fails the extracted comparator's ramp decks above it (specification row comp_delay, max 1.5 ns, judges the stage)}
        cload_ff 10 fF
            {bench: OUT's load, standing for the SR latch's input until the latch exists: the load of the comparator's delay targets (1.0 ns at tt 27 C, 1.2 ns at every corner, after extraction)}
        kx_span {0.8 1.65} x
            {plan, section 1 budgets and risk 8: the bias current spans x0.8 to x1.65 of its tt 27 C value over the corners}
        kxs {0.8 1.0 1.65} x
            {plan, risk 8: the headroom check's bias factors, both ends of kx_span and the typical}
        stage1_kx_max 1.0 x
            {plan, section 1 and risk 4: VREF = I R_th rises with the bias current, so stage 1 is judged at every vref only up to x1.0}
        leak_ua 1.0 uA
            {bench: the off comparator's current (EN low) at most 1 uA, next to nothing in the plan's supply_current budget (specification row supply_current, max 350 uA)}
        tstep_ns 0.01 ns
            {bench: simulator setting, the transient's print step}
        reltol 1e-4 {}
            {bench: simulator setting}
        optran_step_us 1 us
            {bench: simulator setting, the step of the transient that finds the operating point}
        optran_stop_us 1000 us
            {bench: simulator setting, that transient's length: nodes that only leakage charges settle in tens of us}
        op_margin_v 0.3 V
            {bench: an initial node voltage more than 0.3 V outside 0 .. vdd is a root of the models that no circuit reaches}
        headroom_step_v 1e-4 V
            {bench: half span and step of the INP sweep for the stage gains}
        headroom_r7_guard_v 0.05 V
            {plan, section 1 budgets (design review R7): V_GS(pair) + V_DSsat(tail) <= VREF_min - 50 mV}
        headroom_gain_target_db {10 10 10 20} dB
            {plan, section 1: cs::size comparator -gain_db {10 10 10 20}, stage 1 first}
        predict_corner tt {}
            {bench: cs::size comparator's predictions are held at the typical point, tt 27 C (checks/comparator_predictions.tcl)}
        predict_temp 27 C
            {bench: with predict_corner}
        predict_kx 1.0 x
            {bench: the typical bias, x1.0 of the ideal VBN reference of comparator_dut}
        predict_vref 0.9 V
            {plan, section 1 budgets: the typical threshold (-vth 0.9), the middle of vrefs}
        predict_probe_pct 5 %
            {bench: the held-output gm and the @m gm of the same pair agree within 5 % on a schematic netlist (0.2 to 0.7 % at tt 27 C, docs/comparator.md)}
        hold_open_ohm 1e12 ohm
            {bench: simulator setting, the predict deck's output holds while open (the load is 20 to 40 kohm)}
        hold_closed_ohm 1e-3 ohm
            {bench: simulator setting, the same holds closed}
        freeze_holds_ns {50 500} ns
            {plan, risk 13 (issue 13): stops of 50 ns and of 500 ns, the long one for the leakage of the held nodes at 125 C; every fraction at every hold}
        freeze_tr_ns 0.02 ns
            {bench: FRZ's edges}
        freeze_window_ns 3.0 ns
            {bench: an OUT rise later than 3 ns after the release is no edge, as window_ns}
        freeze_fractions {0.1 0.3 0.5 0.7 0.9 0.95} {}
            {plan, risk 11 (second review, case 1) and issue 13: stops at fractions of t_d after the crossing, up to 0.95 t_d (the restart rule for the stage's benches, docs/review.md)}
        freeze_periods {ss_125_rclow 13.4} ns
            {plan, risk 11: T about 13.4 ns at ss_125_rclow, the shortest period; by the specification's corner name, kept until the stage exists (every other corner: freeze_period_typ_ns scaled by R_b and the MiM ratio)}
        freeze_period_typ_ns 18.2 ns
            {plan, section 1 budgets: 55 MHz, 2 x 9.09 ns at tt_27; the stage is not built, so T is not simulated}
        freeze_cap_ratios {nom 1.0 low 0.89 high 1.115} x
            {bench: T scales with the ramp's MiM capacitance; the kit's sw_cap_mim_ca at the cap skew over its nominal 2e-15 F/um2 (parameters_cap_nom.spice): 2e-15 - 0.22e-15 (parameters_cap_low.spice) and 2e-15 + 0.23e-15 (parameters_cap_high.spice); the specification's corners with res low have cap low, res high cap high}
        freeze_tmax_ns 0.03 ns
            {bench: simulator setting, the freeze decks' max step (tran's TMAX; other benches step at most tstep_ns): a 500 ns hold took 32.5 to 34.5 s a deck at the print step and 15.0 to 16.4 s at 0.03 ns (three runs at once); restart_err_ns of 50 ns decks moved by at most 0.78 ps, 0.0043 % of T 18.2 ns, at tt 27 C kx 1.0 (f 0.9: 0.427982 ns at the print step, 0.427203 ns at 0.03 ns) and by at most 1.26 ps, 0.0094 % of 13.4 ns, at ss 125 C kx 1.65 (f 0.5: 0.042562 and 0.043820 ns); f 0.1, 0.5, 0.9 (0.7 at ss 125 C), vref 0.9 V, the schematic netlist of tests/cases/comparator.size, runs of 2026-12-20; 0.05 ns moved it by 2.15 ps at ss 125 C}
        restart_shift_pct 3 %
            {specification row restart_shift (max 3 % of the period)}
        enable_lead_ns 5.6 ns
            {plan, risk 10: the comparator that starts its ramp has T/2 - t_d to be ready; T 13.4 ns at ss_125_rclow (plan, risk 11: the shortest period) and t_d 1.1 ns (the drawn comparator's longest extracted delay, docs/comparator.md): 6.7 - 1.1 ns, used at every corner}
        enable_t0_ns 1.0 ns
            {bench: the enable deck's EN edge 1 ns into the run, after the operating point}
        enable_tr_ns 0.02 ns
            {bench: EN's edges, as FRZ's (freeze_tr_ns)}
        enable_delay_pct 10 %
            {bench: ready means a delay within 10 % of the settled one (the enable rule for the stage's benches, docs/review.md)}
        neighbour_shift_pct 2 %
            {bench: a neighbour's EN edge on the same VBN moves the delay by at most 2 % (the enable rule for the stage's benches, docs/review.md)}
        enable_mc_vref 0.74 V
            {plan, section 1 budgets: VREF 0.74 V, the low end of vrefs; VREF = I R_th follows the bias current, about 0.74 V at -40 C (x0.82 of tt 27 C in the bias predictions, docs/bias.md), and the comparator runs at it at every corner}
        enable_mc_rth_kohm 45 kohm
            {plan, section 1: INN from its threshold leg, VREF = I R_th: 0.9 V (-vth 0.9) at the bias's 20 uA (ibias_ua of the sizing), R_th 45 kohm behind INN}
        enable_mc_cramp_pf 0.2 pF
            {plan, section 1 budgets: INP on its ramp capacitor, R_th C_mim / m = 9.09 ns with m 1: C_mim 0.2 pF}
        enable_mc_rreset_kohm 1 kohm
            {bench: the ramp's reset switch holding INP at 0 V while EN is low, about 1 kohm}
        enable_mc_idle_us 100 us
            {bench: an idle between input pulses, EN low for 100 us (the time after which a sample of 84d6450 fired again at fs -40 C, issue 33)}
        enable_mc_idle_tmax_ns 10 ns
            {bench: simulator setting, the idle deck's max step (100 us at tstep_ns would be 10^7 steps; ngspice's step control takes the edges)}
        enable_mc_seeds 40 {}
            {bench: the mismatch samples of each corner in make enable-mc-corners, seeds 1 to 40 (the characterisation's count)}
        vbn_settle_pct 1 %
            {bench: VBN has settled once it stays within 1 % of its value at the edge}
        bias_nodeset_vbn_v 0.6 V
            {bench: the bias reference op's .nodeset of VBN (design review R4), from the hand check at tt 27 C; the op lands at 0.78 V}
        bias_nodeset_vbp_v 1.0 V
            {bench: the bias reference op's .nodeset of VBP (design review R4), from the hand check at tt 27 C; the op lands at 0.54 V}
        bias_op_min_ua 1.0 uA
            {bench: a reference op current under 1 uA is the zero-current state, not the bias's operating point (hand estimate iref_ua 20 uA in tests/cases/bias.size)}
        bias_idd_min_ua 2.0 uA
            {bench: the comparator deck with VBN from the bias cell (comparator_deck -bias): a bias supply current under 2 uA (both branches under bias_op_min_ua) is the zero-current state, not the operating point; the sized bias draws 39.3 uA at tt 27 C (a ramp deck at VREF 0.9 V on xschem's netlists of the comparator and of build/size/bias.size, 2026-12-20)}
        startup_ramp_us 10 us
            {specification row bias_startup: a 10 us supply ramp, 0 to 1.8 V, here from t = 0}
        startup_fraction 0.9 {}
            {specification row bias_startup: 90 % of the operating-point current}
        startup_t90_max_us 12 us
            {specification row bias_startup (max 12 us: the ramp plus 2 us)}
        startup_window_us 30 us
            {plan, design review R4: a bias current that never reaches 90 % within 30 us prints 30}
        startup_step_us 0.01 us
            {bench: simulator setting, the start-up transient's print step (10 ns against the 12 us limit)}
        sweep_rise_us 100 us
            {plan, design review R1: the slow supply sweep as a transient, VDD 0 to 1.8 V in 100 us}
        sweep_hold_us 10 us
            {bench: VDD holds 1.8 V for 10 us between the way up and the way back, so that the turn value is a state that has sat at 1.8 V}
        sweep_fall_us 100 us
            {plan, design review R1: and back to 0 V in 100 us}
        sweep_step_us 0.1 us
            {bench: simulator setting, the sweep transient's print step}
        bias_ratio_min 0.9 {}
            {specification row bias_no_zero (min 0.9)}
        startup_off_max_pct 1 %
            {bench: a start-up that has switched off: its current at the operating point under 1 % of the bias current (review of the landings of issues 9 to 12, case startup_never_off: with MSN at W 0.42 L 20 MSU injected 14.4 uA and the bias ran at 29.36 against 18.94 uA; the sized start-up injects about 2 pA at tt 27 C, a replica op of 2026-12-20)}
    }
    cs::conditions_vars ::cs::bench $conditions
}

# cs::bench::table_value TABLE NAME WHAT -- the value of NAME in a table of
# conditions (name value unit source ...); stop with "no WHAT 'NAME'".
proc cs::bench::table_value {table name what} {
    foreach {n value unit source} $table {
        if {$n eq $name} {return $value}
    }
    cs::fail "no $what '$name'"
}

# cs::bench::condition NAME -- the value of condition NAME; stop if there is none.
proc cs::bench::condition {name} {
    variable conditions
    return [table_value $conditions $name "bench condition"]
}

# cs::bench::condition_source NAME -- {unit source} of condition NAME.
proc cs::bench::condition_source {name} {
    variable conditions
    foreach {n value unit source} $conditions {
        if {$n eq $name} {return [list $unit $source]}
    }
    cs::fail "no bench condition '$name'"
}

# cs::bench::conditions_table -- the table as text, a line per condition:
# name, value with its unit, source.
proc cs::bench::conditions_table {} {
    variable conditions
    set out {}
    foreach {name value unit source} $conditions {
        append out [format "%-24s %-22s %s\n" $name [string trim "$value $unit"] $source]
    }
    return $out
}
