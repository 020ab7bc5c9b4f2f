# chrono-slice

chrono-slice is the read-path data slice of a DRAM interface on SKY130 at 1.8 V. It receives one DQ bit of a DDR4-style read burst at 1.6 Gb/s, clocked at quarter rate from the forwarded differential strobe (DQS, DQS#). Eight double-tail StrongARM comparators, two per clock phase, carry an active-inductor load that is powered only while they sample, so comparator, 2:1 mux and S-R latch settle within one UI of a loop-unrolled h1 DFE. A transistor retimer hands the logic an 8-bit word at 200 MHz. The data path is hand-written SPICE on the PDK's devices.

## Block diagram

```
            board trace (scikit-rf RLGC ladder, 7 dB at 800 MHz)
 DRAM 34R --[trace]--+-- pad --- termination 48R --- VDDQ(die) --0.3nH-- VDDQ
                     |    +----- write_driver 40R (off in read)
                     |    +----- input_stage (boost[1:0], cal_short) --- vref --- vref_ladder[5:0]
                     |                   | outp/outn
                     |     +-------------+--------------+   x4 phases
                     |     strongarm(+h1)   strongarm(-h1)   trim[5:0] each, ai_en
                     |            +--- mux_sr (previous bit selects) --- d[k]
 DQS/DQS# --[2 traces, 48R each]-- strobe_rx -- strobe_delay[5:0] -- iq_divider -- phase_gen (CKL, CKS)
                                         d[3:0] -- retimer -- q[7:0] at 200 MHz, clk200 -- logic
 7 neighbour drivers -- package 0.3 nH in VDDQ and 0.3 nH in VSS -- damped on-die decap
```

## Results

The comparator is drawn (see below), but the lane and its benches still simulate the schematic comparator, so every transistor figure in this table comes from the schematic. Model figures come from the NumPy link model, built at each corner from that corner's own schematic block runs (pulse and de Bruijn responses at the slicer input, decision time, trim step, clock-path delay, and the slicer-input and CKS-edge responses to one edge of the seven aggressors), and they are estimates that assume 5 ps rms random jitter and the supply noise of the aggressors superposed over their whole PRBS15. Every lane bench runs on the codes that the RTL training sequencer found on the corner's model in Icarus (offset calibration, read centring, Vref training, the h1 sweep, read centring again and the bit slip), with boost at its register value of 0 at every corner. Each figure was printed by the bench named in the table in a full `signoff run signoff/chrono_slice.toml` of this design, as CI makes it. A lane run compares a few hundred bits, so it shows error-free transfer over those bits and no error rate.

| Row of the specification | Limit | ss | tt | ff | Bench | Source |
|---|---|---|---|---|---|---|
| prbs7_quiet_errors, bits, rate | 0 errors, at least 127 bits, 1.6 Gb/s | | 0 in 184 bits at 1.6 Gb/s | | lane_quiet | schematic |
| receive_energy | at most 22 pJ/bit | | 9.3 pJ/bit | | lane_quiet | schematic |
| prbs7_errors, bits, rate | 0 errors, at least 127 bits, 1.6 Gb/s | 0 in 137 bits | 0 in 136 bits | 0 in 135 bits | lane | schematic |
| aggressors | at least 7 | 7 | 7 | 7 | lane | schematic |
| channel_loss | at least 7 dB | 7.01 dB | 7.01 dB | 7.01 dB | lane | channel model |
| slicer_eye_height | at least 50 mV, ss, extracted | 565 mV | 564 mV | 477 mV | lane | schematic |
| slicer_eye_width | at least 0.5 UI, ss, extracted | 0.89 UI | 0.89 UI | 0.89 UI | lane | schematic |
| model_agreement | at most 20 % | 8.5 % | 9.1 % | 0.2 % | lane | model against schematic |
| timing_margin | at least 0.3 UI | 0.358 UI | **0.295 UI, not met** | **0.160 UI, not met** | model | model |
| model_jitter, model_ber | 5 ps, 1e-12 | 5 ps, 1e-12 | 5 ps, 1e-12 | 5 ps, 1e-12 | model | model |
| slicer_path_delay | at most 560 ps, ss, extracted | 374 ps | | | slicer_path | schematic |
| slicer_path_input | at most 20 mV | 19.7 mV | | | slicer_path | schematic |
| slicer_offset | at most 12 mV, 16 mismatch samples | | 4.3 mV (worst of 16 samples, 2.2 to 4.3 mV) | | slicer_offset | schematic |
| write_pulldown, write_pullup | 36 to 44 ohm | | 39.9 ohm, 39.9 ohm | | write_driver | schematic |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 200, 0 | | 0, 480, 0 | | logic | RTL in Icarus |

The slicer rows are met on the schematic, and they will be judged on the extracted slicer once the drawn comparator goes into the lane (see below). timing_margin is not met at tt and ff and stands in signoff/pending with its attempts. At ff the strobe delay range starts inside the eye's leading edge, so read centring cannot place the CKS instant near the centre of the model's bathtub, and at every corner the CKS shift from aggressor SSN takes 0.16 to 0.24 UI. At tt the margin fell from 0.321 UI in the third release to 0.295 UI with the resized comparator, whose trim step and trained codes moved. The offset row is met since the input stage puts half an LSB between the slicer inputs during calibration, so the floored trim search ends on the code nearest the offset.

The same runs print figures that no row judges:

| Figure | ss | tt | ff | Bench | Source |
|---|---|---|---|---|---|
| CKS instant against the slicer-input eye centre | -0.13 UI | -0.15 UI | -0.10 UI | lane | schematic |
| CKS spread under the aggressors, peak to peak | 113 ps | 108 ps | 105 ps | lane | schematic |
| CKS shift from SSN at the trained code | 65 ps | 88 ps | 77 ps | model | model |
| SSN peak at the slicer input, ring Q | 58 mV, 0.77 | 65 mV, 0.98 | 75 mV, 1.14 | model | model |
| die supply noise, peak to peak | 233 mV | 230 mV | 248 mV | lane | schematic |
| DQS crossing at the pad | 1.22 V | 1.32 V | 1.43 V | lane | schematic |
| read after an idle gap, bits compared and errors | 16, 0 | 16, 0 | 16, 0 (`make protocol`, not in CI) | lane | schematic |
| flushed read, bits compared and errors | 24, 0 | 24, 0 | 24, 0 (`make protocol`, not in CI) | lane | schematic |
| trained strobe delay, Vref and h1 codes | 26, 30, 15 | 26, 32, 15 | 12, 33, 15 | model | RTL on the model |
| trim DAC step | 5.0 mV | 4.8 mV | 5.4 mV | model | schematic |
| h1 at the slicer input | 101 mV | 101 mV | 94 mV | model | model |
| slicer-input eye, neighbours quiet | | 608 mV, 0.90 UI | | lane_quiet | schematic |
| CKL against CKS at the comparator | 6.4 ps | | | slicer_path | schematic |

The trained CKS instant sits 0.10 to 0.16 UI ahead of the transistor eye's centre, because read centring passes a delay code only where the eye stays open with the comparator thresholds moved by 50 mV each way, and this eye closes slowly on its trailing side.

![Slicer-input eye, quiet lane at tt](doc/eye_quiet_tt.png)

The eye is drawn by `doc/plot_eye.py` from the slicer-input waveform that lane_quiet writes in its run folder (`make eye`), here from the second release's run, before the clock-driver and calibration changes of this one. The dashed lines are the two DFE thresholds.

![Bathtub at tt, link model](doc/bathtub_tt.png)

The bathtubs (`make bathtub`, one PNG per corner in doc/) show the model's error probability against the sampling instant, with the trained CKS instant marked. They were drawn from the second release's model runs and have not been redrawn for this one, whose margins are in the table above.

![Training trace, RTL on the tt model](doc/training_trace.png)

The training trace (`make training-plot`) shows the errors of each read against the strobe delay and Vref codes as the RTL trains on the model of the tt block figures in tests/cases/, with the chosen codes marked. Those figures were written by the model bench at tt before this release's changes to the comparator and the input stage (`make figures` remakes them; signoff/pending says why they have not been remade yet). The logic, its registers and the read protocol are described in doc/logic.rst. A read must carry three strobe periods of toggling preamble with DQ idle high, and the logic flushes the retimer with flush_ck after every read.

Rows that are not met yet stand in signoff/pending with their reasons and figures, together with the parts not built yet (the logic's flow, the drawn comparator in the lane, the low-rate mode and the documents of the last release).

## Drawn comparator

One strongarm with its trim DAC and active-inductor load is drawn by `layout/strongarm.tcl` from the PDK's device generators in Magic (`make layout` writes build/layout/strongarm.gds, and `make layout-plot` draws the picture below). It is judged alone in signoff/strongarm.toml: Magic's full rules and the PDK's KLayout deck, LVS against circuits/strongarm.sp, extraction of its wiring capacitance, and the decision-time bench strongarm_decision on the extracted netlist. That bench clocks the comparator through phase_gen, loads it with one mux_sr input and its 5 fF route, and drives 19.8 mV through 500 ohm at the input stage's common mode, with trim codes 31 and 32 on the two comparators. The comparator was sized on a copy of its schematic that carried the drawn cell's wiring budget as explicit capacitors, and every device size of the drawing sits in one table at the top of the script. The extracted figures below come from a full `signoff run signoff/strongarm.toml` of this design, and the schematic ones from `signoff sim` of the same bench without the layout.

| Figure | ss | tt | ff | Source |
|---|---|---|---|---|
| strongarm_decision (limit 560 ps, plan 350 ps at ss) | 343.9 ps | 258.5 ps | 207.6 ps | extracted layout |
| the same bench on the schematic | 228.7 ps | 172.5 ps | 138.0 ps | schematic |
| strongarm_decision_input (limit 20 mV) | 19.79 mV | 19.80 mV | 19.80 mV | extracted layout |
| comparator, mux and S-R path, slicer_path (limit 560 ps, plan 500 ps) | 481.1 ps at 20.42 mV | | | extracted layout, not in CI |
| area | 47.7 x 139.6 um, 6,667 um2 | | | layout |
| wiring capacitance | 543 fF | | | extracted layout |
| DRC (Magic and KLayout), LVS | 0 errors, 99 devices and 15 ports match | | | layout |

The slicer_path figure comes from `signoff sim` of that bench at ss in a copy of the lane's configuration that gives strongarm its layout. The path meets the 560 ps row, but the bench printed an input of 20.42 mV against the row's 20 mV, because the larger input pair kicks back more through the 500 ohm source. The first-stage nodes still carry 18.4 fF of wiring each against the plan's 12 fF, and the outputs 10.4 fF against 6 fF (doc/design_notes.rst lists every net of each drawing).

The extracted comparator is not yet put into the eight positions of the lane, so the slicer rows, slicer_offset and receive_energy stay judged on the schematic (signoff/pending, layout). Magic extracts every finger and every m copy as a device of its own, so the drawn comparator simulates 296 devices against 99 on the schematic, 197 of them in the trim DAC and its bias. With it in all eight positions the model bench took about 42 CPU minutes a corner at ss against 16 to 24 on the schematic, and one slicer_offset sample about 21 against about 8, so the whole CI would come to about 1,000 CPU minutes, beyond its 120-minute limit on 8 cores.

![Drawn comparator](doc/strongarm_layout.png)

## Running

The tools are installed apart from this repository: ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout and signoff. The Python packages are listed in requirements.txt, and the bench targets below and `make test` install them with pip the first time and again after the file changes (`make setup` does only that).

One bench at a time, printing its figures:

    make lane-quiet      # quiet lane, tt
    make lane            # aggressor lane, ss, tt and ff
    make protocol        # aggressor lane with the idle-gap and flushed reads at every corner
    make model           # link model, ss, tt and ff
    make logic           # RTL bench in Icarus
    make slicer-offset   # 16 mismatch samples, tt
    make layout          # the drawn comparator, build/layout/strongarm.gds
    make strongarm-decision  # its decision time, extracted, ss, tt and ff

The tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

CI runs .ci/run, which checks the tools, runs `make test` and prints signoff/pending, then its wall time, CPU minutes and the peak memory in use on the machine, whatever the result.

Every ngspice run takes a slot from one pool for the whole machine, so two checkouts or two CI runs on one machine stay within its memory. Three quarters of MemTotal, less 4 GB for the other tools, is split into slots of 1.8 GB, the size of a whole-lane run (eight on 24 GB, and at least one), and a run waits until a slot is free. The slots are lock files in /tmp/chrono_slice_ngspice_slots, freed when a run ends or is killed.

`signoff` is a tool this project needs: it is installed on the design machine and in CI, and it judges every figure against the locked limits. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row that is not met yet stands in signoff/pending with its reason, and CI prints that list.
