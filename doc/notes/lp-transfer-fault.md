# The planted short lp TRANSFER and the settling figure

Seen: in the clean-clone run of b28f2dc (RUN_G) the planted sequencer that keeps the 1.0 us
TRANSFER with lp set was not caught. settle_lp's readout stopped with "transfer is shorter than
the late read" and gave no value, and the sign-off counts a fault as caught only when a row that
passes without it fails with it.

Cause: the settling readout read both of its points, 2.0 us and 5 us after transfer starts, on
the ADC's sample node, and refused a frame whose TRANSFER ended before the late one. So a short
TRANSFER could only stop the readout, never show as a settling error.

Fix: readout.settle now reads the early point on the ADC's capacitor and the late one on the
column's output, and refuses a frame only when the next RESET starts before the late read. A
TRANSFER that ends early leaves its held sample on the capacitor, and that sample is what the
figure judges; with TRANSFER held for 5.1 us the two nodes differ by the track switch's lag only
(settle_g4 0.0010 % at tt on the extracted core, `signoff sim` of settle). The pytest cases give
a known answer for a 1.0 us TRANSFER (8.2 % at tau 0.4 us, against 0.67 % at 2.0 us).

With that readout the fault gives a value, and the value meets the row. settle_lp with the
planted sequencer, extracted core, `signoff sim` of settle_lp at each corner on 2026-12-21:

| corner | settle_g4_lp with the 1.0 us TRANSFER | limit |
|---|---|---|
| tt | 0.028 % | 0.1 % |
| ss_hot | 0.030 % | 0.1 % |
| ss_cold | 0.0079 % | 0.1 % |
| ff_cold | 0.031 % | 0.1 % |

At tt the output is within 0.3 mV of its 5 us value 0.8 us after transfer starts. With every
current halved the loop still slews the 1 V step and settles inside 1.0 us, so the 2.0 us TRANSFER
of the low-power speed carries margin that no analog row measures, and neither settle_g4_lp nor
read_lp can fail on this fault without a weaker loop. The fault is caught by logic_bench instead:
the sequencer's self-checking bench, whose phase model ends an lp frame's TRANSFER at 200 counts,
counts 2601 failures with it (benches/sequencer/run.sh on the patched copy) and none without it.
The fault's configuration names logic_bench.
