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
CLOCK_CODES = (0, 32, 63)
CLOCK_SEGMENT = 10     # UI per delay code on the CKS side
CLOCK_SETTLE = 6       # UI after a code change, longer than the on-die clock path at ss (5.5 UI at code 63)
CLOCK_LEAD = 24        # UI from the first strobe launch to the first code change
CLOCK_SKIP = 6         # CKS edges dropped at the start, while the strobe trace leaves its idle level
TRACE_ALLOWANCE = 16   # UI for the last strobe edges to cross the trace and the clock path

# With cal_short set, the eight comparators sit at eight trim codes, so those below the systematic offset decide 1
# and those above decide 0. The clock run holds one ladder per segment and covers codes 22 to 37.
LADDERS = ({(k, side): 26 + 2 * k + (side == "b") for k in lane.PHASES for side in lane.SIDES},
           {(k, side): (22 if side == "a" else 34) + k for k in lane.PHASES for side in lane.SIDES})
DECIDE_WINDOW = 1.5    # UI after CKS in which an output must fall

DAC_CYCLES = 80
DAC_SPAN = 0.15        # V, the differential ramp runs from -span to +span, 3.8 mV a cycle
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

SHIFT_LEAD = 20        # UI of strobe before the aggressor edge
SHIFT_SPAN = 12        # UI of CKS edges kept after each aggressor edge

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


def clock_delays(cks_times, first_launch, ui, changes, codes, settle, skip):
    """Mean delay from each strobe launch to the CKS edge it fires, for each code of a schedule.

    The strobe launches edge j at first_launch + j * ui, and CKS edge i belongs to launch i + LOST_LAUNCHES.
    Code n holds from changes[n - 1] (0 for the first) to changes[n]. Edges within settle seconds after a
    change, and the first `skip` edges, are dropped.
    """
    cks_times = np.asarray(cks_times, dtype=float)
    if cks_times.ndim != 1 or cks_times.size == 0 or not np.all(np.isfinite(cks_times)):
        raise ValueError("no CKS edges, or edges of NaN or inf")
    if np.any(np.diff(cks_times) <= 0):
        raise ValueError("CKS edges are not in time order")
    if len(changes) != len(codes) - 1:
        raise ValueError(f"{len(changes)} code changes for {len(codes)} codes")
    if not ui > 0:
        raise ValueError(f"ui must be positive, not {ui}")

    delays = cks_times - (first_launch + ui * (np.arange(cks_times.size) + LOST_LAUNCHES))
    kept = np.arange(cks_times.size) >= skip
    bounds = [-np.inf, *changes, np.inf]
    result = []
    for n, code in enumerate(codes):
        begin = bounds[n] + (settle if n else 0.0)
        inside = kept & (cks_times > begin) & (cks_times < bounds[n + 1])
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"code {code}: {np.count_nonzero(inside)} CKS edges in its window, at least 2 are needed")
        result.append(float(delays[inside].mean()))
    if np.any(np.array(result) <= 0):
        raise ValueError("a CKS edge comes before its strobe launch: edges were lost or added")
    return np.array(result)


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


