.subckt input_stage pad vref outp outn boost0 boost1 cal_short vdd vss

* CALIBRATION CONTROL
Xcalp cal_b cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
Xcaln cal_b cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control, minimum size

* LOADS
Xloadp1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ two legs give 545 ohm, 1.24 V common mode at 1 mA
Xloadp2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ second leg
Xloadn1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ matches outp
Xloadn2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ matches outp
Cwirep outp vss 20f $ wire to eight comparators
Cwiren outn vss 20f $ wire to eight comparators

* CASCODES
* The cascode gates drop to vss during calibration, which cuts the pair off from the loads.
* Switching off the tails alone leaves the sources floating, and every pad edge then kicks about 20 mV between the outputs.
Xcascp outp cal_b drainp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ low threshold keeps drainp near 0.95 V from a vdd gate
Xcascn outn cal_b drainn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches the vref side

* INPUT PAIR
Xpairp drainp vref sourcep vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ about 10 mS at 1 mA, low threshold for the 0.65 V pad low level
Xpairn drainn pad sourcen vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches the vref side

* TAILS
Xtailp1 sourcep tailp vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ two legs give 400 ohm, 1 mA from a 0.46 V source
Xtailp2 sourcep tailp vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ second leg
Xtailn1 sourcen tailn vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ matches the vref side
Xtailn2 sourcen tailn vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ matches the vref side
Xtailswp tailp cal_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ about 50 ohm, small against the 400 ohm legs
Xtailswn tailn cal_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches the vref side

* DEGENERATION
Xdegen sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=4.4 $ 1.3 kohm sets the boost 0 gain near 1.3

* BOOST CAPACITORS
* Each capacitor is split in two halves of opposite orientation so the bottom-plate parasitic loads both sources alike.
Xsw0p sourcep boost0 boost0p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 60 ohm, well below the 0.43 pF reactance at 800 MHz
Xsw0n sourcen boost0 boost0n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches the vref side
Xcap0a boost0p boost0n sky130_fd_pr__cap_mim_m3_1 w=10.21 l=10.21 $ 0.21 pF, half of the boost0 step
Xcap0b boost0n boost0p sky130_fd_pr__cap_mim_m3_1 w=10.21 l=10.21 $ other half, reversed
Xsw1p sourcep boost1 boost1p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ twice the boost0 switch for twice the capacitance
Xsw1n sourcen boost1 boost1n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches the vref side
Xcap1a boost1p boost1n sky130_fd_pr__cap_mim_m3_1 w=14.66 l=14.66 $ 0.44 pF, half of the boost1 step
Xcap1b boost1n boost1p sky130_fd_pr__cap_mim_m3_1 w=14.66 l=14.66 $ other half, reversed

* CALIBRATION DUMMIES
* Each dummy copies one balanced branch with its gate on vref, so the loads keep their current and common mode during calibration.
Xdumcascp outp cal_short dummy_drainp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ narrower than the main cascode to save output capacitance
Xdumcascn outn cal_short dummy_drainn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matches outp
Xdummyp dummy_drainp vref dummy_sourcep vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ copy of the pair device
Xdummyn dummy_drainn vref dummy_sourcen vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ copy of the pair device
Xdumtailp1 dummy_sourcep dummy_tailp vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ copy of the tail
Xdumtailp2 dummy_sourcep dummy_tailp vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ copy of the tail
Xdumtailn1 dummy_sourcen dummy_tailn vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ copy of the tail
Xdumtailn2 dummy_sourcen dummy_tailn vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ copy of the tail
Xdumswp dummy_tailp cal_short vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the tail switch
Xdumswn dummy_tailn cal_short vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the tail switch

* OUTPUT SHORT
Xshortn outp cal_short outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak near 1.2 V, the PMOS carries the short
Xshortp outp cal_b outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ about 500 ohm, enough because the pair is cut off

.ends
