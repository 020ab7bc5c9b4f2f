Receiver logic
==============

The logic in ``rtl/`` serves eight DQ bits and one strobe. The register block, the training sequencer, the read protocol and every time-out run on clk_ctrl (100 MHz, free-running). Only the capture path runs on clk200, which the retimer makes from the strobe and which stops between reads: one input register, then per DQ bit a deserialiser (``rx_deser``), a PRBS checker (``prbs_check`` with ``prbs_gen``) and a vote counter (``vote_counter``), all in ``rx_capture``. The top is ``rx_logic``.

Each clock domain takes ``rst_n`` through its own ``reset_sync``, which asserts at once and releases on the second edge of its clock. The clk200 synchroniser therefore holds the handshake and FIFO write side in reset until the first read has run two clk200 edges, long before either is used.

Clock crossings
---------------

Every crossing goes through one named module, so the flow's constraints can name it once.

.. list-table::
   :header-rows: 1

   * - Instance
     - Direction
     - Scheme
   * - ``u_settings`` (``sync_static``)
     - clk_ctrl to clk200
     - No flops. Pattern, inversion, hold-off, length and slips change only while the divider is held, so clk200 is stopped whenever they move (false path).
   * - ``u_results`` (``sync_handshake``)
     - clk200 to clk_ctrl
     - Toggle through two flops; the result word is held until the next read.
   * - ``u_fifo`` (``read_fifo``)
     - clk200 to clk_ctrl
     - Four entries of 16 bits by 8, Gray pointers through ``sync_level``.
   * - ``u_overflow`` (``sync_level``)
     - clk200 to clk_ctrl
     - Two flops on the sticky FIFO overflow.
   * - ``u_ctrl_reset``, ``u_clk200_reset`` (``reset_sync``)
     - ``rst_n`` to each clock
     - Asynchronous assertion, release after two flops.

The per-read registers of the clk200 side are reset by the divider reset. It is released while clk200 is stopped, because the divider that makes clk200 is held by the same reset, so the release needs no recovery check.

At 1.6 Gb/s a word is pushed every 10 ns and popped every clk_ctrl cycle, so the FIFO only holds the words in flight across the pointer synchronisers. A simulation of the FIFO alone, 400 words at each of twelve phases of clk_ctrl across its period, never saw more than three entries in use from the write side at a push, so four entries carry a read of any length at 1.6 or 0.8 Gb/s. A faster strobe would fill it, and status bit 14 records that.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``reg_write``, ``reg_address[7:0]``, ``reg_write_data[15:0]``, ``reg_read_data[15:0]``
     - in, in, in, out
     - Register bus on clk_ctrl; reads are combinational from the address.
   * - ``read_request``, ``read_pattern[1:0]``, ``read_length[7:0]``
     - out
     - Training asks for a read: 0 PRBS7, 1 PRBS15, 2 the known word; length in 16-bit words.
   * - ``read_preamble[2:0]``
     - out
     - Strobe periods of toggling preamble with DQ idle that the controller plays ahead of bit 0 of every read. It follows the preamble register while no read is open and holds still through a read.
   * - ``read_active``
     - in
     - High from the start of a read until its last strobe edge has passed, synchronous to clk_ctrl.
   * - ``word_valid``, ``word[127:0]``
     - out
     - One 16-bit word of every DQ bit a cycle from the FIFO (bit 16b is the earliest bit of DQ bit b).
   * - ``training``
     - out
     - Training or recentring is running; the controller issues no reads of its own meanwhile.
   * - ``clk200``, ``q[63:0]``
     - in
     - Retimer words, launched on the falling edge and captured on the rising edge; ``q[8b]`` is the earliest bit of DQ bit b.
   * - ``strobe_delay_code[6:0]``, ``vref_code[47:0]``, ``trim_code[383:0]``
     - out
     - Static codes to the lane; trim of DQ bit b, phase k, side s at bits ``6(8b + 2k + s)``, side a (+h1) is s = 0.
   * - ``boost[1:0]``, ``ai_en``, ``odt_en``, ``rate``
     - out
     - Front-end settings from the registers; ``rate`` high selects 0.8 Gb/s, which doubles the strobe delay step.
   * - ``cal_short``, ``force_en``, ``force_sel``
     - out
     - High during offset calibration; ``force_sel`` high selects side a.
   * - ``divider_rst``, ``flush_en``, ``flush_ck``
     - out
     - Divider reset, flush enable and flush clock of the read protocol below.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields (reset value)
   * - 0x00
     - control
     - [0] start training and [1] start recentring (write 1, self-clearing); [2] skip the h1 sweep, [3] PRBS15, [4] inverted PRBS (0)
   * - 0x01
     - status
     - read only, see below
   * - 0x02
     - h1
     - [5:0] h1 code, the start of the sweep and its result (0)
   * - 0x03
     - front end
     - [1:0] boost (0), [2] odt_en (1)
   * - 0x04
     - mode
     - [0] ai_en (1), [1] rate, 1 for 0.8 Gb/s (0); any write clears cal_done and passed
   * - 0x05
     - delay
     - [6:0] strobe delay code (0), [11:8] wrap w, read only
   * - 0x06
     - read
     - [7:0] words a read (8), [11:8] hold-off in retimer words (4)
   * - 0x07
     - flush
     - [7:0] flush clock periods (16), [12:8] run time-out as a power of two of clk_ctrl cycles (20), [15:13] flush wait in clk_ctrl cycles (2)
   * - 0x08
     - known word
     - [15:0] word for the bit slip, all 16 rotations distinct (0x11b7)
   * - 0x09
     - preamble
     - [2:0] read preamble P in strobe periods, a write of 0 taken as 1; set by training (4)
   * - 0x0a
     - stress
     - [5:0] threshold stress of read centring in trim codes, 0 for none (10)
   * - 0x10 + b
     - Vref
     - [5:0] Vref code of DQ bit b (32)
   * - 0x18 + b
     - slip
     - [3:0] bit slip of DQ bit b (0)
   * - 0x20 + b
     - errors
     - read only: [9:0] error count of the last read, [15] lock
   * - 0x28 + b
     - flags
     - read only: bit 2k + s set when comparator (k, s) never crossed
   * - 0x40 + 8b + 2k + s
     - trim
     - [5:0] trim code, written by training and by the bus (32 side a, 31 side b)
   * - 0x80 + 8b + 2k + s
     - calibration
     - read only: [5:0] calibration code

