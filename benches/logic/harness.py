import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer

from chrono_slice import prbs, trim
from chrono_slice.model import ORDER

BITS = 8
PHASES = 4
SIDES = "ab"
DELAY_CODES = 128
RETIMER_LATENCY = 1       # clk200 words from a sampled bit to its word at q
IDLE_BITS = 64            # idle-high bits ahead of every read, longer than the model's ISI reach
CLOCK_PS = 10_000         # clk_ctrl
WORDS_FILE = Path(os.environ.get("LANE_WORDS", "lane_words.hex"))
SURE_SIGMAS = 4           # a decision this many vote-noise sigmas past min_input is taken as certain

# REGISTER MAP
CONTROL, STATUS, H1, FRONT_END, MODE, DELAY, READ, FLUSH, KNOWN, PREAMBLE, STRESS = range(11)
PREAMBLE_START = 4        # strobe periods of preamble after reset and while training looks for the wrap
STRESS_CODES = 10         # trim codes that read centring adds to and takes from every threshold
FLUSH_PERIODS, FLUSH_WAIT = 16, 2
VREF, SLIP, ERRORS, FLAGS, TRIM, CAL = 0x10, 0x18, 0x20, 0x28, 0x40, 0x80
START, RECENTRE, SKIP_H1, ORDER15, INVERT = 1, 2, 4, 8, 16

STATUS_BITS = {"busy": 0, "done": 1, "passed": 2, "cal_done": 3, "cal_flagged": 4, "trim_overflow": 5,
               "no_strobe": 6, "no_lock": 7, "no_window": 8, "no_slip": 9, "run_timeout": 10, "fifo_overflow": 14}
STAGES = ["idle", "calibration", "centre", "vref", "h1", "recentre", "slip", "finished"]
PATTERNS = {0: "prbs7", 1: "prbs15", 2: "known"}


def decode_status(value):
    fields = {name: (value >> bit) & 1 for name, bit in STATUS_BITS.items()}
    fields["stage"] = STAGES[(value >> 11) & 7]
    return fields


def comparator(k, side):
    """Index of a comparator's trim or calibration register within its DQ bit."""
    return 2 * k + SIDES.index(side)


def word_bits(word, width=16):
    return [(word >> i) & 1 for i in range(width)]


# WINDOW RULES

