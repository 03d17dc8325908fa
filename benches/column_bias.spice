* Row bias for a single column: bias_row and the tap of group 0

.subckt column_bias iref lp vbn vbc vbp vcasn vcasp vabn vabp vdd vss

* The other 15 outputs go to vss, where they carry no current, so that the
* bench supply holds one tap and the reference but not the rest of the row.
xrow iref lp group vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss bias_row

* group line, about 1 mm of narrow metal to the tap
rgroup1 group group_mid 50
cgroup1 group vss 50f
rgroup2 group_mid group_tap 50
cgroup2 group_mid vss 100f
cgroup3 group_tap vss 50f

xtap group_tap lp vbn vbc vbp vcasn vcasp vabn vabp vdd vss bias_tap

* The other 31 columns of the group. Each figure is one cds_column's load on
* the line at 100 kHz in the RESET state (tt, schematic), with its 20 fF of wire,
* and 20 fF more on vcasp and vcasn, which cds_column does not yet carry.
cothers_vbn vbn vss {31*280f}
cothers_vbc vbc vss {31*45f}
cothers_vbp vbp vdd {31*360f}
cothers_vcasp vcasp vdd {31*65f}
cothers_vcasn vcasn vss {31*35f}
cothers_vabp vabp vdd {31*30f}
cothers_vabn vabn vss {31*26f}

.ends column_bias
