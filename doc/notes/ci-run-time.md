# CI run time

Seen: the clean-clone `.ci/run` of commit b50d809 took 5345 s on this
machine's 8 cores beside other simulations (2026-12-20), and 4505 s where CI
landed it, against the 30 minutes aimed at.

Cause, from the clean-clone run of commit 257c405 (2026-12-21, 3288 s in
all), which timed each run from its deck to its post-processing log:

| Bench | Runs | Mean run (s) | Sum (s) |
|---|---|---|---|
| row (extracted core, reltol 1e-4) | 4 | 1992 | 7968 |
| offset (5 ns steps) | 120 | 42 | 5122 |
| model (three ngspice runs at a time) | 2 | 383 | 767 |
| gain_mismatch (5 ns steps) | 30 | 49 | 1490 |
| startup | 4 | 339 | 1356 |
| column (5 ns steps) | 4 | 290 | 1162 |
| settle | 4 | 240 | 960 |
| loop | 4 | 205 | 821 |
| gain (5 ns steps) | 4 | 128 | 512 |
| noise, row_noise, flow, range | 1, 1, 1, 4 | | 1178 |

An offset sample read 42 s in that sign-off against 15 s alone, which gave a
figure of 2.8 for the slowdown under load. The later measurements below put
it nearer 1.6 to 1.9. The spec check of signoff/cds.toml
took 2952 s, its planted faults 275 s, and the row bench alone 30 to 35
minutes a corner, which no ordering can hide.

What was done (the first three are in both clean-clone runs, 257c405 and fda7908):
- The row bench's rows sit in signoff/row.limits.toml, included before the
  specification's limits, so its four runs start first (they had started
  last, after the 120 offset runs).
- The row bench runs a sequencer build with a 0.6 us HOLD (three frames of
  9.4 us instead of 13.6 us), doc/notes/row-run-time.md.
- `make check` runs the drawn core's and the crossed corners' sign-offs and
  the tests beside the column's sign-off instead of before it.
- Steps of 5 ns in the frame benches were tried and taken back
  (doc/notes/bench-five-ns-steps.md).

The clean-clone run of commit fda7908 (RUN_F), with the frame benches back
at 2 ns, took 3612 s: the spec check of signoff/cds.toml 3103 s and its
faults 462 s, the row bench 1602 to 1854 s a corner, and the offset samples
6974 s in all (58 s each on average).

Still open: the whole run stays near an hour. The row bench's nine columns
at transistor level, on the extracted core and at the reltol that the
crosstalk reading needs (doc/notes/row-reltol.md), set the floor; the 120
offset samples come next.

## Measured again (2026-12-21, after RUN_F)

Probe copies of RUN_F's run folders, with `rusage all` added after the
transient (not kept in the project):

| Run | Alone (s) | In RUN_F (s) | Parse and expand (s) | Time points | Iterations |
|---|---|---|---|---|---|
| row, tt | 986 | 1602 to 1854 (a corner) | 151 | 6521 | 28424 |
| offset, ff_cold sample 1 | 37 | 58 (mean of 120) | 7 | 5208 | 21860 |

Seven copies of the offset sample beside one row run took 1.2 to 1.6 times as
long as one copy beside it, so the eight cores give five to seven runs' worth,
not three. These runs do not bear out the earlier figure of 2.8.

ngspice's expansion of the kit's device subcircuits grows faster than the
device count: 300 plain nfet_01v8 instances took 2.9 s to expand and 1500 took
55 s, in a deck with nothing else. The row bench spends 151 s there before
its operating point, and no option of the bench changes it.

Why 30 minutes is out of reach with these benches: the spec check of RUN_F
kept the cores busy for about 3100 s, or some 13,000 to 15,500 s of runs
alone, which on eight cores is 1,600 to 1,900 s before the planted faults
(462 s), which the sign-off starts only after the spec check. One corner of
the row bench alone is 986 s. Halving the whole takes fewer runs (the 120
offset samples and 30 gain samples are the specification's counts) or a row
bench with fewer transistor-level columns, neither of which the plan allows.

## With the two modes (RUN_H, 2026-12-21)

The clean-clone .ci/run of deb1567 took 5579 s: 4556 s for the spec check of
signoff/cds.toml, 991 s for its five planted faults after it, with the drawn
core's and the crossed corners' sign-offs and the tests beside it. The row
bench took 1996 to 2380 s a corner (run folder times). The modes added the
column bench's four lp frames, the lp settling bench, four more loops, the
lp noise and offset reads and the model's gain-2 and lp decks, and the range
bench's gain-1 ramp. ci_time stays in signoff/pending for the reasons above.
