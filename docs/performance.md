# Performance of cs::char

How long cs::char takes to make its gm/ID tables when it loads the
kit's model library once per corner (`-split corner`, its default),
against the two ways that load it more often. Every figure below names
the run that made it; all runs are on the machine described under
"Machine", on 2026-12-20.

## What is timed

One call, made three ways one after another at the same `-j`:

    cs::char nfet_01v8 pfet_01v8 -L {0.15 0.3 0.5 1.0} \
        -corners {tt ss ff sf fs} -temps {-40 27 125} -split WAY -j J

(V_SB at cs::char's default, 0 to 0.8 V in 5 points.) This gives 10
tables (2 devices x 5 corners), each 4 L x 3 temperatures x 5 V_SB x 12
V_DS x 73 V_GS rows.

| way | ngspice processes | each process loads the models once for |
|---|---:|---|
| corner | 5 | one corner: 3 temperatures x 5 V_SB sweeps of 8 instances (2 devices x 4 L) |
| temp | 15 | one corner and temperature: 5 sweeps of 8 instances (as lookup-table generators such as mosplot do) |
| L | 60 | one corner, temperature and L: 5 sweeps of 2 instances (as simpler scripts do) |

"wall s" is the `seconds` that cs::char returns (the call's wall time:
the ngspice runs and the Tcl work of reading their output and writing
the tables); "summed process s" is its `process_seconds`, the wall
seconds of each ngspice run added up. The ratios are each way's seconds
divided by the corner way's. After the three calls the benchmark checks
that the three ways' tables are byte-identical (it stops with exit 1
and names the first differing or missing file otherwise). In every run
below the 10 tables of the three ways were byte-identical.

While each way runs, the benchmark counts every second the processes
other than itself and its ngspice runs that are running or runnable
(state R in /proc); the count tells a clean run from one that shared the
machine.

## The command

    make bench-char J=8      # then J=2, then J=1
    # = tclsh tools/bench_char.tcl -j J -out build/bench_char

It prints the lines below and writes the table to
build/bench_char/report.md (each run overwrites it). The runs below were
made one after another by a shell loop over `make bench-char J=N`; their
printed output and reports were kept as build/bench_runs/r2_jN.log and
r2_jN.report.md (the first series as jN.*), which are not committed. The benchmark is
not part of `make test` or `make check`; its procs are tested on made-up
values in tests/bench_char.test.

## Machine

8 cores (`nproc`; /proc/cpuinfo: AMD EPYC, a virtual machine), ngspice-45
(`ngspice -v`), Tcl 8.6.16, one thread per ngspice run (cs::char sets
`num_threads=1`).

## With three widths (2026-12-21, issue 19)

cs::char now makes every table at each of its widths (-W, default 0.42, 1
and 10 um; docs/char.md), one table per device, corner and width, so each
process holds three times the instances: the call above now makes 30
tables (2 devices x 5 corners x 3 widths), each still 4 L x 3
temperatures x 7 V_SB x 12 V_DS x 73 V_GS rows (V_SB at cs::char's default
since 2026-12-20, 0 to 1.2 V in 7 points), 9.6 MB each, 289 MB in all; the
main job's build/char holds 75 tables, 655 MB (219 MB with one width).

Run r3-j2, `make bench-char J=2`, started 2026-12-21 03:45 UTC, nothing
else of mine running (the other processes sampled: 0.07 on average at
most):

    -split corner   5 processes,    52.3 s wall,     66.4 s summed; other processes running: mean 0.07, max 1 over 40 samples
    -split temp    15 processes,    98.0 s wall,    155.6 s summed; other processes running: mean 0.02, max 1 over 83 samples
    -split L       60 processes,   226.4 s wall,    428.8 s summed; other processes running: mean 0.06, max 2 over 214 samples
    bench_char: the 30 tables of each way are byte-identical

