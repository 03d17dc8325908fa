# Noise estimate of one readout

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise row is an estimate from .noise. The noise bench
(benches/noise.sp) holds the column in two small-signal states, with the
switches as transistors on or off, and counts two samples.

| Sample | What the deck integrates | Referred to the column |
|---|---|---|
| end of auto-zero | charge on sum when S_az opens, Q = (Cin + Cf + Cp) v(sum) - Cin v(input_plate) - Cf v(cfb) | Q / Cin |
| ADC sample in transfer | v(sample) at gain 4 with the ADC tracking | divided by 4 |

The two samples are taken microseconds apart, so they are added as powers.
Each holds every source of its own phase once: the OTA, the switches, the
sink, the bias lines and the VCM path. Pixel, column source and the bench's
VCM source are noiseless.

## Stored charge

We read Q through noiseless VCVSs in series (E sources make no noise). Adding
the sum, column and VCM integrals instead treats them as independent, but
they are strongly correlated. On the first-cut circuit the separate terms gave
454 uV at the column and the stored charge 314 uV (noise bench at tt, schematic).

The deck measures Cin, Cf and Cp itself. A copy of the column in the
auto-zero state has sum, input_plate, cfb and out driven through 1 F from
equal AC sources, so at 1 MHz the current into sum is Cp's alone. Grounding
the input plate adds Cin, and grounding cfb as well adds Cf. vcm is held in
that copy, because S_cfr would otherwise carry the cfb drive onto the OTA's
other input and hide part of its gate capacitance (Cf then read 267 fF instead
of 250 fF). The deck stops if sum, input_plate or cfb are not at their
auto-zero levels, which is what a net missing from the core looks like.

## Integration range

The integrals start at 1 kHz, because CDS removes what drifts slower than a
frame. The deck prints each one up to 100 MHz, 1 GHz, 10 GHz and 100 GHz,
and the post script takes the last one only if the decade before it added
less than 1 %. v(sum) alone still grew above 1 GHz. The stored charge does
not, because above the S_az corner the noise at out no longer reaches sum.

| Stop | auto-zero, first cut (uV) | auto-zero, now (uV) | transfer at the sample, now (uV) |
|---|---|---|---|
| 100 MHz | 258.3 | 166.4 | 316.7 |
| 1 GHz | 280.1 | 192.5 | 324.3 |
| 10 GHz | 280.6 | 193.3 | 324.4 |
| 100 GHz | 280.7 | 193.4 | 324.5 |

Noise bench at tt, schematic.
