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

from chrono_slice import link  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Bathtub of the link model from a model bench run folder")
    parser.add_argument("folder", type=Path, help="run folder of the model bench (holds bathtub.json)")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()

    record = json.loads((args.folder / link.BATHTUB_FILE).read_text())
    instants = np.asarray(record["instants_ui"])
    probability = np.maximum(np.asarray(record["probability"]), 1e-30)
    instant, margin = record["instant_ui"], record["timing_margin_ui"]

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.semilogy(instants, probability, color="tab:blue", linewidth=1.2)
    axes.axhline(record["target"], color="tab:red", linewidth=0.8, linestyle="--", label=f"BER {record['target']:g}")
    axes.axvline(instant, color="tab:green", linewidth=0.8, label="trained CKS instant")
    axes.axvspan(instant - margin / 2, instant + margin / 2, color="tab:green", alpha=0.12,
                 label=f"timing margin {margin:.3f} UI")
    axes.set_xlim(0, 1)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling instant in the bit at the slicer input (UI)")
    axes.set_ylabel("error probability (estimate)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8, loc="upper center")
    figure.tight_layout()

    # A 64-colour palette keeps the committed plot small
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image.convert("RGB").quantize(colors=64).save(args.output, optimize=True)


if __name__ == "__main__":
    main()
