* One column around cds_core with the OTA output left open: bias, sink,
* noiseless column source and VCM path, ADC load
.subckt open_column ota_out out vcm range az in_track cf_reset fb adc_track vdd vss
+ level=0.55
iref vdd iref 10u
vvcm vcm_source vss 0.2
rvcm vcm_source vcm_in 10k noisy=0
xbias iref vcm_in vcm vbn vbc vbp vcasn vcasp vabn vabp vdd vss bias

* pixel follower output resistance and the column's capacitance
vcolumn source vss {level}
rsource source col 7k noisy=0
ccolumn col vss 2p
xsink col vbn vbc vss column_sink

xcore col ota_out out vcm range az in_track cf_reset fb vbp vcasp vcasn vabp vabn vdd vss cds_core
xadc out adc_track vdd vss adc_load

* bias lines and the run to the ADC as in cds_column
cwire_vbn vbn vss 20f
cwire_vbc vbc vss 20f
cwire_vbp vbp vss 20f
cwire_vabp vabp vss 20f
cwire_vabn vabn vss 20f
cwire_out out vss 20f
.ends open_column
