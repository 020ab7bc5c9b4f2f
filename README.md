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

Results are being integrated; the table below is filled from the sign-off run.

## Running

The quiet lane at the typical corner, printing its figures:

    make lane

The tests (pytest, then `signoff run` on every configuration in signoff/):

    make test

`signoff` is a tool this project needs: it is installed on the design machine and in CI, and it judges every figure against the locked limits. Only a run that ends in SIGNOFF PASS is signed off. Until then, every row that is not met yet stands in signoff/pending with its reason, and CI prints that list.
