.subckt phase_gen ck ckb ph0 ph90 ph180 ph270 ckl0 ckl1 ckl2 ckl3 cks0 cks1 cks2 cks3 vdd vss

* The strobe input sits next to the output in both stacks because it arrives last.
* The ckl driver and the aoi pull-down are scaled to the larger ckl load, so cks and ckl rise together.

* PHASE 0
Xa0p1 sb0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa0p2 sb0 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa0n1 sb0 ck sm0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa0n2 sm0 ph270 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa0n3 sb0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always off, copies the drain load of xb0n3
Xb0p3 lp0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; aoi, away from the output, scaled with the pull-ups below it
Xb0p1 lb0 ck lp0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb0p2 lb0 ph270 lp0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb0n1 lb0 ck lm0 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb0n2 lm0 ph270 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb0n3 lb0 ph0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; aoi, holds ckl, not timing critical
Xd0p1 cks0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; two drawn comparators and the route, about 60 fF
Xd0n1 cks0 sb0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 ; two drawn comparators and the route, about 60 fF
Xd0p2 ckl0 lb0 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; about 125 fF of two comparators and the route, twice the cks load
Xd0n2 ckl0 lb0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 ; about 125 fF of two comparators and the route, twice the cks load
Cws0 cks0 vss 15f ; wire estimate, 150 um to two comparators
Cwl0 ckl0 vss 15f ; wire estimate, 150 um to two comparators

* PHASE 1
Xa1p1 sb1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa1p2 sb1 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa1n1 sb1 ckb sm1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa1n2 sm1 ph0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa1n3 sb1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always off, copies the drain load of xb1n3
Xb1p3 lp1 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; aoi, away from the output, scaled with the pull-ups below it
Xb1p1 lb1 ckb lp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb1p2 lb1 ph0 lp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb1n1 lb1 ckb lm1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb1n2 lm1 ph0 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb1n3 lb1 ph90 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; aoi, holds ckl, not timing critical
Xd1p1 cks1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; two drawn comparators and the route, about 60 fF
Xd1n1 cks1 sb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 ; two drawn comparators and the route, about 60 fF
Xd1p2 ckl1 lb1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; about 125 fF of two comparators and the route, twice the cks load
Xd1n2 ckl1 lb1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 ; about 125 fF of two comparators and the route, twice the cks load
Cws1 cks1 vss 15f ; wire estimate, 150 um to two comparators
Cwl1 ckl1 vss 15f ; wire estimate, 150 um to two comparators

* PHASE 2
Xa2p1 sb2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa2p2 sb2 ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa2n1 sb2 ck sm2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa2n2 sm2 ph90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa2n3 sb2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always off, copies the drain load of xb2n3
Xb2p3 lp2 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; aoi, away from the output, scaled with the pull-ups below it
Xb2p1 lb2 ck lp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb2p2 lb2 ph90 lp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb2n1 lb2 ck lm2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb2n2 lm2 ph90 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb2n3 lb2 ph180 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; aoi, holds ckl, not timing critical
Xd2p1 cks2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; two drawn comparators and the route, about 60 fF
Xd2n1 cks2 sb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 ; two drawn comparators and the route, about 60 fF
Xd2p2 ckl2 lb2 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; about 125 fF of two comparators and the route, twice the cks load
Xd2n2 ckl2 lb2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 ; about 125 fF of two comparators and the route, twice the cks load
Cws2 cks2 vss 15f ; wire estimate, 150 um to two comparators
Cwl2 ckl2 vss 15f ; wire estimate, 150 um to two comparators

* PHASE 3
Xa3p1 sb3 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa3p2 sb3 ph180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, only ends the pulse
Xa3n1 sb3 ckb sm3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa3n2 sm3 ph180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, same stack as the aoi
Xa3n3 sb3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always off, copies the drain load of xb3n3
Xb3p3 lp3 ph270 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; aoi, away from the output, scaled with the pull-ups below it
Xb3p1 lb3 ckb lp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb3p2 lb3 ph180 lp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, scaled with the ckl driver it loads
Xb3n1 lb3 ckb lm3 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb3n2 lm3 ph180 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; aoi, drives the wider ckl driver so ckl rises with cks
Xb3n3 lb3 ph270 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; aoi, holds ckl, not timing critical
Xd3p1 cks3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; two drawn comparators and the route, about 60 fF
Xd3n1 cks3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 ; two drawn comparators and the route, about 60 fF
Xd3p2 ckl3 lb3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 ; about 125 fF of two comparators and the route, twice the cks load
Xd3n2 ckl3 lb3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 ; about 125 fF of two comparators and the route, twice the cks load
Cws3 cks3 vss 15f ; wire estimate, 150 um to two comparators
Cwl3 ckl3 vss 15f ; wire estimate, 150 um to two comparators

* DECOUPLING
Xdc0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.65 pF of gate
Xdc1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.65 pF of gate
Xdc2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.65 pF of gate
Xdc3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.65 pF of gate

.ends phase_gen
