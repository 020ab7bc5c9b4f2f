import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from chrono_slice import link
from chrono_slice.model import LinkModel
from harness import (BITS, CONTROL, DELAY_CODES, FLUSH, FLUSH_PERIODS, FLUSH_WAIT, FRONT_END, INVERT, MODE,
                     ORDER15, PHASES, PREAMBLE, PREAMBLE_START, READ, RETIMER_LATENCY, SIDES, SKIP_H1, SLIP, STRESS,
                     STRESS_CODES, TRIM, Bench, Lane, checker_errors, clock_instants, comparator, earliest_window,
                     line_instants, merged, needed_preamble, runs, sweep, widest_window, word_bits)

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "tests" / "cases" / "block_figures_tt.json"
CHECKS = Path(os.environ.get("LOGIC_CHECKS", "logic_checks.jsonl"))
SEED = 7
SKEWS = [0.0, 0.03, -0.02, 0.04, -0.04, 0.01, 0.02, -0.03]   # UI, bit to bit
CODE_TOLERANCE = 2            # codes between a trained centre and the model's, for noise at the window edges
FF_STEP_PS = 9.8              # shortest strobe delay step at 1.6 Gb/s, doubled at 0.8 Gb/s
FF_ENTRY = 0.3                # share of the stressed window that lies before code 0 in the ff geometry
OUTPUTS = ["reg_read_data", "read_request", "read_pattern", "read_length", "read_preamble", "word_valid", "word",
           "training", "strobe_delay_code", "vref_code", "trim_code", "boost", "ai_en", "odt_en", "cal_short",
           "force_en", "force_sel", "rate", "divider_rst", "flush_en", "flush_ck"]


class Checks:
    """Appends every check of a case to the bench's record."""

    def __init__(self, case):
        self.case = case

    def expect(self, name, ok, detail=""):
        with CHECKS.open("a") as record:
            record.write(json.dumps({"case": self.case, "check": name, "ok": bool(ok), "detail": str(detail)}) + "\n")
        return bool(ok)

    def near(self, name, value, wanted, tolerance=CODE_TOLERANCE):
        ok = wanted is not None and abs(value - wanted) <= tolerance
        return self.expect(name, ok, f"{value} against {wanted}")

    def record(self, name, value):
        with CHECKS.open("a") as record:
            record.write(json.dumps({"case": self.case, "figure": name, "value": value}) + "\n")


_models = {}


def tt_model():
    """The link model of the tt block figures, built once."""
    if "tt" not in _models:
        _models["tt"] = LinkModel.from_figures(link.read_figures(FIGURES))
    return _models["tt"]


def tt_instants():
    """CKS instant of every delay code in the tt model, from its own clock-delay table."""
    return clock_instants(tt_model())


def lanes(model, **options):
    """The lane the logic trains on, and a noise-free copy with the same comparators for the expected codes."""
    options.setdefault("skews", SKEWS)
    if "instants" not in options:
        options["instants"] = tt_instants()
    lane = Lane(model, seed=SEED, **options)
    quiet = Lane(model, seed=SEED, **options)
    quiet.noise = False
    return lane, quiet


# EXPECTED CODES FROM THE MODEL

def codes_for(delay, vref, calibration, h1, stress=0):
    """Codes at the lane; stress moves every trim after the h1 step, both saturating, as centring does."""
    vref = vref if isinstance(vref, list) else [vref] * BITS

    def moved(code):
        return int(np.clip(code + stress, 0, 63))

    trims = [[{"a": moved(min(calibration[b][(k, "a")] + h1, 63)), "b": moved(max(calibration[b][(k, "b")] - h1, 0))}
              for k in range(PHASES)] for b in range(BITS)]
    return {"delay": delay, "vref": vref, "trims": trims, "cal_short": 0, "force_en": 0, "force_sel": 0}


def expected_calibration(lane):
    """Code at which each comparator's search ends: it decides 1 with the inputs shorted while (code - 31.5) * lsb
    lies below -offset, and the search floors."""
    lsb = lane.model.lsb
    return [{(k, side): int(np.clip(np.ceil(31.5 - lane.offsets[b, k, s] / lsb) - 1, 0, 63))
             for k in range(PHASES) for s, side in enumerate(SIDES)} for b in range(BITS)]


def passes(quiet, codes_of_value, values, hold_off=4, length=8, preamble=PREAMBLE_START):
    """Noise-free pass of every DQ bit at every value, shape (values, bits)."""
    table = []
    for value in values:
        codes = codes_of_value(value)
        _, _, prediction = quiet.read_words(codes, quiet.burst("prbs7", length), preamble, (hold_off, length))
        table.append([state == "pass" for state in prediction])
    return np.array(table)


