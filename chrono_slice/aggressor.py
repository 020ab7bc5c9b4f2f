import os
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import characterise, eye, lane, ngspice, prbs, waveform

BIT_RATE = 1.6e9
UI = 1 / BIT_RATE
NEIGHBOURS = 7
NYQUIST = 800e6
START = 4e-9
MAIN_PREAMBLE = 8      # idle bits ahead of the main read's PRBS7, enough for a wrap of up to 6 UI
EDGES = 160            # strobe edges of the main read, so about 135 bits are compared
TAIL = 8               # DQ bits past the last strobe edge, so every bit that a wrapped CKS samples is known
SETTLE = 10e-9         # last strobe launch to the end of a run: board trace, clock path and the last clk200 edge
IDLE_LEAD = 8          # idle-high bits put ahead of the pattern when aligning, for the retimer's reset word
STEP = 0.04            # UI, maximum step of the main read and the protocol case

# READ PROTOCOL CASE
# Read A ends on PRBS7's runs of seven ones and six zeros, so zeros sit in the latches when rst comes.
# Read B continues from the last of those zeros, so it starts 0, 1. Both reads carry the preamble that training
# set from the wrap w it reported. The first edge after rst fires no CKS, so P periods serve w up to 2P - 1,
# and one period less loses bit 0 of read B (seen at ss with w = 4 and two periods).
PREAMBLE_LEAD = 1      # UI of DQS driven low ahead of the toggling preamble
PREAMBLE_MAX = 7       # widest value of the logic's preamble register, in strobe periods
_PRBS7 = prbs.prbs(7, 127)
TRACE_DELAY = 5e-9     # board trace, DRAM pin to pad
FLUSH_WAIT = 10e-9     # last strobe launch to flush_en; the strobe reaches the divider about 7 ns after launch
FLUSH_LEAD = 0.5e-9    # flush_en to the first flush_ck edge and last flush_ck edge to rst
FLUSH_CYCLES = 7       # pipeline depth: 14 divider steps
RST_GAP = 3e-9         # bus idle with rst held between the two reads
RELEASE_LEAD = 0.5e-9  # rst release ahead of the first DQS edge at the pad
CONTROL_EDGE = 100e-12

# Corners at which the lane bench runs each case. The idle-gap read needs ss, where the preamble meets the
# longest wrap, and tt, where read A leaves a 0 in a latch before rst and so tests the mux_sr preset (at ss every
# latch already holds 1). Both cases come from one deck, so a corner that runs either prints both.
PROTOCOL_CORNERS = {"idle_gap": ("ss", "tt"), "flush": ("ss",)}
EVERY_CORNER = "CHRONO_PROTOCOL"   # set to "every" to run both cases at every corner


# MEASUREMENTS

def neighbour_bits(segment, length, first):
    """Aggressor bit under each of `length` victim bits: quiet (high) before victim bit `first`, then the segment."""
    segment = prbs.check_bits("segment", segment)
    if segment.size == 0:
        raise ValueError("the aggressor segment is empty")
    if length < 0 or first < 0:
        raise ValueError(f"length and first must not be negative, not {length} and {first}")
    index = np.arange(length) - first
    return np.where(index < 0, 1, segment[index % segment.size]).astype(np.uint8)


@dataclass
class ReadCheck:
    errors: int   # wrong bits plus bits that never came out
    bits: int
    shift: int    # data[i] lines up with received[i + shift]


def read_errors(received, data):
    """Errors of one finite read against the stream that the retimer delivered, at the best alignment."""
    received = prbs.check_bits("received", received)
    data = prbs.check_bits("data", data)
    if data.size == 0:
        raise ValueError("the read holds no bits")

    best = None
    for shift in range(-data.size + 1, received.size):
        index = shift + np.arange(data.size)
        present = (index >= 0) & (index < received.size)
        errors = int(np.count_nonzero(received[index[present]] != data[present]) + np.count_nonzero(~present))
        if best is None or errors < best.errors:
            best = ReadCheck(errors, int(data.size), shift)
    if best is None:
        return ReadCheck(int(data.size), int(data.size), 0)
    return best


def received_bits(table, vdd, after=-np.inf, before=np.inf):
    """Serial bits of the q words that the logic captures on clk200 rising edges inside (after, before)."""
    time = table["time"]
    clock = waveform.crossings(time, table["v(clk200)"], vdd / 2, "rise")
    clock = clock[(clock > after) & (clock < before)]
    words = [[int(np.interp(t, time, table[f"v(q{b})"]) > vdd / 2) for b in range(8)] for t in clock]
    return prbs.bits_from_words(words)


