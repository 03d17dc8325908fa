# S_az dummy with buffered phases

With the phase buffers in place, the S_az dummy at its old width (0.57 um) pulled the mean dark offset at gain 4 to -0.21 mV over the four corners, from about +0.03 mV before. The buffers drive S_az's nmos and the dummy with edges of about 75 ps, where the old local inverter and the 1 kOhm phase line gave about 1 ns, and az_bar now rises 10 to 25 ps before az falls, so the dummy takes back more charge than the faster edge leaves on sum.

The offset still falls by about 6 mV per um of dummy width, and 0.535 um brings the mean back near zero on the schematic.

| Dummy W (um) | tt (mV) | ss_hot (mV) | ss_cold (mV) | ff_cold (mV) |
|---|---|---|---|---|
| 0.52 | +0.074 | +0.049 | +0.176 | +0.110 |
| 0.535 | -0.018 | -0.048 | +0.087 | +0.023 |
| 0.57 | -0.234 | -0.273 | -0.111 | -0.213 |

One dark readout of the offset deck at 1.62 V without mismatch, schematic, each width in a copy of the network netlist, with the edge_offset bench's tolerances (reltol 1e-5).

The extracted core reads lower. The dark level of the edge_offset bench's fast column is -0.80 mV at tt, -0.59 mV at ss_hot, -0.61 mV at ss_cold and -0.98 mV at ff_cold (extracted core, each corner's own supply), against -0.14 mV at tt on the schematic. The extraction puts 0.11 fF of wiring between az_bar and sum and only 0.015 fF between az_local and sum, and az_bar's 1.8 V step through 0.11 fF is 0.2 fC, which the 0.25 pF of Cf turns into 0.8 mV. With 1 ns edges the S_az nmos was still conducting while that charge arrived, and the OTA took most of it back. Retuning the dummy for the extraction would need about 0.42 um, the kit's minimum width, and would leave the schematic near +0.7 mV. The dummy stays at 0.535 um until the 20 um column cell, whose wiring will differ again.
