* CDS core: OTA and switched-capacitor network
.include ota.spice
.include cds_network.spice

* ota_out and out are joined by the level above. Benches that break the loop
* reach sum, input_plate and cfb, which belong to this cell.
.subckt cds_core col ota_out out vcm range az in_track cf_reset fb vbp vcasp vcasn vabp vabn vdd vss
xota vcm sum ota_out vbp vcasp vcasn vabp vabn vdd vss ota
xnetwork col sum input_plate cfb out vcm range az in_track cf_reset fb vdd vss cds_network
.ends cds_core
