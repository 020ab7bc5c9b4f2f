.subckt vref_ladder code0 code1 code2 code3 code4 code5 vref vddq vss

* CELLS
.subckt vref_ladder_inverter in out vddq vss
Xp out in vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static decode, minimum size
.ends
.subckt vref_ladder_nand3 a b c out vddq vss
Xpa out a vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
Xpb out b vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
Xpc out c vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
Xna out a stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
Xnb stack1 b stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
Xnc stack2 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static decode, minimum size
.ends
.subckt vref_ladder_tap a b on off vddq vss
Xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold lets the taps near 0.9 V settle within 100 ns
Xp a off b vddq sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS, carries the upper taps where the NMOS is off
.ends
.subckt vref_ladder_group a b on off vddq vss
Xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the tap switch, one in every path
Xp a off b vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the tap PMOS
.ends
.subckt vref_ladder_unit a b
Xr a b sky130_fd_pr__res_generic_po w=1 l=1.93 $ 93 ohm, 140 units hold the string near 0.25 mW
.ends

* CODE COMPLEMENTS
* The decoder runs from vddq because the block has no vdd, and the two rails carry the same voltage.
Xcode_b0 code0 code_b0 vddq vss vref_ladder_inverter
Xcode_b1 code1 code_b1 vddq vss vref_ladder_inverter
Xcode_b2 code2 code_b2 vddq vss vref_ladder_inverter
Xcode_b3 code3 code_b3 vddq vss vref_ladder_inverter
Xcode_b4 code4 code_b4 vddq vss vref_ladder_inverter
Xcode_b5 code5 code_b5 vddq vss vref_ladder_inverter

* FINE DECODE
Xfine_nand0 code_b0 code_b1 code_b2 fine_b0 vddq vss vref_ladder_nand3
Xfine_inv0 fine_b0 fine0 vddq vss vref_ladder_inverter
Xfine_nand1 code0 code_b1 code_b2 fine_b1 vddq vss vref_ladder_nand3
Xfine_inv1 fine_b1 fine1 vddq vss vref_ladder_inverter
Xfine_nand2 code_b0 code1 code_b2 fine_b2 vddq vss vref_ladder_nand3
Xfine_inv2 fine_b2 fine2 vddq vss vref_ladder_inverter
Xfine_nand3 code0 code1 code_b2 fine_b3 vddq vss vref_ladder_nand3
Xfine_inv3 fine_b3 fine3 vddq vss vref_ladder_inverter
Xfine_nand4 code_b0 code_b1 code2 fine_b4 vddq vss vref_ladder_nand3
Xfine_inv4 fine_b4 fine4 vddq vss vref_ladder_inverter
Xfine_nand5 code0 code_b1 code2 fine_b5 vddq vss vref_ladder_nand3
Xfine_inv5 fine_b5 fine5 vddq vss vref_ladder_inverter
Xfine_nand6 code_b0 code1 code2 fine_b6 vddq vss vref_ladder_nand3
Xfine_inv6 fine_b6 fine6 vddq vss vref_ladder_inverter
Xfine_nand7 code0 code1 code2 fine_b7 vddq vss vref_ladder_nand3
Xfine_inv7 fine_b7 fine7 vddq vss vref_ladder_inverter

* COARSE DECODE
Xcoarse_nand0 code_b3 code_b4 code_b5 coarse_b0 vddq vss vref_ladder_nand3
Xcoarse_inv0 coarse_b0 coarse0 vddq vss vref_ladder_inverter
Xcoarse_nand1 code3 code_b4 code_b5 coarse_b1 vddq vss vref_ladder_nand3
Xcoarse_inv1 coarse_b1 coarse1 vddq vss vref_ladder_inverter
Xcoarse_nand2 code_b3 code4 code_b5 coarse_b2 vddq vss vref_ladder_nand3
Xcoarse_inv2 coarse_b2 coarse2 vddq vss vref_ladder_inverter
Xcoarse_nand3 code3 code4 code_b5 coarse_b3 vddq vss vref_ladder_nand3
Xcoarse_inv3 coarse_b3 coarse3 vddq vss vref_ladder_inverter
Xcoarse_nand4 code_b3 code_b4 code5 coarse_b4 vddq vss vref_ladder_nand3
Xcoarse_inv4 coarse_b4 coarse4 vddq vss vref_ladder_inverter
Xcoarse_nand5 code3 code_b4 code5 coarse_b5 vddq vss vref_ladder_nand3
Xcoarse_inv5 coarse_b5 coarse5 vddq vss vref_ladder_inverter
Xcoarse_nand6 code_b3 code4 code5 coarse_b6 vddq vss vref_ladder_nand3
Xcoarse_inv6 coarse_b6 coarse6 vddq vss vref_ladder_inverter
Xcoarse_nand7 code3 code4 code5 coarse_b7 vddq vss vref_ladder_nand3
Xcoarse_inv7 coarse_b7 coarse7 vddq vss vref_ladder_inverter

