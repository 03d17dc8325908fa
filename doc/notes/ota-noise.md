# OTA noise in the auto-zero sample

Seen: the first-cut OTA gave 281 uV at the column for the charge stored at
the end of auto-zero and 140 uV for the transfer sample, 314 uV in all
(noise bench at tt, schematic). Per device, the folding mirror (xbotl,
xbotr) made 48 % of the auto-zero power and 67 % of the transfer power,
about half of the latter as flicker noise. The top sources and the cascode
xncasr made another 20 % of the auto-zero term, and the branches that make
vbp, vcasp and vcasn about 7 %.

Cause: the folding mirror ran at gm/ID 9 (155 uS each) and the top sources at
gm/ID 12 (114 uS each), against 117 uS in each input device. Both inject at
the nodes that carry the Miller capacitors, so their noise reaches the output
over the whole follower bandwidth. The bias lines had no filter below the
OTA's bandwidth, and vbp had no decoupling at all.

Fix:
- The input pair carries 22.5 uA (nine tail units) in three 10 um fingers a
  side, at gm/ID 16 (about 175 uS each), and each Miller capacitor grew from
  0.54 to 0.81 pF, so the GBW stays near its first-cut value.
- The folding mirror is W 5, L 4 at gm/ID 5 (about 100 uS each at 20.6 uA).
  Its larger gate area also lowers its flicker noise. Its Vdsat rises to
  0.32 V, so the vcasn triode device went from L 3 to L 4, which lifts the
  folding nodes from 0.33 to 0.39 V at tt.
- vbp, vcasp and vcasn each reach the OTA through about 50 kOhm of high-res
  poly into a MIM capacitor (2 pF on vbp, 1 pF on the cascode lines), and
  vabp and vabn are decoupled with 0.2 pF.

The top sources keep four units (10 uA) at gm/ID 12. vbp also sets the
tail, which needs that gm/ID for its Vsd at ss_cold, and a lower gm/ID for
the top sources alone would need a bias line of its own, which is a new pin
on cds_core.

| | first cut | now |
|---|---|---|
| auto-zero sample at the column (uV) | 280.7 | 193.4 |
| transfer sample over 4 (uV) | 140.2 | 81.1 |
| total (uV) | 313.8 | 209.7 |
| supply current at tt (uA) | 105 | 112.6 |

Noise bench at tt and column bench at tt, schematic. The largest term left
is the cascode xncasr, whose noise current enters the output stage at gaten
above the GBW and reaches sum through S_az before that node's own pole near
100 MHz.
