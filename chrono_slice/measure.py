from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, lane, ngspice, trim, waveform
from .model import BlockFigures, de_bruijn

SAMPLES_PER_UI = 32
ORDER = 6              # history bits the model indexes
SPAN = 24              # UI kept after each launch, past the cursor and the first post-cursors
AGGRESSOR_SPAN = 16    # UI kept after each aggressor edge; the damped package ring is over well before
START = 2e-9
PHASE_COUNT = len(lane.PHASES)
TERMINATION_OHM = 48.0
VREF_BIT = 2           # the Vref step toggles this code bit, four codes away

# The idle pair already reads as DQS low, so the first launch (DQS falling alone) moves nothing, and the second
# is the first edge after reset, which fires no CKS.
LOST_LAUNCHES = 2
DELAY_BITS = 7
# The whole lane times the clock path at the ends of the code range, and the clock path alone times the
# codes between them, which the model joins with a shape-preserving cubic. The curve bends, and its steps are
# uneven at the 16-code boundaries, so the codes are 16 apart.
ANCHOR_CODES = (0, 127)
CLOCK_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
# The clock rail takes the strobe path's current through about 10 ohm into 400 pF, so its drop settles with a
# 4 ns time constant, and at ss the path slows by up to 8 ps per mV. Every run therefore toggles the strobe for
# three time constants before its first code is timed, and ends each code's timing before the strobe's end
# reaches the die.
CLOCK_LEAD = 32        # UI from the first strobe launch to the first code change
CLOCK_SKIP = 12        # CKS edges dropped at the start, while the rail settles
CLOCK_KEPT = 4         # fewest CKS edges timed at each code, one of each phase
# UI from a code change to the first settled CKS edge: the on-die path at ss, which grows with the code, and
# the rail's response to a step of 16 codes
CLOCK_SETTLE = (6.0, 3.5)      # at code 0, added by code 127
# The jump between the anchors moves the rail by about 9 mV, and at code 127 the path's delay follows it for
# over 20 UI
ANCHOR_SETTLE = 24
# An edge caught in the delay line at a code change lands up to a code step (over 100 ps) off. In the whole lane
# settled edges scatter by up to 7 ps, and the phases differ by up to 12 ps.
CLOCK_SPREAD = 20e-12  # farthest a timed edge may lie from the mean of its code
CURVE_SCALE = 0.03     # largest difference between the two runs' spans of the code range, as a share
CURVE_GAP = 2.0        # UI, longest gap between CKS edges when the code moves by 16, about 1.6 UI at ss
LADDER_SETTLE = 6      # UI after the ladder change before votes count
CAL_SHORT_RISE = 1e-9  # s, well ahead of the strobe's first launch
TRACE_ALLOWANCE = 8    # UI of the board trace, within which the strobe's end reaches the die
FIRST_PHASE = 1        # the divider leaves reset so that the first CKS edge is phase 1

# The clock path alone keeps the lane top's supply, package, pads and terminations of the strobe
CLOCK_CELLS = ("strobe_rx", "strobe_delay", "iq_divider", "phase_gen", "clock_rail", "decap")

# With cal_short set, the eight comparators sit at eight trim codes, so those below the systematic offset decide 1
# and those above decide 0. The clock run holds one ladder per segment and covers codes 22 to 37.
LADDERS = ({(k, side): 26 + 2 * k + (side == "b") for k in lane.PHASES for side in lane.SIDES},
           {(k, side): (22 if side == "a" else 34) + k for k in lane.PHASES for side in lane.SIDES})
DECIDE_WINDOW = 1.5    # UI after CKS in which an output must fall

# The thresholds at codes 22 and 42 lay within 56 mV of zero at every corner, so the ramp covers 0.1 V each side
# at 3.7 mV a cycle
DAC_CYCLES = 54
DAC_SPAN = 0.1         # V, the differential ramp runs from -span to +span
DAC_CODES = (22, 42)

# The thresholds of the four phases scatter by a few mV with kickback, so no input below 5 mV is placed reliably
DECISION_INPUTS = (0.1, 0.03, 0.01, 0.005)
DECISION_BLOCK = (0, 0, 0, 0, 1, 1, 1, 1)   # every bit moves its phase's q, each case of previous and current bit occurs
DECISION_WARM_UP = 8
DECISION_STEP = 10e-12  # within 2 ps of a 5 ps step
LADDER_STEP = 40e-12
DECISION_LADDER_EDGES = 28
DECISION_LADDER_CHANGE = 16.5   # UI from the start to the second ladder
SOURCE_OHM = 500.0     # input stage output resistance
SETTLE_UI = 4          # a phase decides again four UI later

# The kit's Liberty gives dfxtp_1 a setup of 0.26 ns at ss, 100 C and 1.60 V with 10 ps edges, and 0.27 ns
# with the 100 ps edges of mux_sr's q. The slowest library corner stands for every corner.
CAPTURE_SETUP = 0.3e-9
CAPTURE_FLOOR = 1.0    # UI after its CKS edge before which a capture edge still takes the phase's previous bit
CAPTURE_REACH = 4.0    # UI after its CKS edge by which the capture must have come

SHIFT_LEAD = 20        # UI of strobe before the aggressor edge
SHIFT_SPAN = 12        # UI of CKS edges kept after each aggressor edge
SHIFT_TAIL = 1         # UI simulated past the last window, so an edge delayed past its end keeps its partner

# MAXIMUM STEPS, IN UI
CLOCK_STEP = 0.04
SHIFT_STEP = 0.04


# DECK EDITS

def with_control(text, lines):
    """Deck text with its control section replaced by lines."""
    head, found, _ = text.partition("\n.option klu\n")
    if not found:
        raise ValueError("the deck has no '.option klu' line ahead of its control section")
    return "\n".join([head, ".option klu", ".control", "set num_threads=1", *lines, ".endc", ".end", ""])


def code_controls(port, schedule, vdd, width=6, edge=100e-12):
    """Control points of each bit of a code that follows a schedule of (time, code), the first at time 0."""
    controls = {}
    for b in range(width):
        levels = [vdd * lane.code_bits(code, width)[b] for _, code in schedule]
        points = [(0.0, levels[0])]
        for (t, _), before, after in zip(schedule[1:], levels[:-1], levels[1:]):
            points += [(t, before), (t + edge, after)]
        controls[f"{port}{b}"] = points
    return controls


# WAVEFORM MEASUREMENTS

def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise ValueError(f"time and value must be equal 1-D arrays ({time.shape} and {value.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    return time, value


def window(time, value, begin, length, dt, baseline=0.0):
    """value - baseline sampled every dt from begin for length seconds."""
    time, value = _check_waveform(time, value)
    if not (dt > 0 and length > 0):
        raise ValueError(f"dt and length must be positive, not {dt} and {length}")
    count = int(round(length / dt))
    instants = begin + dt * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"the window [{begin:.6g}, {instants[-1]:.6g}] s leaves the time axis")
    return np.interp(instants, time, value) - baseline


