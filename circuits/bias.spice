* Column bias, mirrored from the 10 uA reference

.subckt bias iref vcm_in vcm vbn vbc vbp vcasn vcasp vabn vabp vdd vss

* reference, a cascoded copy of two sink cells
xref1 refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two sink bottom devices at 5 uA each
xref2 refmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrefc1 iref vbc refmid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ two sink cascodes, hold refmid near the sink's 0.11 V
xrefc2 iref vbc refmid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrbn iref vbn sky130_fd_pr__res_generic_po w=1 l=20 $ about 1 kOhm link from the reference drain to the sink gates
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds vbn against column kicks

* tail and top-source bias
* The vbp sink has no cascode. vbc is made from vbp, so a vbc-gated cascode
* here would let every branch start with zero current.
xsbp vbp_source vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8.8 l=2 nf=1 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 2.5 uA, half a sink device narrowed 12% for its higher Vds
xbp vbp_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2.5 uA, unit of the OTA tail at gm/ID 12

* branch sinks
xscp scpmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA, half a sink bottom device
xscpc vcasp_source vbc scpmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half a sink cascode, matches the reference Vds
xsabp sabpmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA, half a sink bottom device
xsabpc vabp vbc sabpmid vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half a sink cascode, matches the reference Vds

* branch sources
xscn vcasn_source vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2.5 uA, copy of xbp
xsabn vabn vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2.5 uA, copy of xbp
xsbc vbc vbp_source vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 2.5 uA, copy of xbp

* sink cascode bias
xbc vbc vbc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.5 uA diode, puts the sink's mid node near 0.11 V

* OTA cascode bias
xcpt cpmid vcasp_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, sets about 0.18 V across the top sources (0.21 V at fs, 85 C) and leaves the rest of the output Vsg to the cascode
xcpc vcasp_source vcasp_source cpmid vdd sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit of the OTA PMOS cascode
xcnb cnmid vcasn_source vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets about 0.36 V across the folding mirror for its Vdsat of 0.27 V, 0.39 V over 0.32 V at fs, 85 C
xcnc vcasn_source vcasn_source cnmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the OTA NMOS cascode

* OTA bias lines
* Each line that gates a noise-carrying OTA device is filtered, so the noise of
* the branch that makes it falls off well below the OTA's bandwidth. No DC
* current flows in the resistors. The cascode gates also couple to the output
* above the GBW, which the capacitors hold.
xrvbp vbp_source vbp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kOhm, 1.6 MHz with xcvbp
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7 $ 2.0 pF, referred to the sources' rail
xrvcasp vcasp_source vcasp vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kOhm, 3.2 MHz with xcvcasp
xcvcasp vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.0 pF
xrvcasn vcasn_source vcasn vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kOhm, 3.2 MHz with xcvcasn
xcvcasn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1.0 pF
xcvabp vabp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, class-AB lines are diode-driven and only decoupled
xcvabn vabn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

* class-AB P stack
xopr abpmid abpmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.8 l=1 nf=1 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ unit of the output PMOS
xabpr vabp vabp abpmid abpmid sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ unit of the floating PMOS, n-well on its source as there

* class-AB N stack
xonr abnmid abnmid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit of the output NMOS
xabnr vabn vabn abnmid vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit of the floating NMOS

* VCM decoupling
xrvcm vcm_in vcm sky130_fd_pr__res_generic_po w=1 l=10 $ about 0.5 kOhm link
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7 $ 2.0 pF, kT/C of 45 uV rms

.ends bias
