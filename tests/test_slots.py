import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from chrono_slice import slots

ROOT = Path(__file__).resolve().parents[1]

MEMINFO = """MemTotal:       {total} kB
MemFree:        21954120 kB
MemAvailable:   22980332 kB
Buffers:          123456 kB
"""


@pytest.mark.parametrize("total_kb, expected", [(24682348, 8), (16000000, 4), (65536000, 25), (8000000, 1), (1000000, 1)])
def test_count_from_memtotal(total_kb, expected):
    assert slots.count(MEMINFO.format(total=total_kb)) == expected


@pytest.mark.parametrize("text", ["", "MemFree: 100 kB\n", "MemTotal: lots kB\n", "MemTotal: 24682348 MB\n",
                                  "MemTotal: 0 kB\n", "MemTotal: 24682348 kB\nMemTotal: 24682348 kB\n"])
def test_garbled_meminfo_fails(text):
    with pytest.raises(slots.SlotError):
        slots.count(text)


def test_second_slot_waits_for_the_first(tmp_path):
    first = slots.acquire(tmp_path, slots=1)
    try:
        with pytest.raises(BlockingIOError):
            slots.fcntl.flock(slots.open_slot(tmp_path, 0), slots.fcntl.LOCK_EX | slots.fcntl.LOCK_NB)
    finally:
        os.close(first)
    with slots.slot(tmp_path, slots=1):
        pass


def holder(owner, folder):
    code = f"from chrono_slice import slots; slots.hold({owner}, {str(folder)!r}, slots=1, poll=0.1)"
    return subprocess.Popen([sys.executable, "-c", code], cwd=ROOT)


def test_two_holders_on_one_slot(tmp_path):
    first_owner = subprocess.Popen(["sleep", "60"])
    second_owner = subprocess.Popen(["sleep", "60"])
    try:
        first = holder(first_owner.pid, tmp_path)
        assert first.wait(timeout=10) == 0
        second = holder(second_owner.pid, tmp_path)
        time.sleep(1.5)
        assert second.poll() is None

        first_owner.kill()
        first_owner.wait()
        assert second.wait(timeout=5) == 0
        with pytest.raises(BlockingIOError):
            slots.fcntl.flock(slots.open_slot(tmp_path, 0), slots.fcntl.LOCK_EX | slots.fcntl.LOCK_NB)

        second_owner.kill()
        second_owner.wait()
        time.sleep(0.5)
        with slots.slot(tmp_path, slots=1):
            pass
    finally:
        for process in (first_owner, second_owner):
            process.kill()
            process.wait()


def test_holder_gives_up_when_its_run_ends(tmp_path):
    taken = slots.acquire(tmp_path, slots=1)
    owner = subprocess.Popen(["sleep", "60"])
    try:
        waiting = holder(owner.pid, tmp_path)
        time.sleep(0.5)
        owner.kill()
        owner.wait()
        assert waiting.wait(timeout=5) != 0
    finally:
        os.close(taken)
        owner.kill()
        owner.wait()


def test_holder_outside_ngspice_fails():
    done = subprocess.run([sys.executable, str(ROOT / "chrono_slice" / "slots.py")], capture_output=True, text=True,
                          env={key: value for key, value in os.environ.items() if key != slots.INSIDE})
    assert done.returncode != 0
    assert "ngspice" in done.stderr
