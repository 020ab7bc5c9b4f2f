.subckt lane dq dqs dqsb vddq_board vss_board vddq_die vss_die vddq_rx vddq_term vddq_wd vdd_wd vddq_agg vdd
+ vdd_board odt_en oe din boost0 boost1 cal_short ai_en rst force_en force_sel flush_ck flush_en vref_code0 vref_code1
+ vref_code2 vref_code3 vref_code4 vref_code5 delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5
+ delay_code6 rate trim0a0 trim0a1 trim0a2 trim0a3 trim0a4 trim0a5 trim0b0 trim0b1 trim0b2 trim0b3 trim0b4 trim0b5 trim1a0
+ trim1a1 trim1a2 trim1a3 trim1a4 trim1a5 trim1b0 trim1b1 trim1b2 trim1b3 trim1b4 trim1b5 trim2a0 trim2a1
+ trim2a2 trim2a3 trim2a4 trim2a5 trim2b0 trim2b1 trim2b2 trim2b3 trim2b4 trim2b5 trim3a0 trim3a1 trim3a2
+ trim3a3 trim3a4 trim3a5 trim3b0 trim3b1 trim3b2 trim3b3 trim3b4 trim3b5 agg1 agg2 agg3 agg4 agg5 agg6 agg7
+ q0 q1 q2 q3 q4 q5 q6 q7 clk200

* PACKAGE
Lpkg_vddq vddq_board vddq_die 0.3n
Lpkg_vdd vdd_board vdd 0.3n
Lpkg_vss vss_die vss_board 0.3n

* PADS AND ESD
Cpad_dq dq vss_die 200f
Cpad_dqs dqs vss_die 200f
Cpad_dqsb dqsb vss_die 200f

* DQ PAD PATH
Xterm_dq dq odt_en vddq_term vss_die termination
Xwrite dq din oe vdd_wd vddq_wd vss_die write_driver
Xinput dq vref sp sn boost0 boost1 cal_short vdd vss_die input_stage
Xvref vref_code0 vref_code1 vref_code2 vref_code3 vref_code4 vref_code5 vref vddq_rx vss_die vref_ladder

* SLICERS, TWO PER PHASE
Xslicer0a sp sn ckl0 cks0 ai_en trim0a0 trim0a1 trim0a2 trim0a3 trim0a4 trim0a5 a0p a0n vdd vss_die strongarm
Xslicer0b sp sn ckl0 cks0 ai_en trim0b0 trim0b1 trim0b2 trim0b3 trim0b4 trim0b5 b0p b0n vdd vss_die strongarm
Xslicer1a sp sn ckl1 cks1 ai_en trim1a0 trim1a1 trim1a2 trim1a3 trim1a4 trim1a5 a1p a1n vdd vss_die strongarm
Xslicer1b sp sn ckl1 cks1 ai_en trim1b0 trim1b1 trim1b2 trim1b3 trim1b4 trim1b5 b1p b1n vdd vss_die strongarm
Xslicer2a sp sn ckl2 cks2 ai_en trim2a0 trim2a1 trim2a2 trim2a3 trim2a4 trim2a5 a2p a2n vdd vss_die strongarm
Xslicer2b sp sn ckl2 cks2 ai_en trim2b0 trim2b1 trim2b2 trim2b3 trim2b4 trim2b5 b2p b2n vdd vss_die strongarm
Xslicer3a sp sn ckl3 cks3 ai_en trim3a0 trim3a1 trim3a2 trim3a3 trim3a4 trim3a5 a3p a3n vdd vss_die strongarm
Xslicer3b sp sn ckl3 cks3 ai_en trim3b0 trim3b1 trim3b2 trim3b3 trim3b4 trim3b5 b3p b3n vdd vss_die strongarm

