* cds_core with the OTA output brought out, for loop-gain and noise probes
.subckt open_core col ota_out out sum vcm range az in_track cf_reset fb vbp vbn vcasp vcasn vabp vabn vdd vss
xota vcm sum ota_out vbp vbn vcasp vcasn vabp vabn vdd vss ota
xnetwork col sum out vcm range az in_track cf_reset fb vdd vss cds_network
cwire_out out vss 25f
cwire_vcm vcm vss 15f
.ends open_core

* One column around an open core: bias, sink, noiseless column source and VCM path, ADC load
.subckt open_column ota_out out sum vcm range az in_track cf_reset fb adc_track vdd vss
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

xcore col ota_out out sum vcm range az in_track cf_reset fb vbp vbn vcasp vcasn vabp vabn vdd vss open_core
xadc out adc_track vdd vss adc_load
.ends open_column
