strobe_rx idle level and even/odd skew, terminated pair through the board traces, strobe_delay as load

.param ui = 625p
.param edge = 80p          ; DRAM driver 0-100 % edge
.param start = 4n          ; idle pair before the first strobe edge

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* STROBE FROM THE DRAM DRIVERS THROUGH THE BOARD TRACES
* Both pads idle high. DQS falls on the first edge, DQS# one UI later, and the pair is complementary after it.
* The traces slow the edges at the pads, which turns any offset at the crossing into skew.
.include "$ROOT/channel/trace.sp"
Vdram_dqs dqs_src 0 PULSE({vddq} 0 {start} {edge} {edge} {ui - edge} {2*ui})
Rdram_dqs dqs_src dram_dqs 34
Cdram_dqs dram_dqs 0 1p
Xtrace_dqs dram_dqs dqs 0 trace
Cpad_dqs dqs 0 200f
Xterm_dqs dqs odt_en vddq 0 termination
Vdram_dqsb dqsb_src 0 PULSE({vddq} 0 {start + ui} {edge} {edge} {ui - edge} {2*ui})
Rdram_dqsb dqsb_src dram_dqsb 34
Cdram_dqsb dram_dqsb 0 1p
Xtrace_dqsb dram_dqsb dqsb 0 trace
Cpad_dqsb dqsb 0 200f
Xterm_dqsb dqsb odt_en vddq 0 termination

* RECEIVER AND ITS LOAD ON THE STROBE PATH'S RAIL
Xrail vdd vdd_clk 0 clock_rail
Xstrobe dqs dqsb ck_rx ckb_rx vdd_clk 0 strobe_rx
Xdelay ck_rx ckb_rx code0 code1 code2 code3 code4 code5 code6 rate ck ckb vdd_clk 0 strobe_delay
Cdivider_ck ck 0 10f       ; iq_divider and phase_gen inputs, beyond the measured nodes
Cdivider_ckb ckb 0 10f

* STATIC CONTROLS
Vodt odt_src 0 {vdd}
Rodt odt_src odt_en 200
Vcode code_src 0 0
Rcode0 code_src code0 200
Rcode1 code_src code1 200
Rcode2 code_src code2 200
Rcode3 code_src code3 200
Rcode4 code_src code4 200
Rcode5 code_src code5 200
Rcode6 code_src code6 200
Rrate code_src rate 200

.option klu
.control
* Waits for one of the machine's ngspice slots, which is held until this run exits
shell python3 $ROOT/chrono_slice/slots.py
set num_threads=1
save v(dqs) v(dqsb) v(ck_rx) v(ckb_rx) v(xstrobe.tail1)
* 4 ns idle, about 5 ns through the traces, then 32 strobe edges at the pads
tran 2p 30n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata strobe.txt v(dqs) v(dqsb) v(ck_rx) v(ckb_rx) v(xstrobe.tail1)
.endc

.end
