# Switches of the CDS network

S_in at a 0.86 V column. A standard-Vt TG (n 1 um, p 2 um) measured 417 kOhm at
0.86 V at ss_cold (switch resistance bench, schematic), and the column reaches
0.9 V at ff_cold. S_in is now an lvt TG. Its charge is never kept, so the lvt
devices cost nothing in offset.

Dark offset from S_az. Without a dummy the gain-4 dark offset was +2.5 to +3.0
mV at every corner (network frame bench with an ideal OTA, schematic), and
widening the pmos half only gained about 0.5 mV per um. A small nmos dummy on
sum (W 0.42 um), driven by az_bar, takes most of the channel charge back. The
whole column now reads a dark gain-4 frame within 0.23% of full scale at every
corner (column bench, schematic).

Gain-1 feedback lag. S_fb and the gain-1 range switch are in series for the
range units, and at the planned width the feedback factor lagged 25 degrees at
10 MHz (AC run of the network bench) with out at 0.8 V at ss_cold. Both
switches were doubled (n 1.68, p 6 um), which leaves 12 degrees there and under
2 degrees in the gain-1 output range.

Leakage at hot corners with fast pfets. The gain-1 range switch's lvt pmos
half leaked from out into vcm at gain 4 with out near VDD, and the S_az pmos
half at L 0.15 leaked from out into sum, at fs, 85 C. The range switch's pmos
half is now a minimum standard-Vt device, which leaves the gain-1 path to its
lvt nmos half, and the S_az pmos half has L 0.5 (see the note on the output
range at hot skewed corners).

ADC sample error. The ADC switch's own charge left the held sample 2.2 mV high
at 1.4 V at tt (network frame bench). Half-size dummies on the sample side
bring the sample to within 0.1 mV of out.

The block benches named here were run while designing the network and are not
kept in the project.
