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

The table comes from the `make crossed` run of 2026-12-20 at commit c403936
(extracted core). signoff/crossed.toml keeps the two rows that once missed here
as the project's own rows, and CI runs them.

| Corner | Process, supply, temperature, passives | read (%) | settle (%) | gain 1 / 4 (%) | range (V) | pm_g1 / pm_az (deg) | offset, nominal (mV) | start-up (us) |
|---|---|---|---|---|---|---|---|---|
| sf_hot | sf, 1.62 V, 85 C, typical | 0.23 | 0.0056 | 0.086 / 0.24 | 1.25 | 70.4 / 72.9 | 0.06 | 1.48 |
| sf_cold | sf, 1.62 V, -20 C, typical | 0.23 | 0.0010 | 0.078 / 0.24 | 1.29 | 71.0 / 73.8 | 0.05 | 1.41 |
| fs_hot | fs, 1.62 V, 85 C, typical | 0.19 | 0.0057 | 0.099 / 0.23 | 1.23 | 73.4 / 75.8 | 0.15 | 1.50 |
| fs_cold | fs, 1.62 V, -20 C, typical | 0.16 | 0.0010 | 0.089 / 0.23 | 1.27 | 74.3 / 75.2 | 0.11 | 1.41 |
| ff_low_hot | ff, 1.62 V, 85 C, typical | 0.20 | 0.0055 | 0.094 / 0.22 | 1.25 | 72.0 / 74.3 | 0.15 | 1.44 |
| ss_cold_lowrc | ss, 1.62 V, -20 C, low | 0.22 | 0.0011 | 0.088 / 0.28 | 1.29 | 71.0 / 72.0 | 0.04 | 1.25 |
| ff_cold_highrc | ff, 1.98 V, -20 C, high | 0.13 | 0.0017 | 0.070 / 0.19 | 1.67 | 74.8 / 76.9 | 0.32 | 1.50 |

Every block starts, every loop is stable and every row is met at these
corners. The narrowest margin is the output range at fs_hot, 1.23 V against
1.2 V. The OTA's DC gain as a follower (loop bench) is 82.7 dB there, and at
least 85.7 dB at the other hot corners.

The first run of this table, at commit d37e442, missed two rows. The output
range fell short at 1.62 V and 85 C with a skewed or fast process (1.19 V at
sf_hot and 1.00 V at fs_hot) through two leaking switches and an OTA cascode
in triode; doc/notes/crossed-corner-range.md has the causes and the fix. The
whole-column reading missed at sf (1.89 % at sf_hot and 7.90 % at sf_cold),
because the bench pixel's swing for one photocurrent was 0.36 to 0.38 V there
and the lit gain-4 frame clipped; the column bench now scales the photocurrent
to a 0.3 V swing at each corner (doc/notes/bench-pixel-full-scale.md).
