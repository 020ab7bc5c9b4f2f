.subckt retimer d0 d1 d2 d3 ph0 ph90 ph180 ph270 rst q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd vss

* ph0 and ph180 are not connected. Every transfer is timed from ph90 and ph270, and the
* other two phases stay on the port list to keep the lane interface uniform.

* PHASE BUFFERS
Xbuf90 ph90 vss vss vdd vdd ck90 sky130_fd_sc_hd__clkbuf_2 $ eight clock pins behind one small input
Xbuf270 ph270 vss vss vdd vdd ck270 sky130_fd_sc_hd__clkbuf_1 $ three clock pins, smallest clock buffer
Cck90 ck90 vss 5f $ wire, clock row over eight flops
Cck270 ck270 vss 3f $ wire

* FIRST STEP
* Each pair is captured 2 and 3 UI after its own sampling edges, where both bits are stable
* for every tpath and divider delay. An earlier phase leaves the later bit under 0.3 UI of
* setup, and a later phase breaks the hold of the earlier bit.
Xa0 ck270 d0 vss vss vdd vdd a0 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one D pin
Xa1 ck270 d1 vss vss vdd vdd a1 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one D pin
Xn2 ck90 d2 vss vss vdd vdd n2 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives two D pins
Xn3 ck90 d3 vss vss vdd vdd n3 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives two D pins

* SECOND STEP
Xn0 ck90 a0 vss vss vdd vdd n0 sky130_fd_sc_hd__dfxtp_1 $ 2 UI from ck270 on both sides, drives two D pins
Xn1 ck90 a1 vss vss vdd vdd n1 sky130_fd_sc_hd__dfxtp_1 $ 2 UI from ck270 on both sides, drives two D pins

* PREVIOUS NIBBLE
Xh0 ck90 n0 vss vss vdd vdd h0 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one D pin
Xh1 ck90 n1 vss vss vdd vdd h1 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one D pin
Xh2 ck90 n2 vss vss vdd vdd h2 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one D pin
Xh3 ck90 n3 vss vss vdd vdd h3 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one D pin

* WORD DIVIDER
* The divider runs on ph270, so the word registers are sampled roughly halfway between ck90 updates.
Xrstinv rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1 $ static net, nine reset pins
Xdiv ck270 div_qb rstb vss vss vdd vdd div_q div_qb sky130_fd_sc_hd__dfrbp_1 $ Q_N closes the toggle loop without a separate inverter
Xbuf200 div_q vss vss vdd vdd clk200 sky130_fd_sc_hd__clkbuf_4 $ about 40 fF of route and CLK_N pins, sharp edge for the logic
Cclk200 clk200 vss 26f $ wire, 20 fF route to the logic and 6 fF over the output row

* OUTPUT REGISTER
Xq0 clk200 h0 rstb vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq1 clk200 h1 rstb vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq2 clk200 h2 rstb vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq3 clk200 h3 rstb vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq4 clk200 n0 rstb vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq5 clk200 n1 rstb vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq6 clk200 n2 rstb vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF
Xq7 clk200 n3 rstb vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtn_1 $ launches on clk200 falling, x1 output drives 22 fF

* LOGIC ROUTE
Cq0 q0 vss 20f $ wire
Cq1 q1 vss 20f $ wire
Cq2 q2 vss 20f $ wire
Cq3 q3 vss 20f $ wire
Cq4 q4 vss 20f $ wire
Cq5 q5 vss 20f $ wire
Cq6 q6 vss 20f $ wire
Cq7 q7 vss 20f $ wire

.ends
