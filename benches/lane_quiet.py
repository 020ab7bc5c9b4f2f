import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono_slice import characterise, eye, lane, link, ngspice, prbs, trim, waveform  # noqa: E402

BIT_RATE = 1.6e9
UI = 1 / BIT_RATE
PREAMBLE = 16
PATTERN = 200          # PRBS7 bits after the preamble, so at least 127 are compared after the pipeline fills
START = 4e-9
STEP = 0.04            # UI, maximum step of the lane run


def received_bits(table, vdd):
    clock = waveform.crossings(table["time"], table["v(clk200)"], vdd / 2, "rise")
    words = [[int(np.interp(t, table["time"], table[f"v(q{b})"]) > vdd / 2) for b in range(8)] for t in clock]
    return prbs.bits_from_words(words)


def main():
    corner = lane.Corner.from_environment()
    header, netlist = ngspice.corner_files()
    folder = ngspice.run_folder()

    # Codes that the logic trained on this corner's model
    stage = link.model_stage(corner, header, netlist, folder)
    codes, model = stage.codes, stage.model
    figures = model.figures
    lsb, phase = figures.lsb, figures.cursor_delay
    step = (figures.clock_delay[-1] - figures.clock_delay[0]) / (figures.clock_codes[-1] - figures.clock_codes[0])

    # LANE RUN
    sent = np.concatenate([np.ones(PREAMBLE, dtype=np.uint8), prbs.prbs(7, PATTERN)])
    edges = len(sent)
    stimulus = lane.Stimulus(list(sent), START, UI, strobe_first=0, strobe_edges=edges, rst_release=START - 1e-9)
    # Leave time for the board trace and for the retimer to hand out the last words
    stop = START + (len(sent) + 20) * UI + phase
    saves = ["v(dq)", "v(dqs)", "v(dqsb)", *characterise.SLICER_IN, *characterise.CKS, *characterise.CKL,
             *(f"v(q{b})" for b in range(8)), "v(clk200)", "i(vvdd)", "i(vsense_wd_core)", "i(vsense_rx)", "v(vddq_die)"]
    text = lane.deck("lane_quiet", corner, codes, stimulus, stop, saves, "lane.txt", header, netlist, STEP * UI)
    ngspice.run(text, folder, "lane")
    table = waveform.read_table(folder / "lane.txt")
    time = table["time"]

    # ERRORS
    received = received_bits(table, corner.vdd)
    # The first two words hold the retimer's power-up state and the last one may be cut by the end of the run
    received = received[16:-8]
    errors, bits = prbs.bit_errors(received, sent, PREAMBLE)

    # ENERGY
    # Bits as they reach the slicer input, after the board trace
    window = (START + PREAMBLE * UI + phase, START + len(sent) * UI + phase)
    vdd = np.full_like(time, corner.vdd)
    core = -table["i(vvdd)"] - table["i(vsense_wd_core)"]
    branches = [(vdd, core), (table["v(vddq_die)"], table["i(vsense_rx)"])]
    power = waveform.average_power(time, branches, *window)

    # SLICER-INPUT EYE AT THE MATCHING H1 THRESHOLD
    x = table["v(xlane.sp)"] - table["v(xlane.sn)"]
    h1_used = (codes.trims[(0, "a")] - codes.trims[(0, "b")]) / 2 * lsb
    first = START + phase - 0.5 * UI
    inside = (time >= window[0]) & (time <= window[1])
    opening = eye.fold_eye(time[inside], x[inside], sent, UI, first, h1=h1_used)
    instants = np.concatenate([waveform.crossings(time, table[name], corner.vdd / 2, "rise") for name in characterise.CKS])
    instants = instants[(instants >= window[0]) & (instants <= window[1])]
    offset = eye.sampling_offset_ui(instants, opening, UI, first)
    # Folding window and thresholds beside lane.txt, for doc/plot_eye.py
    thresholds_mv = [(model.offsets[0, n] + (codes.trims[(0, side)] - trim.ZERO_CODE) * lsb) * 1e3
                     for n, side in enumerate(lane.SIDES)]
    (folder / "eye.json").write_text(json.dumps({"ui": UI, "centre": first + opening.centre_ui * UI, "from": window[0],
                                                 "to": window[1], "thresholds_mv": thresholds_mv}))

    # DQS CROSSING AT THE PAD
    difference = table["v(dqs)"] - table["v(dqsb)"]
    crossing_times = waveform.crossings(time, difference, 0.0)
    crossing_times = crossing_times[crossing_times >= window[0]]
    crossing = float(np.mean(np.interp(crossing_times, time, table["v(dqs)"])))

    # COMPARATOR CLOCKS WHILE RST IS HELD
    held = (time >= 1e-9) & (time <= stimulus.rst_release)
    reset_clock = max(float(table[name][held].max()) for name in characterise.CKS + characterise.CKL)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"bit_rate_gbps = {BIT_RATE / 1e9:g}")
    print(f"energy_pj_per_bit = {waveform.energy_per_bit(power, BIT_RATE) * 1e12:.4g}")
    print(f"sampling_offset_ui = {offset:.4g}")
    print(f"eye_height_mv = {opening.height * 1e3:.4g}")
    print(f"eye_width_ui = {opening.width_ui:.4g}")
    print(f"dqs_crossing_v = {crossing:.4g}")
    print(f"reset_clock_max_v = {reset_clock:.4g}")
    print(f"h1_mv = {model.h1 * 1e3:.4g}")
    print(f"threshold_plus_mv = {model.threshold_plus * 1e3:.4g}")
    print(f"threshold_minus_mv = {model.threshold_minus * 1e3:.4g}")
    print(f"h1_code = {stage.trained.h1}")
    print(f"dac_lsb_mv = {lsb * 1e3:.4g}")
    print(f"delay_step_ps = {step * 1e12:.4g}")
    print(f"vref_code = {codes.vref}")
    print(f"delay_code = {codes.delay}")
    print(f"trim_plus_code = {codes.trims[(0, 'a')]}")
    print(f"trim_minus_code = {codes.trims[(0, 'b')]}")
    print(f"ngspice_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    main()
