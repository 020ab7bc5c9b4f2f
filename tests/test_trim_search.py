import numpy as np
import pytest

from chrono_slice import trim

LSB = 5e-3


def test_offset_of_0p9_lsb_leaves_at_most_half_an_lsb():
    left, code = trim.residual(0.9 * LSB, LSB)
    assert code == 32
    assert left == pytest.approx(0.4 * LSB)


def test_negative_offset_trims_below_code_32():
    left, code = trim.residual(-2.3 * LSB, LSB)
    assert code == 29
    assert left == pytest.approx(0.2 * LSB)


def test_search_leaves_at_most_one_lsb_over_the_range():
    offsets = np.linspace(-31 * LSB, 31 * LSB, 1001)
    left = np.array([trim.residual(offset, LSB)[0] for offset in offsets])
    assert left.min() >= 0
    assert left.max() <= LSB * (1 + 1e-9)


def test_search_floors_rather_than_rounds():
    # The same DAC serves the search and the trimmed comparator, so an offset just above the zero keeps 0.6 LSB
    left, code = trim.residual(0.1 * LSB, LSB)
    assert code == 31
    assert left == pytest.approx(0.6 * LSB)


def test_code_outside_the_dac_is_refused():
    with pytest.raises(ValueError):
        trim.threshold(64, LSB)
    with pytest.raises(ValueError):
        trim.threshold(-1, LSB)
