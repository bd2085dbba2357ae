# coordsize

coordsize is a Tcl package (`package require coordsize`, from tclsh, from
xschem or from Magic) that takes one gated relaxation-oscillator stage of the
1-1-1 MASH delta-sigma time-to-digital converter (the MASH TDC paper,
Section III) from a written specification to signed-off cells on sky130A:
constant-gm bias with start-up, two MiM ramps, a four-stage threshold
comparator on each, an SR latch.

What exists now: the package skeleton and the threshold comparator
(`comparator`, four resistor-loaded gain stages `cmp_stage1..4`, enable,
freeze, logic output), sized by `cs::size comparator` from the gm/ID
tables and drawn from its sizing dict to xschem schematics, SPICE
netlists and a Magic layout, signed off for DRC, LVS and extraction; and
the constant-gm bias with its start-up (`bias`), sized by `cs::size
constgm` from the gm/ID tables and drawn the same way, with its start-up
and supply-sweep checks and its predicted current at every corner. The
stage's figures (signoff/stage.limits.toml, the locked specification) wait
for the stage; signoff/pending lists every row and part not built or met.

## From Tcl

The package works from tclsh, from xschem's Tcl and from Magic's (the
layout procs need Magic's own commands). Paste into tclsh from the
project's root, after `make views`: this section's code (this block and
the two below it, in order) writes only under build/example/, never into
the main job's build/xschem, netlist, mag or size; the size steps read
the main job's gm/ID tables in build/char (read only), the `cs::lut` line
the example's own small set (cs::lut keeps the checked form of every
table it reads in build/lut_cache, so that the next process reads it in a
tenth of the time). tests/readme.test runs this section's code as
it stands here:

    lappend auto_path [file join [pwd] lib]
    package require coordsize

    # the comparator's sizing dict, read and checked whole (kit minima and
    # maxima, the 0.01 um grid, nf and m, unknown keys)
    set sz [cs::sizing::read tests/cases/comparator.size]

    # its cells and nets, and a SPICE netlist of them
    foreach cell [cs::topology::cells $sz] {puts [dict get $cell name]}
    puts [cs::topology::spice_all $sz]

    # xschem schematics and symbols, and xschem's LVS netlist of one cell
    cs::xschem::write_cells $sz build/example/xschem
    cs::xschem::netlist comparator build/example/xschem build/example/netlist

    # the Magic layout (runs Magic in batch)
    cs::layout::run tests/cases/comparator.size build/example/mag

    # the bias: the same calls on its sizing dict; both layouts in one Magic run
    set bz [cs::sizing::read tests/cases/bias.size]
    cs::xschem::write_cells $bz build/example/xschem
    cs::xschem::netlist bias build/example/xschem build/example/netlist
    cs::layout::run_files {tests/cases/comparator.size tests/cases/bias.size} build/example/mag

    # one comparator deck (ramp through VREF 0.9 V at tt 27 C), run and read
    set deck [cs::bench::comparator_deck build/example/netlist/comparator.spice $sz tt 27 1.0 0.9 ramp]
    set job [dict create dir build/example/bench deck $deck figures [cs::bench::comparator_figures ramp]]
    set job [cs::ngspice::result [lindex [cs::ngspice::run_all [list $job] 1 600] 0]]
    puts [dict get $job values]

    # the same with VBN from the bias cell's netlist (no kx: the bias sets
    # the current) and the resistors at their low skew (ss_125_rclow)
    set deck [cs::bench::comparator_deck build/example/netlist/comparator.spice $sz ss 125 "" 0.9 ramp \
                  -res low -bias build/example/netlist/bias.spice]

    # the benches' conditions and budgets, each with its source
    puts [cs::bench::conditions_table]

    # gm/ID tables: one ngspice process per corner (about 10 s each), one
    # table per device, corner and finger width, OUT/DEVICE/CORNER_wW.tsv
    # (here into a folder of its own: make views keeps the full set in build/char)
    cs::char nfet_01v8 pfet_01v8 -L {0.15 0.3 0.5 1.0} -W {1 10} -corners tt -temps {27} -j 2 -out build/example/char
    # a device's values at a gm/ID and a finger width, between the tables'
    # points and widths (2 um: between the tables of 1 and 10 um, linear in
    # log W; a lone ngspice run gives I_D/W 5.85 uA/um there, docs/char.md)
    puts [cs::lut nfet_01v8 -corner tt -temp 27 -L 0.3 -W 2 -gmid 14 -vds 0.9 -vsb 0 -dir build/example/char]
    # -> ... id_w 5.39387 gm_gds 69.3622 ft 5.86966 ... vgs 0.750358 vth 0.667691

