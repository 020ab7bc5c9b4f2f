from dataclasses import replace

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from chrono_slice import eye, measure, model
from chrono_slice.prbs import prbs

UI = 625e-12
DT = UI / 256
CURSOR = 4 * UI
SIGMA = 5e-12 / UI
Q = ndtri(1 - 1e-12)   # 7.03


def linear_wave(bits, pulse, length, idle=20):
    """Sum of (b - 1/2) * p(t - n * ui) with the line idling high before bit 0."""
    stride = int(round(UI / DT))
    wave = np.zeros(length)
    for n, bit in enumerate(np.concatenate((np.ones(idle), bits))):
        start = (n - idle) * stride
        lo, hi = max(start, 0), min(start + pulse.size, length)
        if hi > lo:
            wave[lo:hi] += (bit - 0.5) * pulse[lo - start:hi - start]
    return wave


def rectangle(cursors):
    """Pulse that holds cursors[L] over the whole UI L after the main cursor's."""
    stride = int(round(UI / DT))
    pulse = np.zeros(16 * stride)
    for lag, height in enumerate(cursors):
        first = int(round((CURSOR + (lag - 0.5) * UI) / DT))
        pulse[first:first + stride] = height
    return pulse


def linear_figures(cursors, late_ui=0.55, **changes):
    pulse = rectangle(cursors)
    played = np.tile(model.de_bruijn(), 3)
    wave = linear_wave(played, pulse, (played.size + 8) * 256 + int(CURSOR / DT))
    figures = model.BlockFigures(
        corner="tt", ui=UI, vdd=1.8, dt=DT, boost=0, vref_code=32, vref_gain=-0.8, vref_step=0.01,
        pulse_rise=pulse, pulse_fall=-pulse, level_high=sum(cursors) / 2, level_low=-sum(cursors) / 2,
        debruijn_bits=played, debruijn_wave=wave, cursor_delay=CURSOR,
        decision_input=np.array([-0.1, -1e-3, -1e-4, 1e-4, 1e-3, 0.1]),
        decision_delay=np.array([0.5, 0.8, 2.3, 2.3, 0.8, 0.5]) * UI,
        comparator_delay=np.array([0.2, 0.5, 2.0, 2.0, 0.5, 0.2]) * UI, cks_width=UI, capture_deadline=2 * UI,
        lsb=5e-3, offset=6e-3, residual=0.0,
        clock_codes=np.array([0, 127]), clock_delay=CURSOR - UI + (0.5 + late_ui) * UI + np.array([0, 127]) * 16e-12,
        aggressor_dt=10e-12, aggressor_rise_slicer=np.zeros(100), aggressor_fall_slicer=np.zeros(100),
        cks_shift_rise=np.array([[0.0, 0.0], [1e-9, 0.0]]), cks_shift_fall=np.array([[0.0, 0.0], [1e-9, 0.0]]),
        cks_shift_code=18)
    return replace(figures, **changes)


@pytest.fixture(scope="module")
def linear():
    return model.LinkModel.from_figures(linear_figures([0.4, 0.1, 0.05]))


@pytest.fixture(scope="module")
def synthetic():
    return model.LinkModel.synthetic()


# LEVELS AND THRESHOLDS

def test_levels_of_a_linear_pulse(linear):
    assert linear.slicer_input([0, 0, 0, 0, 1, 1], 0.5, 32) == pytest.approx(0.2 + 0.05 - 0.025, abs=1e-9)
    assert linear.slicer_input([1, 1, 1, 0, 1, 0], 0.1, 32) == pytest.approx(-0.2 + 0.05 - 0.025, abs=1e-9)
    assert linear.threshold_plus == pytest.approx(0.075, abs=1e-9)
    assert linear.threshold_minus == pytest.approx(-0.075, abs=1e-9)
    assert linear.h1 == pytest.approx(0.075, abs=1e-9)


def test_vref_code_moves_the_input_down():
    model_ = model.LinkModel.from_figures(linear_figures([0.4, 0.1, 0.05]))
    history = [1, 0, 1, 1, 0, 1]
    centre = model_.slicer_input(history, 0.5, 32)
    assert model_.slicer_input(history, 0.5, 35) - centre == pytest.approx(-0.8 * 0.01 * 3, abs=1e-12)
    assert model_.slicer_input(history, 0.5, 30) - centre == pytest.approx(0.8 * 0.01 * 2, abs=1e-12)


