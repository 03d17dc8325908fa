# Crossed corners

The locked corners put slow transistors at the low supply and fast ones at the
high supply, with the passives following the transistors. `make crossed` runs
the transistor benches once more, outside CI, at the crossings that the
specification's ranges allow: skewed process at 1.62 V hot and cold, fast
process at 1.62 V and 85 C, slow transistors with low passives and fast
transistors with high passives. The configuration is the benches of
signoff/cds.toml under the corners of benches/crossed_corners.toml, so cds_core
is simulated from its extracted layout and bias and column_sink from their
netlists.

The table comes from the `make crossed` run of 2026-12-20 at commit d37e442
(extracted core). Figures outside a row's limit are in bold.

| Corner | Process, supply, temperature, passives | read (%) | settle (%) | gain 1 / 4 (%) | range (V) | pm_g1 / pm_az (deg) | offset, nominal (mV) | start-up (us) |
|---|---|---|---|---|---|---|---|---|
| sf_hot | sf, 1.62 V, 85 C, typical | **1.89** | 0.0054 | 0.11 / 0.33 | **1.19** | 70.4 / 71.8 | 0.22 | 1.60 |
| sf_cold | sf, 1.62 V, -20 C, typical | **7.90** | 0.0011 | 0.08 / 0.24 | 1.31 | 73.0 / 74.2 | 0.21 | 1.49 |
| fs_hot | fs, 1.62 V, 85 C, typical | 0.28 | 0.0054 | 0.17 / 0.38 | **1.00** | 73.1 / 74.9 | 0.24 | 1.61 |
| fs_cold | fs, 1.62 V, -20 C, typical | 0.11 | 0.0011 | 0.09 / 0.23 | 1.31 | 75.4 / 74.8 | 0.23 | 1.49 |
| ff_low_hot | ff, 1.62 V, 85 C, typical | 0.14 | 0.0053 | 0.14 / 0.34 | 1.25 | 71.8 / 74.0 | 0.27 | 1.55 |
| ss_cold_lowrc | ss, 1.62 V, -20 C, low | 0.18 | 0.0013 | 0.09 / 0.28 | 1.31 | 73.2 / 72.5 | 0.19 | 1.32 |
| ff_cold_highrc | ff, 1.98 V, -20 C, high | 0.15 | 0.0021 | 0.07 / 0.19 | 1.69 | 75.6 / 76.4 | 0.51 | 1.57 |

Every block starts and every loop is stable at these corners. Two rows are
missed.

The output range falls short at 1.62 V and 85 C with a skewed process (1.19 V
at sf_hot and 1.00 V at fs_hot). The OTA's DC gain in the follower falls from
about 90 dB at the locked corners to 73 dB at sf_hot, 67 dB at ff_low_hot and
63 dB at fs_hot, so the incremental gain at gain 4 stays close to its 0.5 %
tolerance over the whole range and leaves it early near the top. An operating
point of the follower at fs_hot (schematic) shows the PMOS cascode on the
gatep side (xcasr) in triode, at 48 mV, and the output nmos 43 mV above its
Vdsat, with the output at VCM. The class-AB bias and the cascode headroom need
rework for hot skewed corners. This stays open in signoff/pending.

The whole-column reading misses at sf corners on the lit gain-4 frame only
(1.89 % at sf_hot, 7.90 % at sf_cold). There the bench pixel's lit swing is
0.36 to 0.38 V instead of its 0.3 V full scale, so a gain-4 frame asks for 1.44
to 1.52 V above VCM, beyond the range at 1.62 V, and the output clips. The gain
bench, which steps the column by known amounts, meets its rows at the same
corners. The bench pixel's photocurrent is set once for every corner, and a
pixel that delivers full scale at each corner is needed before this row can be
judged at sf. This also stays open in signoff/pending.
