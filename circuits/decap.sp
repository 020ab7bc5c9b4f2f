.subckt decap vdd vddq vss

* VDDQ
* The series poly sets Q near 1 against 0.3 nH in VDDQ plus 0.3 nH in VSS, so the package tank cannot ring.
Xdampq vddq plateq sky130_fd_pr__res_generic_po w=62 l=1 $ 0.78 ohm, sqrt(0.6 nH / 1 nF)
Xcapq vss plateq vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3150 $ thin-oxide gate in inversion, 3150 x 0.32 pF gives 1 nF

* VDD
Xdamp vdd plate sky130_fd_pr__res_generic_po w=62 l=1 $ 0.78 ohm, same tank as VDDQ
Xcap vss plate vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3150 $ 1 nF

.ends
