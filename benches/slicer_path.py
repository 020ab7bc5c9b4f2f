import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono_slice import lane, ngspice, prbs, slicer, waveform  # noqa: E402

UI = 625e-12
INPUT = 19.0e-3          # differential input at the comparator pins, under 20 mV with the drawn cell's kickback
COMMON_MODE = 1.2        # input stage output common mode
SOURCE_OHM = 500.0       # input stage output resistance
WARM_UP = 8              # strobe edges before the data pattern
PATTERN = 48
START = 2e-9
STEP = 10e-12            # within 1 ps of a 5 ps step at ss, tt and ff
PHASES = lane.PHASES


def deck(corner, header, netlist, edges, data_points, table, saves, stop):
    first_edge = START + 0.5 * UI
    dqs, dqsb = lane.strobe_pwl(first_edge, edges, UI, corner.vddq)
    level = lambda bit: corner.vdd * bit
    lines = ["* slicer path", f'.include "{header}"', f'.include "{netlist}"', "",
             "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vddq}", ""]

    # STROBE FROM THE DRAM DRIVERS
    for name, points in (("dqs", dqs), ("dqsb", dqsb)):
        lines += [f"Vdram_{name} {name}_src 0 {lane.pwl(points)}", f"Rdram_{name} {name}_src {name} {lane.DRIVER_OHM:g}",
                  f"Cpad_{name} {name} 0 200f", f"Xterm_{name} {name} odt_en vddq 0 termination"]

    # CONTROLS
    controls = {"odt_en": 1, "ai_en": 1, "force_en": 0, "force_sel": 0, "flush_ck": 0, "flush_en": 0}
    controls |= {f"delay_code{b}": 0 for b in range(lane.DELAY_BITS)} | {"rate": 0}
    controls |= {f"trim_a{b}": v for b, v in enumerate(lane.code_bits(32))}
    controls |= {f"trim_b{b}": v for b, v in enumerate(lane.code_bits(31))}
    for port, bit in controls.items():
        lines += [f"V{port} {port}_set 0 {level(bit):g}", f"R{port} {port}_set {port} {lane.CONTROL_OHM:g}"]
    release = START
    lines += [f"Vrst rst_set 0 {lane.pwl([(0, corner.vdd), (release, corner.vdd), (release + 100e-12, 0)])}",
              f"Rrst rst_set rst {lane.CONTROL_OHM:g}"]

    # SLICER INPUT
    inp = [(t, COMMON_MODE + v / 2) for t, v in data_points]
    inn = [(t, COMMON_MODE - v / 2) for t, v in data_points]
    lines += [f"Vinp inp_set 0 {lane.pwl(inp)}", f"Rinp inp_set inp {SOURCE_OHM:g}",
              f"Vinn inn_set 0 {lane.pwl(inn)}", f"Rinn inn_set inn {SOURCE_OHM:g}", ""]

    # CLOCK PATH ON ITS OWN RAIL
    delay = " ".join(f"delay_code{b}" for b in range(lane.DELAY_BITS))
    lines += ["Xrail vdd vdd_clk 0 clock_rail",
              "Xstrobe dqs dqsb ck_rx ckb_rx vdd_clk 0 strobe_rx",
              f"Xdelay ck_rx ckb_rx {delay} rate ck ckb vdd_clk 0 strobe_delay",
              "Xdivider ck ckb flush_ck flush_en ph0 ph90 ph180 ph270 rst vdd_clk 0 iq_divider",
              "Xphases ck ckb ph0 ph90 ph180 ph270 ckl0 ckl1 ckl2 ckl3 cks0 cks1 cks2 cks3 vdd_clk 0 phase_gen", ""]

    # SLICERS WITH THEIR LOADS
    trims = {side: " ".join(f"trim_{side}{b}" for b in range(6)) for side in lane.SIDES}
    for k in PHASES:
        for side in lane.SIDES:
            lines.append(f"Xslicer{k}{side} inp inn ckl{k} cks{k} ai_en {trims[side]} {side}{k}p {side}{k}n vdd 0 strongarm")
        lines.append(f"Xmux{k} a{k}p a{k}n b{k}p b{k}n d{(k - 1) % 4} force_en force_sel rst d{k} db{k} vdd 0 mux_sr")
        lines += [f"Cwire_{side}{k}{end} {side}{k}{end} 0 {lane.ROUTE_TO_MUX}" for side in lane.SIDES for end in "pn"]
    lines.append("Xretimer d0 d1 d2 d3 ph0 ph90 ph180 ph270 rst q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd 0 retimer")

    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(saves), f"tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}", f"wrdata {table} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def cks_edges(table, vdd):
    """Rising CKS edges of every phase, as (time, phase), in time order."""
    edges = [(t, k) for k in PHASES for t in waveform.crossings(table["time"], table[f"v(cks{k})"], vdd / 2, "rise")]
    return sorted(edges)


