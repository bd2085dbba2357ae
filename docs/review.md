# The project's review table

One row per finding of the design review of the plan (R1 to R11), with the
test or run in this project that shows it fixed, or the part that will
bring it. A row says "open: comes with PART" until that part lands.

| id | finding (short) | test or run that shows it fixed |
|---|---|---|
| R1 | `.dc` finds the bias operating point with no start-up; bias_no_zero could not fail | cell part covered now: `make check-bias` (checks/bias_startup.tcl) runs the supply sweep as a transient (0 to 1.8 V in 100 us, 10 us held, back in 100 us) and prints dcsweep.bias_ratio; the bias of tests/cases/bias.size without its start-up reads 5e-6 of its op current at tt 27 C and fails (tests/bias_startup.test, bias_startup-real-2; docs/bias.md). The bias that cs::size constgm sizes passes on xschem's and on the extracted netlist at tt 27, ss 125 and ff -40 C (`make check-bias`, `make check-bias-extracted`, both in `make test`). The kit's weakest MSU (W 0.42 L 20 um) does not fail the sweep: listed miss bias_startup-fault-weak with the analysis in docs/bias.md; the weak_startup fault leaves MSU out and fails it (F1 below). Open: the row on the extracted stage with the stage's dcsweep bench |
| R2 | sampled rows judged at one corner only | open: comes with the stage benches (`signoff run` then lists 19 corner values per binding row and 10 samples per mc_ row; the rows are in the locked limits already) |
| R3 | supply current over 350 uA at ss_125_rclow | comparator part covered now: cs::size comparator stops on a comparator over 85 uA at tt 27 C or a stage over 350 uA at ss_125_rclow (the plan's count of bias, legs, ramp source, comparator and logic at the bias's predicted factor) and prints the stage total, 323.6 uA for the drawn comparator (tests/size.test, size-cmp-3 and size-cmp-6); `make check-predictions` holds its 82.5 uA against ngspice, 79.13 uA at tt 27 C (+4.3 %); extracted with VBN from the extracted bias it draws at most 125.8 uA at ss_125_rclow (docs/comparator.md, the 19-corner run of 2026-12-21). Bias part: cs::size constgm predicts the bias current at every corner of the specification, x1.62 of tt 27 C at ss_125_rclow (the greatest), and `make check-bias-predictions` holds tt_27 and ss_125_rclow against ngspice within 30 % (+2.2 % and +1.6 %, 2026-12-21; docs/bias.md). The stage's supply_current row is open: comes with the stage |
| R4 | bias_startup took 90 % of a late value; a bias at zero passed | cell part covered now: each bias deck's reference is the current of a .nodeset op at the corner, run before its transient (ib_op_ua, held against the R_b branch's own current to 0.1 % in tests/biasbench.test, biasbench-cross-1); a current that never holds 90 % of it within 30 us prints 30 and fails (biasbench-t90-2: at zero; biasbench-t90-3: settling at half the op value). Open: the row on the extracted stage with the stage's startup bench |
| R5 | swapped_inputs overwritten by `make views` or only caught by LVS; a missing event gave no value | comparator part, covered now: the swapped_inputs fault patches the pin map that cs::size comparator writes into the sizing dict (lib/coordsize/size.tcl), the one source of schematic and layout; its `[[fault]]` rebuilds the views and `make check-comparator` must print "wrong sense". The delay measure prints the 3 ns window when no edge comes (tests/bench.test, bench-delay cases); a missing vector prints nothing and exits non-zero (bench-missing cases). Stage part (spec:rc_ratio from an edge count) open: comes with the osc bench |
| R6 | probed nets were inner nets of core and bias | bias part covered now: VBP, VBN and VRB are ports of the bias cell (cs::topology::bias; its symbol and layout pins), and the bias checks read only ports (checks/bias_startup.tcl reads R_b's current on a replica driven by V(VRB)). Core part open: comes with the stage schematic |
| R7 | input pair and tail out of saturation at VREF 0.74 V, delay worst when cold | comparator headroom covered now: `make check-headroom` (checks/comparator_headroom.tcl) prints every pair's and tail's V_DS - V_DSsat and the V_GS + V_DSsat <= VREF - 50 mV margin at VREF 0.74, 0.9, 1.29 V and bias x0.8, x1.0, x1.65, and fails on a device out of saturation; the lvt pair is in the dict. Run at every process corner and temperature on the drawn comparator (docs/comparator.md, headroom over the corners): R7 at VREF 0.74 V is missed at ss and fs -40 C and ss 27 C (-0.065 V at ss -40 C, x1.0), where the specification's VREF is not 0.74 V; open until each corner's VREF is known (cs::size relaxosc). comp_delay at the cold corners: comparator part in L1 below; the stage's: open, comes with the osc bench |
| R8 | committed views could not go stale-checked | covered now: generators write only under build/; `make update-views` copies; `[[rebuilt]]` in signoff/stage.toml pairs xschem/*.sch and xschem/*.sym with build/xschem/, judged by `signoff run` in every CI run |
| R9 | CI time | the seconds of `make views`, of each signoff check and of the whole CI run for this landing are in its closing note; the comparator test prints seconds per deck; designs/stage.tcl prints the seconds of each step, the gm/ID tables too. Fault builds never rebuild the tables: the swapped_inputs fault builds with `make cells` (designs/stage.tcl -char no, which leaves build/char as it is; tests/stage.test, stage-6) |
| R10 | a wildcard pending row hid a met item | at this landing signoff/pending holds the locked rows whose parts are not built; todo:fault-swapped-inputs was dropped when its fault landed |
| R11 | restart stops placed from the typical period | open: comes with the restart bench |

## Second review of the plan (cases from reading, none simulated by the reviewer)

| case | where | state here |
|---|---|---|
| 1: freezing only the last comparator stage lets stages 1 to 3 settle during a stop, so the edge after restart comes early; the bench's stop at t_d/2 hides it | comparator freeze, restart_shift | comparator part covered now: the comparator freezes every stage and `dec` (finding L2 below), and `checks/comparator_restart.tcl` stops the ramp and raises FRZ at 0.1, 0.3, 0.5, 0.7, 0.9 and 0.95 t_d after the crossing for 50 and 500 ns, with VBN from the bias cell's netlist (-bias) and T per corner from the bias predictions (13.4 ns at ss_125_rclow). On the hand sizing's topology netlist (restart-case1-*, 50 ns, f 0.1 to 0.9, `tclsh tests/all.tcl -j 8` of 2026-12-20 about 22:10 UTC) the worst is 0.73 % at tt 27 C, 1.19 % at ss 125 C x1.65, 1.18 % at ss -40 C x0.8 and 0.88 % at ff -40 C x0.8; restart-case1-ssm40 left the listed misses when it passed (2026-12-20 about 17:15 UTC). The stage's restart bench: open, comes with the stage |
| 2: frequency from an edge count over four periods is too coarse for rc_ratio | osc bench | not built yet. Rule for the osc bench: f from the interpolated times of the first and last same-direction CLK edges over the whole periods between them; the edge count only prints f = 0 when too few edges come |
| 3: alterparam and a reload draw a new mismatch sample for the second restart pass | restart bench | not built yet. Rule for the restart bench: keep the circuit loaded and change the EN source's PWL with `alter`; fail a run whose free period before stop 0 differs from pass 1 by over 0.1 % |

## Rules for the stage's benches (from the comparator's checks)

| rule | from |
|---|---|
| enable: a comparator whose ramp crosses T/2 - t_d after its EN rises (5.6 ns at the shortest period) decides within 10 % of its settled delay, and the other comparator's EN edge at that crossing moves the delay by at most 2 %; the osc bench takes its crossings right after each enable and both comparators on the one VBN of the extracted bias | finding L3; checks/comparator_enable.tcl (conditions enable_lead_ns, enable_delay_pct, neighbour_shift_pct) |
| restart: stops at 0.1, 0.3, 0.5, 0.7, 0.9 and 0.95 t_d after each comparator's crossing, 50 ns and 500 ns long, no OUT edge inside a stop, T of the corner (until the stage exists: 18.2 ns times R_b at the corner over tt_27's from the bias predictions, times the MiM ratio at the cap skew; 13.4 ns at ss_125_rclow); the 500 ns stop at 125 C for leakage | second review case 1, finding L2; checks/comparator_restart.tcl (conditions freeze_holds_ns, freeze_fractions, freeze_periods, freeze_cap_ratios); met on the extracted comparator at all 19 corners, at most 2.33 % (L2 above) |

## Findings at the review of the first landing (runs on the extracted comparator)

| id | finding (short) | test or run that shows it fixed |
|---|---|---|
| L1 | extracted delay 1.68 ns at ss -40 C (x0.8), over comp_delay's 1.5 ns | comparator part covered now: the comparator that cs::size comparator sizes (tails as fingers of the bias's M1, stage 4's load set so that its clamps hold the swing, an lvt output PMOS) gave 0.962 ns at tt 27 C and at most 1.079 ns (ss -40 C) over the specification's 19 corners on `signoff extract`'s netlist with 10 fF on OUT and VBN from the extracted bias (`make comparator-corners-extracted J=6`, 2026-12-20 09:23 to 09:34 UTC, docs/comparator.md); with the freeze of every stage (L2) it gives 1.125 ns at tt 27 C and at most 1.259 ns (ss_125_rchigh; the same three checks on four corners at a time, 2026-12-20 21:45 to 22:06 UTC, docs/comparator.md, Freeze and restart). `make check-comparator-extracted` (in `make test`) runs tt 27 C, ss -40 C, ss 125 C with the resistors high, sf -40 C and fs 125 C, and fails a delay over 1.3 ns (tests/comparator_test.test, comparator-judge-5: 1.299 passes, 1.301 fails, in both orders). The stage's comp_delay (with the latch) is open: comes with the osc bench |
| L2 | restart error 5.1 % of T and an edge inside the stop, extracted | comparator part covered now: every stage and `dec` are frozen (run = NOR(enb, FRZ) on the tail switches; each stage's frzl = NOR(ENB, RUN) on its loads' own switches, stage 4's also on the output's second header MHDF and, inverted, on the sink's switch MSKR: at the stop the tails go off a gate delay before the loads, at the release they come on a gate delay before them, so the decay and the growth of each stage's state cancel to first order, and the sink goes off after MHDF, so that MCS cannot take `dec` over the inverter's threshold in the stop's window; trial D in docs/comparator.md, Freeze and restart), and OUT = NOR(decb, FRZ). Over the 19 corners (signoff extract's netlists, VBN from the extracted bias, VREF 0.9 V, f 0.1 to 0.95, 50 and 500 ns stops; 2026-12-20 21:45 to 22:06 UTC) the error is at most 2.33 % of T (fs -40 C, f 0.1, early), within 2 % at the other 18, no OUT edge inside a stop. The suite's cases restart-extracted-tt27, -ssm40, -ss125rclow and -fsm40 (tests/comparator_restart.test, in `make test`) give at most 1.73, 1.64, 1.72 and 2.33 % of T with no OUT edge inside a stop (`tclsh tests/all.tcl -j 8` of 2026-12-20 about 22:10 UTC). Before: the freeze held stage 4 alone and the first three cases gave 4.98, 7.17 and 5.25 %, late (run of 14:05 UTC); a freeze of part of the chain leaves an error that spans 0.85 t_d over f 0.1 to 0.95, at best 0.425 t_d / T (2.27 to 2.74 % at those corners, a hand calculation); stage 4's outputs tied together while frozen gave -4.18 % (trial C); four earlier freezes of every stage lost their state after extraction (switch timing, coupling); with the sink's switch on run, `dec` crossed in the stop's window, 3.15 % at ss_125_rclow. The cost: the ungated delay rose from 0.962 to 1.125 ns at tt 27 C with the extracted bias (the stage nodes' wiring and the sink at twice its width, docs/comparator.md). Open: fs -40 C holds 3 % but not the review's 2 % share for the comparator; the stage's restart_shift comes with the restart bench |
| L3 | a crossing 4 ns after EN took 2.8 ns; VBN fell to about 0 V at the EN edge | comparator part covered now: the tails' current is switched (MEN), not their gates, and their gates hang on VBN through RF onto MCD (docs/comparator.md, Enable). With the freeze of every stage three more findings (docs/comparator.md, Freeze and restart, "As drawn"): at fs 125 C the lvt MCS leaked 3.3 uA with V_SG 0 against the sink's 3.9 uA, so stage 4's OUTN, still some 20 mV under VDD after an enable, held `dec` high (a wrong-sense edge): the sink is now W 3.2; enb, under the gates of the freeze logic, fell over 2 ns: its inverter is now W 4 / 2; the tails' gate net vbnf ran beside enb's and run's tracks (47.7 and 21.1 fF against its 6 pF), which moved the enable at sf -40 C by +11.5 %: the layout generator now keeps a quiet net two track rows clear of other tracks and its margin column a column clear (cs::layout::quiet_nets, cs::layout::spaced; tests/layout.test, layout-quiet-*, layout-spaced-1, layout-row-4), and MCD is twice the size. `checks/comparator_enable.tcl` on the extracted comparator and bias at all 19 corners (2026-12-20 21:45 to 22:06 UTC): with the crossing 5.6 ns after EN rises the delay is 1.7 to 6.1 % below the settled one (limit 10 %; sf -40 C the largest), a neighbour's EN edge at the crossing moves it by at most 0.01 % (limit 2 %), VBN moves by at most 4.6 mV; `make check-comparator-extracted` (in `make test`) runs it at tt 27 C, ss -40 C, ss 125 C with R high, sf -40 C and fs 125 C; its judgement is held by tests/comparator_enable.test (just inside and past 10 % and 2 %, both orders) and its VBN measure against a hand value by tests/enable.test. The stage's part (EN from the latch) is open: comes with the osc bench |
| L4 | schematic netlists carried no ad/as/pd/ps | covered now: every MOS line of xschem's netlists and of cs::topology::spice carries them from cs::kit::mos_junctions (the generator's drawn diffusion); tests/topology.test (topology-3 to topology-6: stage 1 pair, stage 2 pair, stage 4 pair and tail, MI2N against a hand calculation) and tests/xschem.test (xschem-5a, xschem-5b) |

## Findings at the review of the landings of issues 9 to 12 (issue 18)

| id | finding (short) | test or run that shows it fixed |
|---|---|---|
| F1 | the weak_startup fault was planted where the bias cannot rest at zero; docs/bias.md said only an exactly-zero current rests there | covered: without start-up current the zero state is a slow escape paced by leakage (the sized bias without its start-up: 0.157 nA at 100 us and 18.94 uA at 200 us at tt 27 C, 1.76 pA at 110 us and 3.68 pA at 3 ms at ff -40 C, running by 100 us at ss 125 C; runs of 2026-12-20 in docs/bias.md); tests/faults/weak_startup.patch leaves MSU out of the topology, and its `[[fault]]` (build `make redraw`, `make check-bias` at tt 27 C and ff -40 C) must print "dcsweep: bias_ratio" (`signoff run --only faults`); the kit's weakest MSU stays the listed miss bias_startup-fault-weak with its corrected reason (tests/cases/weak_startup_kitmin.patch) |
| F2 | a start-up that never switches off (MSN at W 0.42 L 20) ran the bias 55 % high, and bias_ratio and t90 could not see it | covered: the bias check prints isu_op_pct, MSU's current at the reference op in % of the bias current, at every corner it runs, and fails it over 1 % (tests/bias_startup.test: bias_startup-judge-5 at 1 % and 1.001 % in either deck, bias_startup-figures-1 the greater of two in both orders, bias_startup-standin-3 on stand-in decks and a deck without the ammeter, bias_startup-options-3 a netlist without sug, bias_startup-real-3 the case on the hand sizing: fails in both decks); its replica reads MSU's own drain current to 0.1 % (tests/biasbench.test, biasbench-cross-2); the `[[fault]]` startup_never_off (build `make resize-bias`, `make check-bias` at tt 27 C) must print "the start-up still drives" |
| F3 | the README's Tcl example overwrote the main build and stopped at tt_m40 | covered: it writes only under build/example/, reads build/char read-only after `make views`, and the comparator asks for the corners constgm predicted, with its bias and json (tests/readme.test: readme-1 the code comes from README.md, readme-2 the steps agree and the options are the main job's, readme-3 runs it as written and no other file under build/ changes) |
| F4 | `-sizing FILE -bias FILE` ran constgm and left build/size different from what was drawn | covered: a size step runs only when its sizing is drawn, build/size holds copies of the files and nothing else, and a generated comparator with a bias file needs `-constgm` (that bias's json, checked against it) (tests/stage.test: stage-7, stage-9 to stage-13) |
| F5 | a Magic failure named a deleted log and said "no message" | covered: a failed run keeps BUILD/failed, the message names the log there and prints its last lines, and the Magic message gives the log's last line; xschem failures quote xschem's own line (tests/stage.test stage-14, a planted Magic failure, and stage-15, a planted xschem failure; tests/layout.test layout-6a) |
| F6 | a current without a unit (`-iref 20`, `-iref 2m`) was taken, and refused late | covered: `cs::size::current` (one parser for `-iref` and `-itail`) refuses a bare number, a garbled value, `-iref` outside 1.25 to 39.12 uA (iref_range: the plan's x0.8 over bias_op_min_ua; the supply_current limit less the logic's share, over five bias currents at x1.65) and an `-itail` outside half a finger of the bias's M1 to 82.5 uA (itail_range), in one line before any table or ngspice run (tests/size.test size-current-1, size-current-2, size-iref-1, size-iref-2, size-itail-1) |
| F7 | `cs::size constgm -gmid 2` stopped with a bare cs::lut message | covered: each constgm step stops naming itself and its option values (`cs::size::step`); the fingers and the predictions' span at tt 27 C are checked before the resistor runs (tests/size.test size-step-1, size-steps-1: -gmid 4.55 refused, 4.56 taken, 28.52 past the table; size-steps-2). Open: a -gmid that holds at tt 27 C can still stop at another corner's prediction after the resistor runs (the step is named) |
| F8 | no -help on the package's commands | covered: `cs::char`, `cs::lut`, `cs::size`, `cs::size constgm` and `cs::size comparator -help` print their options with defaults and units from one options table each, and run nothing (tests/char.test char-help-1, tests/lut.test lut-help-1, tests/size.test size-help-1, size-help-2) |
| F9 | an -out that is a file or cannot be written gave raw Tcl errors | covered: `cs::out_folder` (cs::char, cs::size constgm, cs::size comparator) stops in one line on an -out that is a file, under a file, in a folder that cannot be written, or empty, before any run (tests/char.test char-out-1, tests/size.test size-out-1, size-cmp-out-1) |
| F10 | `-gain_db {60 8 8 8}` was refused only after 36.9 s of ngspice runs | covered: every stage's table work comes before the resistor runs, and a gain at or past the most the tables give (the pair's gm/gds at the L and gm/ID asked) stops in one line naming the stage, the gain asked and that most, with no ngspice run (tests/size.test size-cmp-gain-1, size-cmp-gain-2: 0.01 dB either side, size-cmp-gain-3, size-cmp-bad-1) |

## Findings after the landing of issue 19

| id | finding (short) | test or run that shows it fixed |
|---|---|---|
| M1 | OUT rose at an enable with INP far under INN, on mismatch samples (fs -40 C) | stages 1 to 3 preset while EN is low; `make check-enable-mc` (in `make test`); fault no_preset; docs/comparator.md, Held while EN is low |
| M2 | three statements claimed more than the cells hold (stretch rows comp_gm and freq_sigma, OUT as FRZ rises) | words only: signoff/pending's two reasons; docs/comparator.md, Circuit, the output row (a runt the latch must tolerate) |
| M3 | EN's load grew with the presets of stages 2 and 3, and a small driver's slow EN edge moves the next edge past the restart row at a handover | words only: docs/comparator.md, Circuit, the enable row (EN's load and its driver) |
