* CDS column readout: column sink and core on the row's bias lines
.subckt cds_column col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range1 range0 az in_track cf_reset fb vh vdd vss
xsink col vbn vbc vss column_sink

* OTA output strapped to out here
xcore col out out vcm vcm_quiet range1 range0 az in_track cf_reset fb vh vbp vcasp vcasn vabp vabn vdd vss cds_core

* Bias lines run the column's height from the tap strip, and out runs to the ADC
cwire_vbn vbn vss 20f
cwire_vbc vbc vss 20f
cwire_vbp vbp vss 20f
cwire_vcasp vcasp vss 20f
cwire_vcasn vcasn vss 20f
cwire_vabp vabp vss 20f
cwire_vabn vabn vss 20f
cwire_col col vss 20f
cwire_out out vss 20f
.ends cds_column
