import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "channel" / "trace.sp"

# PULSE
UI = 625e-12
EDGE = 50e-12
START = 1e-9
STEP = 1e-12
STOP = 15e-9

# The ladder lands near 0.3 % peak and 0.1 % rms error of the pulse peak. The
# bounds sit about five times above that, so ngspice's time step never trips
# them, while a 10 ps delay error, one lost dielectric branch or a doubled
# segment resistance (each 1.8 to 3.6 % peak) fails.
PEAK_ERROR_LIMIT = 0.015
RMS_ERROR_LIMIT = 0.005
LOSS_TOLERANCE_DB = 0.2
ALIGNMENT_LIMIT = 5e-12


def load_builder():
    spec = importlib.util.spec_from_file_location("build_channel", ROOT / "channel" / "build_channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def builder():
    return load_builder()


@pytest.fixture(scope="module")
def length(builder):
    return builder.solve_length()


def run_ngspice(directory, name, body, analysis, vector):
    output = directory / f"{name}.txt"
    deck = directory / f"{name}.sp"
    deck.write_text(
        f"{name} bench\n"
        f".include {NETLIST}\n"
        f"{body}\n"
        ".control\n"
        "set num_threads=1\n"
        f"{analysis}\n"
        f"wrdata {output} {vector}\n"
        ".endc\n"
        ".end\n"
    )
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    assert output.exists(), f"ngspice wrote no {output.name}\n{log}"
    data = np.loadtxt(output, ndmin=2)
    assert data.size and np.all(np.isfinite(data)), f"{output.name} is empty or not finite"
    return data


def split_numbers(line):
    tokens = []
    for token in line.split():
        key, separator, value = token.rpartition("=")
        try:
            tokens.append((key + separator, float(value)))
        except ValueError:
            tokens.append((token, None))
    return tokens


def pulse(t):
    corners = [0.0, START, START + EDGE, START + UI, START + UI + EDGE, STOP * 10]
    return np.interp(t, corners, [0, 0, 1, 1, 0, 0])


def test_pulse_response_matches_s21(builder, length, tmp_path):
    # REFERENCE FROM THE SCIKIT-RF TRACE
    samples = 2**16
    t = np.arange(samples) * STEP
    f = np.fft.rfftfreq(samples, STEP)
    s21, _ = builder.trace_s(f, length)
    reference = np.fft.irfft(np.fft.rfft(pulse(t)) * s21 / 2, samples)

    # NGSPICE THROUGH THE SUBCIRCUIT
    body = (
        f"vsource src 0 pulse(0 1 {START} {EDGE} {EDGE} {UI - EDGE} 1)\n"
        "rsource src a 50\n"
        "xtrace a b 0 trace\n"
        "rload b 0 50"
    )
    data = run_ngspice(tmp_path, "pulse", body, f"tran {STEP} {STOP} 0 2p", "v(b)")
    assert data[-1, 0] >= STOP * (1 - 1e-9), f"transient stopped at {data[-1, 0]:.3e} s"
    assert len(data) > 1000, "transient has too few points"

    # COMPARISON
    window = t <= STOP
    received = np.interp(t[window], data[:, 0], data[:, 1])
    expected = reference[window]
    peak = expected.max()
    error = received - expected
    shifts = np.arange(-50, 51)
    misfit = [np.sum((np.roll(received, shift) - expected) ** 2) for shift in shifts]
    lag = shifts[np.argmin(misfit)] * STEP

    assert peak > 0.1, f"reference peak {peak:.3f} V is implausible"
    assert abs(lag) <= ALIGNMENT_LIMIT, f"delay differs by {lag * 1e12:.0f} ps"
    assert np.max(np.abs(error)) <= PEAK_ERROR_LIMIT * peak, f"peak error {np.max(np.abs(error)) / peak:.2%}"
    assert np.sqrt(np.mean(error**2)) <= RMS_ERROR_LIMIT * peak, f"rms error {np.sqrt(np.mean(error**2)) / peak:.2%}"


def test_loss_at_nyquist(builder, tmp_path):
    body = "vsource src 0 dc 0 ac 1\nrsource src a 50\nxtrace a b 0 trace\nrload b 0 50"
    data = run_ngspice(tmp_path, "loss", body, f"ac lin 1 {builder.F_NYQUIST} {builder.F_NYQUIST}", "v(b)")
    assert data.shape == (1, 3), f"unexpected ac output {data.shape}"
    loss = -20 * np.log10(2 * abs(complex(data[0, 1], data[0, 2])))
    assert abs(loss - builder.LOSS_DB) <= LOSS_TOLERANCE_DB, f"loss {loss:.3f} dB at 800 MHz"


def test_netlist_matches_generator(builder, length, tmp_path):
    # Numbers are compared to 0.1 % because the fit can end in the last digit differently on another machine.
    delay = builder.bulk_delay(length)
    regenerated = tmp_path / "trace.sp"
    builder.write_netlist(builder.fit_ladder(length, delay), delay, regenerated)
    committed_lines = NETLIST.read_text().splitlines()
    fresh_lines = regenerated.read_text().splitlines()
    assert len(committed_lines) == len(fresh_lines), "trace.sp differs from the generator, run channel/build_channel.py"

    for committed, fresh in zip(committed_lines, fresh_lines):
        old, new = split_numbers(committed), split_numbers(fresh)
        assert [text for text, _ in old] == [text for text, _ in new], f"{committed!r} != {fresh!r}"
        pairs = [(a, b) for (_, a), (_, b) in zip(old, new) if a is not None]
        assert all(b is not None and np.isclose(a, b, rtol=1e-3, atol=0) for a, b in pairs), f"{committed!r} != {fresh!r}"
