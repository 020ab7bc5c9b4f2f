import json
import os
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic"
TOP = "lane_tb"


@dataclass
class Trained:
    delay: int            # strobe delay code, shared by the byte
    wrap: int             # whole UI from a strobe edge's bit to the bit its CKS samples, widest of the byte
    preamble: int         # read preamble in strobe periods that training set from the wrap
    vref: list            # Vref code of each DQ bit
    calibration: list     # per DQ bit, {(k, side): code} from offset calibration
    trims: list           # per DQ bit, {(k, side): code} calibration plus or minus h1, saturated
    h1: int
    slip: list            # bit slip of each DQ bit
    passed: bool
    status: dict
    trace: dict           # errors against delay and Vref code, and the codes chosen


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise FileNotFoundError(f"no SystemVerilog in {RTL}")
    return files + [BENCH / f"{TOP}.sv"]


def simulate(folder, test_module, extra_env=None):
    """Build the logic with its testbench top in Icarus and run one cocotb module; returns the results file."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, build_args=["-g2012"], always=True,
                 log_file=folder / "build.log")
    python_path = os.pathsep.join([str(ROOT), str(BENCH), os.environ.get("PYTHONPATH", "")])
    words = folder / "lane_words.hex"
    env = {"PYTHONPATH": python_path, "TRAINING_FOLDER": str(folder), "LANE_WORDS": str(words), **(extra_env or {})}
    return runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=BENCH, extra_env=env,
                       plusargs=[f"+words={words}"], results_xml=str(folder / "results.xml"),
                       log_file=folder / "sim.log")


def failed_tests(results):
    """Names of the cocotb tests that failed or did not run, from the JUnit file."""
    import xml.etree.ElementTree as ElementTree

    path = Path(results)
    if not path.exists():
        raise RuntimeError(f"the simulation wrote no results ({path})")
    cases = ElementTree.parse(path).getroot().iter("testcase")
    found = [(case.get("name"), case.find("failure") is not None or case.find("error") is not None) for case in cases]
    if not found:
        raise RuntimeError(f"{path} holds no test case")
    return [name for name, failed in found if failed]


def _codes(record):
    return {(int(key[0]), key[1]): code for key, code in record.items()}


def train(model, folder, bits=8, boost=0, h1_start=None, seed=1, stress=None, rate=0, ai_en=1, instants=None):
    """Train the RTL in Icarus against model; every DQ bit carries the model's comparators. stress is the
    centring's threshold stress in trim codes, None for the register's reset value. rate and ai_en go to the
    mode register, and the model must be one of that bit rate. instants replaces the CKS instant of each of the
    128 delay codes (UI) that the model's clock-delay table gives."""
    if not 1 <= bits <= 8:
        raise ValueError(f"bits must be 1 to 8, not {bits}")
    if not 0 <= boost <= 3:
        raise ValueError(f"boost must be 0 to 3, not {boost}")
    if stress is not None and not 0 <= stress <= 63:
        raise ValueError(f"stress must be 0 to 63 trim codes, not {stress}")
    if rate not in (0, 1) or ai_en not in (0, 1):
        raise ValueError(f"rate and ai_en must be 0 or 1, not {rate} and {ai_en}")
    if instants is not None:
        instants = [float(value) for value in instants]
        if len(instants) != 128:
            raise ValueError(f"instants must give all 128 delay codes, not {len(instants)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "results.xml"):
        (folder / stale).unlink(missing_ok=True)
    model.to_json(folder / "model.json")
    (folder / "settings.json").write_text(json.dumps({"boost": boost, "h1_start": h1_start, "seed": seed,
                                                         "stress": stress, "rate": rate, "ai_en": ai_en,
                                                         "instants": instants}))

    failed = failed_tests(simulate(folder, "test_train"))
    if failed:
        raise RuntimeError(f"training simulation failed in {', '.join(failed)}; see {folder / 'sim.log'}")
    record = json.loads((folder / "result.json").read_text())
    trace = record["trace"]
    trace["centre"] = record["delay"]
    trace["vref_centre"] = record["vref"][:bits]
    return Trained(delay=record["delay"], wrap=record["wrap"], preamble=record["preamble"], vref=record["vref"][:bits],
                   calibration=[_codes(codes) for codes in record["calibration"][:bits]],
                   trims=[_codes(codes) for codes in record["trims"][:bits]], h1=record["h1"],
                   slip=record["slip"][:bits], passed=bool(record["status"]["passed"]), status=record["status"],
                   trace=trace)