def runs(passes):
    """(first, last) code of every run of passing codes."""
    found, start = [], None
    for code, ok in enumerate(list(passes) + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            found.append((start, code - 1))
            start = None
    return found


def earliest_window(passes, min_width=2):
    """Centre of the earliest window that neither end of the range clips, ties to the lower code, or None."""
    windows = [run for run in runs(passes) if run[1] - run[0] + 1 >= min_width]
    for first, last in windows:
        if first > 0 and last < len(passes) - 1:
            return first + (last - first) // 2
    return None


def checker_errors(stream, hold_off, length, order=7):
    """Errors that prbs_check counts on a captured stream of one DQ bit, stream[0] the first bit of the first
    retimer word: the generator is reseeded from the received bits of every word, and a bit counts once when it
    misses the prediction or ends a run longer than the order."""
    taps = (order - 1, order - 2)
    history = [1] * 15                     # history[0] is the latest bit
    run, errors = 0, 0
    for index in range(2 * length):
        word = [int(bit) for bit in stream[8 * index:8 * index + 8]]
        enable = index >= hold_off
        predicted, previous = list(history), history[0]
        for i, bit in enumerate(word):
            guess = predicted[taps[0]] ^ predicted[taps[1]]
            predicted = [guess] + predicted[:14]
            run = min(run + 1, 31) if run and bit == previous else 1
            previous = bit
            if enable:
                errors += guess != bit or run > order
        history = (word[::-1] + history)[:15]
        if not enable:
            run = 0
    return errors


def needed_preamble(wrap):
    """Shortest preamble in strobe periods that gives wrap + 1 sampling edges ahead of bit 0."""
    return max(1, -(-(wrap + 1) // 2))


def clock_instants(model):
    """CKS instant in UI of every strobe delay code, from the model's own clock-delay table."""
    codes = np.asarray(model.figures.clock_codes)
    if codes.size < 2 or codes[0] != 0 or codes[-1] != DELAY_CODES - 1:
        raise ValueError(f"the model's clock-delay table covers codes {codes[0]:g} to {codes[-1]:g}, "
                         f"not 0 to {DELAY_CODES - 1}")
    return np.array([model.sampling_instant_ui(code) for code in range(DELAY_CODES)])


def line_instants(start, span):
    """CKS instants of a straight delay line, start UI at code 0 and start + span at the last code."""
    return start + span * np.arange(DELAY_CODES) / (DELAY_CODES - 1)


def widest_window(passes):
    """Centre of the widest window, the earlier one on a tie, or None."""
    windows = runs(passes)
    if not windows:
        return None
    first, last = max(windows, key=lambda run: (run[1] - run[0], -run[0]))
    return first + (last - first) // 2


# LANE

class Lane:
    """The analog lane as the logic sees it: strobe, slicer, comparators and retimer, from a LinkModel.

    instants gives the CKS instant of every delay code in UI of the lane's bit, by default from the model's
    clock-delay table. With stretch 2 every bit lasts two of the model's UI, which plays the 0.8 Gb/s mode
    on a 1.6 Gb/s model: the front end sees each bit twice, and a CKS instant p in a bit samples the model's
    bit 2n + floor(2p) at 2p - floor(2p).
    """

    def __init__(self, model, seed=1, offset_spread=8e-3, skews=None, wraps=None, known_word=0x11B7, supply=False,
                 instants=None, stretch=1):
        if stretch not in (1, 2):
            raise ValueError(f"stretch must be 1 or 2 model UI a bit, not {stretch}")
        self.model = model
        self.table = clock_instants(model) if instants is None else np.asarray(instants, dtype=float)
        if self.table.shape != (DELAY_CODES,) or not np.all(np.isfinite(self.table)):
            raise ValueError(f"instants must hold {DELAY_CODES} finite values, not shape {self.table.shape}")
        self.stretch = stretch
        self.ui_ps = int(round(model.ui * 1e12)) * stretch
        self.rng = np.random.default_rng(seed)
        self.skews = np.zeros(BITS) if skews is None else np.asarray(skews, dtype=float)
        self.wraps = np.zeros(BITS, dtype=int) if wraps is None else np.asarray(wraps, dtype=int)
        self.offsets = model.offsets[None, :, :] + self.rng.normal(0.0, offset_spread, (BITS, PHASES, 2))
        self.line = ["data"] * BITS           # or "zero", "high"
        self.clock_shift = 0.0                # UI added to the clock path, as drift would
        self.strobe_reads = None              # reads after which the strobe stops
        self.known_word = known_word
        self.noise = True
        # The byte's other bits play PRBS during training reads, so their supply noise reaches every slicer
        self.supply = model.supply_noise() if supply else None
        self.reads = 0

        # Model tables at the position grid, checked against slicer_input by the bench
        self.positions = model.positions
        self.levels = model.levels
        older = model.lags >= ORDER
        self.lags = model.lags[older]
        self.tails = model.tails[older]
        self.later_lags = model.lags[model.lags < 0]
        self.later_tails = model.tails[model.lags < 0]
        self.vref_slope = model.figures.vref_gain * model.figures.vref_step
        self.vref_zero = model.figures.vref_code

    # SAMPLING

    def instants(self, delay):
        """CKS instant of every DQ bit in UI from the start of the bit its edge belongs to."""
        return self.table[delay] + self.clock_shift + self.skews + self.wraps

    def wrap_of(self, delay):
        return np.floor(self.instants(delay)).astype(int)

    def expected_slip(self, delay, preamble):
        """Slip that starts the first 16-bit word at bit 0 of the burst."""
        return 2 * preamble + 8 * RETIMER_LATENCY - self.wrap_of(delay)

    @staticmethod
    def _at(table, positions, position):
        """np.interp along the last axis of table, for one position."""
        if position <= positions[0]:
            return table[..., 0]
        if position >= positions[-1]:
            return table[..., -1]
        i = int(np.searchsorted(positions, position)) - 1
        weight = (position - positions[i]) / (positions[i + 1] - positions[i])
        return table[..., i] * (1 - weight) + table[..., i + 1] * weight

    def slicer_inputs(self, bits, indices, position, vref, later=False):
        """Slicer input while bits[m] is current, for every m in indices (bits padded with idle bits ahead).

        Later bits count at their mean, as in the model's own slicer_input, unless later is set.
        """
        levels = self._at(self.levels, self.positions, position)
        tails = self._at(self.tails, self.positions, position)
        indices = np.asarray(indices)
        history = np.zeros(indices.size, dtype=int)
        for age in range(ORDER):
            history = history << 1 | bits[indices - (ORDER - 1 - age)]
        older = bits[indices[:, None] - self.lags[None, :]] - 0.5
        value = levels[history] + older @ tails + self.vref_slope * (vref - self.vref_zero)
        if later and self.later_lags.size:
            ahead = bits[indices[:, None] - self.later_lags[None, :]] - 0.5
            value = value + ahead @ self._at(self.later_tails, self.positions, position)
        return value

    # ONE READ

    def burst(self, pattern, length):
        """Bits of every DQ bit for a read of length 16-bit words."""
        count = 16 * length
        if pattern == "known":
            word = np.array(word_bits(self.known_word), dtype=np.uint8)
            return np.tile(np.tile(word, length), (BITS, 1))
        order = 15 if pattern == "prbs15" else 7
        states = self.rng.integers(1, 1 << order, BITS)
        return np.array([prbs.prbs(order, count, int(state)) for state in states])

    def read_words(self, codes, burst, preamble, check=None):
        """Retimer words of one read, and what the model says the PRBS check must give.

        codes holds delay, vref (per bit), trims (per bit, [k][side]), cal_short, force_en and force_sel.
        preamble is the read's preamble in strobe periods. check is (hold_off, length) for a PRBS read. The
        prediction per bit is "pass", "fail" or None where a decision near its threshold leaves it open.
        """
        model = self.model
        lsb, noise, min_input = model.lsb, model.vote_noise, model.min_input
        noise = noise if self.noise else 0.0
        count = burst.shape[1]
        edges = 2 * preamble + count
        live = self.strobe_reads is None or self.reads < self.strobe_reads
        if self.strobe_reads is not None and self.reads == self.strobe_reads:
            edges = edges // 4 * 2
            live = True
        self.reads += 1
        if not live:
            edges = 0
        last = edges - 1
        slots = 8 * (edges // 8 + 24)

        # DRAM bits, idle high around the burst
        lines = np.ones((BITS, IDLE_BITS + 2 * preamble + count + slots + 8), dtype=np.int64)
        lines[:, IDLE_BITS + 2 * preamble:IDLE_BITS + 2 * preamble + count] = burst
        for b, kind in enumerate(self.line):
            if kind == "zero":
                lines[b] = 0
            elif kind == "high":
                lines[b] = 1

        # SLICER INPUT OF EVERY SAMPLED SLOT
        instants = self.instants(codes["delay"])
        wraps = np.floor(instants).astype(int)
        positions = instants - wraps
        sampled = np.arange(1, max(last, 0) + 1)
        inputs = np.zeros((BITS, slots))
        truth = np.ones((BITS, slots), dtype=np.int64)
        halves = np.floor(self.stretch * positions).astype(int)
        fine = self.stretch * positions - halves
        for b in range(BITS):
            index = IDLE_BITS + sampled + wraps[b]
            truth[b, sampled] = lines[b, index]
            if not codes["cal_short"]:
                # A held bit has no edge at the model's UI boundary, so the next model bit is taken as played
                # rather than at its mean, which would put half an edge into the middle of the bit
                inputs[b, sampled] = self.slicer_inputs(np.repeat(lines[b], self.stretch),
                                                        self.stretch * index + halves[b], fine[b], codes["vref"][b],
                                                        later=self.stretch > 1)
        if self.supply is not None and not codes["cal_short"]:
            start = int(self.rng.integers(0, self.supply.shape[0]))
            for b in range(BITS):
                rows = (start + self.stretch * sampled + halves[b]) % self.supply.shape[0]
                inputs[b, sampled] += self._at(self.supply[rows], self.positions, fine[b])

        # THRESHOLDS
        thresholds = np.empty((BITS, PHASES, 2))
        for b in range(BITS):
            for k in range(PHASES):
                for s, side in enumerate(SIDES):
                    thresholds[b, k, s] = self.offsets[b, k, s] + trim.threshold(codes["trims"][b][k][side], lsb)

        # DECISIONS
        # q is preset to 1 under the divider reset, and the first edge after release fires no CKS. Both
        # comparators of every slot are drawn first, so only the DFE selection runs slot by slot.
        k = np.arange(slots) % PHASES
        draws = self.rng.normal(0.0, noise, (2, BITS, slots)) if noise > 0 else np.zeros((2, BITS, slots))
        differences = inputs[None, :, :] - np.transpose(thresholds[:, k, :], (2, 0, 1))
        candidates = (differences > draws).astype(np.int64)
        close = np.abs(differences) < min_input
        if close.any():
            candidates[close] = self.rng.integers(0, 2, int(close.sum()))
        decided = np.ones((BITS, slots), dtype=np.int64)
        chosen = np.zeros((BITS, slots))
        rows = np.arange(BITS)
        forced = (0 if codes["force_sel"] else 1) if codes["force_en"] else None
        previous = np.ones(BITS, dtype=np.int64)
        for j in range(1, last + 1):
            side = np.full(BITS, forced) if forced is not None else 1 - previous
            previous = candidates[side, rows, j]
            decided[:, j] = previous
            chosen[:, j] = differences[side, rows, j]
        for j in range(max(last + 1, 1), slots):
            decided[:, j] = decided[:, j - 4] if j >= 4 else 1

        # What the check must find, judged on noise-free decisions while every earlier one is right
        prediction = [None] * BITS
        if check is not None and last > 0:
            first_checked = 8 * (check[0] - RETIMER_LATENCY)
            end_checked = min(16 * check[1] - 8 * RETIMER_LATENCY, last + 1)
            margin = chosen[:, 1:end_checked] * (2 * truth[:, 1:end_checked] - 1)
            limit = min_input + SURE_SIGMAS * noise
            for b in range(BITS):
                unsure = np.flatnonzero(margin[b] < limit)
                if unsure.size == 0:
                    prediction[b] = "pass"
                elif margin[b, unsure[0]] <= -limit and first_checked <= unsure[0] + 1:
                    prediction[b] = "fail"

        # RETIMER WORDS
        # Each word carries slots 8e to 8e + 7 of every DQ bit, q[8b + i] for slot 8e + i of bit b
        count = slots // 8
        bytes_ = (decided.reshape(BITS, count, 8) << np.arange(8)).sum(axis=2)
        values = [sum(int(bytes_[b, e]) << 8 * b for b in range(BITS)) for e in range(count)]
        words = [(1 << 8 * BITS) - 1] * RETIMER_LATENCY + values
        return words, edges, prediction


# BUS AND CONTROLLER

class Bench:
    """Plays controller, DRAM and analog lane around the logic, and reads its registers."""

    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.reads = []          # every training read: codes, prediction, results
        self.words = []          # every FIFO word
        self.current = None
        self.running = []

    # RESET AND BUS

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.read_active.value = 0
        dut.reg_write.value = 0
        await ClockCycles(dut.clk_ctrl, 4)
        await FallingEdge(dut.clk_ctrl)
        dut.rst_n.value = 1
        self.clear_protocol()
        await ClockCycles(dut.clk_ctrl, 2)

    def clear_protocol(self):
        for name in ("edges_under_flush", "flush_en_while_high", "early_flush"):
            getattr(self.dut, name).value = 0

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ctrl)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_ctrl)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ctrl)
        dut.reg_address.value = address
        await RisingEdge(dut.clk_ctrl)
        return int(dut.reg_read_data.value)

    async def status(self):
        return decode_status(await self.read(STATUS))

    # CONTROLLER

    def start(self):
        self.running = [cocotb.start_soon(self._serve_requests()), cocotb.start_soon(self._watch_results()),
                        cocotb.start_soon(self._watch_words())]

    def stop(self):
        for task in self.running:
            task.cancel()
        self.running = []

    def codes(self):
        dut = self.dut
        vref = int(dut.vref_code.value)
        trims = int(dut.trim_code.value)
        return {
            "delay": int(dut.strobe_delay_code.value),
            "vref": [(vref >> 6 * b) & 63 for b in range(BITS)],
            "trims": [[{side: (trims >> 6 * (8 * b + comparator(k, side))) & 63 for side in SIDES}
                       for k in range(PHASES)] for b in range(BITS)],
            "cal_short": int(dut.cal_short.value),
            "force_en": int(dut.force_en.value),
            "force_sel": int(dut.force_sel.value),
        }

    async def _serve_requests(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.read_request)
            await FallingEdge(dut.clk_ctrl)
            pattern = PATTERNS.get(int(dut.read_pattern.value), "prbs7")
            length = int(dut.read_length.value)
            preamble = int(dut.read_preamble.value)
            hold_off = int(dut.dut.u_regs.hold_off.value)
            status = decode_status(int(dut.dut.status.value))
            codes = self.codes()
            burst = self.lane.burst(pattern, length)
            check = (hold_off, length) if pattern != "known" and not codes["cal_short"] else None
            words, edges, prediction = self.lane.read_words(codes, burst, preamble, check)
            self.current = {"stage": status["stage"], "pattern": pattern, "code": int(dut.dut.u_train.code_q.value),
                            "delay": codes["delay"], "vref": codes["vref"], "trims": codes["trims"],
                            "preamble": preamble, "rate": int(dut.rate.value), "prediction": prediction}
            await self.play(words, edges)

    async def play(self, words, edges):
        """One read as the controller runs it: request answered, preamble, burst, last edge, flush."""
        dut = self.dut
        WORDS_FILE.write_text("".join(f"{value:016x}\n" for value in words))
        dut.load.value = 1 - int(dut.load.value)
        dut.ui_ps.value = self.lane.ui_ps
        await FallingEdge(dut.clk_ctrl)
        dut.read_active.value = 1
        if int(dut.divider_rst.value):
            await First(FallingEdge(dut.divider_rst), Timer(200 * CLOCK_PS, "ps"))
        await ClockCycles(dut.clk_ctrl, 2)
        dut.strobe_edges.value = edges
        dut.strobe_go.value = 1 - int(dut.strobe_go.value)
        await Timer(edges * int(dut.ui_ps.value) + 1000, "ps")
        await FallingEdge(dut.clk_ctrl)
        dut.read_active.value = 0
        if not int(dut.divider_rst.value):
            await First(RisingEdge(dut.divider_rst), Timer(2000 * CLOCK_PS, "ps"))

    async def mission_read(self, burst):
        """A read the controller issues on its own, outside training, with the preamble the logic asks for."""
        codes = self.codes()
        words, edges, _ = self.lane.read_words(codes, burst, int(self.dut.read_preamble.value))
        await self.play(words, edges)

    async def _watch_results(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dut.read_done)
            errors = int(dut.dut.error_count.value)
            lock = int(dut.dut.lock.value)
            record = dict(self.current or {})
            record["errors"] = [(errors >> 10 * b) & 1023 for b in range(BITS)]
            record["lock"] = [(lock >> b) & 1 for b in range(BITS)]
            record["passed"] = [record["lock"][b] == 1 and record["errors"][b] == 0 for b in range(BITS)]
            self.reads.append(record)

    async def _watch_words(self):
        # Words leave one a cycle while the FIFO holds any, so each cycle is read just after its clock edge
        dut = self.dut
        while True:
            await RisingEdge(dut.word_valid)
            await Timer(1, "ps")
            while int(dut.word_valid.value):
                value = int(dut.word.value)
                self.words.append([(value >> 16 * b) & 0xFFFF for b in range(BITS)])
                await RisingEdge(dut.clk_ctrl)
                await Timer(1, "ps")

    # TRAINING

    async def train(self, control=0, h1_start=None, vref_start=None, run_timeout=None, settle_ns=3_000_000):
        """Start training and wait for it to end; returns the registers read back, or None if it hangs."""
        if h1_start is not None:
            await self.write(H1, h1_start)
        if vref_start is not None:
            for b in range(BITS):
                await self.write(VREF + b, vref_start)
        if run_timeout is not None:
            await self.write(FLUSH, FLUSH_WAIT << 13 | run_timeout << 8 | FLUSH_PERIODS)
        self.reads.clear()
        await self.write(CONTROL, START | control)
        return await self.finish(settle_ns)

    async def recentre(self, control=0, settle_ns=1_000_000):
        self.reads.clear()
        await self.write(CONTROL, RECENTRE | control)
        return await self.finish(settle_ns)

    async def finish(self, settle_ns):
        dut = self.dut
        await ClockCycles(dut.clk_ctrl, 2)
        if int(dut.training.value):
            await First(FallingEdge(dut.training), Timer(settle_ns * 1000, "ps"))
        if int(dut.training.value):
            return None
        return await self.readback()

    async def readback(self):
        result = {"status": await self.status()}
        delay = await self.read(DELAY)
        result["delay"] = delay & 127
        result["wrap"] = (delay >> 8) & 15
        result["preamble"] = await self.read(PREAMBLE)
        result["h1"] = await self.read(H1)
        result["vref"] = [await self.read(VREF + b) for b in range(BITS)]
        result["slip"] = [await self.read(SLIP + b) for b in range(BITS)]
        result["flags"] = [await self.read(FLAGS + b) for b in range(BITS)]
        result["trims"] = [{(k, side): await self.read(TRIM + 8 * b + comparator(k, side))
                            for k in range(PHASES) for side in SIDES} for b in range(BITS)]
        result["calibration"] = [{(k, side): await self.read(CAL + 8 * b + comparator(k, side))
                                  for k in range(PHASES) for side in SIDES} for b in range(BITS)]
        return result


def sweep(reads, stage):
    """Reads of one sweep of the training, in code order."""
    return [read for read in reads if read["stage"] == stage and read["pattern"] != "known"]


def merged(reads, stage):
    """One record a code of a sweep: a centring reads every delay code twice under stress, and the code passes
    only when both reads do, so errors are summed and passes joined."""
    codes = []
    for read in sweep(reads, stage):
        if codes and codes[-1]["code"] == read["code"]:
            last = codes[-1]
            last["errors"] = [a + b for a, b in zip(last["errors"], read["errors"])]
            last["passed"] = [a and b for a, b in zip(last["passed"], read["passed"])]
            last["reads"] += 1
        else:
            codes.append({**read, "reads": 1})
    return codes
