import numpy as np
import pytest

from chrono_slice.prbs import prbs
from chrono_slice.slicer import cks_to_ckl, decision_delays, gate_setups, largest_input, least_setup, worst_delay

UI = 625e-12
VDD = 1.8
FIRST = 2e-9
RAMP = 20e-12
WARM_UP = 8
BITS = np.concatenate([np.ones(WARM_UP, dtype=np.uint8), prbs(7, 48)])
TIME = np.arange(0, round((FIRST + (BITS.size + 6) * UI) / 1e-12)) * 1e-12
EDGES = [(FIRST + n * UI, n % 4) for n in range(BITS.size)]
CASE_DELAYS = {(0, 0): 400e-12, (0, 1): 420e-12, (1, 0): 380e-12, (1, 1): 450e-12}

# Decisions that change q, with their case (previous bit, current bit)
DECISIONS = [n for n in range(WARM_UP, BITS.size) if BITS[n] != BITS[n - 4]]
CASE_OF = {n: (int(BITS[n - 1]), int(BITS[n])) for n in DECISIONS}


def ramps(corners):
    """Piecewise-linear waveform through (time, level) corners, held flat outside them."""
    times, levels = zip(*sorted(corners))
    return np.interp(TIME, times, levels)


def q_waveforms(bits=BITS, delays=None, skip=(), extra=None):
    """Each phase's q, moving to bit n RAMP-wide and centred at edge n plus its delay.

    A decision in skip leaves q where it was; extra adds corners to a phase.
    """
    delays = delays or {}
    extra = extra or {}
    q = {}
    for k in range(4):
        level = VDD * bits[k]
        corners = [(0.0, level), *extra.get(k, [])]
        for n in range(k + 4, bits.size, 4):
            target = VDD * bits[n]
            if target == level or n in skip:
                continue
            crossing = FIRST + n * UI + delays.get(n, CASE_DELAYS[(int(bits[n - 1]), int(bits[n]))])
            corners += [(crossing - RAMP / 2, level), (crossing + RAMP / 2, target)]
            level = target
        q[k] = ramps(corners)
    return q


# DECISION DELAYS

def test_known_delay_per_case():
    delays = decision_delays(TIME, q_waveforms(), EDGES, BITS, UI, VDD, WARM_UP)
    assert list(delays) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    for case, value in CASE_DELAYS.items():
        assert delays[case] == pytest.approx(value, abs=1e-15)


@pytest.mark.parametrize("case", [(0, 0), (0, 1), (1, 0), (1, 1)])
@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_of_a_case_in_either_order(case, slow_first):
    seen = [n for n in DECISIONS if CASE_OF[n] == case]
    slow = seen[0] if slow_first else seen[-1]
    q = q_waveforms(delays={slow: CASE_DELAYS[case] + 70e-12})
    delays = decision_delays(TIME, q, EDGES, BITS, UI, VDD, WARM_UP)
    assert delays[case] == pytest.approx(CASE_DELAYS[case] + 70e-12, abs=1e-15)
    for other in set(CASE_DELAYS) - {case}:
        assert delays[other] == pytest.approx(CASE_DELAYS[other], abs=1e-15)


def test_edge_of_the_wrong_direction_is_not_taken():
    # Before its real rise at 450 ps, q jumps high ahead of CKS and falls 200 ps after it
    n = next(n for n in DECISIONS if CASE_OF[n] == (1, 1))
    t = FIRST + n * UI
    glitch = [(t - 110e-12, 0.0), (t - 90e-12, VDD), (t + 190e-12, VDD), (t + 210e-12, 0.0)]
    q = q_waveforms(extra={n % 4: glitch})
    delays = decision_delays(TIME, q, EDGES, BITS, UI, VDD, WARM_UP)
    assert delays[(1, 1)] == pytest.approx(450e-12, abs=1e-15)


def test_inverted_q_raises():
    q = {k: VDD - value for k, value in q_waveforms().items()}
    with pytest.raises(ValueError, match="does not"):
        decision_delays(TIME, q, EDGES, BITS, UI, VDD, WARM_UP)