What it can do today: read and check a comparator sizing dict, draw its
schematics, symbols and layout, netlist them, run the comparator's
benches (polarity, delay, freeze, enable, headroom, restart) through one
ngspice runner, and make and read gm/ID tables across L, W, corner,
temperature, V_SB, V_DS and V_GS.

`cs::char DEVICE ... ?-L {0.15 0.3 0.5 1.0}? ?-Lfor {DEVICE {L ...} ...}?
?-W {0.42 1 10}? ?-corners {tt ss ff sf fs}? ?-temps {-40 27 125}? ?-vsb {0
0.2 0.4 0.6 0.8 1.0 1.2}? ?-kit sky130? ?-j 2? ?-out build/char? ?-split
corner?` (an -out that is a file, under a file or in a folder that cannot
be written stops in one line before any run) runs one ngspice process per
corner (the kit's combined model library loaded once) with every device
at every L (-Lfor gives the devices it names their own L list, so that a
device of another L range, pfet_01v8_lvt from 0.35 um, can share the
process; the main job keeps pfet_01v8_lvt in a call of its own, which
costs less: docs/performance.md) and every finger
width W (one finger each: the kit's models are binned in W, and I_D/W at a
gm/ID moves by up to about 40 % between 0.42 and 10 um: docs/char.md), and nested DC sweeps of V_GS
(0 to 1.8 V, 25 mV) and V_DS (0.15 to 1.8 V, 0.15 V) for each temperature
and V_SB (0 to 1.2 V); each table row holds I_D/W (uA/um), gm/ID, gm/gds,
f_T (GHz), C_gg/W, C_gd/W, C_dd/W (fF/um, the drain's intrinsic, overlap
and junction capacitance), V_th; PMOS in magnitudes; one table per device,
corner and W, OUT/DEVICE/CORNER_wW.tsv (tt_w0p42.tsv). A header line names
device, corner, L, temperatures, sweeps, the table's W and the call's
widths, and the ngspice version; the file is the same byte for byte run to
run. `cs::lut DEVICE -corner C -temp T -L L -W W -gmid X (or -idw Y, or
-vgs V) ?-vds 0.9? ?-vsb 0? ?-dir build/char?` interpolates between the
tables' points, and across W linearly in log W between the two tables
around it (tighter against lone runs than the nearest table in the kit's W
bin: docs/char.md, the W study), and stops, in one line, outside them.
tests/char.test holds table points at W 0.42, 2 and 10 um within 1 % of
lone ngspice runs of the devices (operating point, and AC currents for the
capacitances), and a W between two tables' within cs::lut's stated error
(I_D/W at a gm/ID within 30 %, the W study's 99th percentile). `make bench-char` times the tables against
one model load per corner and temperature, and per L
(docs/performance.md).

`cs::size constgm ?-iref 20u? ?-gmid 14? ?-rbias res_xhigh_po? ?-startup
yes? ?-k 4? ?-L 1? ?-char build/char? ?-out build/size? ?-corners all? ?-j 2?`
takes -iref with its unit (20u or 20uA; a bare number, which would be
amperes, stops) from 1.25 to 39.12 uA (under it the bias at the plan's
x0.8 would read as off to the bias checks; above it the bias, its legs,
the ramp source and the logic alone pass the stage's 350 uA at x1.65),
solves the beta multiplier V_GS1(I) - V_GS2(I) = I R_b from the tables
(M1 at the gm/ID, M2 = K M1 with its V_SB; each device looked up at the
finger width it is drawn with, the look-up and the width iterated until
the width stands on the grid; the widths in the json's lookup_w_um), turns R_b into a length of
res_xhigh_po from ngspice runs of the resistor at every corner, predicts
I and gm of M1 at every corner of the specification (or at those of
-corners) and writes OUT/constgm.json and OUT/bias.size (docs/bias.md).
The steps from the tables (M1, the mirror, R_b, the predictions' span at
tt 27 C) come before the resistor runs; a step that stops names itself and
the options that led to it (the prediction at another corner needs that
corner's R_b from the runs, so it can still stop after them).
The example's call (from the project's root, after the block above):
the tables of `make views`, read only; two corners, tt_27 and
ss_125_rclow, the two that cs::size comparator's current budgets need;
its own folder:

    set r [cs::size constgm -corners {tt_27 ss_125_rclow} -char build/char -out build/example/size]
    puts [cs::size::report $r]

`cs::size comparator ?-stages 4? ?-gain_db {10 10 10 20}? ?-itail {40u 40u
40u 80u}? ?-gmid 14 (or one per stage)? ?-L {0.15 0.15 0.15 0.3} (or one
for all)? ?-bias build/size/bias.size? ?-constgm build/size/constgm.json?
?-char build/char? ?-out build/size? ?-corners all? ?-j 2?` checks the
tails first (each with its unit, from half a finger of the bias's M1 to
82.5 uA) and the current budgets (the comparator at most 85 uA at tt 27
C, the stage at most 350 uA at ss_125_rclow), then, before any ngspice
run, each stage's gain against the most the tables give (its pair's
intrinsic gain gm/gds at the L and gm/ID asked; stage 4's clamps); then
sizes each stage from the tables (gm from
gm/ID and the tail, R_L from the gain, W from I_D/W at the finger width
drawn, iterated as constgm's, tails as fingers of
the bias's M1, stage 4's load so that its clamps set the swing), predicts
each stage's gm, gain and time constant, the delay on the schematic and
after extraction at tt 27 C and at every corner, and writes
OUT/comparator.json and comparator.size (docs/comparator.md). It needs a
bias prediction at each of its -corners in -constgm, so the example asks
for the corners the call above predicted, with that call's bias and
predictions. The defaults are the plan's example, which does not fit the
budget; the first line's options are the main job's
(stage::comparator_args in designs/stage.tcl):

    set c [cs::size comparator -gain_db {8 8 8 8} -itail {20u 20u 20u 20u} -gmid {20 14 14 14} -L 0.15 \
               -corners {tt_27 ss_125_rclow} -bias build/example/size/bias.size \
               -constgm build/example/size/constgm.json -char build/char -out build/example/size]
    puts [cs::size::cmp_report $c]

`cs::char -help`, `cs::lut -help`, `cs::size -help`, `cs::size constgm
-help` and `cs::size comparator -help` print the options with their
defaults and units, and run nothing.

Not built yet, so not to be looked for (signoff/pending
lists them): `cs::size` relaxosc (and constgm's threshold
legs), `cs::bench stage` (the stage benches), `cs::layout stage` (the
whole stage's layout) and `cs::signoff`.

## Tools it needs

- ngspice (one thread per run), Magic, netgen, xschem, KLayout, OpenVAF
  (for the later Verilog-A model), Tcl 8.6 with tcllib, rsync, make;
- the sky130A kit under `$PDK_ROOT`;
- `signoff`, the sign-off command that judges the project (`signoff help`).
  Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means
  every failure stands on the pending list.

## Set-up on a fresh machine

    make stage     # the main job: tclsh designs/stage.tcl (builds what exists)
    make test      # the test command: check, views, comparator tests, the enable under mismatch, predictions, headroom, bias check, signoff run, pending list

`tclsh designs/stage.tcl -help` says what the main job reads: `-sizing`
(default generated: the comparator.size that `cs::size comparator` writes
in the same run, against the drawn bias and its predictions; or a file
such as the hand sizing tests/cases/comparator.size), `-bias` (default
generated: the bias.size that `cs::size constgm` writes in the same run;
or a file), `-constgm` (with a `-bias` file: the constgm.json of that same
bias, its predicted current at every corner, which a generated comparator
needs; the run stops at once when it is missing there, or when the json
predicts another bias), `-build` (default build), `-char` (yes; no keeps
build/char and sizes from it, as fault builds do) and `-j` (ngspice runs
at once for the gm/ID tables, default 2; make passes J). A size step runs
only when its sizing is drawn, and build/size holds what is drawn: the
sizings written in the run or copies of the files (and of the
`-constgm` json), nothing else; so `-sizing tests/cases/comparator.size
-bias tests/cases/bias.size -char no` runs no size step, and
`make check-comparator` then tests the hand sizing. It checks every input
whole before it writes anything, makes every view in build/.stage and
moves them into build/ only when all were made, and prints each folder's
files and a closing line. A run that fails after that keeps its staging
folder as build/failed (the tools' logs and scripts); the failure names
the log and prints its last lines; the next run removes build/failed.

`.ci/run` installs tcllib when it is missing, makes `$HOME/.xschem`, and
calls `make test`.

## Make targets

| target | what it does |
|---|---|
| `check` | tcltest suite `tclsh tests/all.tcl -j $(J)`; last line `N passed, N failed`; a listed miss (tests/misses) is marked "(listed miss: not a failure of this run)"; its restart-extracted cases (tests/comparator_restart.test) read the views and build/size/constgm.json of `make views`, so `make test` runs `views` first |
| `views` | schematics, symbols, netlists, layout and the gm/ID tables (build/char) from source, all under build/ |
| `cells` | the views without the gm/ID tables: both sizings again and every view (build/char as it is) |
| `redraw` | every view drawn again from build/size's sizings, no sizing run (a fault's build when it changes only the drawing); comparator.json is gone until `make views` |
| `resize-bias` | the bias sized again (cs::size constgm) and every view drawn, the comparator from build/size (a fault's build when it changes the bias's sizing) |
| `update-views` | copies build/xschem/ over the committed xschem/ |
| `check-comparator` | polarity, delay, freeze and enable test on xschem's netlist of the drawn comparator (build/size/comparator.size), VBN from the ideal reference |
| `check-comparator-extracted` | the same on `signoff extract`'s netlist of the comparator's layout, VBN from `signoff extract`'s netlist of the bias at the corner's own current, at tt 27 C, fs -40 C, ss 125 C with the resistors high, sf -40 C and fs 125 C (EXTRACTED_CORNERS: the worst cold and the worst hot corner of `make comparator-corners-extracted` for the delay, the worst for the enable, and the corner where the output PMOS leaks most against its sink, docs/comparator.md); a ramp delay over 1.3 ns (cmp_delay_max_ns, the plan's share of comp_delay) fails; at the same points the enable check (checks/comparator_enable.tcl, two comparators on one VBN from the extracted bias): the delay when the crossing comes 5.6 ns (T/2 - t_d at the shortest period) after EN rises within 10 % of the settled delay, and within 2 % when the other comparator's EN rises or falls at the crossing; VBN's deviation and settling printed |
| `check-enable-mc` | the enable from the off state on mismatch samples (checks/comparator_enable_mc.tcl: the kit's mismatch models, `.options seed=N`, two comparators on one VBN from the extracted bias, INN from VREF 0.74 V through R_th, INP held at 0 V on its ramp capacitor): from the DC state with EN low (dc) and after half a period off from a decision (half), OUT must not rise after EN does; on the extracted comparator at fs -40 C and tt 27 C, seeds 1 to 8 (MC_SEEDS); prints each deck's peak of `dec` and the count of samples that rose |
| `check-enable-mc-schematic` | the same check on xschem's netlists at fs -40 C, dc mode, seeds 1 to 3 (MC_SCHEMATIC_SEEDS): the command of the `[[fault]]` no_preset (tests/faults/no_preset.patch, stages 1 to 3 drawn without their presets) |
| `enable-mc-corners` | characterisation, not in `make test`: the same check with seeds 1 to 40 in dc and half mode at fs -40 C and tt 27 C, and after 100 us with EN low (idle) at fs -40 C (docs/comparator.md, Held while EN is low) |
| `check-restart-extracted` | the restart check (checks/comparator_restart.tcl: stops of 50 and 500 ns at 0.1, 0.3, 0.5, 0.7, 0.9 and 0.95 t_d after the crossing, VREF 0.9 V; the error of the first OUT edge after the release against its ungated place, in % of the period T at the corner: 18.2 ns times that corner's R_b from build/size/constgm.json over tt_27's, times the kit's MiM ratio at its cap skew, 13.4 ns at ss_125_rclow; an edge inside a stop or over 3 % fails) on the extracted comparator with VBN from the extracted bias at each point of EXTRACTED_CORNERS; not in `make test` as a target: the suite's restart-extracted cases run it at tt 27 C, ss -40 C, ss_125_rclow and fs -40 C (docs/comparator.md, Freeze and restart) |
| `check-predictions` | build/size/comparator.json's stage gm and gain, delay and supply current against ngspice at tt 27 C, each within 30 %, on xschem's netlist (the json's schematic delay) and on `signoff extract`'s (its extracted delay) |
| `check-headroom` | saturation margins of every pair and tail, and the stage gains, at VREF 0.74, 0.9, 1.29 V and bias x0.8, x1.0, x1.65 (tt 27 C) |
| `check-bias` | the bias cell's start-up (startup.t90_us), slow supply sweep (dcsweep.bias_ratio) and start-up current at the operating point (isu_op_pct, at most 1 % of the bias current) at tt 27 C, ss 125 C and ff -40 C (BIAS_CORNERS), on xschem's netlist of the sized bias (docs/bias.md) |
| `check-bias-predictions` | cs::size constgm's predicted I and gm of M1 against the ngspice operating point at tt_27 and ss_125_rclow, within 30 % |
| `check-bias-extracted` | the start-up and sweep on `signoff extract`'s netlist of the bias layout |
| `comparator-corners` | characterisation, not in `make test`: the comparator test and the headroom check at every process corner, -40, 27 and 125 C, bias x0.8 to x1.65 |
| `comparator-corners-extracted` | characterisation, not in `make test`: the comparator test, the enable check and the restart check on the extracted comparator with VBN from the extracted bias at the specification's 19 corners (the four rc corners with the resistors at their skew), VREF 0.74, 0.9, 1.29 V; build/bench/corners_extracted/summary.txt sorts the ramp decks by delay and puts cs::size comparator's corner predictions beside each corner's longest delay (tools/corners_table.tcl), which it also writes with the sizing's digest to tests/cases/corners_extracted.tsv, the record that `make check` holds the predictions against (each within 15 %, tests/corners_table.test; a record of another sizing fails) |
| `signoff` | `signoff run signoff/stage.toml` |
| `test` | `views`, then `check` and the other checks above but the characterisation runs, then prints signoff/pending |
| `lock` | copies the locked specification into the project |
| `clean` | removes build/ |

## Layout of the project

    designs/stage.tcl         the main job
    lib/coordsize/            the package: kit.tcl (every sky130 name), sizing.tcl,
                              topology.tcl (cells and nets), xschem.tcl, bench.tcl,
                              headroom.tcl, freeze.tcl, enable.tcl, biasbench.tcl and predict.tcl
                              (decks and measurement blocks),
                              conditions.tcl (the benches' conditions and budgets, each
                              with its source), ngspice.tcl (the one ngspice runner and
                              its log parsing), char.tcl (gm/ID tables), lut.tcl (reading
                              them), size.tcl (cs::size constgm and comparator), checkopts.tcl,
                              layout/*.tcl (Magic)
    tests/                    tcltest files, each named after the file it tests and
                              each runnable alone (tclsh tests/NAME.test); all.tcl runs
                              them all; testutilities.tcl is their preamble
    tests/cases/              the project's own inputs (comparator.size: the hand sizing, a
                              test input since cs::size comparator sizes the drawn one;
                              comparator.json: its hand values in cs::size comparator's
                              shape, a test input; bias.size: the bias's hand estimate;
                              lut/: hand-made gm/ID tables for tests/lut.test, two widths of
                              nfet_01v8 at tt; corners_extracted.tsv: the extracted
                              comparator's longest delay at each corner, written by
                              tools/corners_table.tcl)
    tests/faults/             deliberate test bugs, applied by signoff's fault check
    checks/                   the project's own checks, thin scripts (options, decks,
                              judgement; -help prints their usage): comparator_test.tcl
                              (polarity, delay, freeze, leakage with EN low),
                              comparator_enable.tcl (ready after EN, a neighbour's EN
                              edge on the same VBN), comparator_enable_mc.tcl (no
                              decision at an enable, on mismatch samples),
                              comparator_headroom.tcl
                              (saturation, gains), comparator_restart.tcl (error of the
                              first edge after a freeze), bias_startup.tcl (the bias
                              cell's start-up and supply sweep), bias_predictions.tcl
                              (constgm's predictions against ngspice),
                              comparator_predictions.tcl (comparator.json's against
                              ngspice)
    tools/                    helper scripts: topology_netlist.tcl, bench_char.tcl,
                              plot_char.tcl, corners_table.tcl (the summary of
                              make comparator-corners-extracted, and its record
                              tests/cases/corners_extracted.tsv), w_study.tcl (the
                              tables' widths against lone sweeps, docs/char.md)
    xschem/                   committed copies of the generated schematics and symbols
    signoff/                  stage.toml, the locked stage.limits.toml, pending
    docs/                     comparator.md (hand calculation and runs), bias.md (the
                              bias's sizing, predictions, start-up check and runs),
                              char.md, performance.md, review.md
