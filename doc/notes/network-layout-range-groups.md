# Two range groups in the drawn network

Seen: with the range switches split into the r1 group and the r2 + r3 group,
and the NOR and inverters of the range decode added, the range cluster grew
from 7 to 18 devices and the switch row now runs on under C_vh. The layout
script then stopped with "no room to drop C_vh's top plate": the runs of the
range switches up to the vcm, cfb, sum and top-plate tracks left no gap of
1.36 um at C_vh's left edge for the met2 drop of vcm_hold.

Cause: the drop was placed in whatever gap the switch row happened to leave,
and before the split the row ended short of C_vh.

Fix: the switch row keeps out of a 1.4 um band at C_vh's left edge, as it
keeps out of the array's met2 lanes, so the drop always has its place. The
range code and the decode outputs are static, so their gate runs go up to the
upper tracks with the sources and drains, and the phase tracks below the
devices keep their two rows. The cell is now 101.45 um wide and 190.59 um
tall (83.36 by 186.39 before), and the drawn core's own sign-off passes
(`signoff run signoff/cds_core.toml`: DRC, LVS, settle on the extraction at
the four corners, worst 0.0062 % at ss_hot, and the input_quad_strap fault).

The units keep their places except r1, which takes the slot left of Cf that
was a dummy, and the top left slot of the centre, which becomes the dummy.
Cin stays centred on Cf, so the gain-4 ratio stays common-centroid. Cf with r1
(gain 2) has its centroid half a pitch from the centre, which is the nearest a
single unit beside Cf can put it.

## Held input and the Cf trim

Seen: with the two groups drawn, the gain bench at tt read the gain-4 slope
+0.036 % from 4, where the one-group cell had read -0.007 % (gain bench,
extracted core, runs build/range2/final and a run of the previous commit in a
copy). The ratio deck put the held input's share of the output at 973 ppm
against 803 ppm, with Cin and Cf unchanged within 0.05 %. Taken as before,
that moves the model's mean gain error at gain 4 from +0.030 % to about
+0.07 %, outside the project's 0.05 %.

Cause: the extraction couples 0.82 fF from cfb onto vcm_hold, 0.19 fF more
than before. The range cluster now has four cfb runs crossing the vcm_hold
track instead of two, and the longer cfb track crosses the drop to C_vh.

Fix: Cf is drawn one more 5 nm grid step a side larger (11.04 um), in
layout/cds_core.py and in circuits/cds_network.spice, as the earlier trim was.
The ratio deck then reads Cin 1020.9 fF, Cf 256.6 fF and 973 ppm, which by
the same sum gives about -0.015 % for the model's mean, and the gain bench
reads -0.052 % at gain 4, -0.108 % at gain 1 and -0.191 % at gain 2 at tt
(extracted core, runs build/range2/ratio_trim_tt and build/range2/gain_trim_tt).
A `signoff sim` of the model bench at tt on this cell then read a mean gain
error at gain 4 of -0.019 % (extracted core, 2026-12-21).
