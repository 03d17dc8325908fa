* One column in auto-zero on its own supply, with the row bias and its tap
.subckt startup_column supply iref out common vcm vbn vbc vbp vcasn vcasp vabn vabp
+ level=0.55 vcm_level=0.2

xbias iref 0 vbn vbc vbp vcasn vcasp vabn vabp supply 0 column_bias

* VCM buffer share and column source, both on the ramping supply
bvcm common 0 v={min(vcm_level, v(supply))}
rvcm common vcm 10k
rvcm_quiet common vcm_quiet 10k
bcolumn source 0 v={min(level, v(supply))}
rsource source pixel_col 6k
xline pixel_col col column_line

* RESET state: az, vh, in_track and fb on, cf_reset off, gain 4, ADC tracking
raz supply az 1k
rvh supply vh 1k
rtrack supply in_track 1k
rfb supply fb 1k
rcfr cf_reset 0 1k
rrange supply range 1k

xcolumn col out vcm vcm_quiet vbn vbc vbp vcasn vcasp vabn vabp range range az in_track cf_reset fb vh supply 0 cds_column
xadc out supply supply 0 adc_load
.ends startup_column

* Bench reference: a current into setn, mirrored twice, so that iref sees a
* pfet's compliance on the ramping supply
.subckt startup_reference supply setn iref
xsetn setn setn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn refp setn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefp refp refp supply supply sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopyp iref refp supply supply sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends startup_reference
