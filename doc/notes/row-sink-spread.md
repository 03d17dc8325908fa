# Sink current at the edge of the end group

Seen: with both rails 80 um wide, the row bench's bias spread came to 5.15 %
at ss_hot against its limit of 5 %. The sink set it, because column 511, at
the outer edge of group 15, sank 5.24 uA where the middle columns sank about
4.99 uA. The tail and the class-AB output stayed within 3.0 and 3.9 %, and
the sink spread was 4.30 % at tt (row bench, schematic, default reltol).

Cause: tap 15 sits at its group's centre, 310 um from column 511, and the
vss rail between them carries most of the current of the half side. With
80 um of met5 the rail rises about 2.3 mV from column 511 to the tap, and
the sink's bottom device, in weak inversion at gm/ID near 22, turns that
into 5 % more current at the edge. In the middle of the side the rail is
nearly flat, so the middle columns sit within 0.1 % of their tap.

Fix: the vss rail is 100 um of met5 and vdd stays at 80 um. The sink spread
is then 3.46 % at tt and 4.15 % at ss_hot, and the bias spread is the sink's
at both corners (row bench, schematic, reltol 1e-4). A tap at its group's
centre is already where a single tap sees the least rail gradient, and a
sink with less gm/ID would cost the headroom that the lit column needs at
ss_cold.

On the extracted core, with the 100 um vss rail and reltol 1e-4, the row
bench reads bias_spread_pct 4.14 % at ss_hot, the sink's again, with
crosstalk 0.077 mV (`signoff sim` of the row bench at ss_hot, 2026-12-21).
