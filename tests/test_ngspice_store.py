import fcntl
import functools
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from chrono_slice import lane, measure, ngspice, slots

ROOT = Path(__file__).resolve().parents[1]

FAKE = """#!{python}
import os, re, sys, time
from pathlib import Path

if sys.argv[1:] == ["--version"]:
    print("******\\n** ngspice-45 : fake for the run-store tests\\n******")
    sys.exit(0)
deck = Path(sys.argv[-1]).read_text()
with open(os.environ["FAKE_NGSPICE_CALLS"], "a") as calls:
    calls.write(os.getcwd() + "\\n")
time.sleep(float(os.environ.get("FAKE_NGSPICE_SECONDS", "0")))
if "fail here" in deck:
    print("Error: the deck asked to fail")
    sys.exit(1)
for name in re.findall(r"(?m)^wrdata (\\S+)", deck):
    if "skip " + name not in deck:
        Path(name).write_text("time v(a)\\n0 " + str(len(deck)) + "\\n")
print("simulated " + sys.argv[-1])
"""


def deck(header, netlist, *control, title="* clock"):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', "V1 a 0 {vdd}", "R1 a 0 1k", ".option klu",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 1p 1n",
             *(control or ["wrdata clock.txt v(a)"]), ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A fake ngspice on PATH that counts its runs, an empty HOME, no kit and a slot pool of its own."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE.format(python=sys.executable))
    fake.chmod(0o755)
    home = tmp_path / "home"
    home.mkdir()
    calls = tmp_path / "calls.txt"
    calls.touch()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("FAKE_NGSPICE_CALLS", str(calls))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(ngspice.slots, "slot", functools.partial(slots.slot, tmp_path / "slots", slots=1))

    corner = tmp_path / "corner"
    corner.mkdir()
    (corner / "header.spice").write_text("* tt\n.include models.spice\n.param vdd=1.8\n")
    (corner / "models.spice").write_text(".model nmos1 nmos level=1\n")
    (corner / "cells.spice").write_text("* The cells of bench model\n.subckt buffer a y\nR1 a y 1k\n.ends\n")

    class Bench:
        store = tmp_path / "store"
        slot_folder = tmp_path / "slots"
        text = deck(corner / "header.spice", corner / "cells.spice")

        @staticmethod
        def calls():
            return len(calls.read_text().splitlines())

        @staticmethod
        def folder(name):
            folder = tmp_path / name
            folder.mkdir(exist_ok=True)
            return folder

    Bench.corner = corner
    return Bench


def key(bench, text=None, folder="run"):
    return ngspice.run_key(bench.text if text is None else text, bench.folder(folder))


# KEY

def test_same_inputs_give_the_same_key(bench):
    assert key(bench) == key(bench)
    assert len(key(bench)) == 64


def test_run_folder_and_file_places_stay_out_of_the_key(bench, tmp_path):
    other = tmp_path / "elsewhere" / "spec" / "lane_quiet" / "tt"
    shutil.copytree(bench.corner, other)
    # signoff heads each bench's netlist with a comment that names the bench
    netlist = other / "cells.spice"
    netlist.write_text(netlist.read_text().replace("bench model", "bench lane_quiet"))
    moved = deck(other / "header.spice", netlist)
    assert key(bench, moved, "second_run") == key(bench, folder="first_run")


def test_changed_include_changes_the_key(bench):
    before = key(bench)
    models = bench.corner / "models.spice"
    models.write_text(models.read_text().replace("level=1", "level=3"))
    assert key(bench) != before


def test_changed_netlist_changes_the_key(bench):
    before = key(bench)
    netlist = bench.corner / "cells.spice"
    netlist.write_text(netlist.read_text().replace("1k", "2k"))
    assert key(bench) != before


def test_changed_deck_line_changes_the_key(bench):
    assert key(bench, bench.text.replace("tran 1p 1n", "tran 1p 2n")) != key(bench)
    assert key(bench, bench.text.replace("R1 a 0 1k", "R1 a 0 1.1k")) != key(bench)


def test_changed_start_up_file_changes_the_key(bench, monkeypatch, tmp_path):
    before = key(bench)
    startup = tmp_path / "spice"
    startup.mkdir()
    (startup / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    with_hsa = key(bench)
    (startup / ".spiceinit").write_text("set ngbehavior=ps\n")
    assert len({before, with_hsa, key(bench)}) == 3


def test_patched_decap_changes_the_key(bench, tmp_path):
    copy = tmp_path / "project"
    (copy / "circuits").mkdir(parents=True)
    shutil.copy(ROOT / "circuits" / "decap.sp", copy / "circuits" / "decap.sp")
    text = deck(bench.corner / "header.spice", copy / "circuits" / "decap.sp")
    before = key(bench, text)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests/faults/decap_damping_width.patch")],
                   cwd=copy, check=True, capture_output=True)
    assert "w=620" in (copy / "circuits" / "decap.sp").read_text()
    assert key(bench, text) != before


