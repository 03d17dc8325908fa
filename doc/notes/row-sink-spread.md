# Sink current at the edge of the end group

Seen: the row bench's bias spread came to 5.15 % at ss_hot against its limit
of 5 %, all of it in the sink: column 511, at the outer edge of group 15,
sinks 5.24 uA where the middle columns sink about 4.99 uA. The tail and the
class-AB output stay within 3.0 and 3.9 % (row bench at ss_hot, schematic).
At tt the sink spread is 4.30 %.

Cause: tap 15 sits at its group's centre, 310 um from column 511, and the
vss rail between them carries most of the current of the half side. With
80 um of met5 the rail rises about 2.3 mV from column 511 to the tap, and
the sink's bottom device, in weak inversion at gm/ID near 22, turns that
into 5 % more current at the edge. In the middle of the side the rail is
nearly flat, so the middle columns sit within 0.1 % of their tap.