| way | ngspice processes | wall s | summed process s | wall / corner | summed / corner |
|---|---:|---:|---:|---:|---:|
| corner | 5 | 52.3 | 66.4 | 1.00 | 1.00 |
| temp | 15 | 98.0 | 155.6 | 1.87 | 2.34 |
| L | 60 | 226.4 | 428.8 | 4.33 | 6.46 |

Against the goal (L / corner >= 5): on the work done (summed) it is met,
6.46; on wall time at -j 2 it is **not** met, 4.33 (5.74 with one width,
r2-j2 below). A run at -j 2 the minute before (03:40 UTC) shared the
machine (other processes 1.56 and 2.53 on average in the corner and temp
ways) and gave 3.35 and 4.84; it is not quoted. Why the ratio fell:

- a corner-way process now holds 24 instances, an L-way process 6; ngspice
  looks each saved @-vector and each `let` up by name in the plot, so the
  work of a process grows faster than its instances (one process of the
  main job's four devices at 4 L, tt: 13 s for 1 width, 21 s for 2, 35 s
  for 3, 65 s for 5; decks of cs::char::deck run alone, 2026-12-21 about
  02:50 UTC, not kept). cs::char now drops each instance's computed
  vectors (`unlet`) once they are written, which took the 5-width deck
  from 65 to 60 s; the saved @-vectors stay, as the sweeps need them;
- the Tcl work of reading the runs and writing the tables (serial, the
  same for all three ways) has tripled with the tables.

One process for all five devices of the main job (cs::char -Lfor, which
lets pfet_01v8_lvt keep its own L from 0.35 um) would save five model
loads, but its 57 instances cost more than the two calls' 48 and 9: 225
against 217 CPU-s (user + sys of the two ways at -j 5 one after another,
2026-12-21 04:50 UTC; the tables byte-identical), so designs/stage.tcl
keeps the two calls.

What the widths cost CI: the main job's tables (designs/stage.tcl: the
four devices at 4 L and pfet_01v8_lvt at 3 L, 5 corners) took 241 CPU-s
against 109 CPU-s with one width (user + sys of the same two cs::char
calls run side by side at -j 3, 2026-12-21 02:57 UTC, widths 0.42, 2 and
10 um, the same count of instances as the defaults); `make views` at -j 7
spent 49.4 + 11.8 s wall in them (22.5 + 7.6 s with one width, 02:09
UTC).

The whole CI run, `.ci/run` on clean clones with an empty HOME, each alone
on this machine (8 cores), one after the other, 2026-12-21 06:29 to 07:11
UTC; the CPU counted from /proc/stat over the run (every process on the
machine; /usr/bin/time's user + sys, which counts only the processes the
run waited for, in brackets):

| commit | make test wall | whole run wall | CPU |
|---|---:|---:|---:|
| 54f343a (before) | 1167 s | 1168 s | 3305 s, 55.1 min (3287 s) |
| 3a22fb4 (three widths, the tables kept on disk) | 1226 s | 1226 s | 3379 s, 56.3 min (3358 s) |

