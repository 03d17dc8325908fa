# Sequencer bench with the range code and lp

Seen: the first run of the extended self-checking bench reported "no whole frame checked" for all
eight combinations of range code and lp, with no other failure, at every HOLD length.

Cause: two faults of the bench itself. The coverage count was guarded by
`$isunknown({current[RANGE1_Q], current[RANGE0_Q], current[LP_Q]})`, and Icarus 13.0 returns 1 for
a concatenation of bit-selects of a vector even when every bit is known (a three-line test module
prints 1 for `$isunknown({c[7], c[9], c[10]})` with c = 11'b00100101101). A single bit-select, as
the reset test uses, is read correctly. Also, the first frame after the power-up reset was not
counted, because the strobe before it already saw rst_n high with the model's count at -1.

Fix: the guard uses the reduction `^{...} !== 1'bx`, and a frame start counts as a restart whenever
the previous count was negative. The run of benches/sequencer/run.sh that followed gave
failures = 0 at HOLD 40, 200 and 700 and unknowns = 0, and the bench failed on each of five planted
RTL slips (az at S+2, TRANSFER's end taken from lp_in, range0_q latched from range1_in, lp_q loaded
on every count, a frame length that ignores lp).

A related hazard of the reset test: an unknown lp_q makes the frame counter unknown, so a wait on
adc_track's edge never returns. The test now waits a bounded number of counts and has its own
time-out. lp_in must be driven by the first frame start after reset, because lp_q sets the frame
length, and the reset test drives it in every case.
