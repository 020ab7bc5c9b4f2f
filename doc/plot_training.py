import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chrono_slice import link, training  # noqa: E402
from chrono_slice.model import LinkModel  # noqa: E402

FIGURES = ROOT / "tests" / "cases" / "block_figures_tt.json"
DELAY_CODES = 128


def by_code(record):
    codes = sorted(int(code) for code in record)
    return np.array(codes), [record[str(code)] for code in codes]


def main():
    parser = argparse.ArgumentParser(description="Training trace of the RTL on the link model of the tt block figures")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "plot_training")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "training_trace.png")
    args = parser.parse_args()

    trained = training.train(LinkModel.from_figures(link.read_figures(FIGURES)), args.folder)
    trace = trained.trace

    figure, (delay_axes, vref_axes) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)

    # STROBE DELAY
    codes, errors = by_code(trace["delay_first"])
    delay_axes.plot(codes, errors, color="tab:blue", marker=".", linewidth=0.8, label="first centring, both stresses")
    delay_axes.axvline(trace["vref_delay"], color="tab:blue", linestyle="--", linewidth=0.8)
    delay_axes.axvline(trained.delay, color="tab:red", linestyle=":", linewidth=1.0,
                       label=f"chosen {trained.delay}, w = {trained.wrap}, preamble {trained.preamble}")
    delay_axes.set_xlim(0, DELAY_CODES - 1)
    delay_axes.set_xlabel("strobe delay code")
    delay_axes.set_ylabel("errors of two reads, eight bits")
    delay_axes.legend(fontsize=8)

    # VREF
    codes, errors = by_code(trace["vref"])
    errors = np.array(errors)
    for bit in range(errors.shape[1]):
        vref_axes.plot(codes, errors[:, bit], linewidth=0.7, alpha=0.7)
    for centre in sorted(set(trained.vref)):
        vref_axes.axvline(centre, color="tab:red", linestyle=":", linewidth=1.0)
    vref_axes.set_xlim(0, 63)
    vref_axes.set_xlabel("Vref code")
    vref_axes.set_ylabel("errors of one read, each bit")

    figure.suptitle("RTL training in Icarus on the tt link model (drawn comparator extracted, other blocks "
                    "schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)
    plt.close(figure)
    Image.open(args.output).convert("RGB").quantize(colors=64).save(args.output, optimize=True)


if __name__ == "__main__":
    main()
