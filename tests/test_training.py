import pytest

from chrono_slice import training
from chrono_slice.model import LinkModel


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    return training.train(LinkModel.synthetic(), tmp_path_factory.mktemp("train"))


def test_training_passes_with_the_expected_codes(trained):
    # Code 0 samples 1.05 UI late at 16 ps a code, so the first whole window lies in the next bit
    assert trained.passed
    assert trained.wrap == 1
    assert 10 <= trained.delay <= 30
    # Two preamble periods and one retimer word, less the wrap
    assert trained.slip == [11] * 8
    assert trained.status["cal_done"] == 1 and trained.status["no_window"] == 0


def test_trims_are_calibration_plus_and_minus_h1(trained):
    assert 0 < trained.h1 < 32
    for calibration, trims in zip(trained.calibration, trained.trims):
        for k in range(4):
            assert trims[(k, "a")] == min(calibration[(k, "a")] + trained.h1, 63)
            assert trims[(k, "b")] == max(calibration[(k, "b")] - trained.h1, 0)
            # The synthetic comparators sit near 7 mV, so the search stops a code or two below 31
            assert 26 <= calibration[(k, "a")] <= 31


def test_trace_holds_every_code(trained):
    assert len(trained.trace["delay_first"]) == 64
    assert len(trained.trace["vref"]) == 64
    assert trained.trace["centre"] == trained.delay
    first = {int(code): errors for code, errors in trained.trace["delay_first"].items()}
    assert first[trained.trace["vref_delay"]] == 0
    assert first[0] > 0


@pytest.mark.parametrize("options", [{"bits": 0}, {"bits": 9}, {"boost": 4}])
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
