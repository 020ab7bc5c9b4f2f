import json
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lane, measure, ngspice, prbs, training
from .model import BER_TARGET, RANDOM_JITTER, BlockFigures, LinkModel

BIT_RATE = 1.6e9
UI = 1 / BIT_RATE
VICTIM = prbs.prbs(7, 127)     # one PRBS7 period, which the aggressor segment is aligned to
FIGURES_FILE = "figures.json"
BATHTUB_FILE = "bathtub.json"
MODEL_RUN = Path("build/signoff/chrono_slice.sim.model/spec/model/tt")


@dataclass
class Stage:
    model: LinkModel
    trained: training.Trained
    codes: lane.Codes      # DQ bit 0's trained codes for the transistor lane
    figures: dict
    segment: np.ndarray    # worst 127-bit PRBS15 aggressor segment, aligned to the victim's PRBS7 bits
    segment_start: int


def model_stage(corner, header, netlist, folder, shift=False):
    """Block runs, the model and training; with shift, also the CKS-edge response at the trained code and the margin.

    Training, the worst aggressor segment and the eye replay never read the CKS-edge response, so only the model
    bench asks for it.
    """
    folder = Path(folder)

    # BLOCKS AND TRAINING
    figures = measure.block_figures(corner, UI, header, netlist, folder)
    figures.to_json(folder / FIGURES_FILE)
    model = LinkModel.from_figures(figures)
    trained = training.train(model, folder / "training")
    if not trained.passed:
        raise RuntimeError(f"training on the model did not pass: {trained.status}")
    codes = lane.Codes(vref=trained.vref[0], delay=trained.delay, boost=figures.boost, trims=dict(trained.trims[0]))
    summary = {"delay_code": trained.delay, "vref_code": trained.vref[0], "h1_code": trained.h1, "wrap": trained.wrap,
               "dac_lsb_mv": figures.lsb * 1e3, "cursor_delay_ps": figures.cursor_delay * 1e12}
    start, segment = model.worst_aggressor_segment(VICTIM, trained.delay)
    if not shift:
        return Stage(model=model, trained=trained, codes=codes, figures=summary, segment=segment, segment_start=start)

    # The package ring moves every clock stage alike, so the shift is taken on the trained path
    rise, fall = measure.cks_shift(corner, codes, UI, header, netlist, folder)
    figures.cks_shift_rise, figures.cks_shift_fall, figures.cks_shift_code = rise, fall, trained.delay
    model = LinkModel.from_figures(figures, model.offsets, model.vote_noise)
    figures.to_json(folder / FIGURES_FILE)

    # MARGIN
    summary = model.summary(trained.delay) | summary
    instants, probability = model.bathtub(trained.delay)
    record = {"corner": corner.name, "instants_ui": instants.tolist(), "probability": probability.tolist(),
              "instant_ui": model.sampling_instant_ui(trained.delay) % 1.0, "target": BER_TARGET,
              "timing_margin_ui": summary["timing_margin_ui"], "random_jitter_ps": RANDOM_JITTER * 1e12}
    (folder / BATHTUB_FILE).write_text(json.dumps(record))
    return Stage(model=model, trained=trained, codes=codes, figures=summary, segment=segment, segment_start=start)


def model_bench():
    corner = lane.Corner.from_environment()
    header, netlist = ngspice.corner_files()
    folder = ngspice.run_folder()
    stage = model_stage(corner, header, netlist, folder, shift=True)

    figures = stage.figures
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"timing_margin_ui = {figures['timing_margin_ui']:.4g}")
    print(f"random_jitter_ps = {figures['random_jitter_ps']:.4g}")
    print(f"ber_target = {figures['ber_target']:.4g}")
    print(f"ssn_peak_mv = {figures['ssn_peak_mv']:.4g}")
    print(f"ssn_q = {figures['ssn_q']:.4g}")
    print(f"cks_shift_ps = {figures['cks_shift_ps']:.4g}")
    print(f"delay_code = {figures['delay_code']}")
    print(f"vref_code = {figures['vref_code']}")
    print(f"h1_code = {figures['h1_code']}")
    print(f"wrap = {figures['wrap']}")
    print(f"dac_lsb_mv = {figures['dac_lsb_mv']:.4g}")
    print(f"min_input_mv = {figures['min_input_mv']:.4g}")
    print(f"cks_width_ps = {figures['cks_width_ps']:.4g}")
    print(f"capture_deadline_ps = {figures['capture_deadline_ps']:.4g}")
    print(f"cursor_delay_ps = {figures['cursor_delay_ps']:.4g}")
    print(f"eye_height_mv = {figures['eye_height_mv']:.4g}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.4g}")
    print(f"h1_mv = {figures['h1_mv']:.4g}")
    print(f"aggressor_segment_start = {stage.segment_start}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.4g}")


# BLOCK FIGURES FOR THE LOGIC BENCH

def write_figures(path, run=MODEL_RUN):
    """Copy the block figures of a model bench run (tt by default) to path, marked as generated, to 7 digits.

    The bench writes its bathtub last, so a run without one stopped early, and its figures may lack the CKS-edge
    response or come from a failed training.
    """
    if not (Path(run) / BATHTUB_FILE).is_file():
        raise FileNotFoundError(f"{Path(run) / BATHTUB_FILE} is missing, so the model bench did not finish there")
    figures = BlockFigures.from_json(Path(run) / FIGURES_FILE)
    record = {}
    for name, value in figures.to_dict().items():
        if isinstance(value, list):
            value = np.vectorize(lambda v: float(f"{v:.7g}"), otypes=[object])(np.asarray(value, dtype=float)).tolist()
        record[name] = value
    command = f"signoff sim signoff/chrono_slice.toml model --corner {figures.corner}"
    generated = f"by chrono_slice.link.write_figures from the model bench ({command}); do not edit"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"generated": generated, "figures": record}) + "\n")


def read_figures(path):
    """Block figures from a file that write_figures made."""
    record = json.loads(Path(path).read_text())
    if list(record)[:1] != ["generated"] or "figures" not in record:
        raise ValueError(f"{path} was not written by write_figures")
    return BlockFigures.from_dict(record["figures"])
