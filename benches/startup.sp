CDS column start-up from a 10 us supply ramp, with the reference on time, late and before the supply
.include startup_column.spice
.include column_bias.spice
.include column_line.spice
.include adc_load.spice
.include ../circuits/cds_column.spice

* The supply ramps from 0 to vdd over the first 10 us. The late reference
* arrives 5 us after the supply is up, with a 0.1 us edge.
.param ramp=10u late=15u

* steady copy, powered and biased from the start
vsupply0 supply0 0 {vdd}
iset0 0 set0 10u
xreference0 supply0 set0 iref0 startup_reference
xsteady supply0 iref0 out0 common0 vcm0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0 startup_column

* reference on time
vsupply1 supply1 0 pwl(0 0 {ramp} {vdd})
iset1 0 set1 10u
xreference1 supply1 set1 iref1 startup_reference
xontime supply1 iref1 out1 common1 vcm1 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1 startup_column

* reference late
vsupply2 supply2 0 pwl(0 0 {ramp} {vdd})
iset2 0 set2 pwl(0 0 {late} 0 {late+0.1u} 10u)
xreference2 supply2 set2 iref2 startup_reference
xlate supply2 iref2 out2 common2 vcm2 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2 startup_column

* reference before the supply
* An ideal source drives iref from t = 0, as a reference from an always-on
* supply would, so iref's only path is the row's clamp until vdd rises.
vsupply3 supply3 0 pwl(0 0 {ramp} {vdd})
iset3 0 iref3 10u
xearly supply3 iref3 out3 common3 vcm3 vbn3 vbc3 vbp3 vcasn3 vcasp3 vabn3 vabp3 startup_column

* steady bias on an ideal reference, the operating point of the early case
* The bench mirror runs a few percent below 10 uA, which moves vcasn by up to
* 10 mV, so the early case is held to a copy on the same ideal source.
iset4 0 iref4 10u
xsteady_ideal iref4 0 vbn4 vbc4 vbp4 vcasn4 vcasp4 vabn4 vabp4 supply0 0 column_bias
vcommon4 vcm4 0 0.2

.control
save supply0 iref0 out0 common0 vcm0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0
save supply1 iref1 out1 common1 vcm1 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1
save supply2 iref2 out2 common2 vcm2 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2
save supply3 iref3 out3 common3 vcm3 vbn3 vbc3 vbp3 vcasn3 vcasp3 vabn3 vabp3
save vcm4 vbn4 vbc4 vbp4 vcasn4 vcasp4 vabn4 vabp4
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply0 iref0 out0 common0 vcm0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0 supply1 iref1 out1 common1 vcm1 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1 supply2 iref2 out2 common2 vcm2 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2 supply3 iref3 out3 common3 vcm3 vbn3 vbc3 vbp3 vcasn3 vcasp3 vabn3 vabp3 vcm4 vbn4 vbc4 vbp4 vcasn4 vcasp4 vabn4 vabp4
.endc
.end
