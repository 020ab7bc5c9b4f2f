.subckt strobe_delay ck_in ckb_in code0 code1 code2 code3 code4 code5 ck ckb vdd vss

* CODE COMPLEMENTS
Xcp0 code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcn0 code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xcp1 code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcn1 code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xcp2 code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcn2 code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xcp3 code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcn3 code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xcp4 code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcn4 code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xcp5 code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcn5 code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum

* Every stage carries two unit loads, one on code5 and one on a lower bit. Bit k
* switches 2^k units spread along the line, so the loads stay evenly spread at
* every code and code 31 differs from code 32 by exactly one unit (stage 15).

* CK LINE
Xsp0 ck_in p1 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp1 p1 p2 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp2 p2 p3 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp3 p3 p4 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsp4 p4 p5 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp5 p5 p6 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp6 p6 p7 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp7 p7 p8 code5 code5b code1 code1b vdd vss strobe_delay_stage
Xsp8 p8 p9 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp9 p9 p10 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp10 p10 p11 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp11 p11 p12 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsp12 p12 p13 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp13 p13 p14 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp14 p14 p15 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp15 p15 p16 code5 code5b vss vdd vdd vss strobe_delay_stage ; lower-bit slot tied off
Xsp16 p16 p17 code5 code5b code0 code0b vdd vss strobe_delay_stage
Xsp17 p17 p18 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp18 p18 p19 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp19 p19 p20 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp20 p20 p21 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsp21 p21 p22 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp22 p22 p23 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp23 p23 p24 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp24 p24 p25 code5 code5b code1 code1b vdd vss strobe_delay_stage
Xsp25 p25 p26 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp26 p26 p27 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp27 p27 p28 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp28 p28 p29 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsp29 p29 p30 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsp30 p30 p31 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsp31 p31 p32 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xbp1p po p32 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; taper to the output
Xbp1n po p32 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper to the output
Xbp2p ck po vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; divider, phase_gen and wire, about 80 fF
Xbp2n ck po vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; divider, phase_gen and wire, about 80 fF
Cwp ck vss 10f ; wire estimate, 100 um to the divider and phase_gen

* CKB LINE
Xsn0 ckb_in n1 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn1 n1 n2 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn2 n2 n3 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn3 n3 n4 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsn4 n4 n5 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn5 n5 n6 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn6 n6 n7 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn7 n7 n8 code5 code5b code1 code1b vdd vss strobe_delay_stage
Xsn8 n8 n9 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn9 n9 n10 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn10 n10 n11 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn11 n11 n12 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsn12 n12 n13 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn13 n13 n14 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn14 n14 n15 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn15 n15 n16 code5 code5b vss vdd vdd vss strobe_delay_stage ; lower-bit slot tied off
Xsn16 n16 n17 code5 code5b code0 code0b vdd vss strobe_delay_stage
Xsn17 n17 n18 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn18 n18 n19 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn19 n19 n20 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn20 n20 n21 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsn21 n21 n22 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn22 n22 n23 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn23 n23 n24 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn24 n24 n25 code5 code5b code1 code1b vdd vss strobe_delay_stage
Xsn25 n25 n26 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn26 n26 n27 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn27 n27 n28 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn28 n28 n29 code5 code5b code2 code2b vdd vss strobe_delay_stage
Xsn29 n29 n30 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xsn30 n30 n31 code5 code5b code3 code3b vdd vss strobe_delay_stage
Xsn31 n31 n32 code5 code5b code4 code4b vdd vss strobe_delay_stage
Xbn1p no n32 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; taper to the output
Xbn1n no n32 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper to the output
Xbn2p ckb no vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; divider, phase_gen and wire, about 80 fF
Xbn2n ckb no vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; divider, phase_gen and wire, about 80 fF
Cwn ckb vss 10f ; wire estimate, 100 um to the divider and phase_gen

* STAGE
* The switches are 1 um wide because narrower ones leave the load lagging the
* stage, which bends the code curve and shortens the first pulse after idle.
.subckt strobe_delay_stage in out e5 e5b ex exb vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5:1, so a unit weighs the same on rising and falling nodes
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so a unit load moves the edge by one step
Xsa out e5 ca vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 1 um as noted above
Xta out e5b ca vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, full swing on the load
Xca vss ca vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; gate load, about 20 ps a unit at ss
Xsb out ex cb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, 1 um as noted above
Xtb out exb cb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, full swing on the load
Xcb vss cb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; gate load, about 20 ps a unit at ss
.ends strobe_delay_stage

.ends strobe_delay