def stressed_passes(quiet, codes_of_delay, delays=range(DELAY_CODES), stress=STRESS_CODES):
    """Noise-free pass of the byte at every delay, with the thresholds raised by stress and then lowered."""
    table = np.ones(len(delays), dtype=bool)
    for shift in sorted({stress, -stress}):
        table &= passes(quiet, lambda d: codes_of_delay(d, shift), delays).all(axis=1)
    return table


def eye_window(quiet, stress=STRESS_CODES, vref=32, h1=0):
    """First and last passing position (UI) of the noise-free byte at the stress, scanned over one UI at the
    calibration codes the search should find."""
    table, shift = quiet.table, quiet.clock_shift
    quiet.table, quiet.clock_shift = 2.0 + np.arange(DELAY_CODES) / DELAY_CODES, 0.0
    cal = expected_calibration(quiet)
    ok = stressed_passes(quiet, lambda d, s: codes_for(d, vref, cal, h1, s), stress=stress)
    quiet.table, quiet.clock_shift = table, shift
    first, last = max(runs(ok), key=lambda run: run[1] - run[0])
    return first / DELAY_CODES, last / DELAY_CODES


def agreement(check, reads, stages):
    """Every training read whose outcome the model is sure of must come out that way in the logic."""
    for stage in stages:
        compared, disagree = 0, []
        for read in sweep(reads, stage):
            for b, state in enumerate(read["prediction"]):
                if state is None:
                    continue
                compared += 1
                if (state == "pass") != read["passed"][b]:
                    disagree.append((read["code"], b))
        check.expect(f"{stage} reads agree with the model", compared > 0 and not disagree,
                     f"{compared} compared, disagree at {disagree[:6]}")


def status_flags(check, status, passed, **raised):
    """Status after training: passed as given, the named flags raised and every other flag low."""
    check.expect("training ended", status["done"] == 1 and status["busy"] == 0, status)
    check.expect("passed" if passed else "failed", status["passed"] == int(passed), status)
    for name in ("no_strobe", "no_lock", "no_window", "no_slip", "run_timeout", "fifo_overflow", "cal_flagged",
                 "trim_overflow"):
        wanted = raised.get(name, 0)
        check.expect(f"{name} is {wanted}", status[name] == wanted, status)


def calibration_checks(check, lane, result, skip=()):
    """Each calibration code is the search's floor for the comparator's offset, give or take a vote."""
    wanted = expected_calibration(lane)
    for b in range(BITS):
        for k in range(PHASES):
            for side in SIDES:
                if (b, k, side) not in skip:
                    check.near(f"calibration bit {b} phase {k}{side}", result["calibration"][b][(k, side)],
                               wanted[b][(k, side)], 1)


def trim_checks(check, result):
    h1 = result["h1"]
    for b in range(BITS):
        cal = result["calibration"][b]
        ok = all(result["trims"][b][(k, "a")] == min(cal[(k, "a")] + h1, 63) and
                 result["trims"][b][(k, "b")] == max(cal[(k, "b")] - h1, 0) for k in range(PHASES))
        check.expect(f"trims of bit {b} are calibration plus and minus h1", ok, result["trims"][b])


def wrap_checks(check, lane, result):
    """The wrap is the byte's widest, the preamble the shortest that serves it, and every slip starts word 0 at
    bit 0 of the burst with that preamble."""
    wraps = lane.wrap_of(result["delay"])
    wrap = int(wraps.max())
    check.expect("wrap", result["wrap"] == wrap, f"{result['wrap']} against {wrap} at delay {result['delay']}")
    check.expect("preamble from the wrap", result["preamble"] == needed_preamble(wrap),
                 f"{result['preamble']} against {needed_preamble(wrap)} for w = {wrap}")
    wanted = lane.expected_slip(result["delay"], result["preamble"])
    for b in range(BITS):
        check.expect(f"slip of bit {b}", result["slip"][b] == wanted[b], f"{result['slip'][b]} against {wanted[b]}")


