# The row's current with lp set

Seen: the row bench reads a column's lp current without frames of its own. A
first try set lp on the row's line for the operating point alone and read the
first point of the record. It gave 19.3 uA a column, with the class-AB output
current at -0.16 times its full-speed value (benches/row.sp at tt, schematic).
An operating point after the transient ran no better in a one-column probe:
ngspice refused to run the co-simulated sequencer a second time and left
every phase low (a design run, not kept).

Cause: at the operating point the sequencer's outputs have not been driven
yet, so every phase is low. With az, fb and in_track open the OTA has no
feedback and sits at a rail, far from its quiescent current.

Fix: lp is set on bias_row and the taps from the start through frame 0,
which no other figure reads, and cleared in frame 0's TRANSFER. The lp
currents are read in frame 0's HOLD, the window that the full-speed currents
use in frame 1, and the switching charge of a full-speed frame (frame mean
less HOLD mean) is added, spread over a 5.51 us lp frame. The change has
2.4 us to settle before frame 1's reset sample.

| Figure (benches/row.sp, tt, schematic) | lp at the operating point only | lp through frame 0 |
|---|---|---|
| idd_lp_column_ua | 19.26 | 43.57 |
| idd_column_ua | 83.37 | 83.37 |
| crosstalk_mv | 0.168 | 0.197 |
| bias_spread_pct | 3.45 | 3.38 |
| dark_level_mv | -0.152 | -0.116 |
| edge_dark_level_mv | -0.029 | +0.131 |

In frame 0's HOLD the middle column's sink, tail and class-AB output run at
0.502, 0.504 and 0.564 times their full-speed currents. The dark levels move
by up to 0.16 mV, which is what is left of the change in frame 1. No frame
was added, so the run takes as long as before.
