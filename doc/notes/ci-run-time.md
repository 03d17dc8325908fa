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

With eight runs at once each run takes about 2.8 times as long as alone (an
offset sample: 15 s alone, 42 s in the sign-off), so the eight cores give
about three cores' worth of simulation. The spec check of signoff/cds.toml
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
