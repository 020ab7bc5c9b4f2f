.subckt strobe_delay ck_in ckb_in code0 code1 code2 code3 code4 code5 code6 rate ck ckb vdd vss

* CODE AND RATE COMPLEMENTS
Xccode0p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xccode1p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xccode2p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xccode3p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode3n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xccode4p code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode4n code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xccode5p code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode5n code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xccode6p code6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xccode6n code6b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum
Xcratep rateb rate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, minimum
Xcraten rateb rate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static, minimum

* Every stage carries one switched load of four units, the last stage code1's two and code0's one.
* A bit's loads sit on pairs of adjacent stages, and half of its pairs start on an odd stage. With
* every pair on an even start, the falling edge ran 40 ps behind the rising one at mid codes.

* CK LINE
Xsp0 ck_in p1 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp1 p1 p2 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp2 p2 p3 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp3 p3 p4 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp4 p4 p5 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp5 p5 p6 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp6 p6 p7 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsp7 p7 p8 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsp8 p8 p9 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp9 p9 p10 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp10 p10 p11 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp11 p11 p12 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp12 p12 p13 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp13 p13 p14 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp14 p14 p15 code2 code2b rate rateb vdd vss strobe_delay_stage
Xsp15 p15 p16 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp16 p16 p17 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp17 p17 p18 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp18 p18 p19 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp19 p19 p20 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp20 p20 p21 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp21 p21 p22 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsp22 p22 p23 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsp23 p23 p24 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp24 p24 p25 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp25 p25 p26 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp26 p26 p27 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsp27 p27 p28 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp28 p28 p29 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsp29 p29 p30 code3 code3b rate rateb vdd vss strobe_delay_stage
Xsp30 p30 p31 code3 code3b rate rateb vdd vss strobe_delay_stage
Xsp31 p31 p32 code1 code1b code0 code0b rate rateb vdd vss strobe_delay_stage_lsb
Xbp1p po p32 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; taper to the output
Xbp1n po p32 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper to the output
Xbp2p ck po vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; divider, phase_gen and wire, about 80 fF
Xbp2n ck po vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; divider, phase_gen and wire, about 80 fF
Cwp ck vss 10f ; wire estimate, 100 um to the divider and phase_gen

* CKB LINE
Xsn0 ckb_in n1 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn1 n1 n2 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn2 n2 n3 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn3 n3 n4 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn4 n4 n5 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn5 n5 n6 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn6 n6 n7 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsn7 n7 n8 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsn8 n8 n9 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn9 n9 n10 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn10 n10 n11 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn11 n11 n12 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn12 n12 n13 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn13 n13 n14 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn14 n14 n15 code2 code2b rate rateb vdd vss strobe_delay_stage
Xsn15 n15 n16 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn16 n16 n17 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn17 n17 n18 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn18 n18 n19 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn19 n19 n20 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn20 n20 n21 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn21 n21 n22 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsn22 n22 n23 code4 code4b rate rateb vdd vss strobe_delay_stage
Xsn23 n23 n24 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn24 n24 n25 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn25 n25 n26 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn26 n26 n27 code5 code5b rate rateb vdd vss strobe_delay_stage
Xsn27 n27 n28 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn28 n28 n29 code6 code6b rate rateb vdd vss strobe_delay_stage
Xsn29 n29 n30 code3 code3b rate rateb vdd vss strobe_delay_stage
Xsn30 n30 n31 code3 code3b rate rateb vdd vss strobe_delay_stage
Xsn31 n31 n32 code1 code1b code0 code0b rate rateb vdd vss strobe_delay_stage_lsb
Xbn1p no n32 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; taper to the output
Xbn1n no n32 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; taper to the output
Xbn2p ckb no vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; divider, phase_gen and wire, about 80 fF
Xbn2n ckb no vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; divider, phase_gen and wire, about 80 fF
Cwn ckb vss 10f ; wire estimate, 100 um to the divider and phase_gen

* STAGES
* rate high adds a companion behind each load, so only loads that the code has switched in grow, and
* code 0 stays where it is. The wide rate switch keeps the companion from lagging its load.
.subckt strobe_delay_stage in out e eb rate rateb vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5:1, so a unit weighs the same on rising and falling nodes
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so a unit load moves the edge by one step
Xsn out e load vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um of drain on the stage, as two 1 um switches, so code 0 stays put
Xsp out eb load vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; full swing on the load
Xload vss load vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.85 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units, 21 ps a unit at ss on average
Xrn load rate extra vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the code switch, against the series lag
Xrp load rateb extra vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; full swing on the companion
Xextra vss extra vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.85 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 1.5 times the load, so the step doubles through two switches
.ends strobe_delay_stage

.subckt strobe_delay_stage_lsb in out e1 e1b e0 e0b rate rateb vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; as in strobe_delay_stage
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in strobe_delay_stage
Xs1n out e1 load1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of a four-unit load
Xs1p out e1b load1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of a four-unit load
Xload1 vss load1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.85 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two units
Xr1n load1 rate extra1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of a four-unit load
Xr1p load1 rateb extra1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of a four-unit load
Xextra1 vss extra1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.85 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; half of a four-unit load
Xs0n out e0 load0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a quarter of a four-unit load
Xs0p out e0b load0 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a quarter of a four-unit load
Xload0 vss load0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.85 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one unit
Xr0n load0 rate extra0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of a four-unit load
Xr0p load0 rateb extra0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a quarter of a four-unit load
Xextra0 vss extra0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.85 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; a quarter of a four-unit load
.ends strobe_delay_stage_lsb

.ends strobe_delay
