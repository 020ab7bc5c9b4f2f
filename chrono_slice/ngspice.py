import os
import re
import subprocess
from pathlib import Path

from . import slots

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt",
                   re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def corner_files():
    """The header and cell netlist that signoff wrote for this corner."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    # ngspice inherits the slot, so the slot stays taken while ngspice lives even if this process is killed
    with slots.slot() as handle, open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              pass_fds=(handle,), env={**os.environ, slots.INSIDE: "1"})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    if found := FATAL.search(text):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}' in {log}")
    return text