* STRING
Xbottom vss tap0 sky130_fd_pr__res_generic_po w=1 l=135.1 $ 70 units long, puts tap0 at half of vddq
Xunit1 tap0 tap1 vref_ladder_unit
Xunit2 tap1 tap2 vref_ladder_unit
Xunit3 tap2 tap3 vref_ladder_unit
Xunit4 tap3 tap4 vref_ladder_unit
Xunit5 tap4 tap5 vref_ladder_unit
Xunit6 tap5 tap6 vref_ladder_unit
Xunit7 tap6 tap7 vref_ladder_unit
Xunit8 tap7 tap8 vref_ladder_unit
Xunit9 tap8 tap9 vref_ladder_unit
Xunit10 tap9 tap10 vref_ladder_unit
Xunit11 tap10 tap11 vref_ladder_unit
Xunit12 tap11 tap12 vref_ladder_unit
Xunit13 tap12 tap13 vref_ladder_unit
Xunit14 tap13 tap14 vref_ladder_unit
Xunit15 tap14 tap15 vref_ladder_unit
Xunit16 tap15 tap16 vref_ladder_unit
Xunit17 tap16 tap17 vref_ladder_unit
Xunit18 tap17 tap18 vref_ladder_unit
Xunit19 tap18 tap19 vref_ladder_unit
Xunit20 tap19 tap20 vref_ladder_unit
Xunit21 tap20 tap21 vref_ladder_unit
Xunit22 tap21 tap22 vref_ladder_unit
Xunit23 tap22 tap23 vref_ladder_unit
Xunit24 tap23 tap24 vref_ladder_unit
Xunit25 tap24 tap25 vref_ladder_unit
Xunit26 tap25 tap26 vref_ladder_unit
Xunit27 tap26 tap27 vref_ladder_unit
Xunit28 tap27 tap28 vref_ladder_unit
Xunit29 tap28 tap29 vref_ladder_unit
Xunit30 tap29 tap30 vref_ladder_unit
Xunit31 tap30 tap31 vref_ladder_unit
Xunit32 tap31 tap32 vref_ladder_unit
Xunit33 tap32 tap33 vref_ladder_unit
Xunit34 tap33 tap34 vref_ladder_unit
Xunit35 tap34 tap35 vref_ladder_unit
Xunit36 tap35 tap36 vref_ladder_unit
Xunit37 tap36 tap37 vref_ladder_unit
Xunit38 tap37 tap38 vref_ladder_unit
Xunit39 tap38 tap39 vref_ladder_unit
Xunit40 tap39 tap40 vref_ladder_unit
Xunit41 tap40 tap41 vref_ladder_unit
Xunit42 tap41 tap42 vref_ladder_unit
Xunit43 tap42 tap43 vref_ladder_unit
Xunit44 tap43 tap44 vref_ladder_unit
Xunit45 tap44 tap45 vref_ladder_unit
Xunit46 tap45 tap46 vref_ladder_unit
Xunit47 tap46 tap47 vref_ladder_unit
Xunit48 tap47 tap48 vref_ladder_unit
Xunit49 tap48 tap49 vref_ladder_unit
Xunit50 tap49 tap50 vref_ladder_unit
Xunit51 tap50 tap51 vref_ladder_unit
Xunit52 tap51 tap52 vref_ladder_unit
Xunit53 tap52 tap53 vref_ladder_unit
Xunit54 tap53 tap54 vref_ladder_unit
Xunit55 tap54 tap55 vref_ladder_unit
Xunit56 tap55 tap56 vref_ladder_unit
Xunit57 tap56 tap57 vref_ladder_unit
Xunit58 tap57 tap58 vref_ladder_unit
Xunit59 tap58 tap59 vref_ladder_unit
Xunit60 tap59 tap60 vref_ladder_unit
Xunit61 tap60 tap61 vref_ladder_unit
Xunit62 tap61 tap62 vref_ladder_unit
Xunit63 tap62 tap63 vref_ladder_unit
Xtop tap63 vddq sky130_fd_pr__res_generic_po w=1 l=13.51 $ 7 units long, puts tap63 at 0.95 of vddq

