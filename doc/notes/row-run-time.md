# Run time of the row bench

Seen: one corner of the row bench took 21 to 26 minutes on one thread
(23.5 at tt), against the 8 minutes aimed at (schematic, reltol 1e-4, with
up to ten other ngspice runs sharing the eight cores). At the default reltol
it took 17.5 minutes at tt.

Cause: the nine columns with their ADC loads, the two taps and bias_row hold
about 1,700 of the kit's transistors, and each brings internal nodes for its
terminal and body resistances, so the matrix has about 10,000 equations.
ngspice's default sparse solver spends about 40 ms on each Newton iteration
of it, and the three frames take 6,200 to 6,700 time steps.

What was done: steps of at most 5 ns instead of 2 ns halve the steps and
move a dark reading by 0.015 mV, and the stand-in groups' phase buffers are
behavioural sources, where transistor copies cost 15 % more time. KLU
factors the matrix six times faster, but on this bench its operating point
needs source stepping and its transient then shrinks the step until it stops
("timestep too small") or crawls, so the bench keeps the sparse solver.

Not tried: a shorter HOLD for this bench alone, which needs a sequencer build
of its own, and a bench that reads the bias spread from an operating point
instead of frames.

## On the extracted core

Seen: with the extracted core, reltol 1e-4 and the product's frames, one
corner took about 35 minutes at ss_hot beside three or four other
simulations (2026-12-21). ngspice's own counts for the first 1.5 us at tt
(`rusage all` in a probe copy of the deck, not kept): 115 s to read and
expand the netlist (the nine nested columns cost about 10 s each, where the
bench without them takes 4 s), 54 s for the operating point, and 5 Newton
iterations a time point at 27 ms each (13 ms loading the devices, 9 ms
factoring, 3 ms solving).

Where the time points go: in a whole run at tt, 1,689 of 5,348 time points
are the 5 ns steps between edges, and the rest crowd round the phase edges,
where each of the nine columns' buffers switches at its own moment along the
lines: 2,240 steps are shorter than 0.1 ns.

Tried, on the first 1.5 us at tt, extracted core:
- trtol 30 and 100, and itl4 30 and 100: the same 1,233 time points and
  6,189 iterations to the last digit, so neither the truncation error nor the
  iteration limit sets the steps.
- KLU: the operating point needed true gmin stepping, and the transient
  crawled; after 7.5 minutes it had not reached 1.5 us, against 5.6 minutes
  for the whole probe with the default solver.
- The stand-in groups' hold and reset switches as smooth conductances in
  place of switches with hysteresis: 1,213 time points and 5,693 iterations,
  8 % fewer iterations, not kept.

Done: HOLD is cut from 200 counts to 60 for this bench alone (a sequencer
build of its own, build/rtl/cds_sequencer_hold600ns.vvp), so the three frames
take 9.4 us instead of 13.6 us. HOLD only lets the column lines settle while
in_track is open, and the lit columns' outputs move at TRANSFER, which keeps
its length. At tt on the extracted core the bench then read crosstalk
0.124 mV, bias spread 3.44 % and idd_column 83.43 uA (`signoff sim` of the
row bench, 2026-12-21), and took about 30 minutes beside four other
simulations. With the product's frames the clean-clone run of b50d809
(default reltol) read 0.141 mV and 83.5 uA at tt, and the schematic at
reltol 1e-4 read a bias spread of 3.46 % at tt (table in row-lines.md).