def test_missing_or_late_q_edge_raises():
    with pytest.raises(ValueError, match=f"bit {DECISIONS[3]} .* does not"):
        decision_delays(TIME, q_waveforms(skip={DECISIONS[3]}), EDGES, BITS, UI, VDD, WARM_UP)
    late = q_waveforms(delays={DECISIONS[-1]: 4 * UI + 50e-12})
    with pytest.raises(ValueError, match=f"bit {DECISIONS[-1]} .* within 4 UI"):
        decision_delays(TIME, late, EDGES, BITS, UI, VDD, WARM_UP)


def test_case_never_seen_raises():
    bits = np.concatenate([np.ones(WARM_UP, dtype=np.uint8), np.zeros(8, dtype=np.uint8)])
    with pytest.raises(ValueError, match=r"\(0, 1\), \(1, 1\)"):
        decision_delays(TIME, q_waveforms(bits), EDGES[:bits.size], bits, UI, VDD, WARM_UP)


def test_decision_delays_rejects():
    q = q_waveforms()
    with pytest.raises(ValueError, match="NaN"):
        decision_delays(TIME, q | {2: np.where(TIME > 10e-9, np.nan, q[2])}, EDGES, BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="NaN"):
        decision_delays(np.where(TIME > 10e-9, np.nan, TIME), q, EDGES, BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="shape"):
        decision_delays(TIME, q | {1: q[1][:-1]}, EDGES, BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="phases"):
        decision_delays(TIME, {k: q[k] for k in range(3)}, EDGES, BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="time"):
        decision_delays(np.array([]), {k: np.array([]) for k in range(4)}, EDGES, BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="increase"):
        decision_delays(TIME[::-1], q, EDGES, BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="CKS edges for"):
        decision_delays(TIME, q, EDGES[:-1], BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="time order"):
        decision_delays(TIME, q, EDGES[::-1], BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="is phase"):
        decision_delays(TIME, q, [(t, (k + (n == 20)) % 4) for n, (t, k) in enumerate(EDGES)], BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="pairs"):
        decision_delays(TIME, q, [t for t, _ in EDGES], BITS, UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="other than"):
        decision_delays(TIME, q, EDGES, np.where(np.arange(BITS.size) == 30, 2, BITS), UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="other than"):
        decision_delays(TIME, q, EDGES, np.where(np.arange(BITS.size) == 30, np.nan, BITS), UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="warm_up"):
        decision_delays(TIME, q, EDGES, BITS, UI, VDD, 3)
    with pytest.raises(ValueError, match="no bit"):
        decision_delays(TIME, q, EDGES, np.ones(BITS.size, dtype=np.uint8), UI, VDD, WARM_UP)
    with pytest.raises(ValueError, match="ui"):
        decision_delays(TIME, q, EDGES, BITS, 0.0, VDD, WARM_UP)
    with pytest.raises(ValueError, match="vdd"):
        decision_delays(TIME, q, EDGES, BITS, UI, np.nan, WARM_UP)


# WORST DELAY

def test_worst_delay_in_either_order():
    assert worst_delay({(0, 0): 3e-10, (1, 1): 4e-10}) == 4e-10
    assert worst_delay({(0, 0): 4e-10, (1, 1): 3e-10}) == 4e-10
    with pytest.raises(ValueError):
        worst_delay({})
    with pytest.raises(ValueError):
        worst_delay({(0, 0): np.nan, (1, 1): 3e-10})


# INPUT BEFORE THE DECISIONS

def input_waveform(values, kick=0.05):
    """Input at values[n] (15 mV if absent) 20 ps before edge n, and at kick 20 ps after it."""
    corners = []
    for n in range(BITS.size):
        t = FIRST + n * UI
        corners += [(t - 20e-12, values.get(n, 0.015)), (t + 20e-12, kick)]
    return ramps(corners)


@pytest.mark.parametrize("weak_first", [True, False])
def test_largest_input_in_either_order(weak_first):
    early, late = DECISIONS[2], DECISIONS[-2]
    values = {early: -0.019, late: 0.018} if weak_first else {early: 0.018, late: -0.019}

    # Warm-up edges and edges that leave q alone do not count
    values |= {3: 0.04, next(n for n in range(WARM_UP, BITS.size) if n not in DECISIONS): 0.04}
    assert largest_input(TIME, input_waveform(values), EDGES, BITS, WARM_UP) == pytest.approx(0.019, abs=1e-12)


