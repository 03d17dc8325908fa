# Bright light and the reset sample

The column bench ends with a frame under continuous light at ten times full
scale. The pixel then discharges during SAMPLE, before the reset level is
taken, so the CDS difference shrinks and the frame reads grey or black.

| Corner | Output above VCM, bright frame |
|---|---|
| tt | 0.24 V |
| ss_hot | 0.30 V |
| ss_cold | 0.02 V |
| ff_cold | 0.14 V |

A full-scale frame reads 1.2 V at gain 4, so every corner reads dark here
(signoff run of the column bench, schematic). In the pixel's own bench (pixel, column line and sink, schematic) the
column loses about 75 mV during the 0.5 us SAMPLE window for each multiple of
full-scale light, so the reset sample reaches the column floor near 7 times
full scale at ss_cold and near 10 times at tt. An anti-eclipse clamp on the
column is the usual cure and waits for the specification to ask for it.
