import numpy as np

from chrono_slice import waveform

CASES = ((0, 0), (0, 1), (1, 0), (1, 1))   # previous bit, current bit
PHASE_COUNT = 4

# Each phase decides again four UI later, so its q must have moved by then
SETTLE_UI = 4


# INPUT CHECKS

def _check_time(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"time must be a 1-D array of at least two samples, not of shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase strictly")
    return time


def _check_signal(name, time, value):
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise ValueError(f"{name} differs in shape from time ({value.shape} and {time.shape})")
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{name} holds NaN or inf")
    return value


def _check_phases(name, time, by_phase, phases):
    missing = sorted(set(phases) - set(by_phase))
    if missing:
        raise ValueError(f"{name} has no waveform for phases {missing}")
    return {k: _check_signal(f"{name}[{k}]", time, by_phase[k]) for k in set(phases)}


def _check_positive(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, not {value}")


# DECISIONS

def _decisions(cks_edges, bits, warm_up):
    """Index, time and phase of each CKS edge past the warm-up that changes its phase's q."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError("bits must be a 1-D bit array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits holds values other than 0 and 1")
    if not (isinstance(warm_up, (int, np.integer)) and PHASE_COUNT <= warm_up < bits.size):
        raise ValueError(f"warm_up must be a whole number of edges from {PHASE_COUNT} to below {bits.size}, not {warm_up}")

    try:
        times = np.array([float(t) for t, _ in cks_edges])
        phases = [k for _, k in cks_edges]
    except (TypeError, ValueError):
        raise ValueError("cks_edges must be (time, phase) pairs") from None
    if len(phases) < bits.size:
        raise ValueError(f"{len(phases)} CKS edges for {bits.size} bits")
    if not np.all(np.isfinite(times)):
        raise ValueError("cks_edges hold a time of NaN or inf")
    if np.any(np.diff(times) < 0):
        raise ValueError("cks_edges are not in time order")

    # Bit n meets edge n, and edge n - 4 must be the same phase's previous decision
    decisions = []
    for n in range(warm_up, bits.size):
        if phases[n] != phases[n - PHASE_COUNT]:
            raise ValueError(f"CKS edge {n} is phase {phases[n]}, but edge {n - PHASE_COUNT} is phase {phases[n - PHASE_COUNT]}")
        if bits[n] != bits[n - PHASE_COUNT]:
            decisions.append((n, times[n], phases[n]))
    if not decisions:
        raise ValueError(f"no bit after the first {warm_up} changes the q of its phase")
    return decisions, bits


# DELAY

def decision_delays(time, q_by_phase, cks_edges, bits, ui, vdd, warm_up):
    """Worst delay from a CKS edge to q crossing vdd / 2, per case (previous bit, current bit).

    Only edges past the warm-up whose bit differs from its phase's previous
    one count, and q must cross in the direction of the new bit within four UI.
    """
    time = _check_time(time)
    decisions, bits = _decisions(cks_edges, bits, warm_up)
    q_by_phase = _check_phases("q_by_phase", time, q_by_phase, [k for _, _, k in decisions])
    _check_positive("ui", ui)
    _check_positive("vdd", vdd)

    worst = {}
    for n, t, k in decisions:
        edge = "rise" if bits[n] else "fall"
        q = waveform.crossings(time, q_by_phase[k], vdd / 2, edge)
        later = q[(q > t) & (q < t + SETTLE_UI * ui)]
        if not later.size:
            raise ValueError(f"bit {n} on phase {k}: q does not {edge} within {SETTLE_UI} UI of the CKS edge at {t:.6g} s")
        case = (int(bits[n - 1]), int(bits[n]))
        worst[case] = max(worst.get(case, 0.0), float(later[0] - t))

    missing = [case for case in CASES if case not in worst]
    if missing:
        raise ValueError(f"the cases {missing} of previous and current bit never change q")
    return {case: worst[case] for case in CASES}


def worst_delay(delays):
    """Largest of the per-case delays."""
    values = np.array(list(delays.values()), dtype=float)
    if values.size == 0:
        raise ValueError("no delays given")
    if not np.all(np.isfinite(values)):
        raise ValueError("delays hold NaN or inf")
    return float(values.max())


# INPUT AND CLOCK SPREAD AT THE DECISIONS

def largest_input(time, difference, cks_edges, bits, warm_up, before=20e-12):
    """Largest magnitude of the differential input `before` seconds ahead of the edges that change q."""
    time = _check_time(time)
    difference = _check_signal("difference", time, difference)
    decisions, _ = _decisions(cks_edges, bits, warm_up)
    instants = np.array([t for _, t, _ in decisions]) - before
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"the input instants [{instants[0]:.6g}, {instants[-1]:.6g}] s leave the time axis")
    return float(np.max(np.abs(np.interp(instants, time, difference))))


def cks_to_ckl(time, ckl_by_phase, cks_edges, bits, vdd, warm_up):
    """CKL minus CKS of the same phase at the edges that change q, the one of largest magnitude, sign kept.

    Each CKS edge is paired with the nearest rising CKL edge of its phase.
    """
    time = _check_time(time)
    decisions, _ = _decisions(cks_edges, bits, warm_up)
    ckl_by_phase = _check_phases("ckl_by_phase", time, ckl_by_phase, [k for _, _, k in decisions])
    _check_positive("vdd", vdd)

    rising = {k: waveform.crossings(time, ckl, vdd / 2, "rise") for k, ckl in ckl_by_phase.items()}
    spread = []
    for n, t, k in decisions:
        if not rising[k].size:
            raise ValueError(f"CKL of phase {k} never rises")
        spread.append(float(rising[k][np.argmin(np.abs(rising[k] - t))] - t))
    return max(spread, key=abs)


# GATE SETUP AT PHASE_GEN

# Strobe and gating phase that phase_gen combines into each CKS
GATING = {0: ("ck", "ph270"), 1: ("ckb", "ph0"), 2: ("ck", "ph90"), 3: ("ckb", "ph180")}


def gate_setups(time, strobe_by_phase, gate_by_phase, cks_edges, level, warm_up, ui):
    """Least time by which the gating phase rises ahead of the strobe edge that starts a CKS pulse, per phase.

    Each CKS edge past the first warm_up is paired with the last rising crossing of its strobe and of its gate
    before it. The strobe edge must lie within one UI of the CKS edge and the gate edge within two, so a lost edge
    fails instead of pairing with an older one. A gate that rose after the strobe gives a negative setup.
    """
    time = _check_time(time)
    _check_positive("level", level)
    _check_positive("ui", ui)
    try:
        edges = [(float(t), int(k)) for t, k in cks_edges]
    except (TypeError, ValueError):
        raise ValueError("cks_edges must be (time, phase) pairs") from None
    if not (isinstance(warm_up, (int, np.integer)) and 0 <= warm_up < len(edges)):
        raise ValueError(f"warm_up must be a whole number of edges below {len(edges)}, not {warm_up}")
    if any(b[0] < a[0] for a, b in zip(edges, edges[1:])):
        raise ValueError("cks_edges are not in time order")
    edges = edges[warm_up:]
    phases = sorted({k for _, k in edges})
    missing = sorted(set(range(PHASE_COUNT)) - set(phases))
    if missing:
        raise ValueError(f"no CKS edge past the warm-up for phases {missing}")
    strobes = _check_phases("strobe_by_phase", time, strobe_by_phase, phases)
    gates = _check_phases("gate_by_phase", time, gate_by_phase, phases)
    strobe_rises = {k: waveform.crossings(time, strobes[k], level, "rise") for k in phases}
    gate_rises = {k: waveform.crossings(time, gates[k], level, "rise") for k in phases}

    least = {}
    for t, k in edges:
        strobe = strobe_rises[k][(strobe_rises[k] < t) & (strobe_rises[k] > t - ui)]
        gate = gate_rises[k][(gate_rises[k] < t) & (gate_rises[k] > t - 2 * ui)]
        if not strobe.size:
            raise ValueError(f"the strobe of phase {k} does not rise within one UI before the CKS edge at {t:.6g} s")
        if not gate.size:
            raise ValueError(f"the gate of phase {k} does not rise within two UI before the CKS edge at {t:.6g} s")
        setup = float(strobe[-1] - gate[-1])
        least[k] = min(least.get(k, setup), setup)
    return {k: least[k] for k in range(PHASE_COUNT)}


def least_setup(setups):
    """Smallest of the per-phase gate setups."""
    values = np.array(list(setups.values()), dtype=float)
    if values.size == 0:
        raise ValueError("no setups given")
    if not np.all(np.isfinite(values)):
        raise ValueError("setups hold NaN or inf")
    return float(values.min())
