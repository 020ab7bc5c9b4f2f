import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LANE_CONFIG = "crossed/crossed.toml"
COMPARATOR_CONFIG = "crossed/strongarm.toml"

# Slow and cold, and fast and hot, at low supply come from a locked corner and --at, with VDDQ moved with VDD
# wherever the deck has it. Passives against transistors need corners of their own, which only the crossed
# configurations hold.
CROSSINGS = {
    "ss_cold": ("ss", "1.71 V, -20 C, res and cap high", {"temp": "-20"}),
    "ff_hot": ("ff", "1.71 V, 105 C, res and cap low", {"temp": "105", "vdd": "1.71"}),
    "ss_rc_low": ("ss_rc_low", "1.71 V, 105 C, res and cap low", {}),
    "ff_rc_high": ("ff_rc_high", "1.89 V, -20 C, res and cap high", {}),
}
PROCESS = {"ss_cold": "ss", "ff_hot": "ff", "ss_rc_low": "ss", "ff_rc_high": "ff"}

# Configuration, further options, and whether the deck has VDDQ
BENCHES = {
    "write_driver": (LANE_CONFIG, [], True),
    "input_stage_dc": (LANE_CONFIG, [], True),
    "slicer_path": (LANE_CONFIG, [], True),
    "slicer_offset": (LANE_CONFIG, ["--samples", "2"], True),     # the fewest that signoff sim takes
    "strongarm_decision": (COMPARATOR_CONFIG, [], False),
    "strobe_rx": (LANE_CONFIG, [], True),
}

ROW = re.compile(r"^row (\S+), (met|missed)\b[^:]*: (.+?) \((.+)\) at (.+)$")
FIGURES = re.compile(r"^(\S+) ([^:]+): (\S+=.*)$")


@dataclass
class Outcome:
    crossing: str
    bench: str
    rows: list = field(default_factory=list)      # (row, held, status, figure, limit)
    figures: str = ""
    failure: str = ""


def read_config(config):
    """Every [[spec]] row by name, and every corner's process, of a configuration and the files it includes."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"cannot read {path}: {error}") from None
    rows, processes = {}, {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_rows, more_processes = read_config(name)
        rows |= more_rows
        processes |= more_processes
    processes |= {corner["name"]: corner["process"] for corner in data.get("corner", [])}
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return rows, processes


def held(row, process, processes):
    """A row that names its corners holds at the crossings that share the process of one of them."""
    named = row.get("corners")
    return named is None or any(processes.get(name) == process for name in named)


def parse(crossing, bench, text, rows, processes):
    outcome = Outcome(crossing, bench)
    expected = {name for name, row in rows.items() if row["figure"].split(".")[0] == bench and not row.get("stretch")}
    for line in text.splitlines():
        if found := FIGURES.match(line):
            if found.group(1) == bench:
                outcome.figures = found.group(3)
            continue
        if not line.startswith("row "):
            continue
        found = ROW.match(line)
        if not found:
            outcome.failure = line
            return outcome
        name = found.group(1)
        if name not in rows:
            outcome.failure = f"row {name} is not in the configuration"
            return outcome
        holds = held(rows[name], PROCESS[crossing], processes)
        outcome.rows.append((name, holds, found.group(2), found.group(3), found.group(4)))
    seen = {name for name, *_ in outcome.rows}
    if missing := sorted(expected - seen):
        outcome.failure = "no result for row " + ", ".join(missing)
    elif not outcome.figures:
        outcome.failure = f"no figures printed for {bench}"
    return outcome


def run(crossing, bench):
    config, extra, has_vddq = BENCHES[bench]
    corner, _, settings = CROSSINGS[crossing]
    if has_vddq and "vdd" in settings:
        settings = settings | {"vddq": settings["vdd"]}
    at = [word for name, value in settings.items() for word in ("--at", f"{name}={value}")]
    out = ROOT / "build" / "crossed" / crossing / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, *at, *extra, "-j", "1", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return Outcome(crossing, bench, failure=f"cannot start signoff: {error}")
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{bench}.log").write_text(done.stdout + done.stderr)
    # signoff sim exits with 1 when a row is missed and with 2 when it cannot run the bench
    if done.returncode not in (0, 1):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        return Outcome(crossing, bench, failure=f"signoff sim exited with {done.returncode}: {last[0]}")
    outcome = parse(crossing, bench, done.stdout, *read_config(config))
    if done.returncode == 1 and not outcome.failure and all(status == "met" for _, _, status, *_ in outcome.rows):
        outcome.failure = "signoff sim exited with 1 although every row was met"
    return outcome


def report(outcomes, rows):
    lines = ["| Crossing | Bench | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    for outcome in outcomes:
        conditions = f"{PROCESS[outcome.crossing]}, {CROSSINGS[outcome.crossing][1]}"
        if outcome.failure:
            lines.append(f"| {conditions} | {outcome.bench} | | {outcome.failure} | | failed to run |")
            continue
        if not outcome.rows:
            lines.append(f"| {conditions} | {outcome.bench} | no row | {outcome.figures} | | printed |")
        for name, holds, status, figure, limit in outcome.rows:
            if not holds:
                status += ", row set at " + " and ".join(rows[name]["corners"]) + " only"
            lines.append(f"| {conditions} | {outcome.bench} | {name} | {figure} | {limit} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossed corners")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at once")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES))
    options = parser.parse_args()
    cases = [(c, b) for c in options.crossing or CROSSINGS for b in options.bench or BENCHES]

    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        outcomes = list(pool.map(lambda case: run(*case), cases))

    rows = read_config(LANE_CONFIG)[0] | read_config(COMPARATOR_CONFIG)[0]
    table = report(outcomes, rows)
    print(table)
    (ROOT / "build" / "crossed").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "crossed" / "results.md").write_text(table + "\n")

    failed = [o for o in outcomes if o.failure]
    missed = [(o, row) for o in outcomes for row in o.rows if row[1] and row[2] == "missed"]
    print(f"{len(cases)} runs, {len(failed)} failed to run, {len(missed)} held rows missed")
    sys.exit(1 if failed or missed else 0)


if __name__ == "__main__":
    main()
