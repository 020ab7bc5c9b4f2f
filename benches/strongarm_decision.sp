strongarm decision time with a 20 mV input, one phase of comparators clocked by phase_gen

.include "../circuits/phase_gen.sp"
.include "../circuits/mux_sr.sp"

.param input = 19.8m         ; under the 20 mV of the row, so the source's own few uV never lift it over
.param common_mode = 1.21    ; input stage output with the pad at Vref, 1.204 to 1.216 V over the corners
.param edge = 75p            ; 0-100 % edges of the strobe_delay buffers and the divider

* SUPPLY
Vvdd vdd 0 {vdd}

* STROBE AND PHASES AT THE PHASE_GEN INPUTS
* ck rises at 1 ns and every 1.25 ns after. The phases run at 400 MHz and follow the divider's timing in the lane
* at ss, so ph270 is already high when ck rises and ph0 rises 200 ps later. CKS0 fires on every other ck edge.
Vck ck_src 0 PULSE(0 {vdd} 1n {edge} {edge} {625p - edge} 1.25n)
Rck ck_src ck 100
Vckb ckb_src 0 PULSE({vdd} 0 1n {edge} {edge} {625p - edge} 1.25n)
Rckb ckb_src ckb 100
Vph0 ph0_src 0 PULSE(0 {vdd} 1.2n {edge} {edge} {1.25n - edge} 2.5n)
Rph0 ph0_src ph0 100
Vph90 ph90_src 0 PULSE(0 {vdd} 1.825n {edge} {edge} {1.25n - edge} 2.5n)
Rph90 ph90_src ph90 100
Vph180 ph180_src 0 PULSE(0 {vdd} 2.45n {edge} {edge} {1.25n - edge} 2.5n)
Rph180 ph180_src ph180 100
Vph270 ph270_src 0 PULSE(0 {vdd} 0.575n {edge} {edge} {1.25n - edge} 2.5n)
Rph270 ph270_src ph270 100

* COMPARATOR CLOCKS
* The same drivers and loads as one phase of the lane: phase_gen's phase 0 into two comparators.
Xphases ck ckb ph0 ph90 ph180 ph270 ckl0 ckl1 ckl2 ckl3 cks0 cks1 cks2 cks3 vdd 0 phase_gen

* SLICER INPUT
* The sign alternates on every CKS0 edge, so each measured decision goes against the one before it.
* The input changes 1.25 ns ahead of each ck edge that fires CKS0, while CKS0 is low, and is fed through the
* input stage's output resistance.
Vinp inp_src 0 PULSE({common_mode + input/2} {common_mode - input/2} 2.225n 50p 50p 2.45n 5n)
Rinp inp_src inp 500
Vinn inn_src 0 PULSE({common_mode - input/2} {common_mode + input/2} 2.225n 50p 50p 2.45n 5n)
Rinn inn_src inn 500

* COMPARATORS
* Codes 32 and 31 lie half an LSB either side of the DAC's zero.
Xslicer_a inp inn ckl0 cks0 ai_en trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 ap an vdd 0 strongarm
Xslicer_b inp inn ckl0 cks0 ai_en trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 bp bn vdd 0 strongarm

* MUX AND LATCH
Xmux ap an bp bn prev force_en force_sel rst q qb vdd 0 mux_sr
Cretimer q 0 10f    ; retimer flip-flop and the next phase's select

* COMPARATOR TO MUX ROUTES
* Outside the drawn comparator, as in the lane top
Cwire_ap ap 0 5f
Cwire_an an 0 5f
Cwire_bp bp 0 5f
Cwire_bn bn 0 5f

* STATIC CONTROLS
Vai_en ai_en_src 0 {vdd}
Rai_en ai_en_src ai_en 200
Vprev prev_src 0 {vdd}
Rprev prev_src prev 200
Vforce_en force_en_src 0 0
Rforce_en force_en_src force_en 200
Vforce_sel force_sel_src 0 0
Rforce_sel force_sel_src force_sel 200
Vrst rst_src 0 0
Rrst rst_src rst 200

