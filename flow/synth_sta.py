import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBRARY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
GROUPS = ("clk200", "clk_ctrl", "asynchronous")
LEF = LIBRARY.parent / "techlef" / "sky130_fd_sc_hd__nom.tlef", LIBRARY.parent / "lef" / "sky130_fd_sc_hd.lef"
DERATE_PERCENT = 5


def run(command, log, env):
    """Run a tool with its output in log; a non-zero exit is an error that names the log."""
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if done.returncode:
        raise RuntimeError(f"{command[0]} exited with {done.returncode}; see {log}")


def synthesis_figures(stat, timing):
    """Cells, area, flops and peak memory from Yosys's stat report and /usr/bin/time -v."""
    text = stat.read_text()
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    area = re.search(r"Chip area for module '\\rx_logic': ([\d.]+)", text)
    if not cells or not area:
        raise ValueError(f"{stat} holds no cell count or chip area")
    flops = sum(int(count) for count, name in re.findall(r"^\s*(\d+)\s+\S+\s+(sky130_fd_sc_hd__\S+)$", text, re.M)
                if re.match(r"sky130_fd_sc_hd__(df|sdf|edf)", name))
    if flops == 0:
        raise ValueError(f"{stat} lists no flip-flop")
    memory = re.search(r"Maximum resident set size \(kbytes\): (\d+)", timing.read_text())
    if not memory:
        raise ValueError(f"{timing} holds no peak memory")
    return {"cells": int(cells.group(1)), "area_um2": float(area.group(1)), "flops": flops,
            "peak_memory_mb": int(memory.group(1)) / 1024}


def slacks(log):
    """Worst setup (max) and hold (min) slack of each path group from the STA log, in ns."""
    found = {}
    for group, check, value in re.findall(r"^slack (\S+) (max|min) (\S+)$", log.read_text(), re.M):
        if value == "none":
            raise ValueError(f"{log}: no {check} path is timed in {group}")
        found[(group, check)] = float(value)
    missing = [f"{group} {check}" for group in GROUPS for check in ("max", "min") if (group, check) not in found]
    if missing:
        raise ValueError(f"{log} gives no slack for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Synthesis of rx_logic to sky130_fd_sc_hd and OpenSTA at the slow "
                                                 "and fast Liberty")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "synth_sta")
    args = parser.parse_args()
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "rx_logic.v"
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()

    # SYNTHESIS
    env = dict(os.environ, LIBERTY=str(LIBRARY / CORNERS["slow"]), NETLIST=str(netlist))
    run(["/usr/bin/time", "-v", "-o", str(folder / "yosys.time"), "yosys", "-q", "-l", str(folder / "yosys.log"),
         "-c", str(FLOW / "synth.tcl")], folder / "yosys.out", env)
    figures = synthesis_figures(folder / "rx_logic.stat", folder / "yosys.time")

    # BUFFERING
    repaired = folder / "rx_logic_repaired.v"
    env = dict(os.environ, LIBERTY=str(LIBRARY / CORNERS["slow"]), NETLIST=str(netlist), SDC=str(FLOW / "rx_logic.sdc"),
               REPAIRED=str(repaired), TECH_LEF=str(LEF[0]), CELL_LEF=str(LEF[1]))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "repair.tcl")], folder / "repair.log", env)
    text = (folder / "repair.log").read_text()
    cells = re.search(r"^repaired cells (\d+)$", text, re.M)
    area = re.search(r"^repaired area ([\d.]+)$", text, re.M)
    if not cells or not area:
        raise ValueError(f"{folder / 'repair.log'} gives no cell count or area after buffering")
    figures |= {"buffered_cells": int(cells.group(1)), "buffered_area_um2": float(area.group(1))}

    # TIMING
    rows = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, LIBERTY=str(LIBRARY / liberty), NETLIST=str(repaired), SDC=str(FLOW / "rx_logic.sdc"),
                   DERATE=str(DERATE_PERCENT / 100))
        log = folder / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")], log, env)
        for (group, check), value in slacks(log).items():
            kind = {"max": "setup", "min": "hold"}[check] if group != "asynchronous" else {"max": "recovery",
                                                                                          "min": "removal"}[check]
            rows[f"{kind}_slack_{corner}_{group if group != 'asynchronous' else 'resets'}_ns"] = value
    figures |= rows
    figures["derate_percent"] = DERATE_PERCENT
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    negative = [name for name, value in rows.items() if value < 0]
    if negative:
        print(f"negative slack: {', '.join(negative)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
