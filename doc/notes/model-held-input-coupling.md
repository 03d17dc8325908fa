# Model against the column with the VCM hold

Seen: model_agreement read 4.67 mV at tt in `signoff run signoff/cds.toml` of commit b50d809 (extracted core), against 2 mV. The model put the gain-4 output 0.30 % low and the transistors 0.08 % high.

Cause: the extraction couples cfb (0.63 fF) and range_bottom (0.51 fF) onto vcm_hold, whose only other load is C_vh. In transfer the held input then follows 803 ppm of the output's move at gain 4, and the loop multiplies that by Ctot / Cf. The model took the gain from the capacitor ratio alone, which sees none of it.

Fix: the ratio deck reads the held input's share of the output in each range (hold_g4_ppm, hold_g1_ppm), and the model adds (Ctot / Cf) k out to the settled output. `signoff sim signoff/cds.toml model --corner tt` at commit 89afc72 gives 0.40 mV (extracted core).

A first attempt to centre the gain-4 ratio trimmed Cf by 15 nm a side from the ratio deck alone, before the coupling was known. The ratio came to -0.05 %, but with the coupling the column would have read about +0.34 %, so the trim was taken back before any gain run.