def centring_checks(check, quiet, bench, result, h1_start, vref_start, stress=STRESS_CODES):
    """Both centrings and the Vref and h1 sweeps against the model's noise-free sweeps."""
    cal = result["calibration"]
    first_reads = sweep(bench.reads, "vref")
    first = first_reads[0]["delay"] if first_reads else None
    opening = stressed_passes(quiet, lambda d, s: codes_for(d, vref_start, cal, h1_start, s), stress=stress)
    check.near("first centring", first if first is not None else -99, earliest_window(opening))

    vref = passes(quiet, lambda v: codes_for(first, v, cal, h1_start), range(64))
    for b in range(BITS):
        check.near(f"vref of bit {b}", result["vref"][b], widest_window(vref[:, b]))

    if sweep(bench.reads, "h1"):
        def saturates(h):
            return any(cal[b][(k, "a")] + h > 63 or cal[b][(k, "b")] < h for b in range(BITS) for k in range(PHASES))
        table = passes(quiet, lambda h: codes_for(first, result["vref"], cal, h), range(64)).all(axis=1)
        table &= np.array([not saturates(h) for h in range(64)])
        check.near("h1", result["h1"], widest_window(table))

    # The second centring keeps the first delay only when it finds no unclipped window and that delay passes
    final = stressed_passes(quiet, lambda d, s: codes_for(d, result["vref"], cal, result["h1"], s), stress=stress)
    wanted = earliest_window(final)
    kept = first is not None and final[first] and wanted is None
    check.near("final delay", result["delay"], first if kept else wanted)
    return first, opening


def stress_checks(check, reads, result, stress=STRESS_CODES):
    """Each centring reads every delay code twice, with every trim moved up by the stress and then down, around
    the codes in force, and the trims read back unmoved."""
    for stage in ("centre", "recentre"):
        codes = merged(reads, stage)
        check.expect(f"{stage} reads every code twice",
                     len(codes) == DELAY_CODES and all(c["reads"] == 2 for c in codes),
                     f"{len(codes)} codes, {sorted({c['reads'] for c in codes})} reads")
        both = sweep(reads, stage)
        if len(both) < 2:
            continue
        raised, lowered = both[-2:]
        moved = [(raised["trims"][b][k][side] - lowered["trims"][b][k][side]) for b in range(BITS)
                 for k in range(PHASES) for side in SIDES]
        check.expect(f"{stage} trims moved by twice the stress", set(moved) == {2 * stress}, sorted(set(moved)))
    final = result["trims"]
    unmoved = all(reads[-1]["trims"][b][k][side] == final[b][(k, side)] for b in range(BITS) for k in range(PHASES)
                  for side in SIDES)
    check.expect("trims unmoved after centring", unmoved)


def protocol_checks(check, dut):
    """Neither a strobe edge nor flush_en broke the divider's rules at any read of the case."""
    for name in ("edges_under_flush", "flush_en_while_high", "early_flush"):
        count = int(getattr(dut, name).value)
        check.expect(f"no {name.replace('_', ' ')}", count == 0, count)


def eye_centre(quiet, codes_of_delay, delay, reach=24, stress=STRESS_CODES):
    """Centre, in delay codes, of the noise-free eye at the stress around delay, followed past both ends of
    the range at the range's mean step."""
    shift, table = quiet.clock_shift, quiet.table
    step = (table[-1] - table[0]) / (DELAY_CODES - 1)
    ok = []
    for code in range(-reach, DELAY_CODES + reach):
        quiet.clock_shift = shift + (min(code, 0) + max(code - DELAY_CODES + 1, 0)) * step
        ok.append(stressed_passes(quiet, codes_of_delay, [min(max(code, 0), DELAY_CODES - 1)], stress)[0])
    quiet.clock_shift = shift
    for first, last in runs(ok):
        if first <= delay + reach <= last:
            return (first + last) / 2 - reach
    return None


async def mission_words(bench, burst, length):
    """Words of one read the controller issues, length 16-bit words of burst."""
    bench.words.clear()
    await bench.write(READ, 4 << 8 | length)
    await bench.mission_read(burst)
    await ClockCycles(bench.dut.clk_ctrl, 12)
    await bench.write(READ, 4 << 8 | 8)
    return [[word[b] for word in bench.words] for b in range(BITS)]


def sent_words(burst, length):
    return [[sum(int(bit) << i for i, bit in enumerate(burst[b, 16 * n:16 * n + 16])) for n in range(length)]
            for b in range(BITS)]

# CASES

async def start(dut, lane):
    bench = Bench(dut, lane)
    await bench.reset()
    bench.start()
    return bench


