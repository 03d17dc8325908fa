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
