import numpy as np
import pytest

from chrono_slice import measure

UI = 625e-12
VDD = 1.8
DT = UI / 32


def ramps(time, corners):
    times, levels = zip(*sorted(corners))
    return np.interp(time, times, levels)


# DECK EDITS

DECK = "* lane\nVagg1 agg1 vss_die 1.8\n.option klu\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_with_control_replaces_the_control_section():
    text = measure.with_control(DECK, ["op"])
    assert text.endswith(".option klu\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    assert "tran" not in text
    with pytest.raises(ValueError, match="option klu"):
        measure.with_control(DECK.replace(".option klu", ""), ["op"])


def test_code_controls_follow_the_schedule():
    controls = measure.code_controls("delay_code", [(0.0, 5), (1e-9, 32)], 1.8, edge=1e-10)
    assert sorted(controls) == [f"delay_code{b}" for b in range(6)]
    expected = {0: (1.8, 0.0), 1: (0.0, 0.0), 2: (1.8, 0.0), 3: (0.0, 0.0), 4: (0.0, 0.0), 5: (0.0, 1.8)}
    for bit, (before, after) in expected.items():
        times, levels = zip(*controls[f"delay_code{bit}"])
        assert times == pytest.approx((0.0, 1e-9, 1.1e-9), abs=1e-18)
        assert levels == (before, before, after)
    with pytest.raises(ValueError):
        measure.code_controls("delay_code", [(0.0, 64)], 1.8)


# WINDOW AND CURSOR

def test_window_samples_against_a_baseline():
    time = np.linspace(0, 10e-9, 1001)
    value = 2.0 * time / 1e-9
    samples = measure.window(time, value, 1e-9, 4 * DT, DT, baseline=0.5)
    assert samples == pytest.approx(2.0 * (1e-9 + DT * np.arange(4)) / 1e-9 - 0.5)
    with pytest.raises(ValueError, match="leaves"):
        measure.window(time, value, 9.9e-9, 1e-9, DT)
    with pytest.raises(ValueError, match="NaN"):
        measure.window(time, np.where(time > 5e-9, np.nan, value), 1e-9, 1e-9, DT)
    with pytest.raises(ValueError, match="increase"):
        measure.window(time[::-1], value, 1e-9, 1e-9, DT)


def pulses(peak, height=0.8):
    """Rising and falling pulses whose swing peaks at `peak` seconds, sampled every DT for 24 UI."""
    offsets = DT * np.arange(24 * 32)
    shape = np.exp(-0.5 * ((offsets - peak) / (0.3 * UI)) ** 2)
    return height * shape, -0.75 * height * shape


def test_cursor_delay_between_samples():
    rise, fall = pulses(9.04 * UI)
    assert measure.cursor_delay(rise, fall, DT) == pytest.approx(9.04 * UI, abs=0.5e-12)


def test_cursor_delay_refuses_swapped_or_garbled_pulses():
    rise, fall = pulses(9.04 * UI)
    with pytest.raises(ValueError, match="swapped"):
        measure.cursor_delay(fall, rise, DT)
    with pytest.raises(ValueError, match="end"):
        measure.cursor_delay(*pulses(0.0), DT)
    with pytest.raises(ValueError, match="NaN"):
        measure.cursor_delay(np.where(rise > 0.5, np.nan, rise), fall, DT)
    with pytest.raises(ValueError, match="equal"):
        measure.cursor_delay(rise[:-1], fall, DT)


@pytest.mark.parametrize("larger_first", [True, False])
def test_larger_response_in_either_order(larger_first):
    small = (np.array([0.0, -0.009, 0.004]), np.array([0.0, 0.015, -0.003]), np.zeros(3), np.zeros(3))
    large = (np.array([0.0, -0.045, 0.02]), np.array([0.0, 0.043, -0.01]), np.zeros(3), np.zeros(3))
    pair = (large, small) if larger_first else (small, large)
    assert measure.larger_response(*pair) is large
    with pytest.raises(ValueError):
        measure.larger_response(small, (np.array([np.nan]), np.zeros(1)))
    with pytest.raises(ValueError):
        measure.larger_response()


# CLOCK DELAYS

FIRST = 3e-9
TRUE_DELAYS = {0: 6.76e-9, 32: 7.24e-9, 63: 7.79e-9, 127: 8.9e-9}
SKEW = np.array([3e-12, -2e-12, 1e-12, -2e-12])   # each phase's own skew, mean zero
CHANGES = [FIRST + 24 * UI, FIRST + 34 * UI]
SETTLES = [5 * UI, 5 * UI, 5 * UI]
END = FIRST + 56 * UI


def cks_train(codes, changes, count=46, line=5.5e-9, first_phase=1):
    """CKS edge n fired by launch n + 2, at the delay of the code in force when its edge reaches the delay line.

    Edges that reach the line within one UI of a change wander by 0.2 UI, as edges caught inside it do.
    """
    edges = []
    bounds = [-np.inf, *changes, np.inf]
    for n in range(count):
        launch = FIRST + (n + measure.LOST_LAUNCHES) * UI
        arrival = launch + line
        code = next(codes[i] for i in range(len(codes)) if bounds[i] <= arrival < bounds[i + 1])
        phase = (n + first_phase) % 4
        t = launch + TRUE_DELAYS[code] + SKEW[phase]
        if any(0 <= arrival - change < UI for change in changes):
            t += 0.2 * UI
        edges.append((t, phase))
    return edges


@pytest.mark.parametrize("codes", [(0, 32, 63), (63, 32, 0)])
def test_clock_delays_per_code(codes):
    changes = [FIRST + 26 * UI, FIRST + 36 * UI]
    edges = cks_train(codes, changes)
    assert np.all(np.diff([t for t, _ in edges]) > 0)
    delays = measure.clock_delays(edges, FIRST, UI, changes, codes, SETTLES, END, 6)
    assert delays == pytest.approx([TRUE_DELAYS[code] for code in codes], abs=1e-15)


@pytest.mark.parametrize("spare", [1, 3])
def test_clock_delays_average_whole_turns_of_the_phases(spare):
    # The last code's window holds one or three edges past two whole turns, so a skew would count twice
    edges = cks_train((0, 32, 63), CHANGES)
    settles = [5 * UI, 5 * UI, edges[-9 - spare][0] - CHANGES[1] + 0.01 * UI]
    assert sum(t > CHANGES[1] + settles[2] for t, _ in edges) == 8 + spare
    delays = measure.clock_delays(edges, FIRST, UI, CHANGES, (0, 32, 63), settles, END, 6)
    assert delays == pytest.approx([TRUE_DELAYS[code] for code in (0, 32, 63)], abs=1e-15)


def test_clock_delays_end_the_last_code_where_the_strobe_stops():
    # Edges after the end, which a recovering rail moves, are not timed
    edges = cks_train((0, 32, 63), CHANGES)
    late = [(t - (5e-12 if t > END - 6 * UI else 0.0), k) for t, k in edges]
    delays = measure.clock_delays(late, FIRST, UI, CHANGES, (0, 32, 63), SETTLES, END - 6 * UI, 6)
    assert delays == pytest.approx([TRUE_DELAYS[code] for code in (0, 32, 63)], abs=1e-15)
    with pytest.raises(ValueError, match="code 63: [0-3] CKS edges"):
        measure.clock_delays(late, FIRST, UI, CHANGES, (0, 32, 63), SETTLES, CHANGES[1] + 7.5 * UI, 6)


def test_clock_delays_pair_each_edge_with_its_own_launch():
    edges = cks_train((0, 32, 63), CHANGES)
    # One edge lost at the start moves every pairing by a whole UI
    delays = measure.clock_delays(edges[1:], FIRST, UI, CHANGES, (0, 32, 63), SETTLES, END, 6)
    assert delays[0] == pytest.approx(TRUE_DELAYS[0] + UI, abs=1e-15)


def test_clock_delays_refuse_an_unsettled_code():
    # A settle shorter than the path keeps an edge that wandered
    changes = [FIRST + 24 * UI, FIRST + 30 * UI]
    with pytest.raises(ValueError, match="code 32.*not settled"):
        measure.clock_delays(cks_train((0, 32, 63), changes), FIRST, UI, changes, (0, 32, 63),
                             [5 * UI, 0.2 * UI, 5 * UI], END, 6)


def test_clock_delays_refuse_garbled_edges():
    edges = cks_train((0, 32, 63), CHANGES)
    with pytest.raises(ValueError, match="time order"):
        measure.clock_delays(edges[::-1], FIRST, UI, CHANGES, (0, 32, 63), SETTLES, END, 6)
    with pytest.raises(ValueError, match="changes"):
        measure.clock_delays(edges, FIRST, UI, CHANGES[:1], (0, 32, 63), SETTLES, END, 6)
    with pytest.raises(ValueError, match="settles"):
        measure.clock_delays(edges, FIRST, UI, CHANGES, (0, 32, 63), SETTLES[:2], END, 6)
    with pytest.raises(ValueError, match="code 63"):
        measure.clock_delays(edges[:26], FIRST, UI, CHANGES, (0, 32, 63), SETTLES, END, 6)
    with pytest.raises(ValueError, match="NaN"):
        measure.clock_delays([(np.nan if n == 3 else t, k) for n, (t, k) in enumerate(edges)], FIRST, UI, CHANGES,
                             (0, 32, 63), SETTLES, END, 6)
    with pytest.raises(ValueError, match="before its strobe launch"):
        measure.clock_delays([(t - 7.5e-9, k) for t, k in edges], FIRST, UI, [], (0,), SETTLES[:1], END, 6)
    with pytest.raises(ValueError, match="four phases in turn"):
        measure.clock_delays([(t, 0 if k == 3 else k) for t, k in edges], FIRST, UI, CHANGES, (0, 32, 63), SETTLES,
                             END, 6)


def test_check_turns_finds_a_lost_or_added_edge():
    edges = cks_train((0, 32, 63), CHANGES)
    measure.check_turns(edges)
    with pytest.raises(ValueError, match="edge 20 is phase 2 after phase 0"):
        measure.check_turns(edges[:20] + edges[21:])
    with pytest.raises(ValueError, match="first CKS edge is phase 2"):
        measure.check_turns(edges[1:])
    with pytest.raises(ValueError, match="no CKS edges"):
        measure.check_turns([])


def test_check_spacing_finds_a_lost_or_cut_pulse():
    edges = cks_train((0, 32, 63), CHANGES)
    # A step of 32 codes here moves the edges by 0.8 UI, and one edge caught in the line by 0.2 UI more
    measure.check_spacing(edges, UI, 2.5 * UI)
    # Losing a pulse at a code change delays every later edge by two UI
    lost = [(t + (2 * UI if n > 30 else 0.0), k) for n, (t, k) in enumerate(edges)]
    with pytest.raises(ValueError, match="edges 30 and 31 lie 3.0. UI apart"):
        measure.check_spacing(lost, UI, 2.5 * UI)
    cut = edges[:30] + [(edges[29][0] + 0.3 * UI, 3)] + edges[30:]
    with pytest.raises(ValueError, match="edges 29 and 30 lie 0.30 UI apart"):
        measure.check_spacing(cut, UI, 2.5 * UI)


def test_clock_schedule_gives_each_code_its_settle_and_edges():
    settles = [measure.clock_settle(code) for code in (0, 64, 127)]
    changes, edges = measure.clock_schedule(settles, FIRST, UI)
    assert changes[0] == pytest.approx(FIRST + measure.CLOCK_LEAD * UI)
    # Each later code holds for its settle rounded up to whole UI, its kept edges and one UI to spare
    held = [np.ceil(settle + measure.CLOCK_KEPT + 1) for settle in settles[1:]]
    assert changes[1] - changes[0] == pytest.approx(held[0] * UI)
    assert edges == measure.CLOCK_LEAD + sum(held)
    assert measure.clock_settle(127) > measure.clock_settle(0)


def test_anchored_delays_take_the_shape_between_the_anchors():
    codes = (0, 16, 64, 127)
    curve = np.array([1.00, 1.10, 1.50, 2.00]) * 1e-9
    delays = measure.anchored_delays((0, 127), [6.0e-9, 7.02e-9], codes, curve)
    assert delays == pytest.approx([6.0e-9, 6.102e-9, 6.51e-9, 7.02e-9], abs=1e-15)
    # Anchors given high code first still meet their own codes
    delays = measure.anchored_delays((127, 0), [7.02e-9, 6.0e-9], codes, curve)
    assert delays == pytest.approx([6.0e-9, 6.102e-9, 6.51e-9, 7.02e-9], abs=1e-15)


def test_anchored_delays_refuse_a_curve_that_does_not_match():
    codes = (0, 64, 127)
    curve = np.array([1.0, 1.5, 2.0]) * 1e-9
    with pytest.raises(ValueError, match="times the delay"):
        measure.anchored_delays((0, 127), [6.0e-9, 7.05e-9], codes, curve)
    with pytest.raises(ValueError, match="anchor codes"):
        measure.anchored_delays((0, 127), [6.0e-9, 7.0e-9], (0, 64, 126), curve)
    with pytest.raises(ValueError, match="NaN"):
        measure.anchored_delays((0, 127), [6.0e-9, np.nan], codes, curve)


LANE_TOP = """.subckt lane dq dqs dqsb vdd vss_die vddq_die vddq_board rst
Lpkg vddq_die vddq_board 0.3n
Cpad_dq dq vss_die 200f
Cpad_dqs dqs vss_die 200f
Xterm_dq dq odt_en vddq_die vss_die termination
Xterm_dqs dqs odt_en vddq_die vss_die termination
Xinput dq vref sp sn vdd vss_die input_stage
Xslicer0a sp sn ckl0 cks0 a0p a0n vdd vss_die strongarm
Cwire_a0p a0p vss_die 5f
Xrail vdd vdd_clk vss_die clock_rail
Xstrobe dqs dqsb ck_rx ckb_rx vdd_clk vss_die strobe_rx
Xphases ck ckb ckl0 cks0 vdd_clk vss_die phase_gen
Rdrive_agg1 pin_agg1 agg1 34
Cfilter vdd_clk vss_die 1p
.ends
"""


def test_clock_trim_keeps_the_clock_path_and_its_supply():
    trim = measure.clock_trim(LANE_TOP)
    assert set(trim.drop) == {"Xterm_dq", "Xinput", "Xslicer0a", "Cwire_a0p", "Rdrive_agg1"}


def test_clock_codes_cover_the_whole_range():
    assert len(measure.CLOCK_CODES) >= 8
    assert measure.CLOCK_CODES[0] == 0 and measure.CLOCK_CODES[-1] == (1 << measure.DELAY_BITS) - 1


# DECISION DELAYS

def decision_case(delay_of, skip=()):
    """Each phase's q moves to bit n at CKS edge n plus delay_of(n); a bit in skip leaves q alone."""
    bits, groups = measure.decision_pattern((0.1, 0.01))
    first = 2e-9
    edges = [(first + n * UI, n % 4) for n in range(bits.size)]
    time = np.arange(0, round((first + (bits.size + 6) * UI) / 1e-12)) * 1e-12
    q = {}
    for k in range(4):
        level = VDD * bits[k]
        corners = [(0.0, level)]
        for n in range(k + 4, bits.size, 4):
            target = VDD * bits[n]
            if target == level or n in skip:
                continue
            t = first + n * UI + delay_of(n)
            corners += [(t - 10e-12, level), (t + 10e-12, target)]
            level = target
        q[k] = ramps(time, corners)
    return time, q, edges, bits, groups


def signed_input(n):
    return measure.decision_pattern((0.1, 0.01))[1][n]


def test_decision_pattern_moves_every_q():
    bits, signed = measure.decision_pattern((0.1, 0.01))
    assert list(bits[8:16]) == [0, 0, 0, 0, 1, 1, 1, 1]
    assert signed[8:16] == [-0.1] * 4 + [0.1] * 4
    assert signed[16:24] == [-0.01] * 4 + [0.01] * 4
    assert all(bits[n] != bits[n - 4] for n in range(8, bits.size))
    cases = {(int(bits[n - 1]), int(bits[n])) for n in range(16, 24)}
    assert cases == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_missed_decision_is_infinite():
    time, q, edges, bits, signed = decision_case(lambda n: 300e-12, skip={20})
    worst = measure.decision_delays(time, q, edges, bits, signed, VDD, UI, 8)
    assert worst[0.1] == pytest.approx(300e-12, abs=1e-15)
    assert worst[0.01] == np.inf
    # Phase 0 never left 1 at bit 20, so its next decision (to 1, at bit 24) has no edge either
    assert worst[-0.01] == pytest.approx(300e-12, abs=1e-15)


def test_decision_delays_refuse_garbled_input():
    time, q, edges, bits, groups = decision_case(lambda n: 300e-12)
    with pytest.raises(ValueError, match="equals"):
        measure.decision_delays(time, q, edges, np.ones_like(bits), groups, VDD, UI, 8)
    with pytest.raises(ValueError, match="phase"):
        measure.decision_delays(time, q, [(t, (k + (n == 12)) % 4) for n, (t, k) in enumerate(edges)], bits, groups,
                                VDD, UI, 8)
    with pytest.raises(ValueError, match="CKS edges"):
        measure.decision_delays(time, q, edges[:-1], bits, groups, VDD, UI, 8)
    with pytest.raises(ValueError, match="NaN"):
        measure.decision_delays(time, q | {2: np.where(time > 5e-9, np.nan, q[2])}, edges, bits, groups, VDD, UI, 8)
    with pytest.raises(ValueError, match="groups"):
        measure.decision_delays(time, q, edges, bits, groups[:-1], VDD, UI, 8)


# DEADLINES

def comparator_case(delay_of, wrong=(), silent=()):
    """Outputs of every comparator: the selected one's output for bit n falls delay_of(n) after CKS edge n."""
    bits, groups = measure.decision_pattern((0.1, 0.01))
    first = 2e-9
    edges = [(first + n * UI, n % 4) for n in range(bits.size)]
    time = np.arange(0, round((first + (bits.size + 6) * UI) / 1e-12)) * 1e-12
    corners = {(k, side, end): [(0.0, VDD)] for k in range(4) for side in "ab" for end in "pn"}
    for n in range(8, bits.size):
        t, k = edges[n]
        if n in silent:
            continue
        side = "a" if bits[n - 1] else "b"
        end = "n" if bits[n] != (n in wrong) else "p"
        fall = t + delay_of(n)
        # Through vdd / 4 exactly at fall
        corners[(k, side, end)] += [(fall - 15e-12, VDD), (fall + 5e-12, 0.0), (t + UI, 0.0), (t + 1.1 * UI, VDD)]
    outputs = {(k, side): (ramps(time, corners[(k, side, "p")]), ramps(time, corners[(k, side, "n")]))
               for k in range(4) for side in "ab"}
    return time, outputs, edges, bits, groups


# Both delay measurements with the waveforms of their own case
DELAYS = {"decision": (measure.decision_delays, decision_case),
          "comparator": (measure.comparator_delays, comparator_case)}


@pytest.mark.parametrize("kind", DELAYS)
def test_delays_per_signed_input(kind):
    measured, case = DELAYS[kind]
    delays = {0.1: 200e-12, -0.1: 210e-12, 0.01: 250e-12, -0.01: 270e-12}
    time, outputs, edges, bits, signed = case(lambda n: delays[signed_input(n)])
    worst = measured(time, outputs, edges, bits, signed, VDD, UI, 8)
    assert sorted(worst) == [-0.1, -0.01, 0.01, 0.1]
    for value, delay in delays.items():
        assert worst[value] == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("kind", DELAYS)
@pytest.mark.parametrize("slow", [12, 15])
def test_delays_worst_in_either_order(kind, slow):
    measured, case = DELAYS[kind]
    time, outputs, edges, bits, signed = case(lambda n: 400e-12 if n == slow else 200e-12)
    worst = measured(time, outputs, edges, bits, signed, VDD, UI, 8)
    assert worst[0.1] == pytest.approx(400e-12, abs=1e-15)
    assert worst[-0.1] == pytest.approx(200e-12, abs=1e-15)


def test_wrong_or_missing_comparator_decisions_are_infinite():
    time, outputs, edges, bits, signed = comparator_case(lambda n: 200e-12, wrong={12}, silent={18})
    worst = measure.comparator_delays(time, outputs, edges, bits, signed, VDD, UI, 8)
    assert worst[0.1] == np.inf
    assert worst[-0.01] == np.inf
    assert worst[-0.1] == pytest.approx(200e-12, abs=1e-15)
    # The other side's comparator holds the answer, so reading it would find no decision at all
    swapped = {(k, side): outputs[(k, "b" if side == "a" else "a")] for k, side in outputs}
    assert np.isinf(list(measure.comparator_delays(time, swapped, edges, bits, signed, VDD, UI, 8).values())).all()
    with pytest.raises(ValueError, match="groups"):
        measure.comparator_delays(time, outputs, edges, bits, signed[:-1], VDD, UI, 8)
    with pytest.raises(ValueError, match="comparator 3a"):
        measure.comparator_delays(time, {key: value for key, value in outputs.items() if key != (3, "a")}, edges,
                                  bits, signed, VDD, UI, 8)


def cks_pulses(edges, width_of, stop):
    time = np.arange(0, round(stop / 1e-12)) * 1e-12
    corners = {k: [(0.0, 0.0)] for k in range(4)}
    for n, (t, k) in enumerate(edges):
        corners[k] += [(t - 10e-12, 0.0), (t + 10e-12, VDD), (t + width_of(n) - 10e-12, VDD),
                       (t + width_of(n) + 10e-12, 0.0)]
    return time, {k: ramps(time, points) for k, points in corners.items()}


@pytest.mark.parametrize("narrow", [9, 14])
def test_cks_width_takes_the_shortest_pulse_in_either_order(narrow):
    edges = [(2e-9 + n * UI, n % 4) for n in range(20)]
    time, cks = cks_pulses(edges, lambda n: 0.55 * UI if n == narrow else 0.7 * UI, 2e-9 + 22 * UI)
    assert measure.cks_width(time, cks, edges, VDD, 8) == pytest.approx(0.55 * UI, abs=1e-15)
    # A narrow pulse in the warm-up does not count
    time, cks = cks_pulses(edges, lambda n: 0.3 * UI if n == 2 else 0.7 * UI, 2e-9 + 22 * UI)
    assert measure.cks_width(time, cks, edges, VDD, 8) == pytest.approx(0.7 * UI, abs=1e-15)
    # The last pulse never ends, as when the strobe stops
    cut = time < edges[-1][0] + 0.3 * UI
    assert measure.cks_width(time[cut], {k: v[cut] for k, v in cks.items()}, edges, VDD, 8) == \
        pytest.approx(0.7 * UI, abs=1e-15)
    cut = time < edges[-2][0] + 0.3 * UI
    with pytest.raises(ValueError, match="never falls"):
        measure.cks_width(time[cut], {k: v[cut] for k, v in cks.items()}, edges, VDD, 8)


def capture_case(late_of):
    """CKS edge n at 2 ns + n UI; phases 0 and 1 captured on one clock, 2 and 3 on another, every 4 UI."""
    edges = [(2e-9 + n * UI, n % 4) for n in range(20)]
    late = 2e-9 + 0.3 * UI + 3 * UI + 4 * UI * np.arange(-1, 7)
    early = late + 2 * UI
    capture = {0: late, 1: late, 2: early, 3: early}
    return edges, {k: np.array([t + late_of(t) for t in times]) for k, times in capture.items()}


def test_capture_time_from_each_cks_edge():
    edges, capture = capture_case(lambda t: 0.0)
    # Phase 1 is captured 2.3 UI after its edge and phase 0 3.3 UI after; an edge 0.7 UI before CKS is no capture
    assert measure.capture_time(edges, capture, UI, 8) == pytest.approx(2.3 * UI, abs=1e-15)


@pytest.mark.parametrize("when", [2e-9 + 13.5 * UI, 2e-9 + 17.5 * UI])
def test_capture_time_takes_the_earliest_in_either_order(when):
    edges, capture = capture_case(lambda t: -0.2 * UI if abs(t - when) < 0.5 * UI else 0.0)
    assert measure.capture_time(edges, capture, UI, 8) == pytest.approx(2.1 * UI, abs=1e-15)


def test_capture_time_refuses_a_missing_capture():
    edges, capture = capture_case(lambda t: 0.0)
    with pytest.raises(ValueError, match="no capture"):
        measure.capture_time(edges, capture | {2: capture[2][:3]}, UI, 8)
    with pytest.raises(ValueError, match="capture clock"):
        measure.capture_time(edges, {k: capture[k] for k in (0, 1, 2)}, UI, 8)
    with pytest.raises(ValueError, match="leave out a phase"):
        measure.capture_time(edges[:11], capture, UI, 8)


RETIMER = """.subckt retimer d0 d1 d2 d3 ph0 ph90 ph180 ph270 rst q0 clk200 vdd vss
Xbuf90 ph90 vss vss vdd vdd ck90 sky130_fd_sc_hd__clkbuf_2 $ buffer
Xa0 ck270 d0 vss vss vdd vdd a0 sky130_fd_sc_hd__dfxtp_1 $ flop
Xa1 ck270 d1 vss vss vdd vdd a1 sky130_fd_sc_hd__dfxtp_1
Xn2 ck90 d2 vss vss vdd vdd n2 sky130_fd_sc_hd__dfxtp_1 $ flop
Xn0 ck90 a0 vss vss vdd vdd n0 sky130_fd_sc_hd__dfxtp_1 $ second step
Xn3 ck90 d3 vss vss vdd vdd n3 sky130_fd_sc_hd__dfxtp_1
.ends
"""


def test_capture_clocks_of_the_retimer():
    assert measure.capture_clocks(RETIMER) == {0: "ck270", 1: "ck270", 2: "ck90", 3: "ck90"}
    with pytest.raises(ValueError, match="d\\[3\\]"):
        measure.capture_clocks(RETIMER.replace("Xn3 ck90 d3", "Xn3 ck90 n2"))
    with pytest.raises(ValueError, match="two flops"):
        measure.capture_clocks(RETIMER.replace("Xn0 ck90 a0", "Xn0 ck90 d0"))


def test_strobe_delay_nets_follow_the_ports():
    six = ".subckt strobe_delay ck_in ckb_in code0 code1 code2 code3 code4 code5 ck ckb vdd vss\n.ends\n"
    seven = ".subckt strobe_delay ck_in ckb_in code0 code1 code2 code3 code4 code5 code6 rate ck ckb vdd vss\n.ends\n"
    assert measure.strobe_delay_nets(six) == ["ck_rx", "ckb_rx"] + [f"delay_code{b}" for b in range(6)] + \
        ["ck", "ckb", "vdd_clk", "0"]
    assert measure.strobe_delay_nets(seven)[2:11] == [f"delay_code{b}" for b in range(7)] + ["rate", "ck"]
    with pytest.raises(ValueError, match="trim"):
        measure.strobe_delay_nets(six.replace("code5", "trim"))


# CKS EDGE SHIFT

def test_edge_shift_against_the_quiet_run():
    quiet = [(FIRST + n * UI, n % 4) for n in range(40)]
    launch = FIRST + 20.3 * UI

    def shift(t):
        return 8e-12 * np.exp(-(t - launch) / (3 * UI)) if t >= launch else 0.0

    disturbed = [(t + shift(t), k) for t, k in quiet]
    pairs = measure.edge_shift(quiet, disturbed, launch, 12 * UI)
    assert pairs.shape == (12, 2)
    assert pairs[:, 0] == pytest.approx(FIRST + np.arange(21, 33) * UI - launch, abs=1e-18)
    assert pairs[:, 1] == pytest.approx([shift(t) for t in FIRST + np.arange(21, 33) * UI], abs=1e-18)
    assert pairs[0, 1] > 0


def test_edge_shift_ignores_edges_outside_the_window():
    quiet = [(FIRST + n * UI, n % 4) for n in range(40)]
    launch = FIRST + 20.3 * UI
    # The disturbed run reaches one more edge before the stop, and lacks one long before the aggressor edge
    disturbed = quiet[:3] + quiet[4:] + [(FIRST + 40 * UI - 0.1 * UI, 0)]
    pairs = measure.edge_shift(quiet, disturbed, launch, 12 * UI)
    assert pairs.shape == (12, 2)
    assert pairs[:, 1] == pytest.approx(np.zeros(12), abs=1e-18)


def test_edge_shift_refuses_garbled_runs():
    quiet = [(FIRST + n * UI, n % 4) for n in range(40)]
    launch = FIRST + 20.3 * UI
    with pytest.raises(ValueError, match="quiet run has no"):
        measure.edge_shift([], quiet, launch, 12 * UI)
    with pytest.raises(ValueError, match="partner"):
        measure.edge_shift(quiet, sorted((t + 1.5 * UI * (n == 25), k) for n, (t, k) in enumerate(quiet)), launch,
                           12 * UI)
    with pytest.raises(ValueError, match="partner"):
        measure.edge_shift(quiet, quiet[:25] + quiet[26:], launch, 12 * UI)
    with pytest.raises(ValueError, match="phase 2"):
        measure.edge_shift(quiet, [(t, k) for t, k in quiet if k != 2], launch, 12 * UI)
    with pytest.raises(ValueError, match="time order"):
        measure.edge_shift(quiet, quiet[::-1], launch, 12 * UI)
    with pytest.raises(ValueError, match="window"):
        measure.edge_shift(quiet, quiet, FIRST + 60 * UI, 12 * UI)


# OFFSET LADDER

def comparator_outputs(decisions, first=1e-9):
    """outp and outn of a comparator deciding each entry (1, 0, or -1 for neither) at first + 4 n UI."""
    time = np.arange(0, round((first + (len(decisions) + 1) * 4 * UI) / 1e-12)) * 1e-12
    corners_p, corners_n = [(0.0, VDD)], [(0.0, VDD)]
    for n, decision in enumerate(decisions):
        t = first + 4 * n * UI
        fall = [(t + 280e-12, VDD), (t + 320e-12, 0.0), (t + 900e-12, 0.0), (t + 940e-12, VDD)]
        dip = [(t + 280e-12, VDD), (t + 320e-12, 1.0), (t + 900e-12, 1.0), (t + 940e-12, VDD)]
        corners_n += fall if decision == 1 else dip
        corners_p += fall if decision == 0 else dip
    instants = first + 4 * UI * np.arange(len(decisions))
    return time, ramps(time, corners_p), ramps(time, corners_n), instants


def test_comparator_decisions_read_the_falling_output():
    time, outp, outn, instants = comparator_outputs([1, 0, -1, 1])
    assert list(measure.comparator_decisions(time, outp, outn, instants, 1.5 * UI, VDD)) == [1, 0, -1, 1]
    assert list(measure.comparator_decisions(time, outn, outp, instants, 1.5 * UI, VDD)) == [0, 1, -1, 0]
    with pytest.raises(ValueError, match="no samples"):
        measure.comparator_decisions(time, outp, outn, [time[-1] + 1e-9], 1.5 * UI, VDD)


def test_ladder_crossing_between_codes():
    votes = {26: [1, 1], 27: [1, 1, 1], 28: [1, -1], 29: [0, 0], 30: [0], 31: [0, 0]}
    assert measure.ladder_crossing(votes) == 28.5
    assert measure.ladder_crossing(dict(reversed(list(votes.items())))) == 28.5
    assert measure.ladder_crossing({26: [1], 27: [1, 0], 28: [0]}) == 27.0


def test_ladder_crossing_takes_one_split_vote_past_the_first_zero():
    votes = {code: [1] for code in range(22, 32)} | {32: [0], 33: [1, 0]} | {code: [0] for code in range(34, 38)}
    assert measure.ladder_crossing(votes) == 32.0
    with pytest.raises(ValueError, match="do not fall"):
        measure.ladder_crossing({30: [1], 31: [0], 32: [0], 33: [1, 0], 34: [0]})
    with pytest.raises(ValueError, match="do not fall"):
        measure.ladder_crossing({30: [1], 31: [0], 32: [1, 0], 33: [1, 0], 34: [0]})


def test_ladder_crossing_refuses_a_garbled_ladder():
    with pytest.raises(ValueError, match="do not fall"):
        measure.ladder_crossing({26: [1], 27: [0], 28: [1], 29: [0]})
    with pytest.raises(ValueError, match="straddle"):
        measure.ladder_crossing({26: [1], 27: [1]})
    with pytest.raises(ValueError, match="straddle"):
        measure.ladder_crossing({26: [0], 27: [0]})
    with pytest.raises(ValueError, match="never decided"):
        measure.ladder_crossing({26: [1], 27: [-1, -1], 28: [0]})
    with pytest.raises(ValueError, match="was tried"):
        measure.ladder_crossing({22: [1], 26: [0]})


# VREF

def test_vref_figures_known_answer():
    gain, step = measure.vref_figures({"x": 0.4406, "vref": 1.2729}, {"x": 0.5027, "vref": 1.2214}, 29, 25)
    assert step == pytest.approx(0.012875, rel=1e-3)
    assert gain == pytest.approx(-1.2058, rel=1e-3)
    with pytest.raises(ValueError, match="lower the slicer input"):
        measure.vref_figures({"x": 0.5027, "vref": 1.2729}, {"x": 0.4406, "vref": 1.2214}, 29, 25)
    with pytest.raises(ValueError, match="did not move"):
        measure.vref_figures({"x": 0.44, "vref": 1.27}, {"x": 0.44, "vref": 1.27}, 29, 25)


def test_nominal_vref_code_sits_at_the_pad_midpoint():
    assert measure.nominal_vref_code(1.8) == 29
    assert measure.nominal_vref_code(1.71) == 29
    assert measure.nominal_vref_code(1.89) == 29


# FIGURES FOR THE LOGIC BENCH

def test_written_figures_read_back(tmp_path):
    from chrono_slice import link
    from chrono_slice.model import synthetic_figures

    figures = synthetic_figures()
    figures.to_json(tmp_path / link.FIGURES_FILE)
    with pytest.raises(FileNotFoundError, match="did not finish"):
        link.write_figures(tmp_path / "cases" / "figures.json", tmp_path)
    (tmp_path / link.BATHTUB_FILE).write_text("{}")
    link.write_figures(tmp_path / "cases" / "figures.json", tmp_path)
    text = (tmp_path / "cases" / "figures.json").read_text()
    assert text.startswith('{"generated": "by chrono_slice.link.write_figures')
    back = link.read_figures(tmp_path / "cases" / "figures.json")
    assert back.corner == figures.corner and back.cks_shift_code == figures.cks_shift_code
    assert back.pulse_rise == pytest.approx(figures.pulse_rise, rel=1e-6, abs=1e-12)
    assert back.clock_delay == pytest.approx(figures.clock_delay, rel=1e-6)

    (tmp_path / "bare.json").write_text(text.replace('"generated"', '"made"'))
    with pytest.raises(ValueError, match="write_figures"):
        link.read_figures(tmp_path / "bare.json")
    with pytest.raises(FileNotFoundError):
        link.write_figures(tmp_path / "other.json", tmp_path / "missing")
