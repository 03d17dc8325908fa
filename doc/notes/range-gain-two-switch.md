# Gain-2 output range and r1's bottom switch

Seen: the gain-2 output range (incremental gain within 0.5 % of 2, 1.62 V) was
0.54 V at ss_cold against its 0.6 V full scale, 0.65 V at ss_hot and 0.87 V at
tt and ff_cold, where the ramp itself ends (range bench, extracted core, run
build/range2/corners). The incremental gain rose smoothly above 2 from about
0.7 V at the output, reached +7.8 % at 0.89 V and then swung to -6.8 %. The
gain-4 ramp in the same run was flat within 0.03 % over the same output levels.

Cause: r1's bottom switch, between r1_bottom and cfb, was an lvt nmos of
0.56 um (a third of the old range switch, for a third of its capacitance) and
a minimum standard-Vt pmos. Near mid-supply both halves are barely on, and at
ss_cold the pair peaked at 386 kOhm at 0.9 V and was 54 kOhm at 0.8 V (DC sweep
of the pair alone, ss, -20 C, 1.62 V). During the ramp r1's charge lags the
output by R times 0.25 pF, and a lag that grows with the output reads as extra
gain. Half of Cf + r1 sits behind that switch, so a change of 1.5 MOhm per volt
gives about 2 % at the gain-2 ramp's 0.12 V/us, as seen. At gain 1 the output
stays below 0.5 V, where the same switch is a few kOhm.

Fix: the lvt nmos is 5.04 um, which gives 2.1 kOhm at 0.8 V and 19 kOhm at
0.9 V at ss_cold. It is static, and at gain 4 its gate is at 0 V with one end
on vcm and the other on out, so its size costs no charge injection and no
leakage into vcm. The
pmos stays a minimum standard-Vt device, for the reason in the crossed-corner
note. With it the gain-2 output range is 0.867, 0.806, 0.697 and 0.868 V at
tt, ss_hot, ss_cold and ff_cold (range bench, extracted core, run
build/range2/final). At tt and ff_cold that is the end of the ramp.
