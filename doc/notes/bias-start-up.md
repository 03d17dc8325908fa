# Bias branches with a zero-current state

Seen: in the first bias netlist every branch sink was cascoded on vbc, and vbc
itself is made from vbp, so the whole block could rest with no current.

Fix: the sink that makes vbp has no cascode (narrowed to W 8.8 um to keep
2.5 uA at its higher Vds). The reference current now reaches vbn, vbp and vbc
in one pass.

The start-up bench (benches/startup.sp, row start_up) checks it at every
corner. The supply ramps from 0 to vdd in 10 us, once with the reference
present and once with it arriving 5 us after the supply is up, and the
reference reaches iref through a pfet mirror on the ramping supply. Every bias
line then comes within 10 mV of a copy that was powered from the start, and
the auto-zeroed output within 10 mV of VCM, in at most 0.52 us (ss_cold, late
reference), from `signoff sim signoff/cds.toml startup` on the schematic with
the first-cut OTA.