def test_tail_past_the_history_is_taken_out_of_the_de_bruijn_levels():
    tailed = model.LinkModel.from_figures(linear_figures([0.4, 0.1, 0, 0, 0, 0, 0, 0.02]))
    # Six bits leave bit n-7 at its mean, eight bits give it
    assert tailed.slicer_input([0, 0, 0, 0, 0, 1], 0.5, 32) == pytest.approx(0.2 - 0.05, abs=1e-9)
    assert tailed.slicer_input([1, 0, 0, 0, 0, 0, 0, 1], 0.5, 32) == pytest.approx(0.2 - 0.05 + 0.01, abs=1e-9)
    assert tailed.slicer_input([0, 0, 0, 0, 0, 0, 0, 1], 0.5, 32) == pytest.approx(0.2 - 0.05 - 0.01, abs=1e-9)


def test_de_bruijn_run_cut_after_a_partial_period(linear):
    # Two and a quarter periods, the record ending one UI after the last launch
    played = np.resize(model.de_bruijn(), 144)
    wave = linear_wave(played, rectangle([0.4, 0.1, 0.05]), 144 * 256)
    cut = model.LinkModel.from_figures(replace(linear.figures, debruijn_bits=played, debruijn_wave=wave))
    assert np.allclose(cut.levels, linear.levels, atol=1e-12)

    # A record that ends 80 UI in holds no whole period past the pulse's reach
    with pytest.raises(ValueError):
        model.LinkModel.from_figures(replace(linear.figures, debruijn_bits=played, debruijn_wave=wave[:80 * 256]))


def test_short_history_and_bad_position_are_refused(linear):
    with pytest.raises(ValueError):
        linear.slicer_input([1, 0, 1, 1, 0], 0.5, 32)
    with pytest.raises(ValueError):
        linear.slicer_input([1, 0, 1, 1, 0, 2], 0.5, 32)
    with pytest.raises(ValueError):
        linear.slicer_input([1, 0, 1, 1, 0, 1], 1.0, 32)
    with pytest.raises(ValueError):
        linear.slicer_input([1, 0, 1, 1, 0, 1], 0.5, 64)


def test_de_bruijn_sequence():
    cycle = model.de_bruijn()
    assert cycle.size == 64
    assert model.is_de_bruijn(np.tile(cycle, 2))
    broken = np.tile(cycle, 2)
    broken[70] ^= 1
    assert not model.is_de_bruijn(broken)
    assert not model.is_de_bruijn(np.tile(prbs(7, 127)[:64], 2))


# STATISTICAL EYE

def test_eye_height_of_a_known_pulse(linear):
    # h0 = 0.4, h1 = 0.1, h2 = 0.05 at the matching h1 threshold: 2 * (h0 / 2 - h2)
    statistical = linear.statistical_eye()
    assert statistical.eye_height == pytest.approx(0.30, abs=2 * model.VOLTAGE_STEP)
    assert statistical.eye_width_ui == pytest.approx(1.0, abs=0.01)


def test_tail_past_six_ui_closes_the_eye_on_both_sides():
    tailed = model.LinkModel.from_figures(linear_figures([0.4, 0.1, 0.05, 0, 0, 0, 0, 0.02]))
    assert tailed.statistical_eye().eye_height == pytest.approx(0.26, abs=2 * model.VOLTAGE_STEP)


def eye_of(levels, tails=None, noise=None, **options):
    positions = np.array([0.5])
    tails = np.zeros((0, 1)) if tails is None else tails
    return model.statistical_eye(positions, np.asarray(levels, dtype=float)[:, None], tails, noise, 0.0, 0.0,
                                 **options)


def two_level(weak_history=None, weak=0.0):
    index = np.arange(64)
    levels = np.where(index & 1, 0.2, -0.2)
    if weak_history is not None:
        levels[weak_history] = weak
    return levels


@pytest.mark.parametrize("history", [0b000011, 0b000001])
def test_weak_one_on_either_side_sets_the_height(history):
    # 0b...11 follows a 1 (the +h1 side), 0b...01 follows a 0
    assert eye_of(two_level(history, 0.05)).height[0] == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("history", [0b000010, 0b000000])
def test_weak_zero_on_either_side_sets_the_height(history):
    assert eye_of(two_level(history, -0.12)).height[0] == pytest.approx(0.32, abs=1e-12)


def test_each_side_is_judged_at_its_own_threshold():
    index = np.arange(64)
    after_one = (index >> 1 & 1) == 1
    levels = np.where(index & 1, 0.2, -0.2) + np.where(after_one, 0.1, -0.1)
    positions = np.array([0.5])
    matched = model.statistical_eye(positions, levels[:, None], np.zeros((0, 1)), None, 0.1, -0.1)
    swapped = model.statistical_eye(positions, levels[:, None], np.zeros((0, 1)), None, -0.1, 0.1)
    assert matched.height[0] == pytest.approx(0.4, abs=1e-12)
    assert swapped.height[0] == pytest.approx(0.0, abs=1e-12)