Status bits: [0] busy, [1] done, [2] passed, [3] cal_done, [4] a comparator is flagged, [5] a final trim saturated, [6] no strobe (a read did not finish within 1024 cycles), [7] no lock (a bit never locked during a centring), [8] no window, [9] slip not found, [10] run time-out, [13:11] stage (0 idle, 1 calibration, 2 centring, 3 Vref, 4 h1, 5 second centring or recentring, 6 slip, 7 finished), [14] FIFO overflow.

Read protocol
-------------

Training raises ``read_request`` with the pattern and length. The controller answers with ``read_active``, and the logic releases ``divider_rst`` on the next cycle. The controller starts the strobe once the reset is low. The read carries a toggling preamble of ``read_preamble`` strobe periods with DQ idle high, then the burst.

The first strobe edge after release fires no CKS, and the CKS that an edge fires samples a bit w whole UI later than the edge's own bit. A preamble of P periods gives 2P edges ahead of bit 0, so bit 0 is sampled, with an idle bit or the mux preset as its history, as long as 2P is at least w + 1. In the schematic ss lane a two-period preamble lost bit 0 of a read after an idle gap at w = 4 (1 error in 18 bits), and three periods gave none. Training sets P to the smallest value that serves the byte's widest w, which it takes from the slips as described below. Until then, and at the start of every training run, P is 4, which serves w up to 7.

After the last strobe edge the controller drops ``read_active``. That edge reaches the divider about 7 ns after its launch, and an edge that arrives under ``flush_en`` would clock the divider out of turn. The logic therefore waits the flush wait (2 cycles, 20 ns) after it first samples ``read_active`` low. It then raises ``flush_en`` with ``flush_ck`` low, toggles ``flush_ck`` for the flush register's periods (each clk_ctrl cycle is half a period), lowers ``flush_en`` with ``flush_ck`` low and asserts ``divider_rst`` again. The transistor retimer empties after 7 periods at every corner for the lane bench's reads. A read whose last bit starts a 16-bit word also needs the deserialiser's second half, up to 19 bit slots or 10 periods. The results of a training read leave one retimer word after its last checked word and are taken by the handshake one clk200 edge later, which needs P plus the flush periods to reach 14. The flush length must therefore stay at 13 or more, and the default is 16. A read that the controller starts on its own, outside training, follows the same protocol and delivers read-length words of every DQ bit through the FIFO, the first one starting at bit 0 of the burst.

