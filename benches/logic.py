import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from chrono_slice import training  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "logic_checks.jsonl"
    record.unlink(missing_ok=True)

    crashed = training.failed_tests(training.simulate(folder, "test_logic", {"LOGIC_CHECKS": str(record)}))
    if not record.exists():
        sys.exit(f"the logic bench recorded nothing; see {folder / 'sim.log'}")
    lines = [json.loads(line) for line in record.read_text().splitlines()]
    checks = [line for line in lines if "check" in line]
    unknown = [line["value"] for line in lines if line.get("figure") == "reset_unknown_outputs"]
    if len(unknown) != 1:
        sys.exit(f"the reset case recorded {len(unknown)} unknown-output counts, not one")

    # A case that raised counts as one failed check beside those it recorded
    failed = [line for line in checks if not line["ok"]]
    report = [f"{line['case']}: {line['check']} ({line['detail']})" for line in failed]
    report += [f"case {name} raised, see {folder / 'sim.log'}" for name in crashed]
    (folder / "logic_failures.txt").write_text("".join(line + "\n" for line in report))
    if report:
        print(f"{len(report)} failed checks are listed in {folder / 'logic_failures.txt'}", file=sys.stderr)

    print(f"failures = {len(failed) + len(crashed)}")
    print(f"checks = {len(checks) + len(crashed)}")
    print(f"reset_unknown_outputs = {unknown[0]}")


if __name__ == "__main__":
    main()
