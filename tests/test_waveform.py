import math
import shutil
import subprocess

import numpy as np
import pytest

from chrono_slice.waveform import average_power, crossings, delay, energy_per_bit, read_table

HEADER = " time            v(in)           v(out)         \n"
ROWS = [
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n",
    " 1.00000000e-12  5.00000000e-01  1.00000000e-03 \n",
    " 2.00000000e-12  1.00000000e+00  3.00000000e-03 \n",
]

RC_DECK = """rc step for read_table
v1 in 0 pwl(0 0 1n 0 1.01n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 21n 0 2p
wrdata {path} v(in) v(out) i(v1)
.endc
.end
"""


# READ_TABLE

def test_read_table_good(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(HEADER + "".join(ROWS))
    table = read_table(path)
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert np.allclose(table["time"], [0, 1e-12, 2e-12], rtol=0, atol=1e-24)
    assert np.allclose(table["v(out)"], [0, 1e-3, 3e-3])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (HEADER, "header only"),
        (HEADER + ROWS[0] + ROWS[1] + " 2.00000000e-12  1.000\n", "line 4 has 2 fields"),
        (HEADER + ROWS[0] + ROWS[1] + ROWS[2][:25], "cut"),
        (HEADER + ROWS[0] + ROWS[1] + " 2.0e-12  abc  3.0e-03 \n", "not a number"),
        (HEADER + ROWS[0] + " 1.0e-12  nan  1.0e-03 \n", "nan"),
        (HEADER + ROWS[0] + " 1.0e-12  1.0  -inf \n", "inf"),
        (HEADER + ROWS[0] + ROWS[1] + ROWS[1], "does not increase"),
        (HEADER + ROWS[0] + ROWS[2] + ROWS[1], "does not increase"),
        ("".join(ROWS), "vector names"),
        (" time  v(in)  time  v(out) \n 0 0 0 0 \n 1 1 1 1 \n", "repeat"),
    ],
)
def test_read_table_rejects(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_read_table_from_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    output = tmp_path / "rc.txt"
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(path=output))
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)

    table = read_table(output)
    assert list(table) == ["time", "v(in)", "v(out)", "i(v1)"]

    # 50 % delay of an RC driven by a short ramp is RC ln 2
    time = table["time"]
    measured = delay(time, table["v(in)"], 0.5, "rise", table["v(out)"], 0.5, "rise")
    assert measured == pytest.approx(1e-9 * math.log(2), abs=1e-12)

    # The source delivers C V^2, half to the capacitor and half to the resistor
    power = average_power(time, [(table["v(in)"], -table["i(v1)"])], 0.0, 21e-9)
    assert power * 21e-9 == pytest.approx(1e-12, rel=0.01)


# CROSSINGS

def test_crossings_ramp():
    time = np.linspace(0, 1e-9, 11)
    value = np.linspace(0, 1.8, 11)
    assert crossings(time, value, 0.45, "rise") == pytest.approx([0.25e-9], abs=1e-21)
    assert crossings(time, value, 0.45, "fall").size == 0


def test_crossings_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 1.75, 2.25])


def test_crossings_touch_is_not_a_crossing():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.5, 0.0]), 0.5).size == 0


def test_crossings_rejects():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ValueError, match="edge"):
        crossings(time, time, 0.5, "rising")
    with pytest.raises(ValueError, match="shape"):
        crossings(time, time[:2], 0.5)
    with pytest.raises(ValueError, match="NaN"):
        crossings(time, np.array([0.0, np.nan, 1.0]), 0.5)


# DELAY

def _toggles(time, edges, initial):
    corners, levels, level = [time[0]], [initial], initial
    for edge in edges:
        corners += [edge - 5e-12, edge + 5e-12]
        levels += [level, 1.0 - level]
        level = 1.0 - level
    return np.interp(time, corners + [time[-1]], levels + [level])


def test_delay_picks_the_right_edges():
    time = np.arange(0, 5001) * 1e-12
    start = _toggles(time, [1.0e-9, 2.0e-9, 3.0e-9], 0.0)
    stop = _toggles(time, [0.5e-9, 1.3e-9, 2.5e-9, 3.2e-9], 1.0)
    assert delay(time, start, 0.5, "rise", stop, 0.5, "rise") == pytest.approx(0.3e-9, abs=1e-12)
    assert delay(time, start, 0.5, "rise", stop, 0.5, "fall") == pytest.approx(1.5e-9, abs=1e-12)
    assert delay(time, start, 0.5, "fall", stop, 0.5, "either") == pytest.approx(0.5e-9, abs=1e-12)
    assert delay(time, start, 0.5, "rise", stop, 0.5, "rise", after=2e-9) == pytest.approx(0.2e-9, abs=1e-12)


def test_delay_missing_edges():
    time = np.arange(0, 1001) * 1e-12
    start = _toggles(time, [0.2e-9], 0.0)
    with pytest.raises(ValueError, match="start"):
        delay(time, start, 0.5, "fall", start, 0.5, "rise")
    with pytest.raises(ValueError, match="start"):
        delay(time, start, 0.5, "rise", start, 0.5, "rise", after=0.5e-9)
    with pytest.raises(ValueError, match="stop"):
        delay(time, start, 0.5, "rise", start, 0.5, "fall")


# POWER

def test_average_power_sign_and_sum():
    time = np.linspace(0, 10e-9, 101)
    vdd = np.full(time.shape, 1.8)
    current = np.full(time.shape, 1e-3)
    assert average_power(time, [(vdd, current)], 0, 10e-9) == pytest.approx(1.8e-3)
    assert average_power(time, [(vdd, -current)], 0, 10e-9) == pytest.approx(-1.8e-3)
    assert average_power(time, [(vdd, current), (vdd, 2 * current)], 0, 10e-9) == pytest.approx(5.4e-3)


def test_average_power_window():
    time = np.linspace(0, 10e-9, 11)
    current = time * 1e6
    vdd = np.full(time.shape, 1.8)
    assert average_power(time, [(vdd, current)], 2.5e-9, 4.5e-9) == pytest.approx(1.8 * 3.5e-3)


def test_average_power_rejects():
    time = np.linspace(0, 10e-9, 11)
    pair = (np.ones(11), np.ones(11))
    with pytest.raises(ValueError, match="outside"):
        average_power(time, [pair], 5e-9, 11e-9)
    with pytest.raises(ValueError, match="empty"):
        average_power(time, [pair], 5e-9, 5e-9)
    with pytest.raises(ValueError, match="length"):
        average_power(time, [(np.ones(10), np.ones(10))], 0, 5e-9)


def test_energy_per_bit():
    assert energy_per_bit(22e-3, 1.6e9) == pytest.approx(13.75e-12)
    with pytest.raises(ValueError):
        energy_per_bit(1e-3, 0)
