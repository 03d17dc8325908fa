# Centring the gain-4 ratio on the extracted cell

Seen: the model bench put the mean gain error at gain 4 of its 1024 columns
at +0.118 % at tt, against the project's row of 0.05 % (model bench, extracted
core, commit 89afc72). The capacitor ratio alone read -0.30 %, and the held
VCM input's share of the output (803 ppm) added +0.42 %.

Cause: Cf was drawn at the unit's 11.03 um, so nothing set the systematic part
of the ratio once the extraction's wiring and the hold were in.

Attempts:
1. Cf 15 nm a side smaller, chosen from the ratio deck alone before the held
   input's share was known. That deck read -0.05 %, but with the share the
   column would have read near +0.34 %, so it was taken back before a gain run.
2. Cf 5 nm a side larger (11.035 um, one grid step), in layout/cds_core.py
   (CF_SIDE) and in circuits/cds_network.spice. DRC and LVS are clean. The
   mean gain error at gain 4 is then +0.030 % at tt (`signoff sim` of the
   model bench at tt on the extracted core, 2026-12-21), and the gain bench
   reads error_g4_pct 0.007 % against 0.080 % before (tt, extracted core).

One grid step of Cf's side moves the gain-4 ratio by about 0.09 % here: the
step adds 2 x 5 nm to a side of about 10.9 um inside the kit's edge bias.

3. With the two range groups of gain 2 drawn, the held input's share rose
   from 803 to 973 ppm, and Cf is drawn one more step larger (11.04 um,
   doc/notes/network-layout-range-groups.md). The model bench reads a mean
   gain error at gain 4 of -0.019 % at tt on that cell.
