# Bench clock and run time

Seen: the spec check of `signoff run signoff/cds.toml` on the extracted core
took 2130 s on 8 cores (2026-12-20, commit e3b179a), which with the drawn
core's configuration and the crossed corners would take CI past 30 minutes.
The 120 offset samples alone used 11114 s of CPU time.

Cause: the 100 MHz bench clock was a square pulse source with 1 ns edges,
turned into a digital signal by a bridge for the co-simulated sequencer. No
analog node used it, but the simulator put time points on all four corners of
every cycle. One offset sample (tt, extracted core) took 18453 time points.

First attempt: an XSPICE digital oscillator (d_osc) as the clock. The same
sample took 5029 time points, but 5 of about 170 runs of a whole sign-off
stopped with "time reversal in Icarus Shim VPI": the oscillator schedules its
edges ahead of the analog time, and when the simulator rejected a step that
had reached an edge, the co-simulated sequencer had already moved past it.

Fix: the clock is a triangle that peaks at the sequencer's rising edge, read by
a bridge whose threshold sits at the peak. The source puts a time point on the
peak, so the rising edge falls on it; the sequencer uses rising edges only.
The same offset sample took 5008 time points and 17.8 s instead of 87.7 s (run
one after the other on the same loaded machine), its two dark readouts read
0.0552 and 0.0541 mV against 0.0559 and 0.0562 mV, and its phase edges came 0.9
to 1.3 ns later, because the events that follow an edge wait for the next,
longer, analog step.
