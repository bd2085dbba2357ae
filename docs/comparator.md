# The threshold comparator: circuit, hand sizing, runs

The comparator decides when a ramp (INP) crosses its threshold (INN = VREF);
one sits on each ramp of the stage (architecture, section 1). Its sizing
dict is written by `cs::size comparator` in the main job
(build/size/comparator.size, with its predictions in comparator.json;
the section "Sized from the tables" below), and the schematic writer
(cs::xschem) and the layout generator (cs::layout) both read it; its
cells and nets are lib/coordsize/topology.tcl. The hand calculation that
came first (tests/cases/comparator.size) is now a test input of the unit
tests; the sections from "Hand calculation" to "Predictions held against
ngspice" and "Risk 8" are about it, with the runs of their dates: since the
freeze of every stage (2026-12-20 about 17:00 UTC) the hand sizing carries
the drawn comparator's freeze devices, and those runs came before it.

## Circuit

    INP,INN -> stage1 -> stage2 -> stage3 -> stage4 -> dec -> inverter -> NOR(decb, FRZ) -> OUT
               (lvt)                         (clamps)
    every stage and dec held while FRZ is high (run = NOR(enb, FRZ); frzl = NOT run in
    stages 1 to 3, NOR(enb, run) in stage 4); stages 1 to 3 preset while EN is low

