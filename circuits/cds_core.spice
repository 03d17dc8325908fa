* CDS core: OTA and switched-capacitor network
.include ota.spice
.include cds_network.spice

.subckt cds_core col out vcm range az in_track cf_reset fb vbp vbn vcasp vcasn vabp vabn vdd vss
xota vcm sum out vbp vbn vcasp vcasn vabp vabn vdd vss ota
xnetwork col sum out vcm range az in_track cf_reset fb vdd vss cds_network

* wire loads
cwire_out out vss 25f
cwire_vcm vcm vss 15f
.ends cds_core
