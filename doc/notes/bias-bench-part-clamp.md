# Bench bias part with its clamp on vss

Seen: the range bench read a span of 0 V at ss_hot and ss_cold, and the
model's slew deck missed its measures at tt, with vbp at 0.94 V and vbn at
0.32 V instead of 0.68 V and 0.49 V (`signoff sim` of those benches on the
schematic).

Cause: benches/column_bias.spice had its 15 spare group outputs moved from vdd
to vss, so that the bench supply would no longer carry 75 uA of other taps'
current, and bias_row's vdd pin went to vss with them. The iref clamp then
conducted the reference to vss at 0.49 V, and the row ran at a fraction of it.

Fix: bias_row's vdd pin is on vdd again, with the spare outputs on vss.
benches/bias_tap_check.sp now also runs column_bias beside the row and tap
and prints each line's difference (under 0.01 mV at tt), so a wiring slip in
the bench part shows there first.
