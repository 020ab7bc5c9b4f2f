Design notes
============

Each entry is a failure met while designing, with its cause and the fix that stands in the design now.

Board channel
-------------

- Symptom: with two dielectric branches the ladder's S21 error stayed near 0.03 around 110 MHz. Cause: too few poles for the loss tangent's spread. Fix: three dielectric and four skin branches per segment.
- Symptom: one unbounded least-squares fit ran for seven minutes. Cause: free element values wandered over decades. Fix: a bounded fit, plus or minus 5 on the log of each value, which takes about half a second.
- Symptom: the pulse test took 90 s. Cause: a full correlation over 15k samples to align the delay. Fix: the delay is searched over plus or minus 50 ps only.
- Note: the ladder's S11 stays near 0.03, because the far-end reflection of the real trace cannot come out of a matched lossless line; the pulse and loss checks are unaffected.

Pad-side blocks
---------------

- Symptom: the first termination measured 45.2 ohm at tt. Cause: poly legs too short once the heads were counted. Fix: legs of 2.25 um, giving 48.0 ohm.
- Symptom: the first write driver measured 36.4 and 37.5 ohm. Cause: output devices too wide. Fix: NMOS 54 um and PMOS 184 um with their series poly, giving 39.9 ohm each.
- Symptom: the first input stage gave only 3.7 dB of peaking at boost 3 with a gain of 1.04. Cause: low gm times load, an output pole at 1.4 GHz and the degeneration zero too high. Fix: 2.1 mA, a W = 40 pair, 545 ohm loads and boost capacitors of 0.43 and 0.88 pF, giving 8.0 dB.
- Symptom: a PMOS cut switch in the drain dropped 0.25 V. Cause: its on-resistance at a 1.2 V output level. Fix: an lvt NMOS cascode whose gate is the inverse of cal_short.
- Symptom: with only the tails switched off during calibration, 22 mV appeared between the outputs on every pad edge. Cause: the floating sources coupled each edge through the pair. Fix: the cascode also cuts the pair from the loads, leaving 0.13 mV.
- Symptom: a Vref step from code 63 to 0 took 123 ns at tt and 167 ns at ss. Cause: weak tap switches near 0.9 V and 3.3 kohm of string at tap 0. Fix: wider lvt tap switches and 2.0 pF of decap, giving 84 ns at ss.
- Symptom: the write driver deck printed a figure with no value. Cause: the second operating point replaced the plot that held the first vector. Fix: each figure is printed right after its own operating point.
- Symptom: under mismatch, cal_short left up to 8.9 mV between the comparator inputs while the pad toggled. Cause: the dummies and the load mismatch drove different currents through a short of about 500 ohm, and a plain short would have needed about 28 ohm, which cut the front end's bandwidth. Fix: during calibration a shared PMOS header switches the loads off, a replica branch sets the common mode, and two clamps of about 1 kohm tie both outputs to it with no DC current. The residual is 0.5 to 0.6 mV, and the front-end bandwidth rose from 2.7 to 3.1 GHz at tt, because less capacitance hangs on the outputs.

Comparator
----------

- Symptom: the trim-step run found one comparator always deciding 1 and the other always 0 over a 250 mV input ramp, at trim codes 16 and 48. Cause: the latch's coupling devices took their gates straight from the first-stage nodes, so the latch conducted the moment ckl rose and resolved within about 60 ps on the reset-level difference that the trim current leaves across the precharge devices, before the input pair had moved. One code shifted the threshold by tens of millivolts and a 10 mV input could not flip it at mid-code. Fix: the coupling devices are driven through inverters from the first-stage nodes, so the latch regenerates only after one side has fallen past about 1.1 V, and the active-inductor load was cut to 2 um so the first stage settles near 0.85 V, below that threshold.
- Symptom: with the release inverters in, the 20 mV decision took 349 ps at tt. Cause: 120 uA of tail current against the first-stage capacitance. Fix: a tail of twice the width and a wider release pull-up, giving 224 ps at tt and 266 ps at ss in a bench-clocked deck.
- Symptom: with the trim units switched off while cks was low, codes 0 and 63 moved the threshold by only 5 and 8 mV, and in the wrong direction. Cause: the units' inner nodes float up while off, so the first 150 ps of unit current only discharges them, while the steering switches add their capacitance to the side they select. Fix: the units run all the time, as in the first cut, and the mirror ratio went from 1:16 to 1:4 for about 0.9 uA a unit. The threshold is now monotonic in the code. The reference was then raised so the range covers h1 (114 mV at tt) with room for mismatch: the step is 4.6, 5.0 and 5.7 mV at ss, tt and ff.
- Symptom: the slicer path bench at ss measured 842 ps whenever the previous bit had changed, against about 430 ps otherwise, and each slow decision made the next phase slower. Cause: the select gate of mux_sr had 0.42 um series pull-downs driving about 40 fF of stack gates, so select settled about 560 ps after the previous bit, well after the comparators had decided. Fix: the select gate and its inverter were widened to 1.5 um series pull-downs and 3 um pull-ups; select now settles within 30 ps of CKS and every case takes 396 to 434 ps at ss.
- Symptom: the slicer path bench printed an input of 20.2 mV for a 20 mV setting. Cause: comparator kickback through the 500 ohm source. Fix: the bench drives 19.5 mV, which keeps the printed input under the 20 mV of the row and errs toward a longer delay.
- Symptom: a comparator's threshold after a 0 sat 12 to 25 mV above its threshold after a 1, so slicer_offset read 21 mV on one mismatch sample. Cause: CKL is low for only 0.6 ns at 1.6 Gb/s, and 60 to 90 mV of the last decision was still across outp and outn at the next CKS edge. Fix: equalisers gated by ckl across the outputs and across the latch nodes, and output resets of 1 um. The difference is now 0.4 to 1.0 mV with ai_en high and 1.6 to 3.4 mV with ai_en low on four mismatch samples, and slicer_path at ss went from 437 to 423 ps.
- Symptom: with ai_en low the trim step was 8.6 to 9.2 mV at tt. Cause: without the active-inductor load the same trim current moves the threshold further. Fix: the trim reference is split into two xhigh_po legs, and ai_en low switches one off. The step is 4.6, 5.2 and 6.8 mV at ss, tt and ff with ai_en high, and 4.7, 5.5 and 7.5 mV with ai_en low. The ff step stays above the plan's 6 mV, as it already was in this bench setup, because the reference follows the resistor corner.
- Symptom: slicer_offset read 13.2 mV on 16 mismatch samples at tt, nearly every residual was negative, and the worst sat at code 31 with ai_en low (-12.3 mV). Cause: the binary search floors, so it leaves up to one whole step, and under mismatch the step at the mid-code carry is 1.2 to 2.4 LSB. The calibration common mode was not the cause, because at fixed codes the threshold under cal_short matched the live one within 1 mV. Fix: under cal_short outp is clamped 13 mV above outn through a 12.4 ohm metal1 resistor in the replica branch, and the floating loads divide this to 2.8 mV between the slicer inputs (0.53 LSB at tt, 0.74 at ss, 0.35 at ff), so the search ends on the code nearest the offset. The replica loads went from 3.58 to 3.55 um to keep the live common mode. slicer_offset then read 2.6 to 7.7 mV on 16 samples (schematic), and the model's residual became half an LSB plus the distance of the calibration crossing from half an LSB above the live one.

