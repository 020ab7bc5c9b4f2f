import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run  # noqa: E402

ROWS = {
    "write_pullup": {"figure": "write_driver.pullup_ohm", "corners": ["tt"]},
    "slicer_path_delay": {"figure": "slicer_path.delay_ps", "corners": ["ss"]},
    "strobe_even_odd_skew": {"figure": "strobe_rx.even_odd_skew_ps"},
}
PROCESSES = {"tt": "tt", "ss": "ss", "ff": "ff", "ss_rc_low": "ss", "ff_rc_high": "ff"}

PATH_MET = """slicer_path ss temp=-20.0: delay_ps=401.2, input_mv=19.7
row slicer_path_delay, met on the schematic: 401.2 ps (at most 560) at ss temp=-20.0
Not a sign-off."""


def test_met_row_is_read():
    outcome = run.parse("ss_cold", "slicer_path", PATH_MET, ROWS, PROCESSES)
    assert outcome.failure == ""
    assert outcome.rows == [("slicer_path_delay", True, "met", "401.2 ps", "at most 560")]


def test_missed_row_is_read():
    text = PATH_MET.replace("met on", "missed on").replace("401.2", "612.5")
    outcome = run.parse("ss_cold", "slicer_path", text, ROWS, PROCESSES)
    assert outcome.rows[0][2:4] == ("missed", "612.5 ps")


def test_row_held_by_process():
    assert run.held(ROWS["slicer_path_delay"], "ss", PROCESSES)
    assert not run.held(ROWS["slicer_path_delay"], "ff", PROCESSES)
    assert not run.held(ROWS["write_pullup"], "ss", PROCESSES)
    assert run.held(ROWS["strobe_even_odd_skew"], "ff", PROCESSES)


def test_unmeasured_row_fails():
    text = ("strobe_rx ff_rc_high: \n"
            "row strobe_even_odd_skew, not measured: 1 of 1 runs gave no value: at ff_rc_high, ngspice: exit code -15")
    outcome = run.parse("ff_rc_high", "strobe_rx", text, ROWS, PROCESSES)
    assert "not measured" in outcome.failure


def test_missing_row_fails():
    outcome = run.parse("ss_cold", "slicer_path", PATH_MET.splitlines()[0], ROWS, PROCESSES)
    assert "no result for row slicer_path_delay" in outcome.failure


def test_no_output_fails():
    outcome = run.parse("ss_cold", "strobe_rx", "", ROWS, PROCESSES)
    assert outcome.failure