@cocotb.test()
async def reset_with_clk200_still(dut):
    """Every output is known during and after reset, with clk200 never toggling."""
    check = Checks("reset")
    dut.rst_n.value = 0
    await ClockCycles(dut.clk_ctrl, 3)
    unknown = [name for name in OUTPUTS if not getattr(dut.dut, name).value.is_resolvable]
    await FallingEdge(dut.clk_ctrl)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_ctrl, 20)
    unknown += [name for name in OUTPUTS if not getattr(dut.dut, name).value.is_resolvable]

    # Every register address reads back known
    for address in range(256):
        await FallingEdge(dut.clk_ctrl)
        dut.reg_address.value = address
        await RisingEdge(dut.clk_ctrl)
        if not dut.reg_read_data.value.is_resolvable:
            unknown.append(f"reg_read_data at {address:#04x}")
    check.record("reset_unknown_outputs", len(unknown))
    check.expect("no unknown output", not unknown, unknown)
    check.expect("clk200 held still", int(dut.clk200.value) == 0)
    check.expect("divider held in reset", int(dut.divider_rst.value) == 1)
    check.expect("flush off", int(dut.flush_en.value) == 0 and int(dut.flush_ck.value) == 0)
    check.expect("no read requested", int(dut.read_request.value) == 0)
    check.expect("preamble by default", int(dut.read_preamble.value) == PREAMBLE_START, int(dut.read_preamble.value))


@cocotb.test()
async def model_tables(dut):
    """The bench's vectorised slicer input is the model's own slicer_input."""
    check = Checks("model")
    model = tt_model()
    lane = Lane(model, instants=tt_instants())
    rng = np.random.default_rng(SEED)
    for trial in range(12):
        bits = np.concatenate((np.ones(48, dtype=np.int64), rng.integers(0, 2, 40)))
        position, vref = float(rng.uniform(0, 1)), int(rng.integers(0, 64))
        index = bits.size - 1 - int(rng.integers(0, 8))
        mine = lane.slicer_inputs(bits, np.array([index]), position, vref)[0]
        theirs = model.slicer_input(bits[:index + 1], position, vref)
        check.expect(f"slicer input {trial}", abs(mine - theirs) < 1e-9, f"{mine} against {theirs}")


