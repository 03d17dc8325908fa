# Gate runs of the input quad's facing rows

Seen: the first drawing of the OTA failed LVS with sum and vcm as one net
(`signoff extract` on cds_core against a copy of the schematic without wire
loads, extracted layout).

Cause: the two rows of the input quad face each other across the sum and vcm
gate tracks, and the lower row is the upper one mirrored, BAAB under ABBA.
Every column therefore had a sum gate above a vcm gate or the other way round,
and where the upper gate's met1 run went down past the sum track to vcm, the
lower gate's run came up past vcm to sum on the same x. The two runs overlapped
between the tracks.

Fix: the lower row is shifted half a finger (0.55 um), so the gate runs of the
two rows alternate and never share an x. Each row is symmetric on its own, so
the shift moves both devices' centroids alike and the quad stays
common-centroid. The same extraction then matched.
