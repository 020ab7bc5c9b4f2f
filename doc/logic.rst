Receiver logic
==============

The logic in ``rtl/`` serves eight DQ bits and one strobe. The register block, the training sequencer, the read protocol and every time-out run on clk_ctrl (100 MHz, free-running, asynchronous reset). Only the capture path runs on clk200, which the retimer makes from the strobe and which stops between reads: one input register, then per DQ bit a deserialiser (``rx_deser``), a PRBS checker (``prbs_check`` with ``prbs_gen``) and a vote counter (``vote_counter``), all in ``rx_capture``. The top is ``rx_logic``.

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
     - Eight entries of 16 bits by 8, Gray pointers through ``sync_level``.
   * - ``u_overflow`` (``sync_level``)
     - clk200 to clk_ctrl
     - Two flops on the sticky FIFO overflow.

The per-read registers of the clk200 side are reset by the divider reset. It is released while clk200 is stopped, because the divider that makes clk200 is held by the same reset, so the release needs no recovery check.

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
   * - ``strobe_delay_code[5:0]``, ``vref_code[47:0]``, ``trim_code[383:0]``
     - out
     - Static codes to the lane; trim of DQ bit b, phase k, side s at bits ``6(8b + 2k + s)``, side a (+h1) is s = 0.
   * - ``boost[1:0]``, ``ai_en``, ``odt_en``, ``rate``
     - out
     - Front-end settings from the registers.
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
     - [5:0] strobe delay code (0), [9:8] wrap, read only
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
     - half UI
     - [5:0] delay codes in half a UI, which bound the centre of a clipped window (20)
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

Training raises ``read_request`` with the pattern and length. The controller answers with ``read_active``, and the logic releases ``divider_rst`` on the next cycle. The controller starts the strobe once the reset is low. The read carries a toggling preamble of three strobe periods with DQ idle high, then the burst.

The first strobe edge after release fires no CKS, and the CKS that an edge fires samples a bit w whole UI later than the edge's own bit. In the link model of the schematic w is 3 at tt and 4 at ss at the trained code, and a straight line through ss codes 0 and 28 reaches 5 at code 63. With six preamble edges the first CKS still samples an idle bit, or bit 0 with the mux preset to 1 as its history, as long as w is 5 or less. In the schematic ss lane a two-period preamble lost bit 0 of a read after an idle gap (1 error in 18 bits), and three periods gave none.

After the last strobe edge the controller drops ``read_active``. That edge reaches the divider about 7 ns after its launch, and an edge that arrives under ``flush_en`` would clock the divider out of turn. The logic therefore waits the flush wait (2 cycles, 20 ns) after it first samples ``read_active`` low. It then raises ``flush_en`` with ``flush_ck`` low, toggles ``flush_ck`` for the flush register's periods (each clk_ctrl cycle is half a period), lowers ``flush_en`` with ``flush_ck`` low and asserts ``divider_rst`` again. The transistor retimer empties after 7 periods at every corner for the lane bench's reads. A read whose last bit starts a 16-bit word also needs the deserialiser's second half, up to 19 bit slots or 10 periods, so the flush length must stay at 10 or more, and the default is 16. A read that the controller starts on its own, outside training, follows the same protocol and delivers read-length words of every DQ bit through the FIFO, the first one starting at bit 0 of the burst.

On the clk200 side a read is counted in retimer words from the release. The checker and the vote counters start at the hold-off, the checker stops after twice the read length, and the results cross back once that word is counted. The PRBS15 checker needs 15 bits of burst ahead of its first checked word, so the hold-off must be at least 4 words with the three-period preamble and one retimer word of latency. Word k of the deserialiser is bits ``16k + slip`` to ``16k + slip + 15`` of the captured stream, so the slip that starts word 0 at burst bit 0 is 14 minus w.

Training
--------

A write of 1 to control bit 0 runs, in order:

- Offset calibration. With ``cal_short``, ``force_en`` and each side in turn forced, the eight ``offset_cal`` instances search all four phases at once. Each trial code is one read, and the vote counters take the majority of the first 15 decisions of each phase. The search floors, so the residual offset lies between 0 and one LSB. A comparator whose search ends at a rail is flagged, and calibration still ends.
- Read centring over the 64 delay codes at the h1 register's code. Every code is read twice, first with every trim of every phase raised by the stress register and then with every trim lowered by it, both saturating at the DAC ends. A code passes when every bit locks with no error in both reads, and runs of fewer than two passing codes are ignored. The centre of the earliest window that neither end of the range clips is taken. When every window touches an end, as at ff where the range is about 1.3 UI and holds one crossing, the widest window is taken instead, ties to the lower code. A clipped window wider than a UI still hides a crossing that fell between two codes, so its centre is placed no further than the half-UI register from its unclipped edge. The wrap register counts windows from code 0, the first as 1, so it tells the relative whole UI of the chosen window and not w itself.
- Vref training, every bit at once over the 64 codes, at the centre of each bit's widest passing window.
- The h1 sweep over the 64 codes, at the centre of the widest passing window. A code whose trims saturate counts as failing. The final trim is the calibration code plus h1 on side a and minus h1 on side b, saturated, with status bit 5 when any saturates. Control bit 2 skips the sweep and keeps the h1 register.
- Read centring again. With the DFE running, an eye can stay open through the crossings. A centring that then finds no unclipped window keeps the earlier delay as long as that code still passes, and otherwise takes the widest window as above.
- The bit slip. Every bit reads the known word from its present slip and steps its own slip, modulo 16, after each read in which any of its words differs, up to 16 reads.

