# Folding mirror at the edge of saturation

Seen: the OTA's bottom folding devices ran at Vds 0.24 V against a Vdsat of
0.225 V at tt (operating point of the OTA and bias block bench, schematic,
not kept in the project).

Fix: the devices were widened to W 6 um and vcasn was raised, which gives
about 0.33 V across them.
