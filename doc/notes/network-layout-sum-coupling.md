# Wiring from out and the phase lines onto sum

Seen: the first routing of the drawn network carried 4.15 fF from out to sum,
2.98 fF from az_bar to sum and 0.95 fF from az to sum (network extracted alone
with signoff extract, extracted layout). Capacitance from out to sum adds to
Cf, so this one was 1.7 % of gain at gain 4. The two phase lines leave about
3.7 fC on sum when az falls, some 15 mV at the output at gain 4.

Cause: every gate, source and drain went up to one channel of packed tracks.
The sum and out tracks ended up side by side for 37 um, and the gate runs of
S_az and its dummy ran 0.16 um from the sum runs for 8 um.

Fix: gate contacts sit below the diffusions, so the phase lines have their own
tracks under the devices and no gate run goes up beside a drain. The upper
tracks are in a fixed order with sum between vss and range_top, and the S_az
pair has its sum and out runs 2.8 um apart. The same extraction now gives out
to sum 0.83 fF, az to sum 0.06 fF and az_bar to sum 0.03 fF.

Later, with the OTA drawn, the output range row failed on the extracted core
at ff_cold and 1.62 V (0.71 V against 1.2 V, signoff run of the column on the
extracted core). The incremental gain sat at 3.980 over the whole range,
just outside 0.5 % of 4, and the 0.83 fF from out to sum was most of that.
Taking the out terminals of S_az and S_fb out of the cell to the network
extracted alone showed that 0.70 fF of it came from the sum runs crossing
the out track above the row. out now leaves S_az and S_fb downwards, to a
track of its own under the substrate tap, and the extraction of the whole
core gives 0.32 fF from out to sum. The range bench then gives 1.27 to 1.33 V
at the four corners and the gain bench 0.25 % gain error at gain 4 at ff_cold
(`signoff sim` of the range and gain benches, extracted layout).
