.subckt input_stage pad vref outp outn boost0 boost1 cal_short vdd vss

* CALIBRATION CONTROL
Xcalp cal_b cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, minimum size
Xcaln cal_b cal_short vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control, minimum size

* LOADS
* The loads hang from one shared header, so it carries common-mode current only and leaves the differential gain alone.
* It drops about 8 mV at 2 mA, which lowers the common mode by the same amount.
Xheader load_top cal_short vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=64 ad=116 as=119.6 pd=418.6 ps=431.6 $ about 4 ohm, cuts the load current during calibration
Xloadp1 load_top outp vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ two legs give 545 ohm, 1.24 V common mode at 1 mA
Xloadp2 load_top outp vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ second leg
Xloadn1 load_top outn vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ matches outp
Xloadn2 load_top outn vss sky130_fd_pr__res_high_po w=1.41 l=3.53 $ matches outp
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

* COMMON-MODE REPLICA
* During calibration the header and the cascodes are off, so no current flows in the loads and any load or tail
* mismatch leaves the outputs alone. The clamps then tie both outputs to this copy of one live branch, which
* sets the common mode the comparators see in operation. The clamps carry no DC current, so their resistance adds no error.
Xrep_load1 vdd ref_high vss sky130_fd_pr__res_high_po w=1.41 l=3.55 $ load plus twice the header drop, less half the shift
Xrep_load2 vdd ref_high vss sky130_fd_pr__res_high_po w=1.41 l=3.55 $ second leg
Xrep_casc common_ref cal_short rep_drain vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ copy of the cascode
Xrep_pair rep_drain vref rep_source vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ copy of the pair device
Xrep_tail1 rep_source rep_tail vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ copy of the tail
Xrep_tail2 rep_source rep_tail vss sky130_fd_pr__res_high_po w=1.41 l=2.24 $ copy of the tail
Xrep_switch rep_tail cal_short vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of the tail switch, off in operation

* HALF-LSB SHIFT
* The trim search floors, so it would leave 0 to 1 LSB (up to 2 LSB at the mid-code carry). outp is clamped 13 mV
* above outn, and the floating loads divide that to about 2.7 mV (half an LSB at tt) between the slicer inputs,
* so the search ends on the code nearest the offset. The metal resistor carries only the replica current.
Rshift ref_high common_ref sky130_fd_pr__res_generic_m1 w=1 l=100 $ 12.4 ohm, 1 mA/um in metal1

* OUTPUT CLAMPS
Xclamp_pp outp cal_b ref_high vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 1 kohm, settles a comparator kick in 150 ps
Xclamp_pn outn cal_b common_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Xclamp_pp
Xclamp_np outp cal_short ref_high vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps the PMOS at the fast corner
Xclamp_nn outn cal_short common_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xclamp_np

.ends