def cks_spread(cks_edges, launches):
    """Peak-to-peak spread of the DQS-launch-to-CKS delay, once each phase's own mean delay is taken out.

    cks_edges holds the rising CKS edges of each phase, and launches the launch of every strobe edge that fires one,
    in order. Phases must take turns, so a lost or extra CKS edge fails.
    """
    launches = np.asarray(launches, dtype=float)
    times = np.concatenate([np.asarray(edges, dtype=float) for edges in cks_edges])
    phases = np.concatenate([np.full(len(edges), k) for k, edges in enumerate(cks_edges)])
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(launches))):
        raise ValueError("CKS edges or launches hold NaN or inf")
    if times.size != launches.size:
        raise ValueError(f"{times.size} CKS edges for {launches.size} strobe launches")
    if times.size < 2 * len(cks_edges):
        raise ValueError(f"{times.size} CKS edges are too few for a spread over {len(cks_edges)} phases")

    order = np.argsort(times, kind="stable")
    times, phases = times[order], phases[order]
    if np.any(np.diff(phases) % len(cks_edges) != 1):
        raise ValueError("CKS phases do not take turns")
    delay = times - np.sort(launches)
    if np.any(delay <= 0):
        raise ValueError("a CKS edge comes before its strobe launch")
    for k in range(len(cks_edges)):
        delay[phases == k] -= delay[phases == k].mean()
    return float(np.ptp(delay))


