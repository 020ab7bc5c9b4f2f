from pathlib import Path

import numpy as np
import pytest

from chrono_slice import link, training
from chrono_slice.model import BlockFigures, LinkModel

FIGURES = Path(__file__).parent / "cases" / "block_figures_tt.json"


def ff_geometry(figures):
    """The tt figures with a delay range of 1.3 UI whose one crossing lies near code 39."""
    figures = BlockFigures.from_dict(figures.to_dict())
    figures.clock_codes = np.array([0, 63])
    figures.clock_delay = figures.cursor_delay + (np.array([2.2, 3.5]) - 1.0) * figures.ui
    figures.cks_shift_code = figures.cks_shift_rise = figures.cks_shift_fall = None
    return LinkModel.from_figures(figures)


@pytest.fixture(scope="module")
def figures():
    return link.read_figures(FIGURES)


@pytest.fixture(scope="module")
def trained(figures, tmp_path_factory):
    return training.train(LinkModel.from_figures(figures), tmp_path_factory.mktemp("train"))


def test_training_passes_with_the_expected_codes(trained):
    # Code 0 samples 2.77 UI late at 16 ps a code, so the window at code 0 is clipped and the next one is taken
    assert trained.passed
    assert trained.wrap == 2
    assert 25 <= trained.delay <= 32
    # Six preamble bits and eight of retimer latency, less the 3 whole UI of the sampling instant
    assert trained.slip == [11] * 8
    assert trained.status["cal_done"] == 1 and trained.status["no_window"] == 0


def test_trims_are_calibration_plus_and_minus_h1(trained):
    assert 0 < trained.h1 < 32
    for calibration, trims in zip(trained.calibration, trained.trims):
        for k in range(4):
            assert trims[(k, "a")] == min(calibration[(k, "a")] + trained.h1, 63)
            assert trims[(k, "b")] == max(calibration[(k, "b")] - trained.h1, 0)
            # The tt comparators carry no offset, so the search ends within a vote of 31
            assert 29 <= calibration[(k, "a")] <= 33


def test_trace_holds_every_code(trained):
    assert len(trained.trace["delay_first"]) == 64
    assert len(trained.trace["vref"]) == 64
    assert trained.trace["centre"] == trained.delay
    first = {int(code): errors for code, errors in trained.trace["delay_first"].items()}
    assert first[trained.trace["vref_delay"]] == 0
    assert max(first.values()) > 0


def test_ff_geometry_takes_the_widest_window(figures, tmp_path):
    # Both windows touch an end of the range; the eye of the wider one is centred near code 15
    trained = training.train(ff_geometry(figures), tmp_path)
    assert trained.passed
    assert trained.wrap == 1
    assert 12 <= trained.delay <= 20
    assert trained.slip == [12] * 8


@pytest.mark.parametrize("options", [{"bits": 0}, {"bits": 9}, {"boost": 4}, {"stress": -1}, {"stress": 64}])
def test_train_rejects(tmp_path, options):
    with pytest.raises(ValueError):
        training.train(LinkModel.synthetic(), tmp_path, **options)


def test_failed_tests_reads_the_results(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                       '</testsuite></testsuites>')
    assert training.failed_tests(results) == ["b"]
    results.write_text("<testsuites><testsuite></testsuite></testsuites>")
    with pytest.raises(RuntimeError, match="no test case"):
        training.failed_tests(results)
    with pytest.raises(RuntimeError, match="no results"):
        training.failed_tests(tmp_path / "missing.xml")
