# A fixed range read as gain 1

Seen: a pytest case with every frame at gain 4 came back as gain 1.

Cause: the frame reader took each phase's threshold from its own swing. A
range pin that never moves has no swing, so its threshold equalled its level
and the comparison failed.

Fix: the threshold of every phase is taken from az, which switches rail to
rail in every record.
