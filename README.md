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

Every figure below comes from the schematic, because no block is drawn yet and the link model is not built yet. Each was printed by the bench named in the table, at the corner given, on this commit. `signoff run signoff/chrono_slice.toml`, which CI makes, runs the same benches, and `make lane`, `make slicer-path` and `make write-driver` run one each. The quiet lane sends 200 bits of PRBS7 after a 16-bit preamble and compares 184 of them at the retimer's output, so it shows error-free transfer over those bits and no error rate.

| Row of the specification | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| prbs7_quiet_errors | 0 | 0 | tt | lane_quiet | schematic |
| prbs7_quiet_bits | at least 127 | 184 | tt | lane_quiet | schematic |
| prbs7_quiet_rate | at least 1.6 Gb/s | 1.6 Gb/s | tt | lane_quiet | schematic |
| receive_energy | at most 22 pJ/bit | 8.0 pJ/bit | tt | lane_quiet | schematic |
| slicer_path_delay | at most 560 ps (extracted) | 437 ps | ss | slicer_path | schematic |
| slicer_path_input | at most 20 mV | 19.7 mV | ss | slicer_path | schematic |
| write_pulldown | 36 to 44 ohm | 39.9 ohm | tt | write_driver | schematic |
| write_pullup | 36 to 44 ohm | 39.9 ohm | tt | write_driver | schematic |

The same runs print figures that no row of this release judges yet:

| Figure | Value | Corner | Bench | Source |
|---|---|---|---|---|
| slicer-input eye height at the matching h1 threshold, neighbours quiet | 546 mV | tt | lane_quiet | schematic |
| slicer-input eye width | 0.91 UI | tt | lane_quiet | schematic |
| CKS instant against the eye centre | 0.023 UI | tt | lane_quiet | schematic |
| h1 at the slicer input | 112 mV | tt | lane_quiet | schematic |
| trim DAC step | 5.0 mV | tt | lane_quiet | schematic |
| strobe delay step | 16.2 ps | tt | lane_quiet | schematic |
| DQS crossing at the pad | 1.32 V | tt | lane_quiet | schematic |
| CKL against CKS at the comparator | 13 ps | ss | slicer_path | schematic |

![Slicer-input eye, quiet lane at tt](doc/eye_quiet_tt.png)

The eye is drawn by `doc/plot_eye.py` from the slicer-input waveform that lane_quiet writes in its run folder (`make eye`). The dashed lines are the two DFE thresholds.

Until the logic trains them on the model, lane_quiet derives its codes from its own runs at its corner, and no code is typed in. Vref first sits midway between the pad levels and then moves until the thresholds after a 1 and after a 0 straddle zero. The h1 trims are those thresholds, read from the slicer-input levels that follow each history, over the DAC step measured on two comparators. The strobe delay code comes from the clock-path delay measured at codes 0 and 63 and the front end's cursor phase, and the offset trims stay at the DAC's zero because the lane run has no mismatch. signoff/pending carries this as `trained_codes`.

Rows that no bench meets yet (the aggressor lane at every corner, the slicer offset, the model, the logic and its flow, the low-rate mode) stand in signoff/pending with their reasons, together with the parts not built yet.

## Running

The quiet lane at the typical corner, printing its figures:

    make lane

The tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

`signoff` is a tool this project needs: it is installed on the design machine and in CI, and it judges every figure against the locked limits. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row that is not met yet stands in signoff/pending with its reason, and CI prints that list.
