# The bias cell: sizing, predictions, start-up

The bias cell is a constant-gm beta multiplier with a start-up
(cs::topology::bias): M1 diode-connected on VBN, M2 (K = 4 units of M1)
with its source on VRB, R_b from VRB to VSS, the PMOS mirror M4 (diode on
VBP) and M3 feeding both branches with the same current, and the
start-up: MSP, a weak PMOS always on, pulls the node sug up; MSN (gate on
VBN) pulls it down once the bias runs; while sug is high, MSU drives
current from VDD into VBN. VBP, VBN and VRB are ports (the bias current is
V(VRB)/R_b; design review R6).

## Sizing: `cs::size constgm`

`make views` (designs/stage.tcl) runs `cs::size constgm` with its
defaults, `-iref 20u -gmid 14 -rbias res_xhigh_po -startup yes` (K 4,
L 1 um), on the gm/ID tables it has just made (build/char), and writes
build/size/constgm.json and build/size/bias.size, from which the bias's
schematic, netlist and layout are drawn. The relation solved (the plan,
section 1, as code in lib/coordsize/size.tcl):

    V_GS1(I) - V_GS2(I) = I R_b

M1 at gm/ID 14 with V_DS = V_GS (tt 27 C) gives I_D/W and so W1 = I/(I_D/W);
M2 = 4 W1 (nf 4 times M1's) at a quarter of the current density, with
V_SB2 = I R_b and V_DS2 = VDD - V_SG4 - I R_b, gives V_GS2, iterated with
R_b. R_b becomes a length of res_xhigh_po_0p69 from two ngspice runs of
the resistor (2 and 20 um: R = R_0 + r L) at each corner. The mirror is
sized at gm/ID 8 (strong inversion, for matching); the start-up by fixed
rules (MSU W 1 L 0.5, MSP W 0.42 L 8, MSN one finger of M1), each with its
reason in the table at the head of size.tcl. The sizes of the run below:

| device | size |
|---|---|
| M1 | nfet_01v8 W 11.1 L 1 nf 2 |
| M2 | nfet_01v8 W 44.4 L 1 nf 8 |
| M3, M4 | pfet_01v8 W 10.38 L 1 nf 2 |
| R_b | res_xhigh_po_0p69, 1.07 um (1.55 squares): 3358 ohm solved, 3372 ohm drawn at tt 27 C |
| MSU, MSP, MSN | nfet_01v8 W 1 L 0.5; pfet_01v8 W 0.42 L 8; nfet_01v8 W 5.55 L 1 |

With the sizes fixed, the same relation solved for I at each corner of
the specification's corners list (its resistor skews included: R_b from
the resistor runs at that corner) predicts I and gm of M1 there. Run:
`make views J=8`, 2026-12-20 03:04 UTC (ngspice-45; the predictions as
build/size/constgm.json holds them and as the main job prints them):

| corner | I (uA) | gm1 (uS) | x tt_27 | R_b (ohm) |
|---|---|---|---|---|
| tt_27 | 19.90 | 279.1 | 1.000 | 3372 |
| tt_m40 | 16.45 | 284.8 | 0.827 | 3367 |
| tt_125 | 25.55 | 278.6 | 1.284 | 3340 |
| ss_27 | 20.08 | 277.6 | 1.009 | 3372 |
| ss_m40 | 16.54 | 282.8 | 0.831 | 3367 |
| ss_125 | 25.74 | 276.3 | 1.293 | 3340 |
| ff_27 | 19.78 | 281.1 | 0.994 | 3372 |
| ff_m40 | 16.31 | 286.1 | 0.820 | 3367 |
| ff_125 | 25.41 | 281.0 | 1.277 | 3340 |
| sf_27 | 19.93 | 279.3 | 1.001 | 3372 |
| sf_m40 | 16.42 | 284.3 | 0.825 | 3367 |
| sf_125 | 25.50 | 278.3 | 1.281 | 3340 |
| fs_27 | 19.97 | 279.6 | 1.003 | 3372 |
| fs_m40 | 16.41 | 284.4 | 0.825 | 3367 |
| fs_125 | 25.67 | 279.1 | 1.290 | 3340 |
| ss_125_rclow | 32.12 | 316.7 | 1.614 | 2843 |
| ss_125_rchigh | 21.53 | 246.0 | 1.082 | 3837 |
| ff_m40_rclow | 20.00 | 331.1 | 1.005 | 2866 |
| ff_m40_rchigh | 13.90 | 253.5 | 0.698 | 3868 |

