import numpy as np
import pytest

from chrono_slice import aggressor, lane
from chrono_slice.prbs import prbs

UI = 625e-12
DATA = prbs(7, 24)


# AGGRESSOR PATTERN

def test_segment_starts_under_the_first_prbs_bit():
    bits = aggressor.neighbour_bits([0, 0, 1, 1, 0], 9, 2)
    assert list(bits) == [1, 1, 0, 0, 1, 1, 0, 0, 0]


@pytest.mark.parametrize("segment", [[], [1, 2, 0], [[1, 0], [0, 1]]])
def test_garbled_segment_fails(segment):
    with pytest.raises(ValueError):
        aggressor.neighbour_bits(segment, 8, 0)


# FINITE READS

def test_read_found_with_one_wrong_bit():
    received = np.concatenate([np.zeros(5, np.uint8), DATA, np.ones(6, np.uint8)])
    received[5 + 10] ^= 1
    check = aggressor.read_errors(received, DATA)
    assert (check.errors, check.bits, check.shift) == (1, 24, 5)


def test_bits_that_never_came_out_count_as_errors():
    received = np.concatenate([np.ones(5, np.uint8), DATA[:-3]])
    check = aggressor.read_errors(received, DATA)
    assert (check.errors, check.shift) == (3, 5)


@pytest.mark.parametrize("decoy_first", [True, False])
def test_best_alignment_wins_in_either_order(decoy_first):
    decoy = DATA.copy()
    decoy[[2, 9, 17]] ^= 1
    true = DATA.copy()
    true[4] ^= 1
    gap = np.ones(4, np.uint8)
    parts = [decoy, gap, true] if decoy_first else [true, gap, decoy]
    check = aggressor.read_errors(np.concatenate(parts), DATA)
    assert check.errors == 1
    assert check.shift == (28 if decoy_first else 0)


def test_empty_stream_loses_every_bit():
    assert aggressor.read_errors([], DATA).errors == 24


@pytest.mark.parametrize("received, data", [([0, 1, 2, 1], DATA), (DATA, []), (DATA, [0.5, 1])])
def test_garbled_read_fails(received, data):
    with pytest.raises(ValueError):
        aggressor.read_errors(received, data)


def test_received_bits_from_clk200_rising_edges():
    # Two words, q0 the earliest bit, captured half a period after each launch
    time = np.linspace(0, 20e-9, 2001)
    clk200 = np.where((time % 5e-9) > 2.5e-9, 1.8, 0.0)
    words = [0b10110001, 0b01001110]
    table = {"time": time, "v(clk200)": clk200}
    for b in range(8):
        level = [(word >> b & 1) * 1.8 for word in words]
        table[f"v(q{b})"] = np.where(time < 7e-9, level[0], level[1])
    bits = aggressor.received_bits(table, 1.8, before=12e-9)
    assert list(bits) == [1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]


# CKS SPREAD

def clock_edges(bumps, count=40, delays=(300e-12, 310e-12, 290e-12, 305e-12)):
    launches = 10e-9 + np.arange(count) * UI
    edges = [[] for _ in range(4)]
    for n, launch in enumerate(launches):
        k = (n + 1) % 4
        edges[k].append(launch + delays[k] + bumps.get(n, 0.0))
    return [np.array(e) for e in edges], launches


def test_one_late_edge_sets_the_spread():
    edges, launches = clock_edges({13: 12e-12})
    # Ten edges a phase, so the late one sits 0.9 of its bump above its phase mean and the others 0.1 below
    assert aggressor.cks_spread(edges, launches) == pytest.approx(12e-12, rel=1e-6)


@pytest.mark.parametrize("late, early", [(13, 22), (22, 13)])
def test_late_and_early_edges_add_in_either_order(late, early):
    edges, launches = clock_edges({late: 8e-12, early: -5e-12})
    assert aggressor.cks_spread(edges, launches) == pytest.approx(13e-12 * 0.9, rel=1e-6)


