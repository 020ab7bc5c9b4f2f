import numpy as np

from . import lane, ngspice, waveform

SLICER_IN = ["v(xlane.sp)", "v(xlane.sn)"]
CKS = [f"v(xlane.cks{k})" for k in lane.PHASES]
CKL = [f"v(xlane.ckl{k})" for k in lane.PHASES]
VREF_LOW, VREF_SPAN = 0.50, 0.45
FRONT_END_STEP = 0.1   # UI; with the strobe idle only the smooth front end moves
DAC_STEP = 5e-12


def level_at(table, name, t):
    return float(np.interp(t, table["time"], table[name]))


def vref_code(target, vddq):
    code = round((target / vddq - VREF_LOW) / VREF_SPAN * 63)
    return int(min(max(code, 0), 63))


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
    lines += [f"Cwire_{name}_{end} {name}_{end} 0 {lane.ROUTE_TO_MUX}" for name in ("low", "high") for end in "pn"]
    saves = ["v(inp)", "v(inn)", "v(low_n)", "v(high_n)"]
    lines += [".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(saves), f"tran {DAC_STEP:.4g} {stop:.6g}", "wrdata dac.txt " + " ".join(saves), ".endc", ".end", ""]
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