The three widths add 74 CPU-s (1.2 min) to CI: the tables cost about
100 CPU-s more in each of the two builds that make them (`make views` and
tests/stage.test's build, measured part by part, each part of the two
commits one after the other, 05:46 to about 06:15
UTC, the machine's speed varying by 20 % between repeats), and cs::lut's
tables kept on disk save about as much in the processes that read them
again. Runs of the two commits side by side (not alone) gave 71.1 against
67.8 and 62.0 against 57.7 CPU-min by /usr/bin/time; those undercount and
are not quoted.

The presets and the enable under mismatch (issue 33; `make
check-enable-mc`, 32 decks, and the `[[fault]]` no_preset in `signoff
run`): `.ci/run` on clean clones with an empty HOME, each alone on this
machine (8 cores), one after the other, 2026-12-21 17:23 to 18:39 UTC,
CPU from /proc/stat:

| commit | make test wall | CPU |
|---|---:|---:|
| 84d6450 (before) | 2240 s | 6370 s, 106.2 min |
| 9facd82 (the presets, check-enable-mc, fault no_preset) | 2260 s | 6721 s, 112.0 min |

They add 351 CPU-s (5.9 min) and 20 s of wall time. 84d6450's CI took
almost twice the CPU of 54f343a's and 3a22fb4's above (6370 against
3305 and 3379 s), which an earlier session measured on the machine it
had then; the cause was not looked into. On 2 cores of this speed the run
would take about 56 minutes of CPU per core; not timed on 2 cores.

## Reading the tables (cs::lut)

A table of the main job (4 L, 7 V_SB, 12 V_DS, 73 V_GS; 9.6 MB) took
1.23 s to read and check in Tcl with one width (a lone read of
nfet_01v8/tt.tsv, 2026-12-21 02:12 UTC); cs::lut::parse_table now checks
the rows with one sum per row and makes a curve's key only where it
changes: 0.57 to 0.80 s (lone reads of nfet_01v8/tt_w2.tsv and
tt_w1.tsv, 2026-12-21 02:58, 04:53 and 06:09 UTC, the machine's speed
varying). The size
commands read two tables per device and corner where a width lies between
two, and many processes read the same tables (the main job, its fault
builds, the tests), so cs::lut keeps each checked table on disk
(build/lut_cache) and another process reads it back in about 0.07 s (the
same table, 06:09 UTC: 0.74 s parsed). `cs::size comparator` with the main
job's call on build/char, run twice one after the other (about 06:12 UTC):
48.6 s with 37 tables parsed, then 23.5 s with none parsed, of which about
9 s were look-ups, most of them the bisections of stage 4's start level;
with those at 20 halvings in place of 30, 20.3 s (06:15 UTC, the same
predictions to the digits the json keeps).

## Results with one width (second series, 2026-12-20 02:05 to 02:20 UTC, clean)

The three runs one after another, nothing else of mine running; the
other processes sampled during each way were 0.08 on average at most.
These were the figures to quote with tables of one width (2 um); the
runs of three widths are above.

Run r2-j8, `make bench-char J=8`, started 02:05 UTC:

    -split corner   5 processes,    12.1 s wall,     38.7 s summed; other processes running: mean 0.00, max 0 over 9 samples
    -split temp    15 processes,    17.4 s wall,     94.2 s summed; other processes running: mean 0.07, max 1 over 15 samples
    -split L       60 processes,    48.7 s wall,    335.7 s summed; other processes running: mean 0.00, max 0 over 45 samples

| way | ngspice processes | wall s | summed process s | wall / corner | summed / corner |
|---|---:|---:|---:|---:|---:|
| corner | 5 | 12.1 | 38.7 | 1.00 | 1.00 |
| temp | 15 | 17.4 | 94.2 | 1.44 | 2.43 |
| L | 60 | 48.7 | 335.7 | 4.03 | 8.67 |

Run r2-j2, `make bench-char J=2`, started 02:06 UTC:

    -split corner   5 processes,    25.1 s wall,     37.8 s summed; other processes running: mean 0.04, max 1 over 23 samples
    -split temp    15 processes,    45.8 s wall,     82.6 s summed; other processes running: mean 0.00, max 0 over 43 samples
    -split L       60 processes,   144.0 s wall,    279.1 s summed; other processes running: mean 0.04, max 1 over 141 samples

| way | ngspice processes | wall s | summed process s | wall / corner | summed / corner |
|---|---:|---:|---:|---:|---:|
| corner | 5 | 25.1 | 37.8 | 1.00 | 1.00 |
| temp | 15 | 45.8 | 82.6 | 1.82 | 2.18 |
| L | 60 | 144.0 | 279.1 | 5.74 | 7.38 |

Run r2-j1, `make bench-char J=1`, started 02:10 UTC:

    -split corner   5 processes,    34.1 s wall,     31.2 s summed; other processes running: mean 0.00, max 0 over 32 samples
    -split temp    15 processes,    87.2 s wall,     84.3 s summed; other processes running: mean 0.08, max 2 over 84 samples
    -split L       60 processes,   336.9 s wall,    334.0 s summed; other processes running: mean 0.04, max 1 over 333 samples

| way | ngspice processes | wall s | summed process s | wall / corner | summed / corner |
|---|---:|---:|---:|---:|---:|
| corner | 5 | 34.1 | 31.2 | 1.00 | 1.00 |
| temp | 15 | 87.2 | 84.3 | 2.56 | 2.70 |
| L | 60 | 336.9 | 334.0 | 9.89 | 10.69 |

## Against the goal (one width)

Goal: the corner way at least 5x faster than one model load per corner,
temperature and L, that is L / corner >= 5.

| -j | L / corner, wall | met? | L / corner, summed | met? | run |
|---:|---:|---|---:|---|---|
| 1 | 9.89 | yes | 10.69 | yes | r2-j1 |
| 2 | 5.74 | yes, by a small margin | 7.38 | yes | r2-j2 |
| 8 | 4.03 | **no** | 8.67 | yes | r2-j8 |

On the work done (summed process seconds) the goal is met at every -j:
7.4x to 10.7x. On wall time it is met at -j 1 and -j 2 and not at -j 8:

- At -j 8 the corner way has only 5 processes, so it uses 5 of the 8
  cores and its wall is about its slowest process (7.7 s on average in
  r2-j8) plus the Tcl work; the L way spreads 60 processes over all 8
  cores. Even with no Tcl work the wall ratio could be at most
  8.67 x 5/8 = 5.4 (r2-j8's summed ratio, scaled by the cores each way
  can use).
- The Tcl work (reading the ngspice output, writing 10 tables of about
  2.3 MB each) is about 3 s in every way (wall minus summed at -j 1:
  2.9 s for corner and for L in r2-j1). It is serial and the same for all
  three ways, so it weighs most where the runs are shortest: the corner
  way at -j 8.
- At -j 2 the corner way's 5 processes run in 3 rounds, the last with
  one slot idle; that is why its wall ratio (5.74) is below its summed
  one (7.38).

## Where the time goes

From r2-j1 (one process at a time, the cleanest per-process figures):
a corner-way process took 31.2 / 5 = 6.2 s for 120 sweeps (15 of 8
instances), an L-way process 334.0 / 60 = 5.6 s for 10 sweeps (5 of 2
instances). So one process is mostly the loading of the model library
(about 5.5 s), and a sweep of one instance costs about
(6.24 - 5.57) / 110 = 6 ms. This is why the number of processes sets the
time almost alone.

Per-process seconds also move with -j and from run to run by up to
about 20 % on this machine: an L-way process averaged 5.6 s in r2-j1,
4.7 s in r2-j2 and 5.6 s in r2-j8; a corner-way process 6.2, 7.6 and
7.7 s. The ratios above carry that spread; they were not repeated to
give a mean.

## Earlier runs, not used for the figures above

The first series (same commands, 01:44 to 02:03 UTC) ran while another
session's tests (tests/char.test and tests/stage.test in another
worktree, which start ngspice runs of their own) used the machine; the
sampled other processes were up to 2.44 on average and 5 at most. Their
ratios, for the record: run j8 (01:44): L / corner 4.76 wall, 10.26
summed; run j2 (01:46): 9.03 wall, 11.86 summed; run j1 (01:51): 7.12
wall, 7.59 summed (its corner way took 47.9 s summed against 31.2 s in
r2-j1, with 1.73 other processes on average). A trial run at -j 8 at
01:42, before the sampling was added to the benchmark, also shared the
machine (4.32 wall, 8.83 summed). The verdicts of the first series agree
with the second's at -j 1 and -j 8 (met, not met); at -j 2 both are met.

## Not run

No repeat of each run to give a spread; no run at -j 3 to 7; no run on
another machine; no other V_SB list than cs::char's default.
