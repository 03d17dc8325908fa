# Tap lines slow to start after a late reference

Seen: the first bias_tap, today's per-column generator moved into the tap
and fed by a 2.5 uA group current, left vbn 14 us and vbp 13 us from their
operating points after a reference arriving 5 us after the supply, against
5 us allowed (benches/bias_startup_check.sp at tt, schematic). Later cuts
with a 10 uA group current and a timed short across the vbn filter still
took 6 to 7 us (the same check, design runs not kept).

Cause: with no current every pfet-gated line rests at vdd and every
nfet-gated line at vss. vbp carries the tails and top sources of 32 columns
(about 13 pF) and hung on the group node through its filter, so the group
current alone had to pull it down before any branch could turn on. The
branches then waited in turn: the sinks of vbp, vcasp and vabp copied vbn,
whose own line was still charging. Last, the vbn filter needs a time constant
near 3 us to stay under 100 kHz, so its tail alone takes longer than 5 us.

Fix: vbp has its own four-unit diode fed by local sinks, and the branch sinks
copy a light node of their own (sink_gate) instead of vbn. A timer, a small
copy of the group current charging 0.34 pF, starts when that current flows.
Until its first threshold one of the two group diodes is switched out, so every
branch runs at twice its current (boost). Until its second threshold switches
short the vbn, vbp, vcasp and vcasn filter resistors, so each line returns to
its diode at its own current before the filters take over. The late case now
settles in 2.0 to 2.8 us over the four corners (startup bench, schematic).