@cocotb.test()
async def normal_training(dut):
    """Eight bits with their own offsets and skews train to the model's centre, then carry clean data."""
    check = Checks("normal")
    lane, quiet = lanes(tt_model())
    bench = await start(dut, lane)
    result = await bench.train()
    if not check.expect("training ended", result is not None):
        return
    status_flags(check, result["status"], passed=True)
    check.expect("calibration done", result["status"]["cal_done"] == 1)
    calibration_checks(check, lane, result)
    trim_checks(check, result)
    centring_checks(check, quiet, bench, result, h1_start=0, vref_start=32)
    wrap_checks(check, lane, result)
    agreement(check, bench.reads, ("centre", "vref", "h1", "recentre"))
    stress_checks(check, bench.reads, result)
    check.expect("every read before the slip search at the preamble's reset value",
                 {read["preamble"] for read in bench.reads if read["stage"] != "slip"} == {PREAMBLE_START})
    check.expect("the controller is given the trained preamble",
                 int(dut.read_preamble.value) == result["preamble"], int(dut.read_preamble.value))

    # CLEAN PRBS THROUGH THE TRAINED LOGIC
    for name, control, pattern, invert in (("PRBS7", 0, "prbs7", False), ("PRBS15", ORDER15, "prbs15", False),
                                           ("inverted PRBS7", INVERT, "prbs7", True)):
        await bench.write(CONTROL, control)
        burst = lane.burst(pattern, 8)
        await bench.mission_read(1 - burst if invert else burst)
        await ClockCycles(dut.clk_ctrl, 8)
        for b in range(BITS):
            value = await bench.read(0x20 + b)
            check.expect(f"{name} bit {b} error-free and locked", value == 0x8000, f"{value:#06x}")

    # The checker must see an inverted PRBS when not told, and planted errors
    await bench.write(CONTROL, 0)
    await bench.mission_read(1 - lane.burst("prbs7", 8))
    await ClockCycles(dut.clk_ctrl, 8)
    check.expect("inverted PRBS7 fails without the invert bit", (await bench.read(0x20)) & 0x3FF > 0)
    # The count for two planted errors comes from the checker's rules applied to the stream bit 2 delivers
    burst = lane.burst("prbs7", 8)
    lead = np.ones(2 * int(dut.read_preamble.value) + 8 * RETIMER_LATENCY - int(lane.wrap_of(result["delay"])[2]))
    clean = checker_errors(np.concatenate((lead, burst[2])), 4, 8)
    burst[2, [60, 90]] ^= 1
    await bench.mission_read(burst)
    await ClockCycles(dut.clk_ctrl, 8)
    errors = (await bench.read(0x20 + 2)) & 0x3FF
    wanted = checker_errors(np.concatenate((lead, burst[2])), 4, 8)
    check.expect("two planted errors counted", errors == wanted and clean == 0 and wanted >= 2,
                 f"{errors} against {wanted}, {clean} without them")
    check.expect("no error on the other bits", (await bench.read(0x20 + 3)) & 0x3FF == 0)

    # MISSION WORDS THROUGH THE FIFO
    burst = lane.burst("prbs7", 4)
    received = await mission_words(bench, burst, 4)
    check.expect("four mission words", len(bench.words) == 4, len(bench.words))
    for b, sent in enumerate(sent_words(burst, 4)):
        check.expect(f"mission words of bit {b}", received[b] == sent, f"{received[b]} against {sent}")

    # ONE FINITE 8-BIT READ, THEN THE STROBE STOPS
    bench.words.clear()
    await bench.write(READ, 4 << 8 | 1)
    eight = lane.rng.integers(0, 2, (BITS, 8))
    flush = RiseCounter(dut.flush_ck)
    await bench.mission_read(eight)
    await ClockCycles(dut.clk_ctrl, 12)
    flushes = flush.stop()
    check.expect("one word from the 8-bit read", len(bench.words) == 1, len(bench.words))
    for b in range(BITS):
        got = word_bits(bench.words[0][b])[:8] if bench.words else None
        check.expect(f"all 8 bits of bit {b} reach the FIFO", got == list(eight[b]), f"{got} against {list(eight[b])}")
    check.expect("flush clock ran for the pipeline", flushes >= 7, flushes)
    check.expect("divider back in reset", int(dut.divider_rst.value) == 1 and int(dut.flush_en.value) == 0)
    await bench.write(READ, 4 << 8 | 8)
    protocol_checks(check, dut)

    # FLUSH AFTER THE LAST STROBE EDGE
    setting = await bench.read(FLUSH)
    check.expect("flush periods by default", setting & 0xFF == FLUSH_PERIODS, setting)
    check.expect("flush wait by default", setting >> 13 == FLUSH_WAIT, setting)
    await bench.write(FLUSH, setting & 0x1FFF)
    await bench.mission_read(lane.burst("prbs7", 8))
    check.expect("a flush without the wait comes too early", int(dut.early_flush.value) > 0,
                 int(dut.early_flush.value))
    await bench.write(FLUSH, setting)
    bench.clear_protocol()

    # REGISTERS
    check.expect("stress by default", await bench.read(STRESS) == STRESS_CODES)
    await bench.write(TRIM + 8 * 5 + comparator(1, "b"), 7)
    check.expect("trim override read back", await bench.read(TRIM + 8 * 5 + comparator(1, "b")) == 7)
    value = int(dut.trim_code.value) >> 6 * (8 * 5 + comparator(1, "b")) & 63
    check.expect("trim override reaches the lane", value == 7, value)
    await bench.write(PREAMBLE, 0)
    check.expect("a preamble of 0 is taken as 1", await bench.read(PREAMBLE) == 1)
    await bench.write(PREAMBLE, result["preamble"])
    await bench.write(FRONT_END, 1 << 2 | 2)
    check.expect("boost from its register", int(dut.boost.value) == 2)
    status = await bench.status()
    check.expect("a boost write keeps the calibration", status["cal_done"] == 1 and status["passed"] == 1, status)
    await bench.write(MODE, 1)
    status = await bench.status()
    check.expect("an ai_en write clears the calibration", status["cal_done"] == 0 and status["passed"] == 0, status)
    protocol_checks(check, dut)
    bench.stop()


class RiseCounter:
    def __init__(self, signal):
        self.count = 0
        self.task = cocotb.start_soon(self._run(signal))

    async def _run(self, signal):
        while True:
            await RisingEdge(signal)
            self.count += 1

    def stop(self):
        self.task.cancel()
        return self.count


def ff_lanes(stretch):
    """The tt model with the ff delay range of the running rate (about 2 UI), code 0 inside the stressed
    window; with stretch 2 each bit lasts two of the model's UI, as at 0.8 Gb/s."""
    # The step doubles with the UI at 0.8 Gb/s, so the range is the same in UI at both rates, while the same
    # clock path puts code 0 one bit earlier
    model = tt_model()
    _, probe = lanes(model, stretch=stretch)
    first, last = eye_window(probe)
    span = (DELAY_CODES - 1) * FF_STEP_PS * 1e-12 / model.ui
    start = (3 - stretch) + first + FF_ENTRY * (last - first)
    lane, quiet = lanes(model, stretch=stretch, instants=line_instants(start, span))
    return lane, quiet, (first, last), span