- Symptom: the two input signs took 291 and 255 ps at ss on the schematic, and at code 32 one sign reached release with 28 mV of first-stage difference and the other with 66 mV. Cause: each bit's p steering switch took its gate straight from the trim port, while its n partner was driven by the minimum trimb inverter, so the two sides saw a different gate drive and the offset followed which side had the port-driven gates. Fix: a second local inverter per bit (trimt) drives the p switch. The signs now differ by 2.7 ps at ss on the schematic, for 12 more devices.
- Symptom: with the first stage and the precharge devices both doubled, the trim step fell to 2.4 mV at ss. Cause: the step is set mostly by the reset-level difference that the unit current leaves across the precharge devices, against the first stage's gm. Fix: the precharge stayed at 0.84 um, until the drawn wiring made it too slow with ai_en low (below).
- Symptom: with the unit current doubled, the step ran from 4.6 mV at ss to 8.2 mV at ff. Cause: the 0.42/8 units ran at about 0.45 V of overdrive, so the diode stack took all but 70 to 110 mV of the supply and the reference followed Vth and VDD (0.96 uA a unit at ss, 2.12 uA at ff). Fix: 0.84/4 units of the same area and longer reference resistors. The step is 5.56, 5.19 and 5.93 mV at ss, tt and ff with ai_en high (dac_step on the schematic with the drawn cell's wiring budget).
- Symptom: with ai_en low the step was 13.6 mV at ss, and the step deck could not place code 42 on its ramp. Cause: without the active-inductor load the step grows steeply with the unit current. Fix: the ai_en-low leg went to 33 um and the fast leg to 12.5 um, which gives 4.47 mV at ss. At tt and ff it is 2.98 and 2.48 mV, because one resistor length cannot hold all three corners. The 0.8 Gb/s mode, which runs with ai_en low, is not built yet and must check its range against its own h1.
- Symptom: with the resized comparators CKL rose 24 ps after CKS at the comparator, and 46 ps once only the CKL driver was widened. Cause: the larger CKL load, and then the AOI gate driving the wider driver. Fix: the CKL driver is 24/12 um and the AOI pull-downs 3.5 um. cks_to_ckl_ps is 6.4 ps at ss on the schematic.
- Symptom: slicer_path on the schematic with the first drawing's wiring printed 20.1 mV for its 19.5 mV drive. Cause: that drawing coupled input_tail to inp by 2.57 fF and to inn by 1.16 fF, and the CKS edge swings input_tail by about 1 V, which adds about 0.3 mV to the input difference at every edge. Fix: the present drawing mirrors the input tracks about the tail track.
- Symptom: in slicer_path on the drawn comparator at ss, the 19.5 mV drive printed 20.42 mV at the comparator pins. Cause: the drawn cell's kickback through the 500 ohm source is larger than the schematic's. Fix: the bench drives 19.0 mV, which printed 19.92 mV.
- Symptom: with ai_en low, slicer_offset on the drawn comparator at tt without mismatch read 22.6 mV with 27.4 mV of hysteresis (schematic 2.95 and 0.38 mV), and up to 48 mV over the 16 samples. Cause: the 0.84 um precharge devices could not restore first_p and first_n against the trim current that flows through every reset and about 18 fF of drawn wiring on each node, so the nodes were still rising 0.3 to 0.4 V/ns when cks rose, at a level that followed the previous decision (19 mV at tt, 31 mV at ss on a schematic copy carrying every extracted wire capacitance, which reproduced the drawn cell). Fix: the precharge is 1.68 um, which leaves under 0.4 mV of that dependence at ss. On the drawn cell at tt the hysteresis is 1.0 mV and the offset 2.0 mV without mismatch. The trim step fell by about a fifth (1.85 mV with ai_en low) and the decision at ss grew from 343.9 to 354.4 ps.
- Symptom: with ai_en low, the active inductors' shared source floated between 0.5 and 0.76 V at a level that followed the previous decision by about 5 mV. Cause: both inductor pfets are diode connected onto it, and nothing drives it while the switch is off. Fix: a minimum nfet on ai_off parks it at vss, where both inductors are off. It did not move the hysteresis above, which came from the precharge.

Retimer
-------

- Symptom: a first retimer testbench ran for over ten CPU minutes. Cause: the whole standard-cell library was parsed every run, every node was saved and the step was 5 ps. Fix: only the cells in use, only the needed vectors, a 20 ps step; a case now takes about three minutes.

Lane simulation
---------------

- Symptom: a lane deck spent over two minutes in ngspice's subcircuit expansion before its first time point, and four Vref ladders alone took 23 s against 2.2 s for one. Cause: a subcircuit with parameters (the tap switch took its widths as parameters) is expanded once per instance, and the expansion grows with the square of the instances. Fix: every subcircuit of a block is plain, with fixed sizes; the Vref ladder's switch became two fixed subcircuits, and the expansion now takes about 6 s for the whole lane.
- Symptom: the lane's operating point took 36 s and 571 iterations with the default solver. Cause: 12,000 equations factored by SPARSE. Fix: the lane decks select KLU, which brings an iteration from 63 ms to 16 ms.
- Symptom: a lane run stopped in the table reader with "time does not increase". Cause: ngspice took sub-femtosecond steps at a breakpoint near 68 ns, and seven printed digits wrote the same time twice. Fix: the decks print twelve digits.

Logic
-----

- Symptom: in the logic bench every training result arrived one read late, and calibration codes came out two steps off. Cause: the read settings crossed into the clk200 domain through a two-flop synchroniser, which only updates on clk200 edges, so the first edges of each read still saw the previous read's settings (a length of 0 after reset). Fix: the settings cross through sync_static, a named crossing with no flops, which is safe because they change only while the divider holds clk200 still.
- Symptom: the second read centring passed at every delay code on the model. Cause: with h1 applied, the loop-unrolled DFE decides correctly even at the data crossing, because h1 exceeds the ISI there. Fix: a later centring that finds no unclipped window keeps the earlier delay, provided that code still passes.
- Symptom: on a wide eye the h1 sweep picked code 31 and the final trims saturated. Cause: the passing h1 window ran into the end of the DAC range. Fix: an h1 code whose final trims saturate counts as failing. On an eye wider than the DAC range the window is still clipped at code 0, so the chosen h1 sits above the eye's own h1 (14 codes against 52 mV on the synthetic model). Any code inside the window passes the PRBS check.
- Symptom: the clk200-side flops stayed unknown in the logic bench. Cause: the bench started rst_n low, so the asynchronous reset never saw an edge in Icarus. Fix: the bench starts rst_n high and then pulls it low. The RTL did not change.
- Symptom: at ff training ended with no window. Cause: the delay range is about 1.3 UI there and holds one crossing, so both passing windows touch an end and the earliest-unclipped rule finds none. Fix: read centring then takes the widest window, ties to the lower code.
- Symptom: on the tt model the first centring chose code 37, about 0.18 UI from the eye centre. Cause: the second crossing was narrower than one 16 ps step and fell between two codes, so one clipped window looked wider than a UI. Fix: the centre of a clipped window lies no further than the half-UI register (20 codes, the tt value) from its unclipped edge.
- Symptom: after 0.6 UI of clock drift every slip was one bit off. Cause: the new window belonged to the next bit while the delay moved by less than half a UI, so the slip search was skipped. Fix: every centring after the first runs the slip search.
- Symptom: the model's timing margin was 0.28 UI at tt and 0.05 UI at ff with codes from read centring. Cause: the eye rises steeply and closes slowly, so under supply noise, offset and jitter its usable part sits well ahead of the centre of the unstressed PRBS window. Fix: each centring reads every code with the comparator thresholds moved up and down by a stress of 10 codes and passes only where both pass, and the training decisions carry the supply noise of the other bits. On the model this gives 0.42 UI at tt and 0.37 UI at ss. At ff the range starts inside the eye's leading edge and the margin stays near 0.24 UI (open, see the review table).
- Symptom: at ff the 6-bit delay range of about 1.3 UI started inside the stressed window, so both windows were clipped and centring landed about 0.085 UI late, and the half-UI rule for clipped windows needs a UI that a sweep holding one crossing cannot measure. Cause: too short a range. Fix: strobe_delay takes seven code bits and a rate input and spans 2.43 UI at ff at 1.6 Gb/s (the lane bench's block runs on this design), read centring takes the earliest unclipped window, and the widest-window and half-UI rules are gone. The lane at ff trained to delay code 69 and read 0 errors in 136 bits.
- Symptom: with the longer line the trained wrap grows, and a fixed preamble of three strobe periods serves a wrap of at most 5 UI, because the first edge after rst fires no CKS. Fix: training sets a preamble register from the wrap w it reports, at least (w + 1)/2 periods, and the lane's idle-gap read carries that preamble. On this design it is 3 periods at ss and 2 at tt, with 0 errors in 16 and 18 idle-gap bits (lane bench).
- Symptom: a trial synthesis gave a clk200 path of about 19 ns at the slow corner against 5 ns, a clk_ctrl path of 15.8 ns against 10 ns, one synthesis step at 2 GB and an asynchronous reset on about 3,000 pins with no synchroniser. Cause: the PRBS checker's run-length chain, 16-input sum and saturating add in one cycle, window search and read centring in one cycle, part selects indexed by a runtime side bit, and rst_n wired straight to every flop. Fix: the checker and the window search are pipelined, the trim vectors are indexed with constants, each clock has a reset synchroniser, and the read FIFO holds the longest read the logic serves. `make synth-sta` now gives positive setup and hold slack on both clocks at the slow and fast Liberty with a 5 % derate (doc/logic.rst).

Link model and aggressor lane
-----------------------------

- Symptom: the clock-path delay from characterise.clock_delay read one UI long (7.88 ns against 7.26 ns at ss, code 0). Cause: it paired the first CKS edge with the first strobe crossing, and the first crossing after rst fires none. Fix: the model's block runs pair each CKS edge with the launch two crossings later, checked by counting 214 CKS edges for 216 strobe edges.
- Symptom: the trim-step deck put the comparator's systematic offset at +17 to +20 mV, while the lane's own clocks gave 0 to +5 mV. Cause: the deck's bench clocks differ from phase_gen's edges. Fix: the model takes only the step from that deck and measures the offset in the lane with trim ladders.
- Symptom: under cal_short the comparator offset differs from its live offset by 0.5 to 1 LSB at tt and 2 to 3 LSB at ss. Cause: the calibration dummies hold the slicer input at 1.55 V, against 1.24 V with live data. Fix: none yet. The model carries the difference in its residual offset (7.8 mV at tt, 13.3 mV at ss).
- Symptom: the model stage at ff stopped with no window, and at tt a model with a larger decap also did. Cause: the eye is so wide that a PRBS7 sweep fails on one or a few codes only, so the range holds one closed region, or a closed region falls between two codes. Fix: see the read-centring note under Logic.
- Symptom: in the lane, bit 0 of a read after an idle gap came out wrong at ss (1 error in 18 bits). Cause: the trained CKS lands 4 UI after its own strobe edge at ss, and the first edge after rst fires none, so two preamble periods give no sampling edge for bit 0. Fix: a read carries three strobe periods of preamble, which passes at ss, tt and ff.
- Symptom: CKS1 and CKS3 fired during every flush (14 edges over two flushes). Cause: phase_gen gates CKS with ckb, which idles high while the divider runs from flush_ck. Fix: none needed, because the comparators then sample the idle bus and no read bit changes (0 errors in 26 flushed bits). The review table records it under C5.
- Symptom: the flush check fired because flush_en rose while the last strobe edge was still on its way. Cause: that edge reaches the divider about 7 ns after its launch at the DRAM. Fix: the flush starts at least 20 ns after the controller ends the read, and lasts at least 7 flush_ck periods, the retimer's depth for a burst that ends with DQS low.
- Symptom: the lane, lane_quiet and model benches stopped at tt with "decisions do not fall as the code rises" (code 32 decided 0 and code 33 split its votes). Cause: with the half-LSB shift under cal_short the clock run's crossing lies on a code boundary, and a comparator inside its own hysteresis there splits its decisions one code past its first 0. Fix: a ladder of whole codes may hold one split vote one code past the first 0, and its crossing is then counted from the number of 1s (32.0 here). Any other rise still stops the run.
- Symptom: on the tt figures of the drawn comparator the logic bench failed 42 of its 630 checks, every one a calibration code two codes from the search's floor. Cause: the model left every decision under 5 mV undecided (a coin toss), because 5 mV is the smallest input the decision deck places, and with a trim step of 3.1 mV that band is 1.6 steps wide. Fix: below the smallest measured input the bound follows the latch's regeneration law, delay = t0 + tau ln(1/input), with tau from the two smallest inputs of each sign, which gives 26 uV at tt. A sign whose delay does not grow as its input shrinks keeps its smallest input as the bound. The logic bench then passed all 630 checks.
- Symptom: the CKS shift from aggressor SSN read 76 ps at tt in one model run with the strobe path on clock_rail, against 82 ps without it and a budget of 30 ps, and 35.8, 42.4 and 89.6 ps at ss, tt and ff in the full CI of the same circuits. Cause: the CKS-edge responses ring by about 25 ps and have not settled at the end of their 12-UI window, and the model holds each at its last value, so a few ps at the window's end add up over PRBS15. Where the shift itself comes from has not been traced. The rail filters VDD against vss_die, and the strobe path still shares vss_die and the DQS terminations with the aggressors' return. Fix: none yet (signoff/pending, timing_margin).
- Symptom: the model bench at ff stopped with "the quiet CKS edge at 29.5 ns has no disturbed partner". Cause: at delay code 69 the last CKS edge of the window fell on the last time point of the quiet run, and the aggressors delayed its partner past the end of the other. Fix: both CKS-shift decks run one UI past their last window.

Crossed corners
---------------

`make crossed` runs each block's shortest bench once, outside CI, at ss, 1.71 V and -20 C (ss_cold), ff, 1.71 V and 105 C (ff_hot), ss at 1.71 V and 105 C with low resistance and capacitance (ss_rc_low), and ff at 1.89 V and -20 C with high resistance and capacitance (ff_rc_high), with slicer_offset on two mismatch samples. One run on this design was stopped after the first three crossings and write_driver at the fourth, so slicer_path, slicer_offset, strongarm_decision, strobe_rx and input_stage_dc have not run at ff_rc_high.

===================================  ==================  ==================  ==================  ==============
Figure                               ss_cold             ff_hot              ss_rc_low           ff_rc_high
===================================  ==================  ==================  ==================  ==============
slicer_path delay, input             479.8 ps, 20.59 mV  348.4 ps, 19.59 mV  496.3 ps, 19.89 mV  not run
phase-gating setup, least            290.9 ps            382.5 ps            302.0 ps            not run
strongarm_decision                   312.2 ps            269.6 ps            353.3 ps            not run
slicer_offset, worst of 2 samples    2.94 mV             3.01 mV             2.52 mV             not run
strobe_rx idle ck, ckb drop          0.0 V, 5.3 mV       0.1 mV, 6.8 mV      0.0 V, 5.8 mV       not run
strobe_rx even-odd skew              1.3 ps              8.4 ps              7.8 ps              not run
write driver pull-down, pull-up      43.0, 48.9 ohm      43.7, 38.0 ohm      48.8, 43.2 ohm      31.1, 37.1 ohm
===================================  ==================  ==================  ==================  ==============

- Symptom: at ss_cold slicer_path printed an input of 20.59 mV against the 20 mV row (its delay, 479.8 ps, met). Cause: not traced. The bench drives a fixed 19.0 mV through its source resistance, and the printed input is what reaches the comparators, after their kickback. Fix: none yet (signoff/pending).
- Symptom: the write driver left 36 to 44 ohm at ss_cold (pull-up 48.9 ohm), ss_rc_low (pull-down 48.8 ohm) and ff_rc_high (pull-down 31.1 ohm). Cause: its legs are not calibrated, and its rows are specified at tt. Fix: none in this design, which has no ZQ calibration (signoff/pending).
- strobe_rx kept its idle levels within 7 mV of the rails and its even-odd skew within 8.4 ps at every crossing that ran, so the idle device's threshold at ff and 105 C did not skew the phases.

Offset calibration bench
------------------------

- Symptom: d_cosim garbled the sequencer's outputs and then hung. Cause: a port wider than 32 bits. Fix: the outputs are split into two ports, each mapped MSB first to its node list.
- Symptom: a second transient in the same deck failed with "This VVP simulation has already run and can not be reused". Cause: an Icarus simulation under d_cosim runs once. Fix: calibration and the residual measurement (a level search of the pad) run in one transient.
- Symptom: the sequencer never left reset. Cause: its inputs start at 0 and rst_n started low, so the asynchronous reset saw no edge. Fix: rst_n starts high, falls and is released.
- Symptom: comparator a came out worse than b, and on one sample the first vote at code 32 went the wrong way. Cause: the trim DAC bias settles with a time constant of about 35 ns (70 mV after start, about 10 mV after an ai_en change), and the bench calibrates comparator a while it settles. Fix: the sequence waits 160 ns (64 comparator cycles) after start-up before it counts anything. After the change of ai_en it first searches the two ai_en-low trim steps, which leaves the bias about 35 ns more before that mode's calibration.

Cost of verification
--------------------

- Symptom: a whole CI peaked near 22 GB of the machine's 24 GB, and two CI runs at once ran out of memory. Cause: each bench bounded only its own ngspice runs, while signoff runs max(2, cores) benches at once and a bench cannot see the others. Fix: one pool of ngspice slots for the whole machine (chrono_slice/slots.py), sized from MemTotal, with one lock file a slot under /tmp. chrono_slice.ngspice.run takes a slot around every run of a command bench, and each deck bench takes one through a holder that its control section starts with `shell` and that keeps the lock until the ngspice process above it exits.
- Symptom: slicer_offset took about 8 CPU minutes a sample with 85,000 time points, half of them at pulse corners. Cause: every corner of a pulse source is a breakpoint, and the sequencer's tick alone had 16 corners a comparator cycle. Fix: tick is a 1.6 GHz sine that crosses half the supply where the pulse's edges did, and the pad data is held low outside calibration, where the pad ignores it. This saved 17 % of the iterations on the schematic with identical trim codes and printed offsets, and one residual moved by one step of the level search (0.62 mV), as it does when the step is halved. On the first drawing's extracted comparator the printed offset of one sample moved by 0.94 mV.
- Symptom: with the sequencer's clocks made inside Icarus (Verilog delays or a d_source), the runs printed 67 to 413 "time reversal" errors of the Icarus shim. Cause: the co-simulation advances Icarus to the scheduled event time during a step that the analog solver then rejects. Fix: the clocks stay analog sources read through the adc_bridge.
- Symptom: halving the slicer_offset step moved one residual by 0.62 mV. Cause: a trial that lands within about 0.1 mV of the threshold is decided by numerical noise, and one flipped decision moves the result by four level steps. Fix: the step stays at 20 ps, because a step study of this deck cannot resolve less than one step of its own search.
- Symptom: on one mismatch sample with the first drawing's extracted comparator, slicer_offset read 28.6 mV with 52 mV of hysteresis with ai_en low, against 3.5 mV on the schematic. Cause: not found; the run used the first-cut sizes before the redraw. Fix: none yet. The lane's configuration still simulates the schematic comparator, so slicer_offset has not run on the present drawing.
- Symptom: an extracted slicer_offset sample took about 21 CPU minutes against about 8 on the schematic. Cause: Magic writes every finger and every m copy as a device of its own, so the drawn comparator simulates 296 devices against 99 instances on the schematic, and the trim DAC with its bias holds 197 of them (63 units, 63 cascodes, 34 steering switches, 24 trim inverters and buffers, and the bias). Fix: `make pex` writes Magic's netlist again with every group of fingers that share gate, source, drain, bulk, width and length as one device of m copies with their mean junction areas (layout/merge_fingers.py), and the lane's configuration simulates that netlist. The 292 transistors become 80, slicer_path at ss took 6.9 CPU minutes against 6.3 on the schematic, and the merged netlist decided within 0.2 ps of Magic's own (481.3 against 481.1 ps). Written as one wide device with nf fingers instead, the same cell decided 7 ps faster (474.1 ps), so the m form stays.
- Symptom: with the merged netlist the 16 slicer_offset samples at tt spread comparator a's calibrated code from 23 to 40 and its ai_en-high residual from -16.6 to 14.1 mV. Cause: the kit's mismatch scales with 1/sqrt(l*w*mult), and ngspice's m multiplies the device but leaves mult at 1, so a merged device drew the mismatch of one finger. Fix: merge_fingers.py sets mult to the count as well, after which every ai_en-high residual lay within 5.1 mV.
- Symptom: a front-end deck without the DQS pads gave an SSN peak 1.09 mV higher at ss and aggressor responses up to 1.8 mV off near the edge. Cause: the idle DQS terminations and traces carry part of the aggressor current from vddq_die to the board. Fix: the front-end decks keep the DQS pads, terminations and traces, which brings the difference down to 0.06 mV.
- Symptom: a clock deck without the retimer's later ranks flipped one vote at code 32 at ff, which moved the crossing from 32.0 to 31.5 (3.2 mV of offset and residual). Cause: a comparator at its threshold decides on microvolts of vss_die, and the retimer's switching is part of that. Fix: the clock deck stays the whole lane, since the trim saved only about 18 %.
- Symptom: at twice the maximum step the block decks saved almost no CPU time, and their figures moved 5 to 30 times past the study's tolerances. Cause: the step control, not the step limit, sets most of their time points. Fix: every step stays, except slicer_path's.
- Symptom: 0.13 mV of change in the aggressor response, or a 1 % change of the front-end step, moved the trained delay code at tt by one. Cause: read centring sits on a window boundary at tt. Fix: none yet. The comparison of the trimmed decks below is quoted at fixed codes.
- Symptom: the model, lane and lane_quiet benches each ran the same six block-run decks at a corner, so CI simulated them twice at ss and ff and three times at tt. Cause: each bench makes its own figures from its own netlist, and the netlists that signoff writes differ only in a first comment line that names the bench. Fix: chrono_slice.ngspice.run keeps every run in build/ngspice_runs under the SHA-256 of its inputs, and a deck whose key is stored gets a copy of that run's outputs and log. At tt, lane_quiet after model took 14.6 CPU minutes against 23.0 (wall 14.6 against 20.1 minutes on a loaded machine), with every printed figure and every output file identical, and model itself took 16.6 against 16.1 CPU minutes with an empty store.
- Symptom: a slicer_offset sample took about 233,000 transient iterations and 357 comparator cycles, the largest item of CI after the lanes. Cause: every residual search started at mid-scale with a first step of 512 level steps, each calibration vote took all three decisions, and ai_en switched three times. Fix: the sequence below, 246 cycles a sample against 357, with the same 16 samples and the 20 ps step.

Trimmed block-run decks
~~~~~~~~~~~~~~~~~~~~~~~

The front-end decks leave out strobe_rx, strobe_delay, iq_divider, the muxes and the retimer, and hold phase_gen's inputs low through 200 ohm, so the comparators' clock pins keep their own driver. The ladder and decision decks carry the retimer's input rank only (its two clock buffers, their wire loads and the four first flops). The clock deck and the CKS-shift decks stay the whole lane. Each trimmed deck was compared once with the whole-lane deck of the second release's design at each corner, on the schematic comparator. The table gives the largest change of each figure.

==============================================  ===========  ===========  ===========
Figure                                          ss           tt           ff
==============================================  ===========  ===========  ===========
pulse responses                                 0.009 mV     0.021 mV     0.010 mV
de Bruijn levels (64 histories)                 1.78 mV      2.46 mV      0.41 mV
the same on the whole lane, step 1 % shorter    8.84 mV      9.53 mV      not run
cursor delay                                    0.002 ps     0.014 ps     0.0004 ps
decision delays                                 0.67 ps      0.07 ps      0.14 ps
LSB, offset crossing, live crossing, residual   identical    identical    identical
aggressor responses, slicer input and Vref      0.17 mV      0.13 mV      0.10 mV
model timing margin at the same codes           0.00005 UI   0.0002 UI    0.0001 UI
model eye height at the same codes              0.004 mV     0.08 mV      0.05 mV
model SSN peak at the same codes                0.06 mV      0.04 mV      0.04 mV
==============================================  ===========  ===========  ===========

Retrained on the trimmed decks, the codes are identical at ss, the delay code moves from 25 to 26 at tt and the Vref code from 34 to 33 at ff. The whole-lane decks at a 1 % shorter step also retrain to delay code 26 at tt.

Step study
~~~~~~~~~~

Each deck ran at twice its maximum step and was kept there only where the lane errors stayed identical, the eye height moved by under 1 mV, the eye width by under 0.01 UI, the model error by under 1 point and delays by under 2 ps. These runs used the schematic comparator of the second release at ss, and at tt and ff where ss passed.

======================  ========  ==============================================================  =================  =========
Deck                    Step      Largest change at twice the step                                CPU, s, 1x to 2x   Kept
======================  ========  ==============================================================  =================  =========
front_low, front_high   0.1 UI    ss: pulse 28.8 mV, levels 85 mV, cursor delay 37.6 ps           77 to 77 (ss)      0.1 UI
clock                   25 ps     ss: clock delay 14.8 ps                                         178 to 215 (ss)    25 ps
dac                     5 ps      LSB identical at ss and ff, 0.185 mV at tt                      170 to 86 (tt)     5 ps
ladder                  40 ps     crossing identical at ss, tt and ff                             91 to 91 (tt)      40 ps
decision                10 ps     ss: decision delay 13.6 ps                                      194 to 152 (ss)    10 ps
shift_quiet, shift      25 ps     ss: CKS shift 7.3 ps                                            189 to 186 (ss)    25 ps
lane main read          25 ps     ss: eye height 6.0 mV, model error 1.0 point, errors 0 and 0    786 to 728 (ss)    25 ps
protocol                25 ps     ss: errors identical                                            431 to 387 (ss)    25 ps
slicer_path             5 ps      delay 0.4, 0.6 and 1.0 ps at ss, tt and ff, input 0.01 mV       664 to 413 (ss)    10 ps
======================  ========  ==============================================================  =================  =========

The DAC step passed at ss and ff but not at tt, and the ladder saved nothing, so both keep their steps.

slicer_offset sequence
~~~~~~~~~~~~~~~~~~~~~~

- Each residual search after the first starts at the last bracket and moves by 8 to 32 level steps first, and the trim-step searches start where comparator a's bracket and the trim step put them. Every start lies on the grid of the whole-range search, so a search ends on the same bracket, and a search whose decisions all agree runs again over the whole range. The eight residual searches take 32 trials against 72.
- A calibration vote ends as soon as two of its three decisions agree, and offset_cal takes it at the same edge. It stays a majority of three, because the PRBS data on the pad moves the shorted inputs between about 2.4 and 3.4 mV, and in 5 of 312 votes the decisions split with the first on the losing side.
- The first trial's preset is the last idle cycle, and a task idles for two cycles only after a change of cal_short or ai_en. sample is a sine as tick is, and tick runs only while cal_short is on (7 % and 5 % of the iterations).
- The run stops when the sequencer has finished. Its stop time covers the longest sequence, 462 cycles with three decisions in every vote and every search run twice.
- Nothing is counted for the first 64 cycles, while the trim DAC bias settles. Without that wait the faster votes calibrated comparator a while the bias was still moving, and samples 7 and 9 read 10.8 and 11.8 mV with comparator a three and four codes off.
- ai_en changes once. The trim steps with ai_en high are searched before it falls, and those with ai_en low right after, ahead of that mode's calibration.

Two figures moved for other reasons. The post-processing now reads the decision that the sequencer used, because near the threshold q can still change after 1.2 ns, where it was read before, and 2 to 8 decisions a run had been taken otherwise than the search took them. This moved residuals by up to 2.2 mV and the nominal offset from 2.0 to 3.0 mV. The trim step with ai_en high is now measured with the trim DAC bias settled and reads 3.0 to 3.2 mV, against 2.2 to 2.4 mV when code 16 was searched right after ai_en rose.

The 20 ps step stays. At 40 ps sample 1 saved 14 % of the iterations but failed the study (every offset within 0.2 mV and the same decisions), and an XSPICE trtol of 7 in place of 1 moved code_a_low from 32 to 33.

========================  =========  =========
Sample 1, old sequence    20 ps      40 ps
========================  =========  =========
code_b_low                32         30
residual_a_low_after0     1.620 mV   2.224 mV
residual_b_low_after0     3.473 mV   2.842 mV
residual_a_low_after1     1.244 mV   1.854 mV
residual_b_low_after1     3.098 mV   2.472 mV
offset_mv                 3.473 mV   3.445 mV
dnl_mv                    0.698 mV   1.323 mV
ai_en-high residuals      unchanged  unchanged
decisions that differ                47 of 357
========================  =========  =========

Before the start-up wait was added, samples 0 to 3 read 3.02, 3.48, 2.82 and 3.24 mV against 3.00 (re-read at the sequencer's instant), 3.47, 2.86 and 2.60 mV with the old sequence, with 0.48 of its transient iterations. With the wait, the 16 samples at tt read 1.42 to 4.95 mV on the extracted cell (`signoff sim signoff/chrono_slice.toml slicer_offset --corner tt --samples 16`), against 1.76 to 7.43 mV with the old sequence.

Read-protocol cases
~~~~~~~~~~~~~~~~~~~

The lane bench runs the idle-gap read and the flushed read (one deck) at ss and tt, and `make protocol` runs them at every corner. One run of the lane bench with every case at every corner, on the trimmed decks and the schematic comparator of the second release, gave:

======  ==================  =================  ===============  ================  =====================
Corner  Idle-gap errors     Preset errors      Flushed errors   CKS edges during  Delay and Vref codes
        in bits             in latches tested  in bits          the flushes
======  ==================  =================  ===============  ================  =====================
ss      0 in 16             0 in 0             0 in 24          14                26, 28
tt      0 in 16             0 in 1             0 in 24          14                26, 32
ff      0 in 16             0 in 1             0 in 24          14                12, 33
======  ==================  =================  ===============  ================  =====================

`make protocol` on the present design (resized comparator, schematic) gave the same: 0 errors in 16 idle-gap bits, 0 in 24 flushed bits and 0 preset errors at ss, tt and ff (one latch tested at tt and ff, none at ss), 14 CKS edges during the flushes, and delay and Vref codes 26 and 30 at ss, 26 and 32 at tt and 12 and 33 at ff.

Bench CPU time
~~~~~~~~~~~~~~

ngspice CPU minutes of each bench, added up from its decks, before and after the trimmed decks and the CKS-shift change, on the schematic comparator of the second release. The machine was loaded, and the same deck measured from 121 to 198 s, so read these to about 30 %.

===========  ================  ================  ================
Bench        ss                tt                ff
===========  ================  ================  ================
model        23.0 to 15.7      23.4 to 20.2      26.4 to 23.6
lane         43.2 to 30.6      45.1 to 35.8      52.9 to 32.6
lane_quiet   38.7 to 26.0      41.8 to 32.4      not run
slicer_path  11.1 to 6.9       13.5 to 8.0       13.8 to 8.3
===========  ================  ================  ================

With the first drawing's extracted comparator in all eight positions at ss, the front-end decks took 225 and 60 s, the clock deck 375 s, the DAC deck 636 s, the ladder 132 s, the decision deck 385 s, the two CKS-shift decks 306 and 323 s and slicer_path 1,320 s at its former 5 ps step, so the model bench would take about 42 CPU minutes a corner against 16 to 24 on the schematic. Scaled by the whole-lane ratio of 1.66 (an estimate, not a run), lane would take about 65 and lane_quiet about 57 CPU minutes.

Drawn comparator
----------------

The text up to the present drawing below describes the earlier drawings of the first-cut comparator. It was drawn by layout/strongarm.tcl from the kit's device generators, as one column of rows 34.8 um wide. The core stands at the top and is mirrored about x = 0. From the top, the latch p devices (equalisers, resets and pull-ups) share one row in a well of their own, the latch n devices and the release pull-downs follow, then the first-stage p devices in a second well, the active-inductor resistors and the input stage. The steering switches hang under the input stage with each bit's cascodes straight under its own switch pair. The unit array, the trim inverters and the bias stand below. The input pair is split ABBA around its tail. The pull-downs start the latch row so that their cross-coupled gates meet at the axis, each release pull-down stands beside its coupling device, and the latch tail is split into two halves at the ends of the row.

Every terminal drops on metal3 to a metal2 track in a channel, and vdd and vss drop to the tap rows. The latch side needs no riser, because each of its nodes lives in one channel shared by the two rows next to it. The latch row rises into the channel under the p row, which holds outp, latch_p, ckl, latch_n and outn, while the p row's vdd goes up to the tap over the row. The release pull-ups rise into the latch row's channel, which holds latch_tail and the release nodes. Each release pull-down's gate stands over the gate of its release pull-up, so both share one drop to the first-stage track. The p row is placed by hand, so that each of its drops lands on the latch row's rise of the same net or stays 0.7 um clear of it. The latch equaliser takes the axis of that row, so the output equaliser is drawn as two halves of 0.5 um, which LVS merges. The first stage climbs from the channel under the first-stage p row to the input stage's channel on two metal4 risers at x = -13.54 and 13.54. The outputs leave on their tracks at the side edges, outp on the left and outn on the right.

Each bit's two steering switches stand side by side with their steering node between them, bit 5 on the axis, and their drains rise into the input stage's channel. The cascode drains join the switch sources under the pair, so a steering node is only the pair's sources, its cascode drains and a short strap. Bit 5 has two cascode columns of 16 whose gates meet on the axis, bit 4 one column of 16 and bit 3 one of 8.

The unit nodes take the long route instead. Each comes down from its cascode sources on a metal3 lane of its own, over the array, to a metal4 row through the bit's unit drains. One trim line of each bit rises straight from its inverter to its switch gate, so every inverter stands under that gate, and the other line and cascode_bias take tracks in the channel under the cascodes.

The 67 long units (63 DAC units and the four bias diodes) are stacked in three columns of 23 and 21 units that share one gate poly each. Bits 5, 3 and 1 are split between the outer columns and joined on metal4 across the array, and bits 4, 2 and 0 fill the middle column. The units alone set a floor of about 560 um2 (8.58 x 0.97 um each), and the array takes about 620 um2.

- Symptom: the generators printed "Mcon width must be at least 0.17um" and drew devices without contacts. Cause: the kit's contact procedures read the box in internal units, and the script had switched Magic to microns. Fix: the cells are generated in internal units and placed in microns.
- Symptom: 60 metal1 minimum area errors (met1.6) in Magic's full rules. Cause: a poly contact that nothing else touches is under 0.083 um2, both the lower contacts of a device and the contacts between the copies of a stacked column. Fix: a metal1 bar, 0.2 um longer at each end, joins the lower contacts, and each contact of a column carries a 0.4 um bar.
- Symptom: nwell.4, LU.2 and LU.3 errors, and an N-well overlap of N-tap under 0.18 um (diff/tap.10) at the rail ends. Cause: no taps yet, and then a well that ended flush with its tap rows. Fix: a tap row under every channel and over every strip, and a well 0.4 um wider than its taps.
- Symptom: LU.2 in the bit-5 column after the taps were in. Cause: one column of 32 units is 31 um tall, so its middle units lay more than 15 um from a substrate tap. Fix: a column of the array holds at most 23 units (22.3 um) between two tap rows, so no unit is more than 12.5 um from a tap.
- Symptom: an mcon spacing error (mcon.2) between the two bias resistors. Cause: the rotated resistors were spaced by their body length, without their 2 um contact heads. Fix: each resistor takes its body plus 3 um at each end.
- Symptom: LVS put one pull-down gate and one pull-up gate of the n half on outp. Cause: the p half took its nets by renaming n to p only, so outp stayed outp where the mirror needs outn. Fix: the mirror swaps p and n both ways.
- Symptom: LVS found four res_generic_po in the layout and none of the high_po and xhigh_po resistors. Cause: the GDS was written after Magic's full DRC in the same session, and that GDS held no RPM (86/20) or URPM (79/20), so the resistors read back as generic poly. The cells written on their own held both layers. Fix: the script writes the GDS and runs no DRC, and DRC is left to signoff, which reads the GDS afresh.
- Symptom: over 400 metal3 spacing errors (met3.2) in the input stage's and the switches' channels. Cause: drops from a row and rises from below crossed each other where they came within 0.72 um, and a riser's landing came within that distance of a drop. Fix: the first stage takes the last tracks of the input stage's channel, every switch drain rises under a drain of its own net or at least 0.72 um from the input stage's drops, and in the switches' channel every drop ends at least two tracks above a rise that passes within 0.72 um of it.
- Symptom: metal3 and via2 spacing errors between shapes of one net. Cause: a riser landed 0.35 to 0.6 um from a drop of its own net, and DRC does not look at nets. Fix: a riser lands on its own drop or leaves out its via2 and lets its metal3 pad overlap that of the drop.
- Symptom: the first extractions joined ports and internal nets, among them inductor_gate_n and inductor_source. Cause: a resistor head rose into the drop of another net in the channel above, and other drops merged where they crossed. Fix: each head's via sits under the drop of its own net, anywhere along the 2 um contact head.
- Symptom: LVS found ten cascode gates on cascode_bias against seven in the schematic. Cause: bits 5, 3 and 1 are split between two columns, and their unit drains formed two nets each, so the cascodes did not merge. Fix: the two halves of each of these bits join on metal4 across the array.
- Symptom: LVS kept two dummy units at the foot of the middle column as a device on vss. Cause: they shared the column's gate poly, so their gate was source_bias and only their drain and source were shorted, while LVS drops only dummies with every terminal on one net. Fix: the dummies were removed. Dummies would need a gap in the column's poly and a gate tied to vss.
- Symptom: after the cascodes moved under the switches, LVS found the units of every bit but bit 4 apart from their cascodes. Cause: the via3 on the unit lanes was drawn 0.2 um square, the size of the cut, but Magic's via3 is drawn with its enclosure, so no cut was written. Fix: via3 is drawn 0.32 um square.
- Symptom: a metal2 spacing error (met2.2) at the source of the bit-4 cascode. Cause: the via2 pad of the unit lane stood beside the source rail on a 0.26 um bar and left a 0.13 um notch. Fix: the bar is 0.28 um wide, as tall as the pad.
- Symptom: a metal3 spacing error under the array, next to the source_bias riser at x = -13.0. Cause: the fast bias switch moved to the left end of the inverter row, which the trim lines no longer leave free on the right, and its source drop came 0.21 um from the riser's via3 pad. Fix: the switch stands at x = -14.75.
- Symptom: metal3 spacing errors in the input stage's channel, and then first_p and first_n on vss in LVS. Cause: their risers were moved inward to shorten the tracks, first to x = ±5.19, where the via3 pads met the drops of the input pair, then to ±10.6, where they met the source drops of the release pull-downs. Fix: the risers stood at x = -12.5 and 13.2 until the core floor plan, and now stand at -13.54 and 13.54, where the release pull-downs stood at first.
- Symptom: in the first core floor plan, LVS shorted ckl to outp, outn and vdd, and Magic found 96 metal3 spacing errors in the p row's channel. Cause: rises of the latch row met drops of the p row a few tenths of a um apart, the p row's vdd drops crossed the whole channel to the tap under it, and the outputs, still taken straight up to the top edge, crossed the p row's drops. Fix: the p row's vdd goes up to the tap over the row, the p row is placed by hand to land on or stay clear of the latch row's rises, and the outputs leave on their tracks at the side edges.
- Symptom: metal3 spacing errors at x = -8.73 in the latch row's channel. Cause: each release pull-up rises 0.22 um beside a drop of the latch tail, and their via2 pads stood on adjacent tracks. Fix: latch_tail takes the top track of the channel with a spare track under it.
- Symptom: metal3 spacing errors at x = -9.18 and 9.18 after the release pull-downs moved beside the coupling devices. Cause: the release pull-up and pull-down of one side land 0.42 um apart on their own track, which leaves a notch. Fix: their via2 pads are joined by a metal3 bar.
- Symptom: in the new floor plan the two input signs took 454 and 497 ps at ss, and 489 and 461 ps once the first-stage tracks were spaced apart. Cause: the last track of the input stage's channel lies 0.26 um from the tap, so the net on it carries about 1.4 fF more to vss, and each fF of difference between first_p and first_n makes one sign about 25 ps faster and the other about 25 ps slower. Fix: a spare track separates first_n from first_p and another separates first_p from the tap. first_p then carries 0.9 fF more than first_n and the signs differ by 11 ps at ss.
- Symptom: with the first-stage risers moved onto the inductor drains at x = -5.19 and 5.19, which cut 0.8 fF off first_p and 0.5 fF off first_n, the bench printed an input of 20.006 to 20.010 mV at ss against its row of 20 mV, although it drives 19.8 mV. Cause: more kickback from the first stage onto the inputs, which the 500 ohm source passes on to the printed input. Fix: the risers stay at x = -13.54 and 13.54, where the bench prints 19.993 mV. The best of those runs (471 ps) is therefore not in the design.
- Symptom: on the extracted cell the CKS edge at the comparator pin took 149 ps (10 to 90 %) at ss, against 87 ps on the schematic. Cause: phase_gen's drivers were sized for 45 fF of pins and wire, and two drawn comparators with their route present about 55 fF on CKS and 85 fF on CKL. Fix: the CKS and CKL drivers are twice as wide (pfet 12 um, nfet 6 um), which gives 99 ps and saved 15 ps of decision time. A lane clock-path run takes no more CPU time with them (241 s against 276 s).
- Note: Magic extracts the resistors as res_high_po_0p35 and res_xhigh_po_0p35 with the schematic's l, and LVS accepts them against res_high_po and res_xhigh_po of w = 0.35, so the schematic keeps its resistor lines. Only the estimated wire loads Cwire_p and Cwire_n were removed.

The first drawing was 165 x 103 um (17,000 um2) with 1,084 fF of wiring capacitance. The compact cell was 34.8 x 108.6 um (3,779 um2) with 536 fF, and with the cascodes under the switches 34.8 x 119.9 um (4,174 um2) with 550 fF. With the core floor plan the cell is 34.8 x 117.6 um (4,091 um2) with 533 fF. The per-net wiring below is the sum of the C lines on each net in the extracted netlist.

===========  =================  ===========  ===========================  ===================  ==========
Net          First drawing, fF  Compact, fF  Cascodes under switches, fF  Core floor plan, fF  Target, fF
===========  =================  ===========  ===========================  ===================  ==========
first_p      48                 25.3         25.3                         23.3                 12
first_n      51                 23.1         23.1                         22.4                 12
steer5       34                 20.5         10.4                         10.4                 3
steer4                          9.5          6.2                          6.2                  3
steer3                          18.6         3.1                          3.1                  3
steer0 to 2                     8.4 to 20.2  0.7 to 1.6                   0.7 to 1.6           3
outp         21                 11.2         10.9                         11.2                 4
outn         23                 12.4         12.1                         11.7                 4
latch_p      17                 8.3          8.2                          8.0                  4
latch_n      18                 8.6          8.5                          7.9                  4
release_p    15                 9.5          9.6                          4.9                  4
release_n    15                 9.7          9.7                          4.9                  4
input_tail                                   10.5                         10.3
latch_tail                                   9.8                          8.5
cks          21                 12.8         12.8                         12.1
ckl          36                 21.6         21.6                         15.6                 12
===========  =================  ===========  ===========================  ===================  ==========

Bits 0 to 3 are at their steering-node target or within 0.1 fF of it. Bits 5 and 4 are not, because their cascode columns carry 31 um and 15.5 um of drain rail beside the unit rail. The core floor plan halved the release nodes and cut ckl by 6 fF, but the outputs and latch nodes stay near 8 and 11 fF, because the p row spans 26 um and its channel tracks run across most of it. The first stage lost only 2.0 and 0.7 fF, because most of its wiring lies in the input stage's channel, whose tracks run over the switches of every bit, and in the drain rails of the switch columns.

Decision time
~~~~~~~~~~~~~

The bench strongarm_decision gives the decision time of the drawn comparator with a 20 mV input, as the worse of the two input signs. The figures below use the present CKS and CKL drivers of phase_gen.

==============================================  ========  ========  ========
Netlist                                         tt, ps    ss, ps    ff, ps
==============================================  ========  ========  ========
Schematic                                       216       291       172
Compact cell, extracted                                   535
Cascodes under switches, extracted              407       530       338
Core floor plan, extracted                      353       475       288
==============================================  ========  ========  ========

Cutting the steering-node wiring from 87 fF to 23 fF gained almost nothing. To see where the time goes, we ran the bench at ss on an earlier extraction of the cell with the cascodes under the switches, with parts of its C lines removed. These runs used the former, weaker drivers, with which the compact cell gave 550 ps and the cell with the cascodes under the switches 545 ps.

==========================================================  ================  ================
C lines removed                                             Positive, ps      Negative, ps  
==========================================================  ================  ================
none                                                        534               548
all                                                         298               262
on the steering nodes                                       522               548
on outp, outn, latch_p, latch_n, latch_tail and release     357               427
on first_p and first_n                                      564               411
on cks, ckl and input_tail                                  483               525
==========================================================  ================  ================

With half the wiring on one group at a time, and the same drivers, that cell gave 496 ps for first_p and first_n, 507 ps for the release nodes, 516 ps for cks and input_tail, 518 ps for the outputs and 522 ps for the latch nodes. Half the ckl wiring made it slower (558 ps).

The two signs also move apart when the wiring of the two halves differs. That cell carried 2.2 fF more on first_p than on first_n, and at that difference the two signs nearly agreed (531 ps positive and 545 ps negative with the former drivers, 521 ps and 530 ps with the present ones). Moving the cks riser inward to x = -7.0 took 0.8 fF off cks and 0.2 fF off first_p, and the positive sign took 558 ps. With a spare track after each first-stage track as well, first_p lost 1.4 fF and first_n nothing, and the positive sign took 615 ps. Both changes were dropped. The wiring of the first stage must be cut on both halves alike, and the coupling of cks to first_p and first_n must stay as it is or be matched.

The core floor plan needs the same kind of balance. The runs below at ss were made with the first-stage risers on the inductor drains (see the kickback note above), and differ only in the spare track under first_p and in the length of its track in the input stage's channel.

==========================  ================  ================
first_p minus first_n, fF   Positive, ps      Negative, ps
==========================  ================  ================
0.9                         494               446
1.2                         485               450
1.5                         477               455
2.1                         461               471
2.4                         455               482
==========================  ================  ================

With the risers at x = -13.54 and 13.54 the cell carries 0.9 fF more on first_p, and the two signs take 464 and 475 ps. We do not yet know where the offset that this difference balances comes from.

The core floor plan took the decision time at ss from 530 to 475 ps. It halved the wiring of the release nodes, which lost their 19 um and 12 um risers, and took 6 fF off ckl. The cell is still not fast enough for the lane, which needs about 430 ps here. The outputs, the latch nodes and latch_tail still carry 8 to 12 fF each, because the p row is placed for drop clearance rather than for short tracks, and the first stage still carries 22 to 23 fF in the input stage's channel and the switch columns. Local metal1 and metal2 straps between the pull-downs, the coupling devices and the p devices, and a first stage that does not run across the switches of every bit, are the next steps.

Present drawing
~~~~~~~~~~~~~~~

The present drawing carries the resized comparator. Every device's size sits in one table at the top of layout/strongarm.tcl, and each row is placed from the sizes of its devices, so a resize is an edit of that table. The steering switches stand in one row under the input pair, p switches on the left and n switches on the right, with the drains of each side on one bar, and the steering nodes carry the long tracks down to the cascodes on metal4. The input pair stays ABBA around its tail, and the input stage's channel holds first_n, first_p, inn, input_tail and inp in that order, so the two input tracks have the same length and the tail track lies between them. The latch channel holds outp, latch and outn, and outp and outn swap tracks at the axis. Every transistor is generated with contacts only where a via lands, which took about 1.2 fF off each first-stage node and 1.1 fF off each output.

The per-net wiring below is the sum of the C lines on each net of the extracted netlist (`signoff extract signoff/strongarm.toml`), and the decision time is strongarm_decision on the extracted cell at ss, the worse of the two input signs with the other in parentheses.

=====================  =================  ==================  ==================  ==========
Net or pair            Core floor plan,   Redrawn, first-cut  Resized (present),  Budget, fF
                       first cut, fF      sizes, fF           fF
=====================  =================  ==================  ==================  ==========
first_p / first_n      23.3 / 22.4        17.4 / 17.5         18.4 / 18.3         12
outp / outn            11.2 / 11.7        8.4 / 8.7           10.3 / 10.4         6
latch_p / latch_n      8.0 / 7.9          5.8 / 5.8           7.1 / 7.1           6
release_p / release_n  4.9 / 4.9          5.1 / 5.1           6.1 / 6.1           5
cks / ckl              12.1 / 15.6        6.0 / 11.6          6.6 / 13.7
first_p to first_n     2.9                1.3                 1.5
outp to outn           2.2                2.9                 3.0
ckl to outp / outn     2.2 / 2.0          0.5 / 0.5           0.6 / 0.6           equal
cks to first_p / n     1.5 / 1.2          0.7 / 0.7           0.7 / 0.7           equal
total                  533                466                 543
area, um2              4,091              4,362               6,667
decision at ss, ps     474.5              446.9 (436.9)       343.9 (341.2)
=====================  =================  ==================  ==================  ==========

The resized comparator decides in 343.9, 258.5 and 207.6 ps at ss, tt and ff extracted (the other sign 341.2, 251.2 and 196.5 ps), against 228.7 ps at ss on its schematic alone and 286.0 ps on the schematic with the budgeted wiring. The first-stage, output, latch and release nodes still miss their budgets. At the new sizes the devices on first_p hold about 10.6 fF before any track is drawn (switches 3.2, release pull-up 2.4, input halves 2.4, precharge and inductor 1.6, release pull-down 1.0 fF), because the generators' source and drain columns carry about 0.37 fF per um. A floor plan with the input pair and the switches in one row under the first-stage p row measured 19.0 fF, because its 34 um track in a busy channel cost 5.7 fF alone.

- Symptom: the two input signs took 326.7 and 365.9 ps at ss extracted while the schematic kept them within 3 ps. Cause: the inn track ran beside the input_tail track over the outer input halves, so inn coupled 2.8 fF to the tail against 1.0 fF for inp, and the tail's fall at CKS kicked inn harder through the 500 ohm input source. Fix: input tracks of equal length with the tail track between them. Of the two track orders that this leaves, the one kept gives 343.9 and 341.2 ps, the other gave 332.8 and 353.9 ps.
- Symptom: first_n coupled 1.09 fF to its inductor gate and first_p 0.72 fF. Cause: one input half's drain sits 0.7 um nearer the axis than its mirror, so the first_n spine ran 0.68 um from the inductor-gate drop against 1.38 um for first_p. Fix: the first_n spine takes the mirror position of the first_p spine above the input row.
- Symptom: outn carried about 0.5 fF more than outp. Cause: the last track of the latch channel lay 0.26 um from the tap under it. Fix: no tap under the first-stage and latch channels; each well is tapped at its top.
- Symptom: LVS shorted trim1 to steer1. Cause: the cascode column's flip was reversed, so its metal4 landed 0.79 um off the drain, on the trim1 gate drop. Fix: the flip is taken from the side the column stands on.
- Symptom: ai_off merged first with unit0 and then with vdd. Cause: its riser crossed bit 0's metal4 row once that lane moved out, and its track at the fast bias switch lay on the n tap. Fix: the riser stands 0.7 um beyond the last switch's gate, and the track runs under the device.
- Symptom: a trial at doubled sizes merged first_p with cks and the release nodes with latch_tail in LVS. Cause: the clearance check saw no vertical in the first rows, because verticals were recorded only once wired, and a metal3 bar joining the release pads crossed a latch_tail drop. Fix: each placed device records its verticals, and the bar is drawn only when the pads are under 0.65 um apart.
- Symptom: via2 spacing errors on the ckl track, metal2 notches at the compacted latch p devices, via3 enclosure errors at the steering-node landings and metal3 spacing errors between bit 1's unit lane and the array's joints. Cause: same-net rises 0.2 um apart, 0.26 um stubs between via pads, a 0.33 um square metal3 pad, and a lane 0.5 um from the joint pads. Fix: same-net verticals coincide or keep their spacing, stubs are as tall as their pads, landing pads are 0.33 x 0.4 um, and a lane turns inward where it would pass within 0.7 um of a joint column.
- Symptom: LU.2 errors (n diffusion more than 15 um from a p tap) in the unit array at the new unit size. Cause: with 0.84/4 units the array columns grew to about 32 um. Fix: vertical p taps down the gaps between the columns.
- Symptom: LVS found ai_off open after the trim buffers were added. Cause: 13 inverters overflowed the cell edge, and the last source missed the tap. Fix: the cell widens to fit the inverter row.
