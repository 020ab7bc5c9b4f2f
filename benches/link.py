import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

STAGES = {"model": ("chrono_slice.link", "model_bench"), "lane": ("chrono_slice.aggressor", "lane_bench")}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in STAGES:
        sys.exit(f"usage: link.py {'|'.join(STAGES)}")
    module, function = STAGES[sys.argv[1]]
    getattr(importlib.import_module(module), function)()