On the clk200 side a read is counted in retimer words from the release. The checker and the vote counters start at the hold-off, and the checker stops after twice the read length. These limits are kept as flags that equality tests on the word count move, so no magnitude comparison sits ahead of the checkers. The PRBS15 checker needs 15 bits of burst ahead of its first checked word, so the hold-off must be at least 4 words for a preamble of up to 4 periods, w of 1 or more and one retimer word of latency. Word k of the deserialiser is bits ``16k + slip`` to ``16k + slip + 15`` of the captured stream, so the slip that starts word 0 at burst bit 0 is 2P + 8 - w.

The checker works in three clk200 stages. The first predicts the word from the last 15 received bits and applies the run-length rule, and a bit that fails either one is flagged once. The second sums the eight flags, and the third adds the sum to a saturating count of 10 bits, whose four low bits take the sum while the high bits take their carry a cycle later. Lock (two clean words in a row) is set from the prediction alone, a cycle after the first stage.

Training
--------

A write of 1 to control bit 0 runs, in order:

- Offset calibration. With ``cal_short``, ``force_en`` and each side in turn forced, the eight ``offset_cal`` instances search all four phases at once. Each trial code is one read, and the vote counters take the majority of the first 15 decisions of each phase. The search floors, so the residual offset lies between 0 and one LSB. A comparator whose search ends at a rail is flagged, and calibration still ends.
- Read centring over the 128 delay codes at the h1 register's code. Every code is read twice, first with every trim of every phase raised by the stress register and then with every trim lowered by it, both saturating at the DAC ends. A code passes when every bit locks with no error in both reads, and runs of fewer than two passing codes are ignored. The centre of the earliest window that neither end of the range clips is taken, ties to the lower code. The range is at least 2 UI of the running rate at ff, so it always holds one such window.
- Vref training, every bit at once over the 64 codes, at the centre of each bit's widest passing window.
- The h1 sweep over the 64 codes, at the centre of the widest passing window. A code whose trims saturate counts as failing. The final trim is the calibration code plus h1 on side a and minus h1 on side b, saturated, with status bit 5 when any saturates. Control bit 2 skips the sweep and keeps the h1 register.
- Read centring again. With the DFE running, an eye can stay open through the crossings. A centring that then finds no unclipped window keeps the earlier delay as long as that code still passes.
- The bit slip. Every bit reads the known word from its present slip and steps its own slip, modulo 16, after each read in which any of its words differs, up to 16 reads.
- The wrap and the preamble. Once every bit reads the known word, each bit's w follows from its slip as 2P + 8 - slip. The widest is reported in the delay register, and the preamble register is set to the smallest P with 2P at least w + 1. When that changes P, every slip moves by twice the change and one more known-word read confirms them. A slip search that would move P a second time ends with status bit 9.

Each sweep engine registers its step, tracks the run of passing codes, keeps its window and forms the centre in successive cycles, and the sequencer waits four cycles after a sweep's last read before it takes the result. The slips, P and their wrap are likewise formed over three cycles during the known-word read.

The stress moves the thresholds around the trims in force at that stage (calibration plus and minus the h1 register in the first centring, the trained trims in the second, the trim registers in a recentring), while the trim registers keep their codes. It centres the strobe on the eye at a voltage margin rather than on the unstressed PRBS window. The eye of this design rises steeply on its leading side and settles slowly on its trailing side, so under supply noise, residual offset and jitter the usable eye lies ahead of the centre of the unstressed window, and the stressed window is narrower and earlier. The reset value of 10 codes is about 31 mV at the slicer input with the trim DAC step of 3.1 mV at tt (29 mV at ss, 33 mV at ff), the step that the ``model`` bench measured on the extracted comparator in a full sign-off run of this design. A stress of 0 reads every code once with the trims unmoved, and the Vref and h1 sweeps are never stressed. Note that without the stress a crossing narrower than one delay step can fall between two codes and join two windows into one wider than a UI. When both ends of that window are seen, centring lands on the hidden crossing, which is why centring runs with the stress.

Control bit 1 runs read centring alone and then the slip search, so an unchanged slip costs one known-word read. A drift of the clock path by more than half a UI can move the sampled bit while the delay moves by less than half a UI, which is why the slip is always checked. The preamble follows the wrap in a recentring too. A write to the mode register (ai_en or the rate) clears cal_done and passed, and the firmware then runs training again. The whole run ends after the run time-out, and a sequencer never waits on clk200 without the read time-out behind it.

Verification
------------

