import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from chrono_slice import waveform  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Eye of the slicer input from a lane run folder")
    parser.add_argument("folder", type=Path, help="run folder of lane_quiet (holds lane.txt and eye.json)")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()

    fold = json.loads((args.folder / "eye.json").read_text())
    table = waveform.read_table(args.folder / "lane.txt")
    time = table["time"]
    value = (table["v(xlane.sp)"] - table["v(xlane.sn)"]) * 1e3
    grid = np.arange(fold["from"], fold["to"], fold["ui"] / 100)
    trace = np.interp(grid, time, value)
    phase = ((grid - fold["centre"]) / fold["ui"] + 1.0) % 2.0 - 1.0

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1
    for segment_phase, segment in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(segment_phase, segment, color="tab:blue", linewidth=0.6, alpha=0.5)
    for level in fold["thresholds_mv"]:
        axes.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("slicer input, outp - outn (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()

    # A 64-colour palette keeps the committed plot small
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=64).save(args.output, optimize=True)


if __name__ == "__main__":
    main()
