* One column around cds_core with the OTA output left open: bias, sink,
* noiseless column source and VCM path, ADC load
.subckt open_column ota_out out vcm range1 range0 lp az in_track cf_reset fb adc_track vh vdd vss
+ level=0.55
iref vdd iref 10u
xbias iref lp vbn vbc vbp vcasn vcasp vabn vabp vdd vss column_bias
vvcm vcm_source vss 0.2
rvcm vcm_source vcm 10k noisy=0
rvcm_quiet vcm_source vcm_quiet 10k noisy=0

* pixel follower output resistance and the column's capacitance
vcolumn source vss {level}
rsource source col 7k noisy=0
ccolumn col vss 2p
xsink col vbn vbc vss column_sink

xcore col ota_out out vcm vcm_quiet range1 range0 az in_track cf_reset fb vh vbp vcasp vcasn vabp vabn vdd vss cds_core
xadc out adc_track vdd vss adc_load

* The held VCM input has no DC path while S_vh is open. 1 GOhm to the line
* gives it the line's level, with a pole far below every band of interest.
rhold xcore.vcm_hold vcm 1g noisy=0

* bias lines and the run to the ADC as in cds_column
cwire_vbn vbn vss 20f
cwire_vbc vbc vss 20f
cwire_vbp vbp vss 20f
cwire_vcasp vcasp vss 20f
cwire_vcasn vcasn vss 20f
cwire_vabp vabp vss 20f
cwire_vabn vabn vss 20f
cwire_out out vss 20f
.ends open_column