def cursor_delay(time, value, bits, start, ui, longest=20):
    """Delay from a bit's launch to its cursor: the middle of the lags where the waveform correlates best with the bits.

    Bit n is launched at start + n*ui and lags up to `longest` UI are searched in steps of ui/50.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    bits = prbs.check_bits("bits", bits)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or inf")
    if bits.size < 2 or bits.min() == bits.max():
        raise ValueError("bits must hold ones and zeros")

    lags = np.arange(0, longest * 50 + 1) * ui / 50
    symbols = 2.0 * bits - 1
    score = np.full(lags.size, -np.inf)
    for k, lag in enumerate(lags):
        instants = start + np.arange(bits.size) * ui + lag
        inside = (instants >= time[0]) & (instants <= time[-1])
        if np.count_nonzero(inside) >= bits.size // 2:
            samples = np.interp(instants[inside], time, value)
            score[k] = np.mean(symbols[inside] * (samples - samples.mean()))
    if not np.isfinite(score).any():
        raise ValueError("the waveform covers too few bits at every lag")
    near = score >= score.max() - 1e-6 * abs(score.max())
    edges = np.diff(np.concatenate(([0], near.astype(np.int8), [0])))
    runs = list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1)))
    first, stop = max(runs, key=lambda run: run[1] - run[0])
    return float((lags[first] + lags[stop - 1]) / 2)


def eye_error_pct(model_height, lane_height):
    """Model eye height against the transistor eye height, in percent; a closed transistor eye gives inf."""
    if not (np.isfinite(model_height) and np.isfinite(lane_height)):
        raise ValueError(f"eye heights must be finite, not {model_height} and {lane_height}")
    if lane_height <= 0:
        return float("inf")
    return 100 * abs(model_height - lane_height) / lane_height


def channel_loss_db(folder):
    """Insertion loss of the board trace at 800 MHz between 50 ohm ends."""
    lines = ["* board trace loss", f'.include "{lane.TRACE}"',
             "Vsource src 0 dc 0 ac 1", "Rsource src a 50", "Xtrace a b 0 trace", "Rload b 0 50",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             f"ac lin 1 {NYQUIST:g} {NYQUIST:g}", "let gain = 2 * mag(v(b))", "wrdata loss.txt gain",
             ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "loss")
    table = waveform.read_table(folder / "loss.txt")
    gain = table["gain"]
    if gain.size != 1 or not gain[0] > 0:
        raise ngspice.SimulationError(f"the loss run gave {gain}")
    return float(-20 * np.log10(gain[0]))


# STIMULI

def main_read(segment):
    """Idle preamble, then PRBS7, with the aggressors quiet until the first PRBS7 bit and the segment from there."""
    dq = np.concatenate([np.ones(MAIN_PREAMBLE, dtype=np.uint8), prbs.prbs(7, EDGES - MAIN_PREAMBLE + TAIL)])
    aggressors = neighbour_bits(segment, dq.size, MAIN_PREAMBLE)
    stimulus = lane.Stimulus(list(dq), START, UI, strobe_first=0, strobe_edges=EDGES, rst_release=START - 1e-9,
                             aggressor_bits=list(aggressors))
    stop = START + (EDGES - 0.5) * UI + SETTLE
    return stimulus, stop


@dataclass
class Protocol:
    stimulus: lane.Stimulus
    stop: float
    preamble: int       # strobe periods of toggling preamble ahead of each read
    read_a: np.ndarray
    read_b: np.ndarray
    first_b: int        # slot of read B's first strobe edge
    rst_a: float        # rst asserted after read A's flush
    release_b: float    # rst released for read B
    flush_en: list      # flush_en edges, for the clock-low check
    flushes: list       # (flush_en, rst) of each flush


def _flush(last_launch, vdd):
    """flush_en, flush_ck and rst points after a read whose last strobe edge launched at last_launch."""
    enable = last_launch + FLUSH_WAIT
    first_rise = enable + FLUSH_LEAD
    period = 2 * UI
    last_fall = first_rise + (FLUSH_CYCLES - 0.5) * period
    rst = last_fall + CONTROL_EDGE + FLUSH_LEAD
    disable = rst + FLUSH_LEAD
    clock = lane.clock_pwl(first_rise, FLUSH_CYCLES, period, vdd, CONTROL_EDGE)
    return enable, disable, clock, rst


def protocol_bits(preamble):
    """Data of read A and read B behind a preamble of that many strobe periods.

    Both reads end on the divider step that takes longest to reach the logic, so a preamble other than three
    periods lengthens read A at its start and read B at its end. Read A still ends on its runs of ones and
    zeros, and read B still starts 0, 1.
    """
    if isinstance(preamble, bool) or not isinstance(preamble, (int, np.integer)) or not 1 <= preamble <= PREAMBLE_MAX:
        raise ValueError(f"the preamble must be 1 to {PREAMBLE_MAX} strobe periods, not {preamble!r}")
    extra = (6 - 2 * int(preamble)) % 8
    return np.roll(_PRBS7, 11 + extra)[:24 + extra], _PRBS7[12:28 + extra]


def protocol_reads(segment, vdd, vddq, preamble):
    """Read A, flushed, rst and an idle gap, then read B, also flushed, each behind a preamble of that many
    strobe periods."""
    read_a, read_b = protocol_bits(preamble)
    lead = PREAMBLE_LEAD + 2 * int(preamble)
    edges_a = lead + read_a.size
    edges_b = lead + read_b.size
    enable_a, disable_a, clock_a, rst_a = _flush(START + (edges_a - 0.5) * UI, vdd)
    release_b = rst_a + RST_GAP

    # Read B's first DQS edge reaches the pad just after rst is released
    first_b = int(np.ceil((release_b + RELEASE_LEAD - TRACE_DELAY - START) / UI - 0.5))
    enable_b, disable_b, clock_b, rst_b = _flush(START + (first_b + edges_b - 0.5) * UI, vdd)

    slots = first_b + edges_b + TAIL
    dq = np.ones(slots, dtype=np.uint8)
    dq[lead:edges_a] = read_a
    dq[first_b + lead:first_b + edges_b] = read_b
    strobe = lane.strobe_bursts([(0, edges_a), (first_b, edges_b)], START, UI, vddq)

    edge = CONTROL_EDGE
    rst = [(0, vdd), (START - 1e-9, vdd), (START - 1e-9 + edge, 0), (rst_a, 0), (rst_a + edge, vdd),
           (release_b, vdd), (release_b + edge, 0), (rst_b, 0), (rst_b + edge, vdd)]
    flush_en = [(0, 0)]
    for rise, fall in ((enable_a, disable_a), (enable_b, disable_b)):
        flush_en += [(rise, 0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0)]
    flush_ck = clock_a + [point for point in clock_b if point[0] > clock_a[-1][0]]

    stimulus = lane.Stimulus(list(dq), START, UI, strobe_first=0, strobe_edges=0, rst_release=START - 1e-9,
                             aggressor_bits=list(neighbour_bits(segment, slots, lead)), strobe=strobe,
                             controls={"rst": rst, "flush_en": flush_en, "flush_ck": flush_ck})
    return Protocol(stimulus, rst_b + 1e-9, int(preamble), read_a, read_b, first_b, rst_a, release_b,
                    [enable_a + edge / 2, disable_a + edge / 2, enable_b + edge / 2, disable_b + edge / 2],
                    [(enable_a, rst_a), (enable_b, rst_b)])


# RUNS

MAIN_SAVES = ["v(dq)", "v(dqs)", "v(dqsb)", *characterise.SLICER_IN, *characterise.CKS,
              *(f"v(q{b})" for b in range(8)), "v(clk200)", "v(vddq_die)", "v(vss_die)"]
PROTOCOL_SAVES = ["v(dqs)", "v(dqsb)", "v(rst)", "v(flush_en)", "v(flush_ck)", "v(xlane.ck)", *characterise.CKS,
                  *(f"v(xlane.d{k})" for k in lane.PHASES), *(f"v(q{b})" for b in range(8)), "v(clk200)"]


def protocol_cases(corner_name, environment=os.environ):
    """Protocol cases that the lane bench runs at a corner."""
    choice = environment.get(EVERY_CORNER, "")
    if choice not in ("", "every"):
        raise ValueError(f"{EVERY_CORNER} must be 'every' or unset, not {choice!r}")
    return [case for case, corners in PROTOCOL_CORNERS.items() if choice == "every" or corner_name in corners]


def _run(name, corner, codes, stimulus, stop, saves, header, netlist, folder):
    text = lane.deck(name, corner, codes, stimulus, stop, saves, f"{name}.txt", header, netlist, STEP * UI)
    ngspice.run(text, folder, name)
    return waveform.read_table(folder / f"{name}.txt")


def main_figures(table, stimulus, corner, codes, lsb):
    time = table["time"]
    sent = np.asarray(stimulus.dq_bits, dtype=np.uint8)

    # ERRORS
    # Word 0 is the retimer's reset value and the last word may hold a bit that no CKS refreshed
    received = received_bits(table, corner.vdd)[8:-8]
    reference = np.concatenate([np.ones(IDLE_LEAD, dtype=np.uint8), sent])
    errors, bits = prbs.bit_errors(received, reference, IDLE_LEAD + MAIN_PREAMBLE)

    # SLICER-INPUT EYE AT THE MATCHING H1 THRESHOLD
    x = table["v(xlane.sp)"] - table["v(xlane.sn)"]
    delay = cursor_delay(time, x, sent, START, UI)
    first = START + delay - 0.5 * UI
    folded = int(np.floor((time[-1] - first) / UI - 1.5))
    h1 = (codes.trims[(0, "a")] - codes.trims[(0, "b")]) / 2 * lsb
    opening = eye.fold_eye(time, x, sent[:folded], UI, first, h1=h1)

    # SAMPLING INSTANT AND CKS SPREAD
    rising = [waveform.crossings(time, table[name], corner.vdd / 2, "rise") for name in characterise.CKS]
    instants = np.concatenate(rising)
    instants = instants[(instants >= first + MAIN_PREAMBLE * UI) & (instants <= first + folded * UI)]
    offset = eye.sampling_offset_ui(instants, opening, UI, first)
    # The first edge leaves idle and the second only starts the divider, so every later edge fires one CKS
    launches = START + (np.arange(2, stimulus.strobe_edges) + 0.5) * UI
    spread = cks_spread(rising, launches)

    # DQS CROSSING AT THE PAD
    difference = table["v(dqs)"] - table["v(dqsb)"]
    crossings = waveform.crossings(time, difference, 0.0)
    crossings = crossings[crossings >= first + MAIN_PREAMBLE * UI]
    crossing = float(np.mean(np.interp(crossings, time, table["v(dqs)"])))

    return {"errors": errors, "bits": bits, "eye": opening, "folded": folded, "h1": h1, "offset": offset,
            "spread": spread, "crossing": crossing, "ssn": float(np.ptp(table["v(vddq_die)"] - table["v(vss_die)"]))}


def protocol_figures(table, protocol, corner):
    time = table["time"]
    vdd = corner.vdd
    low = lambda name, t: characterise.level_at(table, name, t) < vdd / 2

    # CLOCK SELECT CHANGES WITH CK AND FLUSH_CK LOW
    for t in protocol.flush_en:
        if not (low("v(xlane.ck)", t) and low("v(flush_ck)", t)):
            raise ngspice.SimulationError(f"flush_en changes at {t * 1e9:.2f} ns while ck or flush_ck is high")

    # RST RELEASED BEFORE READ B REACHES THE PAD
    # The idle pair sits at zero difference, so the first rise well above zero marks read B's first crossing
    rises = waveform.crossings(time, table["v(dqs)"] - table["v(dqsb)"], corner.vddq / 4, "rise")
    rises = rises[rises > protocol.rst_a]
    if rises.size == 0 or rises[0] < protocol.release_b:
        raise ngspice.SimulationError("read B's first DQS crossing does not reach the pad after rst is released")

    # MUX_SR PRESET
    latches = [f"v(xlane.d{k})" for k in lane.PHASES]
    tested = sum(low(name, protocol.rst_a) for name in latches)
    preset = sum(low(name, protocol.release_b) for name in latches)

    # COMPARATOR CLOCKS DURING THE FLUSHES
    rising = np.concatenate([waveform.crossings(time, table[name], vdd / 2, "rise") for name in characterise.CKS])
    flush_cks = sum(int(np.count_nonzero((rising > begin) & (rising < end))) for begin, end in protocol.flushes)

    # READS
    flushed = read_errors(received_bits(table, vdd, after=0, before=protocol.rst_a), protocol.read_a)
    gap = read_errors(received_bits(table, vdd, after=protocol.release_b), protocol.read_b)
    return {"flush": flushed, "gap": gap, "preset": preset, "tested": tested, "flush_cks": flush_cks}


def lane_bench():
    # The model stage pulls in the logic simulator, so the measurements above load without it
    from .link import model_stage

    corner = lane.Corner.from_environment()
    header, netlist = ngspice.corner_files()
    folder = ngspice.run_folder()

    stage = model_stage(corner, header, netlist, folder)
    codes, model = stage.codes, stage.model

    # Main read and read-protocol case side by side, with the channel loss beside them
    main, stop = main_read(stage.segment)
    cases = protocol_cases(corner.name)
    protocol = protocol_reads(stage.segment, corner.vdd, corner.vddq, stage.trained.preamble)
    with ThreadPoolExecutor(max_workers=3) as pool:
        loss = pool.submit(channel_loss_db, folder)
        lane_run = pool.submit(_run, "lane", corner, codes, main, stop, MAIN_SAVES, header, netlist, folder)
        if cases:
            case_run = pool.submit(_run, "protocol", corner, codes, protocol.stimulus, protocol.stop, PROTOCOL_SAVES,
                                   header, netlist, folder)
        figures = main_figures(lane_run.result(), main, corner, codes, model.lsb)
        case = protocol_figures(case_run.result(), protocol, corner) if cases else None
        loss_db = loss.result()

    # MODEL REPLAY OF THE SAME BITS
    folded = figures["folded"]
    replay_height, _ = model.replay_eye(np.asarray(main.dq_bits[:folded]), np.asarray(main.aggressor_bits[:folded]),
                                        first_bit_time=START, aggressor_start=START, h1=figures["h1"])
    opening = figures["eye"]

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"errors = {figures['errors']}")
    print(f"bits = {figures['bits']}")
    print(f"bit_rate_gbps = {BIT_RATE / 1e9:g}")
    print(f"aggressors = {NEIGHBOURS}")
    print(f"channel_loss_db = {loss_db:.4g}")
    print(f"eye_height_mv = {opening.height * 1e3:.4g}")
    print(f"eye_width_ui = {opening.width_ui:.4g}")
    print(f"model_eye_height_mv = {replay_height * 1e3:.4g}")
    print(f"model_eye_error_pct = {eye_error_pct(replay_height, opening.height):.4g}")
    print(f"sampling_offset_ui = {figures['offset']:.4g}")
    print(f"dqs_crossing_v = {figures['crossing']:.4g}")
    print(f"cks_spread_ps = {figures['spread'] * 1e12:.4g}")
    print(f"supply_noise_pp_mv = {figures['ssn'] * 1e3:.4g}")
    if case is not None:
        print(f"preamble_periods = {protocol.preamble}")
        print(f"idle_gap_errors = {case['gap'].errors}")
        print(f"idle_gap_bits = {case['gap'].bits}")
        print(f"preset_errors = {case['preset']}")
        print(f"preset_tested = {case['tested']}")
        print(f"flush_errors = {case['flush'].errors}")
        print(f"flush_bits = {case['flush'].bits}")
        print(f"flush_cks_edges = {case['flush_cks']}")
    else:
        gap, flush = (" and ".join(PROTOCOL_CORNERS[case]) for case in ("idle_gap", "flush"))
        print(f"Read-protocol cases not run at {corner.name}: the idle-gap read runs at {gap} and the flushed read "
              f"at {flush}; make protocol runs both at every corner")
    print(f"aggressor_segment_start = {stage.segment_start}")
    print(f"delay_code = {codes.delay}")
    print(f"vref_code = {codes.vref}")
    print(f"trim_plus_code = {codes.trims[(0, 'a')]}")
    print(f"trim_minus_code = {codes.trims[(0, 'b')]}")
    print(f"ngspice_cpu_s = {cpu:.4g}")