def test_largest_input_skips_the_warm_up():
    difference = input_waveform({DECISIONS[0]: 0.04})
    assert largest_input(TIME, difference, EDGES, BITS, DECISIONS[0]) == pytest.approx(0.04, abs=1e-12)
    assert largest_input(TIME, difference, EDGES, BITS, DECISIONS[0] + 1) == pytest.approx(0.015, abs=1e-12)


def test_largest_input_rejects():
    difference = input_waveform({})
    with pytest.raises(ValueError, match="NaN"):
        largest_input(TIME, np.where(TIME > 10e-9, np.nan, difference), EDGES, BITS, WARM_UP)
    with pytest.raises(ValueError, match="shape"):
        largest_input(TIME, difference[:100], EDGES, BITS, WARM_UP)
    with pytest.raises(ValueError, match="time axis"):
        largest_input(TIME[TIME < FIRST + 20 * UI], difference[TIME < FIRST + 20 * UI], EDGES, BITS, WARM_UP)
    with pytest.raises(ValueError, match="CKS edges for"):
        largest_input(TIME, difference, [], BITS, WARM_UP)


# CKS TO CKL

def ckl_waveforms(spreads):
    """Each phase's CKL rising at edge n plus spreads[n], high for two UI."""
    ckl = {}
    for k in range(4):
        corners = [(0.0, 0.0)]
        for n in range(k, BITS.size, 4):
            rise = FIRST + n * UI + spreads.get(n, 5e-12)
            corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                        (rise + 2 * UI - RAMP / 2, VDD), (rise + 2 * UI + RAMP / 2, 0.0)]
        ckl[k] = ramps(corners)
    return ckl


@pytest.mark.parametrize("early_spread, late_spread, expected", [
    (8e-12, -12e-12, -12e-12), (-12e-12, 8e-12, -12e-12),
    (12e-12, -8e-12, 12e-12), (-8e-12, 12e-12, 12e-12),
])
def test_cks_to_ckl_keeps_sign_of_the_largest(early_spread, late_spread, expected):
    spreads = {DECISIONS[1]: early_spread, DECISIONS[-3]: late_spread, 2: 30e-12}
    spreads[next(n for n in range(WARM_UP, BITS.size) if n not in DECISIONS)] = -30e-12
    assert cks_to_ckl(TIME, ckl_waveforms(spreads), EDGES, BITS, VDD, WARM_UP) == pytest.approx(expected, abs=1e-15)


def test_cks_to_ckl_rejects():
    ckl = ckl_waveforms({})
    with pytest.raises(ValueError, match="never rises"):
        cks_to_ckl(TIME, ckl | {1: np.zeros_like(TIME)}, EDGES, BITS, VDD, WARM_UP)
    with pytest.raises(ValueError, match="NaN"):
        cks_to_ckl(TIME, ckl | {0: np.where(TIME > 10e-9, np.nan, ckl[0])}, EDGES, BITS, VDD, WARM_UP)
    with pytest.raises(ValueError, match="phases"):
        cks_to_ckl(TIME, {}, EDGES, BITS, VDD, WARM_UP)
    with pytest.raises(ValueError, match="CKS edges for"):
        cks_to_ckl(TIME, ckl, EDGES[:20], BITS, VDD, WARM_UP)


# GATE SETUP

PHASE_SETUPS = {0: 300e-12, 1: 420e-12, 2: 430e-12, 3: 310e-12}
CKS_LAG = 150e-12
LEVEL = VDD / 2


def gating(setups=None, lost_strobe=(), lost_gate=()):
    """Strobe and gate of each phase, and the CKS edges they make.

    Strobe k rises at every edge n of its parity and stays high one UI; gate k rises setups[n] ahead of edge n of its
    phase and stays high two UI. CKS follows the later of the two by CKS_LAG.
    """
    setups = setups or {}
    strobe, gate, edges = {}, {}, []
    for k in range(4):
        strobe_corners, gate_corners = [(0.0, 0.0)], [(0.0, 0.0)]
        for n in range(k % 2, BITS.size, 2):
            if n in lost_strobe:
                continue
            t = FIRST + n * UI
            strobe_corners += [(t - RAMP / 2, 0.0), (t + RAMP / 2, VDD), (t + UI - RAMP / 2, VDD), (t + UI + RAMP / 2, 0.0)]
        for n in range(k, BITS.size, 4):
            if n in lost_gate:
                continue
            rise = FIRST + n * UI - setups.get(n, PHASE_SETUPS[k])
            gate_corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD), (rise + 2 * UI - RAMP / 2, VDD),
                             (rise + 2 * UI + RAMP / 2, 0.0)]
        strobe[k], gate[k] = ramps(strobe_corners), ramps(gate_corners)
    for n in range(BITS.size):
        setup = setups.get(n, PHASE_SETUPS[n % 4])
        edges.append((FIRST + n * UI + max(0.0, -setup) + CKS_LAG, n % 4))
    return strobe, gate, edges


