import numpy as np
import pytest

from chrono_slice.eye import Eye, fold_eye, sampling_offset_ui
from chrono_slice.prbs import prbs

UI = 625e-12
FIRST = 2e-9
RISE = 50e-12
BITS = prbs(7, 127)


def nrz(bits, amplitude=0.1, h1=0.0, late=0.0, levels=None):
    """Piecewise-linear NRZ with a ramp of RISE at every bit start, odd bit starts moved late."""
    if levels is None:
        history = 2.0 * np.concatenate(([1], bits[:-1])) - 1
        levels = amplitude * (2.0 * bits - 1) + h1 * history
    time, value = [0.0], [levels[0]]
    for n in range(1, len(bits)):
        start = FIRST + n * UI + (late if n % 2 else 0.0)
        time += [start, start + RISE]
        value += [levels[n - 1], levels[n]]
    time.append(FIRST + (len(bits) + 1) * UI)
    value.append(levels[-1])
    return np.array(time), np.array(value)


# HEIGHT AND WIDTH

def test_clean_eye():
    time, value = nrz(BITS)
    eye = fold_eye(time, value, BITS, UI, FIRST)
    assert eye.height == pytest.approx(0.2, abs=1e-9)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-6)
    assert eye.centre_ui == pytest.approx(0.54, abs=1 / 64)
    assert eye.phases.size == eye.heights.size == 128


def test_eye_width_with_late_edges():
    # Half the edges come 0.25 UI late, which closes the eye from the left by that much
    time, value = nrz(BITS, late=0.25 * UI)
    eye = fold_eye(time, value, BITS, UI, FIRST)
    assert eye.height == pytest.approx(0.2, abs=1e-9)
    assert eye.width_ui == pytest.approx(0.75, abs=1e-6)
    assert eye.centre_ui == pytest.approx(0.665, abs=1 / 64)


def test_first_off_by_a_quarter_ui():
    time, value = nrz(BITS)
    eye = fold_eye(time, value, BITS, UI, FIRST + 0.25 * UI)
    assert eye.height == pytest.approx(0.2, abs=1e-9)
    assert eye.centre_ui == pytest.approx(0.29, abs=1 / 64)


@pytest.mark.parametrize("index", [5, 120])
@pytest.mark.parametrize("bit", [0, 1])
def test_one_weak_bit_sets_the_height(index, bit):
    where = np.flatnonzero(BITS == bit)
    weak = where[np.searchsorted(where, index)]
    levels = 0.1 * (2.0 * BITS - 1)
    levels[weak] *= 0.8
    time, value = nrz(BITS, levels=levels)
    assert fold_eye(time, value, BITS, UI, FIRST).height == pytest.approx(0.18, abs=1e-9)


# DFE CORRECTION

def test_h1_correction_sign():
    time, value = nrz(BITS, h1=0.03)
    assert fold_eye(time, value, BITS, UI, FIRST).height == pytest.approx(0.14, abs=1e-9)
    assert fold_eye(time, value, BITS, UI, FIRST, h1=0.03).height == pytest.approx(0.2, abs=1e-9)
    assert fold_eye(time, value, BITS, UI, FIRST, h1=-0.03).height == pytest.approx(0.08, abs=1e-9)


def test_closed_eye_reports_negative_height():
    crosstalk = 0.08 * (2.0 * np.roll(BITS, 40) - 1)
    time, value = nrz(BITS, levels=0.05 * (2.0 * BITS - 1) + crosstalk)
    eye = fold_eye(time, value, BITS, UI, FIRST)
    assert eye.height == pytest.approx(-0.06, abs=1e-9)
    assert eye.width_ui == 0.0


# BAD INPUT

def test_fold_eye_rejects():
    time, value = nrz(BITS)
    bad_value = value.copy()
    bad_value[10] = np.nan
    bad_bits = BITS.copy()
    bad_bits[3] = 2
    with pytest.raises(ValueError, match="NaN"):
        fold_eye(time, bad_value, BITS, UI, FIRST)
    with pytest.raises(ValueError, match="other than"):
        fold_eye(time, value, bad_bits, UI, FIRST)
    with pytest.raises(ValueError, match="equal"):
        fold_eye(time, value[:-1], BITS, UI, FIRST)
    with pytest.raises(ValueError, match="equal"):
        fold_eye(np.array([]), np.array([]), BITS, UI, FIRST)
    with pytest.raises(ValueError, match="ui"):
        fold_eye(time, value, BITS, 0.0, FIRST)
    with pytest.raises(ValueError, match="no ones or no zeros"):
        fold_eye(time, value, np.ones(127, dtype=np.uint8), UI, FIRST)
    with pytest.raises(ValueError, match="inside"):
        fold_eye(time, value, BITS, UI, time[-1] - 5 * UI)


# SAMPLING OFFSET

def test_sampling_offset_sign_and_wrap():
    eye = Eye(height=0.2, width_ui=0.75, centre_ui=0.5, phases=np.zeros(1), heights=np.zeros(1))
    bits = np.arange(20)
    assert sampling_offset_ui(FIRST + (bits + 0.6) * UI, eye, UI, FIRST) == pytest.approx(0.1)
    assert sampling_offset_ui(FIRST + (bits + 0.4) * UI, eye, UI, FIRST) == pytest.approx(-0.1)
    assert sampling_offset_ui(FIRST + (bits + 1.1) * UI, eye, UI, FIRST) == pytest.approx(-0.4)
    with pytest.raises(ValueError):
        sampling_offset_ui([], eye, UI, FIRST)
