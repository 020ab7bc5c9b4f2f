.subckt strobe_rx dqs dqsb ck ckb vdd vss

* BIAS
Xrb vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 19.5 kohm, 45 uA at tt
Xmb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long L for mirror accuracy

* FIRST STAGE
* Both pads idle at VDDQ, which lifts tail1 to about 0.75 V. Xmx then pulls a1p
* down so the idle pair reads dqs low. Near a crossing tail1 sits near 0.35 V and
* xmx is off, which keeps the crossing offset, and with it the duty error, small.
* Resistor loads hold the idle offset although the pair is then in triode.
Xmt1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; 6x the diode
Xm1 a1n dqs tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; gain near 7 at the crossing
Xm2 a1p dqsb tail1 vss sky130_fd_pr__nfet_01v8 w=4.32 l=0.15 nf=2 ad=0.6264 as=1.253 pd=4.9 ps=9.8 ; 8 percent wider, about 10 mV offset at any common mode
Xmx a1p tail1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 10 uA at idle, 50 to 80 mV on a1p
Xr1n vdd a1n vss sky130_fd_pr__res_high_po w=0.35 l=4.7 ; ratio to xrb sets the output common mode near 1.1 V
Xr1p vdd a1p vss sky130_fd_pr__res_high_po w=0.35 l=4.7 ; matches xr1n

* SECOND STAGE
Xmt2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 3x the diode
Xm3 x1 a1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; low Vt keeps the tail in saturation at ss
Xm4 x2 a1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matches xm3
Xmp1 x1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; diode load, low overdrive
Xmp2 x2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; matches xmp1

* CROSS COPIES
Xmp4 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 1x copy of the x2 side
Xmn4 y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode for the pull-down copy
Xmp6 y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 1x copy of the x1 side
Xmn6 y1 y1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xmn4

* OUTPUT LEGS
Xmp3 oa x1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 2x pull-up
Xmn3 oa y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2x pull-down
Xmp5 ob x2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; mirror image of xmp3
Xmn5 ob y1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; mirror image of xmn3

* CMOS BUFFERS
Xip1 ob1 oa vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; threshold set for 50 percent duty at ck
Xin1 ob1 oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the high-impedance leg
Xip2 ck ob1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; fanout 3
Xin2 ck ob1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; fanout 3
Xip3 oa1 ob vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matches xip1
Xin3 oa1 ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xin1
Xip4 ckb oa1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; matches xip2
Xin4 ckb oa1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; matches xin2

* WIRE
Cw_ck ck vss 5f ; wire estimate, 50 um to the delay line
Cw_ckb ckb vss 5f ; wire estimate, 50 um to the delay line

.ends strobe_rx