def clock_path(corner, ui, header, netlist, folder, codes=CLOCK_CODES):
    """Strobe launch to CKS edge at several delay codes, and the comparators' systematic offset, in one run.

    The delay code changes between segments. DQ idles and cal_short is set, so every comparator decides on
    its own offset against the trim ladder of the segment.
    """
    first_launch = START + 1.5 * ui
    changes = [first_launch + (CLOCK_LEAD + n * CLOCK_SEGMENT) * ui for n in range(len(codes) - 1)]
    edges = CLOCK_LEAD + CLOCK_SEGMENT * (len(codes) - 1)
    stimulus = lane.Stimulus([1] * (edges + 4), START, ui, strobe_first=1, strobe_edges=edges, rst_release=START)
    stop = stimulus.first_edge + (edges + TRACE_ALLOWANCE) * ui

    ladder_change = changes[0]
    stimulus.controls = code_controls("delay_code", [(0.0, codes[0])] + list(zip(changes, codes[1:])), corner.vdd)
    stimulus.controls["cal_short"] = [(0.0, corner.vdd)]
    for (k, side), code in LADDERS[0].items():
        schedule = [(0.0, code), (ladder_change, LADDERS[1][(k, side)])]
        stimulus.controls |= code_controls(f"trim{k}{side}", schedule, corner.vdd)
    outputs = [f"v(xlane.{side}{k}{end})" for k in lane.PHASES for side in lane.SIDES for end in "pn"]
    saves = characterise.CKS + characterise.SLICER_IN + outputs
    # The whole lane stays. A comparator at the threshold code decides on microvolts of vss_die, and without the
    # retimer's later ranks one vote there moved at ff.
    text = lane.deck("clock", corner, lane.Codes(delay=codes[0]), stimulus, stop, saves, "clock.txt", header, netlist,
                     CLOCK_STEP * ui)
    ngspice.run(text, folder, "clock")
    table = waveform.read_table(folder / "clock.txt")
    time = table["time"]

    # DELAYS
    cks = rising_edges(time, {k: table[name] for k, name in enumerate(characterise.CKS)}, corner.vdd / 2)
    if len(cks) != edges - LOST_LAUNCHES:
        raise ngspice.SimulationError(f"clock: {len(cks)} CKS edges for {edges} strobe edges, "
                                      f"{edges - LOST_LAUNCHES} expected")
    delays = clock_delays([t for t, _ in cks], stimulus.first_edge, ui, changes, codes, CLOCK_SETTLE * ui, CLOCK_SKIP)

    # OFFSET LADDER
    votes = {}
    for n, (t, k) in enumerate(cks):
        if n < CLOCK_SKIP or ladder_change <= t < ladder_change + CLOCK_SETTLE * ui:
            continue
        ladder = LADDERS[0] if t < ladder_change else LADDERS[1]
        for side in lane.SIDES:
            decision = comparator_decisions(time, table[f"v(xlane.{side}{k}p)"], table[f"v(xlane.{side}{k}n)"],
                                            [t], DECIDE_WINDOW * ui, corner.vdd)[0]
            votes.setdefault(ladder[(k, side)], []).append(decision)
    held = time > stimulus.first_edge + CLOCK_LEAD * ui
    common = float(np.mean((table["v(xlane.sp)"][held] + table["v(xlane.sn)"][held]) / 2))
    return ClockPath(np.array(codes), delays, ladder_crossing(votes), common)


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
    controls = {"odt_en": 1, "ai_en": 1, "force_en": 0, "force_sel": 0, "flush_ck": 0, "flush_en": 0}
    controls |= {f"delay_code{b}": 0 for b in range(6)}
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

    lines.append("* CLOCK PATH")
    delay = " ".join(f"delay_code{b}" for b in range(6))
    lines += ["Xstrobe dqs dqsb ck_rx ckb_rx vdd 0 strobe_rx",
              f"Xdelay ck_rx ckb_rx {delay} ck ckb vdd 0 strobe_delay",
              "Xdivider ck ckb flush_ck flush_en ph0 ph90 ph180 ph270 rst vdd 0 iq_divider",
              "Xphases ck ckb ph0 ph90 ph180 ph270 ckl0 ckl1 ckl2 ckl3 cks0 cks1 cks2 cks3 vdd 0 phase_gen"]

    lines.append("* SLICERS, MUXES AND THE RETIMER'S INPUT RANK AS IN THE LANE")
    for k in lane.PHASES:
        for side in lane.SIDES:
            ports = " ".join(f"trim{k}{side}{b}" for b in range(6))
            lines.append(f"Xslicer{k}{side} inp inn ckl{k} cks{k} ai_en {ports} {side}{k}p {side}{k}n vdd 0 strongarm")
        lines.append(f"Xmux{k} a{k}p a{k}n b{k}p b{k}n d{(k - 1) % 4} force_en force_sel rst d{k} db{k} vdd 0 mux_sr")
        lines += [f"Cwire_{side}{k}{end} {side}{k}{end} 0 {lane.ROUTE_TO_MUX}" for side in lane.SIDES for end in "pn"]
    instance, cell, keep = lane.RETIMER_INPUT
    lines += lane.partial_cell(Path(netlist).read_text(), cell, "retimer_input", keep)
    lines.append(f"{instance} d0 d1 d2 d3 ph0 ph90 ph180 ph270 rst q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd 0 retimer_input")

    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "save " + " ".join(saves), f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {table} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def decision_pattern(inputs=DECISION_INPUTS, warm_up=DECISION_WARM_UP):
    """Bits and the signed input of each (None in the warm-up): idle ones, then one block per input, largest first."""
    bits = [1] * warm_up
    signed = [None] * warm_up
    for size in inputs:
        bits += DECISION_BLOCK
        signed += [size * (2 * bit - 1) for bit in DECISION_BLOCK]
    return np.array(bits, dtype=np.uint8), signed


