# The threshold comparator: circuit, hand sizing, runs

The comparator decides when a ramp (INP) crosses its threshold (INN = VREF);
one sits on each ramp of the stage (architecture, section 1). Its sizing
dict is tests/cases/comparator.size, which the schematic writer
(cs::xschem) and the layout generator (cs::layout) both read; its cells and
nets are lib/coordsize/topology.tcl. Until `cs::size comparator` exists
(it will size from the gm/ID tables), the dict is the hand calculation
below.

## Circuit

    INP,INN -> stage1 -> stage2 -> stage3 -> stage4 -> dec -> NAND(dec, frzb) -> inverter -> OUT
               (lvt)                         (clamps, freeze)

| part | devices | what it does |
|---|---|---|
| gain stage k (cells cmp_stage1..4) | NMOS pair MPA/MPB, tail MT (gate VBT), load resistors RLP/RLN (res_xhigh_po_0p35) | A_k = gm_k (R_L,k parallel r_o); MPA (gate INP) drives OUTN, so OUTP - OUTN follows INP - INN |
| stage 4 extra | MCLP/MCLN: diode-connected pfet_01v8_hvt across each load | bound the swing at any bias current (see risk 8 below) |
| freeze (the paper's M6) | MF: pfet_01v8 from VDD to stage 4's OUTN, gate FRZB | while FRZ is high, OUTN is held at VDD: the pre-decision state, so no decision can complete |
| enable | MPASS (VBN to vbt, gate EN), MPD (vbt to VSS, gate enb), inverter MENP/MENN | EN low: every tail gate at VSS, the comparator draws leakage only |
| FRZ inverter | MFZP/MFZN | FRZ to frzb |
| output | MCS (pfet_01v8, gate stage 4's OUTN) with sink MSINK (gate vbt) and reset MRST (gate enb) into `dec`; NAND of dec and frzb (MI1P, MI1Q, MI1N, MI1M), inverter MI2 | `dec` rises when OUTN drops by about a PMOS threshold; OUT follows `dec` while FRZ is low, and stays low while FRZ is high even when a decision had passed stage 4 before FRZ rose |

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

Until `cs::size comparator` exists, the Makefile's PRED_JSON is
tests/cases/comparator.json: a hand-made test input, not a prediction.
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

## Sized from the tables: `cs::size comparator` (explored, not drawn yet)

`cs::size comparator ?-gain_db? ?-itail? ?-gmid 14? ?-L {0.15 0.15 0.15 0.3}?`
(lib/coordsize/size.tcl) sizes the four stages from the gm/ID tables:
gm_k = (gm/ID) I_tail,k / 2, R_L,k from A_k = gm_k (R_L,k || r_o) at each
stage's own common modes, W from I_D/W, the tails as whole fingers of the
bias cell's M1 (so that VBN from the bias sets them; 10 uA a finger), the
node loads from the next pair's C_gg and Miller C_gd, the own drains and a
wiring allowance, and predicts the delay (the sum of R_L C_L, the gain
term and the output stage) at tt 27 C and at every corner with the bias's
own current there, and the stage's supply current at ss_125_rclow against
350 uA. It writes build/size/comparator.json and comparator.size. The main
job does not call it yet: the drawn comparator is still the hand sizing
above, and this section records what was tried.

The user's example (`-gain_db {10 10 10 20} -itail {40u 40u 40u 80u}`,
200 uA of tails) cannot be sized in this topology: `cs::size comparator`
stops with "stage 4 cannot reach 20 dB at 80 uA and gm/ID 14: its load
(37882 ohm) would leave its pair -0.35 V of V_DS" (run of 2026-12-20
about 03:59 UTC); at 200 uA it would also be far over the 85 uA that the budget
leaves the comparator.

Explored sizings (2026-12-20 03:46 to 03:57 UTC): each built with
`designs/stage.tcl -sizing build/explore/NAME.size -char no`, extracted
with `signoff extract signoff/stage.toml comparator`, and run with the
comparator bench at tt 27 C, VREF 0.9 V, the ideal VBN reference (kx 1.0)
and 5 fF on OUT, on xschem's and on the extracted netlist. Tails 20 uA
each (80 uA of tails, 2.5 uA of sink), L 0.15 um but stage 4's 0.3 um,
gm/ID 14:

| name | gains (dB) | stage 4 load | output PMOS | schematic | extracted |
|---|---|---|---|---|---|
| c1 | 10 10 10 14 | from the gain | pfet_01v8 W 2 L 0.15 | 0.970 ns | 2.022 ns |
| c2 | 10 10 10 14 | 20 squares | pfet_01v8 W 2 L 0.15 | 0.743 ns | 1.489 ns |
| c3 | 10 10 10 14 | 20 squares | pfet_01v8_lvt W 2 L 0.35 | 0.624 ns | 1.176 ns |
| c4 | 8 8 8 14 | 20 squares | pfet_01v8_lvt W 3 L 0.35 | 0.620 ns | 1.101 ns |
| c6 | 8 8 8 14 | 28 squares | pfet_01v8_lvt W 3 L 0.35 | 0.583 ns | 1.033 ns |
| c7 | 8 8 8 14 | 24 squares | pfet_01v8_lvt W 5 L 0.35 | 0.616 ns | 1.059 ns |
| c8 | 8 8 8 14 | 32 squares | pfet_01v8 W 3 L 0.15 | 0.647 ns | 1.186 ns |
| g1 | 8 8 8 14 (cs::size's rules) | by the output PMOS's V_th | pfet_01v8_lvt W 3 L 0.35 | 0.627 ns | 1.111 ns |

What they show: with 20 uA tails and stage 4 sized only by its gain (c1),
stage 4 swings 0.77 V, which barely turns the output PMOS on (|V_th| about
0.66 V): 0.83 ns of c1's 2.02 ns pass between stage 4's crossing and
`dec`. A larger stage-4 swing (c2) and an lvt output PMOS (c3) cut that;
lower gains in stages 1 to 3 (c4, c6) shorten their time constants.
Extraction roughly doubles every stage's lag (about 3.1 fF of wiring per
stage node against 2 fF of devices at 20 uA). cs::size took the lvt
output PMOS and a stage-4 load set by that PMOS's threshold (g1). Its
model first predicted 0.88 ns (schematic) and 1.41 ns (extracted) for g1
against 0.63 and 1.11 ns simulated: it took stage 4 as a pole, but stage 4
is saturated by the stages before it when the ramp crosses and switches
by steering its tail current, which crosses after about R_L C_L / 2.
With that lag for the last stage (lib/coordsize/size.tcl, cmp_delay) it
predicts 0.70 and 1.15 ns for g1 (+11 % and +3 %; run of 2026-12-20
about 04:28 UTC).

A trial build that drew g1 through the main job (branch cmp-switch, not
merged; `make views check-comparator check-comparator-extracted
check-headroom J=8`, 2026-12-20 about 04:53 UTC): on xschem's netlist
0.63 ns at tt 27 C and 70 to 80 uA; on the extracted netlists with VBN
from the extracted bias (its tails are fingers of M1, so that serves)
1.147 to 1.165 ns at VREF 0.74 to 1.29 V, 67 to 76 uA in the comparator;
polarity, freeze and enable pass on both. It is not merged because `make
check-headroom` fails: stage 1's tail is out of saturation at VREF 0.74 V
(V_DS - V_DSsat -0.034 V at x0.8, -0.050 V at x1.0; design review R7).
Moving stage 1 to a higher gm/ID (a lower V_GS) puts stage 2's source
above 0.8 V, past the tables' V_SB points, so that step needs the tables
widened first. The best figure so far, c6,
1.033 ns at tt 27 C after extraction with 5 fF, misses the 1.0 ns target
with 10 fF; the corners, VBN from the bias cell and the other checks
(freeze, enable, headroom) were not run on these sizings.

The runs above were with VBN from the ideal reference at x1.0;
`make check-comparator-extracted` still runs so (the next section says
why VBN from the extracted bias cannot serve the hand sizing).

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
40.0 uA in the comparator and 39.3 uA in the bias. So `make
check-comparator-extracted`, which `make test` runs, keeps the ideal
reference until the drawn comparator's tails are fingers of M1.

### The extracted comparator over the specification's corners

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
both are listed misses of tests/comparator_restart.test. The restart check
was not run at other corners or VREF.
