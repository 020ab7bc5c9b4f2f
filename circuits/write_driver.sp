.subckt write_driver pad din oe vdd vddq vss

* OUTPUT ENABLE
Xoebp oe_b oe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static input, minimum size
Xoebn oe_b oe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static input, minimum size

* PULL-UP GATE DRIVER
Xnandp1 pull_up_gate din vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ releases 0.4 pF of pull-up gate in about 100 ps
Xnandp2 pull_up_gate oe vddq vddq sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the din leg
Xnandn1 pull_up_gate din nand_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ twice the width for the series stack
Xnandn2 nand_mid oe vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ series stack

* PULL-DOWN GATE DRIVER
Xnorp1 nor_mid din vddq vddq sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ series stack, drives 0.1 pF of pull-down gate
Xnorp2 pull_down_gate oe_b nor_mid vddq sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ series stack
Xnorn1 pull_down_gate din vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ discharges 0.1 pF of pull-down gate
Xnorn2 pull_down_gate oe_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the pull-down off when oe is low

* OUTPUT TRANSISTORS
Xpull_up up_drain pull_up_gate vddq vddq sky130_fd_pr__pfet_01v8 w=184 l=0.15 nf=16 ad=26.68 as=30.01 pd=188.6 ps=212.2 $ about 24 ohm at VDDQ/2, the rest is poly
Xpull_down down_drain pull_down_gate vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32 $ about 24 ohm at VDDQ/2

* SERIES POLY
Xup1 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ eight legs give 16 ohm and linearize the pull-up
Xup2 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xup3 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xup4 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xup5 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xup6 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xup7 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xup8 up_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as up1
Xdown1 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ eight legs give 16 ohm and linearize the pull-down
Xdown2 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1
Xdown3 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1
Xdown4 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1
Xdown5 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1
Xdown6 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1
Xdown7 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1
Xdown8 down_drain pad vss sky130_fd_pr__res_high_po w=5.73 l=0.75 $ as down1

.ends
