Design review
=============

The plan was reviewed before any design work by readers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it and reported only faults they could show with numbers. A second reading of the plan added six cases, marked R2. The changes made for them, and the block interfaces fixed while designing, were reviewed again by a reader given only the specification and the changed plan, who worked cases by hand and ran no simulation; its findings are marked R3. Every fix is carried by the architecture. The last column names the test or run that covers each finding and says whether it has been run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The strobe passes four or five CMOS stages that the data never sees, about 0.53 UI late at tt and 0.4 to 0.8 UI over the corners, so a fixed design samples near the next data crossing.
     - high
     - 6-bit strobe_delay after strobe_rx, set by read centring in the logic, wrapping to the next bit; bit slip in the deserialiser.
     - ``lane_quiet`` prints ``sampling_offset_ui`` (CKS instant against the slicer-input eye centre) with codes derived from its own clock-path and front-end runs: 0.023 UI at tt on the schematic. The logic's read-centring case is not built yet.
   * - 2
     - CKL taken from the divider lags CKS by 120 to 250 ps at ss, so the comparator path measured from CKS is 680 to 810 ps.
     - high
     - CKL = CKS OR current phase, so both rise on the strobe edge.
     - ``slicer_path`` is clocked through strobe_rx, strobe_delay, iq_divider and phase_gen, measures from CKS at the comparator pin and prints ``cks_to_ckl_ps``: 13 ps at ss on the schematic.
   * - 3
     - A NAND S-R latch makes q fall only after qb rises, about 190 ps at ss, so the path is about 630 ps before extraction.
     - high
     - S-R latch with direct set and reset on q and qb, q buffered; schematic budget 500 ps.
     - ``slicer_path`` prints the worst of both input signs and both h1 sides: 437 ps at ss on the schematic. The extracted run waits for the layout.
   * - 4
     - Seven aggressors step about 176 mA at ff through 0.3 nH in VDDQ and VSS; 1 nF of plain decap rings near 200 MHz with Q of 15 to 60, and PRBS15 builds the ring about 3x.
     - high
     - Damped decap (series R near sqrt(L/C)), Vref decap split between VDDQ and VSS, aggressor noise superposed over PRBS15 in the model, worst 127-bit segment played in the lane.
     - Model bench ``ssn_peak_mv`` and ``ssn_q`` at every corner. Not run: the model and the aggressor lane bench are not built yet.
   * - 5
     - With the logic clocked from the strobe, time-outs never fire before the first read and registers stay unknown at power-up.
     - high
     - Free-running clk_ctrl with asynchronous reset for registers, sequencers and time-outs; clk200 only for the deserialiser, checkers and counters.
     - Logic bench case that stops clk200 mid-sweep; Icarus reset test with clk200 held still. Not run: the logic is not built yet.
   * - 6
     - At ss the pad's low level is 0.65 V, leaving about 0.1 V for a tail, so the input stage compresses on every edge and a single pulse response mispredicts the eye.
     - medium
     - nfet_01v8_lvt pair with resistor tails; the model takes rising and falling pulse responses and a de Bruijn response.
     - ``benches/input_stage_dc.sp`` prints the compression points against the pad levels (``make input-dc``), on the schematic: at ss the 1 dB points are 0.95 and 1.42 V against pad levels of 0.71 and 1.71 V, and at ff 0.93 and 1.50 V against 0.78 and 1.89 V, so both levels are compressed and the lane benches take their DFE thresholds from the levels after each history. The model replay is not built yet.
   * - 7
     - The lane has no mismatch, so codes found on the model come back near 32 and a slip in code routing or in the force_sel sense passes every row; the 0.8 Gb/s mode changes each offset.
     - medium
     - slicer_offset trims through offset_cal itself on every mismatch sample, ai_en high and low; a write to ai_en or the rate clears the calibration status.
     - ``slicer_offset`` row with a planted force_sel swap. Not run: offset_cal is not built yet.
   * - 8
     - An 8 mV DAC step leaves only 4 mV of the 12 mV offset limit for DNL, vote noise and the shift between cal_short and live data, because a plain binary search can stop a whole LSB away.
     - medium
     - LSB at most 6 mV, DAC zero half an LSB below code 32 so the search rounds; h1 range at least h1 plus 4 sigma.
     - ``tests/test_trim_search.py``: an offset of 0.9 LSB leaves 0.4 LSB, as the plan claims. The same test shows that the search floors rather than rounds, because one DAC serves both the search and the trimmed comparator (an offset of 0.1 LSB leaves 0.6 LSB, and the worst is one whole LSB). The offset budget must therefore carry up to 6 mV from the search; this stays open for ``slicer_offset``. ``lane_quiet`` prints the measured ``dac_lsb_mv``: 5.0 mV at tt on the schematic. The mid-code DNL print of ``slicer_offset`` is not built yet.
   * - 9
     - Unterminated strobe pads cross near 0.86 V at ss and overshoot, and an idle pair toggles strobe_rx on noise and advances the divider.
     - medium
     - DQS and DQS# terminated like DQ; strobe_rx with a small built-in offset; iq_divider rst held until the preamble.
     - ``lane_quiet`` prints ``dqs_crossing_v``: 1.32 V at tt on the schematic. Its clock-path runs start from an idle, terminated pair and check that every strobe edge gives one CKS edge. The every-corner print waits for the aggressor lane bench.
   * - 10
     - About 50 mV of rail moves CKS by about 40 ps at ss in step with the aggressors, and the model added SSN as voltage only.
     - medium
     - The aggressor bench records the CKS edge shift and the model carries it as deterministic jitter; local decap at phase_gen.
     - Lane bench CKS spread against the model. Not run: the aggressor lane bench and the model are not built yet.
   * - 11
     - q and clk200 leave on the same edge, and the logic's clock tree lands the capture edge just after q changes; the retimer dividers could start on opposite edges.
     - medium
     - q launched on the falling edge of clk200; shared divider reset; flow input delays from the retimer's measured clock-to-output.
     - Flow slack on the q inputs at both corners. Not run: the flow is not built yet.
   * - R2.1
     - An isolated 8-bit read leaves its last bits in the retimer and deserialiser when the strobe stops, since every stage after the slicer runs from the strobe and the postamble gives about half a cycle.
     - high
     - Not built yet. The logic must feed the divider a flush clock for the pipeline's depth after the last strobe edge and before rst, and a test must check one finite read with a stopped strobe at the FIFO output.
     - Logic bench case with one finite read. Not built yet.
   * - R2.2
     - At ss each edge samples the next bit after read centring, and a self-synchronising PRBS checker passes at all 16 slip values, so training cannot choose the bit slip.
     - high
     - Not built yet. After the final centring, training must read a known word whose rotations all differ and step each bit's slip until it matches, with a time-out.
     - Logic bench case with serial data at several wraps. Not built yet.
   * - R2.3
     - Calibration runs during reads, so the pad carries data while cal_short is on, and an input pair that still steers its current leaves about 23 mV between outp and outn.
     - high
     - input_stage isolates the pair from the loads during cal_short and feeds both loads equal currents from matched sinks.
     - ``cal_short`` bench with a toggling pad (residual at most 1 mV). The slicer_offset deck must also hold input_stage, its switch and a toggling pad; not built yet.
   * - R2.4
     - A read that ends with 0 leaves it in the S-R latch, so the first bit of the next read, after an idle (high) bus, is sliced with the wrong h1 threshold and loses 2 x h1 of margin.
     - high
     - mux_sr has an rst port that presets q to 1, the idle level, while rst is held.
     - Not run yet as a lane case: a read that follows an idle gap and a final 0.
   * - R2.5
     - A DQ line that returns only zeros passes training, because a self-synchronising checker predicts 0 from 0 and every delay and Vref code passes.
     - high
     - Not built yet. prbs_check must count an error whenever a run of zeros reaches the PRBS order.
     - Logic bench case with an all-zero serial input that must fail training. Not built yet.
   * - R2.6
     - Training does not find the h1 code, so a lane bench that derives h1 at its own corner uses a code that a chip could not know.
     - medium
     - Not built yet. The lane benches at other corners must use the single h1 and boost codes that the datasheet gives, or training must sweep h1 under the PRBS check.
     - Aggressor lane bench at every corner with the datasheet's codes. Not built yet; ``lane_quiet`` runs at tt only.
   * - R3.1
     - The clock path is 0.4 to 0.8 UI late at delay code 0, so after read centring every strobe edge samples the next bit. With a preamble that has no strobe edge, bit 0 of a burst is never sliced, and bit 1 is sliced with the preset level as its history instead of bit 0.
     - high
     - A read must carry a toggling preamble of at least one strobe period with DQ idle before bit 0, so the first CKS samples an idle UI and the preset is exact. The datasheet and the training guide must state it.
     - ``lane_quiet`` runs a 16 UI toggling preamble with DQ idle. A read after an idle gap that starts 0, 1 with the shortest preamble is not built yet.
   * - R3.2
     - While rst holds the divider (ph180 = ph270 = 1) and the pair idles (ckb high), cks3 and ckl3 stay high, so phase 3's first stages conduct through the whole gap and its latch never resets. A stale 0 held there fights the mux_sr preset and wins at release.
     - medium
     - iq_divider holds all four phases low while rst is high, so every cks and ckl is low and every comparator sits in reset. The logic asserts rst between reads.
     - ``lane_quiet`` prints ``reset_clock_max_v``, the highest cks or ckl while rst is held with the pair idle: 0.3 uV at tt on the schematic, so every comparator sits in reset. The check that q0 to q3 read 1 after release belongs to the lane case of finding R2.4 and is not built yet.
   * - R3.3
     - lane_quiet took its h1 trims from one pulse response, which the compressing input stage does not give: a 0 in ones and a 1 in zeros give different h1, and neither is the midpoint of the levels after each history.
     - medium
     - The thresholds after a 1 and after a 0 are taken as midpoints of the slicer-input levels that follow each history (steady ones and an isolated 0, steady zeros and an isolated 1), then converted with the measured DAC step.
     - ``lane_quiet`` prints ``threshold_plus_mv`` and ``threshold_minus_mv`` beside the codes it derives; run at tt.
   * - R3.4
     - With threshold = (code - 31.5) LSB no code gives zero, so forming the trims as 32 plus or minus h shifts both thresholds half an LSB the same way.
     - low
     - Each trim code is rounded from 31.5 plus its own threshold over the LSB.
     - ``lane_quiet`` derives its codes this way; run at tt.
