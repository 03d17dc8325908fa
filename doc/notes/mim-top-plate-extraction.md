# MIM top plates in Magic's extraction

Seen: with a full met4 plate over each unit, the extracted network held about
11.4 fF between the two plates of every unit on top of the device itself
(input_plate to sum 45.7 fF for the four Cin units, range_top to range_bottom
34.7 fF for the three range units; network extracted alone with signoff
extract, extracted layout).

Cause: Magic counts met4 over the capm as met4 to met3 overlap (84 aF/um2),
although the capm shields it and the kit's cap model already holds that plate.

Fix: the top plate is contacted along a centre cross 1.2 um wide. The same
extraction now gives about 5.3 fF per Cin unit and 5.6 fF for Cf. The four sum
bridges crossed Cf's own plate edge four times and each Cin edge once, so every
active unit now carries a met4 stub across each of its four edges. Taking the
extracted plate couplings with the nominal units, the wiring moves the gain-4
ratio by -0.14 % and the gain-1 ratio by -0.11 %.