def test_supply_noise_and_error_probability():
    noise = np.array([[-0.03], [0.0], [0.01], [0.0]])
    statistical = eye_of(two_level(), noise=noise)
    assert statistical.height[0] == pytest.approx(0.4 - 0.03 - 0.01, abs=1e-12)
    assert statistical.error[0] == 0.0

    # A decision loss above 0.19 V fails the 1s that meet -30 mV and the 0s that meet +10 mV
    lossy = eye_of(two_level(), noise=noise, decision_loss=0.195)
    assert lossy.error[0] == pytest.approx(0.5 * 0.25 + 0.5 * 0.25, abs=1e-12)


def test_isi_distribution_of_two_bits():
    values, probability = model.isi_distribution([0.01, 0.004], step=1e-3)
    support = values[probability > 0]
    assert np.allclose(support, [-0.007, -0.003, 0.003, 0.007])
    assert np.allclose(probability[probability > 0], 0.25)


# TIMING

def test_gaussian_jitter_alone_gives_the_q_of_1e_12():
    instants, probability = model.bathtub(np.zeros(128), [0.0], SIGMA)
    margin = model.timing_margin(instants, probability, 0.5)
    assert margin == pytest.approx(1 - 2 * 7.03 * 5 / 625, rel=0.01)
    assert margin == pytest.approx(1 - 2 * Q * SIGMA, abs=1e-3)


@pytest.mark.parametrize("instant", [0.4, 0.6])
def test_margin_takes_the_smaller_side(instant):
    instants, probability = model.bathtub(np.zeros(128), [0.0], SIGMA)
    assert model.timing_margin(instants, probability, instant) == pytest.approx(2 * (0.4 - Q * SIGMA), abs=1e-3)


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_deterministic_shift_moves_the_bathtub(shift):
    instants, probability = model.bathtub(np.zeros(128), [shift], SIGMA)
    assert model.timing_margin(instants, probability, 0.5) == pytest.approx(2 * (0.45 - Q * SIGMA), abs=1e-3)


def test_dual_dirac_shift():
    instants, probability = model.bathtub(np.zeros(128), [-0.05, 0.05], SIGMA)
    half = ndtri(1 - 2e-12)
    assert model.timing_margin(instants, probability, 0.5) == pytest.approx(2 * (0.45 - half * SIGMA), abs=1e-3)


def test_closed_cells_close_the_bathtub():
    error = np.zeros(128)
    error[:16] = 1.0
    instants, probability = model.bathtub(error, [0.0], SIGMA)
    assert model.timing_margin(instants, probability, 0.5625) == pytest.approx(2 * (0.4375 - Q * SIGMA), abs=1e-3)
    assert model.timing_margin(instants, probability, 0.1) == 0.0


def test_model_margin_with_gaussian_jitter_alone():
    # Clock path such that the trained code samples the middle of the bit
    figures = linear_figures([0.4, 0.1, 0.05], late_ui=1.0 - 18 * 16e-12 / UI)
    margin = model.LinkModel.from_figures(figures).timing_margin_ui()
    assert margin == pytest.approx(1 - 2 * 7.03 * 5 / 625, rel=0.01)


def test_sampling_instant_from_known_delays():
    assert model.sampling_instant_ui(2.0e-9, 1.8e-9, UI) == pytest.approx(1 + 0.2 / 0.625)
    figures = linear_figures([0.4, 0.1], clock_delay=np.array([2.0e-9, 4.032e-9]))
    linked = model.LinkModel.from_figures(replace(figures, cursor_delay=1.8e-9))
    assert linked.sampling_instant_ui(0) == pytest.approx(1.32)
    assert linked.sampling_instant_ui(10) == pytest.approx(1 + 0.36 / 0.625)
    assert linked.sampling_instant_ui(127) == pytest.approx(1 + 2.232 / 0.625)
    with pytest.raises(ValueError):
        linked.sampling_instant_ui(128)


CONVEX = {"quadratic": lambda code: 2e-9 + 12e-12 * code + 0.04e-12 * code ** 2,
          "exponential": lambda code: 2e-9 + 8e-12 * code + 40e-12 * np.expm1(code / 50)}


