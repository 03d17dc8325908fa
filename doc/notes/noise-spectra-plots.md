# Noise spectra written from the wrong plots

Seen: the first noise deck that wrote its spectra for the datasheet picked the
density plots by name (noise13 and noise15, counted from the eight analyses of
the four integration stops). The two files came out with 141 and 161 points,
so one held the 10 GHz sweep of the transfer sample and the other the 100 GHz
sweep of the stored charge (`signoff sim signoff/cds.toml noise --corner tt`,
extracted core).

Cause: ngspice numbered the noise plots of that run two higher than counted,
so fixed plot names do not hold in this deck.

Fix: right after each analysis the deck steps back one plot (`setplot
previous`), which is that analysis's density plot, and writes it. The last
stop overwrites the others. readout/plot_datasheet.py stops unless both
spectra reach 100 GHz on the same frequencies. The noise figures did not
change (221.94 uV at tt).
