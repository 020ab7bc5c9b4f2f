import sys
from pathlib import Path

import numpy as np
import pytest

from chrono_slice import link, prbs, training
from chrono_slice.model import BlockFigures, LinkModel

sys.path.insert(0, str(Path(__file__).parents[1] / "benches" / "logic"))
sys.path.insert(0, str(Path(__file__).parents[1] / "flow"))
import harness  # noqa: E402
import synth_sta  # noqa: E402

FIGURES = Path(__file__).parent / "cases" / "block_figures_tt.json"


def line(start, span):
    """CKS instant of each of the 128 delay codes along a straight line, in UI."""
    return start + span * np.arange(128) / 127


def tt_instants(model):
    """CKS instant of every delay code in the tt model, from its own clock-delay table."""
    return harness.clock_instants(model)


@pytest.fixture(scope="module")
def figures():
    return link.read_figures(FIGURES)


@pytest.fixture(scope="module")
def tt(figures, tmp_path_factory):
    model = LinkModel.from_figures(figures)
    instants = tt_instants(model)
    return training.train(model, tmp_path_factory.mktemp("train"), instants=instants), instants


def consistent(trained, instants):
    """Wrap, preamble and slips agree with the CKS instant at the trained code."""
    wrap = int(np.floor(instants[trained.delay]))
    assert trained.wrap == wrap
    assert trained.preamble == max(1, (wrap + 2) // 2)
    # Bit 0 lands at stream bit 2P + 8 - w, the 8 being the retimer's one word of latency
    assert trained.slip == [2 * trained.preamble + 8 - wrap] * 8


def test_training_passes_with_the_expected_codes(tt):
    trained, instants = tt
    assert trained.passed
    assert trained.status["cal_done"] == 1 and trained.status["no_window"] == 0
    consistent(trained, instants)
    # The stressed tt eye spans about 0.12 to 0.87 UI, and centring lands inside its earlier half
    assert 0.3 <= instants[trained.delay] % 1.0 <= 0.6


def test_trims_are_calibration_plus_and_minus_h1(tt):
    trained, _ = tt
    assert 0 < trained.h1 < 32
    for calibration, trims in zip(trained.calibration, trained.trims):
        for k in range(4):
            assert trims[(k, "a")] == min(calibration[(k, "a")] + trained.h1, 63)
            assert trims[(k, "b")] == max(calibration[(k, "b")] - trained.h1, 0)


def test_calibration_ends_within_a_vote_of_31(tt):
    trained, _ = tt
    for calibration in trained.calibration:
        for k in range(4):
            # The tt comparators carry no offset, so the search ends within a vote of 31
            assert 29 <= calibration[(k, "a")] <= 33


def test_trace_holds_every_code(tt):
    trained, _ = tt
    assert len(trained.trace["delay_first"]) == 128
    assert len(trained.trace["vref"]) == 64
    assert trained.trace["centre"] == trained.delay
    first = {int(code): errors for code, errors in trained.trace["delay_first"].items()}
    assert first[trained.trace["vref_delay"]] == 0
    assert max(first.values()) > 0


def test_ff_geometry_takes_the_earliest_unclipped_window(figures, tmp_path):
    # A 2 UI range whose code 0 samples inside the stressed window at 2.3 UI: the window at code 0 is clipped,
    # and the next, centred near 3.45 UI, is taken
    instants = line(2.3, 2.0)
    trained = training.train(LinkModel.from_figures(figures), tmp_path, instants=instants)
    assert trained.passed
    consistent(trained, instants)
    assert trained.wrap == 3
    assert 3.3 <= instants[trained.delay] <= 3.6


@pytest.mark.parametrize("options", [{"bits": 0}, {"bits": 9}, {"boost": 4}, {"stress": -1}, {"stress": 64},
                                     {"rate": 2}, {"ai_en": -1}, {"instants": [0.0] * 64}])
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


def test_checker_reference_known_answers():
    clean = np.concatenate((np.ones(13, dtype=int), prbs.prbs(7, 200)))
    assert harness.checker_errors(clean, 4, 8) == 0
    # A run of 40 zeros from bit 40 of the stream: every bit past the seventh counts, and the PRBS
    # prediction misses where the run starts and ends
    zeros = clean.copy()
    zeros[40:80] = 0
    assert harness.checker_errors(zeros, 4, 8) >= 40 - 7
    assert harness.checker_errors(np.zeros(160, dtype=int), 4, 8) == 8 * 12 - 7
    # One flipped bit is seen at its own bit and at the later bits predicted from it
    flipped = clean.copy()
    flipped[70] ^= 1
    assert 1 <= harness.checker_errors(flipped, 4, 8) <= 3
    # Words ahead of the hold-off are never counted
    early = clean.copy()
    early[20] ^= 1
    assert harness.checker_errors(early, 4, 8) == 0


# SYNTHESIS AND TIMING REPORTS

STAT = """
    25770        - wires
    23815 2.18E+05 cells
      120   2402.3   sky130_fd_sc_hd__dfrtp_1
        7   186.43   sky130_fd_sc_hd__dfstp_2
       64  1601.5   sky130_fd_sc_hd__edfxtp_1
      900   4503.1   sky130_fd_sc_hd__nand2_1

   Chip area for module '\\rx_logic': 217700.500000
"""


def test_synthesis_figures(tmp_path):
    stat, timing = tmp_path / "rx_logic.stat", tmp_path / "yosys.time"
    stat.write_text(STAT)
    timing.write_text("\tMaximum resident set size (kbytes): 282332\n")
    figures = synth_sta.synthesis_figures(stat, timing)
    assert figures["cells"] == 23815
    assert figures["area_um2"] == pytest.approx(217700.5)
    assert figures["flops"] == 120 + 7 + 64
    assert figures["peak_memory_mb"] == pytest.approx(282332 / 1024)
    for broken in (STAT.replace("Chip area", "Area"), STAT.replace("dfrtp", "xxxx").replace("dfstp", "xxxx")
                   .replace("edfxtp", "xxxx")):
        stat.write_text(broken)
        with pytest.raises(ValueError):
            synth_sta.synthesis_figures(stat, timing)
    stat.write_text(STAT)
    timing.write_text("Elapsed (wall clock) time: 1:06\n")
    with pytest.raises(ValueError):
        synth_sta.synthesis_figures(stat, timing)


def test_slacks(tmp_path):
    log = tmp_path / "sta.log"
    lines = [f"slack {group} {check} {value}" for group, value in (("clk200", "0.356"), ("clk_ctrl", "-1.007"),
                                                                   ("asynchronous", "3.688")) for check in ("max", "min")]
    log.write_text("\n".join(lines) + "\n")
    found = synth_sta.slacks(log)
    assert found[("clk200", "max")] == pytest.approx(0.356)
    assert found[("clk_ctrl", "min")] == pytest.approx(-1.007)
    log.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="asynchronous min"):
        synth_sta.slacks(log)
    log.write_text("\n".join(lines[:-1] + ["slack asynchronous min none"]) + "\n")
    with pytest.raises(ValueError, match="no min path"):
        synth_sta.slacks(log)