* DFE MUXES AND LATCHES
Xmux0 a0p a0n b0p b0n d3 force_en force_sel rst d0 db0 vdd vss_die mux_sr
Xmux1 a1p a1n b1p b1n d0 force_en force_sel rst d1 db1 vdd vss_die mux_sr
Xmux2 a2p a2n b2p b2n d1 force_en force_sel rst d2 db2 vdd vss_die mux_sr
Xmux3 a3p a3n b3p b3n d2 force_en force_sel rst d3 db3 vdd vss_die mux_sr

* COMPARATOR TO MUX ROUTES
* Wire estimates from each comparator's output pins to its mux. They sit in the lane top because the route lies
* outside the drawn comparator, so the schematic and the extracted cell carry the same load.
Cwire_a0p a0p vss_die 5f
Cwire_a0n a0n vss_die 5f
Cwire_b0p b0p vss_die 5f
Cwire_b0n b0n vss_die 5f
Cwire_a1p a1p vss_die 5f
Cwire_a1n a1n vss_die 5f
Cwire_b1p b1p vss_die 5f
Cwire_b1n b1n vss_die 5f
Cwire_a2p a2p vss_die 5f
Cwire_a2n a2n vss_die 5f
Cwire_b2p b2p vss_die 5f
Cwire_b2n b2n vss_die 5f
Cwire_a3p a3p vss_die 5f
Cwire_a3n a3n vss_die 5f
Cwire_b3p b3p vss_die 5f
Cwire_b3n b3n vss_die 5f

* DQS PAIR PATH
Xterm_dqs dqs odt_en vddq_term vss_die termination
Xterm_dqsb dqsb odt_en vddq_term vss_die termination
Xstrobe dqs dqsb ck_rx ckb_rx vdd_clk vss_die strobe_rx
Xdelay ck_rx ckb_rx delay_code0 delay_code1 delay_code2 delay_code3 delay_code4 delay_code5 delay_code6 rate ck ckb
+ vdd_clk vss_die strobe_delay
Xdivider ck ckb flush_ck flush_en ph0 ph90 ph180 ph270 rst vdd_clk vss_die iq_divider
Xphases ck ckb ph0 ph90 ph180 ph270 ckl0 ckl1 ckl2 ckl3 cks0 cks1 cks2 cks3 vdd_clk vss_die phase_gen

* STROBE PATH SUPPLY
Xrail vdd vdd_clk vss_die clock_rail

* RETIMER
Xretimer d0 d1 d2 d3 ph0 ph90 ph180 ph270 rst q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd vss_die retimer

* DECOUPLING
Xdecap vdd vddq_rx vss_die decap

* NEIGHBOUR BITS
* Each aggressor is a 34 ohm driver into its own terminated pad, returned to the die ground, so its
* current closes through both package inductors.
Xterm_agg1 pin_agg1 odt_en vddq_agg vss_die termination
Cpad_agg1 pin_agg1 vss_die 200f
Rdrive_agg1 pin_agg1 agg1 34
Xterm_agg2 pin_agg2 odt_en vddq_agg vss_die termination
Cpad_agg2 pin_agg2 vss_die 200f
Rdrive_agg2 pin_agg2 agg2 34
Xterm_agg3 pin_agg3 odt_en vddq_agg vss_die termination
Cpad_agg3 pin_agg3 vss_die 200f
Rdrive_agg3 pin_agg3 agg3 34
Xterm_agg4 pin_agg4 odt_en vddq_agg vss_die termination
Cpad_agg4 pin_agg4 vss_die 200f
Rdrive_agg4 pin_agg4 agg4 34
Xterm_agg5 pin_agg5 odt_en vddq_agg vss_die termination
Cpad_agg5 pin_agg5 vss_die 200f
Rdrive_agg5 pin_agg5 agg5 34
Xterm_agg6 pin_agg6 odt_en vddq_agg vss_die termination
Cpad_agg6 pin_agg6 vss_die 200f
Rdrive_agg6 pin_agg6 agg6 34
Xterm_agg7 pin_agg7 odt_en vddq_agg vss_die termination
Cpad_agg7 pin_agg7 vss_die 200f
Rdrive_agg7 pin_agg7 agg7 34
.ends lane