def ff_checks(check, bench, lane, quiet, result, window, span):
    """Training at the ff geometry: an unclipped window exists though code 0 samples inside the stressed
    window, and centring lands near the centre of its eye."""
    status_flags(check, result["status"], passed=True)
    check.expect("range of about 2 UI", 1.95 <= span <= 2.05, f"{span:.3f} UI")
    cal = result["calibration"]
    opening = stressed_passes(quiet, lambda d, s: codes_for(d, 32, cal, 0, s))
    windows = [run for run in runs(opening) if run[1] - run[0] >= 1]
    check.expect("code 0 inside the stressed window", windows and windows[0][0] == 0,
                 f"windows {windows}, stressed window {window[0]:.3f} to {window[1]:.3f} UI")
    check.expect("an unclipped window in the range", earliest_window(opening) is not None, windows)
    first, _ = centring_checks(check, quiet, bench, result, h1_start=0, vref_start=32)
    centre = eye_centre(quiet, lambda d, s: codes_for(d, 32, cal, 0, s), first if first is not None else 0)
    check.near("first centring near the eye centre", first if first is not None else -99,
               None if centre is None else round(centre), 4)
    wrap_checks(check, lane, result)
    agreement(check, bench.reads, ("centre", "vref", "h1", "recentre"))


@cocotb.test()
async def ff_geometry_and_rate(dut):
    """The ff range geometry at 1.6 Gb/s, then a write to the rate that clears the calibration, and training
    again at 0.8 Gb/s with the active inductors off, at the ff geometry of that rate."""
    check = Checks("ff 1.6")
    lane, quiet, window, span = ff_lanes(1)
    bench = await start(dut, lane)
    result = await bench.train()
    if check.expect("training ended", result is not None):
        ff_checks(check, bench, lane, quiet, result, window, span)
        check.expect("reads at rate 0", {read["rate"] for read in bench.reads} == {0})
    protocol_checks(check, dut)

    check = Checks("rate")
    await bench.write(MODE, 1 << 1)
    status = await bench.status()
    check.expect("a rate write clears the calibration", status["cal_done"] == 0 and status["passed"] == 0, status)
    check.expect("rate and ai_en reach the lane", int(dut.rate.value) == 1 and int(dut.ai_en.value) == 0)

    check = Checks("ff 0.8")
    lane, quiet, window, span = ff_lanes(2)
    bench.lane = lane
    result = await bench.train()
    if check.expect("training ended", result is not None):
        ff_checks(check, bench, lane, quiet, result, window, span)
        check.expect("calibration run again", result["status"]["cal_done"] == 1 and
                     len(sweep(bench.reads, "calibration")) > 0)
        check.expect("reads at rate 1", {read["rate"] for read in bench.reads} == {1})
    protocol_checks(check, dut)
    bench.stop()


@cocotb.test()
async def eye_widens_between_centrings(dut):
    """A narrow first eye picks the window of the next bit; the trained eye is clipped there, so the second
    centring moves the delay by a whole UI, and the slip set afterwards must follow it."""
    check = Checks("widening")
    model = LinkModel.synthetic(seed=SEED)
    step = 24e-12 / model.ui
    lane, quiet = lanes(model, instants=line_instants(model.sampling_instant_ui(0), (DELAY_CODES - 1) * step))
    lane.clock_shift = quiet.clock_shift = 0.3
    bench = await start(dut, lane)
    result = await bench.train(control=SKIP_H1, h1_start=0, vref_start=52)
    if not check.expect("training ended", result is not None):
        return
    status_flags(check, result["status"], passed=True)
    first, _ = centring_checks(check, quiet, bench, result, h1_start=0, vref_start=52)
    moved = abs(result["delay"] - first) * step if first is not None else 0.0
    check.expect("delay moved by more than half a UI", moved > 0.5, f"{moved:.2f} UI")
    wrap_checks(check, lane, result)
    agreement(check, bench.reads, ("centre", "vref", "recentre"))
    protocol_checks(check, dut)
    bench.stop()


@cocotb.test()
async def comparator_beyond_dac(dut):
    """One comparator's offset lies beyond the DAC: it is flagged, and calibration still ends."""
    check = Checks("flagged")
    lane, _ = lanes(tt_model())
    lane.offsets[3, 2, 0] = 0.6
    bench = await start(dut, lane)
    result = await bench.train()
    if not check.expect("training ended", result is not None):
        return
    status = result["status"]
    check.expect("calibration done", status["cal_done"] == 1, status)
    check.expect("cal_flagged", status["cal_flagged"] == 1, status)
    wanted = [1 << comparator(2, "a") if b == 3 else 0 for b in range(BITS)]
    check.expect("exactly that comparator flagged", result["flags"] == wanted, result["flags"])
    check.expect("its search ended at the rail", result["calibration"][3][(2, "a")] == 0,
                 result["calibration"][3][(2, "a")])
    calibration_checks(check, lane, result, skip={(3, 2, "a")})
    check.expect("training fails on the broken comparator", status["passed"] == 0 and status["no_window"] == 1,
                 status)
    bench.stop()


