* One column in auto-zero on its own supply, with a reference mirrored on that supply
.subckt startup_column supply setn out vcm vbn vbc vbp vcasn vcasp vabn vabp
+ level=0.55 common=0.2

* bench reference: a current into setn, mirrored twice, so iref sees a pfet's compliance
xsetn setn setn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn refp setn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp refp refp supply supply sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopyp iref refp supply supply sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM buffer share and column source, both on the ramping supply
bvcm vcm_source 0 v={min(common, v(supply))}
rvcm vcm_source vcm_in 10k
bcolumn source 0 v={min(level, v(supply))}
rsource source pixel_col 6k
xline pixel_col col column_line

* RESET state: az, in_track and fb on, cf_reset off, gain 4, ADC tracking
raz supply az 1k
rtrack supply in_track 1k
rfb supply fb 1k
rcfr cf_reset 0 1k
rrange supply range 1k

xcolumn col out iref vcm_in range az in_track cf_reset fb supply 0 cds_column
xadc out supply supply 0 adc_load

* bias lines brought out by name
evcm vcm 0 xcolumn.vcm 0 1
evbn vbn 0 xcolumn.vbn 0 1
evbc vbc 0 xcolumn.vbc 0 1
evbp vbp 0 xcolumn.vbp 0 1
evcasn vcasn 0 xcolumn.vcasn 0 1
evcasp vcasp 0 xcolumn.vcasp 0 1
evabn vabn 0 xcolumn.vabn 0 1
evabp vabp 0 xcolumn.vabp 0 1
.ends startup_column
