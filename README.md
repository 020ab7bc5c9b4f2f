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
 DQS/DQS# --[2 traces, 48R each]-- strobe_rx -- strobe_delay[6:0], rate -- iq_divider -- phase_gen (CKL, CKS)
                                         (strobe path on clock_rail: 10R from VDD, 400 pF)
                                         d[3:0] -- retimer -- q[7:0] at 200 MHz, clk200 -- logic
 7 neighbour drivers -- package 0.3 nH in VDDQ, 0.3 nH in VDD and 0.3 nH in VSS -- damped on-die decap
```

## Results

The lane and its benches simulate the drawn comparator (see below) in all eight positions, extracted by Magic with its parallel fingers merged (`make pex`), and every other block on its schematic. Model figures come from the NumPy link model, built at each corner from that corner's own block runs on the same netlists (pulse and de Bruijn responses at the slicer input, decision time, trim step, clock-path delay, and the slicer-input and CKS-edge responses to one edge of the seven aggressors), and they are estimates that assume 5 ps rms random jitter and the supply noise of the aggressors superposed over their whole PRBS15. Every lane bench runs on the codes that the RTL training sequencer found on the corner's model in Icarus (offset calibration, read centring, Vref training, the h1 sweep, read centring again and the bit slip), with boost at its register value of 0 at every corner. Each figure was printed by the bench named in the table in a full `signoff run signoff/chrono_slice.toml` of this design, as CI makes it. A lane run compares a few hundred bits, so it shows error-free transfer over those bits and no error rate. The strobe path runs from clock_rail (a 10 ohm poly resistor and 400 pF of nfet gate, 50,000 um2 of gate, beside the 252,000 um2 of the damped VDD and VDDQ decap), and the strobe delay takes seven code bits and a rate input.

| Row of the specification | Limit | ss | tt | ff | Bench | Source |
|---|---|---|---|---|---|---|
| prbs7_quiet_errors, bits, rate | 0 errors, at least 127 bits, 1.6 Gb/s | | 0 in 184 bits at 1.6 Gb/s | | lane_quiet | drawn comparator extracted, other blocks schematic |
| receive_energy | at most 22 pJ/bit | | 9.6 pJ/bit | | lane_quiet | drawn comparator extracted, other blocks schematic |
| prbs7_errors, bits, rate | 0 errors, at least 127 bits, 1.6 Gb/s | 0 in 137 bits | 0 in 136 bits | 0 in 136 bits | lane | drawn comparator extracted, other blocks schematic |
| aggressors | at least 7 | 7 | 7 | 7 | lane | drawn comparator extracted, other blocks schematic |
| channel_loss | at least 7 dB | 7.01 dB | 7.01 dB | 7.01 dB | lane | channel model |
| slicer_eye_height | at least 50 mV, ss, extracted | 596 mV | 571 mV | 475 mV | lane | drawn comparator extracted, other blocks schematic |
| slicer_eye_width | at least 0.5 UI, ss, extracted | 0.87 UI | 0.88 UI | 0.89 UI | lane | drawn comparator extracted, other blocks schematic |
| model_agreement | at most 20 % | 1.2 % | 1.1 % | 5.3 % | lane | model against the lane |
| timing_margin | at least 0.3 UI | 0.314 UI | 0.330 UI | **0.210 UI, not met** | model | model |
| model_jitter, model_ber | 5 ps, 1e-12 | 5 ps, 1e-12 | 5 ps, 1e-12 | 5 ps, 1e-12 | model | model |
| slicer_path_delay | at most 560 ps, ss, extracted | 499 ps | | | slicer_path | drawn comparator extracted, other blocks schematic |
| slicer_path_input | at most 20 mV | 19.88 mV | | | slicer_path | drawn comparator extracted, other blocks schematic |
| slicer_offset | at most 12 mV, 16 mismatch samples | | 4.9 mV (worst of 16 samples, 1.4 to 4.9 mV) | | slicer_offset | drawn comparator extracted, input stage and mux schematic |
| write_pulldown, write_pullup | 36 to 44 ohm | | 39.9 ohm, 39.9 ohm | | write_driver | schematic |
| logic_failures, logic_checks, logic_reset_unknowns | 0, at least 200, 0 | | 0, 630, 0 | | logic | RTL in Icarus |

The slicer rows are met on the drawn comparator. timing_margin is met at ss and tt and missed at ff (0.210 UI), and stands in signoff/pending with its attempts. The CKS shift from aggressor SSN is still above its 30 ps budget at every corner, and its CKS-edge responses have not settled at the end of their 12-UI window, so the ss and tt margins move between runs (a model run at tt earlier on the same circuits read a shift of 76 ps and a margin of 0.188 UI). The offset row is met since the input stage puts half an LSB between the slicer inputs during calibration, so the floored trim search ends on the code nearest the offset.

The same runs print figures that no row judges:

| Figure | ss | tt | ff | Bench | Source |
|---|---|---|---|---|---|
| CKS instant against the slicer-input eye centre | 0.00 UI | -0.01 UI | -0.12 UI | lane | drawn comparator extracted, other blocks schematic |
| CKS spread under the aggressors, peak to peak | 71 ps | 67 ps | 74 ps | lane | drawn comparator extracted, other blocks schematic |
| CKS shift from SSN at the trained code (budget 30 ps) | 36 ps | 42 ps | 90 ps | model | model |
| SSN peak at the slicer input, ring Q | 63 mV, 0.86 | 69 mV, 0.82 | 77 mV, 0.81 | model | model |
| die supply noise, peak to peak | 233 mV | 241 mV | 220 mV | lane | drawn comparator extracted, other blocks schematic |
| DQS crossing at the pad | 1.22 V | 1.32 V | 1.43 V | lane | drawn comparator extracted, other blocks schematic |
| read after an idle gap with the trained preamble, bits compared and errors | 16, 0 (3 periods) | 18, 0 (2 periods) | not run in CI (`make protocol`) | lane | drawn comparator extracted, other blocks schematic |
| flushed read, bits compared and errors | 24, 0 | 26, 0 | not run in CI (`make protocol`) | lane | drawn comparator extracted, other blocks schematic |
| trained strobe delay (7 bits), Vref and h1 codes | 30, 29, 15 | 31, 31, 15 | 69, 34, 15 | model | RTL on the model |
| trim DAC step | 2.9 mV | 3.1 mV | 3.3 mV | model | drawn comparator extracted |
| h1 at the slicer input | 109 mV | 107 mV | 98 mV | model | model |
| slicer-input eye, neighbours quiet | | 595 mV, 0.88 UI | | lane_quiet | drawn comparator extracted, other blocks schematic |
| CKL against CKS at the comparator | 3.2 ps | | | slicer_path | drawn comparator extracted, other blocks schematic |

At ss and tt the trained CKS instant now sits at the transistor eye's centre (within 0.01 UI), and at ff 0.11 UI ahead of it, because read centring passes a delay code only where the eye stays open with the comparator thresholds moved by 10 trim codes each way (about 30 mV with the present trim step), and at ff the delay range starts inside the eye's leading edge.

![Slicer-input eye, quiet lane at tt](doc/eye_quiet_tt.png)

The eye is drawn by `doc/plot_eye.py` from the slicer-input waveform that lane_quiet writes in its run folder (`make eye`), here from the second release's run, before the clock-driver and calibration changes of this one. The dashed lines are the two DFE thresholds.

![Bathtub at tt, link model](doc/bathtub_tt.png)

The bathtubs (`make bathtub`, one PNG per corner in doc/) show the model's error probability against the sampling instant, with the trained CKS instant marked. They were drawn from the second release's model runs and have not been redrawn for this one, whose margins are in the table above.

![Training trace, RTL on the tt model](doc/training_trace.png)

The training trace (`make training-plot`) shows the errors of each read against the strobe delay and Vref codes as the RTL trains on the model of the tt block figures in tests/cases/, with the chosen codes marked. Those figures were written by the model bench at tt with the drawn comparator in the lane, and `make figures` remakes them after a change to the data path or the clock path. The logic, its registers and the read protocol are described in doc/logic.rst. A read must carry a toggling preamble with DQ idle high, of the length that training sets in the preamble register from the wrap w it finds (at least (w + 1)/2 strobe periods), and the logic flushes the retimer with flush_ck after every read.

Rows that are not met yet stand in signoff/pending with their reasons and figures, together with the parts not built yet (the logic's flow, the low-rate mode and the documents of the last release).

## Drawn comparator

One strongarm with its trim DAC and active-inductor load is drawn by `layout/strongarm.tcl` from the PDK's device generators in Magic (`make layout` writes build/layout/strongarm.gds, and `make layout-plot` draws the picture below). It is judged alone in signoff/strongarm.toml: Magic's full rules and the PDK's KLayout deck, LVS against circuits/strongarm.sp, extraction of its wiring capacitance, and the decision-time bench strongarm_decision on the extracted netlist. That bench clocks the comparator through phase_gen, loads it with one mux_sr input and its 5 fF route, and drives 19.8 mV through 500 ohm at the input stage's common mode, with trim codes 31 and 32 on the two comparators. The comparator was sized on a copy of its schematic that carried the drawn cell's wiring budget as explicit capacitors, and every device size of the drawing sits in one table at the top of the script. The extracted figures below come from a full `signoff run signoff/strongarm.toml` of this design, and the schematic ones from `signoff sim` of the same bench without the layout.

| Figure | ss | tt | ff | Source |
|---|---|---|---|---|
| strongarm_decision (limit 560 ps, plan 350 ps at ss) | 354.4 ps | 265.3 ps | 210.4 ps | extracted layout |
| the same bench on the schematic (previous precharge) | 228.7 ps | 172.5 ps | 138.0 ps | schematic |
| strongarm_decision_input (limit 20 mV) | 19.83 mV | 19.81 mV | 19.80 mV | extracted layout |
| comparator, mux and S-R path, slicer_path (limit 560 ps, plan 500 ps) | 497.4 ps at 19.87 mV | | | extracted comparator in the lane's configuration |
| area | 47.7 x 139.6 um, 6,667 um2 | | | layout |
| wiring capacitance | 545 fF | | | extracted layout |
| DRC (Magic and KLayout), LVS | 0 errors, 100 devices and 15 ports match | | | layout |

The slicer_path figure comes from the lane's configuration, which now simulates the extracted comparator. The bench drives 19.0 mV, because the drawn cell kicks back more through the 500 ohm source than the schematic (19.5 mV printed 20.42 mV). The first-stage nodes carry 18.4 fF of wiring each against the plan's 12 fF, and the outputs 10.4 fF against 6 fF (doc/design_notes.rst lists every net of each drawing). With ai_en low that wiring kept the first-stage nodes rising when cks rose, so the threshold followed the previous decision by 27 mV. The precharge is now 1.68 um, which settles them, at the cost of about 10 ps of decision time at ss and a trim step of about 3 mV.

Magic extracts every finger and every m copy as a device of its own, 293 transistors against 100 instances on the schematic. `make pex` writes the extraction again with each group of parallel fingers as one device of m copies (layout/merge_fingers.py), 81 devices, and sets the kit's mismatch parameter mult to the same count, because ngspice's m leaves the mismatch of a single finger. The merged netlist decided within 0.2 ps of Magic's own in slicer_path at ss, and the lane costs about what it did on the schematic. signoff refuses that netlist when it does not match the schematic (seen while the schematic and the drawing were being changed).

![Drawn comparator](doc/strongarm_layout.png)

## Running

The tools are installed apart from this repository: ngspice, Icarus Verilog, Yosys, Magic, netgen, KLayout and signoff. The Python packages are listed in requirements.txt, and the bench targets below and `make test` install them with pip the first time and again after the file changes (`make setup` does only that).

One bench at a time, printing its figures:

    make lane-quiet      # quiet lane, tt
    make lane            # aggressor lane, ss, tt and ff
    make protocol        # aggressor lane with the idle-gap and flushed reads at every corner
    make model           # link model, ss, tt and ff
    make logic           # RTL bench in Icarus
    make synth-sta       # logic synthesis with Yosys and OpenSTA at the slow and fast Liberty
    make slicer-offset   # 16 mismatch samples, tt
    make layout          # the drawn comparator, build/layout/strongarm.gds
    make strongarm-decision  # its decision time, extracted, ss, tt and ff
    make crossed         # each block's shortest bench at the crossed corners, after its own tests

The tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

CI runs .ci/run, which checks the tools, runs `make test` and prints signoff/pending, then its wall time, CPU minutes and the peak memory in use on the machine, whatever the result.

Every ngspice run takes a slot from one pool for the whole machine, so two checkouts or two CI runs on one machine stay within its memory. Three quarters of MemTotal, less 4 GB for the other tools, is split into slots of 1.8 GB, the size of a whole-lane run (eight on 24 GB, and at least one), and a run waits until a slot is free. The slots are lock files in /tmp/chrono_slice_ngspice_slots, freed when a run ends or is killed.

The Python benches keep every ngspice run in build/ngspice_runs, under the SHA-256 of all of its inputs. The key covers the deck with each file it names replaced by the hash of that file's content, the .spiceinit that ngspice reads and the ngspice version. Kit files under $PDK_ROOT count by their path, and whole-line comments of the named files are left out, because signoff heads each bench's netlist with one that names the bench. A later deck with the same key gets copies of the stored log and output files instead of a simulation, and its own log begins with a line that names the key. This is how the model, lane and lane_quiet benches share the block runs of one corner. A run locks its key before it waits for a slot, so a second run of the same deck waits for the first and then copies its results. A failed run stores nothing, and `make clean` empties the store.

`signoff` is a tool this project needs: it is installed on the design machine and in CI, and it judges every figure against the locked limits. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row that is not met yet stands in signoff/pending with its reason, and CI prints that list.