@cocotb.test()
async def strobe_stops(dut):
    """The strobe stops in the middle of the first centring, then never arrives at all."""
    check = Checks("strobe")
    lane, _ = lanes(tt_model())
    lane.strobe_reads = 40
    bench = await start(dut, lane)
    result = await bench.train()
    if check.expect("training ended after the strobe stopped", result is not None):
        status_flags(check, result["status"], passed=False, no_strobe=1)
        check.expect("stopped in read centring", result["status"]["stage"] == "centre", result["status"])
    check.expect("divider back in reset", int(dut.divider_rst.value) == 1 and int(dut.flush_en.value) == 0)

    lane.strobe_reads, lane.reads = 0, 1
    result = await bench.train()
    if check.expect("training ended with no strobe", result is not None):
        status_flags(check, result["status"], passed=False, no_strobe=1)
        check.expect("stopped in calibration", result["status"]["stage"] == "calibration", result["status"])
    check.expect("no calibration left running", int(dut.dut.cal_busy.value) == 0)
    check.expect("no read left requested", int(dut.read_request.value) == 0)
    protocol_checks(check, dut)
    bench.stop()


@cocotb.test()
async def dead_lines(dut):
    """An all-zero line passes the PRBS prediction but not the run-length rule; a stuck-high one never locks."""
    check = Checks("lines")
    lane, _ = lanes(tt_model())
    lane.line = ["zero"] * BITS
    bench = await start(dut, lane)
    result = await bench.train()
    if check.expect("training ended on all-zero lines", result is not None):
        status_flags(check, result["status"], passed=False, no_window=1)

    lane.line = ["data"] * BITS
    lane.line[6] = "high"
    result = await bench.train()
    if check.expect("training ended on a stuck-high line", result is not None):
        status_flags(check, result["status"], passed=False, no_window=1, no_lock=1)
    protocol_checks(check, dut)
    bench.stop()


@cocotb.test()
async def wraps_and_recentring(dut):
    """Bits wrap by different whole UI; the slip is found for each, and again after a clock-path drift. The h1
    sweep is skipped, so h1 stays at its register's value."""
    check = Checks("wraps")
    wraps = [-2, -1, 0, 1, 1, 0, -1, -2]
    lane, quiet = lanes(tt_model(), wraps=wraps)
    bench = await start(dut, lane)
    result = await bench.train(control=SKIP_H1, h1_start=10)
    if not check.expect("training ended", result is not None):
        return
    status_flags(check, result["status"], passed=True)
    check.expect("h1 kept from its register with the sweep skipped", result["h1"] == 10, result["h1"])
    wrap_checks(check, lane, result)
    found = sorted(int(wrap) for wrap in set(lane.wrap_of(result["delay"])))
    check.expect("four wraps across the byte", len(found) == 4, found)

    # No drift: one known-word read confirms every slip
    again = await bench.recentre(control=SKIP_H1)
    check.expect("recentring ended", again is not None and again["status"]["passed"] == 1, again and again["status"])
    known = sum(read["pattern"] == "known" for read in bench.reads)
    check.expect("slip confirmed by one read when the delay stays", known == 1, known)
    check.expect("slip kept when the delay stays", again is not None and again["slip"] == result["slip"],
                 again and again["slip"])

    # The clock path drifts by 0.6 UI, so the centre moves by more than half a UI
    lane.clock_shift = quiet.clock_shift = 0.6
    again = await bench.recentre(control=SKIP_H1)
    if check.expect("recentring after drift ended", again is not None):
        check.expect("recentring after drift passed", again["status"]["passed"] == 1, again["status"])
        known = sum(read["pattern"] == "known" for read in bench.reads)
        check.expect("slip searched again", known > 1, known)
        wrap_checks(check, lane, again)
    protocol_checks(check, dut)
    bench.stop()


