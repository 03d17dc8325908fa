# Wiring between the folding nodes

Seen: the first clean OTA layout carried 16.7 fF from foldl to foldr and
15.3 fF from foldl to tail but only 4.8 fF from foldr to tail (cds_core
extracted with `signoff extract`, wire loads removed from the schematic copy,
extracted layout). The folding nodes held 45 fF (foldl) and 55 fF (foldr) of
wiring in all.

Cause: foldl and foldr ran on adjacent met2 tracks 0.3 um apart in both rows of
the input quad and under the folding mirror, over about 45 um from the rows to
their spines, and their met3 spines ran side by side down the OTA. tail sat
beside foldl only.

Fix: tracks and spines now run foldl, tail, foldr in that order, so the folding
nodes are never neighbours and each sees tail alike. The same extraction gives
foldl to foldr 3.1 fF, foldl to tail 15.8 fF and foldr to tail 16.9 fF. Both
phase margins gained 0.3 degrees. The rest of the gap to the schematic is the
wiring that stays on these nodes.

| Figure | schematic | first layout | reordered |
|---|---|---|---|
| settle error_pct, ss_hot (%) | 0.00091 | 0.0049 | 0.0049 |
| loop pm_g1_deg, ff_cold | 74.9 | 73.3 | 73.6 |
| loop pm_az_deg, ff_cold | 75.8 | 74.3 | 74.6 |
| noise input_uv, tt (uV) | 209.7 | 213.2 | 212.3 |

The layout columns come from `signoff sim` on a configuration that points
cds_core at the extracted layout, the schematic column from the same benches
on the schematic core with its estimated wire loads.
