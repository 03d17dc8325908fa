# Bright frame stopped the simulation

Seen: under light at ten times full scale ngspice stopped with "Timestep too
small" once the photodiode node was forward biased past about 0.1 V.

Cause: the sidewall part of the kit's diode model (php 0.2 V) in this state.

Fix: the photodiode is given area only (16.6 um2, perimeter 0), with the
sidewall's capacitance folded into the area. Its capacitance is 14.6 fF at
1.2 V (AC run of the pixel bench, schematic, not kept in the project).