The stress moves the thresholds around the trims in force at that stage (calibration plus and minus the h1 register in the first centring, the trained trims in the second, the trim registers in a recentring), while the trim registers keep their codes. It centres the strobe on the eye at a voltage margin rather than on the unstressed PRBS window. The eye of this design rises steeply on its leading side and settles slowly on its trailing side, so under supply noise, residual offset and jitter the usable eye lies ahead of the centre of the unstressed window, and the stressed window is narrower and earlier. The reset value of 10 codes is about 50 mV at the slicer input with the trim DAC step of 5.0 mV at tt (46 mV at ss, 57 mV at ff). A stress of 0 reads every code once with the trims unmoved, and the Vref and h1 sweeps are never stressed.

Control bit 1 runs read centring alone and then the slip search, so an unchanged slip costs one known-word read. A drift of the clock path by more than half a UI can move the sampled bit while the delay moves by less than half a UI and the wrap register stays the same, which is why the slip is always checked. The whole run ends after the run time-out, and a sequencer never waits on clk200 without the read time-out behind it.

The trace below comes from ``doc/plot_training.py``: the RTL trained in Icarus on the link model of the tt block figures in ``tests/cases/block_figures_tt.json`` (model built from the schematic's tt model bench), with the byte's supply noise on every decision and the stress at its reset value. Under stress both crossings show in the first centring (codes 3 to 13 and 43 to 52 fail), so the earliest unclipped window, codes 14 to 42, gives code 28 (wrap 2). The second centring, with the DFE running, passes codes 10 to 43 and moves the delay to 26. The runner leaves the half-UI register at its reset value of 20 codes at every corner, as a chip's firmware would, because it has no measure of the delay step (19 codes to half a UI at tt). Vref comes out at 31 or 32, h1 at 15 and every slip at 11. The same runner on the tt figures with a 1.3 UI range (the ff geometry, codes 0 to 30 and 45 to 63 passing) chooses code 15 with wrap 1 and slip 12.

.. image:: training_trace.png

Trained instant and timing margin
---------------------------------

We trained the RTL with the same runner on the link models of three schematic runs: the tt block figures above, and the model bench (``chrono_slice.sim.model``) at ff and ss. The instant is the CKS instant at the trained code as a fraction of the UI. The margin is twice the smaller distance from that instant to the edges of the model's bathtub at 1e-12, which is taken from the CKS shift measured at one code (29, 17 and 28 at tt, ff and ss), so it is an approximation at other codes. The limit is 0.3 UI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bathtub at 1e-12 (UI)
     - Stress 0: code, instant, margin
     - Stress 10: code, instant, margin
   * - tt
     - 0.155 to 0.605
     - 28, 0.443, 0.33
     - 26, 0.395, 0.42
   * - ff
     - 0.193 to 0.572
     - 15, 0.508, 0.13
     - 12, 0.452, 0.24
   * - ss
     - 0.145 to 0.631
     - 27, 0.448, 0.37
     - 27, 0.448, 0.37

The stress moves tt and ff towards the bathtub centre (0.38 to 0.39 UI at every corner), but ff stays short of the limit. Its delay range starts at 0.23 UI, inside the bathtub, so the stressed window of the second centring is clipped at code 0 and that centring keeps the delay of the first one, which runs without the DFE. None of the stresses we tried (0, 10, 14, 18 and 22) meets the limit at ff under these rules. A stress of 14 gives code 12 again, and 18 or 22 give code 13 (margin 0.20). In a trial in which the second centring takes its own widest window even when it is clipped, a stress of 18 gave code 10 at ff (0.415 UI, margin 0.31) and code 27 at tt and ss (margin 0.37 at both), which meets the limit at all three corners. With that stress the synthetic lane of the logic bench (24 ps codes, narrow first eye) found no window in its first centring, so the value does not suit a narrow eye. That rule is not in the RTL.

Verification
------------

``benches/logic.py`` runs the cases of ``benches/logic/test_logic.py`` against the link model of the tt block figures, with per-bit offsets (8 mV rms, fixed seed) and skews. The stand-in for strobe, divider and retimer plays the three-period preamble, delays every strobe edge by 7 ns on its way to the divider and counts any edge that arrives under ``flush_en``, any change of ``flush_en`` while the strobe or ``flush_ck`` is high, and any ``flush_en`` that rises less than 20 ns after ``read_active`` falls. The bench checks the calibration codes against each comparator's offset within one code, the centring codes against the model's noise-free sweeps at both stresses and the Vref and h1 codes against its unstressed sweeps, all within two codes, the wrap and every slip exactly, and that every read whose outcome the model is sure of comes out that way in the logic. It also checks that every centring reads each code twice with the trims 20 codes apart, and that the trim registers keep the trained codes.

It also covers clean PRBS7, PRBS15 and inverted PRBS7, one finite 8-bit read, a flush without its wait, a comparator beyond the DAC's range, a strobe that stops or never arrives, all-zero and stuck-high lines, writes to the mode register, the run time-out and a reset with clk200 held still. Three cases need a geometry that the tt model does not have:

- bits whose w runs from 0 to 4 and from 1 to 5 after a 0.6 UI drift of the clock path, with a recentring before and after the drift,
- an eye that widens between the two centrings (the synthetic model with 24 ps codes), so that the second centring moves the delay by a whole UI,
- the ff geometry, a 1.3 UI range with one crossing inside, where the chosen delay must lie within four codes of the centre of its eye at the stress.

A further case trains eight equal bits with no skew on the tt model with the stress off. Its first sweep steps over the crossing near code 49, and the delay must come from the half-UI bound and lie within four codes of the eye centre.

``tests/faults/logic_run_length.patch`` makes the run-length rule fire at the PRBS order, and the bench fails on it.