def cursor_delay(rise, fall, dt):
    """Delay of the main cursor from launch: the peak of the rising pulse minus the falling one, between samples."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 1 or rise.shape != fall.shape or rise.size < 3:
        raise ValueError(f"the pulses must be equal 1-D arrays of at least three samples ({rise.shape} and {fall.shape})")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise ValueError("a pulse holds NaN or inf")
    if not dt > 0:
        raise ValueError(f"dt must be positive, not {dt}")
    swing = rise - fall
    peak = int(np.argmax(swing))
    if swing[peak] <= 0:
        raise ValueError("the pulses have no positive swing: a swapped or missing edge")
    if peak in (0, swing.size - 1):
        raise ValueError("the pulse peak sits at the end of its window")

    # Parabola through the three samples around the peak
    left, middle, right = swing[peak - 1:peak + 2]
    curvature = left - 2 * middle + right
    shift = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return float((peak + shift) * dt)


def larger_response(*candidates):
    """The candidate whose rise and fall responses reach furthest from zero, for the worst victim level."""
    if not candidates:
        raise ValueError("no responses given")
    reach = []
    for rise, fall, *_ in candidates:
        rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
        if rise.size == 0 or fall.size == 0 or not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
            raise ValueError("a response is empty or holds NaN or inf")
        reach.append(np.abs(rise).max() + np.abs(fall).max())
    return candidates[int(np.argmax(reach))]


def rising_edges(time, by_phase, level):
    """Rising crossings of every phase's clock, as (time, phase) in time order."""
    edges = [(float(t), k) for k, value in by_phase.items() for t in waveform.crossings(time, value, level, "rise")]
    return sorted(edges)


def clock_settle(code):
    """UI from a change to code until its CKS edges are settled (see CLOCK_SETTLE)."""
    base, slope = CLOCK_SETTLE
    return base + slope * code / 127


def clock_schedule(settles, first_launch, ui):
    """Code changes (s) and strobe edges of a clock run that times CLOCK_KEPT edges at each code.

    The first code holds for CLOCK_LEAD, and every later one for its settle (UI), its kept edges and one UI to
    spare. The strobe runs on through the last code's time.
    """
    if len(settles) < 1 or not ui > 0:
        raise ValueError("a clock run needs at least one code and a positive ui")
    changes = []
    edges = CLOCK_LEAD
    for settle in settles[1:]:
        changes.append(first_launch + edges * ui)
        edges += int(np.ceil(settle + CLOCK_KEPT + 1))
    return changes, edges


def anchored_delays(anchor_codes, anchors, codes, curve, tolerance=CURVE_SCALE):
    """Whole-lane delays at the anchor codes, with the curve of the clock path alone between them.

    The curve is scaled so that it meets both anchors; its span and the anchors' must agree within tolerance,
    so that only the shape is taken from the clock path alone.
    """
    anchor_codes, codes = list(anchor_codes), list(codes)
    anchors = np.asarray(anchors, dtype=float)
    curve = np.asarray(curve, dtype=float)
    if len(anchor_codes) != 2 or anchors.shape != (2,) or curve.shape != (len(codes),):
        raise ValueError("two anchors, and one curve delay a code, are needed")
    if not (np.all(np.isfinite(anchors)) and np.all(np.isfinite(curve))):
        raise ValueError("the delays hold NaN or inf")
    missing = [code for code in anchor_codes if code not in codes]
    if missing:
        raise ValueError(f"the curve has no delay at anchor codes {missing}")
    first, last = (curve[codes.index(code)] for code in anchor_codes)
    if last == first or anchors[1] == anchors[0]:
        raise ValueError("the anchors span no delay")
    scale = (anchors[1] - anchors[0]) / (last - first)
    if abs(scale - 1) > tolerance:
        raise ValueError(f"the whole lane spans {scale:.3f} times the delay of the clock path alone between "
                         f"codes {anchor_codes[0]} and {anchor_codes[1]}")
    return anchors[0] + scale * (curve - first)


def clock_trim(lane_text):
    """The lane top with only the clock path: instances of CLOCK_CELLS and the strobe pads' terminations, and
    the passives that touch only their nets or the top's ports."""
    ports, body = lane.subckt_body(lane_text, "lane")
    kept, dropped = [], []
    for line in body:
        words = line.split()
        name = words[0]
        if name[0].lower() == "x":
            cell = words[-1]
            strobe_pad = cell == "termination" and words[1] in ("dqs", "dqsb")
            (kept if cell in CLOCK_CELLS or strobe_pad else dropped).append(line)
    nets = set(ports) | {net for line in kept for net in line.split()[1:-1]}
    names = [line.split()[0] for line in dropped]
    for line in body:
        words = line.split()
        if words[0][0].lower() in "rcl" and not set(words[1:3]) <= nets:
            names.append(words[0])
    return lane.Trim("lane_clock", drop=tuple(names))


