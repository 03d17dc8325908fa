CDS column start-up from a 10 us supply ramp, with the reference on time and late
.include startup_column.spice
.include column_line.spice
.include adc_load.spice
.include ../circuits/cds_column.spice

* The supply ramps from 0 to vdd over the first 10 us. The late reference
* arrives 5 us after the supply is up, with a 0.1 us edge.
.param ramp=10u late=15u

* reference copy, powered and biased from the start
vsteady steady 0 {vdd}
isteady 0 set0 10u
xsteady steady set0 out0 vcm0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0 startup_column

* supply ramp with the reference present
vramp1 supply1 0 pwl(0 0 {ramp} {vdd})
iset1 0 set1 10u
xontime supply1 set1 out1 vcm1 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1 startup_column

* supply ramp with the reference arriving late
vramp2 supply2 0 pwl(0 0 {ramp} {vdd})
iset2 0 set2 pwl(0 0 {late} 0 {late+0.1u} 10u)
xlate supply2 set2 out2 vcm2 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2 startup_column

.control
save out0 vcm0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0
save out1 vcm1 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1
save out2 vcm2 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat out0 vcm0 vbn0 vbc0 vbp0 vcasn0 vcasp0 vabn0 vabp0 out1 vcm1 vbn1 vbc1 vbp1 vcasn1 vcasp1 vabn1 vabp1 out2 vcm2 vbn2 vbc2 vbp2 vcasn2 vcasp2 vabn2 vabp2
.endc
.end
