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
     - [7:0] flush clock periods (16), [12:8] run time-out as a power of two of clk_ctrl cycles (20)
   * - 0x08
     - known word
     - [15:0] word for the bit slip, all 16 rotations distinct (0x11b7)
   * - 0x09
     - half UI
     - [5:0] delay codes in half a UI, for recentring (20)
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

Training raises ``read_request`` with the pattern and length. The controller answers with ``read_active``, and the logic releases ``divider_rst`` on the next cycle. The controller starts the strobe once the reset is low. The read carries a toggling preamble of two strobe periods with DQ idle high, then the burst. Because the first strobe edge after release fires no CKS, the trained delay can wrap by up to three UI and the DFE history still starts on idle bits.

After the last strobe edge the controller drops ``read_active``. The logic then raises ``flush_en`` with ``flush_ck`` low, toggles ``flush_ck`` for the flush register's periods (each clk_ctrl cycle is half a period), lowers ``flush_en`` with ``flush_ck`` low and asserts ``divider_rst`` again. The flush moves the last words through retimer and deserialiser, so every bit of a finite read reaches the FIFO. A read that the controller starts on its own, outside training, follows the same protocol and delivers read-length words of every DQ bit through the FIFO, the first one starting at bit 0 of the burst.

On the clk200 side a read is counted in retimer words from the release. The checker and the vote counters start at the hold-off, the checker stops after twice the read length, and the results cross back once that word is counted. Word k of the deserialiser is bits ``16k + slip`` to ``16k + slip + 15`` of the captured stream. With the two-period preamble and one retimer word of latency, the slip that starts word 0 at burst bit 0 is 12 minus the wrap.

Training
--------

A write of 1 to control bit 0 runs, in order:

- Offset calibration. With ``cal_short``, ``force_en`` and each side in turn forced, the eight ``offset_cal`` instances search all four phases at once. Each trial code is one read, and the vote counters take the majority of the first 15 decisions of each phase. The search floors, so the residual offset lies between 0 and one LSB. A comparator whose search ends at a rail is flagged, and calibration still ends.
- Read centring over the 64 delay codes at the h1 register's code. A code passes when every bit locks with no error. The centre of the earliest window that neither end of the range clips is taken, ties to the lower code, and runs of fewer than two codes are ignored. The clock path puts code 0 between the closing edge of one eye and the centre of the next, so the first window belongs to the next bit and the wrap is one plus the windows before the chosen one.
- Vref training, every bit at once over the 64 codes, at the centre of each bit's widest passing window.
- The h1 sweep over the 64 codes, at the centre of the widest passing window. A code whose trims saturate counts as failing. The final trim is the calibration code plus h1 on side a and minus h1 on side b, saturated, with status bit 5 when any saturates. Control bit 2 skips the sweep and keeps the h1 register.
- Read centring again. With the DFE running, an eye can stay open through the crossings. A centring that then finds no window keeps the earlier delay as long as that code still passes.
- The bit slip. Every bit reads the known word from slip 0 and steps its own slip after each read in which any of its words differs, up to 16 reads.

Control bit 1 runs read centring alone and sets the slip again when the delay moves by more than the half-UI register or the wrap changes. The whole run ends after the run time-out, and a sequencer never waits on clk200 without the read time-out behind it.

The trace below comes from ``doc/plot_training.py``: the RTL trained in Icarus on ``LinkModel.synthetic()`` (model, no transistor run). The second centring passes at every code on this model, so the delay of the first is kept.

.. image:: training_trace.png

Verification
------------

``benches/logic.py`` runs the cases of ``benches/logic/test_logic.py`` against ``LinkModel.synthetic()``, with per-bit offsets (8 mV rms, fixed seed) and skews. It checks the calibration codes against each comparator's offset within one code, the centring, Vref and h1 codes against the model's noise-free sweeps within two codes, the wrap and every slip exactly, and that every read whose outcome the model is sure of comes out that way in the logic. It also covers clean PRBS7, PRBS15 and inverted PRBS7, one finite 8-bit read, a comparator beyond the DAC's range, a strobe that stops or never arrives, all-zero and stuck-high lines, bits with different wraps and a recentring after clock drift, writes to the mode register, the run time-out and a reset with clk200 held still. ``tests/faults/logic_run_length.patch`` makes the run-length rule fire at the PRBS order, and the bench fails on it.
