# Simulator tolerance in the row bench

Seen: in the row bench at tt, column 251 read 1.36 mV above its dark
neighbours 250 and 252, which read within 0.01 mV of each other, in the
same dark frame. Column 252 did the same in another frame by 1.78 mV. The
outlier stayed with 2 ns steps as with 5 ns (probe copies of the row bench
at tt, schematic, not kept in the project).

Cause: ngspice's default reltol of 1e-3 lets each Newton solution sit up to
0.2 mV off on a 0.2 V node. Across the fast edges inside a column's phase
buffers that error lands on sum when S_az opens, once and differently for
each column, and the gain of the readout multiplies it. The three columns
are alike to within microvolts, so none of this is circuit behaviour.

Fix: the row bench runs at reltol 1e-4. The three columns then agree within
0.01 mV in both frames that were compared, and the bench takes about twice
as many steps. Every bench that reads a dark level to a fraction of a
millivolt at the default tolerance carries the same error.