@pytest.mark.parametrize("curve", CONVEX)
def test_clock_delay_between_the_measured_codes_of_a_convex_curve(curve):
    delay = CONVEX[curve]
    codes = np.array(measure.CLOCK_CODES)
    assert codes.size >= 8
    figures = linear_figures([0.4, 0.1], clock_codes=codes, clock_delay=delay(codes))
    linked = model.LinkModel.from_figures(figures)
    every = np.arange(model.DELAY_CODES)
    error = np.array([linked.clock_delay(code) for code in every]) - delay(every)
    assert np.abs(error).max() < 1e-12
    # Straight lines between the same codes would miss by more than the 2 ps allowed
    assert np.abs(np.interp(every, codes, delay(codes)) - delay(every)).max() > 2e-12


def test_synthetic_clock_path(synthetic):
    assert synthetic.sampling_instant_ui(0) == pytest.approx(1.05)
    assert synthetic.sampling_instant_ui(1) - synthetic.sampling_instant_ui(0) == pytest.approx(16 / 625)


# COMPARATOR

SIZES = np.array([1e-4, 1e-3, 1e-2])


@pytest.mark.parametrize("slow_sign", [1, -1])
def test_settling_bound_takes_the_slower_sign(slow_sign):
    fast = np.array([2.0, 0.5, 0.2]) * UI
    slow = np.array([np.inf, 2.0, 0.2]) * UI
    inputs = np.concatenate((slow_sign * SIZES, -slow_sign * SIZES))
    delays = np.concatenate((slow, fast))
    # Slow side crosses 1 UI five ninths of the way from 1 mV to 10 mV
    assert model.settling_bound(inputs, delays, UI) == pytest.approx(1e-3 + 9e-3 / 1.8, rel=1e-9)


def test_settling_bound_below_the_smallest_input_is_that_input():
    inputs = np.concatenate((-SIZES, SIZES))
    assert model.settling_bound(inputs, np.full(6, 0.3 * UI), UI) == pytest.approx(1e-4)


def test_settling_bound_extrapolates_the_regeneration_law():
    # 0.2 UI at 10 mV and 0.1 UI more for each factor e, so 1 UI is reached at 10 mV * exp(-8)
    inputs = np.concatenate((-SIZES, SIZES))
    delays = np.tile((0.2 + 0.1 * np.log(1e-2 / SIZES)) * UI, 2)
    assert model.settling_bound(inputs, delays, UI) == pytest.approx(1e-2 * np.exp(-8), rel=1e-9)


def test_settling_bound_refuses_a_comparator_that_never_settles():
    with pytest.raises(ValueError):
        model.settling_bound([-1e-3, 1e-3], [2 * UI, 2 * UI], UI)
    with pytest.raises(ValueError):
        model.settling_bound([1e-3, 2e-3], [0.2 * UI, 0.1 * UI], UI)


def deadline_case():
    inputs = np.concatenate((-SIZES[::-1], SIZES))
    comparator = np.array([np.inf, 0.8, 0.3]) * UI
    latch = np.array([np.inf, 1.5, 0.6]) * UI
    return inputs, np.concatenate((comparator[::-1], comparator)), np.concatenate((latch[::-1], latch))


def test_min_input_meets_the_cks_fall_and_the_retimer_capture():
    inputs, comparator, latch = deadline_case()
    # Comparator against CKS falling at 0.6 UI: 1 mV + 9 mV * 0.2 / 0.5; mux_sr against capture at 1.2 UI:
    # 1 mV + 9 mV * 0.3 / 0.9
    assert model.min_input(inputs, comparator, 0.6 * UI, latch, 1.2 * UI) == pytest.approx(4.6e-3, rel=1e-9)
    assert model.min_input(inputs, comparator, 0.9 * UI, latch, 0.9 * UI) == pytest.approx(7e-3, rel=1e-9)
    # Each delay meets its own deadline, not the other's
    assert model.min_input(inputs, latch, 0.6 * UI, comparator, 1.2 * UI) == pytest.approx(1e-2, rel=1e-9)
    # One UI of settling is no deadline: a path slower than 1 UI still resolves 1 mV
    assert model.min_input(inputs, comparator, 0.9 * UI, latch, 1.6 * UI) == pytest.approx(1e-3, rel=1e-9)


# JOINT SUPPLY NOISE AND CKS SHIFT

CELLS = 100


def open_between(begin, end):
    """Error 1 outside [begin, end) UI and 0 inside, on CELLS equal cells."""
    centres = (np.arange(CELLS) + 0.5) / CELLS
    return np.where((centres >= begin) & (centres < end), 0.0, 1.0)


def margin_of(error, shifts, weights=None):
    instants, probability = model.bathtub(error, shifts, SIGMA, weights=weights)
    return model.timing_margin(instants, probability, 0.5)


