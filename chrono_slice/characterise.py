from dataclasses import dataclass

import numpy as np

from . import lane, ngspice, waveform

SLICER_IN = ["v(xlane.sp)", "v(xlane.sn)"]
CKS = [f"v(xlane.cks{k})" for k in lane.PHASES]
CKL = [f"v(xlane.ckl{k})" for k in lane.PHASES]
VREF_LOW, VREF_SPAN = 0.50, 0.45
RUN = 20               # bits of a long run, enough to settle the channel and longer than its delay
TRACE_ALLOWANCE = 10e-9
FRONT_END_STEP = 0.1   # UI; with the strobe idle only the smooth front end moves


def level_at(table, name, t):
    return float(np.interp(t, table["time"], table[name]))


def vref_code(target, vddq):
    code = round((target / vddq - VREF_LOW) / VREF_SPAN * 63)
    return int(min(max(code, 0), 63))


def vref_volts(code, vddq):
    return (VREF_LOW + VREF_SPAN * code / 63) * vddq


@dataclass
class Pulse:
    """Slicer-input levels, differential, in volts, at the main cursor; phase runs from launch to that cursor."""

    high: float            # long run of ones
    low: float             # long run of zeros
    zero_after_one: float
    one_after_zero: float
    common_mode: float
    phase: float

    @property
    def threshold_plus(self):
        """Decision threshold after a 1, midway between the levels that follow a 1."""
        return (self.high + self.zero_after_one) / 2

    @property
    def threshold_minus(self):
        return (self.one_after_zero + self.low) / 2

    @property
    def centre(self):
        """Midpoint of the two DFE thresholds, which a centred Vref puts at zero."""
        return (self.threshold_plus + self.threshold_minus) / 2

    @property
    def h1(self):
        return (self.threshold_plus - self.threshold_minus) / 2


def _run(name, corner, codes, stimulus, stop, saves, header, netlist, folder, max_step=None):
    table = f"{name}.txt"
    text = lane.deck(name, corner, codes, stimulus, stop, saves, table, header, netlist, max_step)
    ngspice.run(text, folder, name)
    return waveform.read_table(folder / table)


def pulse_response(corner, codes, ui, header, netlist, folder):
    """Isolated 0 in ones and isolated 1 in zeros, strobe idle, at the Vref code given.

    The input stage compresses, so the DFE thresholds come from the levels after each history rather than from a
    pulse scaled as if it were linear.
    """
    bits = [1] * RUN + [0] + [1] * RUN + [0] * RUN + [1] + [0] * RUN
    start = 2e-9
    stimulus = lane.Stimulus(bits, start, ui, strobe_first=0, strobe_edges=0, rst_release=1e-3)
    table = _run("pulse", corner, codes, stimulus, start + (len(bits) + 2) * ui, ["v(dq)"] + SLICER_IN,
                 header, netlist, folder, FRONT_END_STEP * ui)
    time = table["time"]
    x = table["v(xlane.sp)"] - table["v(xlane.sn)"]
    cm = (table["v(xlane.sp)"] + table["v(xlane.sn)"]) / 2

    def at(n, offset=0.0):
        return np.interp(start + n * ui + offset, time, x)

    high, low = at(RUN - 1, 0.5 * ui), at(3 * RUN, 0.5 * ui)
    zero_at, one_at = RUN, 2 * RUN + 1 + RUN
    # Search past the board trace's delay, which is several UI
    offsets = np.arange(0, RUN * ui, ui / 100)
    pulse = (high - at(zero_at, offsets)) + (at(one_at, offsets) - low)
    peak = float(offsets[int(np.argmax(pulse))])
    return Pulse(high=float(high), low=float(low), zero_after_one=float(at(zero_at, peak)),
                 one_after_zero=float(at(one_at, peak)), common_mode=float(np.interp(start + (RUN - 1) * ui, time, cm)),
                 phase=peak)


def pad_levels(corner, ui, header, netlist, folder):
    bits = [1] * RUN + [0] * RUN
    start = 2e-9
    stimulus = lane.Stimulus(bits, start, ui, strobe_first=0, strobe_edges=0, rst_release=1e-3)
    table = _run("levels", corner, lane.Codes(), stimulus, start + len(bits) * ui + TRACE_ALLOWANCE, ["v(dq)"], header, netlist,
                 folder, FRONT_END_STEP * ui)
    return level_at(table, "v(dq)", start + len(bits) * ui + TRACE_ALLOWANCE), level_at(table, "v(dq)", start + RUN * ui)


