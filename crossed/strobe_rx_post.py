import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono_slice import waveform  # noqa: E402

UI = 625e-12
WARM_UP = 8              # strobe edges after idle before the skew is read
IDLE_GUARD = 100e-12     # idle window ends this long before the first pad edge
MIN_IDLE = 1e-9
MIN_EDGES = 6            # of each direction


def first_pad_edge(time, dqs):
    """Time at which DQS first leaves its idle level through the midpoint of its swing."""
    middle = (np.max(dqs) + np.min(dqs)) / 2
    falls = waveform.crossings(time, dqs, middle, "fall")
    if falls.size == 0:
        raise ValueError("DQS never leaves its idle level")
    return float(falls[0])


def idle_levels(time, ck, ckb, vdd, end):
    """Highest ck and lowest ckb, as a drop below vdd, while the pair idles."""
    idle = time < end - IDLE_GUARD
    if end - IDLE_GUARD - time[0] < MIN_IDLE:
        raise ValueError(f"only {(end - IDLE_GUARD - time[0]) * 1e9:.3g} ns of idle pair before the first edge")
    return float(np.max(ck[idle])), float(vdd - np.min(ckb[idle]))


def edge_delays(time, pad, output, vdd, begin, edge):
    """From each pad crossing of `edge` after begin to the output's next rising edge, which must be its only one."""
    pads = waveform.crossings(time, pad, 0.0, edge)
    pads = pads[pads >= begin]
    rises = waveform.crossings(time, output, vdd / 2, "rise")
    delays = []
    for here, after in zip(pads[:-1], pads[1:]):
        answered = rises[(rises > here) & (rises <= after)]
        if answered.size != 1:
            raise ValueError(f"{answered.size} output edges answer the pad edge at {here * 1e9:.4g} ns")
        delays.append(answered[0] - here)
    if len(delays) < MIN_EDGES:
        raise ValueError(f"{len(delays)} {edge} pad edges after warm-up, fewer than {MIN_EDGES}")
    return np.array(delays)


def figures(table, vdd):
    for name in ("time", "v(dqs)", "v(dqsb)", "v(ck_rx)", "v(ckb_rx)", "v(xstrobe.tail1)"):
        if name not in table:
            raise ValueError(f"the table has no {name}")
    time = table["time"]
    start = first_pad_edge(time, table["v(dqs)"])
    idle_ck, idle_ckb_drop = idle_levels(time, table["v(ck_rx)"], table["v(ckb_rx)"], vdd, start)

    # EVEN PHASES FIRE ON CK, ODD ON CKB
    pad = table["v(dqs)"] - table["v(dqsb)"]
    begin = start + (WARM_UP - 0.5) * UI
    even = edge_delays(time, pad, table["v(ck_rx)"], vdd, begin, "rise")
    odd = edge_delays(time, -pad, table["v(ckb_rx)"], vdd, begin, "rise")

    # FIRST-STAGE TAIL AT THE PAD CROSSINGS, WHICH GATES THE IDLE DEVICE
    crossings = waveform.crossings(time, pad, 0.0, "either")
    crossings = crossings[crossings >= begin]
    tail = np.interp(crossings, time, table["v(xstrobe.tail1)"])
    return {
        "idle_ck_v": idle_ck,
        "idle_ckb_drop_v": idle_ckb_drop,
        "ck_delay_ps": float(np.mean(even)) * 1e12,
        "ckb_delay_ps": float(np.mean(odd)) * 1e12,
        "even_odd_skew_ps": abs(float(np.mean(even) - np.mean(odd))) * 1e12,
        "skewed_edges": len(even) + len(odd),
        "idle_tail_v": float(np.mean(table["v(xstrobe.tail1)"][time < start - IDLE_GUARD])),
        "crossing_tail_v": float(np.max(tail)),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set; run this bench through signoff")
    table = waveform.read_table(folder / "strobe.txt")
    for name, value in figures(table, vdd).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
