slicer offset after trim by offset_cal, one phase behind the input stage

.param vref_level = {0.7*vddq}
.param drive_mid = {(vref_level*82 - vddq*34)/48}   ; driver level that puts the pad at vref into the 48 ohm termination
.param drive_span = 0.4                             ; driver range of the threshold search, about 300 mV at the slicer input

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}

* PAD
* The bench driver plays PRBS7 while cal_short is on, and otherwise the level of the threshold search.
Bdram dram_src 0 V = v(cal_short_src)/{vdd} * {vddq} * v(data)/{vdd}
+ + (1 - v(cal_short_src)/{vdd}) * ({drive_mid} + {drive_span} * ((1024*v(level10) + 512*v(level9)
+ + 256*v(level8) + 128*v(level7) + 64*v(level6) + 32*v(level5) + 16*v(level4) + 8*v(level3) + 4*v(level2)
+ + 2*v(level1) + v(level0)) / (2048*{vdd}) - 0.5))
Rdram dram_src pad 34
Cpad pad 0 200f
Xterm pad odt_en vddq 0 termination

* VREF
* Stands for the ladder's output, with its decap split between vddq and vss
Vref vref_src 0 {vref_level}
Rref vref_src vref 2k
Cref_top vddq vref 1.4p
Cref_bottom vref 0 0.6p

* INPUT STAGE
Xinput pad vref sp sn boost0 boost1 cal_short vdd 0 input_stage
Cother_p sp 0 50f   ; inputs of the other six comparators
Cother_n sn 0 50f

* COMPARATORS AND MUX
Xslicer_a sp sn ckl cks ai_en trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 ap an vdd 0 strongarm
Xslicer_b sp sn ckl cks ai_en trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 bp bn vdd 0 strongarm
Xmux ap an bp bn prev force_en force_sel rst q qb vdd 0 mux_sr
Cretimer q 0 10f   ; retimer flip-flop and the next phase's select

* COMPARATOR TO MUX ROUTES
* Outside the drawn comparator, as in the lane top
Cwire_ap ap 0 5f
Cwire_an an 0 5f
Cwire_bp bp 0 5f
Cwire_bn bn 0 5f

* CLOCKS
* CKL is high for 1.9 ns of the 2.5 ns period and CKS for 0.625 ns, as phase_gen makes them.
Vcks cks_src 0 PULSE(0 {vdd} 0.5n 50p 50p 0.575n 2.5n)
Rcks cks_src cks 100
Vckl ckl_src 0 PULSE(0 {vdd} 0.5n 50p 50p 1.85n 2.5n)
Rckl ckl_src ckl 100

* STATIC CONTROLS
Vodt odt_src 0 {vdd}
Rodt odt_src odt_en 200
Vforce_en force_en_src 0 {vdd}
Rforce_en force_en_src force_en 200
Vprev prev_src 0 0
Rprev prev_src prev 200
Vrst rst_src 0 0
Rrst rst_src rst 200
Vboost0 boost0_src 0 0
Rboost0 boost0_src boost0 200
Vboost1 boost1_src 0 0
Rboost1 boost1_src boost1 200

