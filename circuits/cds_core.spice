* CDS core: OTA, switched-capacitor network and VCM hold
.include ota.spice
.include cds_network.spice

* ota_out and out are joined by the level above. Benches that break the loop
* reach sum, input_plate, cfb and vcm_hold, which belong to this cell.
.subckt cds_core col ota_out out vcm vcm_quiet range1 range0 az in_track cf_reset fb vh vbp vcasp vcasn vabp vabn vdd vss
xota vcm_hold sum ota_out vbp vcasp vcasn vabp vabn vdd vss ota
xnetwork col sum input_plate cfb out vcm vcm_hold vcm_quiet range1 range0 az in_track cf_reset fb vh vdd vss cds_network
.ends cds_core
