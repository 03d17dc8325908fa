# Bias branches with a zero-current state

Seen: in the first bias netlist every branch sink was cascoded on vbc, and vbc
itself is made from vbp, so the whole block could rest with no current.

Fix: the sink that makes vbp has no cascode (narrowed to W 8.8 um to keep
2.5 uA at its higher Vds). The reference current now reaches vbn, vbp and vbc
in one pass. A 20 us supply ramp with iref ramped alongside lands on the same
operating point at all four corners (transient of the OTA and bias block bench, schematic, not kept in the
project).
