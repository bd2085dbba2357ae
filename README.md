# coordsize

coordsize is a Tcl package (`package require coordsize`, from tclsh, from
xschem or from Magic) that takes one gated relaxation-oscillator stage of the
1-1-1 MASH delta-sigma time-to-digital converter (the MASH TDC paper,
Section III) from a written specification to signed-off cells on sky130A:
constant-gm bias with start-up, two MiM ramps, a four-stage threshold
comparator on each, an SR latch.

What exists now: the package skeleton and the threshold comparator
(`comparator`, four resistor-loaded gain stages `cmp_stage1..4`, enable,
freeze, logic output), from its sizing dict to xschem schematics, SPICE
netlists and a Magic layout, signed off for DRC, LVS and extraction. The
stage's figures (signoff/stage.limits.toml, the locked specification) wait
for the stage; signoff/pending lists every row and part not built or met.

## Tools it needs

- ngspice (one thread per run), Magic, netgen, xschem, KLayout, OpenVAF
  (for the later Verilog-A model), Tcl 8.6 with tcllib, rsync, make;
- the sky130A kit under `$PDK_ROOT`;
- `signoff`, the sign-off command that judges the project (`signoff help`).
  Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means
  every failure stands on the pending list.

## Set-up on a fresh machine

    make stage     # the main job: tclsh designs/stage.tcl (builds what exists)
    make test      # the test command: check, views, comparator tests, headroom, signoff run, pending list

`.ci/run` installs tcllib when it is missing, makes `$HOME/.xschem`, and
calls `make test`.

## Make targets

| target | what it does |
|---|---|
| `check` | tcltest suite `tclsh tests/all.tcl`; last line `N passed, N failed` |
| `views` | schematics, symbols, netlists and layout from source, all under build/ |
| `update-views` | copies build/xschem/ over the committed xschem/ |
| `check-comparator` | polarity, delay, freeze and enable test on xschem's netlist |
| `check-comparator-extracted` | the same on `signoff extract`'s netlist of the layout |
| `check-headroom` | saturation margins of every pair and tail, and the stage gains, at VREF 0.74, 0.9, 1.29 V and bias x0.8, x1.0, x1.65 (tt 27 C) |
| `comparator-corners` | characterisation, not in `make test`: the comparator test and the headroom check at every process corner, -40, 27 and 125 C, bias x0.8 to x1.65 |
| `signoff` | `signoff run signoff/stage.toml` |
| `test` | all of the above, then prints signoff/pending |
| `lock` | copies the locked specification into the project |
| `clean` | removes build/ |

## Layout of the project

    designs/stage.tcl         the main job
    lib/coordsize/            the package: kit.tcl (every sky130 name), sizing.tcl,
                              topology.tcl (cells and nets), xschem.tcl, bench.tcl,
                              layout/*.tcl (Magic)
    tests/cases/              the project's own inputs (comparator.size: the hand sizing)
    tests/faults/             deliberate test bugs, applied by signoff's fault check
    checks/                   the project's own checks: comparator_test.tcl (polarity, delay,
                              freeze, enable), comparator_headroom.tcl (saturation, gains),
                              comparator_restart.tcl (error of the first edge after a freeze)
    xschem/                   committed copies of the generated schematics and symbols
    signoff/                  stage.toml, the locked stage.limits.toml, pending
    docs/                     comparator.md (hand calculation and runs), review.md
