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
TRUE_DELAYS = {0: 6.76e-9, 32: 7.24e-9, 63: 7.79e-9}


def cks_train(codes, changes, count=42, line=5.5e-9):
    """CKS edge n fired by launch n + 2, at the delay of the code in force when its edge reaches the delay line.

    Edges that reach the line within one UI of a change wander by 0.2 UI, as edges caught inside it do.
    """
    times = []
    bounds = [-np.inf, *changes, np.inf]
    for n in range(count):
        launch = FIRST + (n + measure.LOST_LAUNCHES) * UI
        arrival = launch + line
        code = next(codes[i] for i in range(len(codes)) if bounds[i] <= arrival < bounds[i + 1])
        t = launch + TRUE_DELAYS[code]
        if any(0 <= arrival - change < UI for change in changes):
            t += 0.2 * UI
        times.append(t)
    return np.array(times)


@pytest.mark.parametrize("codes", [(0, 32, 63), (63, 32, 0)])
def test_clock_delays_per_code(codes):
    changes = [FIRST + 24 * UI, FIRST + 34 * UI]
    times = cks_train(codes, changes)
    assert np.all(np.diff(times) > 0)
    delays = measure.clock_delays(times, FIRST, UI, changes, codes, 5 * UI, 6)
    assert delays == pytest.approx([TRUE_DELAYS[code] for code in codes], abs=1e-15)


def test_clock_delays_pair_each_edge_with_its_own_launch():
    changes = [FIRST + 24 * UI, FIRST + 34 * UI]
    times = cks_train((0, 32, 63), changes)
    # One edge lost at the start moves every pairing by a whole UI
    delays = measure.clock_delays(times[1:], FIRST, UI, changes, (0, 32, 63), 5 * UI, 6)
    assert delays[0] == pytest.approx(TRUE_DELAYS[0] + UI, abs=1e-15)


def test_clock_delays_refuse_garbled_edges():
    changes = [FIRST + 24 * UI, FIRST + 34 * UI]
    times = cks_train((0, 32, 63), changes)
    with pytest.raises(ValueError, match="time order"):
        measure.clock_delays(times[::-1], FIRST, UI, changes, (0, 32, 63), 5 * UI, 6)
    with pytest.raises(ValueError, match="changes"):
        measure.clock_delays(times, FIRST, UI, changes[:1], (0, 32, 63), 5 * UI, 6)
    with pytest.raises(ValueError, match="code 63"):
        measure.clock_delays(times[:26], FIRST, UI, changes, (0, 32, 63), 5 * UI, 6)
    with pytest.raises(ValueError, match="NaN"):
        measure.clock_delays(np.where(np.arange(times.size) == 3, np.nan, times), FIRST, UI, changes, (0, 32, 63),
                             5 * UI, 6)
    with pytest.raises(ValueError, match="before its strobe launch"):
        measure.clock_delays(times - 7.5e-9, FIRST, UI, [], (0,), 5 * UI, 6)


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


def test_decision_delays_per_signed_input():
    delays = {0.1: 300e-12, -0.1: 310e-12, 0.01: 350e-12, -0.01: 370e-12}
    time, q, edges, bits, signed = decision_case(lambda n: delays[signed_input(n)])
    worst = measure.decision_delays(time, q, edges, bits, signed, VDD, UI, 8)
    assert sorted(worst) == [-0.1, -0.01, 0.01, 0.1]
    for value, delay in delays.items():
        assert worst[value] == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("slow", [12, 15])
def test_decision_delays_worst_in_either_order(slow):
    time, q, edges, bits, signed = decision_case(lambda n: 400e-12 if n == slow else 300e-12)
    worst = measure.decision_delays(time, q, edges, bits, signed, VDD, UI, 8)
    assert worst[0.1] == pytest.approx(400e-12, abs=1e-15)
    assert worst[-0.1] == pytest.approx(300e-12, abs=1e-15)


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
