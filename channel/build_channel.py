#!/usr/bin/env python3
import argparse
from pathlib import Path

import numpy as np
import scipy.optimize
import skrf
from skrf.media import DistributedCircuit

CHANNEL_DIR = Path(__file__).resolve().parent
ROOT = CHANNEL_DIR.parent
NETLIST = CHANNEL_DIR / "trace.sp"
FIGURE = ROOT / "doc" / "channel_loss.png"

# BOARD TRACE
Z_REF = 50.0
LIGHT = 299792458.0
MU0 = 4e-7 * np.pi
LOSS_DB = 7.0
F_NYQUIST = 800e6

# The trace is a 4 mil (0.1 mm) half-ounce copper stripline in FR-4, so the
# skin loss is set by copper alone and the dielectric loss by the laminate.
# At 800 MHz this gives about 70 % of the loss in the copper and 30 % in the
# dielectric, and the length is then solved for exactly 7.0 dB.
EPS_R = 4.0  # at 1 GHz
TAN_DELTA = 0.02  # at 1 GHz
F_MATERIAL = 1e9
F_DEBYE_LOW = 1e3
F_DEBYE_HIGH = 1e12
SIGMA_CU = 5.8e7
WIDTH = 0.1e-3
THICKNESS = 17.5e-6

# LADDER
SEGMENTS = 4
SKIN_BRANCHES = 4
DIELECTRIC_BRANCHES = 3
LADDER_DELAY = 40e-12  # high-frequency delay left in the ladder
F_FIT = np.concatenate([np.geomspace(1e6, 1e8, 21)[:-1], np.arange(100e6, 8e9 + 1, 25e6)])

# BENCH ELEMENTS FOR THE END-TO-END CURVE
R_DRIVER = 34.0
C_DRAM = 1e-12
C_PAD = 200e-15
R_TERMINATION = 48.0


# PER-UNIT-LENGTH MODEL
def debye_permittivity(f):
    # Djordjevic-Sarkar wideband Debye fit, anchored at EPS_R and TAN_DELTA at F_MATERIAL.
    spread = np.log((F_DEBYE_HIGH + 1j * F_MATERIAL) / (F_DEBYE_LOW + 1j * F_MATERIAL))
    delta = -EPS_R * TAN_DELTA / spread.imag
    eps_inf = EPS_R - delta * spread.real
    return eps_inf + delta * np.log((F_DEBYE_HIGH + 1j * f) / (F_DEBYE_LOW + 1j * f))


def per_length(f):
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    omega = 2 * np.pi * f
    l_external = Z_REF * np.sqrt(EPS_R) / LIGHT
    c_vacuum = 1.0 / (Z_REF * LIGHT * np.sqrt(EPS_R))

    # Skin impedance R_dc * sqrt(1 + jf/f0) is causal and tends to (1+j) K sqrt(f).
    r_dc = 1.0 / (SIGMA_CU * WIDTH * THICKNESS)
    k_skin = np.sqrt(np.pi * MU0 / SIGMA_CU) / WIDTH
    f_knee = r_dc**2 / (2 * k_skin**2)
    z_internal = r_dc * np.sqrt(1 + 1j * f / f_knee)

    series = z_internal + 1j * omega * l_external
    shunt = 1j * omega * c_vacuum * debye_permittivity(f)
    return series, shunt


def dc_resistance():
    return per_length(np.array([0.0]))[0].real[0]


def trace_network(f, length):
    # DC is evaluated at 1 Hz because the line model divides by frequency.
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    series, shunt = per_length(f)
    omega = 2 * np.pi * f
    media = DistributedCircuit(
        frequency=skrf.Frequency.from_f(f, unit="Hz"),
        z0_port=Z_REF,
        R=series.real,
        L=series.imag / omega,
        G=shunt.real,
        C=shunt.imag / omega,
    )
    return media.line(length, unit="m")


def trace_s(f, length):
    network = trace_network(f, length)
    return network.s[:, 1, 0], network.s[:, 0, 0]


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def solve_length():
    def excess(length):
        s21, _ = trace_s(np.array([F_NYQUIST]), length)
        return loss_db(s21)[0] - LOSS_DB

    return scipy.optimize.brentq(excess, 0.05, 5.0, xtol=1e-9)


def bulk_delay(length):
    # The line's phase delay at 20 GHz, above the skin and dielectric corners,
    # less the part kept in the ladder, rounded to 1 ps.
    series, shunt = per_length(np.array([20e9]))
    front = length * np.sqrt(series.imag[0] * shunt.imag[0]) / (2 * np.pi * 20e9)
    return round(front - LADDER_DELAY, 12)


