# Bench pixel swing at each corner

Seen: with one photocurrent for every corner (2.59 nA) the bench pixel's lit
swing was 0.36 to 0.38 V at sf, 1.62 V (`make crossed` of 2026-12-20 at commit
d37e442), so a lit gain-4 frame asked for more than the range at 1.62 V, the
output clipped and read_corners read 1.89 % and 7.90 % there. The same current
gave 0.25 V at ss_hot and ss_cold, so the lit gain-4 frames at the locked slow
corners never reached full scale.

Cause: the swing for a given charge follows the corner, through the
photodiode's junction capacitance and the follower's gain. The specification
asks for a 0.3 V swing at 1.62 V.

Fix: the column bench lights frame 0 alone (a frame that is not judged), reads
its column at the reset sample and the ADC sample, sets the photocurrent of the
later frames to 0.3 V over that swing, and resumes the same run (the
co-simulated sequencer cannot start twice). The photocurrent is a light pulse
of unit height times a transconductance, so the control section can scale it,
and the run stops if frame 0 swings less than 0.1 V. In the column bench on
the schematic at the four corners (signoff sim), frame 0 swung 0.301 V at tt,
0.257 V at ss_hot, 0.254 V at ss_cold and 0.364 V at ff_cold with the first
guess, and the largest lit swing of the judged frames was then 0.299 to 0.304 V
at every corner.
