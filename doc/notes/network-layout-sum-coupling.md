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