| part | devices | what it does |
|---|---|---|
| gain stage k (cells cmp_stage1..4) | NMOS pair MPA/MPB, tail MT (gate VBT), switch MEN (gate RUN) between the pair and the tail's drain, load resistors RLP/RLN (res_xhigh_po_0p35) from the load tops tp/tn, each top on VDD through its own switch MLSP/MLSN (pfet_01v8_hvt W 6, gate frzl) | A_k = gm_k (R_L,k parallel r_o); MPA (gate INP) drives OUTN, so OUTP - OUTN follows INP - INN; RUN low stops the tail's current while its gate stays biased |
| stage 4 extra | MCLP/MCLN: diode-connected pfet_01v8_hvt across each load, from the switched tops | bound the swing at any bias current (see risk 8 below); off while frozen |
| freeze of every stage (since 2026-12-20; until then the paper's M6 alone, MF holding stage 4's OUTN at VDD) | run's NOR MRP1, MRP2, MRN1, MRN2 (run = NOR(enb, FRZ)) on every MEN; in each stage frzl on its load switches: in stage 4 a NOR MZP1, MZP2, MZN1, MZN2 (frzl = NOR(ENB, RUN), that is EN and FRZ), in stages 1 to 3 NOT RUN (MZP1 always on, MZP2, MZN2; high also while EN is low), stage 4's also on the output's second header MHDF and, inverted (MFBP, MFBN: frzlb), on the sink's switch MSKR; the NORs' PMOS and MHDF are pfet_01v8_hvt (their leakage at 125 C, with EN low and in a 500 ns stop) | while FRZ is high no current flows into or out of any stage's outputs or `dec`, so each keeps its charge: at the stop the tail goes off first and the loads a gate delay d later (the state decays for d), at the release the tail comes on first and the loads d later (it grows for d), which cancel to first order (section Freeze and restart, trial D) |
| preset of stages 1 to 3 (since issue 33) | MPSP (nfet_01v8 W 0.42, gate ENB) on the load top tp; MPSN on tn: a pfet_01v8 W 0.42 with gate EN in stages 2 and 3, an nfet_01v8 W 0.42 with gate ENB in stage 1 | while EN is low their load switches are open and the presets hold, through the loads, stage 1's outputs at VSS and stage 2's and 3's OUTP at VSS and OUTN at VDD: the pairs of stages 2 to 4 rest with their INP gate at VSS, so no tail charges through both devices, and at the enable each stage starts in the state that INP under INN gives; with INP high or low no current flows through a pair; on the tops, the presets load no output |
| enable | the stages' MEN (through run), inverter MENP/MENN (enb; W 4 / 2 in the drawn sizing: enb drives the gates of run's NOR, stage 4's frzl NOR, the presets, MHDR and MRST); RF (res_xhigh_po_0p35, 4 squares) from VBN to vbnf, the tails' and the sink's gates, and the MOS capacitor MCD (nfet_01v8, 1440 um2 of gate in the drawn sizing, 720 um2 until the freeze of every stage) on vbnf | EN low: no tail current, stage 4's loads on (its frzl low), stages 1 to 3 preset (above), the comparator draws leakage only; the tails' channel charge, which moves when they switch, goes mostly into MCD, and what reaches VBN and another comparator's tails is low-passed by both RF (until 2026-12-20 the tails' gates were switched between VBN and VSS: design review finding L3) EN is no light logic input: it carries about 108 fF of wiring in `signoff extract`'s netlist of 48b91ba (2026-12-22, its capacitors on EN summed: 31 fF to enb, 27 fF to run, 30 fF to VDD), most of it the track that runs across the cell to the presets of stages 2 and 3, besides the gates of MENP/MENN and the presets; this document's figures are for 20 ps EN edges (enable_tr_ns). Drive EN with a sky130_fd_sc_hd__and2_4 or stronger: with a sky130_fd_sc_hd__and2_2 a stop that lands on a handover moves the next edge by more than the restart row allows (issue 37's oscillating stage; no bench of this project has run it) |
| output | MCS (gate stage 4's OUTN; pfet_01v8_lvt in the drawn sizing, pfet_01v8 in the hand one), its source through the headers MHDR (gate enb: off while EN is low) and MHDF (gate frzl), with sink MSINK (gate vbt) through its switch MSKR (gate frzlb: off an inverter delay after MHDF at a stop, on that delay after it at a release) and reset MRST (gate enb) into `dec`; inverter MI1P/MI1N (dec to decb), then OUT = NOR(decb, FRZ) (MNP1, MNP2 in series, MNN1, MNN2) | `dec` rises when OUTN drops by about a PMOS threshold, and holds its charge while frozen; OUT follows `dec` while FRZ is low, and stays low while FRZ is high even when a decision had passed stage 4 before FRZ rose: FRZ gates the last gate (until 2026-12-20 a NAND of dec and frzb and an inverter, which let OUT rise inside a stop at f = 0.9: section Freeze and restart); a decision that has begun to raise OUT when FRZ rises leaves a short runt on OUT, which can pass VDD/2; the latch must tolerate it |

OUT rises when INP crosses above INN. The tails mirror the bias cell's
VBN; until the bias cell exists the bench feeds VBN from an NMOS of the
dict's `vbn_ref` size (W 4, L 0.5) carrying `ibias_ua` = 20 uA.

## Hand calculation (square law, tt 27 C)

Constants used: k'_n = 300 uA/V^2 (nfet_01v8); V_th of the nfet_01v8_lvt
pair about 0.50 V with its source 0.3 V above the substrate; gm/ID of a pair
device 20 /V (stage 1, wide lvt, weak to moderate inversion) and 16 /V
(stages 2 to 4, moderate inversion); r_o of a pair device about 4 R_L, so
R_L parallel r_o = 0.8 R_L; res_xhigh_po_0p35 as the model simulates it:
about 2.5 kohm per square with its ends (the kit's 2 kohm/sq is for the
drawn width; the design review's note: hand values use the model as
simulated).

| item | relation | value | dict |
|---|---|---|---|
| tail current, stages 1-3 | 1:1 mirror of 20 uA (W/L 4/0.5 each) | 20 uA | tail W 4 L 0.5 |
| tail current, stage 4 | 2:1 (W 8, nf 2) | 40 uA | tail W 8 L 0.5 nf 2 |
| V_DSsat of a tail | sqrt(2 I / (k'_n W/L)) = sqrt(40u / (300u * 8)) | 0.129 V | |
| stage 1 pair V_GS at 10 uA | V_th + V_ov, V_ov = sqrt(2*10u/(300u*53)) = 0.035 V | 0.54 V | pair lvt W 8 L 0.15 nf 4 |
| R7 headroom at VREF 0.74 V | V_GS + V_DSsat <= 0.74 - 0.05 | 0.67 <= 0.69 V | |
| R_L, stage 1 (10 dB) | A / (gm/ID * I_D * 0.8) = 3.16 / (20 * 10u * 0.8) | 19.8 kohm = 8 sq | load sq 8 |
| R_L, stages 2, 3 (10 dB) | 3.16 / (16 * 10u * 0.8) | 24.7 kohm = 10 sq | load sq 10 |
| R_L, stage 4 (20 dB) | 10 / (16 * 20u * 0.8) | 39 kohm = 16 sq | load sq 16 |
| current | 3 * 20 + 40 tails + 2.5 sink (W/L 1 of 8: 20/8) | 102.5 uA (budget about 110) | |
| delay | sum of R_L,k C_k (C_k about 6, 6, 6.5, 8 fF: next gate, drains, resistor) + 0.1 ns output | 0.12 + 0.15 + 0.17 + 0.32 + 0.1 = 0.86 ns | |

## ngspice against the hand values

Runs: `make check-headroom J=4` (checks/comparator_headroom.tcl: an
operating point at balance, INP = INN = VREF, and a 0.2 mV dc sweep for the
gains) and `make check-comparator J=4` (checks/comparator_test.tcl: a
0.1 V/ns ramp through VREF), both on xschem's netlist of the dict, tt 27 C,
bias x1.0, ngspice-45, one thread a run, on 2026-12-20 (tables in
build/bench/headroom_tt_27/ and build/bench/comparator_schematic/). The
netlist now carries every MOS's source and drain junctions (ad, as, pd, ps
of the diffusion the layout generator draws, `cs::kit::mos_junctions`:
contact columns 0.29 um long, 0.31 um at the ends and 0.33 um inside where
nf > 1 at L 0.15 um; for all 30 MOS the same sums as
`signoff extract signoff/stage.toml comparator` of 2026-12-20); until
2026-12-19 it had none. The operating point and the gains are the same as
on 2026-12-19 to the digits shown; the delay rose from 0.61 to 0.69 ns
(`tclsh checks/comparator_test.tcl` on a copy of the netlist without the
junctions, 2026-12-20: 0.61 / 0.61 / 0.61 ns).

| figure | hand | ngspice | within a factor 2 |
|---|---|---|---|
| tail V_DSsat (stage 1, VREF 0.74 V) | 0.129 V | 0.128 V | yes |
| stage 1 pair V_GS (VREF 0.74 V) | 0.54 V | 0.538 V | yes |
| R7 margin VREF - 50 mV - (V_GS + V_DSsat) at 0.74 V | 0.02 V | 0.024 V | yes |
| stage 1 gm of a pair device (VREF 0.9 V) | 200 uS | 205 uS | yes |
| gain stage 1 / 2 / 3 / 4 (VREF 0.9 V) | 10 / 10 / 10 / 20 dB | 10.3 / 10.5 / 10.6 / 14.4 dB | stage 4: no (x0.53) |
| supply current, ramping, before the crossing | 102.5 uA | 97.4 to 99.6 uA | yes |
| delay, ramp 0.1 V/ns at VREF 0.74 / 0.9 / 1.29 V | 0.86 ns | 0.69 / 0.69 / 0.69 ns | yes |

Stage 4 falls short of its 20 dB: at balance its outputs sit
I_D R_L = 0.84 V below VDD, which leaves its pair about 0.28 V of V_DS,
where r_o is far below the 4 R_L assumed, and the hvt clamps conduct about
1 uA each. Over the corners below the gains span 6.4 to 15.3 dB (stage 1),
7.8 to 13.9 dB (stages 2, 3) and 9.6 to 16.8 dB (stage 4): gm/ID falls when
hot and rises with the bias current. `cs::size comparator` (from the gm/ID
tables) is where the stage gains are sized again; until then the stage 4
target is the listed miss headroom-gain-target-4 of tests/comparator_headroom.test.

## Over the corners (schematic netlist)

`make comparator-corners J=8` on 2026-12-20, on the netlist with the
junctions: the comparator test (three VREF, ramp, freeze and enable) and the
headroom check at tt, ss, ff, sf, fs x {-40, 27, 125 C} x bias {x0.8, x1.0,
x1.65}, 45 comparator tests and 15 headroom checks, all PASS (tables in
build/bench/corners/, 11.7 minutes on 8 cores). Three decks at VREF 0.74 V
ran by source stepping because gmin stepping, the bench's first
operating-point method, landed on a root of the poly resistor models far
outside the supply (ss -40 C x1.65 ramp: stage 4's OUTN at 35.6 V;
ss 125 C x1.0 ramp and freeze: stage 3's OUTP at -15.2 V); the checks print
a note for each (cs::bench::run_decks, cs::bench::op_control, whose comment
lists what each method gave on these decks). A first run of the same day
with gmin stepping only (`make comparator-corners J=4`, 17.5 minutes) had
refused those three decks; every other figure of the two runs is the same.
The run of 2026-12-19 (no junctions, `make comparator-corners J=8`) passed
all 45 tests with delays of 0.44 to 0.85 ns.

| figure | least | greatest | where |
|---|---|---|---|
| delay, ramp 0.1 V/ns | 0.49 ns | 0.98 ns | ff -40 C x1.65; ss -40 C x0.8 |
| supply current, ramping | 76 uA | 165 uA | ss -40 C x0.8; ff 125 C x1.65 |
| supply current, EN low (leakage) | | 0.42 uA | ff 125 C (the test's limit is 1 uA) |
| least saturation margin, judged devices | 0.0019 V | | stage 1 tail at VREF 0.74 V, ss -40 C, x1.0 |

Stage 1 is judged at every VREF up to bias x1.0; at x1.65 its margins are
printed only (VREF = I R_th rises with the bias current, so x1.65 comes with
VREF near 1.29 V, not 0.74 V): there the stage 1 tail is out of saturation at
VREF 0.74 V at ss -40, ss 27, ss 125, fs -40, fs 27 and fs 125 C (down to
-0.036 V). The R7 sizing target (V_GS + V_DSsat <= VREF - 50 mV at VREF
0.74 V) is not met at ss -40, ss 27 and fs -40 C (x0.8, x1.0), and fs 27
and ss 125 C (x1.0), by up to 0.047 V: printed by the headroom check, and
left to `cs::size comparator`. These are dc figures, which the junctions do
not move (the headroom check on the copy without them gives the same tables
at fs 27, ss 125 and fs 125 C, 2026-12-20). The text of 2026-12-19 named
three of the six corners for the tail, and counted fs 27 C x0.8 among the
R7 misses, where R7 is met by 0.0001 V.

## After extraction

`make check-comparator-extracted J=4` (signoff's extraction of the layout,
C only) at tt 27 C, x1.0, on 2026-12-20: the delay is 1.12 ns at VREF 0.9 V
(1.13 / 1.12 / 1.12 ns at 0.74 / 0.9 / 1.29 V), as on 2026-12-19, against
0.69 ns on the schematic with its junctions (0.61 ns without them), with the
same sense, freeze and enable results. The junctions thus take 0.08 ns of
the 0.51 ns between the two. Each signal net carries 3 to 5 fF of wiring;
that, with the contacts and resistor heads, which the schematic netlist
does not carry, is the rest of the rise. The stage's comp_delay limit is
1.5 ns and its plan budgets 1.0 ns at tt 27 C for comparator and latch
together, so the sizing of `cs::size comparator` has to budget that
capacitance.

## Predictions held against ngspice (make check-predictions)

`checks/comparator_predictions.tcl` holds a comparator.json (the shape
`cs::size comparator` will write to build/size/comparator.json) against
ngspice at tt 27 C, bias x1.0 of the ideal VBN reference, VREF 0.9 V: each
stage's gm and gain, the delay and the supply current, each within 30 %
of the simulated value ((predicted - simulated) / simulated, as
`cs::size::held`). Two decks a netlist: gm_gain (`cs::bench::predict_deck`,
lib/coordsize/predict.tcl) and ramp (`cs::bench::comparator_deck`, the
comparator test's: comp_delay_ns and idd_on_ua at VREF 0.9 V). The stage
gain is headroom's (the dc sweep of INP, +-0.1 mV).

gm is measured with the stage's outputs held: a 1 mohm resistor and a
source set to each output's balance voltage, closed for one stage at a
time, and a dc sweep of INP; the change of the two sources' currents over
the change of the stage's input difference is one pair device's gm. It
reads only the stage nets (s1p .. s4n), so the same deck runs on xschem's
hierarchical netlist and on the flat extracted one, where the @m probes
have no device names to reach. Gain over R_L would give gm / (1 + gds R_L)
instead (x0.8 with the hand calculation's r_o = 4 R_L). On a schematic
netlist the deck also reads @m[gm] of each MPA, and the check fails where
the two differ by more than 5 %.

The runs of this section held tests/cases/comparator.json, a hand-made
test input and not a prediction, against the hand sizing; the Makefile's
PRED_JSON is now build/size/comparator.json (the drawn comparator's
table is in "Sized from the tables" below).
Its numbers are the hand calculation above (stage 3's tau 0.16 ns, so the
delay sums to 0.85 ns), except stage 4's gain. That gain is read off the
headroom run (14.4 dB), not calculated, and says so in the file's note.

`make views J=4 check-predictions J=4`, 2026-12-20, ngspice-45, on
tests/cases/comparator.size (build/bench/comparator_predictions_schematic/
and _extracted/):

| figure | tests/cases/comparator.json | schematic | dev | extracted | dev |
|---|---|---|---|---|---|
| stage 1 gm (uS) | 200 | 205.0 | -2.5 % | 205.0 | -2.4 % |
| stage 2 gm | 160 | 164.3 | -2.6 % | 164.3 | -2.6 % |
| stage 3 gm | 160 | 164.0 | -2.5 % | 164.0 | -2.5 % |
| stage 4 gm | 320 | 319.2 | +0.2 % | 319.2 | +0.2 % |
| stage 1 gain | 3.20 | 3.267 | -2.1 % | 3.268 | -2.1 % |
| stage 2 gain | 3.20 | 3.348 | -4.4 % | 3.349 | -4.4 % |
| stage 3 gain | 3.20 | 3.379 | -5.3 % | 3.379 | -5.3 % |
| stage 4 gain | 5.25 | 5.262 | -0.2 % | 5.260 | -0.2 % |
| delay (ns) | 0.85 | 0.692 | +22.8 % | 1.124 | -24.4 % |
| supply current, ramping (uA) | 102.5 | 98.57 | +4.0 % | 98.66 | +3.9 % |

The held-output gm against @m[gm] of MPA on the schematic netlist:
205.0 / 205.5, 164.3 / 165.4, 164.0 / 165.1, 319.2 / 321.5 uS
(-0.21, -0.68, -0.68, -0.72 %). The supply current at balance is 101.1 uA on
both. The delay is the one figure near its limit. One prediction checked
on both netlists has to lie between 0.79 ns (1.124 x 0.7) and 0.90 ns
(0.692 x 1.3). The json's cin_ff and each stage's itail_ua, r_l_ohm,
c_l_ff and tau_ns are printed, not measured. Only tt 27 C was run.

## Sized from the tables: `cs::size comparator` (the drawn comparator)

`cs::size comparator ?-stages? ?-gain_db? ?-itail? ?-gmid (one, or one per stage)?
?-L (one, or one per stage)? ?-bias? ?-constgm? ?-char? ?-out? ?-corners? ?-j?`
(`cs::size comparator -help` gives each with its default and unit)
(lib/coordsize/size.tcl) sizes the four stages from the gm/ID tables and
writes build/size/comparator.json (relations, per stage gm, gain, R_L,
C_L, tau; the predicted delay after extraction and on the schematic, the
supply current, the input capacitance, the predicted delay at every
corner with the bias's own current there, the worst of them and its
corner; the stage's current budget) and build/size/comparator.size, from
which the main job draws the schematic and the layout.
tests/cases/comparator.size is no longer the source of the design.

Its rules, each with its source in the size command's conditions table:

- per stage k: I_D = I_tail,k / 2, gm_k = (gm/ID)_k I_D, W from I_D/W of
  the tables at the stage's own V_DS and V_SB (the common modes follow the
  loads), R_L,k from A_k = gm_k (R_L,k || r_o) on res_xhigh_po_0p35, whose
  line R = R_0 + r L comes from ngspice runs of the resistor at every
  corner; the tails are whole fingers of the bias's M1 (W 5.55 L 1, 10 uA
  each at the bias's 20 uA), so that VBN from the bias cell sets them;
- stage 1 an nfet_01v8_lvt pair, the others nfet_01v8;
- stage 4's load drops out_drop_v = 1.18 V at balance, so that its hvt
  clamps, not I R_L, set its swing at every corner; its gain is then the
  pair's gm over 1/R_L + g_ds + the clamp's gm (cs::size::clamp_point
  solves the balance of R_L and clamp from the tables), about 8 dB;
- node loads: the next pair's C_gg and Miller C_gd, the own drains and
  cnode_ff = 3.5 fF of wiring per node (after extraction); stage 4's load
  is the output PMOS's gate;
- delay: tau_1 + tau_2 + tau_3, then stage 4's lag: its OUTN falls from
  VDD toward VDD - I_tail R_L with tau_4 (it steers its whole tail once
  the stages before it have saturated it), and the output PMOS turns on
  after tau_4 ln(1 / (1 - V_ON / (I_tail R_L))), V_ON its V_SG at
  csp_on_ua = 8 uA from the tables; plus the cascade's gain term
  out_swing / (prod A_k x 0.1 V/ns) and the output stage, out_ns on the
  schematic and out_ext_ns after extraction (calibrated on sizing s1 below);
- the current budgets are checked first: the comparator at most 85 uA at
  tt 27 C (plan, section 1 budgets) and the stage at most 350 uA at
  ss_125_rclow (bias and both legs 4 I, the ramp source I, the comparator,
  logic 20 uA x 1.36, all currents at the bias's predicted factor there);
  a miss stops with the prediction against the budget.

The main job calls `cs::size comparator -gain_db {8 8 8 8} -itail {20u
20u 20u 20u} -gmid {20 14 14 14} -L 0.15` (designs/stage.tcl,
stage::comparator_args). `make views J=8` (2026-12-20, ended 08:03 UTC)
printed:

    comparator: predicted delay 0.942 ns after extraction (0.5445 ns schematic), tt 27 C; worst sf_m40 1.206 ns; supply 82.5 uA; C_in 5.048 fF
      stage  gain_dB     I_uA     gm_uS  R_L_ohm   C_L_fF   tau_ns
      1        7.999       20       200 1.505e+04    7.024   0.1058
      2        7.997       20       140 2.125e+04    5.954   0.1265
      3        8.005       20       140 2.11e+04    6.511   0.1374
      4        8.163       20       140 1.18e+05    10.66    1.259
      stage at ss_125_rclow (x1.614): bias and legs 129.1 + ramp 32.3 + comparator 133.2 + logic 27.2 = 321.8 uA against 350 uA

The output stage keeps the hand sizing's devices but: the output PMOS MCS
is a pfet_01v8_lvt W 3 L 0.35 (a lower |V_th|), the NAND and the inverter
driving OUT are two and three times wider, the sink MSINK is W 1.6 L 0.5
(3.2 times the hand sizing's) so that it takes MCS's leakage at fs 125 C
(W 3.2 since the freeze of every stage: section Freeze and restart, "The
enable at fs 125 C"), the inverter MENP/MENN W 4 / 2 (from W 0.84 / 0.42,
the same section), and a header MHDR (pfet_01v8 W 3 L 0.15, gate enb; W 6 since the freeze of
every stage, in series with MHDF, W 6, gate frzl) cuts MCS off VDD while
EN is low. The enable switches each tail's current rather than its gate,
and the tails' gates hang on VBN through a filter (the section "Enable"
below). The freeze devices (each load's switch, the NORs of run and frzl,
MHDF and the sink's switch MSKR) are fixed ones too (section Freeze and
restart, trial D).

### Why the plan's example does not fit

`cs::size comparator` with its defaults, the plan's example (`-gain_db
{10 10 10 20} -itail {40u 40u 40u 80u}`), stops before sizing anything
(run of 2026-12-20 about 08:20 UTC):

    size: comparator: the tails and output stage draw 202.5 uA at tt 27 C, above the comparator's 85 uA; the stage at ss_125_rclow (x1.614): bias and legs 129.1 + ramp 32.3 + comparator 326.8 + logic 27.2 = 515.44 uA, above 350 uA

The paper's comparator draws 200 uA; the plan leaves the comparator that
is on 85 uA at tt 27 C. Within 80 uA of tails (20 uA a stage), the
example's gains do not fit either: `cs::size comparator -gain_db {10 10
10 20} -itail {20u 20u 20u 20u}` stops with "stage 4 cannot reach 20 dB at
20 uA and gm/ID 14: its clamps hold it to 10.5 dB" (08:16 UTC), and with
10 dB in stages 1 to 3 (`-gain_db {10 10 10 8}` and the drawn call's
other options) the predicted delay after extraction is 1.013 ns at tt
27 C against 0.942 ns for 8 dB: tau = A C / gm grows with each stage's
gain. The drawn comparator takes four stages of 8 dB at 20 uA, 32 dB in
all, enough for the 0.1 V/ns ramp (the gain term is 0.1 ns of the
predicted delay).

### Runs behind the choice (explored sizings)

Each explored sizing was built with `designs/stage.tcl -sizing NAME.size
-char no` in a copy of the project, extracted with `signoff extract
signoff/stage.toml comparator` and `... bias`, and run with
`checks/comparator_test.tcl -netlist build/extracted/comparator.spice
-bias build/extracted/bias.spice -modes ramp` (10 fF on OUT, VBN from the
extracted bias at the corner's own current, VREF 0.74, 0.9, 1.29 V),
2026-12-20 07:28 to 07:58 UTC. The table gives the delay at VREF 0.9 V
(tt 27 C; the -40 C corners at the longest of the three VREF):

| name | change against the one before | tt 27 C | ss -40 C | fs -40 C | other |
|---|---|---|---|---|---|
| g1 | cs::size's rules of the last landing: 8 8 8 14 dB, 20 uA tails, stage 4 R_L by the output PMOS's V_th (49 kohm), gm/ID 14 | 1.185 ns | 1.975 ns | | |
| A | g1, NAND and output inverter 2 and 3 times wider | 1.179 ns | 2.004 ns | | |
| B, C, F | A, stage 4 R_L 1.4, 1.8 and 2.4 times g1's (drop at balance 0.69, 0.88, 1.18 V) | 1.092, 1.040, 0.986 ns | 1.535, 1.295, 1.054 ns | F 1.088 ns | F: sf -40 0.874, ff 125 0.743, ss 125 rchigh 1.060 ns |
| J, K | F with R_L 3.1 and 4.2 times g1's | 0.939, 0.886 ns | J: wrong sense at 0.74 V; K: at every VREF | J 1.054 ns | sf -40 C: wrong sense at every VREF (OUT high before the crossing) |
| D, E | A with the output PMOS W 2 and W 5 | 1.225, 1.161 ns | 2.148, 2.033 ns | | |
| s1 | F's rules through cs::size: stage 1 at gm/ID 20 (its tail's headroom at 0.74 V), every pair at L 0.15 | 0.899 ns | 1.014 ns | 0.995 ns | sf -40 0.759 ns; fs 125 C: wrong sense (MCS's leakage beats the sink), ff 125 C: 2.64 uA with EN low |
| P1, P2, P3 | s1 with MCS a pfet_01v8 W 3 and W 4 L 0.15, and lvt L 0.5 | 1.052, 1.064, 1.124 ns | 1.439, 1.466, 1.309 ns | 1.351, 1.388, 1.262 ns | P2 ff 125 C: 0.84 uA with EN low |
| s3 | s1 with the sink's gate on stage 4's OUTN (an inverter), W 0.42 L 4, and the header | 1.655 ns | | | the sink's 1.7 um2 gate loads stage 4's OUTN |
| s5 | s1 with the sink mirrored, W 1.1, and the header | 0.949 ns | | | fs 125 C: 156 uA while ramping, `dec` crossing 0.9 V before stage 4 does |
| s4 | s1 with the sink W 1.6 and the header (drawn, with the enable of the section below) | 0.963 ns | 1.098 ns | 1.062 ns | fs 125 0.837, ff 125 0.806 ns, 0.20 and 0.43 uA with EN low |

What they show: the output PMOS turns on only once stage 4's OUTN has
fallen by its V_SG, and with a load sized for the gain that is most of
stage 4's swing: g1 spends 0.39 ns from stage 4's crossing to `dec` at
tt 27 C and 0.96 ns at ss -40 C (probes of the crossing times of each
stage, `dec`, `decb` and OUT in the ramp deck). A larger load makes OUTN
fall faster through that V_SG (its final value lies further below), and
once the drop at balance exceeds the clamps' V_SG the clamps hold the
swing: F is 1.05 and 1.09 ns at ss and fs -40 C, against 1.3 to
2.0 ns for g1 to C. Larger still (J, K), the off side's small current
through R_L is enough to turn the output PMOS on at the cold corners
before the crossing (the wrong sense of J and K). The lvt output PMOS is what makes the cold corners:
a pfet_01v8 (P1, P2) gives 1.35 to 1.47 ns there. Its leakage at 125 C
(1.3 uA/um at fs 125 C, V_SG = 0, from the tables) is what the sink
(s4) and the header are for.

### The drawn comparator over the specification's corners

`make comparator-corners-extracted J=6` (2026-12-20 09:23 to 09:34 UTC,
run alongside other work): the comparator test (ramp, freeze, enable at
VREF 0.74, 0.9, 1.29 V) and the enable check (next section) on `signoff
extract`'s comparator with VBN from `signoff extract`'s bias at the 19
corners of the specification. This is s4 with the enable of the next
section (tail switches, RF, MCD) and the wider FRZ inverter of "Freeze
and restart"; a run of 09:01 to 09:15 UTC with the hand sizing's FRZ
inverter gave the same figures to the digits shown. Every corner passes: right sense, no
OUT edge under freeze, at most 0.43 uA with EN low (ff 125 C). The
delay, longest of the three VREF, and the comparator's current while
ramping (least and greatest of the three VREF):

| corner | delay | current | corner | delay | current |
|---|---|---|---|---|---|
| ss -40 C | 1.079 ns | 57.0 to 61.0 uA | ff -40 C | 0.934 ns | 61.1 to 62.2 uA |
| ss 125 C, R high | 1.067 ns | 79.2 to 83.0 uA | tt 125 C | 0.896 ns | 96.8 to 99.5 uA |
| fs -40 C | 1.064 ns | 57.8 to 61.3 uA | ff 27 C | 0.896 ns | 75.0 to 76.1 uA |
| ff -40 C, R high | 1.041 ns | 51.7 to 52.6 uA | sf 125 C | 0.876 ns | 97.3 to 99.0 uA |
| ss 27 C | 1.026 ns | 70.7 to 75.0 uA | fs 125 C | 0.851 ns | 97.3 to 102.1 uA |
| tt -40 C | 0.992 ns | 59.9 to 61.6 uA | ss 125 C, R low | 0.850 ns | 112.5 to 121.4 uA |
| fs 27 C | 0.968 ns | 72.0 to 75.7 uA | sf 27 C | 0.834 ns | 74.6 to 75.9 uA |
| ss 125 C | 0.963 ns | 92.9 to 98.6 uA | ff -40 C, R low | 0.823 ns | 74.6 to 75.9 uA |
| tt 27 C | 0.962 ns | 73.6 to 75.5 uA | sf -40 C | 0.817 ns | 61.2 to 62.4 uA |
| | | | ff 125 C | 0.817 ns | 100.4 to 101.8 uA |

The targets of this sizing, 1.0 ns at tt 27 C and 1.2 ns at every corner
after extraction with 10 fF, hold: 0.962 ns and 1.079 ns (ss -40 C, VREF
0.74 V). `make check-comparator-extracted` (in `make test`) runs tt 27 C
and the worst cold and hot corners of this table, ss -40 C and ss 125 C
with the resistors high, and fails a ramp delay over 1.3 ns (the plan's
share of comp_delay for the comparator and latch at the worst corner).
The bias draws 27.8 (ff -40 C, R high) to 62.5 uA (ss 125 C, R low). The
run of 08:04 to 08:11 UTC, on s4 before the enable was changed, gave
0.963 ns at tt 27 C and 1.098 ns at ss -40 C, the same corners worst.

The predicted worst corner was sf -40 C (1.206 ns); the runs put sf -40 C
among the fastest (0.817 ns) and ss -40 C last. The cause, found later
(section "The model's corners", at the end): the model let stage 4's
OUTN fall from VDD until the output PMOS carried 8 uA, while in the decks
OUTN rests well under VDD before the crossing wherever the off side of
stage 4 conducts (sf -40 C), and `dec` crosses only when the output PMOS
carries some 40 to 70 uA. The model now follows both.

### Predictions held against ngspice

`make check-predictions J=4` (2026-12-20, 09:17 UTC, tt 27 C, ideal
VBN at x1.0 of the bias's 20 uA, VREF 0.9 V), build/size/comparator.json
against xschem's netlist (the json's schematic delay) and `signoff
extract`'s (its extracted delay):

| figure | predicted | schematic | dev | extracted | dev |
|---|---|---|---|---|---|
| stage 1 gm (uS) | 200 | 193.2 | +3.5 % | 193.2 | +3.5 % |
| stage 2 gm | 140 | 132.4 | +5.7 % | 132.4 | +5.7 % |
| stage 3 gm | 140 | 131.9 | +6.2 % | 131.9 | +6.2 % |
| stage 4 gm | 140 | 136.6 | +2.5 % | 136.6 | +2.5 % |
| stage 1 gain | 2.512 | 2.414 | +4.0 % | 2.415 | +4.0 % |
| stage 2 gain | 2.511 | 2.382 | +5.4 % | 2.382 | +5.4 % |
| stage 3 gain | 2.513 | 2.376 | +5.7 % | 2.377 | +5.7 % |
| stage 4 gain (its clamps) | 2.56 | 2.555 | +0.2 % | 2.554 | +0.2 % |
| delay (ns) | 0.5445 / 0.942 | 0.5404 | +0.8 % | 0.9362 | +0.6 % |
| supply current, ramping (uA) | 82.5 | 79.1 | +4.3 % | 79.03 | +4.4 % |

The two delay offsets of the output stage (out_ns 0.10 ns, out_ext_ns
0.21 ns) were set from sizing s1's runs (0.509 ns on xschem's netlist with
the ideal VBN, 0.898 ns extracted with VBN from the extracted bias, less
the model's part); the drawn comparator differs from s1 in its output
stage (sink, header, csp_on_ua) and in its enable (tail switches, RF,
MCD), so its delay figures above are held, not fitted. The held-output
gm against @m[gm] of MPA on xschem's netlist: -0.52, -1.18, -1.19,
-1.08 %. A first run on 2026-12-20 (08:04 UTC, before the enable was
changed) gave the same to within 0.5 %.

### Headroom over the corners (design review R7)

`checks/comparator_headroom.tcl -netlist build/netlist/comparator.spice
-sizing build/size/comparator.size -corner C -temp T` at every process
corner and temperature (2026-12-20 09:16 to 09:28 UTC, a loop of 15
runs; not a make target), on the drawn comparator with its tail switches
(the check finds each tail through its switch and does not judge the
switch, which is in triode by design): each pair's and tail's V_DS -
V_DSsat and the R7 margin VREF - 50 mV - (V_GS + V_DSsat) of stage 1, at
VREF 0.74, 0.9, 1.29 V and the ideal VBN at x0.8, x1.0, x1.65. At VREF
0.74 V:

| corner | least V_DS - V_DSsat, x0.8 / x1.0 | R7 margin x0.8 / x1.0 / x1.65 | check |
|---|---|---|---|
| tt -40 | 0.049 / 0.032 V (stage 1 tail) | +0.004 / -0.012 / -0.052 V | PASS |
| tt 27 | 0.069 / 0.047 | +0.026 / +0.006 / -0.043 | PASS |
| tt 125 | 0.097 / 0.069 | +0.056 / +0.031 / -0.031 | PASS |
| ss -40 | -0.006 / -0.021 (stage 1 tail) | -0.051 / -0.065 / -0.098 | FAIL |
| ss 27 | 0.009 / -0.011 (stage 1 tail) | -0.034 / -0.052 / -0.095 | FAIL |
| ss 125 | 0.032 / 0.006 | -0.008 / -0.032 / -0.088 | PASS |
| ff -40 | 0.126 / 0.109 (stage 4 pair) | +0.085 / +0.067 / +0.023 | PASS |
| ff 27 | 0.151 / 0.129 | +0.108 / +0.087 / +0.034 | PASS |
| ff 125 | 0.182 / 0.154 | +0.142 / +0.116 / +0.049 | PASS |
| sf -40 | 0.045 / -0.029 (stage 4 pair) | +0.053 / +0.036 / -0.006 | FAIL |
| sf 27 | 0.042 / 0.008 (stage 4 pair) | +0.075 / +0.054 / +0.003 | PASS |
| sf 125 | 0.093 / 0.079 | +0.105 / +0.080 / +0.015 | PASS |
| fs -40 | 0.003 / -0.013 (stage 1 tail) | -0.042 / -0.057 / -0.091 | FAIL |
| fs 27 | 0.021 / 0.001 | -0.022 / -0.041 / -0.085 | PASS |
| fs 125 | 0.048 / 0.022 | +0.008 / -0.017 / -0.075 | PASS |

The same loop before the tail switches (08:04 to 08:09 UTC) gave the
same pattern with 2 to 9 mV more margin at the stage 1 tail (the switch
drops a few mV of its V_DS).

`make check-headroom` (tt 27 C, in `make test`) passes. The check judges
every VREF at every corner; the specification puts VREF 0.74 V at
ff_m40_rchigh, where the bias is x0.70, and that corner (ff -40 C, x0.8
here) has 0.085 V of R7 margin. At ss and fs -40 C the bias is x0.82
(constgm's predictions) and VREF there is not known until cs::size
relaxosc sets R_th: the x0.8 rows say that ss -40 C needs VREF above
about 0.79 V and fs -40 C above about 0.78 V for R7. At sf -40 C x1.0
stage 4's pair is in triode at balance (its load drops more than at
tt 27 C, the clamps' V_SG being largest there) and its gain at balance
is -0.7 dB; at that corner's own x0.82 (the x0.8 row) it keeps 0.045 V.
A stage-4 load that drops 1.0 V instead of 1.18 V (explored sizing s8,
same session) keeps that pair in saturation at sf -40 C x1.0 (+0.047 V)
but not at x1.65, and gives 1.001 ns at tt 27 C and 1.232 ns at ss -40 C
after extraction: not taken.
Stage 1 at a higher gm/ID would lower its V_GS by little: gm/ID 22 needs
W 10 um (C_in 16 fF on the ramp net), 24 needs W 80 um, and the lvt
tables end at 25.7 (`cs::size comparator -gmid {22 14 14 14}` and
`{24 14 14 14}`, same session). Open: R7 at VREF 0.74 V at the ss and fs
cold corners, to be judged again with each corner's own VREF when the
stage exists.

### Enable: ready in time, and a neighbour on the same VBN (design review finding L3)

The first comparator switched its tails' gates between VBN and VSS: each
enable dumped the gates' charge onto VBN, which fell to about 0 V and
recovered at the reference current's pace. The drawn comparator switches
the tails' current instead: a switch MEN (nfet_01v8 W 2 L 0.15, gate EN)
between each pair and its tail's drain, the tails' gates always biased.
Their channel charge still moves when they switch (from triode at
V_DS = 0 to saturation), so their gates (vbnf, with the sink's) hang on
VBN through RF (res_xhigh_po_0p35, 4 squares, about 10 kohm) and carry
MCD, a MOS capacitor (nfet_01v8 W 24 L 15 nf 2 m 2, 720 um2 of gate,
about 6 pF; m 4 since the freeze of every stage, section Freeze and
restart): the charge goes mostly into MCD, and what reaches VBN and
another comparator's tails passes two RF-MCD low-passes.

`checks/comparator_enable.tcl` (lib/coordsize/enable.tcl) puts two
comparators of one netlist on VBN from the bias cell's netlist and runs,
at each VREF, four decks: settled (EN high from the start), enable (EN
rises 5.6 ns before the crossing: T/2 - t_d with T 13.4 ns, the shortest
period, and t_d 1.1 ns, at every corner), nb_rise and nb_fall (the other
comparator's EN rises or falls at the crossing). It fails a delay after
the enable more than 10 % from the settled one, or one moved by the
neighbour's edge by more than 2 %, and prints VBN's largest deviation
after the edge and its settling time to 1 %.

Runs on the extracted netlists, tt 27 C, VREF 0.9 V (2026-12-20 08:35 to
08:58 UTC, the same deck with the design's steps):

| enable of the comparator | enable | nb_rise | nb_fall | VBN deviation (nb_rise) |
|---|---|---|---|---|
| tails switched by MEN, no decap, no RF | -2.7 % | -11.5 % | +4.0 % | 34 mV, 3.8 ns to 1 % |
| the same, an ideal 2, 4, 8 pF on VBN | -1.8, -1.3, -0.8 % | -4.1, -2.5, -1.4 % | +1.4, +0.8, +0.5 % | 10, 5.8, 3.2 mV |
| MCD of 360 um2 on VBN, no RF | -2.7 % | -3.2 % | +1.7 % | 4.9 mV |
| MCD of 720 um2 on VBN, no RF | -1.8 % | -1.9 % | +1.0 % | 3.0 mV |
| MCD 360 um2 behind RF | -5.8 % | 0.00 % | 0.00 % | 3.1 mV |
| MCD 720 um2 behind RF (drawn then; 1440 um2 since the freeze of every stage) | -3.7 % | 0.00 % | 0.00 % | 1.8 mV |

At ss -40 C the last two rows gave -8.8 % and -5.7 % for the enable
deck, and MCD of 720 um2 without RF gave 2.3 to 2.6 % for nb_rise (VREF
0.74 to 1.29 V, over the 2 % limit): RF takes the neighbour's edge away,
MCD's size sets how much the comparator's own enable moves its tails.

`make comparator-corners-extracted` (09:23 to 09:34 UTC) ran the check at
all 19 corners: every one passes. The enable deck's delay lies 2.33 %
(ss 125 C, R low) to 8.35 % (sf -40 C) below the settled one (8.28 % at
fs 125 C, 5.93 % at ss -40 C, 3.81 % at tt 27 C); the neighbour's edges
move it by at most 0.01 %; VBN, the bias's net, moves by at most 2.18 mV
(ff 125 C) and never leaves 1 % of its value. `make
check-comparator-extracted` (in `make test`) runs it at tt 27 C, ss -40 C and
ss 125 C with the resistors high. Only one lead (5.6 ns) was run; the
enable deck's shift at the two corners near 8 % is the closest to its
limit. Not run: the comparator's own vbnf is not probed (it is inside
the cell); the off current with EN low is the comparator test's
(0.43 uA at ff 125 C, above).

### Before this landing

The last landing explored sizings c1 to c8 and g1 with 5 fF on OUT and
the ideal VBN (extracted delays at tt 27 C from 2.02 ns down to c6's
1.033 ns), and drew g1 through the main job in a trial that `make
check-headroom` failed (stage 1's tail out of saturation at VREF 0.74 V,
-0.050 V at x1.0); stage 1 at a higher gm/ID then needed tables past
V_SB 0.8 V, which cs::char now makes (V_SB 0 to 1.2 V). g1 is the first
row of the table above, now with 10 fF.

## VBN from the bias cell

`cs::bench::comparator_deck ... -bias BIASNETLIST` (and
`checks/comparator_test.tcl -bias BIASNETLIST`) takes VBN from the bias
cell's netlist instead of the ideal reference: its `.subckt bias` is
instantiated by port names (VDD VSS VBP VBN VRB, in whatever order the
file has them), VBN on the comparator's VBN, VBP and VRB on nets of their
own, and VDD on a supply of its own (vddbias, 1.8 V) rather than the
comparator's: I(vdd) then stays the comparator's current alone, as with
the ideal reference's vddref, so idd_on_ua and idd_off_ua (held against
the 1 uA leakage limit with EN low, while the bias keeps drawing its
40 uA) mean the same on both benches. The tails then mirror the bias at
the corner's own current, so there is no kx: giving -kx with -bias stops.
Every deck also prints idd_bias_ua (the bias's supply current, averaged
over the run); under 2 uA (bias_idd_min_ua of conditions.tcl) the bias
sits at its zero-current state and the deck fails. `-res low|high` puts
the resistors at their skew (the specification's rc corners); the MiM
skew of those corners has no capacitor to act on in the comparator.

Held against the ideal reference (tests/bench.test, bench-bias-real-1,
this landing, tt 27 C, VREF 0.9 V, topology netlists): with the ideal
reference made the bias's own M1 and fed with M1's current from an op of
the same bias, the comparator draws the same current as with VBN from
the bias: 39.539 and 39.534 uA (build/size/bias.size, I(M1) 18.89 uA),
139.909 and 139.912 uA (tests/cases/bias.size in a clean clone, I(M1)
20.50 uA); the test allows 2 %.

The hand sizing's tails (W 4 L 0.5) are not matched to the bias's M1
(W 11.1 L 1 nf 2): VBN sits at 0.689 V at tt 27 C (a ramp deck on xschem's
netlists, this landing), and the comparator draws 39.5 uA instead of
97.4 to 99.6 uA, so its delays below are not the design's. `cs::size
comparator` (tails as mirrors of M1: same L, same W/nf) is what makes
them meaningful; the runs below test the bench, and say where the
present sizing stands.

`make check-comparator` and `checks/comparator_test.tcl -netlist
build/extracted/comparator.spice -bias build/extracted/bias.spice`
(2026-12-20, a run on this landing's branch after the corner run
below): the schematic netlist with the ideal reference passes as before
(0.69 ns, 97.4 to 99.6 uA); the extracted comparator with VBN from the
extracted bias FAILS at tt 27 C: right sense, no edge under freeze,
leakage 2 to 3 nA, but no OUT edge within 3 ns at any VREF, with 39.3 to
40.0 uA in the comparator and 39.3 uA in the bias. The drawn comparator's
tails are now fingers of M1, and `make check-comparator-extracted`, which
`make test` runs, takes VBN from the extracted bias (at tt 27 C, ss -40 C
and ss 125 C with the resistors high).

### The hand sizing's extracted comparator over the specification's corners

The drawn comparator's run is in "Sized from the tables" above; this one
is of the hand sizing, with its unmatched tails.
`make comparator-corners-extracted J=4`, 2026-12-20 03:48 to 03:56 UTC
(7.6 minutes): the comparator test (ramp, freeze, enable at VREF 0.74,
0.9, 1.29 V) on `signoff extract`'s comparator with VBN from `signoff
extract`'s bias at the 19 corners of the specification (tt, ss, ff, sf,
fs at -40, 27, 125 C with nominal resistors, and ss_125_rclow,
ss_125_rchigh, ff_m40_rclow, ff_m40_rchigh with the resistors at their
skew). Summary in build/bench/corners_extracted/summary.txt:

| corners | result |
|---|---|
| every -40 C corner (tt, ss, ff, sf, fs, ff_m40_rclow, ff_m40_rchigh) and tt, ss, sf, fs at 27 C | no OUT edge within 3 ns of the crossing at any VREF (FAIL); right sense, no edge under freeze, no leak |
| ff 27 C | 2.55 to 2.57 ns |
| 125 C: ss_125_rchigh, ss_125, sf_125, tt_125, ss_125_rclow, fs_125, ff_125 | 2.12, 1.85, 1.64, 1.58, 1.57, 1.54, 1.34 ns (VREF 0.74 V, the longest of the three) |

The longest delay that comes at all is at the hot end, ss_125_rchigh
2.12 ns at VREF 0.74 V; at the cold end no corner gives an edge. The
comparator's current ramping spans 23.8 uA (ff_m40_rchigh) to 71.6 uA
(ss_125_rclow), the bias's own 27.8 to 62.6 uA at the same corners; the
greatest leakage with EN low is 0.43 uA (ff 125 C). All 171 decks found a
physical operating point by gmin stepping; no deck found the bias at its
zero-current state.

## Risk 8: the IR drop moves with the bias current

The bias current spans about x0.8 to x1.65 of its tt 27 C value over the
corners, and every load's I R_L with it. The first design, without the
stage 4 clamps and with a PMOS output stage referred to VDD, failed at
ff 125 C with x1.65: stage 4's pair went into triode before the crossing,
its other device began to conduct, OUTN fell by more than a PMOS threshold
and OUT was high before the crossing (the comparator test printed
comp_sense = -1). A freeze device that steered the tail into OUTP failed
too: stage 3 drives stage 4's gate to VDD, as high as FRZ, and the pair won.
The clamps (pfet_01v8_hvt, whose threshold lies above the output PMOS's, so
the output PMOS turns on before a clamp limits the swing) and the PMOS clamp
freeze are the fix; an lvt output PMOS was tried and leaked enough at
125 C (ff, fs) to raise OUT under freeze.

The runs behind this section were `tclsh checks/comparator_test.tcl` on the
topology netlist of each candidate dict at tt, ss, ff, sf and fs, -40 and
125 C (and tt 27 C), bias x0.8, x1.0 and x1.65, VREF 0.74 and 1.29 V; the
final dict's runs are the corner table above. The candidates' runs were on
netlists without junctions and were not run again with them.

## Freeze and restart (a case of the second review)

`tclsh checks/comparator_restart.tcl` stops the ramp and raises FRZ for
50 ns at a fraction f of t_d after the crossing, and prints the error of the
first edge after the release against the ungated remaining delay, in % of T
(18.2 ns; 13.4 ns at ss 125 C). With the freeze on stage 4 alone, OUT rose
during the stop at f = 0.9 at every corner run; gating OUT with FRZ fixed
that at tt 27 C and ff -40 C x0.8. With the junctions (runs of 2026-12-20:
`tclsh checks/comparator_restart.tcl -netlist NETLIST -corner C -temp T
-kx K -vrefs 0.9 -fractions "0.1 0.3 0.5 0.7 0.9" -j 4` on the topology
netlist of the dict, at the four points of the restart-case1-* cases of
tests/comparator_restart.test), the worst error is 2.0 % at
tt 27 C and 2.6 % at ff -40 C x0.8 (1.6 % and 2.1 % on 2026-12-19, without
junctions), both at f = 0.9. At ss 125 C x1.65 a stop 59 ps before the edge
(t_d 0.59 ns) still lets OUT rise during the stop (f = 0.1 to 0.7 within
1.8 %), and at ss -40 C x0.8 the edge at f = 0.9 is 0.72 ns (3.96 %) late
(f = 0.1 to 0.7 within 2.9 %; it was 0.56 ns, 3.08 %, without junctions):
both were listed misses of tests/comparator_restart.test (both pass since
the freeze of every stage: docs/review.md, case 1). The restart check
was not run at other corners or VREF.

On the drawn comparator after extraction (`tclsh checks/comparator_restart.tcl
-netlist build/extracted/comparator.spice -sizing build/size/comparator.size
-corner C -temp T -kx K -vrefs 0.9`, 2026-12-20 about 09:27 UTC, with the
FRZ inverter at W 3 / 1.5): the error after release is 0.2 to 3.5 % at
tt 27 C x1.0, 1.4 to 5.4 % at ss -40 C x0.8 and 0.5 to 3.5 % at ss 125 C
x1.65 for f = 0.1 to 0.7, and at f = 0.9 OUT rises inside the stop at all
three. The delay after the release stays about 0.9 ns (0.71 to 1.30 ns
by corner) whatever part of t_d was left, as the second review foresaw
for a freeze of stage 4 alone. With the hand sizing's minimum FRZ
inverter (run of about 08:52 UTC) frzb fell 0.29 ns after FRZ rose, since
it now drives the wider NAND, and OUT rose inside the stop from f = 0.5
or 0.7. Open: a freeze that holds every stage (design review finding
L2); this check is not in `make test` for the drawn comparator.

A trial freeze that holds every stage, not drawn (a copy of the project
with lib/coordsize/topology.tcl changed, 2026-12-20 about 10:15 to 10:25
UTC; DRC and LVS passed on it): each stage's two loads (and stage 4's
clamps) reach VDD through their own PMOS switch (gate FRZ), the tail
switches take run = NOR(enb, FRZ) instead of EN, stage 4's MF is gone,
and OUT is a NOR of FRZ and the inverted `dec` (FRZ gates the last gate,
not the one before). `checks/comparator_restart.tcl` on its extracted
netlist, VREF 0.9 V, f = 0.1 to 0.9: no OUT edge inside any stop; errors
0.37 to 1.70 % at tt 27 C x1.0, 0.46 to 2.83 % at ss -40 C x0.8, 0.64 to
3.30 % at ss 125 C x1.65 (the largest at f = 0.3 or 0.5). After the
release the edge comes 0.16 to 0.19 ns later for every f >= 0.5 (the
decision went on to `dec` during the stop; OUT alone was held) and 0.9 to
1.3 ns for f = 0.1 and 0.3 (late). With the load switches alone and the
NAND as drawn, f = 0.5 and 0.7 were within 0.73 % but f = 0.9 still rose
inside the stop. Not run on it: the other corners, f = 0.95, the 500 ns
stop, the comparator and enable tests. It is the starting point for
finding L2.

### The restart check as issue 13 asks, on the drawn comparator (2026-12-20)

`checks/comparator_restart.tcl` now takes `-bias` (VBN from the bias
cell's netlist at the corner's own current) and `-res`, runs every
fraction 0.1, 0.3, 0.5, 0.7, 0.9 and 0.95 at stops of 50 and 500 ns
(`-holds`; the 500 ns stop for leakage at 125 C), and takes T at each
corner of the specification as 18.2 ns times that corner's R_b over
tt_27's (build/size/constgm.json, the bias predictions) times the kit's
MiM area-capacitance ratio at its cap skew (0.89 low, 1.115 high), but
13.4 ns at ss_125_rclow (the plan's figure until the stage exists). The
freeze decks take a maximum time step of 0.03 ns (condition
freeze_tmax_ns: the restart figures of the hand sizing's topology netlist
moved by at most 1.26 ps, 0.0094 % of 13.4 ns, against runs at the print
step; a 500 ns deck took 15 to 16 s instead of 33 to 35 s). One ungated
deck per VREF, as long as the longest stop, gives t_d for every row.

The comparator drawn until the freeze of every stage (trial D below) came
(OUT = NOR(decb, FRZ), stage 4's MF as before; `make check-restart-extracted J=8 EXTRACTED_CORNERS="tt:27:nom
ss:-40:nom ss:125:high"` and the suite's restart-extracted cases,
2026-12-20 13:58 to 14:06 UTC; signoff extract's netlists, VBN from
the extracted bias, VREF 0.9 V; errors in % of T, + late):

| corner | T (ns) | t_d (ns) | edge after release (ns) | f 0.1 | 0.3 | 0.5 | 0.7 | 0.9 | 0.95 | 500 ns stop |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 18.2 | 0.971 | 0.90 to 0.96 | +0.15 | +1.33 | +2.53 | +3.63 | +4.71 | +4.98 | within 0.03 % of the 50 ns figures |
| ss_m40 | 18.17 | 1.092 | 1.26 to 1.37 | +1.54 | +3.14 | +4.45 | +5.67 | +6.87 | +7.17 | within 0.07 % |
| ss_125_rchigh | 23.09 | 1.080 | 0.89 to 0.93 | -0.35 | +0.60 | +1.63 | +2.59 | +3.54 | +3.78 | within 0.02 % |

ss_125_rclow (T 13.4 ns) is in the table of the suite's case
restart-extracted-ss125rclow, then a listed miss (late by 3.60, 4.92 and
5.25 % at f 0.7, 0.9 and 0.95, 50 ns stops). No OUT
edge came inside any stop at these corners: with the NAND of dec and frzb
the same check gave an edge inside the stop at f = 0.9 and 0.95 at tt
27 C (a run of the check's own branch, before the NOR, 2026-12-20 about 13:56 UTC); the
NOR moved the ungated delay from 0.936 to 0.946 ns at tt 27 C (ideal VBN
x1.0, VREF 0.9 V). What limits the figures: the freeze holds stage 4's
OUTN at VDD, so after the release stages 1 to 3 have settled and the
edge comes a nearly fixed d_r later (0.90 to 0.96 ns at tt 27 C, 1.26 to
1.37 ns at ss -40 C, where d_r exceeds t_d: stage 4 and the output stage
start again from the held pre-decision state); the error is
d_r - (1 - f) t_d, from about d_r - t_d at small f to about d_r at large
f, so it fits 3 % of T only if both d_r and t_d - d_r do, which t_d near
1 ns does not allow at T 13.4 to 18.2 ns.

### Freezes that hold every stage, tried on the drawn sizing (not landed)

Each was drawn by the main job's layout generator in the working copy
(`make cells`; every cell extracted by `signoff extract`), and judged by
the restart check at tt 27 C with the ideal VBN reference x1.0, VREF
0.9 V, f 0.1 to 0.95, 50 ns stops (runs of 2026-12-20, 13:30 to 13:53
UTC); none is drawn at this landing.

| trial | what holds the state | t_d (ns) | errors, % of 18.2 ns |
|---|---|---|---|
| A | each load through its own PMOS switch (pfet_01v8_hvt W 2, gate FRZ), the tail switches on run = NOR(enb, FRZ), dec held (a second header on FRZ, the sink through a switch on run), OUT = NOR(decb, FRZ) | 1.428 | +3.0, +4.0, +4.6, +1.7, -0.2, +0.2 |
| B | the tails keep running: each pair device reaches its output through an NMOS switch (W 1, gate frzb) and is steered to VDD by an NMOS (W 1, gate FRZ) while frozen; loads switched as in A; dec held and OUT as in A | 1.719 | 0.0, +1.2, -3.8, -2.1, -0.2, +0.2 |
| B, switches placed beside their loads (a placement rule for slow devices) | as B | 1.298 | +1.5, +2.8, +3.8, +4.1, -0.4, 0.0 |
| B, loads and steering on frzd (FRZ through two inverters, W 6 / 3) | as B | 1.298 | +1.8, +3.1, +4.1, +4.4, -0.4, 0.0 |

B on its topology netlist (no wiring) held within 0.78 % at tt 27 C
x1.0, 1.30 % at ss -40 C x0.8 and 0.98 % at ss 125 C x1.65 (t_d 0.70,
0.77, 0.67 ns). After extraction two things broke it, read off the
waveforms of the f = 0.3 and 0.5 decks: (1) in A the tails' NOR rose and
fell over about 1 ns (run carries all four tail switches and was
overdriven to 2.2 V by FRZ's edge), and while the loads were on and the
tails not yet, every output ran to VDD; in B the cascode switches need
their gate within about a threshold of VDD (their sources sit near 1.1 V),
so they turn on at the end of frzb's slow rise (about 0.15 ns on the
extracted 93 to 131 fF of frzb), after the loads: the outputs ran to VDD
again and each stage lost its state (stage 1's differential 0.14 V before
the stop, 0.00 V 0.35 ns after the release); (2) FRZ's edge, through the
load switches' overlap and the wiring (0.16 to 0.36 fF from FRZ to each
output and load node), and the charge the load's top node shares with its
output once no current flows, lift every output by 0.1 to 0.15 V in a
stop, and stage 4's OUTN, which the output PMOS reads single-ended, moved
from 1.45 to 1.57 V (late). Each stage also got slower (stage delays
0.16, 0.18, 0.18, 0.39 ns against 0.10, 0.11, 0.11, 0.29 ns: the cascode
switch's source node, about 5 fF behind 1/gm of a W 1 device at 10 uA).
What a freeze of every stage needs, from these runs: the loads' and the
pair's switches turned on and off by complementary edges that arrive
together at every stage (drivers sized for the extracted nets), switch
overlap and wiring balanced on each output (or dummies), the clamps off
the switched node, stage 4's OUTN held as well as its differential, and
a stage delay budget that includes the switches; hvt load switches for
the 500 ns stop at 125 C (the tables give 54 pA/um for pfet_01v8_hvt at
ff 125 C with V_GS 0, V_DS 0.9 V, against 24 nA/um for pfet_01v8).


### What limits a freeze of part of the chain (2026-12-20, later)

With stages 1 to 3 settled during the stop and the held part started
again at the release, the edge comes a nearly fixed d_r after the release
and the error is e(f) = d_r - (1 - f) t_d (the tables above). Over the
fractions 0.1 to 0.95 it spans 0.85 t_d whatever d_r is, so the least worst
error is 0.425 t_d / T, reached at d_r = 0.475 t_d. With the extracted
figures of the table above (a hand calculation on them): 2.27 % at tt_27
(t_d 0.971 ns, T 18.2 ns), 2.55 % at ss_m40 (1.092, 18.17), 2.74 % at
ss_125_rclow (0.863, 13.4) and 1.99 % at ss_125_rchigh (1.080, 23.09).
No freeze of part of the chain meets the 2 % share of the design review
(comparator freeze 2 %, ramp 1 %) at the first three; 3 % needs d_r
between 0.9 t_d - 0.03 T and 0.05 t_d + 0.03 T: 0.33 to 0.60 ns at tt_27,
0.44 to 0.60 ns at ss_m40 and 0.38 to 0.45 ns at ss_125_rclow.

What is held sets d_r. Stage 4's OUTN held at VDD (as drawn): 0.90 to
1.37 ns, above every window. Stage 4's two outputs tied together while
frozen (trial C: MF from OUTN to OUTP instead of to VDD, the rest as
drawn; `make cells`, `signoff extract signoff/stage.toml comparator` and
`tclsh checks/comparator_restart.tcl -netlist build/extracted/comparator.spice
-sizing build/size/comparator.size -corner tt -temp 27 -kx 1.0 -vrefs 0.9
-fractions "0.1 0.3 0.5 0.7 0.9 0.95"`, ideal VBN reference, 2026-12-20
15:44 to 15:46 UTC): t_d 0.946 ns, the edge 0.091 to 0.095 ns after every
release, errors -4.18, -3.14, -2.10, -1.06, 0.02, 0.24 % (50 ns) and
-4.15 to 0.26 % (500 ns), early: at balance OUTN already turns MCS on, so
`dec` rose during the stop and only the NOR was left after the release.
The same freeze would put `dec` high in a stop before the crossing, since
it ties stage 4's outputs whatever its input is (not run: the check's
fractions are after the crossing). A level held between VDD and balance
would have to keep MCS off at every corner and still land d_r in a window
70 ps wide at ss_125_rclow; not tried.

A freeze of every stage is what can meet 2 %. From trials A and B: a gap
Delta between a stage's loads and its tail turning on or off moves that
stage's differential by about Delta / (R_L C) of its value (R_L C about
0.12 ns for stage 1 by the hand table: 19.8 kohm and 6 fF), so each
stage's load switches and current switches have to turn within about
10 ps of each other, loads off first at the stop and tails on first at the
release, on the extracted nets of every stage; trial A's NOR took about
1 ns and trial B's NMOS switches turned on 0.15 ns after the loads. That,
the coupling and the delay the switches add (t_d 1.30 to 1.72 ns against
0.95) are what the four trials of the table above missed; the layout of
the MOS groups (issue 20 of the project's list) changes every net they
depend on. The restart-extracted-* cases were listed misses with the
figures of that comparator until trial D below was drawn.

### Trial D: every stage frozen with ordered edges (drawn since 2026-12-20)

What changes against the drawn comparator (lib/coordsize/topology.tcl on
this branch): each load reaches VDD through its own PMOS switch (MLSP,
MLSN, pfet_01v8_hvt W 2 L 0.15, gate frzl) and stage 4's clamps sit on the
switched load tops; the tail switches MEN and a switch MSKR (W 2) in series
with the output's sink take run = NOR(enb, FRZ); frzl = NOR(enb, run) (EN
and FRZ) also drives a second header MHDF (W 3) in series with MHDR, so
that `dec` holds; stage 4's MF and the FRZ inverter are gone; OUT =
NOR(decb, FRZ) as drawn. At the stop the tail goes off first and the loads
a gate delay d later (the state decays for d), at the release the tail
comes on first and the loads d later (it grows for d); the two cancel to
first order when d is short and the same at both edges. plan.tcl takes
trial B's two placement rules (a pass switch; a slow instance beside the
device it shares a drain or source with).

Runs (2026-12-20, UTC): `bash build/iter.sh TAG [CORNER TEMP KX]` (`make
cells`, `signoff extract signoff/stage.toml comparator`, then
`tclsh checks/comparator_restart.tcl -netlist build/extracted/comparator.spice
-sizing build/size/comparator.size -corner C -temp T -kx K -vrefs 0.9
-fractions "0.1 0.3 0.5 0.7 0.9 0.95" -j 3`), ideal VBN reference, VREF
0.9 V, stops of 50 and 500 ns; errors in % of T (18.2 ns at tt 27 C, 18.17
at ss -40 C, 18.03 at ss 125 C), + late. No OUT edge came inside any stop.

| variant | corner | t_d (ns) | hold | f 0.1 | 0.3 | 0.5 | 0.7 | 0.9 | 0.95 |
|---|---|---|---|---|---|---|---|---|---|
| d1: one frzl NOR (W 8 / 1.5) and run's NOR (W 10 / 3) for the whole comparator | tt 27 C x1.0 (16:00 to 16:03) | 1.124 | 50 | -0.66 | +0.25 | +1.07 | -1.49 | -0.26 | +0.05 |
| | | | 500 | -0.75 | +0.23 | +1.06 | -1.49 | -0.26 | +0.05 |
| | ss -40 C x0.8 (16:03 to 16:05) | 1.271 | 50 | -0.57 | +0.59 | +1.56 | -1.65 | -0.27 | +0.08 |
| | | | 500 | -0.66 | +0.53 | +1.53 | -1.64 | -0.27 | +0.08 |
| | ss 125 C x1.65 (16:05 to 16:06) | 1.054 | 50 | +0.19 | +0.95 | -2.48 | -1.36 | -0.19 | +0.10 |
| | | | 500 | +0.10 | +0.90 | -2.50 | -1.36 | -0.19 | +0.10 |
| d2: each stage its own frzl NOR (W 4 / 0.84), stage 4's also for MHDF; run's NOR W 40 nf 4 / W 10 nf 2 | tt 27 C x1.0 (16:13 to 16:16) | 1.165 | 50 | -1.92 | -1.25 | -0.30 | +0.46 | -0.29 | +0.03 |
| | | | 500 | -2.09 | -1.29 | -0.32 | +0.45 | -0.28 | +0.04 |
| d3: as d2, each frzl NOR W 2.2 / 0.42 | tt 27 C x1.0 (16:22 to 16:26) | 1.165 | 50 | -1.56 | -0.82 | +0.18 | +0.82 | -0.29 | +0.03 |
| | | | 500 | -1.74 | -0.85 | +0.16 | +0.78 | -0.28 | +0.04 |
| | ss -40 C x0.8 (16:26 to 16:27) | 1.302 | 50 | -1.51 | -0.55 | +0.61 | +1.45 | -0.29 | +0.06 |
| | | | 500 | -1.72 | -0.61 | +0.57 | +1.44 | -0.29 | +0.07 |
| | ss 125 C x1.65 (16:27 to 16:28) | 1.097 | 50 | -0.79 | -0.05 | +0.76 | -1.42 | -0.22 | +0.09 |
| | | | 500 | -0.97 | -0.11 | +0.70 | -1.42 | -0.22 | +0.09 |

d3 is the best of the three (worst 1.74 % at tt 27 C, 1.72 % at ss -40 C,
1.42 % at ss 125 C, all at f = 0.1 or 0.7); `tclsh checks/comparator_test.tcl
-netlist build/extracted/comparator.spice -sizing build/size/comparator.size
-outdir build/bench/cmp_ext -j 3` on it (tt 27 C, 16:28 UTC): PASS, sense
right at VREF 0.74, 0.9, 1.29 V, delay 1.167, 1.165, 1.162 ns, no edge
under freeze, idd_on 77.4 to 79.6 uA, idd_off 0.7 to 2.1 nA. Its ungated
delay is 0.22 ns (23 %) above the drawn comparator's 0.946 ns (tt 27 C,
ideal VBN, extracted); d1's 1.124 ns is 0.18 ns above.

What limited each, read off copies of the decks with `wrdata` of every
stage's outputs, tails and load tops, run, frzl and dec (edges timed at
0.9 V from FRZ's):
- d1: the extracted run and frzl are long nets (103 and 97 fF of wiring;
  40 fF from run to vbnf, 23 fF from frzl to FRZ). run fell 0.11 ns and
  rose 0.18 ns after FRZ, frzl came 0.23 ns (stop) and 0.29 ns (release)
  after run: d was longer than the stages' R_L C. In the growth window
  after the release the outputs fell 0.6 to 0.9 V (s2n, s3n, s4n to about
  0.55 V at f = 0.5), and with the sink off and MHDF still on `dec` rose during the
  stop's window (to 0.57 V at f = 0.5; at ss 125 C f = 0.5 the edge came
  0.08 ns after the release, -2.5 %).
- d2: d about 0.12 ns at both edges, run 0.054 / 0.075 ns after FRZ; the
  errors turned early at small f. The tail switch leaves the pair's common
  source floating: run's falling edge pulls it down (2.2 fF from run to
  stage 1's tail on d2's and d3's netlists, 1.0 fF on d1's; 2.5 fF from
  the stage's own frzl), the pair draws the
  tail node's charge from the outputs, split as a subthreshold pair splits
  its current, and goes on doing so while the node charges up through the
  hold. At f = 0.1 (input 12 mV above VREF) stage 1's differential went
  from -0.010 to +0.082 V within 0.1 ns of the stop (ungated: +0.02 V),
  and stage 2's from -0.105 to +0.219 V by the release: the stop decides
  the sign early. The same deck with a 5 ns hold gave -0.311 ns (50 ns:
  -0.349, 500 ns: -0.381). Explored on copies of d2's netlist only
  (not drawn): capacitors from each stage's frzl to its tail of 1.5, 3,
  5 fF gave -0.319, -0.260, -0.202 ns at f = 0.1; MOS capacitors (nfet
  W 1, L 0.5 or 1) -0.330 and -0.318 ns; MEN at W 0.84 -0.346 ns.
- d3: d about 0.18 ns at the stop and 0.20 ns at the release (0.9 V;
  0.22 and 0.17 ns at the switches' own levels, run 0.6 V and frzl
  1.2 V). Early at f = 0.1 as d2, less so; late at f = 0.5 to 0.7 at
  tt and ss -40 C (outputs collapse in the growth window and `dec` is
  pulled down by the sink while MHDF is still off); at ss 125 C f = 0.7
  `dec` crossed 0.9 V 0.22 ns into the stop (MCS charging it with the sink
  already off), decb fell inside the stop and only the NOR was left after
  the release (-1.42 %).

Not run: other corners and VREFs, the extracted bias (-bias), the suite;
DRC and LVS (xschem/ held d3's schematics and symbols, as
`make cells` wrote them). The hand sizing tests/cases/comparator.size had none of
the new roles then, so cs::sizing::validate refused it on the trial's branch
(the landing gave it the drawn comparator's freeze devices).

#### Where d3's extra delay went, and d4 to d6

Per-stage delays on the ungated deck (a copy of the restart check's
ungated deck of d3 at tt 27 C cut to 12 ns, max step 0.01 ns,
pointed at each extracted netlist, with scripts of the trial's work folder,
not kept; ps from
the input's crossing to each stage's differential crossing zero, then to
`dec` rising and `decb` falling through 0.9 V and OUT rising through 0.9 V;
run 2026-12-20 16:31 to 16:58 UTC). Its totals come out about 15 ps above
the restart check's t_d (0.960 against 0.946 ns for main).

| netlist | corner | s1 | s2 | s3 | s4 | dec | decb | OUT | total | vcs min (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| main | tt 27 C x1.0 | 99.8 | 109.0 | 111.4 | 289.0 | 194.6 | 97.1 | 59.5 | 960.4 | 1.737 |
| d3 | tt 27 C x1.0 | 139.6 | 143.2 | 149.0 | 280.6 | 297.7 | 105.3 | 67.2 | 1182.5 | 1.667 |
| d5 | tt 27 C x1.0 | 139.6 | 143.2 | 149.4 | 284.3 | 192.5 | 96.1 | 64.3 | 1069.4 | 1.734 |
| d6 | tt 27 C x1.0 | 133.1 | 143.4 | 138.7 | 331.3 | 180.3 | 97.6 | 64.8 | 1089.4 | 1.735 |
| main | ss -40 C x0.8 | 104.9 | 111.2 | 114.6 | 286.5 | 294.9 | 119.7 | 79.4 | 1111.1 | 1.748 |
| d3 | ss -40 C x0.8 | 148.0 | 145.9 | 151.2 | 276.7 | 412.3 | 128.2 | 89.0 | 1351.4 | 1.690 |
| d5 | ss -40 C x0.8 | 148.0 | 145.9 | 151.6 | 278.9 | 271.0 | 115.5 | 84.6 | 1195.5 | 1.746 |

d3 against main at tt 27 C: +222 ps, of which +112 ps in stages 1 to 3
(+35 to +40 ps each), -8 ps in stage 4, +103 ps from stage 4's crossing
to `dec` and +16 ps in decb and OUT. What made each (copies of d3's
netlist with one change, same deck; not drawn):
- `dec`: the sink's switch MSKR (W 2) sits on dec's side of the sink and
  carries its channel, two junctions and nsk's wiring (1.8 fF) with dec,
  about 5 fF more: MSKR at W 0.42 gave 229 ps for dec (-69), MSKR removed
  169 ps. The two headers in series (MHDR, MHDF, both W 3) let MCS's
  source fall to 1.667 V against main's 1.737 V: MHDF at W 30 gave 246 ps
  (-52), both at W 6 255 ps, and W 6 with MSKR at W 0.42 196 ps (main:
  195). MHDR W 12 with MHDF W 3 gave 210 ps; vhd's 62 fF of wiring
  (26 fF of it to run, from MHDR placed first) does not matter for the
  delay (its C lines removed: 198 against 196 ps).
- stages 1 to 3: each stage node carries 1.5 to 2.6 fF more wiring than
  on main (s1p 3.88 to 5.56 fF, s1n 3.96 to 6.52, s2p 3.59 to 5.11, s2n
  3.51 to 5.24, s3p 3.60 to 5.34, s3n 3.69 to 6.18; C lines of the two
  netlists summed per net): more to VSS (+0.35 to +0.94 fF) and VDD (+0.2 to +0.5 fF; the stage cells
  are 34.8 um apart against 17.0 um on main, the frzl NOR placed first in
  band 0 of each stage), to the run and enb tracks that now pass every
  stage (0.3 to 0.6 fF each on s1n, s2p, s3n) and to the loads' switched
  tops (0.31 fF). Main's netlist with 2 fF added on each of s1p to s3n gave
  124.0, 142.3, 141.6 ps (+92 ps in all): the wiring is most of the 112 ps. The
  loads' switches (pfet_01v8_hvt W 2) add their on-resistance to R_L: at W
  20 stages 1 to 3 came 26 ps sooner but stage 4 and `dec` 34 ps later
  (stage 4's switched tops drop less, so s4n falls less), no gain.

Variants (`bash build/iter.sh dN [CORNER TEMP KX]` as above, J=3; dN's
netlist and sizing were kept in the trial's work folder, not kept since):
- d4: the headers MHDR and MHDF at W 6 (in series one W 3, as main's one
  header), the sink's switch MSKR at W 0.42.
- d5: d4 with stage 4's frzl NOR at W 4.4 / 0.84 (frzl4_p, frzl4_n; the
  other stages keep W 2.2 / 0.42): at ss 125 C f = 0.5 d4's `dec` crossed
  0.9 V in the stop's window (the sink already off, MHDF still on), and
  only decb and the NOR were left after the release (-2.30 %); the same
  deck on a copy of d4's netlist with stage 4's NOR doubled gave -0.02 %
  (16:40 UTC).
- d6: d5 with a placement rule in plan.tcl: a slow MOS whose drain only
  drives gates of devices placed in the cell sits beside the first of them
  in the band with fewer instances, and the slow-beside rule repeated until
  nothing moves (each stage's frzl NOR beside its load switch in the
  pair's shorter band, MHDR beside MHDF); stage pitch 27.0 um against
  34.8. (Its first build, 16:48, stopped in Magic: the new proc's name
  clashed with draw.tcl's cs::layout::beside; renamed, rebuilt 16:50.) Only s1n and s3n lost wiring (-1.1 and -1.3 fF), s4p gained 1.9
  fF (the NOR between MPB and MCLP in stage 4's band 0) and s4n 0.8 fF
  (0.79 fF to frzl): stage 4 took 47 ps more, and `dec` crossed in the
  stop's window at tt f = 0.5. Rejected: plan.tcl is back as in d3 (the
  rule was kept in the trial's work folder, not committed nor kept).

| variant | corner | t_d (ns) | hold | f 0.1 | 0.3 | 0.5 | 0.7 | 0.9 | 0.95 |
|---|---|---|---|---|---|---|---|---|---|
| d4 | tt 27 C x1.0 (16:34 to 16:37) | 1.053 | 50 | -1.32 | -0.76 | +0.05 | -1.38 | -0.23 | +0.06 |
| | | | 500 | -1.52 | -0.79 | +0.03 | -1.38 | -0.23 | +0.06 |
| | ss -40 C x0.8 (16:37 to 16:38) | 1.150 | 50 | -1.18 | -0.49 | +0.45 | -1.47 | -0.21 | +0.10 |
| | | | 500 | -1.41 | -0.53 | +0.43 | -1.46 | -0.21 | +0.11 |
| | ss 125 C x1.65 (16:38 to 16:39) | 0.985 | 50 | -0.62 | -0.09 | -2.21 | -1.25 | -0.16 | +0.12 |
| | | | 500 | -0.81 | -0.14 | -2.30 | -1.25 | -0.16 | +0.12 |
| d5 | tt 27 C x1.0 (16:40 to 16:44) | 1.053 | 50 | -1.55 | -1.16 | -0.32 | -1.36 | -0.23 | +0.06 |
| | | | 500 | -1.78 | -1.20 | -0.35 | -1.37 | -0.23 | +0.06 |
| | ss -40 C x0.8 (16:44 to 16:45) | 1.150 | 50 | -1.40 | -1.14 | -0.13 | -1.40 | -0.21 | +0.10 |
| | | | 500 | -1.72 | -1.18 | -0.16 | -1.42 | -0.21 | +0.11 |
| | ss 125 C x1.65 (16:45 to 16:47) | 0.985 | 50 | -0.90 | -0.66 | +0.04 | -1.25 | -0.16 | +0.12 |
| | | | 500 | -1.13 | -0.73 | -0.03 | -1.24 | -0.16 | +0.12 |
| d6 | tt 27 C x1.0 (16:50 to 16:53) | 1.073 | 50 | -1.22 | -1.22 | -2.35 | -1.41 | -0.24 | +0.06 |
| | | | 500 | -1.39 | -1.27 | -2.49 | -1.41 | -0.24 | +0.06 |

No OUT edge came inside any stop in these runs. d5 is the branch's sizing
now: t_d 1.053 ns at tt 27 C (d3: 1.165; main: 0.946), 1.150 ns at ss
-40 C x0.8 (d3: 1.302), 0.985 ns at ss 125 C x1.65 (d3: 1.097); worst
restart error 1.78 % (tt, f = 0.1, 500 ns). The errors at f = 0.7 are
now early at every corner (-1.25 to -1.47 %: `dec` crosses 0.9 V in the
stop's window and only decb and the NOR are left after the release),
where d3's were late at tt and ss -40 C. About 0.11 ns of d5's delay
above main's is still in stages 1 to 3 (the stage nodes' wiring).
`make cells` and `signoff extract signoff/stage.toml comparator` on d5
(16:53 to 16:55 UTC) ran clean (exit 0) and wrote the same netlist as
d5's run; `tclsh checks/comparator_test.tcl -netlist
build/extracted/comparator.spice -sizing build/size/comparator.size
-outdir build/bench/cmp_ext -j 3` (tt 27 C, 16:55 UTC): PASS, sense
right at VREF 0.74, 0.9, 1.29 V, delay 1.055, 1.053, 1.050 ns, no edge
under freeze, idd_on 77.5 to 79.6 uA, idd_off 0.6 to 2.0 nA. xschem/
holds d5's schematics and symbols, as `make cells` wrote them.
On the trial's branch the suite's size, sizing, topology and layout tests
failed (16:55 UTC), as the hand sizing had no loadsw then.

#### d5 with each load's switch at W 6 and the freeze logic's PMOS hvt

Two changes on d5 (then three more, in the next section, before it was drawn):
- each load's switch at pfet_01v8_hvt W 6: at W 2 its on-resistance,
  about 2 kohm, was a tenth of stage 1's R_L (the hand sizing's stage 1
  gain came 7.4 % above gm (R_L parallel r_o), its stages 2 and 3 at 11.0
  and 11.1 dB against their 10 dB; tests/comparator_headroom.test on the
  topology netlist, 2026-12-20 about 17:00 UTC); at W 6 they read +2.2 %
  and 10.6, 10.7 dB;
- the PMOS of run's NOR, of each frzl NOR and the second header MHDF as
  pfet_01v8_hvt, at d5's widths: the 19-corner run of the standard-Vt
  devices (`make comparator-corners-extracted J=8`, 2026-12-20 about
  17:34 to 18:04 UTC, stopped after 17 corners once ff 125 C had failed)
  gave 6.27 uA with EN low at ff 125 C, against the enable rule's 1 uA
  (an op of that deck on xschem's netlist: 4.88 uA through run's NOR's
  PMOS, 0.62 uA through the frzl NORs', 0.68 uA through the output NOR's),
  and -4.37 % at f 0.1 in the 500 ns stop at ff 125 C, the edge 0.056 ns
  after the release: MHDF's leakage had taken `dec` over the inverter's
  threshold during the stop. With these PMOS hvt: 0.75 uA, and within
  2.30 % in that stop. The frzl NORs' PMOS at twice the width (drawn and
  extracted, 18:11 to 18:18 UTC) gave 1.32 % at ff 125 C but, in the
  19-corner run that followed, an enable at ss -40 C 10.5 % sooner than
  settled (limit 10 %): stage 1's tail node, which floats up to about
  0.62 V while EN is low, took about 5 ns to come down after EN rose, and
  vbnf stood 10 mV high at the crossing. At d5's widths the same check
  reads +1.2 % (18:37 UTC), so they stay at W 2.2 (stage 4's W 4.4).

The hand sizing tests/cases/comparator.size and tests/cases/comparator.json
carry the same freeze devices. This comparator, extracted (`bash
build/iter.sh h1 [CORNER TEMP KX]` with NOBUILD=1 after `make cells` and
`signoff extract`, ideal VBN; at ff 125 C VBN from the extracted bias,
`tclsh checks/comparator_restart.tcl -netlist build/extracted/comparator.spice
-bias build/extracted/bias.spice -corner ff -temp 125 -vrefs 0.9`; VREF
0.9 V; 2026-12-20 about 18:33 to 18:40 UTC), errors in % of T, + late, no
OUT edge inside a stop:

| corner | t_d (ns) | hold | f 0.1 | 0.3 | 0.5 | 0.7 | 0.9 | 0.95 |
|---|---|---|---|---|---|---|---|---|
| tt 27 C x1.0 | 1.055 | 50 | -1.21 | -0.81 | +0.04 | -1.38 | -0.23 | +0.06 |
| | | 500 | -1.47 | -0.85 | +0.02 | -1.38 | -0.23 | +0.06 |
| ss -40 C x0.8 | 1.164 | 50 | -0.91 | -0.66 | +0.31 | -1.47 | -0.22 | +0.10 |
| | | 500 | -1.40 | -0.72 | +0.28 | -1.47 | -0.22 | +0.10 |
| ss 125 C x1.65 | 0.987 | 50 | -0.69 | -0.23 | +0.44 | -1.25 | -0.16 | +0.11 |
| | | 500 | -0.87 | -0.26 | +0.40 | -1.25 | -0.16 | +0.12 |
| ff 125 C, bias | 0.944 | 50 | -1.19 | -0.80 | -2.28 | -1.27 | -0.23 | +0.03 |
| | | 500 | -1.35 | -0.86 | -2.30 | -1.27 | -0.23 | +0.04 |

The comparator test at ff 125 C on the same netlist and bias
(`tclsh checks/comparator_test.tcl ... -corner ff -temp 125`, 18:40 UTC):
PASS, 0.75 uA with EN low, delay 0.944 ns. The error is early at f 0.1
and 0.7 and about 1.2 to 1.5 % of T at every corner: at f 0.7 `dec` has
passed the inverter's threshold before the stop, so after the release only
decb and the NOR are left (about 0.06 ns) of the (1 - f) t_d still due; at
f 0.1 the pair's common source, floating once the tail switch opens, draws
charge from the outputs as a subthreshold pair splits its current, which
moves each stage's state ahead (trial D, d2 above). At ff 125 C f 0.5
`dec` crosses in the stop's window and only the NOR is left (-2.30 %).

Over the 19 corners (`make comparator-corners-extracted J=6`,
2026-12-20 18:40 to 19:13 UTC; signoff extract's comparator and bias, VBN
from the extracted bias): the restart check passed at every corner, worst
2.90 % at ss_125_rclow (T 13.4 ns, t_d 0.966 ns), 2.32 % at fs 125 C,
2.30 % at ff 125 C, 2.24 % at fs -40 C and at most 1.85 % at the other
15, no OUT edge inside any stop; the comparator test passed at every
corner (delay at most 1.194 ns cold, ss -40 C, and 1.211 ns hot,
ss_125_rchigh; EN-low current within 1 uA); the enable check passed at 18
corners and failed at fs 125 C: at VREF 0.74 and 0.9 V the freshly
enabled comparator gave a wrong-sense edge, at 1.29 V a delay 11.5 %
under the settled one. Three changes followed before this comparator was
drawn (next section).

#### As drawn: the enable at fs 125 C, the sink's switch and the tails' gate net

Runs of 2026-12-20, 20:44 to about 22:10 UTC, on signoff extract's
netlists with VBN from the extracted bias unless a copy is named; a copy
is the extracted netlist with the devices named changed in place (their
wiring as drawn before), run through the same checks.

*The enable at fs 125 C.* The nodes of the enable deck at VREF 0.9 V
(a copy of the check's deck writing stage 4's outputs, `dec`, enb, run
and frzl): enb, driven by the inverter MENP/MENN at W 0.84 / 0.42 into the
gates of run's NOR, the frzl NORs, MHDR and MRST, fell over about 2 ns
(1.8 V at 1.0 ns, 0.63 V at 3.0 ns) and run rose 1.7 ns after EN; stage
4's outputs, both at VDD while EN was low, dipped when the tails came on
(s4n 1.52 V at 3.0 ns) and s4n came back with the time constant of its
load (16 squares with about 16 fF: about 1.5 ns), 1.77 V at the crossing.
At fs 125 C the lvt MCS (W 3 L 0.35) conducts 3.28 uA at V_SG 0 against
the W 1.6 sink's 3.87 uA (an op of the two devices at vbnf 0.699 V), so
s4n some 20 mV under VDD is enough to hold `dec` over the inverter's
threshold: `dec` reached 0.98 V at 4 ns and stayed near 1.0 V. The gap
between enb and run that the topology suggested (previous section) was
not the cause: frzl is high in that gap and MHDF holds MCS off. Copies
at fs 125 C (`tclsh checks/comparator_enable.tcl`):

| copy | change | enable at VREF 0.74 / 0.9 / 1.29 V |
|---|---|---|
| e1 | MENP/MENN W 4 / 2 | wrong sense / wrong sense / -9.96 % |
| e2 | the sink MSINK W 3.2 | -3.72 / -1.65 / -1.03 % |
| e3 | both | -0.92 / -0.78 / -0.65 % |
| e4 | both, the sink W 2.4 | wrong sense / -4.56 / -1.13 % |

The sink's cost, on the ramp decks (`checks/comparator_test.tcl -modes
ramp`, VREF 0.74 V): 1.194 to 1.222 ns at ss -40 C and 1.211 to 1.244 ns
at ss_125_rchigh (e3 against the drawn netlist). Drawn: e3 (MSINK W 3.2,
MENP/MENN W 4 / 2).

*The sink's switch.* e3 drawn, over the 19 corners (a script of the
trial's work folder running the three checks of `make
comparator-corners-extracted` on four corners at a time with -j 2,
20:44 to 21:10 UTC): the enable check passed everywhere (at most 1.93 %,
sf -40 C) and the restart check at 18 corners; at ss_125_rclow it gave
3.15 % at f 0.5 (-0.42 ns, OUT 0.10 ns after the release), with 2.77 % at
ff_m40_rclow, 2.49 % at fs 125 C and 2.43 % at ff 125 C, all at f 0.5.
The nodes of the ff 125 C deck at f 0.5, 50 ns (a copy as above): run
fell at 4.55 ns and frzl rose over the next 0.3 to 0.5 ns (0.5 V at 4.70,
1.5 V at 5.0 ns); in that window MSKR (gate run) had cut the sink while
MHDF was still on, stage 4's s4n sank from 1.54 to 1.27 V (its pair's
common source, floating once the tail switch opens, took charge from
OUTN), and `dec` rose from 0.09 to 0.98 V by 5.0 ns, over the inverter's
threshold. Two orders were tried on copies (restart check, VREF 0.9 V,
worst row of the twelve):

| copy | change | ss_125_rclow | ff 125 C | tt 27 C | fs -40 C | enable fs 125 C |
|---|---|---|---|---|---|---|
| e3 (drawn then) | MSKR on run, MHDF on frzl | 3.15 % | 2.43 % | 1.62 % | 2.33 % | pass |
| oa | MSKR on frzlb, stage 4's frzl inverted (MFBP, MFBN W 0.84 / 0.42): the sink goes off after MHDF at a stop | 1.72 % | 2.32 % | 1.67 % | 2.35 % | pass |
| oc | MHDF on FRZ: MCS cut before the tails | 1.68 % | 1.96 % | 2.04 % | 2.68 % | pass |

oa was drawn (the worst of its four rows lower than oc's). Over the 19
corners (21:17 to 21:38 UTC, as above): the restart check passed
everywhere, worst 2.34 % at ff 125 C, and the enable check failed at sf
-40 C, +11.45, +11.11 and +10.55 % at VREF 0.74, 0.9 and 1.29 V (at most
+7.67 % elsewhere, ss -40 C).

*The tails' gate net.* Its wiring in that layout lay beside enb's and
run's: the extracted netlist coupled vbnf to enb by 47.7 fF, to frzlb by
31.8 fF and to run by 21.1 fF, against about 6 pF on vbnf (MCD). An
enable moves enb down and run up: with MSKR on run (e3) the two couplings,
46 and 32 fF, nearly cancelled, and with MSKR on the static frzlb (oa)
run's fell to 21 fF and vbnf came out of the edge about 4 mV low, for the
filter's RF MCD, about 60 ns, to recover (a copy of the sf -40 C deck:
vbnf 0.682 V before EN, 0.678 V from 1.5 ns on, against 0.682 V in e3).
A copy of oa's netlist without those three couplings gave -5.97, -6.16
and -6.44 %. The layout generator now keeps a quiet net (one that no MOS
drain or source reaches anywhere in the hierarchy: vbnf in the top cell,
VBT in each stage; lib/coordsize/layout/plan.tcl, cs::layout::quiet_nets)
two track rows clear of every track but a supply's, and every other
track two rows clear of it, and gives its margin column an empty column
on each side that is not a supply's (cs::layout::spaced). With that
layout: enb 2.5 fF, run 10.1 fF, frzlb 6.4 fF, and the enable at sf -40 C
-9.10, -9.25 and -9.44 % (21:40 UTC); a copy with the decap MCD doubled
gave -5.04, -5.13 and -5.25 %. Drawn: MCD at m 4 (W 24 L 15 nf 2, 1440
um2 of gate, about 12 pF; RF MCD about 120 ns).

The drawn comparator (e3 with oa, the quiet-net layout and MCD at m 4)
over the 19 corners (the script as above, four corners at a time with
-j 2, 21:45 to 22:06 UTC; `make comparator-corners-extracted` runs the
same three checks one corner after another): every check passed at every
corner. Delay: the ramp decks at VREF 0.74 and 1.29 V; restart: the
largest error of the twelve rows at VREF 0.9 V (all early), no OUT edge
inside any stop; enable: the delay when the crossing comes 5.6 ns after
EN rises against the settled one at VREF 0.74 / 0.9 / 1.29 V, a
neighbour's EN edge moved it by at most 0.01 % everywhere; EN low: the
largest idd_off of the disable decks.

| corner | t_d (ns) | restart, worst (% of T) | enable (%) | EN low (uA) |
|---|---|---|---|---|
| tt_m40 | 1.1454 / 1.1403 | 1.795 (f 0.1, 500 ns) | -4.07 / -4.16 / -4.23 | 0.015 |
| tt_27 | 1.1253 / 1.1207 | 1.728 (f 0.1, 500 ns) | -2.96 / -3.00 / -3.02 | 0.002 |
| tt_125 | 1.0707 / 1.0669 | 1.550 (f 0.1, 500 ns) | -2.15 / -2.17 / -2.16 | 0.118 |
| ss_m40 | 1.2377 / 1.2290 | 1.642 (f 0.1, 500 ns) | -4.45 / -4.74 / -4.83 | 0.017 |
| ss_27 | 1.1924 / 1.1850 | 1.530 (f 0.7, 500 ns) | -2.93 / -3.09 / -3.11 | 0.000 |
| ss_125 | 1.1399 / 1.1335 | 1.489 (f 0.7, 50 ns) | -2.07 / -2.17 / -2.16 | 0.031 |
| ff_m40 | 1.0929 / 1.0891 | 1.865 (f 0.1, 500 ns) | -3.74 / -3.77 / -3.82 | 0.012 |
| ff_27 | 1.0615 / 1.0584 | 1.805 (f 0.1, 500 ns) | -2.93 / -2.94 / -2.95 | 0.014 |
| ff_125 | 0.9945 / 0.9925 | 1.499 (f 0.1, 500 ns) | -2.13 / -2.11 / -2.09 | 0.757 |
| sf_m40 | 0.9824 / 0.9770 | 1.186 (f 0.7, 50 ns) | -5.89 / -5.97 / -6.07 | 0.013 |
| sf_27 | 0.9983 / 0.9941 | 1.240 (f 0.7, 50 ns) | -2.36 / -2.38 / -2.40 | 0.001 |
| sf_125 | 1.0459 / 1.0421 | 1.358 (f 0.7, 500 ns) | -1.87 / -1.88 / -1.89 | 0.074 |
| fs_m40 | 1.2322 / 1.2319 | 2.328 (f 0.1, 500 ns) | -3.74 / -3.86 / -3.90 | 0.016 |
| fs_27 | 1.1415 / 1.1396 | 1.892 (f 0.1, 500 ns) | -2.83 / -2.88 / -2.86 | 0.004 |
| fs_125 | 1.0481 / 1.0458 | 1.472 (f 0.1, 500 ns) | -2.13 / -2.08 / -1.96 | 0.257 |
| ss_125_rclow | 1.0140 / 1.0078 | 1.719 (f 0.7, 500 ns) | -1.67 / -1.81 / -1.84 | 0.031 |
| ss_125_rchigh | 1.2588 / 1.2529 | 1.470 (f 0.1, 500 ns) | -2.47 / -2.53 / -2.47 | 0.031 |
| ff_m40_rclow | 0.9659 / 0.9622 | 1.754 (f 0.1, 500 ns) | -3.43 / -3.47 / -3.53 | 0.012 |
| ff_m40_rchigh | 1.2159 / 1.2119 | 1.862 (f 0.1, 500 ns) | -4.05 / -4.04 / -4.05 | 0.012 |

The restart error stays within the review's 2 % share at 18 corners and
reaches 2.33 % at fs -40 C (f 0.1, the pairs' common sources drawing
charge from the outputs at the stop, d2 above); the f 0.5 rows, where
`dec` had crossed in the stop's window, read at most 1.59 %
(ss_125_rclow, 50 ns). The longest delay is 1.259 ns (ss_125_rchigh,
against cmp_delay_max_ns 1.3 ns; 1.211 ns before these three changes,
0.962 ns with the freeze of stage 4 alone), 1.125 ns at tt 27 C. `make
check-comparator-extracted` (in `make test`) now also runs sf -40 C and
fs 125 C, and the suite's restart-extracted cases also fs -40 C.


## Looked up at the widths drawn, and the model's corners (issue 19)

### The sizing at the widths drawn

cs::char now makes a table per finger width (0.42, 1 and 10 um by default;
docs/char.md, the W study) and cs::size comparator looks each pair up at
the finger width it draws, iterated until the width stands on the grid
(cs::size::settle); the clamp (W 1) and the output PMOS (W 3) at theirs.
comparator.json's lookup_w_um gives the widths. `make views J=7`
(2026-12-21 03:10 UTC) drew the same call as before:

    comparator: predicted delay 1.128 ns after extraction (0.6775 ns schematic), tt 27 C; worst ff_m40_rchigh 1.25 ns; supply 82.5 uA; C_in 5.087 fF
      stage  gain_dB     I_uA     gm_uS  R_L_ohm   C_L_fF   tau_ns
      1        8.014       20       200 1.476e+04    7.385    0.109
      2        7.997       20       140 2.14e+04    6.431   0.1376
      3        7.988       20       140 2.118e+04    6.876   0.1456
      4        8.239       20       140 1.18e+05    10.71    1.264
      stage at ss_125_rclow (x1.624): bias and legs 129.9 + ramp 32.5 + comparator 134.0 + logic 27.2 = 323.6 uA against 350 uA

| pair | before (tables of W 2 only) | now (at the width drawn) |
|---|---|---|
| stage 1, nfet_01v8_lvt L 0.15 | W 3.04 | W 3.07 |
| stage 2, nfet_01v8 L 0.15 | W 1.02 | W 1.22 |
| stage 3 | W 1.01 | W 1.21 |
| stage 4 | W 1.22 | W 1.36 |

At about 1.1 um the tables of W 2 had put I_D/W some 20 % high (nfet_01v8
at L 0.15 um, gm/ID 14: 9.40 uA/um at W 2 against 7.71 at W 1, lone
sweeps of the W study's first scripts, docs/char.md), so the pairs of stages 2 to 4 were drawn
about 20 % narrow. The tails are fingers of the bias's M1, now W 5.25 um
(docs/bias.md).

### Held against ngspice at tt 27 C, before and after

`make check-predictions` (ideal VBN at x1.0, VREF 0.9 V): before, on the
comparator of 54f343a drawn from tables of W 2 (a worktree of that commit,
`make views J=3` and `make check-predictions J=3`, 2026-12-21 03:39 to
03:42 UTC); after, on the comparator drawn now (a copy of the work tree,
03:13 UTC):

| figure | before: predicted, schematic, extracted | after: predicted, schematic, extracted |
|---|---|---|
| stage 1 gm (uS) | 200, 193.2 (+3.5 %), 193.2 (+3.5 %) | 200, 193.4 (+3.4 %), 193.4 (+3.4 %) |
| stage 2 gm | 140, 132.3 (+5.8 %), 132.3 (+5.8 %) | 140, 141.3 (-0.9 %), 141.3 (-0.9 %) |
| stage 3 gm | 140, 131.8 (+6.2 %), 131.8 (+6.2 %) | 140, 140.9 (-0.7 %), 140.9 (-0.7 %) |
| stage 4 gm | 140, 136.5 (+2.5 %), 136.5 (+2.5 %) | 140, 141.6 (-1.2 %), 141.6 (-1.2 %) |
| stage 1 gain | 2.512, 2.5 (+0.5 %), 2.5 (+0.5 %) | 2.516, 2.465 (+2.1 %), 2.465 (+2.1 %) |
| stage 2 gain | 2.511, 2.442 (+2.8 %), 2.442 (+2.8 %) | 2.511, 2.598 (-3.4 %), 2.599 (-3.4 %) |
| stage 3 gain | 2.513, 2.438 (+3.1 %), 2.438 (+3.1 %) | 2.508, 2.593 (-3.3 %), 2.594 (-3.3 %) |
| stage 4 gain | 2.56, 2.607 (-1.8 %), 2.606 (-1.8 %) | 2.582, 2.663 (-3.0 %), 2.662 (-3.0 %) |
| delay (ns) | 0.5445, 0.5608 (-2.9 %); 0.942, 1.094 (-13.9 %) | 0.6775, 0.5786 (+17.1 %); 1.128, 1.106 (+2.0 %) |
| supply current (uA) | 82.5, 79.1 (+4.3 %), 78.79 (+4.7 %) | 82.5, 79.13 (+4.3 %), 78.83 (+4.7 %) |

The delays after are those of the model below; the schematic's is 17 %
long (out_ns kept at its calibration on sizing s1), within the 30 % bound;
before, the extracted delay was 13.9 % short (what was drawn after
out_ext_ns was set, trial D's freeze and the enable's fixes, had added
some 0.15 ns, and the old model did not see it). The pairs' gm of
stages 2 and 3, 5.8 and 6.2 % under the prediction before, are within
1.2 % now that the pairs are drawn at the widths they are looked up at.

### The model's corners

The runs behind the model: helper probes of the ramp decks on `signoff
extract`'s comparator and bias of 54f343a (the comparator before the
resize above), VBN from the extracted bias, VREF 0.74 and 0.9 V, all 19
corners (2026-12-21 02:28 to 02:36 UTC, scripts and results in a work
folder outside the project, not kept): the time each stage's differential
output crosses zero, the fall of stage 4's OUTN (s4n), `dec`, `decb` and
OUT, and the devices' currents. What they showed, at VREF 0.9 V:

- stages 1 to 3 take 0.39 to 0.43 ns from the ramp's crossing at every
  nominal-resistor corner; the spread is from stage 3's crossing to `dec`
  rising through 0.9 V (0.407 ns at sf -40 C, 0.647 ns at fs -40 C);
- s4n does not start from VDD: at the ramp's crossing it sits at 1.252 V
  at sf -40 C against 1.785 V at fs -40 C. In this kit's library the
  section sf gives the faster NMOS and the slower PMOS (nfet_01v8 V_th
  0.691 V at sf 27 C against 0.740 V at tt; pfet_01v8_lvt 0.468 against
  0.291 V, the tables): stage 4's slow hvt clamps let the on side's drain
  fall near its common source, that device runs in its linear region, the
  common source sits at 0.667 V and the off side, at V_GS 0.79 V, carries
  4.07 uA into its 118 kohm load;
- `dec` crosses when the output PMOS carries 42 to 71 uA, not 8 uA: VDD -
  v(s4n) is then 0.77 to 0.99 V (0.29 to 0.73 V over the model's V_ON of
  that time) and moves little with temperature (0.904 V at tt -40 C,
  0.876 V at tt 125 C); the PMOS's source vcs, behind the two headers,
  is at 1.70 to 1.75 V.

The model (cs::size::cmp_delay, stage4_start, dec_level) now takes:

- stage 4's start (stage4_start): stage 3 steering its whole tail, stage
  4's gates at VDD and VDD - I_tail R_L,3; the common source where the on
  side (in its linear region below the tables' V_DS of 0.15 V, in
  proportion) carries what the off side leaves of the tail, its drain at
  the drop of R_L with the clamp; OUTN at the drop of the off side's
  current. Its V_start against the decks' s4n at the crossing: 1.734
  against 1.721 V at tt 27 C, 1.130 against 1.252 V at sf -40 C, 1.789
  against 1.785 V at fs -40 C (the model on the tables of this landing,
  the decks on 54f343a's comparator);
- the decision level (dec_level): VDD less the headers' drop (hdr_drop_v,
  0.07 V) and the output PMOS's V_SG at dec_ua = 55 uA times the bias's
  factor at the corner. VDD - V_dec: 0.861 against 0.897 V at tt 27 C,
  1.009 against 0.991 V at sf -40 C, 0.752 against 0.777 V at fs -40 C,
  0.856 against 0.876 V at tt 125 C (the same two);
- stage 4's lag as a slew, (V_start - V_dec) C_L,4 / I_tail, in place of
  the exponential toward VDD - I_tail R_L with tau_4: with R_L of 118 kohm
  the exponential's bend made the cold corners' lags 0.05 to 0.17 ns too
  long (tt -40 C 0.700 against the decks' 0.568 ns from stage 3's crossing
  to `dec`, ss -40 C 0.780 against 0.610 ns), the slew plus the gain term
  0.59 and 0.61 ns.

The comparator drawn now over the 19 corners (`make
comparator-corners-extracted J=6` in a copy of the work tree, 2026-12-21
03:13 to 03:39 UTC, beside other work; summary by tools/corners_table.tcl,
the longest delay of each corner in tests/cases/corners_extracted.tsv),
against the predictions of the model before (comparator.json of 54f343a's
`make views`, the comparator before the resize, and its own 19-corner run
of 2026-12-20 21:45 to 22:06 UTC above) and now (build/size/comparator.json
of this landing):

| corner | model before | extracted before | dev | model now | extracted now | dev |
|---|---|---|---|---|---|---|
| tt_m40 | 1.080 | 1.1454 | -5.7 % | 1.130 | 1.1288 | +0.1 % |
| tt_27 | 0.942 | 1.1253 | -16.3 % | 1.128 | 1.1198 | +0.7 % |
| tt_125 | 0.837 | 1.0707 | -21.8 % | 1.058 | 1.0734 | -1.4 % |
| ss_m40 | 1.177 | 1.2377 | -4.9 % | 1.154 | 1.2108 | -4.7 % |
| ss_27 | 1.006 | 1.1924 | -15.6 % | 1.146 | 1.1809 | -3.0 % |
| ss_125 | 0.884 | 1.1399 | -22.4 % | 1.092 | 1.1392 | -4.1 % |
| ff_m40 | 0.993 | 1.0929 | -9.1 % | 1.130 | 1.0867 | +4.0 % |
| ff_27 | 0.881 | 1.0615 | -17.0 % | 1.098 | 1.0620 | +3.4 % |
| ff_125 | 0.795 | 0.9945 | -20.1 % | 1.023 | 1.0016 | +2.1 % |
| sf_m40 | 1.206 | 0.9824 | +22.8 % | 0.917 | 0.9536 | -3.9 % |
| sf_27 | 1.021 | 0.9983 | +2.3 % | 1.002 | 0.9919 | +1.0 % |
| sf_125 | 0.891 | 1.0459 | -14.8 % | 1.060 | 1.0486 | +1.1 % |
| fs_m40 | 0.967 | 1.2322 | -21.5 % | 1.188 | 1.2320 | -3.6 % |
| fs_27 | 0.864 | 1.1415 | -24.3 % | 1.114 | 1.1441 | -2.6 % |
| fs_125 | 0.782 | 1.0481 | -25.4 % | 1.030 | 1.0563 | -2.5 % |
| ss_125_rclow | 0.806 | 1.0140 | -20.6 % | 0.991 | 1.0137 | -2.3 % |
| ss_125_rchigh | 0.965 | 1.2588 | -23.4 % | 1.194 | 1.2587 | -5.1 % |
| ff_m40_rclow | 0.879 | 0.9659 | -9.0 % | 1.010 | 0.9589 | +5.3 % |
| ff_m40_rchigh | 1.105 | 1.2159 | -9.1 % | 1.250 | 1.2105 | +3.3 % |

(ns; "extracted" the longest of VREF 0.74, 0.9 and 1.29 V.) Every corner
is now within 5.3 % (the issue's bound is 15 %; none is a listed miss).
The predicted worst corners are ff_m40_rchigh (1.250 ns) and ss_125_rchigh
(1.194 ns), the extracted ones ss_125_rchigh (1.2587 ns) and fs_m40
(1.2320 ns); what the model still leaves out: the logic from `dec` to OUT
(0.14 to 0.20 ns in the probes, slower at ss, faster at ff), which it
takes as the fixed out_ext_ns. `make check` holds each corner within 15 %
(tests/corners_table.test, corners_table-held-NAME) against the record,
and fails when the record is of another sizing than `make views` drew.

The same run's other checks, every one passed at every corner (t_d: the
ramp decks at VREF 0.74 and 1.29 V; restart: the largest error of the
twelve rows at VREF 0.9 V, none with an OUT edge inside a stop; enable: the
delay when the crossing comes 5.6 ns after EN rises against the settled
one at VREF 0.74 / 0.9 / 1.29 V, a neighbour's EN edge moved it by at most
0.01 % everywhere; EN low: the largest idd_off of the disable decks):

| corner | t_d (ns) | restart, worst (% of T) | enable (%) | EN low (uA) |
|---|---|---|---|---|
| tt_m40 | 1.1288 / 1.1233 | 1.673 (f 0.1, 500 ns) | -3.62 / -3.71 / -3.75 | 0.015 |
| tt_27 | 1.1198 / 1.1146 | 1.670 (f 0.1, 500 ns) | -2.73 / -2.77 / -2.78 | 0.002 |
| tt_125 | 1.0734 / 1.0691 | 1.538 (f 0.1, 500 ns) | -2.02 / -2.05 / -2.03 | 0.118 |
| ss_m40 | 1.2108 / 1.2006 | 1.507 (f 0.7, 500 ns) | -3.90 / -4.16 / -4.23 | 0.017 |
| ss_27 | 1.1809 / 1.1721 | 1.505 (f 0.7, 500 ns) | -2.63 / -2.78 / -2.79 | 0.000 |
| ss_125 | 1.1392 / 1.1310 | 1.482 (f 0.7, 500 ns) | -1.92 / -2.02 / -2.02 | 0.031 |
| ff_m40 | 1.0867 / 1.0826 | 1.794 (f 0.1, 500 ns) | -3.44 / -3.46 / -3.50 | 0.012 |
| ff_27 | 1.0620 / 1.0586 | 1.777 (f 0.1, 500 ns) | -2.76 / -2.77 / -2.78 | 0.014 |
| ff_125 | 1.0016 / 0.9992 | 1.515 (f 0.1, 500 ns) | -2.05 / -2.03 / -2.00 | 0.757 |
| sf_m40 | 0.9536 / 0.9485 | 1.139 (f 0.7, 50 ns) | -4.89 / -4.97 / -5.05 | 0.012 |
| sf_27 | 0.9919 / 0.9874 | 1.226 (f 0.7, 50 ns) | -1.97 / -1.99 / -2.01 | 0.001 |
| sf_125 | 1.0486 / 1.0443 | 1.359 (f 0.7, 500 ns) | -1.74 / -1.75 / -1.75 | 0.074 |
| fs_m40 | 1.2314 / 1.2298 | 2.281 (f 0.1, 500 ns) | -3.57 / -3.69 / -3.72 | 0.016 |
| fs_27 | 1.1441 / 1.1413 | 1.872 (f 0.1, 500 ns) | -2.68 / -2.74 / -2.72 | 0.004 |
| fs_125 | 1.0563 / 1.0528 | 1.486 (f 0.1, 500 ns) | -1.99 / -1.98 / -1.88 | 0.257 |
| ss_125_rclow | 1.0137 / 1.0048 | 1.704 (f 0.7, 500 ns) | -1.53 / -1.67 / -1.69 | 0.031 |
| ss_125_rchigh | 1.2587 / 1.2516 | 1.437 (f 0.1, 500 ns) | -2.32 / -2.38 / -2.33 | 0.031 |
| ff_m40_rclow | 0.9589 / 0.9551 | 1.683 (f 0.1, 500 ns) | -3.11 / -3.15 / -3.21 | 0.012 |
| ff_m40_rchigh | 1.2105 / 1.2063 | 1.797 (f 0.1, 500 ns) | -3.76 / -3.75 / -3.75 | 0.012 |

The longest delay is 1.2587 ns (ss_125_rchigh, against cmp_delay_max_ns
1.3 ns; 1.2588 ns before the resize), 1.1198 ns at tt 27 C (1.1253 ns
before). The restart error stays within 2.28 % (fs -40 C; 2.33 % before),
the enable within -5.05 % (sf -40 C; -6.07 % before).
fs -40 C is now the worst cold corner for the delay (1.2320 against ss -40
C's 1.2108 ns): `make check-comparator-extracted` runs it in place of ss
-40 C (EXTRACTED_CORNERS: tt 27 C, fs -40 C, ss 125 C with the resistors
high, sf -40 C, fs 125 C).

## Held while EN is low: the presets of stages 1 to 3 (issue 33)

While EN is low no tail current flows. A stage whose loads hold both
outputs at VDD leaves the next stage's pair with both gates at VDD: its
tail node charges through both devices toward VDD less a threshold, and
at the enable MEN draws that charge through both at once, a common-mode
dip on both outputs that the pairs' offsets turn into a difference of
either sign before stage 1 has taken over; MCS senses stage 4's OUTN
alone, so a dip of the wrong sign raises `dec`. The presets (Circuit,
above) take the cause away: stage 1's outputs at VSS, stage 2's and 3's
OUTP at VSS and OUTN at VDD, each through its load from the load's top
while the load's switch is open. Each next pair then rests with its INP
gate at VSS, its tail charges through MPB alone and discharges into OUTP,
the side that INP under INN pulls down anyway. Stage 4 keeps its loads
on: its inputs are preset, so its tail discharges into s4p alone and
s4n, MCS's gate, stays at VDD.

The check (checks/comparator_enable_mc.tcl, decks in
lib/coordsize/enable_mc.tcl, conditions enable_mc_* in conditions.tcl):
two comparators of one netlist on VBN from the bias, the kit's mismatch
(the corner's `_mm` section, `.options seed=N`, one sample per deck), INN
from VREF 0.74 V through R_th (45 kohm), INP on its ramp capacitor (0.2
pF) held at 0 V through 1 kohm, OUT into 10 fF. Modes: dc, the enable from
the DC state with EN low; half, from a decision, EN low for T/2 (T at the
corner as in the restart check) while INP is reset; idle, EN low for 100
us. OUT above VDD/2 after EN rises, up to 8.6 ns later (the enable's 5.6
ns lead and the 3 ns window), fails; each deck prints the peak of `dec`.
The idle deck steps at most 10 ns: half decks of two samples of the
comparator without its presets at fs -40 C gave a `dec` peak of 1.313 V
and 0.5363 V at the print step and 1.279 V and 0.5360 V at a 10 ns max
step, the same false rise (1 and 0) in each (build/idle_step.tcl, a
one-off script, 2026-12-21 about 16:40 UTC).

On the drawn comparator (`signoff extract`'s netlists of this landing,
VBN from the extracted bias; the check run with the options of `make
enable-mc-corners`, seeds 1 to 40, 2026-12-21 16:21 to 17:05 UTC):

| corner | mode | samples whose OUT rose | greatest `dec` peak |
|---|---|---|---|
| fs -40 C | dc | 0 of 40 | 0.011 V |
| fs -40 C | half | 0 of 40 | 0.011 V |
| fs -40 C | idle | 0 of 40 | 0.023 V |
| tt 27 C | dc | 0 of 40 | 0.012 V |
| tt 27 C | half | 0 of 40 | 0.012 V |

`make check-enable-mc` (in `make test`) runs dc and half at fs -40 C and
tt 27 C with seeds 1 to 8 (32 decks). The `[[fault]]` no_preset
(tests/faults/no_preset.patch) draws stages 1 to 3 without their presets,
which gives xschem's netlist of 84d6450's comparator line for line; on
that netlist at fs -40 C, dc, OUT rose in 22 of the seeds 1 to 40, 1, 2
and 3 among them, with `dec` up to 1.79 V (the check, 2026-12-21 about
16:15 UTC); the fault's command runs seeds 1 to 3, and on the drawn
comparator's xschem netlist the same three give a `dec` peak of 0.001 V.

The drawn comparator over the 19 corners (the three checks of `make
comparator-corners-extracted`, three corners at a time with -j 2,
2026-12-21 16:34 to 17:10 UTC; delay: the ramp decks at VREF 0.74 and 1.29
V; restart: the largest error of the twelve rows at VREF 0.9 V, none with
an OUT edge inside a stop; enable: the delay when the crossing comes 5.6
ns after EN rises against the settled one at VREF 0.74 / 0.9 / 1.29 V, a
neighbour's EN edge moving it by at most 0.01 %; EN low: the largest
idd_off of the disable decks, 0 where all are under 0.0005 uA; idd_on: the
largest current before the crossing):

| corner | t_d (ns) | restart, worst (% of T) | enable (%) | EN low (uA) | idd_on (uA) |
|---|---|---|---|---|---|
| tt_m40 | 1.1463 / 1.1409 | 1.920 (f 0.1, 500 ns) | -3.88 / -4.01 / -4.13 | 0.000 | 63.0 |
| tt_27 | 1.1373 / 1.1323 | 1.837 (f 0.1, 500 ns) | -2.81 / -2.90 / -2.99 | 0.000 | 77.5 |
| tt_125 | 1.0911 / 1.0869 | 1.589 (f 0.1, 500 ns) | -1.96 / -2.02 / -2.09 | 0.091 | 102.3 |
| ss_m40 | 1.2283 / 1.2190 | 1.742 (f 0.1, 500 ns) | -4.19 / -4.55 / -4.71 | 0.000 | 62.5 |
| ss_27 | 1.1982 / 1.1901 | 1.597 (f 0.1, 500 ns) | -2.67 / -2.89 / -3.00 | 0.000 | 77.0 |
| ss_125 | 1.1565 / 1.1492 | 1.509 (f 0.7, 500 ns) | -1.85 / -2.01 / -2.09 | 0.007 | 101.5 |
| ff_m40 | 1.1036 / 1.0996 | 1.999 (f 0.1, 500 ns) | -3.68 / -3.73 / -3.83 | 0.000 | 63.5 |
| ff_27 | 1.0791 / 1.0757 | 1.919 (f 0.1, 500 ns) | -2.85 / -2.90 / -2.98 | 0.010 | 78.1 |
| ff_125 | 1.0188 / 1.0164 | 1.548 (f 0.1, 50 ns) | -1.92 / -1.95 / -2.00 | 0.717 | 105.1 |
| sf_m40 | 0.9697 / 0.9646 | 1.161 (f 0.7, 500 ns) | -5.42 / -5.52 / -5.68 | 0.000 | 64.0 |
| sf_27 | 1.0081 / 1.0035 | 1.250 (f 0.7, 50 ns) | -1.97 / -2.02 / -2.12 | 0.000 | 77.8 |
| sf_125 | 1.0656 / 1.0614 | 1.450 (f 0.1, 500 ns) | -1.70 / -1.74 / -1.81 | 0.030 | 101.8 |
| fs_m40 | 1.2487 / 1.2477 | 2.517 (f 0.1, 500 ns) | -3.69 / -3.92 / -4.04 | 0.000 | 62.7 |
| fs_27 | 1.1615 / 1.1592 | 2.041 (f 0.1, 500 ns) | -2.64 / -2.78 / -2.86 | 0.001 | 77.6 |
| fs_125 | 1.0735 / 1.0707 | 1.497 (f 0.1, 50 ns) | -1.60 / -1.71 / -1.77 | 0.239 | 105.2 |
| ss_125_rclow | 1.0287 / 1.0205 | 1.734 (f 0.7, 500 ns) | -1.58 / -1.75 / -1.82 | 0.006 | 125.5 |
| ss_125_rchigh | 1.2786 / 1.2722 | 1.554 (f 0.1, 500 ns) | -2.08 / -2.21 / -2.29 | 0.009 | 85.0 |
| ff_m40_rclow | 0.9735 / 0.9697 | 1.878 (f 0.1, 500 ns) | -3.44 / -3.49 / -3.59 | 0.000 | 77.9 |
| ff_m40_rchigh | 1.2298 / 1.2254 | 2.007 (f 0.1, 500 ns) | -3.81 / -3.87 / -3.98 | 0.000 | 53.5 |

Every check passed at every corner (tt_m40, tt_27 and tt_125 by `make
comparator-corners-extracted J=6`, one corner after another, 16:23 to
16:33 UTC). Against the same checks before the presets (the table of the
section above): the longest delay is 1.2786 ns (ss_125_rchigh, against
cmp_delay_max_ns 1.3 ns; 1.2587 ns before), 1.1373 ns at tt 27 C (1.1198
ns); with the presets the extracted netlist carries 0.1 to 0.9 fF more
on each of s1p to s3n (the stages' wiring as drawn again) and 1.4 to 1.9
fF more on each load top (the presets' junctions and nets), against
84d6450's. The restart error is at most 2.517 % of T (fs -40 C,
f 0.1, early; 2.281 % before), within the review's 2 % share at 16 of the
19 corners; the enable within -5.68 % (sf -40 C; -5.05 % before); the
current with EN low at most 0.717 uA (ff 125 C; 0.757 uA before).
cs::size comparator's corner model is within 6.6 % of these delays
(ss_125_rchigh, -6.6 %; build/bench/corners_extracted/summary.txt), and
tests/cases/corners_extracted.tsv holds them with the sizing's digest.
