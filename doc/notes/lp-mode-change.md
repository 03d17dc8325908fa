# Bias lines slow to follow an lp change

Seen: with the first lp cut in bias_row (the second unit of every group output
turned off by pulling its gate line, iref_b, to vss) the dark output of the
first low-power frame read -27.5 mV and the next one -4.1 mV, against +0.1 mV
at full speed. The first full-speed frame after lp was cleared read +31.6 mV
and the next +8.7 mV (benches/lp_change.sp at tt, schematic, a column source
of 0.55 V behind 6 kOhm). vbn moved by 32 mV and took about 13 us to settle.

Cause: two things, both in the bias.

- vbn's filter (100 kOhm into the 20 pF filter capacitor and 8.7 pF of
  columns) has a time constant near 2.9 us, so most of the move happened
  between the reset sample and the ADC sample of the first frame. The sink's
  current moves the column one for one through the follower, and the bench's
  CDS reading kept the move.
- Clearing lp connected iref_b, the gates of 16 second units, to iref. Those
  gates had to be recharged from the 10 uA reference, which starved every
  group for about 0.4 us. vbn first fell by 14 mV before it rose (a tap probe
  with one column, tt, schematic, not kept).

Fix: bias_row now opens a series switch in the drain of each second unit, so
every gate stays on iref and the group current steps at once. bias_tap has an
lp pin. An edge of lp, in either direction, starts a pulse (lp against a copy
delayed by a 650 kOhm and 2 pF RC) that shorts the vbn, vbp, vcasp and vcasn
filters through the start-up bypass switches. The pulse ends before the reset
sample, which comes 1.5 us after the sequencer latches lp.

A first pulse used an inverter with its threshold near 0.7 V, which gave
1.4 us after lp was set and 0.75 us after it was cleared. With the gate line
still switched, vbn ended the short pulse 11 mV low and the first full-speed
frame read +13.8 mV (benches/lp_change.sp at tt, schematic). A pfet_01v8_lvt
pull-up puts the threshold near mid-supply, so both edges give the same pulse.

| Run (schematic, tt) | first lp frame | second lp frame | first full-speed frame after clear | second |
|---|---|---|---|---|
| first cut | -27.5 mV | -4.1 mV | +31.6 mV | +8.7 mV |
| switch in the drain and mode pulse | -0.96 mV | -0.26 mV | +0.33 mV | +0.16 mV |

Figures are the dark output against VCM (benches/lp_change.sp), which reads
+0.11 mV in the full-speed frames before the change. The reading error
against the column's own step stays below 0.03 % of full scale in every frame
of both runs.

With the fix, readout/lp_change.py prints the first frame's dark level in
each mode against the frame after it, and the worst reading error of the six
frames (benches/lp_change.sp, schematic):

| Corner | first lp frame | first full-speed frame | worst error |
|---|---|---|---|
| tt | -0.71 mV | +0.17 mV | 0.024 % |
| ss_cold | -0.16 mV | +0.05 mV | 0.014 % |

The lp settling bench (benches/settle_lp.sp) steps the column in the first lp
frame, so what is left after lp is set shows in its figure. At ss_hot the
output is within 0.01 mV of its 5 us value 1.0 us after transfer starts and
then follows the column's drift, 0.3 mV by the 2.0 us read (0.030 %,
schematic).
