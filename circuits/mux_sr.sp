.subckt mux_sr ap an bp bn prev force_en force_sel rst q qb vdd vss

* SELECT
* select_b = not (force_en and force_sel or not force_en and prev), so select high picks the a comparator
Xforce_inv_p force_en_b force_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xforce_inv_n force_en_b force_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xselect_p1 select_up force_en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, two in series into 40 fF of stack gates
Xselect_p2 select_up force_sel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, two in series into 40 fF of stack gates
Xselect_p3 select_b force_en_b select_up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, two in series into 40 fF of stack gates
Xselect_p4 select_b prev select_up vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; aoi, two in series into 40 fF of stack gates
Xselect_n1 select_b force_en select_force vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; aoi, settles 60 ps before the comparators decide at ss
Xselect_n2 select_force force_sel vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; aoi, settles 60 ps before the comparators decide at ss
Xselect_n3 select_b force_en_b select_prev vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; aoi, settles 60 ps before the comparators decide at ss
Xselect_n4 select_prev prev vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; aoi, settles 60 ps before the comparators decide at ss
Xselect_inv_p select select_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 40 fF of stack gates
Xselect_inv_n select select_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 40 fF of stack gates

* SET AND RESET
* Both comparator outputs dip to about 1 V before the latch resolves. Weak series pull-downs put these gates near 0.7 V, so a dip never fires them.
Xset_pa set_up_a an vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide, raises the trip point
Xset_pas set select_b set_up_a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xset_pa
Xset_pb set_up_b bn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xset_pa
Xset_pbs set select set_up_b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xset_pa
Xset_na set an set_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, lowers the trip point
Xset_nas set select_b set_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xset_nb set_down bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xset_nbs set_down select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xreset_pa reset_up_a ap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same gate as set
Xreset_pas reset select_b reset_up_a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same gate as set
Xreset_pb reset_up_b bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same gate as set
Xreset_pbs reset select reset_up_b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same gate as set
Xreset_na reset ap reset_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same gate as set
Xreset_nas reset select_b reset_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same gate as set
Xreset_nb reset_down bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same gate as set
Xreset_nbs reset_down select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same gate as set

* LATCH
* Each node is pulled up straight from the selected comparator output and pulled down by the opposite pulse.
* Neither edge waits for the other node. The pull-ups need the output below about 0.85 V, under the dip.
Xq_latch_ua q_latch_up_a an vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide enough to flip the keeper in one gate delay
Xq_latch_uas q_latch select_b q_latch_up_a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xq_latch_ua
Xq_latch_ub q_latch_up_b bn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xq_latch_ua
Xq_latch_ubs q_latch select q_latch_up_b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xq_latch_ua
Xq_latch_d q_latch reset vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; overrides the keeper and the qb buffer load
Xqb_latch_ua qb_latch_up_a ap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; drives the q buffer gate
Xqb_latch_uas qb_latch select_b qb_latch_up_a vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xqb_latch_ua
Xqb_latch_ub qb_latch_up_b bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xqb_latch_ua
Xqb_latch_ubs qb_latch select qb_latch_up_b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches Xqb_latch_ua
Xqb_latch_d qb_latch set vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the q buffer gate
Xkeep_p qb_latch q_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, weak keeper
Xkeep_n qb_latch q_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, weak keeper
Xkeep_bp q_latch qb_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, weak keeper
Xkeep_bn q_latch qb_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, weak keeper
Xpreset qb_latch rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flips the keeper, q idles high

* OUTPUTS
Xq_p q qb_latch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 15 fF wire, a flip-flop input and the next prev
Xq_n q qb_latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; same load
Xqb_p qb q_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; lightly loaded
Xqb_n qb q_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lightly loaded
Cwire_q q vss 15f ; wire estimate to the retimer and the next phase

.ends mux_sr
