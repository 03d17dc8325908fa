# Follower noise from the cascode bias lines

Seen: the OTA as a follower gave 1.03 mV rms at its output, integrated from
1 Hz to 1 GHz at tt (.noise of the OTA and bias block bench, schematic, not
kept in the project).

Cause: noise on vcasp and vcasn couples into the folded-cascode nodes and
reaches the output above the GBW, where the loop no longer suppresses it.

Fix: 0.4 pF of MIM decoupling on each line in the bias block, referred to the
rail its cascodes sit on. The follower noise fell to 0.37 mV rms. It was then
still the largest term of the noise row; the later fixes that met the row are
in noise-estimate.md and ota-noise.md.