def test_phase_offsets_alone_give_no_spread():
    edges, launches = clock_edges({})
    assert aggressor.cks_spread(edges, launches) == pytest.approx(0, abs=1e-18)


def test_lost_cks_edge_fails():
    edges, launches = clock_edges({})
    edges[2] = edges[2][:-1]
    with pytest.raises(ValueError):
        aggressor.cks_spread(edges, launches)


def test_phases_out_of_turn_fail():
    edges, launches = clock_edges({})
    edges[1][3], edges[3][3] = edges[3][3], edges[1][3]
    with pytest.raises(ValueError):
        aggressor.cks_spread([np.sort(e) for e in edges], launches)


def test_cks_before_its_launch_fails():
    edges, launches = clock_edges({}, delays=(-10e-12, 300e-12, 300e-12, 300e-12))
    with pytest.raises(ValueError):
        aggressor.cks_spread(edges, launches)


# CURSOR DELAY

def delayed_nrz(bits, delay, start=2e-9, edge=50e-12):
    points = lane.nrz_pwl(list(bits), start + delay, UI, 1.0, edge=edge)
    time, value = map(np.array, zip(*points))
    time = np.append(time, start + delay + (len(bits) + 2) * UI)
    return time, np.append(value, value[-1])


@pytest.mark.parametrize("delay", [1.3e-9, 5.6e-9])
def test_cursor_delay_of_a_delayed_line(delay):
    bits = prbs(7, 127)
    time, value = delayed_nrz(bits, delay)
    # Every lag that samples a settled bit scores alike, so the cursor lies mid-way between the edge's end and the next
    assert aggressor.cursor_delay(time, value, bits, 2e-9, UI) == pytest.approx(delay + (UI + 50e-12) / 2, abs=UI / 50)


def test_cursor_delay_of_a_flat_pattern_fails():
    time, value = delayed_nrz(np.ones(64, np.uint8), 1e-9)
    with pytest.raises(ValueError):
        aggressor.cursor_delay(time, value, np.ones(64, np.uint8), 2e-9, UI)


def test_cursor_delay_with_nan_fails():
    bits = prbs(7, 64)
    time, value = delayed_nrz(bits, 1e-9)
    value[10] = np.nan
    with pytest.raises(ValueError):
        aggressor.cursor_delay(time, value, bits, 2e-9, UI)


# MODEL AGREEMENT

@pytest.mark.parametrize("model, expected", [(0.09, 10.0), (0.12, 20.0), (0.05, 50.0)])
def test_eye_error_both_signs(model, expected):
    assert aggressor.eye_error_pct(model, 0.1) == pytest.approx(expected)


def test_closed_transistor_eye_cannot_agree():
    assert aggressor.eye_error_pct(0.1, -0.02) == float("inf")


def test_missing_model_eye_fails():
    with pytest.raises(ValueError):
        aggressor.eye_error_pct(float("nan"), 0.1)


# READ PROTOCOL STIMULUS

def level(points, t):
    time, value = zip(*points)
    return np.interp(t, time, value)


@pytest.mark.parametrize("preamble", [1, 2, 3, 4, 7])
def test_protocol_keeps_its_own_timing_rules(preamble):
    case = aggressor.protocol_reads(prbs(15, 127), 1.8, 1.8, preamble)
    controls = case.stimulus.controls
    lead = aggressor.PREAMBLE_LEAD + 2 * preamble
    # flush_en moves only while flush_ck is low, and the flush ends before rst
    for t in case.flush_en:
        assert level(controls["flush_ck"], t) == 0
    assert level(controls["rst"], case.rst_a - 1e-12) == 0
    assert level(controls["rst"], case.release_b - 1e-12) == pytest.approx(1.8)
    # Read B's first DQS edge leaves the DRAM after rst is released, less the board trace
    first_edge = aggressor.START + (case.first_b + 0.5) * UI
    assert first_edge + aggressor.TRACE_DELAY >= case.release_b
    # Both reads end on the divider step that takes longest to reach the logic
    for read in (case.read_a, case.read_b):
        assert (lead + read.size - 1) % 8 == 6
    # Read A ends in seven ones and six zeros, and read B starts 0, 1, each behind its own preamble
    dq = np.array(case.stimulus.dq_bits)
    end_a = lead + case.read_a.size
    assert list(dq[:lead]) == [1] * lead
    assert list(dq[end_a - 13:end_a]) == [1] * 7 + [0] * 6
    assert list(dq[case.first_b:case.first_b + lead + 2]) == [1] * lead + [0, 1]
    # DQS leaves idle, toggles for the preamble and the data, and returns to idle once after each read
    dqs, _ = case.stimulus.strobe
    edges = np.array([t for t, _ in edges_of(dqs)]) - aggressor.START / UI - 0.5
    assert np.count_nonzero(edges < case.first_b) == end_a + 1
    assert np.count_nonzero((edges >= case.first_b) & (edges < case.first_b + lead)) == lead


