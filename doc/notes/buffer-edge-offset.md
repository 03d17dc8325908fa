# Phase buffers against slow line edges

The edge_offset bench compares the dark level at gain 4 of two columns driven by one sequencer, one with the sequencer's 1 ns edges at its phase pins and one behind a three-section RC line that stretches every phase edge to 30 ns. Two things failed on the way to the buffers as built.

At the default tolerances the bench printed -0.65 mV at tt (schematic), although the buffered az edges should not depend on the line. The simulator took coarser steps across the slow column's switch edges, because nothing else moved at that instant, and drew its local az edge at 276 ps against 69 ps in the fast column. With reltol 1e-5, abstol 1e-13 and vntol 1e-7, as in the settle bench, the same circuit printed -0.054 mV, and the deck now runs at those tolerances. The offset bench still runs at the defaults, where one dark readout without mismatch came out 0.13 mV higher at tt and 0.04 mV higher at ss_cold than at the tight tolerances (schematic, 1.62 V).

The first buffers took az_bar from the second stage through a pass gate and one driver. The first stage follows a 30 ns line edge at 3.3 ns, against 0.7 to 0.9 ns for a 1 ns edge, and one driver did not restore the difference: az_bar rose in 133 ps behind a 1 ns line edge and in 176 ps behind a 30 ns one (buffer bench at tt, schematic). edge_offset_mv reached -0.108 at ff_cold, -0.074 at ss_cold and -0.054 at tt (edge_offset bench, schematic). Both outputs now branch from the split inverter, one stage later, the complement through two inverters and the true output through a pass gate and one inverter. az_bar then rises in 74.9 and 75.2 ps and az_local falls in 75 and 78 ps, and the edge_offset bench printed -0.027 mV at ff_cold and +0.016 mV at ss_cold (schematic). With the dummy retuned to 0.535 um it printed -0.006 mV at tt (schematic) and between +0.003 and +0.007 mV at all four corners (extracted core).

The buffer bench drove one buffer of each phase, loaded with the switch devices it drives and 3 fF of wire, from a 1 ns and a 30 ns ramp at each corner. It was run while sizing the buffers and is not kept in the project.
