# S_az dummy against the real OTA

Seen: with the low-noise OTA and the S_az dummy at its minimum width
(W 0.42 um), one dark gain-4 readout was offset by +1.15 mV at tt, +0.77 mV
at ss_cold, +0.80 mV at ss_hot and +1.61 mV at ff_cold (offset bench,
nominal, schematic).

Cause: the dummy was sized against an ideal 16 MHz amplifier. The real OTA
takes back less of the charge that xaz_n leaves on sum when az falls, so
the minimum dummy leaves electrons on sum and the output sits high.

Fix: a wider dummy. The offset falls by about 7 mV per um of dummy width,
and 0.57 um brings the mean over the four corners nearest zero.

| Dummy W (um) | tt (mV) | ss_cold (mV) | ss_hot (mV) | ff_cold (mV) |
|---|---|---|---|---|
| 0.42 | +1.15 | +0.77 | +0.80 | +1.61 |
| 0.55 | +0.18 | +0.04 | +0.04 | +0.35 |
| 0.57 | +0.03 | -0.07 | -0.07 | +0.15 |
| 0.58 | -0.04 | -0.12 | -0.13 | +0.05 |
| 0.63 | -0.41 | -0.39 | -0.40 | -0.44 |

Offset bench without mismatch, schematic, each width in a copy of the
network netlist.

With the phase buffers in place the best width moved to 0.535 um, because the buffered edges are faster (doc/notes/buffer-az-dummy.md).