@cocotb.test()
async def every_wrap(dut):
    """The byte's wrap takes every value from 7 down to 1, the first found by training and each later one by a
    recentring. The preamble follows it, a read after an idle gap delivers bit 0 with it, and a preamble one
    period shorter loses bit 0. The stress is off, so every centring reads each code once."""
    check = Checks("every wrap")
    lane, quiet = lanes(tt_model())
    cal = expected_calibration(quiet)
    delay = earliest_window(stressed_passes(quiet, lambda d, s: codes_for(d, 32, cal, 0, s), stress=0))
    base = int(lane.wrap_of(delay).max())
    lane.wraps = quiet.wraps = np.full(BITS, 7 - base)
    bench = await start(dut, lane)
    await bench.write(STRESS, 0)
    result = await bench.train(control=SKIP_H1)
    seen = []
    for wrap in range(7, 0, -1):
        if wrap < 7:
            lane.wraps = quiet.wraps = lane.wraps - 1
            result = await bench.recentre(control=SKIP_H1)
        if not check.expect(f"w = {wrap} trained", result is not None and result["status"]["passed"] == 1,
                            result and result["status"]):
            break
        seen.append(result["wrap"])
        wrap_checks(check, lane, result)

        burst = lane.rng.integers(0, 2, (BITS, 32))
        burst[:, :2] = [0, 1]
        received = await mission_words(bench, burst, 2)
        check.expect(f"read after an idle gap at w = {wrap} starts at bit 0", received == sent_words(burst, 2),
                     f"{received[0]} against {sent_words(burst, 2)[0]}")
        if result["preamble"] > 1:
            await bench.write(PREAMBLE, result["preamble"] - 1)
            for b in range(BITS):
                await bench.write(SLIP + b, (result["slip"][b] - 2) % 16)
            received = await mission_words(bench, burst, 2)
            lost = all(len(words) == 2 and word_bits(words[0])[0] == 1 for words in received)
            check.expect(f"a preamble one period short loses bit 0 at w = {wrap}", lost, received[0])
            await bench.write(PREAMBLE, result["preamble"])
            for b in range(BITS):
                await bench.write(SLIP + b, result["slip"][b])
    check.expect("every wrap from 7 to 1", seen == list(range(7, 0, -1)), seen)
    protocol_checks(check, dut)
    bench.stop()


def stepped_instants(quiet, step=0.025, carry=32):
    """A delay line of step UI a code whose step at the carry into code carry jumps over the byte's crossing,
    with code 0 in the eye before it (a binary-weighted line's largest step error)."""
    first, last = eye_window(quiet, stress=0)
    before, after = 2.0 + last - 1.0 / DELAY_CODES, 2.0 + 1.0 + first + 1.0 / DELAY_CODES
    table = np.empty(DELAY_CODES)
    table[:carry] = before - step * np.arange(carry - 1, -1, -1)
    table[carry:] = after + step * np.arange(DELAY_CODES - carry)
    return table


@cocotb.test()
async def stepped_over_crossing(dut):
    """Eight equal bits on the synthetic model with the stress off, on a line whose step at one carry is wider
    than the crossing there. The window that holds the stepped-over crossing is the widest but starts at code 0,
    so centring takes the next one, near the centre of its eye."""
    check = Checks("stepped")
    model = LinkModel.synthetic(seed=SEED)
    _, probe = lanes(model, skews=None, offset_spread=0.0, instants=line_instants(2.0, 1.0))
    table = stepped_instants(probe)
    lane, quiet = lanes(model, skews=None, offset_spread=0.0, instants=table)
    bench = await start(dut, lane)
    await bench.write(STRESS, 0)
    result = await bench.train()
    if not check.expect("training ended", result is not None):
        return
    status_flags(check, result["status"], passed=True)
    opening = [all(read["passed"]) for read in merged(bench.reads, "centre")]
    check.expect("one read a code with the stress off", len(sweep(bench.reads, "centre")) == DELAY_CODES,
                 len(sweep(bench.reads, "centre")))
    windows = [run for run in runs(opening) if run[1] - run[0] >= 1]
    check.expect("the crossing at the carry was stepped over", len(windows) >= 2 and windows[0][0] == 0 and
                 table[windows[0][1]] - table[0] > 1.0, windows)
    widest = max(windows, key=lambda run: run[1] - run[0]) if windows else None
    check.expect("the widest window starts at code 0", widest is not None and widest[0] == 0, windows)
    first = sweep(bench.reads, "vref")[0]["delay"] if sweep(bench.reads, "vref") else -99
    check.expect("first centring in the earliest unclipped window", first == earliest_window(opening),
                 f"{first} against {earliest_window(opening)}")
    cal = result["calibration"]
    centre = eye_centre(quiet, lambda d, s: codes_for(d, 32, cal, 0, s), max(first, 0), stress=0)
    check.near("first centring near the eye centre", first, None if centre is None else round(centre), 4)
    wrap_checks(check, lane, result)
    protocol_checks(check, dut)
    bench.stop()


@cocotb.test()
async def run_timeout(dut):
    check = Checks("run")
    lane, _ = lanes(tt_model())
    bench = await start(dut, lane)
    result = await bench.train(run_timeout=12)
    if check.expect("training ended at the run time-out", result is not None):
        status_flags(check, result["status"], passed=False, run_timeout=1)
    check.expect("no calibration left running", int(dut.dut.cal_busy.value) == 0)
    protocol_checks(check, dut)
    bench.stop()
