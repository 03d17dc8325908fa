# Output range at hot skewed corners

Seen: at 1.62 V and 85 C the gain-4 output range fell short of 1.2 V with a
skewed or fast process: 1.19 V at sf_hot and 1.00 V at fs_hot on the extracted
core (`make crossed` of 2026-12-20 at commit d37e442), 1.19 V at fs_hot on the
schematic.

Cause: three faults, each of which alone bends the top of the range at a hot
corner where the pfets are fast.

1. The gain-1 range switch's pmos half (lvt, between cfb and the range units'
   bottom plates, which sit at vcm at gain 4) was off with its gate at VDD,
   but an lvt pfet's threshold falls to about 0.1 V at fs, 85 C. With out near
   VDD it leaked from out into vcm, and vcm rose 0.46 mV by out = 1.45 V.
2. The S_az pmos half (standard Vt, L 0.15) leaked from out into sum through
   short-channel conduction: 33 pA at out = 1.40 V and 92 pA at 1.44 V. The
   charge it adds to sum bends the output like a loss of gain.
3. The OTA's pmos cascode (xcasr) was in triode, 0.05 V across it, because the
   lvt output pmos needs only 0.25 V of Vsg at fs, 85 C and the top sources
   take 0.20 V of it. The nmos cascode had 0.10 to 0.14 V at sf, 85 C. The
   open-loop gain of the OTA with its bias (a follower swept from 0.2 to 1.4 V,
   schematic, not kept) was 63, 70 and 58 dB at 0.2, 0.8 and 1.4 V at fs, 85 C.

Fix:

1. The gain-1 range switch's pmos half is a minimum standard-Vt device. Gain-1
   outputs stay low enough for its lvt nmos half.
2. The S_az pmos half has L 0.5.
3. The output pmos has L 1 (W 6.8 um a unit), which raises its Vsg by about
   75 mV at every corner. The pmos cascodes are 7 um wide (Vdsat 0.10 V at
   fs, 85 C), and the triode device of the vcasp bias is 2 um wide, which sets
   about 0.18 V across the top sources (0.21 V at fs, 85 C). The nmos cascodes
   are 2 um wide, and the folding mirror is 7 um wide (gm/ID 6, Vdsat 0.27 V)
   with the vcasn bias setting 0.36 V across it. The open-loop gain at fs,
   85 C is now 83, 93 and 82 dB at 0.2, 0.8 and 1.4 V (same sweep).

Range bench at the crossed corners on the schematic (signoff sim of the crossed
configuration with the core's netlist):

| Change | fs_hot (V) | ff_low_hot (V) | sf_hot (V) |
|---|---|---|---|
| before | 1.19 | n/a | n/a |
| range switch pmos standard Vt | 1.15 | 1.19 | 1.25 |
| and the OTA headroom | 1.23 | 1.25 | 1.29 |
| and S_az pmos at L 0.5 | 1.27 | 1.27 | 1.29 |

The first fix alone lowered the fs_hot figure because the rise of vcm had
partly hidden the OTA's loss of gain. The noise (215 uV at tt), settling,
phase margins and offset stay within their rows on the schematic (signoff sim
of the schematic at the four corners), and the extracted figures are in the
README and in doc/crossed-corners.md.
