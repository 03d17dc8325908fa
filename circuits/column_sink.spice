* Column current sink, 5 uA, cascoded nfet_01v8_lvt

.subckt column_sink col vbn vbc vss

* sink stack
xcascode col vbc mid vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 26 at ss_cold, wide for a Vds,sat of 45 mV
xbottom mid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 22 at ss_cold, L 2 to hold its current at Vds 0.1 V

* Bias expected at the pins
* vbn: 5 uA into a stacked copy of this cell (xbottom W=20 L=2 under xcascode
* W=24 L=0.5, cascode gate at vbc), with the bottom gate tied to the top drain.
* vbc: 2.5 uA into a diode nfet_01v8_lvt W=1.2 L=0.5, which puts mid near
* 0.11 V. A plain diode copy of xbottom would leave the sink 12% low, because
* xbottom runs at Vds 0.1 V in weak inversion.

.ends column_sink
