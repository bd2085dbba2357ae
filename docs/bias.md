# The bias cell: start-up and supply-sweep check

The bias cell is a constant-gm beta multiplier with a start-up
(cs::topology::bias; sizing tests/cases/bias.size, a hand estimate until
`cs::size constgm` exists). `tclsh checks/bias_startup.tcl -netlist PATH`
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
through an ammeter. At tt 27 C it equals the current of an ammeter put
into the R_b branch inside the cell to 0.1 % (20.624 uA both;
tests/biasbench.test, biasbench-cross-1); V(VRB) over the kit's nominal
4000 ohm gives 22.43 uA, 8.7 % more (the model's heads and narrower
effective width).

## Runs (2026-12-20, the topology netlist of tests/cases/bias.size, ngspice-45)

`make check-bias J=2` (output kept in build/bench/bias_runs/check-bias_topology.txt):

| corner | ib_op_ua | V(VBN) | V(VBP) | V(VRB) | ib_up_ua | ib_turn_ua | bias_ratio | t90_us |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 20.62 | 0.7835 | 0.5383 | 0.0897 | 20.62 | 20.62 | 1.0000 | 8.136 |
| ss 125 C | 28.69 | 0.8231 | 0.5815 | 0.1239 | 28.69 | 28.69 | 1.0000 | 8.243 |
| ff -40 C | 15.76 | 0.7633 | 0.5069 | 0.0685 | 15.76 | 15.76 | 1.0000 | 8.124 |

All pass. t90 is set by the ramp: 90 % comes at VDD about 1.46 V, 8.1 us
into the 10 us ramp. The reference current spans x0.76 (ff -40 C) to
x1.39 (ss 125 C) of its tt 27 C value.

The same bias without its start-up (`tools/topology_netlist.tcl -without
startup`; checks/bias_startup.tcl, outputs in build/bench/bias_runs/):

| corner | bias_ratio | t90_us | check |
|---|---|---|---|
| tt 27 C | 4.9e-6 | 30 | FAIL both |
| ss 125 C | 0.9999 | 12.147 | FAIL t90 only: leakage starts the core at 125 C |
| ff -40 C | 3.3e-7 | 30 | FAIL both |

Not run yet: the other corners of the specification, xschem's netlist of
the bias (build/netlist/bias.spice) and the extracted one (`make
check-bias-extracted`: signoff/stage.toml does not list the bias cell yet).