def clock_delay(corner, codes, ui, header, netlist, folder, edges=16):
    """Mean delay from each DQS launch edge that raises ck to the CKS edge it fires, DQ idle."""
    start = 2e-9
    stimulus = lane.Stimulus([1] * (edges + 8), start, ui, strobe_first=1, strobe_edges=edges, rst_release=start)
    name = f"clock{codes.delay}"
    table = _run(name, corner, codes, stimulus, start + (edges + 8) * ui + TRACE_ALLOWANCE, CKS, header, netlist, folder)
    rising = np.sort(np.concatenate([waveform.crossings(table["time"], table[name_], corner.vdd / 2, "rise") for name_ in CKS]))
    # DQS falls on the first edge, so every odd edge after it is a ck rising edge and every even one a ckb rising edge
    launches = stimulus.first_edge + ui * np.arange(1, edges)
    count = min(len(rising), len(launches))
    if count < edges // 2:
        raise ngspice.SimulationError(f"{name}: {len(rising)} CKS edges for {edges} strobe edges")
    return float(np.mean(rising[:count] - launches[:count]))


def dac_step(corner, common_mode, header, netlist, folder, low_code=16, high_code=48, cycles=250, span=0.25):
    """Threshold of two strongarms at two trim codes against a slow differential ramp; returns (LSB, thresholds)."""
    period, cks_width, ckl_width = 2.5e-9, 0.625e-9, 1.9e-9
    edge = 50e-12
    stop = (cycles + 1) * period

    def pulses(width):
        points = [(0.0, 0.0)]
        for n in range(cycles + 1):
            t = (n + 0.5) * period
            points += [(t, 0.0), (t + edge, corner.vdd), (t + width, corner.vdd), (t + width + edge, 0.0)]
        return lane.pwl(points)

    lines = ["* trim DAC step", f'.include "{header}"', f'.include "{netlist}"', "",
             "Vvdd vdd 0 {vdd}",
             f"Vckl ckl_set 0 {pulses(ckl_width)}", "Rckl ckl_set ckl 100",
             f"Vcks cks_set 0 {pulses(cks_width)}", "Rcks cks_set cks 100",
             f"Vinp inp_set 0 PWL(0 {common_mode - span / 2:.6g} {stop:.6g} {common_mode + span / 2:.6g})", "Rinp inp_set inp 500",
             f"Vinn inn_set 0 PWL(0 {common_mode + span / 2:.6g} {stop:.6g} {common_mode - span / 2:.6g})", "Rinn inn_set inn 500",
             "Vai ai_en 0 {vdd}"]
    for name, code in (("low", low_code), ("high", high_code)):
        bits = " ".join(f"t{name}{b}" for b in range(6))
        lines += [f"V{name}{b} t{name}{b} 0 {corner.vdd * level:g}" for b, level in enumerate(lane.code_bits(code))]
        lines.append(f"X{name} inp inn ckl cks ai_en {bits} {name}_p {name}_n vdd 0 strongarm")
    # Both comparators drive a mux_sr, their load in the lane
    lines += ["Vselect select 0 {vdd}", "Vforce force 0 0", "Vrst rst 0 0",
              "Xmux low_p low_n high_p high_n select force force rst q qb vdd 0 mux_sr"]
    saves = ["v(inp)", "v(inn)", "v(low_n)", "v(high_n)"]
    lines += [".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(saves), f"tran 5p {stop:.6g}", "wrdata dac.txt " + " ".join(saves), ".endc", ".end", ""]
    ngspice.run("\n".join(lines), folder, "dac")
    table = waveform.read_table(folder / "dac.txt")

    thresholds = {}
    for name, code in (("low", low_code), ("high", high_code)):
        instants = (np.arange(cycles) + 0.5) * period
        decided = instants + ckl_width - 0.2e-9
        ones = np.interp(decided, table["time"], table[f"v({name}_n)"]) < corner.vdd / 2
        inputs = np.interp(instants, table["time"], table["v(inp)"] - table["v(inn)"])
        flips = np.flatnonzero(~ones[:-1] & ones[1:])
        if len(flips) != 1 or ones[0] or not ones[-1]:
            raise ngspice.SimulationError(f"trim code {code}: the decision does not change exactly once over the ramp")
        thresholds[code] = float((inputs[flips[0]] + inputs[flips[0] + 1]) / 2)
    step = (thresholds[high_code] - thresholds[low_code]) / (high_code - low_code)
    if step <= 0:
        raise ngspice.SimulationError(f"trim DAC step is {step * 1e3:.2f} mV: the threshold does not rise with the code")
    return step, thresholds