def test_known_gate_setup_per_phase():
    strobe, gate, edges = gating()
    setups = gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, UI)
    assert list(setups) == [0, 1, 2, 3]
    for k, value in PHASE_SETUPS.items():
        assert setups[k] == pytest.approx(value, abs=1e-14)
    assert least_setup(setups) == pytest.approx(300e-12, abs=1e-14)


@pytest.mark.parametrize("short_first", [True, False])
def test_least_gate_setup_of_a_phase_in_either_order(short_first):
    seen = [n for n in range(WARM_UP, BITS.size) if n % 4 == 1]
    short = seen[0] if short_first else seen[-1]
    strobe, gate, edges = gating({short: 120e-12})
    setups = gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, UI)
    assert setups[1] == pytest.approx(120e-12, abs=1e-14)
    assert setups[2] == pytest.approx(430e-12, abs=1e-14)


def test_gate_rising_after_the_strobe_gives_a_negative_setup():
    n = WARM_UP + 6
    strobe, gate, edges = gating({n: -40e-12})
    assert gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, UI)[n % 4] == pytest.approx(-40e-12, abs=1e-14)


def test_least_setup_in_either_order():
    assert least_setup({0: 3e-10, 1: 2e-10}) == 2e-10
    assert least_setup({0: 2e-10, 1: 3e-10}) == 2e-10
    assert least_setup({0: 2e-10, 1: -1e-11}) == -1e-11
    with pytest.raises(ValueError):
        least_setup({})
    with pytest.raises(ValueError):
        least_setup({0: np.nan, 1: 3e-10})


def test_warm_up_edges_do_not_count():
    strobe, gate, edges = gating({WARM_UP - 2: 50e-12})
    assert gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, UI)[(WARM_UP - 2) % 4] == pytest.approx(
        PHASE_SETUPS[(WARM_UP - 2) % 4], abs=1e-14)
    assert gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP - 2, UI)[(WARM_UP - 2) % 4] == pytest.approx(
        50e-12, abs=1e-14)


def test_lost_strobe_or_gate_edge_raises():
    n = WARM_UP + 9
    strobe, gate, edges = gating(lost_strobe={n})
    with pytest.raises(ValueError, match=f"strobe of phase {n % 4}"):
        gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, UI)
    strobe, gate, edges = gating(lost_gate={n})
    with pytest.raises(ValueError, match=f"gate of phase {n % 4}"):
        gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, UI)


def test_gate_setups_reject():
    strobe, gate, edges = gating()
    with pytest.raises(ValueError, match="phases \\[3\\]"):
        gate_setups(TIME, strobe, gate, [e for e in edges if e[1] != 3], LEVEL, WARM_UP, UI)
    with pytest.raises(ValueError, match="phases"):
        gate_setups(TIME, {k: strobe[k] for k in range(3)}, gate, edges, LEVEL, WARM_UP, UI)
    with pytest.raises(ValueError, match="NaN"):
        gate_setups(TIME, strobe, gate | {2: np.where(TIME > 10e-9, np.nan, gate[2])}, edges, LEVEL, WARM_UP, UI)
    with pytest.raises(ValueError, match="time order"):
        gate_setups(TIME, strobe, gate, edges[::-1], LEVEL, WARM_UP, UI)
    with pytest.raises(ValueError, match="pairs"):
        gate_setups(TIME, strobe, gate, [t for t, _ in edges], LEVEL, WARM_UP, UI)
    with pytest.raises(ValueError, match="warm_up"):
        gate_setups(TIME, strobe, gate, edges, LEVEL, len(edges), UI)
    with pytest.raises(ValueError, match="level"):
        gate_setups(TIME, strobe, gate, edges, 0.0, WARM_UP, UI)
    with pytest.raises(ValueError, match="ui"):
        gate_setups(TIME, strobe, gate, edges, LEVEL, WARM_UP, np.nan)