# LADDER MODEL
def unpack(parameters, section_resistance):
    values = np.exp(parameters)
    skin = values[2 : 2 + 2 * SKIN_BRANCHES]
    dielectric = values[2 + 2 * SKIN_BRANCHES :]
    return {
        "l_series": values[0],
        "c_shunt": values[1],
        "r_series": section_resistance,
        "r_skin": skin[:SKIN_BRANCHES],
        "l_skin": skin[SKIN_BRANCHES:],
        "r_dielectric": dielectric[:DIELECTRIC_BRANCHES],
        "c_dielectric": dielectric[DIELECTRIC_BRANCHES:],
    }


def ladder_immittances(elements, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    z_skin = s * elements["l_skin"] * elements["r_skin"] / (elements["r_skin"] + s * elements["l_skin"])
    series = elements["r_series"] + s[:, 0] * elements["l_series"] + z_skin.sum(axis=1)
    y_loss = s * elements["c_dielectric"] / (1 + s * elements["r_dielectric"] * elements["c_dielectric"])
    shunt = s[:, 0] * elements["c_shunt"] + y_loss.sum(axis=1)
    return series, shunt


def series_abcd(z):
    abcd = np.zeros((len(z), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = z
    return abcd


def shunt_abcd(y):
    abcd = np.zeros((len(y), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = y
    return abcd


def ladder_s(elements, f):
    series, shunt = ladder_immittances(elements, f)
    section = shunt_abcd(shunt / 2) @ series_abcd(series) @ shunt_abcd(shunt / 2)
    chain = np.linalg.matrix_power(section, SEGMENTS)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    denominator = a + b / Z_REF + c * Z_REF + d
    return 2 / denominator, (a + b / Z_REF - c * Z_REF - d) / denominator


def branch_fit(f, target, corners):
    # Nonnegative fit of first-order branches x / (1 + x), x = jf / corner, to a complex target.
    x = 1j * f[:, None] / corners
    basis = x / (1 + x)
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    values, _ = scipy.optimize.nnls(matrix, np.concatenate([target.real * weight, target.imag * weight]))
    return np.maximum(values, 1e-6 * values.max())


def initial_guess(length):
    # Each segment starts as its share of the line's excess impedance and
    # admittance, with the branch corners spread over the fitted band.
    f = np.geomspace(3e6, 8e9, 200)
    series, shunt = per_length(f)
    section = length / SEGMENTS
    r_dc = dc_resistance()
    l_external = Z_REF * np.sqrt(EPS_R) / LIGHT
    c_high = shunt.imag[-1] / (2 * np.pi * f[-1])

    skin_corners = np.geomspace(30e6, 6e9, SKIN_BRANCHES)
    r_skin = branch_fit(f, series - r_dc - 2j * np.pi * f * l_external, skin_corners) * section
    l_skin = r_skin / (2 * np.pi * skin_corners)

    dielectric_corners = np.geomspace(300e6, 10e9, DIELECTRIC_BRANCHES)
    g_dielectric = branch_fit(f, shunt - 2j * np.pi * f * c_high, dielectric_corners) * section
    r_dielectric = 1 / g_dielectric
    c_dielectric = g_dielectric / (2 * np.pi * dielectric_corners)

    l_series = Z_REF * LADDER_DELAY / SEGMENTS
    c_shunt = LADDER_DELAY / (Z_REF * SEGMENTS)
    return np.log(np.concatenate([[l_series, c_shunt], r_skin, l_skin, r_dielectric, c_dielectric]))


def fit_ladder(length, bulk_delay):
    s21_trace, s11_trace = trace_s(F_FIT, length)
    s21_target = s21_trace * np.exp(2j * np.pi * F_FIT * bulk_delay)

    # The DC resistance is held at the trace's own value, so DC levels in the lane are exact.
    section_resistance = dc_resistance() * length / SEGMENTS

    def residual(parameters):
        s21, s11 = ladder_s(unpack(parameters, section_resistance), F_FIT)
        error = np.concatenate([s21 - s21_target, s11 - s11_trace])
        return np.concatenate([error.real, error.imag])

    start = initial_guess(length)
    result = scipy.optimize.least_squares(residual, start, method="trf", bounds=(start - 5, start + 5), max_nfev=2000)
    return unpack(result.x, section_resistance)


def subcircuit_s(elements, f, bulk_delay):
    s21, s11 = ladder_s(elements, f)
    return s21 * np.exp(-2j * np.pi * np.asarray(f) * bulk_delay), s11


# NETLIST
def number(value):
    return f"{value:.6g}"


def write_netlist(elements, bulk_delay, path=NETLIST):
    nodes = ["a"] + [f"n{k}" for k in range(1, SEGMENTS)] + ["m"]
    lines = [
        "* Generated by channel/build_channel.py from its scikit-rf trace model.",
        "* Do not edit by hand. Change the script and run it again.",
        ".subckt trace a b ref",
    ]

    for k, node in enumerate(nodes):
        lines.append("")
        lines.append(f"* shunt {k}")
        scale = 0.5 if k in (0, SEGMENTS) else 1.0
        lines.append(f"cbulk{k} {node} ref {number(elements['c_shunt'] * scale)}")
        for j in range(DIELECTRIC_BRANCHES):
            lines.append(f"rloss{k}_{j} {node} d{k}_{j} {number(elements['r_dielectric'][j] / scale)}")
            lines.append(f"closs{k}_{j} d{k}_{j} ref {number(elements['c_dielectric'][j] * scale)}")

        if k == SEGMENTS:
            break
        lines.append("")
        lines.append(f"* series {k + 1}")
        inner = [f"s{k + 1}_{j}" for j in range(SKIN_BRANCHES + 1)] + [nodes[k + 1]]
        lines.append(f"lbulk{k + 1} {node} {inner[0]} {number(elements['l_series'])}")
        lines.append(f"rdc{k + 1} {inner[0]} {inner[1]} {number(elements['r_series'])}")
        for j in range(SKIN_BRANCHES):
            lines.append(f"rskin{k + 1}_{j} {inner[j + 1]} {inner[j + 2]} {number(elements['r_skin'][j])}")
            lines.append(f"lskin{k + 1}_{j} {inner[j + 1]} {inner[j + 2]} {number(elements['l_skin'][j])}")

    lines += [
        "",
        "* bulk delay",
        f"tdelay m ref b ref z0={number(Z_REF)} td={number(bulk_delay)} rel=10",
        ".ends trace",
        "",
    ]
    path.write_text("\n".join(lines))


# END-TO-END RESPONSE
def end_to_end(f, length):
    network = trace_network(f, length)
    s = 2j * np.pi * network.f
    chain = series_abcd(np.full(len(s), R_DRIVER)) @ shunt_abcd(s * C_DRAM) @ network.a @ shunt_abcd(s * C_PAD)
    response = 1 / (chain[:, 0, 0] + chain[:, 0, 1] / R_TERMINATION)
    return response * (R_DRIVER + dc_resistance() * length + R_TERMINATION) / R_TERMINATION


def plot(length, path=FIGURE):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(5e6, 3e9, 600)
    trace_db = 20 * np.log10(np.abs(trace_s(f, length)[0]))
    link_db = 20 * np.log10(np.abs(end_to_end(f, length)))
    marker = np.array([F_NYQUIST])
    trace_mark = 20 * np.log10(np.abs(trace_s(marker, length)[0]))[0]
    link_mark = 20 * np.log10(np.abs(end_to_end(marker, length)))[0]

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.plot(f / 1e9, trace_db, label="trace alone, |S21| between 50 ohm ports")
    axes.plot(f / 1e9, link_db, label="end to end: 34 ohm driver, 1 pF, trace, 200 fF, 48 ohm")
    axes.axvline(F_NYQUIST / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.plot([F_NYQUIST / 1e9] * 2, [trace_mark, link_mark], "ko", markersize=4)
    axes.annotate(f"{link_mark:.1f} dB", (0.8, link_mark), xytext=(8, 4), textcoords="offset points")
    axes.annotate(f"{trace_mark:.1f} dB", (0.8, trace_mark), xytext=(10, -18), textcoords="offset points")
    axes.annotate("800 MHz", (0.8, 0), xytext=(4, -12), textcoords="offset points", color="grey")
    axes.set_xlim(0, 3)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21|, or |Vpad / Voc| over its DC value (dB)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


# REPORT
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-plot", action="store_true", help="write trace.sp only")
    arguments = parser.parse_args()

    length = solve_length()
    delay = bulk_delay(length)
    elements = fit_ladder(length, delay)
    write_netlist(elements, delay)
    if not arguments.no_plot:
        plot(length)

    f = np.linspace(10e6, 3e9, 300)
    s21_trace, s11_trace = trace_s(f, length)
    s21_model, s11_model = subcircuit_s(elements, f, delay)
    error = np.abs(s21_model - s21_trace)
    marker = np.array([F_NYQUIST, F_NYQUIST + 1e6])
    s21_ladder = ladder_s(elements, marker)[0]
    ladder_delay = -np.angle(s21_ladder[1] / s21_ladder[0]) / (2 * np.pi * 1e6)
    print(f"length            {length * 1e3:.1f} mm")
    print(f"bulk delay        {delay * 1e12:.0f} ps in the T line")
    print(f"ladder delay      {ladder_delay * 1e12:.0f} ps group delay at 800 MHz")
    print(f"trace loss        {loss_db(trace_s(marker, length)[0])[0]:.3f} dB at 800 MHz")
    print(f"subcircuit loss   {loss_db(s21_ladder)[0]:.3f} dB at 800 MHz")
    print(f"end-to-end loss   {-20 * np.log10(np.abs(end_to_end(marker, length)))[0]:.3f} dB at 800 MHz")
    print(f"S21 error         {error.max():.4f} max, {np.sqrt(np.mean(error**2)):.4f} rms up to 3 GHz")
    print(f"S11 error         {np.max(np.abs(s11_model - s11_trace)):.4f} max up to 3 GHz")


if __name__ == "__main__":
    main()
