# The threshold comparator: circuit, hand sizing, runs

The comparator decides when a ramp (INP) crosses its threshold (INN = VREF);
one sits on each ramp of the stage (architecture, section 1). Its sizing
dict is tests/cases/comparator.size, which the schematic writer
(cs::xschem) and the layout generator (cs::layout) both read; its cells and
nets are lib/coordsize/topology.tcl. Until `cs::size comparator` exists
(it will size from the gm/ID tables), the dict is the hand calculation
below.

## Circuit

    INP,INN -> stage1 -> stage2 -> stage3 -> stage4 -> output -> OUT
               (lvt)                         (clamps, freeze)

| part | devices | what it does |
|---|---|---|
| gain stage k (cells cmp_stage1..4) | NMOS pair MPA/MPB, tail MT (gate VBT), load resistors RLP/RLN (res_xhigh_po_0p35) | A_k = gm_k (R_L,k parallel r_o); MPA (gate INP) drives OUTN, so OUTP - OUTN follows INP - INN |
| stage 4 extra | MCLP/MCLN: diode-connected pfet_01v8_hvt across each load | bound the swing at any bias current (see risk 8 below) |
| freeze (the paper's M6) | MF: pfet_01v8 from VDD to stage 4's OUTN, gate FRZB | while FRZ is high, OUTN is held at VDD: the pre-decision state, so no decision can complete |
| enable | MPASS (VBN to vbt, gate EN), MPD (vbt to VSS, gate enb), inverter MENP/MENN | EN low: every tail gate at VSS, the comparator draws leakage only |
| FRZ inverter | MFZP/MFZN | FRZ to frzb |
| output | MCS (pfet_01v8, gate stage 4's OUTN) with sink MSINK (gate vbt) and reset MRST (gate enb) into `dec`; inverters MI1, MI2 | `dec` rises when OUTN drops by about a PMOS threshold; OUT follows `dec` |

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

Run: `bash opinfo` style operating point at balance (INP = INN = 0.9 V),
tt 27 C, on `cs::topology::spice_all` of the dict (the same devices as
xschem's netlist), ngspice-45, one thread; gains from a 1 mV dc sweep; the
delay and currents from `tclsh checks/comparator_test.tcl` at tt 27 C,
kx 1.0 (the project's comparator test).

| figure | hand | ngspice | within a factor 2 |
|---|---|---|---|
| tail V_DSsat | 0.129 V | 0.128 V | yes |
| stage 1 pair V_GS | 0.54 V | 0.551 V | yes |
| stage 1 gm of a pair device | 200 uS | 210 uS | yes |
| gain stage 1 / 2 / 3 / 4 | 10 / 10 / 10 / 20 dB | 10.4 / 10.5 / 10.6 / 13.4 dB | stage 4: no (x0.46) |
| supply current, ramping, before the crossing | 102.5 uA | 97 uA | yes |
| delay, ramp 0.1 V/ns at VREF 0.9 V | 0.86 ns | about 0.6 ns | yes |

Stage 4 falls short of its 20 dB: at balance its outputs sit
I_D R_L = 0.84 V below VDD, which leaves its pair 0.28 V of V_DS, where r_o
is far below the 4 R_L assumed, and the hvt clamps conduct about 1 uA each. The cascade's gain is 45 dB instead of 50 dB; at
a ramp of 0.1 V/ns that costs a few ps. The shortfall is kept as a listed
miss of the headroom test until `cs::size comparator` sizes stage 4 from the
tables.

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

The runs behind this section are `tclsh checks/comparator_test.tcl` on the
topology netlist at each of tt, ff, ss, sf, fs at -40, 27 (tt only) and
125 C with kx 0.8, 1.0 and 1.65 and VREF 0.74 and 1.29 V; their table is
in the closing note of the issue that built the comparator, and the
headroom check prints the saturation margins.
