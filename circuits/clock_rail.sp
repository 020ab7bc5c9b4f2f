.subckt clock_rail vdd vdd_clk vss

* LOW-PASS FROM VDD
* The corner sits near 40 MHz, so the package ring near 200 MHz reaches the strobe path at about a fifth.
Xfilter vdd vdd_clk sky130_fd_pr__res_generic_po w=6 l=1 $ about 10 ohm at ss, 25 mV at the strobe path's 2.5 mA
Xcap vss vdd_clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1250 $ thin-oxide gate in inversion, 1250 x 0.32 pF gives 400 pF

.ends clock_rail