def decision_time(corner, ui, lsb, crossing, common_mode, header, netlist, folder, inputs=DECISION_INPUTS):
    """Worst CKS-to-q delay through comparator, mux and latch at each signed input against the selected comparator's threshold.

    A short run first finds this deck's own offset with two trim ladders around the crossing code of
    calibration, and places the data half a UI from each CKS edge. Returns the signed inputs, their delays and
    the trim code where a comparator stops deciding 1 at this common mode.
    """
    phases = {k: f"v(cks{k})" for k in lane.PHASES}
    outputs = [f"v({side}{k}{end})" for k in lane.PHASES for side in lane.SIDES for end in "pn"]
    saves = [*phases.values(), *(f"v(d{k})" for k in lane.PHASES), *outputs]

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
                          saves[:2 * PHASE_COUNT], DECISION_STEP)
    ngspice.run(text, folder, "decision")
    table = waveform.read_table(folder / "decision.txt")

    cks = rising_edges(table["time"], {k: table[name] for k, name in phases.items()}, corner.vdd / 2)
    worst = decision_delays(table["time"], {k: table[f"v(d{k})"] for k in lane.PHASES}, cks, bits, signed,
                            corner.vdd, ui, DECISION_WARM_UP)
    values = sorted(worst)
    return np.array(values), np.array([worst[value] for value in values]), own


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
        ngspice.run(lane.deck(name, corner, codes, stimulus, stop, characterise.CKS, f"{name}.txt", header, netlist,
                              SHIFT_STEP * ui), folder, name)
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

        # The DAC step and the decision runs sit at the common mode of live data, midway between the levels
        low, high = low.result(), high.result()
        common = (low.common_mode + high.common_mode) / 2
        lsb, _ = pool.submit(characterise.dac_step, corner, common, header, netlist, folder, *DAC_CODES,
                             cycles=DAC_CYCLES, span=DAC_SPAN).result()
        clock = clock.result()
        decision_input, decision_delay, live = pool.submit(decision_time, corner, ui, lsb, clock.crossing, common,
                                                           header, netlist, folder).result()

    # The search floors at the calibration crossing, which the input stage sets about half an LSB above the
    # live one, so the trimmed code lies between crossing - 1 and crossing. The residual is the larger end
    # of that interval against the live crossing.
    offset = (trim.ZERO_CODE - clock.crossing) * lsb
    residual = (0.5 + abs(clock.crossing - live - 0.5)) * lsb
    aggressor = larger_response(low.aggressor, high.aggressor)
    return BlockFigures(
        corner=corner.name, ui=ui, vdd=corner.vdd, dt=dt, boost=boost, vref_code=codes.vref,
        vref_gain=high.vref_gain, vref_step=high.vref_step,
        pulse_rise=low.pulse, pulse_fall=high.pulse, level_high=high.level, level_low=low.level,
        debruijn_bits=low.debruijn_bits, debruijn_wave=low.debruijn_wave,
        cursor_delay=cursor_delay(low.pulse, high.pulse, dt),
        decision_input=decision_input, decision_delay=decision_delay,
        lsb=lsb, offset=offset, residual=residual,
        clock_codes=clock.codes, clock_delay=clock.delays,
        aggressor_dt=dt, aggressor_rise_slicer=aggressor[0], aggressor_fall_slicer=aggressor[1],
        aggressor_rise_vref=aggressor[2], aggressor_fall_vref=aggressor[3])