The greatest current is at ss_125_rclow, x1.61 of tt 27 C: every current
mirrored from this bias is 1.61 times its typical value there, which sets
the stage's worst supply current (design review R3; the plan's budget
counts x1.65). The least is at ff_m40_rchigh, x0.70, below the x0.8 end
of the span that the comparator benches take (kx_span of the conditions
table): the comparator's delay at that corner is not yet judged at x0.70
(open, with cs::size comparator).

### Held against ngspice

`make check-bias-predictions J=4` (checks/bias_predictions.tcl: the
.nodeset operating point of xschem's netlist build/netlist/bias.spice,
resistors at the corner's skew), 2026-12-20 03:05 UTC:

| corner | I predicted | I ngspice | gm1 predicted | gm1 ngspice |
|---|---|---|---|---|
| tt_27 | 19.90 uA | 18.94 uA (+5.1 %) | 279.1 uS | 276.4 uS (+1.0 %) |
| ss_125_rclow | 32.12 uA | 30.78 uA (+4.4 %) | 316.7 uS | 320.2 uS (-1.1 %) |

The check fails past 30 % (the plan's bound for every prediction); it is
in `make test`. The same runs (with the supply current added, 03:19 UTC)
give the cell's supply current: 39.23 uA at tt_27 and 62.71 uA at
ss_125_rclow, of which all but 1.35 uA and 1.16 uA is the two branches;
that rest is the start-up's sense branch (MSP into MSN). MSU itself is
off once the bias runs: its gate sug sits at 10.7 mV, below its source
VBN at 0.689 V (an ngspice op of the sized bias's topology netlist at tt
27 C, 2026-12-20, not kept). tests/size.test holds the tt 27 C prediction of a solve
from tables made in the test against an operating point of the topology
netlist in the same way. The ngspice ratio ss_125_rclow / tt_27 is
30.78 / 18.94 = 1.63.

### Looked up at the widths drawn (issue 19)

cs::char's tables now hold a table per finger width (0.42, 1 and 10 um;
docs/char.md, the W study), and cs::size constgm looks M1 and M4 up at
the finger width they are drawn with, iterated until it stands on the
grid (M2 at M1's finger; constgm.json's lookup_w_um). At L 1 um the
tables of W 2 had put nfet_01v8's I_D/W at gm/ID 14 some 4 % under its
value at 5 um (1.82 against 1.91 uA/um, lone sweeps of the W study's
first scripts, docs/char.md). `make views J=7` (2026-12-21 03:10 UTC) drew:

| device | before (tables of W 2) | now |
|---|---|---|
| M1 | nfet_01v8 W 11.1 L 1 nf 2 | W 10.5 nf 2 (looked up at 5.25 um) |
| M2 | nfet_01v8 W 44.4 L 1 nf 8 | W 42 nf 8 (5.25 um) |
| M3, M4 | pfet_01v8 W 10.38 L 1 nf 2 | W 10.1 nf 2 (5.05 um) |
| R_b | 1.07 um, 3372 ohm drawn | 1.06 um, 3340 ohm drawn |
| MSN | W 5.55 L 1 | W 5.25 L 1 |

Predicted I at tt_27 20.01 uA (19.90 before), x1.624 at ss_125_rclow
(x1.614), x0.690 at ff_m40_rchigh (x0.698). `make check-bias-predictions`
before (a worktree of 54f343a, `make views J=3` then the check, 2026-12-21
03:39 to 03:42 UTC) and now (2026-12-21 03:21 UTC):

| corner | I: predicted, ngspice, dev | gm1: predicted, ngspice, dev |
|---|---|---|
| tt_27 before | 19.9, 18.94 uA, +5.1 % | 279.1, 276.4 uS, +1.0 % |
| tt_27 now | 20.01, 19.57 uA, +2.2 % | 280.6, 276.4 uS, +1.5 % |
| ss_125_rclow before | 32.12, 30.78 uA, +4.4 % | 316.7, 320.2 uS, -1.1 % |
| ss_125_rclow now | 32.49, 31.98 uA, +1.6 % | 320.7, 319.3 uS, +0.4 % |

The cell's supply current now: 40.48 uA at tt_27, 65.1 uA at
ss_125_rclow (the same run).

## Start-up and supply sweep: `checks/bias_startup.tcl`

`tclsh checks/bias_startup.tcl -netlist PATH -sizing build/size/bias.size`
runs two decks on any netlist with a `.subckt bias` (ports VDD VSS VBP
VBN VRB, in any order) at one corner (lib/coordsize/biasbench.tcl; every
number is a row of lib/coordsize/conditions.tcl):

| deck | stimulus | figure (specification row) |
|---|---|---|
| dcsweep | transient, VDD 0 to 1.8 V in 100 us, held 10 us, back to 0 V in 100 us (design review R1: a `.dc` would find the operating point at every point) | bias_ratio = the least of the current at t = 100 us (VDD first at 1.8 V) and at t = 110 us (the turn, the last instant at 1.8 V), over the reference (bias_no_zero, min 0.9) |
| startup | VDD 0 to 1.8 V in 10 us from t = 0, run to 30 us | t90_us: the last rise through 90 % of the reference, when the current still holds 90 % at 30 us; else 30 (bias_startup, max 12 us) |

The reference (design review R4) is the current of a `.nodeset` op
(V(VBN) 0.6 V, V(VBP) 1.0 V) at the corner, with VDD at its dc value
1.8 V, run in each deck before its transient; never a value of the
transient. Under 1 uA it is the zero-current state and the check fails.

The bias current is the current in the R_b branch: V(VRB) copied by a
VCVS onto a replica of the sizing's rb (same model, L and m, body at 0 V)
through an ammeter. On the topology netlist of tests/cases/bias.size at
tt 27 C it equals the current of an ammeter put into the R_b branch
inside the cell to 0.1 % (20.624 uA both; tests/biasbench.test,
biasbench-cross-1).

### Runs on the sized bias (2026-12-20, ngspice-45)

`make check-bias J=4` (xschem's netlist) and `make check-bias-extracted
J=4` (`signoff extract signoff/stage.toml bias`), about 03:04 UTC:

| corner | netlist | ib_op_ua | bias_ratio | t90_us |
|---|---|---|---|---|
| tt 27 C | schematic | 18.94 | 1.0000 | 7.622 |
| ss 125 C | schematic | 24.88 | 1.0000 | 7.413 |
| ff -40 C | schematic | 15.44 | 1.0000 | 7.810 |
| tt 27 C | extracted | 18.94 | 1.0000 | 7.621 |
| ss 125 C | extracted | 24.88 | 1.0000 | 7.410 |
| ff -40 C | extracted | 15.44 | 1.0000 | 7.808 |

All pass; both checks are in `make test`. The other 16 corners of the
specification were not run by these checks.

### Without the start-up, and the weak_startup fault

The bias of tests/cases/bias.size (an earlier hand estimate, kept for the
check's tests) without its start-up section (`tools/topology_netlist.tcl
-without startup`), helper runs of 2026-12-20:

| corner | bias_ratio | t90_us | check |
|---|---|---|---|
| tt 27 C | 4.9e-6 | 30 | FAIL both (tests/bias_startup.test, bias_startup-real-2) |
| ss 125 C | 0.9999 | 12.147 | FAIL t90 only: leakage starts the core at 125 C |
| ff -40 C | 3.3e-7 | 30 | FAIL both |

The kit's weakest MSU (tests/cases/weak_startup_kitmin.patch: MSU in
constgm's rule at W 0.42 L 20 um, the least the kit's minimum width and
our longest L allow) does not make the bias rest at zero: the sized bias
with that MSU reads bias_ratio 1.000 and t90 7.62 us at tt 27 C and
7.81 us at ff -40 C (checks/bias_startup.tcl on its topology netlist,
about 03:04 UTC), and tests/bias_startup.test, bias_startup-fault-weak,
which plants that patch in a copy of the package, sizes the bias with it
and expects the sweep to read about 0, fails: it is a listed miss
(tests/misses). Why: at the zero state VBN is about 0 V, so MSN is off,
sug sits at VDD and MSU, however small, drives microamps into VBN, which
the core's loop gain (about K = 4 at low current: M2 carries K times M1's
current at the same V_GS while I R_b is negligible) grows to the
operating point within the supply ramp.

Without any start-up current the zero state is not a resting state in
ngspice either, but a slow escape whose pace follows the leakage: the
sized bias (build/size/bias.size) without its start-up section, VDD 0 to
1.8 V in 100 us and then held (decks through the package's runner,
build/explore/zero/run2.tcl, not kept; 2026-12-20 about 16:05 UTC):

| corner | reference op | at 100 us | at 110 us | later |
|---|---|---|---|---|
| tt 27 C | 18.94 uA | 0.157 nA | 0.166 nA | 0.458 nA at 150 us, 18.94 uA at 200 us |
| ff -40 C | 15.44 uA | 19.5 pA | 1.76 pA | 1.79 pA at 200 us, 2.06 pA at 1 ms, 3.68 pA at 3 ms |
| ss 125 C | 24.88 uA | 24.88 uA | 24.88 uA | leakage starts the core on the way up |

So the slow sweep (bias_ratio at 100 and 110 us) finds the zero state
where leakage is small, cold and at 27 C, and not at 125 C. (Until this
landing this section said that in ngspice only an exactly-zero current
rests there; the runs above show otherwise.)

The specification's weak_startup fault shrinks the start-up device until
the bias can rest at zero; with this start-up that point is reached only
when MSU drives nothing, so tests/faults/weak_startup.patch leaves MSU
out of the bias's topology (its first lines say why a kit-legal MSU
cannot stand in). It is a `[[fault]]` of signoff/stage.toml: its build
redraws the views from the sizings in build/size, and `make check-bias
BIAS_CORNERS="tt:27 ff:-40"` must fail on bias_ratio.

### A start-up that never switches off (startup_never_off)

MSN pulls sug low once the bias runs, and so switches MSU off. At the
kit's weakest (W 0.42 L 20 um) it no longer does: with it, the sized bias
at tt 27 C has sug at 1.77 V, MSU drives 14.44 uA into VBN and the bias
runs at 29.36 uA against 18.94 uA (+55 %), while bias_ratio (0.9999) and
t90 (9.62 us) pass, since their reference op holds the fault too
(`tclsh checks/bias_startup.tcl` on xschem's netlist with that MSN,
2026-12-20 about 15:55 UTC). The check now also prints MSU's current at
the reference op, isu_op_pct, in % of the bias current, at every corner
it runs, and fails it over 1 % (condition startup_off_max_pct): V(sug)
and V(VBN) are copied onto a replica of the sizing's msu through an
ammeter (cs::bench::bias_startup_replica; the replica's current equals
MSU's own drain current to 0.1 %: tests/biasbench.test, biasbench-cross-2),
and a netlist without the net sug is refused when the sizing has a
start-up. The sized bias reads 9.5e-6 % at tt 27 C (about 1.8 pA). The
case is tests/bias_startup.test, bias_startup-real-3 (the hand sizing,
tt 27 C), and the `[[fault]]` startup_never_off
(tests/faults/startup_never_off.patch: MSN in constgm's rule; its build
sizes the bias again and redraws; `make check-bias BIAS_CORNERS=tt:27`
must fail on isu_op_pct).