``benches/logic.py`` runs the cases of ``benches/logic/test_logic.py`` against the link model of the tt block figures, with per-bit offsets (8 mV rms, fixed seed) and skews. The stand-in for strobe, divider and retimer plays the preamble that ``read_preamble`` asks for, delays every strobe edge by 7 ns on its way to the divider and counts any edge that arrives under ``flush_en``, any change of ``flush_en`` while the strobe or ``flush_ck`` is high, and any ``flush_en`` that rises less than 20 ns after ``read_active`` falls. The CKS instant of each delay code comes from the model's clock-delay table, which must cover codes 0 to 127.

The bench checks the calibration codes against each comparator's offset within one code, the centring codes against the model's noise-free sweeps at both stresses and the Vref and h1 codes against its unstressed sweeps, all within two codes, the wrap, the preamble and every slip exactly, and that every read whose outcome the model is sure of comes out that way in the logic. It also checks that every centring reads each code twice with the trims 20 codes apart, that the trim registers keep the trained codes, and that the count of two planted errors equals that of a model of the checker's own rules.

It also covers clean PRBS7, PRBS15 and inverted PRBS7, one finite 8-bit read, a flush without its wait, a comparator beyond the DAC's range, a strobe that stops or never arrives, all-zero and stuck-high lines, writes to the mode register, the run time-out and a reset with clk200 held still. The cases with a geometry of their own are these:

- the ff geometry at 1.6 Gb/s (127 steps of 9.8 ps, 1.99 UI), code 0 placed 30% into the stressed window, then a write to the rate and training again at 0.8 Gb/s (steps of 19.6 ps, 1.99 UI of the slower bit) with ai_en low, where the 1.6 Gb/s model plays each bit for two of its UI,
- bits that wrap by four different whole UI, with a recentring before and after a 0.6 UI drift of the clock path,
- every wrap from 7 down to 1, each with its preamble, a read after an idle gap that starts 0, 1 and loses no bit, and a preamble one period shorter that loses bit 0,
- an eye that widens between the two centrings (the synthetic model with 24 ps codes), so that the second centring moves the delay by a whole UI,
- eight equal bits on the synthetic model with the stress off and a delay line whose step at the carry into code 32 jumps over a crossing. The window that holds it starts at code 0 and is the widest, and centring must take the next one, within four codes of its eye centre.

``tests/faults/logic_run_length.patch`` makes the run-length rule fire when a run that reaches back into the word before reaches the PRBS order, instead of when it exceeds it, and the bench fails on it.

Synthesis and timing
--------------------

``flow/synth_sta.py`` synthesises ``rx_logic`` with Yosys (``read_slang``) to the kit's sky130_fd_sc_hd cells, mapping with ABC toward 5 ns against the slow Liberty (ss_100C_1v60). Yosys leaves high-fanout nets unbuffered, so the OpenROAD resizer buffers and sizes the netlist before it is timed, with no placement and no wires. OpenSTA then times it at the slow and the fast Liberty (ff_n40C_1v95) with ``flow/rx_logic.sdc`` and a 5% derate. The clocks are ideal with 0.3 ns of setup and 0.1 ns of hold uncertainty, and the bus and the lane outputs are given 2 ns of the clk_ctrl cycle. ``q`` is given an input delay of 0.2 to 1.5 ns after the falling edge of clk200. That delay is an assumed budget, not a measurement, and it stands until the retimer's clock-to-output has been measured at ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack, clk200 (ns)
     - 0.046
     - 0.627
   * - hold slack, clk200 (ns)
     - 0.548
     - 0.095
   * - setup slack, clk_ctrl (ns)
     - 1.048
     - 4.314
   * - hold slack, clk_ctrl (ns)
     - 0.548
     - 0.095
   * - recovery and removal slack, resets (ns)
     - 3.688, 0.265
     - 4.327, 0.047

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis
     - 23,900
   * - area after synthesis
     - 218,000 um2
   * - flip-flops
     - 3,833
   * - cells and area after buffering
     - 26,188 and 250,800 um2
   * - synthesis peak memory
     - about 276 MB
   * - synthesis time
     - about a minute on one core

The worst clk200 path is the checker's first stage, from the captured word to the run carried into the next word. A synthesis of the same clk200 logic beside the earlier window search gave 0.356 ns there. ABC maps the whole design in one pass, so that slack can move by about 0.3 ns with a change elsewhere in the logic. The worst clk_ctrl path is the register read, from ``reg_address`` to ``reg_read_data`` within the 6 ns that the bus budgets leave.