* TAP SWITCHES
Xtap0 tap0 group0 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap1 tap1 group0 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap2 tap2 group0 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap3 tap3 group0 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap4 tap4 group0 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap5 tap5 group0 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap6 tap6 group0 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap7 tap7 group0 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap8 tap8 group1 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap9 tap9 group1 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap10 tap10 group1 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap11 tap11 group1 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap12 tap12 group1 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap13 tap13 group1 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap14 tap14 group1 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap15 tap15 group1 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap16 tap16 group2 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap17 tap17 group2 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap18 tap18 group2 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap19 tap19 group2 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap20 tap20 group2 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap21 tap21 group2 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap22 tap22 group2 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap23 tap23 group2 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap24 tap24 group3 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap25 tap25 group3 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap26 tap26 group3 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap27 tap27 group3 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap28 tap28 group3 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap29 tap29 group3 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap30 tap30 group3 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap31 tap31 group3 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap32 tap32 group4 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap33 tap33 group4 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap34 tap34 group4 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap35 tap35 group4 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap36 tap36 group4 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap37 tap37 group4 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap38 tap38 group4 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap39 tap39 group4 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap40 tap40 group5 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap41 tap41 group5 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap42 tap42 group5 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap43 tap43 group5 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap44 tap44 group5 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap45 tap45 group5 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap46 tap46 group5 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap47 tap47 group5 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap48 tap48 group6 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap49 tap49 group6 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap50 tap50 group6 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap51 tap51 group6 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap52 tap52 group6 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap53 tap53 group6 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap54 tap54 group6 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap55 tap55 group6 fine7 fine_b7 vddq vss vref_ladder_tap
Xtap56 tap56 group7 fine0 fine_b0 vddq vss vref_ladder_tap
Xtap57 tap57 group7 fine1 fine_b1 vddq vss vref_ladder_tap
Xtap58 tap58 group7 fine2 fine_b2 vddq vss vref_ladder_tap
Xtap59 tap59 group7 fine3 fine_b3 vddq vss vref_ladder_tap
Xtap60 tap60 group7 fine4 fine_b4 vddq vss vref_ladder_tap
Xtap61 tap61 group7 fine5 fine_b5 vddq vss vref_ladder_tap
Xtap62 tap62 group7 fine6 fine_b6 vddq vss vref_ladder_tap
Xtap63 tap63 group7 fine7 fine_b7 vddq vss vref_ladder_tap

* GROUP SWITCHES
Xgroup0 group0 vref coarse0 coarse_b0 vddq vss vref_ladder_group $ twice the tap switch, one in every path
Xgroup1 group1 vref coarse1 coarse_b1 vddq vss vref_ladder_group $ as group0
Xgroup2 group2 vref coarse2 coarse_b2 vddq vss vref_ladder_group $ as group0
Xgroup3 group3 vref coarse3 coarse_b3 vddq vss vref_ladder_group $ as group0
Xgroup4 group4 vref coarse4 coarse_b4 vddq vss vref_ladder_group $ as group0
Xgroup5 group5 vref coarse5 coarse_b5 vddq vss vref_ladder_group $ as group0
Xgroup6 group6 vref coarse6 coarse_b6 vddq vss vref_ladder_group $ as group0
Xgroup7 group7 vref coarse7 coarse_b7 vddq vss vref_ladder_group $ as group0

* DECAP
* The split matches a tap near 0.7 of vddq, so vref follows supply bounce as the pad does.
Xdecap_top vddq vref sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 $ 1.4 pF, 70 % of the decap to vddq
Xdecap_bottom vref vss sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pF to vss, 2 pF in all still settles within 100 ns
Cwire vref vss 30f $ wire to the input stage

.ends
