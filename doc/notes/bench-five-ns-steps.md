# Five nanosecond steps in the frame benches

Seen: with the frame benches (offset, gain_mismatch,
column, gain and edge_offset) at steps of at most 5 ns instead of 2 ns, the
clean-clone `.ci/run` of commit 257c405 (2026-12-21) ended its spec check in
error: in 3 of the 120 offset runs and 1 of the 30 gain_mismatch runs the
second frame had no ADC sample before the run ended. In the offset run at
ss_hot, sample 2, adc_track rose on time in the second frame (4.509 us after
the first) but never fell before 9.08 us, where it was due at 9.040 us, so
the co-simulated sequencer had missed clock edges.

Cause: the bench clock is a triangle read by a bridge whose threshold sits
0.1 % below its peak (doc/notes/bench-clock-time-points.md), so an edge is
seen only if the simulator takes a time point within about 5 ps of a peak.
With 5 ns steps that failed now and then; with 2 ns steps no run of the
earlier sign-offs lost an edge.

Fix: the five benches are back at 2 ns. On single runs 5 ns had moved their
figures by little (offset 3.5 uV, gain errors at most 0.003 %, edge_offset
0.0006 mV, the column's error 0.001 %) and saved a quarter to nearly half of
their time, but a missed edge changes the frame itself. The row bench keeps
its 5 ns steps, as in every run so far; its readout finds each frame from the
phases themselves and checks each column's swing.
