import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import strobe_rx_post as post  # noqa: E402

VDD = 1.8
UI = post.UI
START = 4e-9
EDGES = 28
STEP = 2e-12


def trapezoid(time, toggles, low, high, first_high, rise=50e-12):
    """A level that starts at first_high (True or False) and flips at each time in toggles, with linear edges."""
    level = np.full_like(time, high if first_high else low)
    state = first_high
    for t in toggles:
        target = low if state else high
        ramp = np.clip((time - t) / rise + 0.5, 0, 1)
        level = np.where(time >= t - rise / 2, (high if state else low) + (target - (high if state else low)) * ramp, level)
        state = not state
    return level


def table(ck_delay, ckb_delay, idle_ck=0.0, idle_ckb=VDD):
    time = np.arange(0, START + (EDGES + 2) * UI, STEP)
    edges = START + UI * np.arange(EDGES)
    # DQS falls at edges 0, 2, 4 ... and rises at 1, 3, 5 ...
    dqs = trapezoid(time, edges, 0.75, 1.8, True)
    dqsb = trapezoid(time, edges[1:], 0.75, 1.8, True)
    # ck rises on the DQS up crossings (odd edges), ckb on the down crossings (even edges after the first)
    ck = trapezoid(time, [t + ck_delay for t in edges[1:]], 0.0, VDD, False)
    ckb = trapezoid(time, [t + ckb_delay for t in edges[1:]], 0.0, VDD, True)
    ck = np.where(time < START, idle_ck, ck)
    ckb = np.where(time < START, idle_ckb, ckb)
    # The tail follows the pad common mode, here 0.35 V at every crossing and 0.75 V while idle
    tail = np.where(time < START, 0.75, 0.35 + 0.2 * np.abs(dqs - dqsb))
    return {"time": time, "v(dqs)": dqs, "v(dqsb)": dqsb, "v(ck_rx)": ck, "v(ckb_rx)": ckb, "v(xstrobe.tail1)": tail}


def test_known_skew():
    found = post.figures(table(200e-12, 230e-12), VDD)
    assert found["ck_delay_ps"] == pytest.approx(200, abs=1)
    assert found["ckb_delay_ps"] == pytest.approx(230, abs=1)
    assert found["even_odd_skew_ps"] == pytest.approx(30, abs=1)
    assert found["skewed_edges"] >= 2 * post.MIN_EDGES


def test_skew_either_order():
    assert post.figures(table(230e-12, 200e-12), VDD)["even_odd_skew_ps"] == pytest.approx(30, abs=1)
    assert post.figures(table(200e-12, 212e-12), VDD)["even_odd_skew_ps"] == pytest.approx(12, abs=1)


def test_tail_levels():
    found = post.figures(table(200e-12, 200e-12), VDD)
    assert found["idle_tail_v"] == pytest.approx(0.75, abs=1e-6)
    assert found["crossing_tail_v"] == pytest.approx(0.35, abs=0.01)


def test_idle_levels():
    found = post.figures(table(200e-12, 200e-12, idle_ck=0.3, idle_ckb=1.6), VDD)
    assert found["idle_ck_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["idle_ckb_drop_v"] == pytest.approx(0.2, abs=1e-6)


def test_missing_edge_fails():
    broken = table(200e-12, 200e-12)
    late = broken["time"] > START + 15 * UI
    broken["v(ck_rx)"] = np.where(late, 0.0, broken["v(ck_rx)"])
    with pytest.raises(ValueError, match="output edges"):
        post.figures(broken, VDD)


def test_missing_vector_fails():
    broken = table(200e-12, 200e-12)
    del broken["v(ckb_rx)"]
    with pytest.raises(ValueError, match="no v\\(ckb_rx\\)"):
        post.figures(broken, VDD)


def test_no_strobe_fails():
    broken = table(200e-12, 200e-12)
    broken["v(dqs)"] = np.full_like(broken["time"], 1.8)
    with pytest.raises(ValueError):
        post.figures(broken, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "strobe.txt"
    path.write_text("time v(dqs) v(dqsb) v(ck_rx) v(ckb_rx)\n0 1.8 1.8 0 x1.8\n")
    with pytest.raises(ValueError):
        post.waveform.read_table(path)
