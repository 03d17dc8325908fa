# m on a subcircuit instance

Seen: a cds_column instance with m=24, meant as the 24 other columns of the
middle group, stopped ngspice 45 with "Mismatch: 0 formal but 1 actual
params". A copy of the phase buffer's input stage with m=32 drew 2.49 uA at
mid-rail where one copy draws 2.24 uA, not 32 times as much (small decks at
tt, not kept in the project).

Cause: ngspice hands an instance's m to the subcircuits inside it as a
parameter. A subcircuit that declares no parameters stops the run, and one
that declares some ignores it, so neither the columns nor the kit's
transistors are multiplied.

Fix: the row benches put no m on a subcircuit. Their stand-ins for the other
columns take a count parameter, which multiplies each of their elements.
