# Lines of the row bench

The row bench (benches/row.sp) models one side of the row, 512 columns at a
20 um pitch over 10.24 mm, in 16 groups of 32. bias_row sits at the near
end, beside the phase drivers. Every long line is a chain of RC segments,
cut at the group boundaries and at every column that is simulated as
transistors. The line models are in benches/row_lines.spice.

| Line | Drawn as | End to end at tt, 27 C | Capacitance |
|---|---|---|---|
| vdd rail, fed at both ends | met5, 80 um | 3.5 Ohm | 0.58 fF/um, to vss |
| vss rail, fed at both ends | met5, 100 um | 2.8 Ohm | |
| phases (az, in_track, cf_reset, fb, vh, range), driven from the near end | met2, 0.3 um | 4.9 kOhm | 0.18 fF/um |
| group current lines, bias_row to each tap | met2, 0.3 um | 0.47 Ohm/um | 0.18 fF/um |
| a tap's seven bias lines, along its group | met2, 2 um | 0.07 Ohm/um | 0.21 fF/um |
| vcm and vcm_quiet, 0.2 V through 20 Ohm at each end | met4, 5 um | 95 Ohm | 0.115 fF/um |

Resistance comes from the kit's metal resistor models
(sky130_fd_pr__res_generic_m2, _m4 and _m5), so each corner gets its sheet
resistance and the temperature its coefficient. For met5 that is 27.5 mOhm
per square at nominal, 32.0 at the high corner and 22.0 at the low one, with
3.5e-3 per K. ngspice ignores the models' reference temperature of 30 C and
applies the coefficient from 27 C, which moves every line by about 1 %.
Capacitance is the nominal area, fringe and sidewall figure of the kit's
Magic extraction rules for the width drawn, with the neighbours of a bundled
line counted as ground, and it stays the same at every corner.

The phase lines are driven from one end because the sequencer and its
drivers sit beside bias_row. A second driver at the far end would need its
own 10 mm feed, and one end gives the far columns the slowest edges that the
row can see. The far end's az falls in the time that the bench prints as
az_far_fall_ns.

## Columns

Group 7 ends at the middle of the side, the farthest point from both feeds.
Its tap, at the group's centre, and its last eight columns (248 to 255) are
transistors. Column 252 stays dark, and its seven neighbours step down by
full scale in the HOLD of the last frame. Group 15 holds the other tap and
column 511 at its outer edge, beside the far feed, where the rails' gradient
is steepest.

Every other column is a stand-in. It draws the current of the dark middle
column from the rails, averaged over 1 us, and each stand-in tap draws what
tap 7 draws besides its group current. A stand-in column's loads on the
lines are those of one column as benches/row_loads.sp measures them at tt on
the schematic: 1.5 fF on each phase line, 5.4 fF on vcm and 3.2 fF on
vcm_quiet in HOLD, and C_vh (1.011 pF) and Cf (0.256 pF) switched onto vcm
by vh and cf_reset. On a tap's lines a column presents 276 fF (vbn),
44 fF (vbc), 358 fF (vbp), 34 fF (vcasn), 64 fF (vcasp), 26 fF (vabn) and
29 fF (vabp). The stand-in groups' taps are not simulated, so their group
lines end in the local vdd.

Each stand-in also draws its phase buffers' crossover current when an edge
reaches it. The bench holds one copy of the buffers' input stage at
mid-rail and scales a bell-shaped function of the local phase level by its
current.

## Figures

The frames run at gain 4. Frame 0 lets the bias settle from the operating
point, every column is dark in frame 1, and in frame 2 the seven columns
around column 252 step down by full scale in HOLD. Outputs are read at the
ADC sample against the bench's 0.2 V source.

| Figure | What it measures |
|---|---|
| crosstalk_mv | size of the move of column 252's reading from frame 1 to frame 2 |
| bias_spread_pct | worst relative difference of three currents between any of columns 248 to 255 and column 511, in the HOLD of frame 1 |
| idd_column_ua | worst over the nine columns of the mean current into a column's vdd pin and its column line, with a 32nd of its tap's and a 512th of bias_row's, over the frame period that ends at frame 2's ADC sample |
| row_noise_uv | from benches/row_noise.sp: the noise of bias_row with its group line, tap 7 with its lines, and the vcm and vcm_quiet lines, in the charge stored when S_az opens and at the ADC sample over 4, added as independent |

The three currents of bias_spread_pct are read at pins and at bench-side
copies, so they work on the extracted core as on the schematic. The sink
current is what flows into the column line while S_in is open. The tail
current is nine times that of a copy of one tail unit, whose gate and
source sit on the column's own vbp and vdd. The class-AB output current is
the column's vdd current less seventeen such units, the tail's nine and the
top sources' eight. On the schematic at tt these spreads came within 0.1 %
of those of the devices' own currents (a probe copy of the bench that saved
them, not kept in the project).

## Results

Row bench on the schematic at each corner, with the lines above, reltol 1e-4
and 5 ns steps, one thread each on a shared machine, and the row noise deck
at tt. The bench ran before the stand-ins took the column's present loads
on vcasn and vcasp (34 and 64 fF, from 14 and 44 fF) and on C_vh (1.011 pF,
from 0.985 pF). The noise deck ran after.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| crosstalk_mv | 0.056 | 0.078 | 0.074 | 0.009 | 1.2 |
| bias_spread_pct (sink) | 3.46 | 4.15 | 3.27 | 2.71 | 5 |
| tail and class-AB output spread (%) | 2.55, 2.17 | 3.02, 3.19 | 2.40, 3.01 | 2.03, 1.46 | |
| idd_column_ua | 83.4 | 80.3 | 73.2 | 87.6 | 85 at tt |
| dark level of column 252 (mV) | -0.21 | -0.15 | 0.05 | -0.48 | |
| vdd drop and vss rise at the middle (mV) | 17.2, 14.6 | 23.0, 19.6 | 14.5, 12.5 | 12.2, 10.3 | |
| az fall, 10 to 90 %, at the far end (ns) | 16.8 | 22.6 | 17.7 | 12.9 | |
| run time (min) | 23.5 | 21.2 | 22.0 | 26.0 | |
| row_noise_uv | 20.2 | | | | 25 at tt |

The dark column reads slightly lower beside lit neighbours at tt, ss_hot and
ss_cold, and slightly higher at ff_cold.
