# Reference present before the supply

Seen: with an ideal 10 uA source on iref from t = 0 while the supply ramps
from 0 over 10 us, the per-column bias block lifted iref to 57 V at tt, 28 V at
ss_hot, 143 V at ff_cold and 390 V at ss_cold within the first nanoseconds
(transient of that block alone, schematic, a design run not kept in the
project).

Cause: iref only met nfet gates and an nfet drain. With vdd at 0 nothing
conducts, and the source charges the node until junction leakage carries
10 uA. A reference taken from an always-on supply would pull it to that rail
in the same way.

Fix: bias_row has a pfet_01v8_lvt (W 4 um, L 0.5 um) from iref to vdd with
its gate, drain and n-well on vdd. In operation its Vsg is zero and it leaks
at most 1.1 nA (ss_hot), 0.01 % of the reference. Once iref rises about a
threshold above vdd it conducts the reference into vdd. The start-up bench now
has this case and prints iref_above_vdd_v: 0.48 to 0.61 V over the four
corners (ss_cold highest), from `signoff sim` of the startup bench on the
schematic.