* TRIM CODES 32 AND 31
Vtrim_a0 trim_a0_src 0 0
Rtrim_a0 trim_a0_src trim_a0 200
Vtrim_a1 trim_a1_src 0 0
Rtrim_a1 trim_a1_src trim_a1 200
Vtrim_a2 trim_a2_src 0 0
Rtrim_a2 trim_a2_src trim_a2 200
Vtrim_a3 trim_a3_src 0 0
Rtrim_a3 trim_a3_src trim_a3 200
Vtrim_a4 trim_a4_src 0 0
Rtrim_a4 trim_a4_src trim_a4 200
Vtrim_a5 trim_a5_src 0 {vdd}
Rtrim_a5 trim_a5_src trim_a5 200
Vtrim_b0 trim_b0_src 0 {vdd}
Rtrim_b0 trim_b0_src trim_b0 200
Vtrim_b1 trim_b1_src 0 {vdd}
Rtrim_b1 trim_b1_src trim_b1 200
Vtrim_b2 trim_b2_src 0 {vdd}
Rtrim_b2 trim_b2_src trim_b2 200
Vtrim_b3 trim_b3_src 0 {vdd}
Rtrim_b3 trim_b3_src trim_b3 200
Vtrim_b4 trim_b4_src 0 {vdd}
Rtrim_b4 trim_b4_src trim_b4 200
Vtrim_b5 trim_b5_src 0 0
Rtrim_b5 trim_b5_src trim_b5 200

.control
* Waits for one of the machine's ngspice slots, which is held until this run exits
shell python3 $ROOT/chrono_slice/slots.py
set num_threads=1
save v(cks0) v(ckl0) v(inp) v(inn) v(ap) v(an) v(bp) v(bn) v(vdd)
tran 2p 15.5n 0 2p

* CKS0 EDGES
* Edges 3 to 6 are measured, after two decisions of warm-up. Edges 3 and 5 see the positive input, 4 and 6 the negative.
let half = v(vdd)[0] / 2
let low_half = -half
meas tran edge3 when v(cks0)=$&half rise=3
meas tran edge4 when v(cks0)=$&half rise=4
meas tran edge5 when v(cks0)=$&half rise=5
meas tran edge6 when v(cks0)=$&half rise=6
let end3 = edge3 + 1.5n
let end4 = edge4 + 1.5n
let end5 = edge5 + 1.5n
let end6 = edge6 + 1.5n

* DECISIONS
* A decision is taken where the output difference reaches half the supply, because both outputs dip together by
* several hundred mV before the latch regenerates. Each measure looks only within 1.5 ns after its own edge, so a
* wrong or missing decision finds no crossing, and the failed measure voids the run.
let out_a = v(ap) - v(an)
let out_b = v(bp) - v(bn)
meas tran a3 when out_a=$&half rise=1 from=$&edge3 to=$&end3
meas tran a4 when out_a=$&low_half fall=1 from=$&edge4 to=$&end4
meas tran a5 when out_a=$&half rise=1 from=$&edge5 to=$&end5
meas tran a6 when out_a=$&low_half fall=1 from=$&edge6 to=$&end6
meas tran b3 when out_b=$&half rise=1 from=$&edge3 to=$&end3
meas tran b4 when out_b=$&low_half fall=1 from=$&edge4 to=$&end4
meas tran b5 when out_b=$&half rise=1 from=$&edge5 to=$&end5
meas tran b6 when out_b=$&low_half fall=1 from=$&edge6 to=$&end6

* INPUT AT THE PINS
* Read 100 ps ahead of each edge, before CKS0 starts to rise and kicks back through the tail and the input pair
let input_pins = v(inp) - v(inn)
let before3 = edge3 - 100p
let before4 = edge4 - 100p
let before5 = edge5 - 100p
let before6 = edge6 - 100p
meas tran input3 find input_pins at=$&before3
meas tran input4 find input_pins at=$&before4
meas tran input5 find input_pins at=$&before5
meas tran input6 find input_pins at=$&before6

* CKL AGAINST CKS AT THE PINS
meas tran ckl_edge3 when v(ckl0)=$&half rise=1 from=$&before3 to=$&end3

* FIGURES
let positive = vector(4)
let positive[0] = a3 - edge3
let positive[1] = a5 - edge5
let positive[2] = b3 - edge3
let positive[3] = b5 - edge5
let negative = vector(4)
let negative[0] = a4 - edge4
let negative[1] = a6 - edge6
let negative[2] = b4 - edge4
let negative[3] = b6 - edge6
let inputs = vector(4)
let inputs[0] = input3
let inputs[1] = input4
let inputs[2] = input5
let inputs[3] = input6
let delay_positive_ps = vecmax(positive) * 1e12
let delay_negative_ps = vecmax(negative) * 1e12
let delay_ps = delay_positive_ps
if delay_negative_ps > delay_positive_ps
  let delay_ps = delay_negative_ps
end
let input_mv = vecmax(abs(inputs)) * 1e3
let cks_to_ckl_ps = (ckl_edge3 - edge3) * 1e12
echo "delay_ps = $&delay_ps"
echo "input_mv = $&input_mv"
echo "delay_positive_ps = $&delay_positive_ps"
echo "delay_negative_ps = $&delay_negative_ps"
echo "cks_to_ckl_ps = $&cks_to_ckl_ps"
.endc

.end
