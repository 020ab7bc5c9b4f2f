import fcntl
import os
import re
import signal
import sys
import time
from contextlib import contextmanager
from pathlib import Path

# Every ngspice run on the machine takes one of these slots, whichever bench or CI run started it. The count
# depends on MemTotal alone, so every process on the machine finds the same one.
FOLDER = Path("/tmp/chrono_slice_ngspice_slots")
SLOT_BYTES = 1.8e9       # the whole lane held 1.66 GB; an extracted eight-comparator deck needs 2.7 GB
SHARE = 0.75             # of MemTotal, for the whole CI at its peak
RESERVED_BYTES = 4e9     # signoff, the Python benches, Icarus and the layout tools beside the runs
POLL_SECONDS = 0.5
INSIDE = "CHRONO_SLICE_SLOT"   # set in the environment of a run that already holds a slot

MEMTOTAL = re.compile(r"^MemTotal:\s+(\d+) kB$", re.MULTILINE)


class SlotError(RuntimeError):
    pass


def count(meminfo):
    """Slots for a machine whose /proc/meminfo reads `meminfo`."""
    found = MEMTOTAL.findall(meminfo)
    if len(found) != 1:
        raise SlotError("/proc/meminfo has no single 'MemTotal: N kB' line")
    total = int(found[0]) * 1024
    if total == 0:
        raise SlotError("/proc/meminfo gives MemTotal as 0 kB")
    return max(1, int((SHARE * total - RESERVED_BYTES) // SLOT_BYTES))


def machine_count():
    try:
        return count(Path("/proc/meminfo").read_text())
    except OSError as error:
        raise SlotError(f"cannot read /proc/meminfo: {error}") from None


def prepare(folder):
    """The slot folder, writable by every user as /tmp is."""
    folder = Path(folder)
    try:
        folder.mkdir(mode=0o1777, exist_ok=True)
        if folder.stat().st_uid == os.getuid() and folder.stat().st_mode & 0o7777 != 0o1777:
            folder.chmod(0o1777)
    except OSError as error:
        raise SlotError(f"cannot use the slot folder {folder}: {error}") from None
    if not folder.is_dir():
        raise SlotError(f"{folder} is not a folder")
    return folder


def open_slot(folder, index):
    path = Path(folder) / f"slot{index}"
    while True:
        try:
            return os.open(path, os.O_RDONLY)
        except FileNotFoundError:
            pass
        # Create it apart from opening it, because Linux refuses O_CREAT on another user's file in a sticky folder
        try:
            handle = os.open(path, os.O_RDONLY | os.O_CREAT | os.O_EXCL, 0o644)
            os.fchmod(handle, 0o644)
            return handle
        except FileExistsError:
            continue
        except OSError as error:
            raise SlotError(f"cannot create {path}: {error}") from None


def acquire(folder=FOLDER, slots=None, alive=lambda: True, poll=POLL_SECONDS):
    """Block until a slot is free and return the locked descriptor; closing every copy of it frees the slot."""
    folder = prepare(folder)
    slots = machine_count() if slots is None else slots
    while True:
        for index in range(slots):
            handle = open_slot(folder, index)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                os.close(handle)
        if not alive():
            raise SlotError("the run that waited for a slot has ended")
        time.sleep(poll)


@contextmanager
def slot(folder=FOLDER, slots=None):
    handle = acquire(folder, slots)
    try:
        yield handle
    finally:
        os.close(handle)


# DECK HOLDER
# A deck bench runs this through ngspice's shell command. It returns once it has a slot, and leaves a child
# behind that keeps the lock until the ngspice process above it exits.

def start_time(pid):
    """Start time of a process in clock ticks, or None once it has gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return int(stat[stat.rindex(")") + 2:].split()[19])


def parent(pid):
    stat = Path(f"/proc/{pid}/stat").read_text()
    return int(stat[stat.rindex(")") + 2:].split()[1])


def ancestor(name):
    pid = os.getppid()
    while pid > 1:
        if Path(f"/proc/{pid}/comm").read_text().strip() == name:
            return pid
        pid = parent(pid)
    return None


def hold(owner, folder=FOLDER, slots=None, poll=POLL_SECONDS):
    """Take a slot for the process `owner` and keep it in a child until that process exits."""
    started = start_time(owner)
    if started is None:
        raise SlotError(f"process {owner} does not exist")

    def alive():
        return start_time(owner) == started

    handle = acquire(folder, slots, alive, poll)
    if os.fork():
        os._exit(0)

    # The child must not keep ngspice's output pipe open, or a reader would wait for it
    os.setsid()
    null = os.open(os.devnull, os.O_RDWR)
    for stream in range(3):
        os.dup2(null, stream)
    os.closerange(3, handle)
    os.closerange(handle + 1, os.sysconf("SC_OPEN_MAX"))
    while alive():
        time.sleep(poll)
    os._exit(0)


def main():
    if os.environ.get(INSIDE):
        return
    owner = ancestor("ngspice")
    if owner is None:
        sys.exit("slots.py holds a slot for a deck and must run through ngspice's shell command")
    try:
        hold(owner)
    except (SlotError, OSError) as error:
        # ngspice ignores the status of a shell command, so the run is stopped here rather than going on unbounded
        print(f"Error: no ngspice slot: {error}", file=sys.stderr, flush=True)
        try:
            os.kill(owner, signal.SIGTERM)
        except ProcessLookupError:
            pass
        sys.exit(1)


if __name__ == "__main__":
    main()
