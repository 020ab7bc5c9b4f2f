import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from chrono_slice import offset, waveform  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"{missing.args[0]} is not set; run this bench through signoff")
    table = waveform.read_table(folder / "offset.txt")
    for name, value in offset.figures(table, vdd).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
