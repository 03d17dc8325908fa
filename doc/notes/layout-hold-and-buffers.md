# Drawing C_vh and the buffer strip

The first draw of the hold capacitor and the phase buffers had four kinds of DRC error (`signoff run --only drc` on the drawn core, KLayout and Magic).

C_vh stood 1.2 um right of the unit array. Its bottom plate must keep 1.2 um from any other bottom plate (capm.2b) and its capm 1.34 um from unrelated met3 (Magic's capm.11), so it now stands 1.8 um from the array's last unit. The met3 pad where its top plate drops to met2 also keeps 1.2 um from the plate (capm.2b_a).

The plate is 49.11 um long and holds an even number of via3 rows, so the centre of the via3 cross was 0.2 um off the plate's centre, and its edge rows stuck out of the met4 bars (m4.3_a). The met4 cross is now centred on the vias.

The buffers had their own nsdm and psdm, 0.35 um apart between neighbours, against 0.38 um (nsdm.1, psdm.1). Both implants now run the whole strip.