def test_kit_files_are_keyed_by_path(bench, monkeypatch, tmp_path):
    kit = tmp_path / "pdk"
    (kit / "models").mkdir(parents=True)
    (kit / "models" / "tt.spice").write_text(".param a=1\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    header = bench.corner / "header.spice"
    header.write_text(f"* tt\n.include {kit}/models/tt.spice\n.include {kit}/models/absent.spice\n")
    before = key(bench)
    (kit / "models" / "tt.spice").write_text(".param a=2\n")
    assert key(bench) == before
    header.write_text(f"* tt\n.include {kit}/models/ff.spice\n.include {kit}/models/absent.spice\n")
    assert key(bench) != before


def test_data_file_content_enters_the_key(bench):
    table = bench.corner / "steps.txt"
    table.write_text("0 0\n1n 1\n")
    text = bench.text.replace("R1 a 0 1k", f"R1 a 0 1k\n.model steps filesource (file=\"{table}\")")
    before = key(bench, text)
    table.write_text("0 0\n1n 2\n")
    assert key(bench, text) != before


def test_lane_deck_inputs_enter_the_key(bench, monkeypatch, tmp_path):
    for name, source in (("LANE", ROOT / "circuits" / "lane.sp"), ("TRACE", ROOT / "channel" / "trace.sp")):
        shutil.copy(source, tmp_path / source.name)
        monkeypatch.setattr(lane, name, tmp_path / source.name)
    corner = lane.Corner("tt", 1.8, 1.2)
    stimulus = lane.Stimulus([1, 0, 1, 1], 2e-9, 625e-12, strobe_first=0, strobe_edges=4, rst_release=2e-9)

    def lane_key():
        return key(bench, lane.deck("lane", corner, lane.Codes(), stimulus, 8e-9, ["v(dq)"], "lane.txt",
                                    bench.corner / "header.spice", bench.corner / "cells.spice"))

    keys = [lane_key()]
    for name in ("trace.sp", "lane.sp"):
        path = tmp_path / name
        path.write_text(path.read_text().replace(".ends", "Rextra extra 0 1k\n.ends", 1))
        keys.append(lane_key())
    assert len(set(keys)) == 3


def test_named_include_that_is_no_file_fails(bench):
    with pytest.raises(ngspice.SimulationError, match="not a file"):
        key(bench, bench.text.replace("R1 a 0 1k", ".include missing.spice"))


def test_lane_decks_name_their_outputs():
    corner = lane.Corner("tt", 1.8, 1.2)
    stimulus = lane.Stimulus([1, 0, 1, 1], 2e-9, 625e-12, strobe_first=0, strobe_edges=4, rst_release=2e-9)
    text = lane.deck("lane", corner, lane.Codes(), stimulus, 8e-9, ["v(dq)"], "lane.txt", "header.spice",
                     "cells.spice")
    assert ngspice.outputs(text) == ["lane.txt"]
    two = measure.with_control(text, ["op", "wrdata front_high_op.txt v(dq)", "tran 1p 1n", "wrdata front_high.txt v(dq)"])
    assert ngspice.outputs(two) == ["front_high_op.txt", "front_high.txt"]


# OUTPUTS

@pytest.mark.parametrize("line", ["print v(a) > out.txt", "shell touch out.txt", "gnuplot out v(a)",
                                  "wrdata $name v(a)", "wrdata /tmp/out.txt v(a)", "wrdata ../out.txt v(a)",
                                  "write", "set appendwrite", "hardcopy out.ps v(a)", "cd /tmp",
                                  "source other.cir"])
def test_writes_that_cannot_be_named_fail(line):
    with pytest.raises(ngspice.SimulationError):
        ngspice.outputs(deck("h.spice", "c.spice", line))


def test_write_and_wrdata_targets_are_named():
    text = deck("h.spice", "c.spice", "wrdata a.txt v(a)", "write b.raw v(a)", "wrdata a.txt v(a)")
    assert ngspice.outputs(text) == ["a.txt", "b.raw"]


# STORE

def test_second_run_reuses_without_ngspice(bench):
    first = bench.folder("model")
    log = ngspice.run(bench.text, first, "clock", store=bench.store)
    assert bench.calls() == 1
    assert "simulated clock.sp" in log

    second = bench.folder("lane_quiet")
    again = ngspice.run(bench.text, second, "clock", store=bench.store)
    assert bench.calls() == 1
    assert again == log
    assert (second / "clock.txt").read_bytes() == (first / "clock.txt").read_bytes()
    assert not (second / "clock.txt").samefile(first / "clock.txt")
    note, _, rest = (second / "clock.log").read_text().partition("\n")
    assert "Reused" in note and key(bench, folder="lane_quiet") in note
    assert rest == log


def test_changed_netlist_simulates_again(bench):
    ngspice.run(bench.text, bench.folder("first"), "clock", store=bench.store)
    netlist = bench.corner / "cells.spice"
    netlist.write_text(netlist.read_text().replace("1k", "2k"))
    ngspice.run(bench.text, bench.folder("second"), "clock", store=bench.store)
    assert bench.calls() == 2


def test_concurrent_threads_simulate_once(bench, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_SECONDS", "1")
    logs, errors = [], []

    def one(index):
        try:
            logs.append(ngspice.run(bench.text, bench.folder(f"thread{index}"), "clock", store=bench.store))
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=one, args=(index,)) for index in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=60)
    assert not errors
    assert len(logs) == 4 and len(set(logs)) == 1
    assert bench.calls() == 1