def test_eye_moving_with_the_clock_cancels_the_shift():
    # Each aggressor history moves the eye as far as the CKS edge, so every bit is sampled where it would be quiet
    rows = np.array([open_between(0.35, 0.85), open_between(0.15, 0.65)])
    joint = margin_of(rows, [0.1, -0.1])
    assert joint == pytest.approx(margin_of(open_between(0.25, 0.75), [0.0]), abs=1e-3)
    assert joint == pytest.approx(2 * (0.25 - Q * SIGMA), abs=1e-3)
    # Taken apart, the shift meets the other history's eye as well
    independent = margin_of(rows.mean(axis=0), [0.1, -0.1])
    assert independent < joint - 0.3


def test_eye_moving_against_the_clock_doubles_the_shift():
    # One history: the eye moves 0.05 UI early and the CKS edge 0.05 UI late, which is the eye shifted by 0.1 UI
    joint = margin_of(open_between(0.2, 0.7)[None, :], [0.05])
    assert joint == pytest.approx(margin_of(open_between(0.25, 0.75), [0.1]), abs=1e-3)
    assert joint == pytest.approx(2 * (0.15 - Q * SIGMA), abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_joint_weights_pick_the_worse_history_in_either_order(order):
    rows = np.array([open_between(0.25, 0.75), open_between(0.1, 0.6)])[::order]
    weights = np.array([0.5, 0.5])
    assert margin_of(rows, [0.0, 0.0], weights) == pytest.approx(2 * (0.1 - ndtri(1 - 2e-12) * SIGMA), abs=1e-3)


def test_joint_bathtub_refuses_garbled_rows():
    rows = np.array([open_between(0.25, 0.75)] * 2)
    with pytest.raises(ValueError):
        model.bathtub(rows, [0.0, 0.1, 0.2], SIGMA)
    with pytest.raises(ValueError):
        model.bathtub(rows, [0.0, 0.1], SIGMA, weights=[0.5, 0.6])
    with pytest.raises(ValueError):
        model.bathtub(rows[0], [0.0], SIGMA, weights=[1.0])
    rows[1, 3] = np.nan
    with pytest.raises(ValueError):
        model.bathtub(rows, [0.0, 0.1], SIGMA)


def joint_case(samples=12, cells=6, seed=5):
    rng = np.random.default_rng(seed)
    step = 1e-4
    positions = (np.arange(cells) + 0.5) / cells
    index = np.arange(model.HISTORIES)
    levels = np.where(index & 1, 0.02, -0.02)[:, None] + rng.uniform(-0.012, 0.012, (model.HISTORIES, cells))
    levels += np.where(index >> 1 & 1, 0.004, -0.004)[:, None]
    tails = 2 * step * rng.integers(-20, 21, (3, cells))
    noise = step * rng.integers(-40, 41, (samples, cells))
    shifts = rng.choice([-0.02, 0.0, 0.03], samples)
    return positions, levels, tails, noise, shifts, step


def test_joint_error_against_a_direct_sum():
    positions, levels, tails, noise, shifts, step = joint_case()
    loss, vote = 1e-3, 2e-3
    values, weights, rows = model.joint_error(positions, levels, tails, noise, shifts, 0.004, -0.004, loss, vote,
                                              step=step)
    assert np.allclose(values, [-0.02, 0.0, 0.03])

    index = np.arange(model.HISTORIES)
    threshold = np.where(index >> 1 & 1, 0.004, -0.004)
    sign = 2.0 * (index & 1) - 1
    combos = np.array([[(n >> lag & 1) - 0.5 for lag in range(3)] for n in range(8)])
    direct = np.zeros((shifts.size, positions.size))
    for n in range(shifts.size):
        for i in range(positions.size):
            total = combos @ tails[:, i] + noise[n, i]
            margins = sign[:, None] * (levels[:, i, None] - threshold[:, None] + total[None, :])
            direct[n, i] = ndtr((loss - margins) / vote).mean()
    for k, value in enumerate(values):
        chosen = shifts == value
        assert weights[k] == pytest.approx(chosen.mean())
        assert np.allclose(rows[k], direct[chosen].mean(axis=0), atol=1e-12)


def test_joint_error_adds_up_to_the_statistical_eye():
    positions, levels, tails, noise, shifts, step = joint_case(samples=40)
    statistical = model.statistical_eye(positions, levels, tails, noise, 0.004, -0.004, 1e-3, 2e-3, step=step)
    _, weights, rows = model.joint_error(positions, levels, tails, noise, shifts, 0.004, -0.004, 1e-3, 2e-3,
                                         resolution=0.01, step=step)
    assert np.allclose(weights @ rows, statistical.error, atol=1e-12)


def test_joint_error_refuses_noise_that_does_not_match_the_shifts():
    positions, levels, tails, noise, shifts, step = joint_case()
    with pytest.raises(ValueError):
        model.joint_error(positions, levels, tails, noise[:-1], shifts, 0.004, -0.004, step=step)
    noise[2, 1] = np.inf
    with pytest.raises(ValueError):
        model.joint_error(positions, levels, tails, noise, shifts, 0.004, -0.004, step=step)


def test_model_margin_is_joint_and_equals_independent_without_supply_noise(linear):
    assert linear.timing_margin_ui() == pytest.approx(linear.timing_margin_ui(joint=False), abs=1e-6)


# SUPPLY NOISE

RISE = np.array([[0.0, 2e-3], [0.9 * UI, 2e-3], [0.95 * UI, 0.0], [2 * UI, 0.0]])
FALL = np.array([[0.0, -3e-3], [0.9 * UI, -3e-3], [0.95 * UI, 0.0], [2 * UI, 0.0]])


def test_ssn_of_a_short_pattern():
    bits = [1, 0, 0, 1, 1, 0]
    ssn = model.superpose(bits, [0.5 * UI], UI, RISE, FALL)[:, 0]
    assert np.allclose(ssn, [0, -3e-3, 0, 2e-3, 0, -3e-3])


def test_held_response_and_periodic_wrap():
    step_rise = np.array([[0.0, 0.0], [UI, 4e-3]])
    step_fall = np.array([[0.0, 0.0], [UI, -4e-3]])
    bits = [1, 0, 0, 0, 1, 1, 1, 1, 1, 1]
    ssn = model.superpose(bits, [UI], UI, step_rise, step_fall)[:, 0]
    assert np.allclose(ssn, [0, -4e-3, -4e-3, -4e-3, 0, 0, 0, 0, 0, 0])
    # Played as a loop, the first bit already sees the last edge
    looped = model.superpose([0, 1, 1, 1, 1, 1, 1, 1, 1, 1], [0.5 * UI], UI, step_rise, step_fall, periodic=True)
    assert looped[0, 0] == pytest.approx(-2e-3)
    assert looped[1, 0] == pytest.approx(-4e-3 + 2e-3)


def test_ssn_waveform_from_sampled_responses():
    dt = 10e-12
    rise = np.full(200, 1e-3)
    fall = np.full(200, -1e-3)
    time, value = model.ssn_waveform([1, 0, 1], rise, fall, dt, UI, points=4)
    assert time.size == value.size == 12
    assert np.allclose(value, [0] * 4 + [-1e-3] * 4 + [0] * 4)


def test_worst_segment_moves_with_the_pattern():
    # One aggressor low costs 1 mV on the bit it lands on and 3 mV on the next
    fall = np.array([[0.0, -1e-3], [0.99 * UI, -1e-3], [UI, -3e-3], [1.99 * UI, -3e-3], [2 * UI, 0.0], [3 * UI, 0.0]])
    rise = np.array([[0.0, 0.0], [3 * UI, 0.0]])
    early = np.array([1, 1, 0, 1, 1, 1, 1, 1])
    late = np.array([1, 1, 1, 1, 1, 1, 0, 1])
    assert model.worst_aggressor_segment(early, [1, 1], rise, fall, UI, 0.5 * UI) == (2, pytest.approx(3e-3))
    assert model.worst_aggressor_segment(late, [1, 1], rise, fall, UI, 0.5 * UI) == (6, pytest.approx(3e-3))
    # Against a victim 0 a falling aggressor helps
    assert model.worst_aggressor_segment(late, [0, 0], rise, fall, UI, 0.5 * UI)[1] == pytest.approx(0.0)


def test_worst_segment_agrees_with_a_direct_sum():
    rng = np.random.default_rng(3)
    pattern = rng.integers(0, 2, 60)
    victim = rng.integers(0, 2, 9)
    time = np.arange(40) * 0.25 * UI
    rise = np.column_stack((time, 4e-3 * np.exp(-time / 2e-9) * np.sin(time * 2 * np.pi * 200e6)))
    fall = np.column_stack((time, -1.3 * rise[:, 1]))
    start, score = model.worst_aggressor_segment(pattern, victim, rise, fall, UI, 0.3 * UI)

    harm = []
    for begin in range(pattern.size):
        segment = pattern[(begin + np.arange(victim.size)) % pattern.size]
        ssn = model.superpose(segment, [0.3 * UI], UI, rise, fall)[:, 0]
        harm.append((-(2.0 * victim - 1) * ssn).max())
    assert start == int(np.argmax(harm))
    assert score == pytest.approx(max(harm))


@pytest.mark.parametrize("q", [1.2, 3.0, 10.0])
def test_ring_q_of_a_damped_sine(q):
    time = np.arange(20000) * 10e-12
    omega = 2 * np.pi * 200e6
    ring = np.exp(-omega * time / (2 * q)) * np.sin(omega * np.sqrt(1 - 1 / (4 * q * q)) * time)
    assert model.ring_q(ring) == pytest.approx(q, rel=0.03)


def test_ssn_q_takes_the_higher_ring():
    time = np.arange(20000) * 10e-12
    omega = 2 * np.pi * 200e6

    def ring(q):
        return 5e-3 * np.exp(-omega * time / (2 * q)) * np.sin(omega * np.sqrt(1 - 1 / (4 * q * q)) * time)

    for rise_q, fall_q in ((2.0, 6.0), (6.0, 2.0)):
        figures = linear_figures([0.4, 0.1], aggressor_rise_slicer=ring(rise_q), aggressor_fall_slicer=-ring(fall_q))
        assert model.LinkModel.from_figures(figures).ssn_q() == pytest.approx(6.0, rel=0.03)


def test_cks_shift_is_refused_at_an_untrained_code(linear):
    assert linear.cks_shifts(18).size == 32767
    with pytest.raises(ValueError):
        linear.cks_shifts(20)


# REPLAY

def test_replay_of_a_quiet_linear_lane(linear):
    bits = prbs(7, 127)
    height, width = linear.replay_eye(bits, np.ones_like(bits))
    assert height == pytest.approx(0.30, abs=1e-9)
    assert width == pytest.approx(1.0, abs=0.02)


def test_replay_matches_a_direct_sum_with_a_long_tail():
    cursors = [0.4, 0.1, 0.05, 0, 0, 0, 0, 0.03]
    tailed = model.LinkModel.from_figures(linear_figures(cursors))
    bits = prbs(7, 127)
    wave = linear_wave(bits, rectangle(cursors), 140 * 256)
    time = np.arange(wave.size) * DT
    first = CURSOR - 0.5 * UI
    kept = (time >= first) & (time < first + bits.size * UI)
    direct = eye.fold_eye(time[kept], wave[kept], bits, UI, first, h1=tailed.h1)
    replay_time, replay = tailed.replay_waveform(bits, np.ones_like(bits))
    assert np.allclose(replay, np.interp(replay_time, time, wave), atol=1e-9)
    height, width = tailed.replay_eye(bits, np.ones_like(bits))
    assert height == pytest.approx(direct.height, abs=1e-9)
    assert height < 0.3 - 0.03
    assert width == pytest.approx(direct.width_ui, abs=0.02)


def test_replay_carries_the_sign_of_the_supply_noise():
    rise = np.full(300, 20e-3)
    fall = np.full(300, -20e-3)
    figures = linear_figures([0.4, 0.1, 0.05], aggressor_rise_slicer=rise, aggressor_fall_slicer=fall,
                             aggressor_launch=CURSOR - 0.5 * UI)
    linked = model.LinkModel.from_figures(figures)
    bits = prbs(7, 127)
    # Aggressors low pull the slicer input down: in phase they push the 0s down, inverted they pull the 1s down
    assert linked.replay_eye(bits, bits)[0] == pytest.approx(0.32, abs=1e-9)
    assert linked.replay_eye(bits, 1 - bits)[0] == pytest.approx(0.28, abs=1e-9)


def test_replay_agrees_with_fold_eye_on_the_same_waveform(synthetic):
    victim = np.concatenate((np.ones(16, dtype=np.uint8), prbs(7, 127)))
    aggressor = np.concatenate((np.ones(16, dtype=np.uint8), prbs(15, 127)))
    time, value = synthetic.replay_waveform(victim, aggressor, first_bit_time=4e-9)
    first = 4e-9 + synthetic.cursor_delay - 0.5 * UI
    kept = time >= first + 16 * UI
    folded = eye.fold_eye(time[kept], value[kept], victim, UI, first, h1=synthetic.h1)
    assert synthetic.replay_eye(victim, aggressor, first_bit_time=4e-9, fold_from=16) == (folded.height, folded.width_ui)


def test_replay_refuses_mismatched_patterns(linear):
    with pytest.raises(ValueError):
        linear.replay_eye(prbs(7, 127), np.ones(126, dtype=np.uint8))


# SYNTHETIC MODEL AND STORAGE

def test_synthetic_model_is_tt_like(synthetic):
    assert synthetic.ui == UI
    assert synthetic.lsb == 5e-3
    assert synthetic.offsets.shape == (4, 2)
    assert 0.09 < synthetic.h1 < 0.13
    assert 0 < synthetic.min_input < 1e-3
    assert synthetic.vote_noise == model.ASSUMED_VOTE_NOISE
    assert synthetic.timing_margin_ui() > 0.3


def test_model_round_trips_through_json(tmp_path, synthetic):
    path = tmp_path / "model.json"
    synthetic.to_json(path)
    again = model.LinkModel.from_json(path)
    assert np.array_equal(again.offsets, synthetic.offsets)
    assert (again.ui, again.lsb, again.vote_noise, again.min_input) == \
           (synthetic.ui, synthetic.lsb, synthetic.vote_noise, synthetic.min_input)
    for code in (0, 17, 63, 127):
        assert again.sampling_instant_ui(code) == synthetic.sampling_instant_ui(code)
    history = [1, 0, 0, 1, 1, 0, 1, 0]
    assert again.slicer_input(history, 0.37, 29) == synthetic.slicer_input(history, 0.37, 29)


def test_figures_round_trip_and_refuse_unknown_or_missing_fields(tmp_path):
    figures = linear_figures([0.4, 0.1])
    path = tmp_path / "figures.json"
    figures.to_json(path)
    again = model.BlockFigures.from_json(path)
    assert np.array_equal(again.debruijn_bits, figures.debruijn_bits)
    assert np.array_equal(again.decision_delay, figures.decision_delay)

    record = figures.to_dict()
    with pytest.raises(ValueError):
        model.BlockFigures.from_dict(record | {"gain_db": 3.0})
    del record["cursor_delay"]
    with pytest.raises(ValueError):
        model.BlockFigures.from_dict(record)


# GARBLED FIGURES

def garbled(**changes):
    return model.LinkModel.from_figures(linear_figures([0.4, 0.1], **changes))


def test_nan_in_a_waveform_is_refused():
    pulse = rectangle([0.4, 0.1])
    pulse[300] = np.nan
    with pytest.raises(ValueError):
        garbled(pulse_rise=pulse)
    wave = linear_figures([0.4, 0.1]).debruijn_wave.copy()
    wave[5000] = np.nan
    with pytest.raises(ValueError):
        garbled(debruijn_wave=wave)


def test_mismatched_lengths_are_refused():
    with pytest.raises(ValueError):
        garbled(decision_delay=np.array([0.2, 0.5, 2.0, 2.0, 0.5]) * UI)
    with pytest.raises(ValueError):
        garbled(clock_delay=np.array([1e-9, 2e-9, 3e-9]))
    with pytest.raises(ValueError):
        garbled(pulse_fall=-rectangle([0.4, 0.1])[:-10])


def test_a_sequence_that_is_not_de_bruijn_is_refused():
    bits = np.tile(model.de_bruijn(), 3)
    bits[100] ^= 1
    with pytest.raises(ValueError):
        garbled(debruijn_bits=bits)
    with pytest.raises(ValueError):
        garbled(debruijn_bits=model.de_bruijn())


@pytest.mark.parametrize("dt", [0.0, -DT, np.nan])
def test_non_positive_time_step_is_refused(dt):
    with pytest.raises(ValueError):
        garbled(dt=dt)
    with pytest.raises(ValueError):
        model.ssn_waveform([1, 0], np.zeros(10), np.zeros(10), dt, UI)


def test_short_pulse_and_wrong_vref_sign_are_refused():
    with pytest.raises(ValueError):
        garbled(pulse_rise=rectangle([0.4, 0.1])[:256 * 8], pulse_fall=-rectangle([0.4, 0.1])[:256 * 8])
    with pytest.raises(ValueError):
        garbled(vref_gain=0.8)


def test_clock_codes_must_span_the_range():
    with pytest.raises(ValueError):
        garbled(clock_codes=np.array([0, 40]))
    with pytest.raises(ValueError):
        garbled(clock_codes=np.array([0, 63]))


def test_deadlines_must_be_positive_and_delays_match_the_inputs():
    with pytest.raises(ValueError):
        garbled(cks_width=0.0)
    with pytest.raises(ValueError):
        garbled(capture_deadline=np.nan)
    with pytest.raises(ValueError):
        garbled(comparator_delay=np.array([0.2, 0.5, 2.0, 2.0, 0.5]) * UI)