def test_longer_preamble_lengthens_the_reads_at_their_far_ends():
    three_a, three_b = aggressor.protocol_bits(3)
    four_a, four_b = aggressor.protocol_bits(4)
    assert (four_a.size, four_b.size) == (three_a.size + 6, three_b.size + 6)
    assert list(four_a[6:]) == list(three_a)
    assert list(four_b[:three_b.size]) == list(three_b)


@pytest.mark.parametrize("preamble", [0, 8, -1, 2.5, True, None])
def test_protocol_rejects_a_preamble_the_register_cannot_hold(preamble):
    with pytest.raises(ValueError):
        aggressor.protocol_reads(prbs(15, 127), 1.8, 1.8, preamble)


class Stopped(Exception):
    pass


@pytest.mark.parametrize("trained", [2, 5])
def test_lane_bench_plays_the_preamble_that_training_set(monkeypatch, tmp_path, trained):
    from types import SimpleNamespace

    from chrono_slice import link, ngspice

    for name, value in (("SIGNOFF_CORNER", "ss"), ("SIGNOFF_VDD", "1.71"), ("SIGNOFF_VDDQ", "1.71")):
        monkeypatch.setenv(name, value)
    stage = SimpleNamespace(codes=None, model=None, segment=prbs(15, 127), trained=SimpleNamespace(preamble=trained))
    monkeypatch.setattr(ngspice, "corner_files", lambda: (tmp_path / "header.sp", tmp_path / "netlist.sp"))
    monkeypatch.setattr(ngspice, "run_folder", lambda: tmp_path)
    monkeypatch.setattr(link, "model_stage", lambda *args, **options: stage)
    played = []

    def protocol_reads(segment, vdd, vddq, preamble):
        played.append(preamble)
        raise Stopped

    monkeypatch.setattr(aggressor, "protocol_reads", protocol_reads)
    with pytest.raises(Stopped):
        aggressor.lane_bench()
    assert played == [trained]


def edges_of(points):
    """Start time and new level of every edge in PWL points."""
    return [(round(t0 / UI, 3), v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0]


def test_strobe_burst_edges_and_return_to_idle():
    dqs, dqsb = lane.strobe_bursts([(2, 3)], 0.0, UI, 1.8)
    # DQS falls, rises and falls on the three edges, then returns high one UI later; DQS# mirrors it from the second
    assert edges_of(dqs) == [(2.5, 0.0), (3.5, 1.8), (4.5, 0.0), (5.5, 1.8)]
    assert edges_of(dqsb) == [(3.5, 0.0), (4.5, 1.8)]


@pytest.mark.parametrize("bursts", [[(0, 4)], [(0, 3), (3, 3)]])
def test_strobe_burst_even_or_overlapping_fails(bursts):
    with pytest.raises(ValueError):
        lane.strobe_bursts(bursts, 2e-9, UI, 1.8)


def test_flush_clock_runs_its_cycles():
    points = lane.clock_pwl(10 * UI, 2, 2 * UI, 1.8)
    assert edges_of(points) == [(10.0, 1.8), (11.0, 0.0), (12.0, 1.8), (13.0, 0.0)]