def test_concurrent_processes_simulate_once(bench, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_SECONDS", "1")
    deck_file = bench.folder("inputs") / "deck.sp"
    deck_file.write_text(bench.text)
    code = ("import functools, sys; from pathlib import Path; from chrono_slice import ngspice, slots; "
            f"ngspice.slots.slot = functools.partial(slots.slot, {str(bench.slot_folder)!r}, slots=1); "
            f"ngspice.run(Path({str(deck_file)!r}).read_text(), Path(sys.argv[1]), 'clock', store={str(bench.store)!r})")
    runs = [subprocess.Popen([sys.executable, "-c", code, str(bench.folder(f"process{index}"))], cwd=ROOT,
                             env={**os.environ, "PYTHONPATH": str(ROOT)}) for index in range(3)]
    assert [process.wait(timeout=60) for process in runs] == [0, 0, 0]
    assert bench.calls() == 1


def test_failed_run_stores_nothing(bench):
    text = bench.text.replace("R1 a 0 1k", "* fail here\nR1 a 0 1k")
    for attempt in range(2):
        with pytest.raises(ngspice.SimulationError, match="exited with 1"):
            ngspice.run(text, bench.folder("failing"), "clock", store=bench.store)
    assert bench.calls() == 2
    assert not [path for path in bench.store.iterdir() if path.suffix != ".lock"]


def test_missing_output_fails_and_stores_nothing(bench):
    folder = bench.folder("missing")
    (folder / "clock.txt").write_text("left by an earlier run\n")
    text = bench.text.replace("R1 a 0 1k", "* skip clock.txt\nR1 a 0 1k")
    with pytest.raises(ngspice.SimulationError, match="wrote no clock.txt"):
        ngspice.run(text, folder, "clock", store=bench.store)
    assert not [path for path in bench.store.iterdir() if path.suffix != ".lock"]


def test_broken_entry_is_simulated_again(bench):
    ngspice.run(bench.text, bench.folder("first"), "clock", store=bench.store)
    entry = bench.store / key(bench)
    (entry / "outputs" / "clock.txt").write_text("cut")
    ngspice.run(bench.text, bench.folder("second"), "clock", store=bench.store)
    assert bench.calls() == 2
    ngspice.run(bench.text, bench.folder("third"), "clock", store=bench.store)
    assert bench.calls() == 2


def test_waiting_for_a_key_holds_no_slot(bench):
    with open(bench.store.mkdir(parents=True) or bench.store / f"{key(bench)}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waiting = threading.Thread(target=ngspice.run, args=(bench.text, bench.folder("waiting"), "clock"),
                                   kwargs={"store": bench.store})
        waiting.start()
        time.sleep(0.5)
        assert waiting.is_alive()
        assert bench.calls() == 0
        # The pool has one slot, and the waiting run must not hold it
        slot = slots.acquire(bench.slot_folder, slots=1, alive=lambda: False, poll=0)
        os.close(slot)
    waiting.join(timeout=30)
    assert not waiting.is_alive()
    assert bench.calls() == 1
