* CDS column readout: bias, column sink and core
.subckt cds_column col out iref vcm_in range az in_track cf_reset fb vdd vss
xbias iref vcm_in vcm vbn vbc vbp vcasn vcasp vabn vabp vdd vss bias
xsink col vbn vbc vss column_sink

* OTA output strapped to out here
xcore col out out vcm range az in_track cf_reset fb vbp vcasp vcasn vabp vabn vdd vss cds_core

* Bias lines run the column's height from the bias block, and out runs to the ADC
cwire_vbn vbn vss 20f
cwire_vbc vbc vss 20f
cwire_vbp vbp vss 20f
cwire_vabp vabp vss 20f
cwire_vabn vabn vss 20f
cwire_col col vss 20f
cwire_out out vss 20f
.ends cds_column