def main():
    corner = lane.Corner.from_environment()
    header, netlist = ngspice.corner_files()
    folder = ngspice.run_folder()
    saves = [*(f"v(cks{k})" for k in PHASES), *(f"v(ckl{k})" for k in PHASES), *(f"v(d{k})" for k in PHASES), "v(inp)", "v(inn)",
             "v(ck)", "v(ckb)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)", "v(vdd_clk)"]

    # CLOCK PATH ALONE, TO PLACE THE DATA
    edges = WARM_UP + 8
    stop = START + (edges + 2) * UI
    quiet = [(0.0, INPUT)]
    ngspice.run(deck(corner, header, netlist, edges, quiet, "clock.txt", saves, stop), folder, "clock")
    clock = cks_edges(waveform.read_table(folder / "clock.txt"), corner.vdd)
    launches = START + 0.5 * UI + UI * np.arange(1, edges)
    count = min(len(clock), len(launches))
    if count < edges // 2:
        raise ngspice.SimulationError(f"{len(clock)} CKS edges for {edges} strobe edges")
    latency = float(np.mean([t for t, _ in clock[:count]] - launches[:count]))

    # DATA PATTERN, ONE BIT PER CKS EDGE, CHANGING HALF A UI BEFORE EACH EDGE
    bits = np.concatenate([np.ones(WARM_UP, dtype=np.uint8), prbs.prbs(7, PATTERN)])
    edges = len(bits) + 2
    instants = START + 0.5 * UI + UI * (1 + np.arange(len(bits))) + latency
    points = [(0.0, INPUT)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            t = instants[n] - 0.5 * UI
            points += [(t - 25e-12, INPUT * (2 * bits[n - 1] - 1.0)), (t + 25e-12, INPUT * (2 * bits[n] - 1.0))]
    stop = instants[-1] + 2 * UI
    ngspice.run(deck(corner, header, netlist, edges, points, "path.txt", saves, stop), folder, "path")
    table = waveform.read_table(folder / "path.txt")
    time = table["time"]

    # DELAY FROM CKS AT THE COMPARATOR PIN TO Q, PER CASE
    clock = cks_edges(table, corner.vdd)
    q_by_phase = {k: table[f"v(d{k})"] for k in PHASES}
    ckl_by_phase = {k: table[f"v(ckl{k})"] for k in PHASES}
    delays = slicer.decision_delays(time, q_by_phase, clock, bits, UI, corner.vdd, WARM_UP)
    input_peak = slicer.largest_input(time, table["v(inp)"] - table["v(inn)"], clock, bits, WARM_UP)
    spread = slicer.cks_to_ckl(time, ckl_by_phase, clock, bits, corner.vdd, WARM_UP)

    # GATING PHASE AHEAD OF THE STROBE AT PHASE_GEN
    strobes = {k: table[f"v({strobe})"] for k, (strobe, _) in slicer.GATING.items()}
    gates = {k: table[f"v({gate})"] for k, (_, gate) in slicer.GATING.items()}
    level = float(np.mean(table["v(vdd_clk)"])) / 2
    setups = slicer.gate_setups(time, strobes, gates, clock, level, WARM_UP, UI)

    print(f"delay_ps = {slicer.worst_delay(delays) * 1e12:.4g}")
    print(f"input_mv = {input_peak * 1e3:.4g}")
    print(f"cks_to_ckl_ps = {spread * 1e12:.4g}")
    print(f"gate_setup_ps = {slicer.least_setup(setups) * 1e12:.4g}")
    for k, value in setups.items():
        print(f"gate_setup_ps_phase{k} = {value * 1e12:.4g}")
    for (previous, current), value in sorted(delays.items()):
        side = "plus" if previous else "minus"
        print(f"delay_{side}_h1_{'one' if current else 'zero'}_ps = {value * 1e12:.4g}")


if __name__ == "__main__":
    main()
