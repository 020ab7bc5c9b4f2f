import json
import os
from pathlib import Path

import cocotb

from chrono_slice.model import LinkModel
from harness import BITS, FRONT_END, MODE, STRESS, Bench, Lane, merged, sweep


def keyed(codes):
    return {f"{k}{side}": code for (k, side), code in codes.items()}


@cocotb.test()
async def train_on_model(dut):
    folder = Path(os.environ["TRAINING_FOLDER"])
    settings = json.loads((folder / "settings.json").read_text())
    model = LinkModel.from_json(folder / "model.json")

    # Every DQ bit carries the model's own comparators, so bit 0 is the lane that the transistors run
    bench = Bench(dut, Lane(model, seed=settings["seed"], offset_spread=0.0, supply=True,
                            instants=settings["instants"]))
    await bench.reset()
    bench.start()
    await bench.write(FRONT_END, 1 << 2 | settings["boost"])
    await bench.write(MODE, settings["rate"] << 1 | settings["ai_en"])
    if settings["stress"] is not None:
        await bench.write(STRESS, settings["stress"])

    result = await bench.train(h1_start=settings["h1_start"])
    bench.stop()
    if result is None:
        raise RuntimeError("training did not end")

    trace = {"delay": {read["delay"]: sum(read["errors"]) for read in merged(bench.reads, "recentre")},
             "delay_first": {read["delay"]: sum(read["errors"]) for read in merged(bench.reads, "centre")},
             "vref": {read["code"]: read["errors"] for read in sweep(bench.reads, "vref")},
             "h1": {read["code"]: sum(read["errors"]) for read in sweep(bench.reads, "h1")},
             "vref_delay": next((read["delay"] for read in sweep(bench.reads, "vref")), None)}
    record = {
        "delay": result["delay"], "wrap": result["wrap"], "preamble": result["preamble"], "vref": result["vref"],
        "h1": result["h1"], "slip": result["slip"], "status": result["status"],
        "calibration": [keyed(codes) for codes in result["calibration"]],
        "trims": [keyed(codes) for codes in result["trims"]],
        "trace": trace, "bits": BITS,
    }
    (folder / "result.json").write_text(json.dumps(record))
