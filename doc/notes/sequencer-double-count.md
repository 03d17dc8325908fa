# Sequencer counted twice per clock under co-simulation

Seen: in the first d_cosim run (a co-simulation test deck of the sequencer
alone, not kept in the project) every window of the sequencer was half its
length (RESET 0.5 us, frame 2.26 us instead of 4.52 us).

Cause: the adc_bridge between the bench clock and Icarus had in_low at 0.3 vdd
and in_high at 0.7 vdd. Between the two it reports an unknown state, and
0 to x and x to 1 are both posedges in Verilog, so every rising clock edge
advanced the frame counter twice.

Fix: the bridge in benches/sequencer.spice uses one threshold (in_low = in_high
= vdd/2), so a clock edge is a single 0 to 1 step. The same deck's edge times
then matched the phase table (az falls 1.50 us after the frame
starts, adc_track rises at 3.50 us and falls at 4.50 us, frame 4.52 us).
