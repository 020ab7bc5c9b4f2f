.subckt strongarm inp inn ckl cks ai_en trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss

* INPUT STAGE
Xinp first_n inp input_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; 1.5 um2 per side, with the doubled tail it meets the decision budget at less input load than twice the first cut
Xinn first_p inn input_tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; matches Xinp
Xinput_tail input_tail cks vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; about twice the first cut's current, against the drawn first-stage wiring
Xprecharge_p first_p cks vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; settles the drawn node against the trim current before cks rises, at ss too
Xprecharge_n first_n cks vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; matches Xprecharge_p

* ACTIVE INDUCTOR
* The loads need no clock gate of their own. While cks is low the precharge holds both nodes at vdd, so the loads carry no current.
* With ai_en low the park device holds the shared source at vss, where both inductors are off. Left floating, the
* source sat between 0.5 and 0.76 V at a level that followed the previous decision.
Xinductor_p first_p inductor_gate_p inductor_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; scaled with the tail current
Xinductor_n first_n inductor_gate_n inductor_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; matches Xinductor_p
Xinductor_r_p inductor_gate_p first_p vss sky130_fd_pr__res_high_po w=0.35 l=2 ; half the resistance against twice the gate keeps the zero where it was
Xinductor_r_n inductor_gate_n first_n vss sky130_fd_pr__res_high_po w=0.35 l=2 ; matches Xinductor_r_p
Xinductor_switch inductor_source ai_off vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; under 50 mV drop at the full tail current
Xinductor_park inductor_source ai_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xai_off_p ai_off ai_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xai_off_n ai_off ai_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size

* RELEASE
* The latch may not regenerate before the first stage has built a difference, so its coupling devices are driven
* through inverters from the falling first-stage nodes. The side that falls faster releases its half of the latch first.
Xrelease_p_up release_p first_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; sized with the latch, wide lvt pull-up puts the threshold near 1.1 V
Xrelease_p_down release_p first_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, keeps the threshold high
Xrelease_n_up release_n first_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; matches Xrelease_p_up
Xrelease_n_down release_n first_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches Xrelease_p_down

* LATCH
Xcouple_p latch_p release_p latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; twice the first cut, against the drawn latch wiring
Xcouple_n latch_n release_n latch_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; matches Xcouple_p
Xlatch_tail latch_tail ckl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9 ; drops under 50 mV during regeneration
Xpull_down_p outp outn latch_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; sets the regeneration time constant with the output load
Xpull_down_n outn outp latch_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; matches Xpull_down_p
Xpull_up_p outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; only restores and holds the losing side
Xpull_up_n outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches Xpull_up_p

* RESET
* CKL is low for only 0.6 ns at 1.6 Gb/s. The equalisers clear what the resets leave of the last decision within that time,
* because a residue of about 90 mV on the outputs made the comparator favour its last decision by up to 25 mV.
Xreset_p outp ckl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; back to vdd within 300 ps of ckl falling at ss
Xreset_n outn ckl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; matches Xreset_p
Xreset_latch_p latch_p ckl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the stack so no decision carries over
Xreset_latch_n latch_n ckl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches Xreset_latch_p
Xequal_out outp ckl outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; under 2 mV left between the outputs at ss
Xequal_latch latch_p ckl latch_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same size as the latch resets

* TRIM BIAS
* With ai_en low the active inductors are off and at ss the same trim current moves the threshold about twice as far, so
* the fast leg is switched off and the reference drops to about 0.43 of its ai_en high value.
Xbias_r vdd cascode_bias vss sky130_fd_pr__res_xhigh_po w=0.35 l=33 ; reference with ai_en low
Xbias_fast_r vdd bias_fast vss sky130_fd_pr__res_xhigh_po w=0.35 l=12.5 ; adds the rest of the reference with ai_en high
Xbias_fast_switch bias_fast ai_off cascode_bias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xcascode_diode cascode_bias cascode_bias source_bias vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; puts the cascode gates about 0.65 V above the units
Xsource_diode source_bias source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 ; four units, so each unit carries a quarter of the reference
Xcascode_decap vss cascode_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30 fF against kick from the steering nodes
Xsource_decap vss source_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 30 fF against kick from the units

* TRIM DAC
* Both switches of a bit take their gates from equal local inverters. A switch gate on the port itself saw a
* stiffer drive than its partner on trimb, so the two input signs differed by 36 ps at ss.
* Every weight is a copy (m) of one unit. The kit scales its corner threshold shift with the total width, so weights built from fingers lose their ratio at ss and ff.
* The current flows all the time. With cks low it passes through the precharge devices, so the reset level already
* carries the trim and every steering node sits at its conducting level when cks rises. The release inverters turn the
* reset-level difference into a head start of one side, so the threshold stays linear in the code.
* Every steering switch carries the same current per square, so every bit leaves saturation at the same first-stage level and the mid-code carry stays within 0.4 LSB.
Xtrim_inv_p0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_inv_n0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_buf_p0 trimt0 trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xtrim_buf_n0 trimt0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xunit0 unit0 source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same area as a 0.42/8 unit at half the overdrive, which leaves the reference its headroom
Xcascode0 steer0 cascode_bias unit0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same density as the unit
Xsteer_p0 first_p trimt0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four units per 0.42/0.15 square in every switch
Xsteer_n0 first_n trimb0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches Xsteer_p0

Xtrim_inv_p1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_inv_n1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_buf_p1 trimt1 trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xtrim_buf_n1 trimt1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xunit1 unit1 source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 ; two units
Xcascode1 steer1 cascode_bias unit1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2 mult=2 ; same density as the unit
Xsteer_p1 first_p trimt1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same current density as every switch
Xsteer_n1 first_n trimb1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches Xsteer_p1

Xtrim_inv_p2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_inv_n2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_buf_p2 trimt2 trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xtrim_buf_n2 trimt2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xunit2 unit2 source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 ; four units
Xcascode2 steer2 cascode_bias unit2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 mult=4 ; same density as the unit
Xsteer_p2 first_p trimt2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same current density as every switch
Xsteer_n2 first_n trimb2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matches Xsteer_p2

Xtrim_inv_p3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_inv_n3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_buf_p3 trimt3 trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xtrim_buf_n3 trimt3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xunit3 unit3 source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 ; eight units
Xcascode3 steer3 cascode_bias unit3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8 mult=8 ; same density as the unit
Xsteer_p3 first_p trimt3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 ; same current density as every switch
Xsteer_n3 first_n trimb3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2 ; matches Xsteer_p3

Xtrim_inv_p4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_inv_n4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_buf_p4 trimt4 trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xtrim_buf_n4 trimt4 trimb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xunit4 unit4 source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 ; 16 units
Xcascode4 steer4 cascode_bias unit4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16 mult=16 ; same density as the unit
Xsteer_p4 first_p trimt4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 ; same current density as every switch
Xsteer_n4 first_n trimb4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4 ; matches Xsteer_p4

Xtrim_inv_p5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_inv_n5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xtrim_buf_p5 trimt5 trimb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xtrim_buf_n5 trimt5 trimb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the p switch as trimb drives the n switch
Xunit5 unit5 source_bias vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 ; 32 units
Xcascode5 steer5 cascode_bias unit5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32 mult=32 ; same density as the unit
Xsteer_p5 first_p trimt5 steer5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 ; same current density as every switch
Xsteer_n5 first_n trimb5 steer5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8 ; matches Xsteer_p5

.ends strongarm