* SEQUENCER
* sample rises 1.56 ns after each CKS edge, when q has settled, and tick times the pad data at 1.6 Gb/s.
* Both are sines that cross half supply where a pulse's edges would, because every corner of a pulse is a
* breakpoint. tick runs only while cal_short is on, because its edges cost time points even where the sequencer
* ignores them. Clocks made inside the co-simulation are avoided, because Icarus runs ahead of the analog time
* whenever a step is rejected.
* rst_n starts high so the sequencer sees a falling edge.
* The co-simulation maps the most significant bit of each port to the first node of its list.
Vsample sample_src 0 SIN({vdd/2} {vdd/2} 400MEG 0 0 62.28)
Vtick tick_sine 0 SIN({vdd/2} {vdd/2} 1.6G 0 0 249.12)
Btick tick_src 0 V = v(tick_sine) * v(cal_short_src) / {vdd}
Vrst_n rst_n_src 0 PWL(0 {vdd} 0.2n {vdd} 0.21n 0 1n 0 1.01n {vdd})
Asense [sample_src tick_src rst_n_src q] [sample_d tick_d rst_n_d q_d] to_logic
Asequencer [sample_d tick_d rst_n_d q_d]
+ [ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 fsel ai cal dat l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ s3 s2 s1 s0 f3 f2 f1 f0 dec fin] sequencer
Adrive [ta5 ta4 ta3 ta2 ta1 ta0 tb5 tb4 tb3 tb2 tb1 tb0 fsel ai cal dat l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+ s3 s2 s1 s0 f3 f2 f1 f0 dec fin]
+ [trim_a5_src trim_a4_src trim_a3_src trim_a2_src trim_a1_src trim_a0_src
+ trim_b5_src trim_b4_src trim_b3_src trim_b2_src trim_b1_src trim_b0_src
+ force_sel_src ai_en_src cal_short_src data
+ level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ slot3 slot2 slot1 slot0 flag3 flag2 flag1 flag0 decision finished] to_level
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model sequencer d_cosim simulation="ivlng" sim_args=["offset_bench.vvp"] delay=10p

* REGISTER OUTPUTS
Rtrim_a0 trim_a0_src trim_a0 200
Rtrim_a1 trim_a1_src trim_a1 200
Rtrim_a2 trim_a2_src trim_a2 200
Rtrim_a3 trim_a3_src trim_a3 200
Rtrim_a4 trim_a4_src trim_a4 200
Rtrim_a5 trim_a5_src trim_a5 200
Rtrim_b0 trim_b0_src trim_b0 200
Rtrim_b1 trim_b1_src trim_b1 200
Rtrim_b2 trim_b2_src trim_b2 200
Rtrim_b3 trim_b3_src trim_b3 200
Rtrim_b4 trim_b4_src trim_b4 200
Rtrim_b5 trim_b5_src trim_b5 200
Rforce_sel force_sel_src force_sel 200
Rai_en ai_en_src ai_en 200
Rcal_short cal_short_src cal_short 200

* READ-BACK
Bcode_a code_a 0 V = (v(trim_a0) + 2*v(trim_a1) + 4*v(trim_a2) + 8*v(trim_a3) + 16*v(trim_a4) + 32*v(trim_a5)) / {vdd}
Bcode_b code_b 0 V = (v(trim_b0) + 2*v(trim_b1) + 4*v(trim_b2) + 8*v(trim_b3) + 16*v(trim_b4) + 32*v(trim_b5)) / {vdd}
Bslot slot 0 V = (8*v(slot3) + 4*v(slot2) + 2*v(slot1) + v(slot0)) / {vdd}
Bflags flags 0 V = (8*v(flag3) + 4*v(flag2) + 2*v(flag1) + v(flag0)) / {vdd}

.option klu interp
.control
* Waits for one of the machine's ngspice slots, which is held until this run exits
shell python3 $ROOT/chrono_slice/slots.py
set num_threads=1
shell iverilog -g2012 -o offset_bench.vvp $ROOT/benches/slicer_offset/offset_bench.sv $ROOT/rtl/offset_cal.sv
save v(sp) v(sn) v(q) v(decision) v(cks) v(cal_short) v(force_sel) v(ai_en) v(code_a) v(code_b) v(slot) v(flags) v(finished)
* The run stops when the sequence has finished, after about 250 comparator cycles. The longest sequence, with
* three votes at every trial code and every search run again over the whole range, finishes before 1160 ns.
* Output is interpolated to 100 ps, and the step is held to 20 ps.
stop when v(finished) > 0.9
tran 100p 1200n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt v(sp) v(sn) v(q) v(decision) v(cks) v(cal_short) v(force_sel) v(ai_en) v(code_a) v(code_b) v(slot) v(flags) v(finished)
.endc

.end