def clock_delays(cks_edges, first_launch, ui, changes, codes, settles, end, skip=CLOCK_SKIP, spread=CLOCK_SPREAD):
    """Mean delay from each strobe launch to the CKS edge it fires, for each code of a schedule.

    The strobe launches edge j at first_launch + j * ui, and CKS edge i, a (time, phase) pair, belongs to launch
    i + LOST_LAUNCHES. Code n holds from changes[n - 1] (0 for the first) to changes[n] (end for the last).
    Edges within settles[n] (s) after a change, and the first `skip` edges, are dropped. Of the rest, the last
    whole turns of the four phases are averaged, and every one of them must lie within spread of that mean.
    """
    times = np.array([t for t, _ in cks_edges], dtype=float)
    phases = np.array([k for _, k in cks_edges], dtype=int)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("no CKS edges, or edges of NaN or inf")
    if np.any(np.diff(times) <= 0):
        raise ValueError("CKS edges are not in time order")
    if len(changes) != len(codes) - 1 or len(settles) != len(codes):
        raise ValueError(f"{len(changes)} code changes and {len(settles)} settles for {len(codes)} codes")
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui}")

    delays = times - (first_launch + ui * (np.arange(times.size) + LOST_LAUNCHES))
    if np.any(delays <= 0):
        raise ValueError("a CKS edge comes before its strobe launch: edges were lost or added")
    kept = np.arange(times.size) >= skip
    bounds = [-np.inf, *changes, end]
    result = []
    for n, code in enumerate(codes):
        begin = bounds[n] + (settles[n] if n else 0.0)
        inside = np.flatnonzero(kept & (times > begin) & (times < bounds[n + 1]))
        if inside.size < CLOCK_KEPT:
            raise ValueError(f"code {code}: {inside.size} CKS edges in its window, at least {CLOCK_KEPT} are needed")
        timed = inside[-(inside.size // PHASE_COUNT) * PHASE_COUNT:]
        if np.any(np.bincount(phases[timed], minlength=PHASE_COUNT) != timed.size // PHASE_COUNT):
            raise ValueError(f"code {code}: the timed CKS edges do not take the four phases in turn")
        mean = delays[timed].mean()
        if np.abs(delays[timed] - mean).max() > spread:
            raise ValueError(f"code {code}: a timed CKS edge lies {np.abs(delays[timed] - mean).max() * 1e12:.3g} ps "
                             "from the mean, so the delay had not settled")
        result.append(float(mean))
    return np.array(result)


def check_spacing(cks_edges, ui, longest):
    """Raise unless consecutive CKS edges lie at least half a UI and at most longest apart.

    A code change moves the edges by the delay step, but a pulse that the strobe path cuts or loses while the
    code changes shows as a short gap, or as a gap two UI longer, and slips the pairing of every later edge.
    """
    times = np.array([t for t, _ in cks_edges], dtype=float)
    gaps = np.diff(times) / ui
    short, long = np.flatnonzero(gaps < 0.5), np.flatnonzero(gaps > longest / ui)
    if short.size or long.size:
        n = int(min(np.concatenate((short, long))))
        raise ValueError(f"CKS edges {n} and {n + 1} lie {gaps[n]:.2f} UI apart: the strobe path cut or lost a "
                         f"pulse at {times[n] * 1e9:.3f} ns")


def check_turns(cks_edges, first=FIRST_PHASE):
    """Raise unless the CKS edges start at phase first and take the phases in turn, so none was lost or added."""
    phases = [k for _, k in cks_edges]
    if not phases:
        raise ValueError("no CKS edges")
    if phases[0] != first:
        raise ValueError(f"the first CKS edge is phase {phases[0]}, not {first}: the divider left reset otherwise")
    broken = [n for n in range(1, len(phases)) if phases[n] != (phases[n - 1] + 1) % PHASE_COUNT]
    if broken:
        raise ValueError(f"CKS edge {broken[0]} is phase {phases[broken[0]]} after phase {phases[broken[0] - 1]}: "
                         "an edge was lost or added")


def decision_delays(time, q_by_phase, cks_edges, bits, groups, vdd, ui, warm_up):
    """Worst delay from a CKS edge to its phase's q crossing vdd / 2, for each group of bits.

    groups[n] names the group of bit n (its input, say). Every bit past the warm-up must differ from its
    phase's previous bit. A decision whose q does not start from the previous bit, or does not reach the new
    one within SETTLE_UI, counts as infinite.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(time)):
        raise ValueError("time must be a finite, strictly increasing 1-D array")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if len(groups) != bits.size:
        raise ValueError(f"{len(groups)} groups for {bits.size} bits")
    if len(cks_edges) < bits.size:
        raise ValueError(f"{len(cks_edges)} CKS edges for {bits.size} bits")
    if not (vdd > 0 and ui > 0):
        raise ValueError("vdd and ui must be positive")
    for k, q in q_by_phase.items():
        if np.shape(q) != time.shape or not np.all(np.isfinite(q)):
            raise ValueError(f"q of phase {k} differs in shape from time or holds NaN or inf")

    worst = {}
    for n in range(warm_up, bits.size):
        t, k = cks_edges[n]
        if cks_edges[n - PHASE_COUNT][1] != k:
            raise ValueError(f"CKS edge {n} is phase {k}, not the phase of edge {n - 4}")
        if bits[n] == bits[n - PHASE_COUNT]:
            raise ValueError(f"bit {n} equals the previous bit of its phase, so q cannot show the decision")
        if k not in q_by_phase:
            raise ValueError(f"no q for phase {k}")
        q = np.asarray(q_by_phase[k], dtype=float)
        delay = np.inf
        started = (np.interp(t, time, q) > vdd / 2) == bool(bits[n - PHASE_COUNT])
        if started:
            edges = waveform.crossings(time, q, vdd / 2, "rise" if bits[n] else "fall")
            later = edges[(edges > t) & (edges < t + SETTLE_UI * ui)]
            if later.size:
                delay = float(later[0] - t)
        worst[groups[n]] = max(worst.get(groups[n], 0.0), delay)
    return worst


def _edges_past(cks_edges, count, warm_up):
    """(index, time, phase) of CKS edges warm_up to count - 1."""
    if len(cks_edges) < count:
        raise ValueError(f"{len(cks_edges)} CKS edges for {count} bits")
    if not (isinstance(warm_up, (int, np.integer)) and 1 <= warm_up < count):
        raise ValueError(f"warm_up must be a whole number from 1 to below {count}, not {warm_up}")
    times = np.array([t for t, _ in cks_edges], dtype=float)
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("CKS edges are not finite and in time order")
    return [(n, *cks_edges[n]) for n in range(warm_up, count)]


def comparator_delays(time, outputs, cks_edges, bits, groups, vdd, ui, warm_up):
    """Worst delay from a CKS edge to the selected comparator's falling output at vdd / 4, for each group of bits.

    outputs maps (phase, side) to the (outp, outn) waveforms. The previous bit selects side a after a 1 and b
    after a 0, and outn falls for a 1. A decision whose other output falls first, or that does not fall within
    DECIDE_WINDOW, counts as infinite.
    """
    time, _ = _check_waveform(time, np.zeros(np.shape(time)))
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    if len(groups) != bits.size:
        raise ValueError(f"{len(groups)} groups for {bits.size} bits")
    if not (vdd > 0 and ui > 0):
        raise ValueError("vdd and ui must be positive")
    worst = {}
    for n, t, k in _edges_past(cks_edges, bits.size, warm_up):
        side = "a" if bits[n - 1] else "b"
        if (k, side) not in outputs:
            raise ValueError(f"no outputs of comparator {k}{side}")
        outp, outn = (np.asarray(wave, dtype=float) for wave in outputs[(k, side)])
        if outp.shape != time.shape or outn.shape != time.shape:
            raise ValueError(f"the outputs of comparator {k}{side} differ in shape from time")
        right, wrong = (outn, outp) if bits[n] else (outp, outn)
        window = (t, t + DECIDE_WINDOW * ui)
        falls = [waveform.crossings(time, wave, vdd / 4, "fall") for wave in (right, wrong)]
        first = [edges[(edges > window[0]) & (edges < window[1])] for edges in falls]
        delay = np.inf
        if first[0].size and not (first[1].size and first[1][0] < first[0][0]):
            delay = float(first[0][0] - t)
        worst[groups[n]] = max(worst.get(groups[n], 0.0), delay)
    return worst


def cks_width(time, cks_by_phase, cks_edges, vdd, warm_up):
    """Shortest CKS pulse, rising to falling crossing of vdd / 2, of the edges past the warm-up.

    The strobe edge that ends a pulse fires the next CKS edge, so the last edge's pulse is left out.
    """
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    widths = []
    for _, t, k in _edges_past(cks_edges, len(cks_edges) - 1, warm_up):
        if k not in cks_by_phase:
            raise ValueError(f"no CKS waveform of phase {k}")
        falls = waveform.crossings(time, cks_by_phase[k], vdd / 2, "fall")
        falls = falls[falls > t]
        if falls.size == 0:
            raise ValueError(f"the CKS pulse of phase {k} at {t:.6g} s never falls")
        widths.append(falls[0] - t)
    return float(min(widths))


def capture_time(cks_edges, capture_edges, ui, warm_up):
    """Shortest time from a CKS edge to the retimer's capture of that phase's bit, past the warm-up.

    capture_edges maps each phase to the rising edges of the clock of the flop that takes its q. The capture is
    the first of them later than CAPTURE_FLOOR after the CKS edge, and must come within CAPTURE_REACH.
    """
    if not ui > 0:
        raise ValueError("ui must be positive")
    times = []
    for _, t, k in _edges_past(cks_edges, len(cks_edges), warm_up):
        if k not in capture_edges:
            raise ValueError(f"no capture clock of phase {k}")
        edges = np.asarray(capture_edges[k], dtype=float)
        later = edges[edges > t + CAPTURE_FLOOR * ui]
        if later.size == 0 or later[0] > t + CAPTURE_REACH * ui:
            raise ValueError(f"no capture of phase {k} within {CAPTURE_REACH:g} UI of the CKS edge at {t:.6g} s")
        times.append(later[0] - t)
    if len({k for _, _, k in _edges_past(cks_edges, len(cks_edges), warm_up)}) < PHASE_COUNT:
        raise ValueError("the timed CKS edges leave out a phase")
    return float(min(times))


def capture_clocks(netlist_text, cell="retimer"):
    """Clock net of the flop that takes each phase's q (port d0..d3) in the retimer."""
    _, body = lane.subckt_body(netlist_text, cell)
    clocks = {}
    for line in body:
        words = line.split("$")[0].split(";")[0].split()
        if words[0][0].lower() == "x" and "dfxtp" in words[-1] and len(words) > 3:
            for k in lane.PHASES:
                if words[2] == f"d{k}":
                    if k in clocks:
                        raise ValueError(f"two flops take d{k} in {cell}")
                    clocks[k] = words[1]
    if sorted(clocks) != list(lane.PHASES):
        raise ValueError(f"{cell} has no capture flop for d{sorted(set(lane.PHASES) - set(clocks))}")
    return clocks


def edge_shift(quiet, disturbed, launch, span):
    """(time after launch, shift) of every quiet-run CKS edge within span after launch.

    The shift is taken to the disturbed edge of the same phase nearest in time, which must lie within a quarter
    of that phase's period and serve no other quiet edge. Edges outside the window are not paired, so a run
    that ends between an edge and its twin does no harm.
    """
    for name, edges in (("quiet", quiet), ("disturbed", disturbed)):
        if not edges:
            raise ValueError(f"the {name} run has no CKS edges")
        times = np.array([t for t, _ in edges], dtype=float)
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0):
            raise ValueError(f"the {name} CKS edges are not finite and in time order")
    by_phase = {}
    for t, k in disturbed:
        by_phase.setdefault(k, []).append(t)
    by_phase = {k: np.array(times) for k, times in by_phase.items()}
    periods = {}
    for t, k in quiet:
        periods.setdefault(k, []).append(t)
    periods = {k: np.min(np.diff(times)) if len(times) > 1 else np.inf for k, times in periods.items()}

    pairs, used = [], set()
    for t, k in quiet:
        if not launch <= t < launch + span:
            continue
        if k not in by_phase:
            raise ValueError(f"phase {k} has no CKS edge in the disturbed run")
        times = by_phase[k]
        index = int(np.argmin(np.abs(times - t)))
        if abs(times[index] - t) >= periods[k] / 4:
            raise ValueError(f"the quiet CKS edge at {t:.6g} s has no disturbed partner within a quarter period")
        if (k, index) in used:
            raise ValueError(f"two quiet CKS edges of phase {k} pair with the edge at {times[index]:.6g} s")
        used.add((k, index))
        pairs.append((t - launch, times[index] - t))
    if len(pairs) < 2:
        raise ValueError(f"{len(pairs)} CKS edges fall within the window after the aggressor edge")
    return np.array(pairs)


def comparator_decisions(time, outp, outn, instants, span, vdd):
    """1 where outn falls below vdd / 4 within span after an instant and outp does not, 0 for the reverse, -1 otherwise.

    Both outputs dip to about 1 V before the latch resolves, so a crossing of vdd / 2 would not tell them apart.
    """
    time, outp = _check_waveform(time, outp)
    _, outn = _check_waveform(time, outn)
    decisions = []
    for t in instants:
        inside = (time >= t) & (time <= t + span)
        if not inside.any():
            raise ValueError(f"no samples within {span:.3g} s after {t:.6g} s")
        one, zero = outn[inside].min() < vdd / 4, outp[inside].min() < vdd / 4
        decisions.append(1 if one and not zero else 0 if zero and not one else -1)
    return np.array(decisions, dtype=int)


def ladder_crossing(votes):
    """Trim code at which comparators with shorted inputs stop deciding 1.

    votes maps each code to its decisions (1, 0, or -1 for none). The majority decision must fall from 1 to 0
    as the code rises. The crossing lies midway between the last code of 1s and the first of 0s, or on a code
    that splits its votes evenly.
    """
    majority = {}
    for code, decisions in votes.items():
        decisions = np.asarray(decisions)
        ones, zeros = np.count_nonzero(decisions == 1), np.count_nonzero(decisions == 0)
        if ones + zeros == 0:
            raise ValueError(f"trim code {code} never decided")
        majority[code] = 1.0 if ones > zeros else 0.0 if zeros > ones else 0.5
    codes = sorted(majority)
    values = [majority[code] for code in codes]
    if values[0] != 1.0 or values[-1] != 0.0:
        raise ValueError(f"codes {codes[0]} to {codes[-1]} do not straddle the offset")
    if any(later > earlier for earlier, later in zip(values, values[1:])):
        # A comparator that sits inside its own hysteresis one code past its first 0 splits its votes there.
        # On a ladder of whole codes that one split vote is counted as half a code of 1s.
        first_zero = min(code for code in codes if majority[code] == 0.0)
        stray = [code for code in codes if code > first_zero and majority[code] > 0.0]
        if codes != list(range(codes[0], codes[-1] + 1)) or stray != [first_zero + 1] or majority[stray[0]] != 0.5:
            raise ValueError(f"decisions do not fall as the code rises: {dict(zip(codes, values))}")
        return codes[0] - 0.5 + sum(values)
    last_one = max(code for code in codes if majority[code] == 1.0)
    first_zero = min(code for code in codes if majority[code] == 0.0)
    if first_zero - last_one > 2:
        raise ValueError(f"no code between {last_one} and {first_zero} was tried")
    ties = [code for code in codes if majority[code] == 0.5]
    return float(np.mean(ties)) if ties else (last_one + first_zero) / 2


# FRONT END WITH THE STROBE IDLE

@dataclass
class FrontEnd:
    level: float               # steady slicer input the run starts from
    pad: float                 # steady pad level
    common_mode: float         # steady slicer-input common mode
    pulse: np.ndarray          # isolated bit of the other value against that level, from its launch
    aggressor: tuple           # (rise at slicer, fall at slicer, rise at Vref, fall at Vref)
    debruijn_bits: np.ndarray = None
    debruijn_wave: np.ndarray = None
    vref_gain: float = None    # slicer-input V per V of Vref
    vref_step: float = None    # V of Vref per code


def nominal_vref_code(vddq):
    """Vref code at the pad midpoint of a nominal termination, where the front-end runs are made."""
    low = vddq * lane.DRIVER_OHM / (lane.DRIVER_OHM + TERMINATION_OHM)
    return characterise.vref_code((vddq + low) / 2, vddq)


def vref_figures(start, moved, code, other):
    """Gain and step of Vref from two operating points, each a dict of x (slicer input) and vref."""
    change = moved["vref"] - start["vref"]
    if change == 0 or other == code:
        raise ValueError("Vref did not move between the operating points")
    step = change / (other - code)
    gain = (moved["x"] - start["x"]) / change
    if not (step > 0 and gain < 0):
        raise ValueError(f"Vref step {step * 1e3:.3g} mV a code and gain {gain:.3g}: Vref must rise with its code "
                         "and lower the slicer input")
    return float(gain), float(step)


def front_end(corner, codes, ui, header, netlist, folder, start_high):
    """Aggressor edges on a steady level, then one isolated bit of the other value; from low, the de Bruijn run follows.

    The aggressors rest high, fall one UI after the start and rise AGGRESSOR_SPAN later. Every DQ edge is
    launched after both windows close, so no estimate of the trace delay is needed. The run from high also
    solves one operating point at a Vref code four codes away.
    """
    dt = ui / SAMPLES_PER_UI
    steady = int(start_high)
    lead = 1 + 2 * AGGRESSOR_SPAN
    bits = [steady] * lead + [1 - steady] + [steady] * (SPAN - 1)
    sequence = de_bruijn(ORDER)
    played = np.resize(sequence, 2 * sequence.size + 16)
    if not start_high:
        bits += list(played)
    neighbours = [1] + [0] * AGGRESSOR_SPAN + [1] * (len(bits) - 1 - AGGRESSOR_SPAN)
    fall, rise = START + ui, START + (1 + AGGRESSOR_SPAN) * ui

    name = "front_high" if start_high else "front_low"
    saves = ["v(dq)", "v(xlane.sp)", "v(xlane.sn)", "v(xlane.vref)"]
    stop = START + len(bits) * ui
    step = characterise.FRONT_END_STEP * ui
    stimulus = lane.Stimulus(bits, START, ui, strobe_first=0, strobe_edges=0, rst_release=1e-3, aggressor_bits=neighbours)
    text = lane.deck(name, corner, codes, stimulus, stop, saves, f"{name}.txt", header, netlist, step, lane.FRONT_END)
    other = codes.vref ^ (1 << VREF_BIT)
    if start_high:
        port = f"vvref_code{VREF_BIT}"
        text = with_control(text, ["set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                                   f"alter {port} dc = {corner.vdd * (other >> VREF_BIT & 1):g}", "op",
                                   f"wrdata {name}_op.txt " + " ".join(saves),
                                   f"alter {port} dc = {corner.vdd * (codes.vref >> VREF_BIT & 1):g}",
                                   "save " + " ".join(saves), f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                                   f"wrdata {name}.txt " + " ".join(saves)])
    ngspice.run(text, folder, name)
    table = waveform.read_table(folder / f"{name}.txt")
    time = table["time"]
    x = table["v(xlane.sp)"] - table["v(xlane.sn)"]
    vref = table["v(xlane.vref)"]

    level = float(x[0])
    responses = [window(time, wave, edge, AGGRESSOR_SPAN * ui, dt, np.interp(edge - dt, time, wave))
                 for wave in (x, vref) for edge in (rise, fall)]
    common = float(table["v(xlane.sp)"][0] + table["v(xlane.sn)"][0]) / 2
    result = FrontEnd(level=level, pad=float(table["v(dq)"][0]), common_mode=common,
                      pulse=window(time, x, START + lead * ui, SPAN * ui, dt, level), aggressor=tuple(responses))
    if start_high:
        point = waveform.read_table(folder / f"{name}_op.txt")
        moved = {"x": float(point["v(xlane.sp)"][0] - point["v(xlane.sn)"][0]), "vref": float(point["v(xlane.vref)"][0])}
        result.vref_gain, result.vref_step = vref_figures({"x": level, "vref": float(vref[0])}, moved, codes.vref, other)
    else:
        result.debruijn_bits = played
        result.debruijn_wave = window(time, x, START + (lead + SPAN) * ui, played.size * ui, dt)
    return result


# CLOCK PATH AND SYSTEMATIC OFFSET

@dataclass
class ClockPath:
    codes: np.ndarray
    delays: np.ndarray         # strobe launch to CKS edge at each code
    crossing: float            # trim code where a comparator with shorted inputs stops deciding 1
    common_mode: float         # slicer input with cal_short set


def clock_stimulus(corner, ui, codes, settles):
    """Strobe and delay-code schedule of a clock run: (stimulus, changes, stop).

    The run stops when the strobe's end reaches the die, so every CKS edge it holds was timed under a loaded
    clock rail.
    """
    first_launch = START + 1.5 * ui
    changes, edges = clock_schedule(settles, first_launch, ui)
    stimulus = lane.Stimulus([1] * (edges + 4), START, ui, strobe_first=1, strobe_edges=edges, rst_release=START)
    stimulus.controls = code_controls("delay_code", [(0.0, codes[0])] + list(zip(changes, codes[1:])), corner.vdd,
                                      width=DELAY_BITS)
    stop = stimulus.first_edge + (edges + TRACE_ALLOWANCE) * ui
    return stimulus, changes, stop


def clock_run(name, corner, ui, header, netlist, folder, codes, stimulus, stop, saves, trim=None):
    """Run a clock deck; returns its table and its CKS edges, checked to take the phases in turn."""
    text = lane.deck(name, corner, lane.Codes(delay=codes[0]), stimulus, stop, saves, f"{name}.txt", header, netlist,
                     CLOCK_STEP * ui, trim)
    ngspice.run(text, folder, name)
    table = waveform.read_table(folder / f"{name}.txt")
    cks = rising_edges(table["time"], {k: table[cks] for k, cks in enumerate(characterise.CKS)}, corner.vdd / 2)
    try:
        check_turns(cks)
    except ValueError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from None
    return table, cks


def clock_path(corner, ui, header, netlist, folder, codes=ANCHOR_CODES):
    """Strobe launch to CKS edge at the anchor codes, and the comparators' systematic offset, in one run.

    The delay code changes with the trim ladder. DQ idles and cal_short is set, so every comparator decides on
    its own offset against the ladder in force.
    """
    settles = [0.0] + [ANCHOR_SETTLE] * (len(codes) - 1)
    stimulus, changes, stop = clock_stimulus(corner, ui, codes, settles)
    ladder_change = changes[0]
    # ngspice found no operating point with every comparator's inputs shorted at its threshold code, so
    # cal_short rises after it, long before the first vote
    stimulus.controls["cal_short"] = [(0.0, 0.0), (CAL_SHORT_RISE, 0.0), (CAL_SHORT_RISE + 100e-12, corner.vdd)]
    for (k, side), code in LADDERS[0].items():
        schedule = [(0.0, code), (ladder_change, LADDERS[1][(k, side)])]
        stimulus.controls |= code_controls(f"trim{k}{side}", schedule, corner.vdd)
    outputs = [f"v(xlane.{side}{k}{end})" for k in lane.PHASES for side in lane.SIDES for end in "pn"]
    saves = characterise.CKS + characterise.SLICER_IN + outputs
    # The whole lane stays. A comparator at the threshold code decides on microvolts of vss_die, and without the
    # retimer's later ranks one vote there moved at ff.
    table, cks = clock_run("clock", corner, ui, header, netlist, folder, codes, stimulus, stop, saves)
    time = table["time"]
    delays = clock_delays(cks, stimulus.first_edge, ui, changes, codes, [settle * ui for settle in settles], stop)

    # OFFSET LADDER
    votes = {}
    for n, (t, k) in enumerate(cks):
        if n < CLOCK_SKIP or ladder_change <= t < ladder_change + LADDER_SETTLE * ui:
            continue
        ladder = LADDERS[0] if t < ladder_change else LADDERS[1]
        for side in lane.SIDES:
            decision = comparator_decisions(time, table[f"v(xlane.{side}{k}p)"], table[f"v(xlane.{side}{k}n)"],
                                            [t], DECIDE_WINDOW * ui, corner.vdd)[0]
            votes.setdefault(ladder[(k, side)], []).append(decision)
    held = time > stimulus.first_edge + CLOCK_LEAD * ui
    common = float(np.mean((table["v(xlane.sp)"][held] + table["v(xlane.sn)"][held]) / 2))
    return ClockPath(np.array(codes), delays, ladder_crossing(votes), common)


def clock_curve(corner, ui, header, netlist, folder, codes=CLOCK_CODES):
    """Strobe launch to CKS edge at every code, on the lane top trimmed to its clock path."""
    settles = [clock_settle(code) for code in codes]
    stimulus, changes, stop = clock_stimulus(corner, ui, codes, settles)
    _, cks = clock_run("clock_curve", corner, ui, header, netlist, folder, codes, stimulus, stop, characterise.CKS,
                       clock_trim(lane.LANE.read_text()))
    try:
        check_spacing(cks, ui, CURVE_GAP * ui)
    except ValueError as error:
        raise ngspice.SimulationError(f"clock_curve: {error}") from None
    return clock_delays(cks, stimulus.first_edge, ui, changes, codes, [settle * ui for settle in settles], stop)


# DECISION TIME

def _decision_deck(corner, header, netlist, ui, edges, trims, common_mode, points, stop, table, saves, step):
    first_edge = START + 0.5 * ui
    dqs, dqsb = lane.strobe_pwl(first_edge, edges, ui, corner.vddq)
    lines = ["* decision time", f'.include "{header}"', f'.include "{netlist}"', "",
             "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", ""]

    lines.append("* STROBE FROM THE DRAM DRIVERS")
    for name, wave in (("dqs", dqs), ("dqsb", dqsb)):
        lines += [f"Vdram_{name} {name}_src 0 {lane.pwl(wave)}", f"Rdram_{name} {name}_src {name} {lane.DRIVER_OHM:g}",
                  f"Cpad_{name} {name} 0 200f", f"Xterm_{name} {name} odt_en vddq 0 termination"]

    lines.append("* CONTROLS")
    text = Path(netlist).read_text()
    delay_ports = strobe_delay_nets(text)
    controls = {"odt_en": 1, "ai_en": 1, "force_en": 0, "force_sel": 0, "flush_ck": 0, "flush_en": 0}
    controls |= {net: 0 for net in delay_ports if net.startswith("delay_code") or net == "rate"}
    sources = {port: f"{corner.vdd * bit:g}" for port, bit in controls.items()}
    for (k, side), schedule in trims.items():
        bits = code_controls(f"trim{k}{side}", [(0.0, schedule)] if np.isscalar(schedule) else schedule, corner.vdd)
        sources |= {port: lane.pwl(wave) for port, wave in bits.items()}
    for port, source in sources.items():
        lines += [f"V{port} {port}_set 0 {source}", f"R{port} {port}_set {port} {lane.CONTROL_OHM:g}"]
    lines += [f"Vrst rst_set 0 {lane.pwl([(0, corner.vdd), (START, corner.vdd), (START + 100e-12, 0)])}",
              f"Rrst rst_set rst {lane.CONTROL_OHM:g}"]

    lines.append("* SLICER INPUT FROM THE INPUT STAGE OUTPUT RESISTANCE")
    for name, sign in (("inp", 1), ("inn", -1)):
        wave = [(t, common_mode + sign * v / 2) for t, v in points]
        lines += [f"V{name} {name}_set 0 {lane.pwl(wave)}", f"R{name} {name}_set {name} {SOURCE_OHM:g}"]

    lines.append("* CLOCK PATH ON ITS OWN RAIL, AS IN THE LANE")
    lines += ["Xrail vdd vdd_clk 0 clock_rail",
              "Xstrobe dqs dqsb ck_rx ckb_rx vdd_clk 0 strobe_rx",
              "Xdelay " + " ".join(delay_ports) + " strobe_delay",
              "Xdivider ck ckb flush_ck flush_en ph0 ph90 ph180 ph270 rst vdd_clk 0 iq_divider",
              "Xphases ck ckb ph0 ph90 ph180 ph270 ckl0 ckl1 ckl2 ckl3 cks0 cks1 cks2 cks3 vdd_clk 0 phase_gen"]

    lines.append("* SLICERS, MUXES AND THE RETIMER'S INPUT RANK AS IN THE LANE")
    for k in lane.PHASES:
        for side in lane.SIDES:
            ports = " ".join(f"trim{k}{side}{b}" for b in range(6))
            lines.append(f"Xslicer{k}{side} inp inn ckl{k} cks{k} ai_en {ports} {side}{k}p {side}{k}n vdd 0 strongarm")
        lines.append(f"Xmux{k} a{k}p a{k}n b{k}p b{k}n d{(k - 1) % 4} force_en force_sel rst d{k} db{k} vdd 0 mux_sr")
        lines += [f"Cwire_{side}{k}{end} {side}{k}{end} 0 {lane.ROUTE_TO_MUX}" for side in lane.SIDES for end in "pn"]
    instance, cell, keep = lane.RETIMER_INPUT
    lines += lane.partial_cell(text, cell, "retimer_input", keep)
    lines.append(f"{instance} d0 d1 d2 d3 ph0 ph90 ph180 ph270 rst q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd 0 retimer_input")

    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "save " + " ".join(saves), f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {table} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def strobe_delay_nets(netlist_text):
    """Nets of the strobe_delay instance in a block deck, in its port order: code bits and rate held at zero, and
    the supply from the clock rail."""
    ports, _ = lane.subckt_body(netlist_text, "strobe_delay")
    fixed = {"ck_in": "ck_rx", "ckb_in": "ckb_rx", "ck": "ck", "ckb": "ckb", "vdd": "vdd_clk", "vss": "0", "rate": "rate"}
    nets = []
    for port in ports:
        if port in fixed:
            nets.append(fixed[port])
        elif port.startswith("code") and port[4:].isdigit():
            nets.append(f"delay_{port}")
        else:
            raise ValueError(f"strobe_delay has a port {port!r} that the block decks cannot connect")
    return nets


def decision_pattern(inputs=DECISION_INPUTS, warm_up=DECISION_WARM_UP):
    """Bits and the signed input of each (None in the warm-up): idle ones, then one block per input, largest first."""
    bits = [1] * warm_up
    signed = [None] * warm_up
    for size in inputs:
        bits += DECISION_BLOCK
        signed += [size * (2 * bit - 1) for bit in DECISION_BLOCK]
    return np.array(bits, dtype=np.uint8), signed


@dataclass
class Decision:
    inputs: np.ndarray         # signed input against the selected comparator's threshold
    delays: np.ndarray         # worst CKS edge to q at each input
    comparator: np.ndarray     # worst CKS edge to the selected comparator's output at each input
    crossing: float            # trim code where a comparator stops deciding 1 at this common mode
    cks_width: float
    capture: float             # shortest CKS edge to the retimer's capture edge of the same bit


def decision_time(corner, ui, lsb, crossing, common_mode, header, netlist, folder, inputs=DECISION_INPUTS):
    """Worst delays through comparator, mux and latch at each signed input against the selected comparator's
    threshold, with the two deadlines they must meet: CKS falling and the retimer's capture.

    A short run first finds this deck's own offset with two trim ladders around the crossing code of
    calibration, and places the data half a UI from each CKS edge.
    """
    phases = {k: f"v(cks{k})" for k in lane.PHASES}
    outputs = [f"v({side}{k}{end})" for k in lane.PHASES for side in lane.SIDES for end in "pn"]
    saves = [*phases.values(), *(f"v(d{k})" for k in lane.PHASES), *outputs]
    clocks = capture_clocks(Path(netlist).read_text(), lane.RETIMER_INPUT[1])
    instance = lane.RETIMER_INPUT[0].lower()
    capture_saves = sorted({f"v({instance}.{net})" for net in clocks.values()})

    # LADDERS AND LATENCY
    base = int(np.clip(round(crossing) - 8, 0, 48))
    change = START + DECISION_LADDER_CHANGE * ui
    ladders = [{(k, side): base + offset + 2 * k + (side == "b") for k in lane.PHASES for side in lane.SIDES}
               for offset in (0, 8)]
    trims = {key: [(0.0, ladders[0][key]), (change, ladders[1][key])] for key in ladders[0]}
    edges = DECISION_LADDER_EDGES
    stop = START + (edges + 4) * ui
    text = _decision_deck(corner, header, netlist, ui, edges, trims, common_mode, [(0.0, 0.0)], stop, "ladder.txt",
                          saves, LADDER_STEP)
    ngspice.run(text, folder, "ladder")
    table = waveform.read_table(folder / "ladder.txt")
    cks = rising_edges(table["time"], {k: table[name] for k, name in phases.items()}, corner.vdd / 2)
    if len(cks) != edges - LOST_LAUNCHES:
        raise ngspice.SimulationError(f"ladder: {len(cks)} CKS edges for {edges} strobe edges")
    launches = START + 0.5 * ui + ui * (np.arange(len(cks)) + LOST_LAUNCHES)
    latency = float(np.mean([t for t, _ in cks] - launches))
    votes = {}
    for t, k in cks[PHASE_COUNT:]:
        if change <= t < change + 2 * ui:
            continue
        ladder = ladders[0] if t < change else ladders[1]
        for side in lane.SIDES:
            decision = comparator_decisions(table["time"], table[f"v({side}{k}p)"], table[f"v({side}{k}n)"], [t],
                                            DECIDE_WINDOW * ui, corner.vdd)[0]
            votes.setdefault(ladder[(k, side)], []).append(decision)
    own = ladder_crossing(votes)

    # DECISIONS, EACH BIT AT ITS COMPARATOR'S THRESHOLD PLUS OR MINUS THE INPUT
    # prev = 1 selects the a comparator
    trims = {(k, side): 32 if side == "a" else 31 for k in lane.PHASES for side in lane.SIDES}
    thresholds = {side: (trims[(0, side)] - own) * lsb for side in lane.SIDES}
    bits, signed = decision_pattern(inputs)
    instants = START + 0.5 * ui + ui * (np.arange(bits.size) + LOST_LAUNCHES) + latency
    level = [thresholds["a"] + inputs[0]]
    for n in range(1, bits.size):
        value = signed[n] if signed[n] is not None else inputs[0]
        level.append(thresholds["a" if bits[n - 1] else "b"] + value)
    points = [(0.0, level[0])]
    for n in range(1, bits.size):
        t = instants[n] - 0.5 * ui
        points += [(t - 25e-12, level[n - 1]), (t + 25e-12, level[n])]
    edges = bits.size + LOST_LAUNCHES
    stop = instants[-1] + 2 * ui
    text = _decision_deck(corner, header, netlist, ui, edges, trims, common_mode, points, stop, "decision.txt",
                          saves + capture_saves, DECISION_STEP)
    ngspice.run(text, folder, "decision")
    table = waveform.read_table(folder / "decision.txt")
    time = table["time"]

    cks = rising_edges(time, {k: table[name] for k, name in phases.items()}, corner.vdd / 2)
    worst = decision_delays(time, {k: table[f"v(d{k})"] for k in lane.PHASES}, cks, bits, signed, corner.vdd, ui,
                            DECISION_WARM_UP)
    resolved = comparator_delays(time, {(k, side): (table[f"v({side}{k}p)"], table[f"v({side}{k}n)"])
                                        for k in lane.PHASES for side in lane.SIDES},
                                 cks, bits, signed, corner.vdd, ui, DECISION_WARM_UP)

    # DEADLINES
    # The retimer's clocks stop with the strobe, so the last bits are never captured and are not timed
    decided = cks[:bits.size]
    width = cks_width(time, {k: table[name] for k, name in phases.items()}, decided, corner.vdd, DECISION_WARM_UP)
    captured = [edge for edge in decided if edge[0] + CAPTURE_REACH * ui <= cks[-1][0]]
    capture = {k: waveform.crossings(time, table[f"v({instance}.{net})"], corner.vdd / 2, "rise")
               for k, net in clocks.items()}
    capture = capture_time(captured, capture, ui, DECISION_WARM_UP)
    values = sorted(worst)
    return Decision(np.array(values), np.array([worst[value] for value in values]),
                    np.array([resolved[value] for value in values]), own, width, capture)


# CKS EDGE SHIFT FROM THE AGGRESSORS

def cks_shift(corner, codes, ui, header, netlist, folder):
    """Shift of every CKS edge after one falling and one rising edge of all aggressors, against a quiet run.

    DQ idles high and the strobe runs at the given codes, so only the supply moves the clock path. Returns the
    (time after the edge, shift) rows of the rising edge, then of the falling one.
    """
    fall = START + SHIFT_LEAD * ui
    rise = fall + SHIFT_SPAN * ui
    stop = rise + SHIFT_SPAN * ui
    edges = int(np.ceil((stop - START) / ui))
    bits = [1] * (edges + 2)
    neighbours = [1] * SHIFT_LEAD + [0] * SHIFT_SPAN + [1] * (len(bits) - SHIFT_LEAD - SHIFT_SPAN)

    def run(name, aggressor_bits):
        stimulus = lane.Stimulus(bits, START, ui, strobe_first=0, strobe_edges=edges, rst_release=START,
                                 aggressor_bits=aggressor_bits)
        ngspice.run(lane.deck(name, corner, codes, stimulus, stop + SHIFT_TAIL * ui, characterise.CKS, f"{name}.txt",
                              header, netlist, SHIFT_STEP * ui), folder, name)
        table = waveform.read_table(folder / f"{name}.txt")
        return rising_edges(table["time"], {k: table[cks] for k, cks in enumerate(characterise.CKS)}, corner.vdd / 2)

    with ThreadPoolExecutor(max_workers=2) as pool:
        quiet = pool.submit(run, "shift_quiet", None)
        disturbed = pool.submit(run, "shift", neighbours)
        quiet, disturbed = quiet.result(), disturbed.result()
    return edge_shift(quiet, disturbed, rise, SHIFT_SPAN * ui), edge_shift(quiet, disturbed, fall, SHIFT_SPAN * ui)


# ALL BLOCK FIGURES

def block_figures(corner, ui, header, netlist, folder, boost=0):
    """Every transistor figure the model takes except the CKS shift, which waits for the trained delay code."""
    dt = ui / SAMPLES_PER_UI
    codes = lane.Codes(vref=nominal_vref_code(corner.vddq), boost=boost)
    with ThreadPoolExecutor(max_workers=3) as pool:
        clock = pool.submit(clock_path, corner, ui, header, netlist, folder)
        low = pool.submit(front_end, corner, codes, ui, header, netlist, folder, False)
        high = pool.submit(front_end, corner, codes, ui, header, netlist, folder, True)
        curve = pool.submit(clock_curve, corner, ui, header, netlist, folder)

        # The DAC step and the decision runs sit at the common mode of live data, midway between the levels
        low, high = low.result(), high.result()
        common = (low.common_mode + high.common_mode) / 2
        lsb, _ = pool.submit(characterise.dac_step, corner, common, header, netlist, folder, *DAC_CODES,
                             cycles=DAC_CYCLES, span=DAC_SPAN).result()
        clock = clock.result()
        clock_delay = anchored_delays(clock.codes, clock.delays, CLOCK_CODES, curve.result())
        decision = pool.submit(decision_time, corner, ui, lsb, clock.crossing, common, header, netlist,
                               folder).result()

    # The search floors at the calibration crossing, which the input stage sets about half an LSB above the
    # live one, so the trimmed code lies between crossing - 1 and crossing. The residual is the larger end
    # of that interval against the live crossing.
    offset = (trim.ZERO_CODE - clock.crossing) * lsb
    residual = (0.5 + abs(clock.crossing - decision.crossing - 0.5)) * lsb
    aggressor = larger_response(low.aggressor, high.aggressor)
    return BlockFigures(
        corner=corner.name, ui=ui, vdd=corner.vdd, dt=dt, boost=boost, vref_code=codes.vref,
        vref_gain=high.vref_gain, vref_step=high.vref_step,
        pulse_rise=low.pulse, pulse_fall=high.pulse, level_high=high.level, level_low=low.level,
        debruijn_bits=low.debruijn_bits, debruijn_wave=low.debruijn_wave,
        cursor_delay=cursor_delay(low.pulse, high.pulse, dt),
        decision_input=decision.inputs, decision_delay=decision.delays, comparator_delay=decision.comparator,
        cks_width=decision.cks_width, capture_deadline=decision.capture - CAPTURE_SETUP,
        lsb=lsb, offset=offset, residual=residual,
        clock_codes=np.array(CLOCK_CODES), clock_delay=clock_delay,
        aggressor_dt=dt, aggressor_rise_slicer=aggressor[0], aggressor_fall_slicer=aggressor[1],
        aggressor_rise_vref=aggressor[2], aggressor_fall_vref=aggressor[3])
