.subckt iq_divider ck ckb flush_ck flush_en ph0 ph90 ph180 ph270 rst vdd vss

* CLOCK SELECT
* Change flush_en only while ck and flush_ck are both low, so the switch itself makes no clock edge.
* The strobe side passes through low-threshold nfets. At ss a standard nfet is nearly off at mid-rail,
* so the crossing would reach the latches late.
* flush_clock_bar leads flush_clock by one inverter. The overlap is far shorter than the loop delay.
Xflush_bar_p flush_bar flush_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static control
Xflush_bar_n flush_bar flush_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control
Xflush_clock_bar_p flush_clock_bar flush_ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the clock nets through the flush pass gate
Xflush_clock_bar_n flush_clock_bar flush_ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the clock nets through the flush pass gate
Xflush_clock_p flush_clock flush_clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xflush_clock_bar_p
Xflush_clock_n flush_clock flush_clock_bar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xflush_clock_bar_n
Xselect_ck_n ck flush_bar clock vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; wider buys little and loads ck further
Xselect_ck_p ck flush_en clock vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the nfet carries most of each edge
Xselect_flush_n flush_clock flush_en clock vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flush path, little drain load on the clock
Xselect_flush_p flush_clock flush_bar clock vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; flush path, little drain load on the clock
Xselect_ckb_n ckb flush_bar clock_bar vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matches xselect_ck_n
Xselect_ckb_p ckb flush_en clock_bar vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xselect_ck_p
Xselect_flush_bar_n flush_clock_bar flush_en clock_bar vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xselect_flush_n
Xselect_flush_bar_p flush_clock_bar flush_bar clock_bar vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xselect_flush_p
Cwire_clock clock vss 3f ; wire estimate, 30 um across both latches
Cwire_clock_bar clock_bar vss 3f ; wire estimate, 30 um across both latches

* RESET RELEASE
* rst passes only while the clock is low, so a release during a running strobe still
* lets the first ck rising edge raise ph0. An idle strobe holds ck low.
Xlrn rst clock_bar rl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static input, minimum
Xlrp rst clock rl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; static input, minimum
Xrp rstb rl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives both nands and both enable latches
Xrn rstb rl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives both nands and both enable latches
Xkrp1 kr1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
Xkrp2 rl clock_bar kr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper on while the clock is high
Xkrn2 rl clock kr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper on while the clock is high
Xkrn1 kr2 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper

* LATE PHASE ENABLES
* ph180 and ph270 are the complements of ph0 and ph90, so the reset state alone would hold them high.
* Each stays gated low after the release until its true phase has been high once. The complement is
* already low when its enable latch sets, so the gate opens without an edge.
Xhold180_reset_p hold180 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold180_phase_p hold180_up ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold180_loop_p hold180 enable180 hold180_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold180_phase_n hold180 ph0 hold180_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold180_loop_n hold180 enable180 hold180_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold180_reset_n hold180_down rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xenable180_p enable180 hold180 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the wide gate input
Xenable180_n enable180 hold180 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the wide gate input
Xhold270_reset_p hold270 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold270_phase_p hold270_up ph90 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold270_loop_p hold270 enable270 hold270_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold270_phase_n hold270 ph90 hold270_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold270_loop_n hold270 enable270 hold270_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xhold270_reset_n hold270_down rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; not timing critical, minimum
Xenable270_p enable270 hold270 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the wide gate input
Xenable270_n enable270 hold270 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the wide gate input

* MASTER LATCH, OPEN WHILE THE CLOCK IS LOW
Xtmn ph0 clock_bar xm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass gate, overdrives the keeper
Xtmp ph0 clock xm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; passes the edge that raises ph90, wide against the select delay
Xgmp1 ym xm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand, pull-up against the series pull-down
Xgmp2 ym rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand, rst holds ym high
Xgmn1 ym xm gm vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; nand, latch node at the output for speed
Xgmn2 gm rstb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; nand, series pair
Xfmp1 fm1 ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak keeper
Xfmp2 xm clock_bar fm1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; keeper on while the clock is high
Xfmn2 xm clock fm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper on while the clock is high
Xfmn1 fm2 ym vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper

* SLAVE LATCH, OPEN WHILE THE CLOCK IS HIGH
* The slave inverts a copy of ph90 instead of passing ph270, which is still gated low at the first
* ck rising edge after a release.
Xfeedback_p feedback ym vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on ym, settles within half a period
Xfeedback_n feedback ym vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; light load on ym, settles within half a period
Xslave_data_p slave_up feedback vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; clocked inverter, data away from the output
Xslave_clock_p xs clock_bar slave_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; its edge raises ph0, overdrives the keeper
Xslave_clock_n xs clock slave_down vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; overdrives the keeper
Xslave_data_n slave_down feedback vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; clocked inverter, data away from the output
Xgsp1 ys xs vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; nand, pull-up against the series pull-down
Xgsp2 ys rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand, rst holds ys high
Xgsn1 ys xs gs vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand, latch node at the output for speed
Xgsn2 gs rstb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; nand, series pair, wider than the master for the clocked inverter
Xfsp1 fs1 ys vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak keeper
Xfsp2 xs clock fs1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; keeper on while the clock is low
Xfsn2 xs clock_bar fs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper on while the clock is low
Xfsn1 fs2 ys vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper

* OUTPUT DRIVERS
* ph0 and ph90 take one inverter from the latch, ph180 and ph270 two. The extra
* stage delays no edge that starts a sampling pulse, only gating edges and ckl ends.
Xo0p ph0 ys vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 ; 40 fF of phase_gen, retimer and wire
Xo0n ph0 ys vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 40 fF of phase_gen, retimer and wire
Xb2p ysb ys vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; predriver nand, fanout 2
Xb2n ysb ys stack180 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; predriver nand, series pull-down
Xgate180_p ysb enable180 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds ph180 low, static while running
Xgate180_n stack180 enable180 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; static input, wide so the stack costs little
Xo2p ph180 ysb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 40 fF of phase_gen, retimer and wire
Xo2n ph180 ysb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; wider than xo0n against the slower nand predriver
Xo1p ph90 ym vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 ; matches xo0p
Xo1n ph90 ym vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xo0n
Xb3p ymb ym vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; predriver nand, fanout 2
Xb3n ymb ym stack270 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches xb2n
Xgate270_p ymb enable270 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds ph270 low, static while running
Xgate270_n stack270 enable270 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; static input, wide so the stack costs little
Xo3p ph270 ymb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; matches xo2p
Xo3n ph270 ymb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matches xo2n

* WIRE
Cw0 ph0 vss 10f ; wire estimate, 100 um to phase_gen and the retimer
Cw1 ph90 vss 10f ; wire estimate, 100 um to phase_gen and the retimer
Cw2 ph180 vss 10f ; wire estimate, 100 um to phase_gen and the retimer
Cw3 ph270 vss 10f ; wire estimate, 100 um to phase_gen and the retimer

.ends iq_divider
