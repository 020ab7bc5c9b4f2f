import warnings
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall", "either")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(path, width):
    with open(path) as table:
        for number, line in enumerate(table, start=1):
            fields = line.split()
            if number == 1 or not fields:
                continue
            if len(fields) != width:
                return f"line {number} has {len(fields)} fields, the header names {width}"
            for column, field in enumerate(fields, start=1):
                if not _is_number(field):
                    return f"line {number}, field {column} is not a number ({field!r})"
    return "unreadable data"


def read_table(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise ValueError(f"{path}: empty file")

    # Every row ngspice writes ends in a newline, so a missing one marks a cut file
    with open(path, "rb") as raw:
        raw.seek(-1, 2)
        if raw.read(1) != b"\n":
            raise ValueError(f"{path}: last line is cut (no final newline)")

    # HEADER
    with open(path) as table:
        names = table.readline().split()
        if not names:
            raise ValueError(f"{path}: first line holds no vector names")
        if _is_number(names[0]):
            raise ValueError(f"{path}: first line is data, not vector names (set wr_vecnames)")
        if len(set(names)) != len(names):
            raise ValueError(f"{path}: vector names repeat (set wr_singlescale)")

        # DATA
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(table, ndmin=2, comments=None)
        except ValueError:
            raise ValueError(f"{path}: {_find_bad_row(path, len(names))}") from None

    if data.shape[0] == 0:
        raise ValueError(f"{path}: header only, no data rows")
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: rows have {data.shape[1]} fields, the header names {len(names)}")

    # CHECKS
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}: data row {row + 1}, {names[column]} is {data[row, column]}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}: {names[0]} does not increase at data row {row}")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def crossings(time, value, level, edge="either"):
    """Times where value crosses level, linearly interpolated between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or inf")

    # A sample exactly at the level counts as below, so a touch without a crossing is ignored
    above = value > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def delay(time, start, start_level, start_edge, stop, stop_level, stop_edge, after=None):
    """From the first start crossing (at or after `after`) to the next stop crossing."""
    starts = crossings(time, start, start_level, start_edge)
    if after is not None:
        starts = starts[starts >= after]
    if starts.size == 0:
        raise ValueError(f"no {start_edge} crossing of {start_level} on the start signal")
    begin = starts[0]

    stops = crossings(time, stop, stop_level, stop_edge)
    stops = stops[stops >= begin]
    if stops.size == 0:
        raise ValueError(f"no {stop_edge} crossing of {stop_level} on the stop signal after {begin:.6g} s")
    return float(stops[0] - begin)


def average_power(time, pairs, start, stop):
    """Mean of sum(v * i) over [start, stop], with i positive into the circuit."""
    time = np.asarray(time, dtype=float)
    if not pairs:
        raise ValueError("no supply branches given")
    if not start < stop:
        raise ValueError(f"empty window [{start}, {stop}]")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the time axis [{time[0]}, {time[-1]}]")

    power = np.zeros_like(time)
    for voltage, current in pairs:
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.shape != time.shape or current.shape != time.shape:
            raise ValueError("a voltage or current differs in length from time")
        power += voltage * current
    if not np.all(np.isfinite(power)):
        raise ValueError("supply voltage or current holds NaN or inf")

    # Trapezoid over the window with interpolated end points
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(window, time, power)
    energy = np.sum((samples[1:] + samples[:-1]) * np.diff(window)) / 2
    return float(energy / (stop - start))


def energy_per_bit(power_w, bit_rate_bps):
    """Energy in joules per bit."""
    if not bit_rate_bps > 0:
        raise ValueError(f"bit rate must be positive, not {bit_rate_bps}")
    return power_w / bit_rate_bps
