.subckt termination pad odt_en vddq vss

* ENABLE INVERTER ON VDDQ
Xinvp enable_b odt_en vddq vddq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static enable, drives 0.6 pF of switch gate
Xinvn enable_b odt_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static enable

* PMOS ENABLE
* The switch sits on the VDDQ side so the pad sees only the poly legs and not its junction.
Xswitch head enable_b vddq vddq sky130_fd_pr__pfet_01v8 w=432 l=0.15 nf=24 ad=62.64 as=67.86 pd=439 ps=475.5 $ about 8 ohm on, a sixth of the total to keep the termination linear

* POLY LEGS
Xleg1 head pad vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ widest drawn width, 200 ohm with its head
Xleg2 head pad vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ five legs give 40 ohm
Xleg3 head pad vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ as leg1
Xleg4 head pad vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ as leg1
Xleg5 head pad vss sky130_fd_pr__res_high_po w=5.73 l=2.25 $ as leg1

.ends
