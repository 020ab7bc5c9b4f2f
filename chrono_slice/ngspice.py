import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import uuid
from pathlib import Path

from . import slots

FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt",
                   re.IGNORECASE | re.MULTILINE)

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "ngspice_runs"
MANIFEST = "manifest.json"
STORED_LOG = "ngspice.log"
OUTPUTS = "outputs"

# FILE NAMES IN A DECK
# A quoted name, or a bare word up to a blank or a closing parenthesis
WORD = r"(\"[^\"\n]*\"|'[^'\n]*'|[^\s\"'()]+)"
INCLUDE = re.compile(rf"(?im)^[ \t]*\.(?:include|inc|hdl)[ \t]+{WORD}")
LIBRARY = re.compile(rf"(?im)^[ \t]*\.lib[ \t]+{WORD}[ \t]+\S")
FILE_PARAMETER = re.compile(rf"(?i)\bfile[ \t]*=[ \t]*{WORD}")
COMMAND = re.compile(rf"(?i)^[ \t]*(?:source|load|osdi|pre_osdi|codemodel|pre_codemodel)[ \t]+{WORD}")
ABSOLUTE = re.compile(r"(\"/[^\"\n]*\"|'/[^'\n]*'|(?<![\w.$/-])/[^\s\"'(),;]+)")

# CONTROL COMMANDS
WRITERS = {"wrdata", "write"}
QUIET = {
    "set", "unset", "setcs", "option", "options", "save", "op", "tran", "ac", "dc", "noise", "pz", "tf", "sens", "disto",
    "pss", "sp", "let", "unlet", "alter", "altermod", "alterparam", "reset", "run", "meas", "measure", "print", "echo",
    "destroy", "linearize", "setplot", "quit", "exit", "remcirc", "reshape", "define", "undefine", "compose", "fft",
    "spec", "display", "listing", "show", "showmod", "version", "rusage", "status", "if", "else", "end", "while",
    "repeat", "dowhile", "foreach", "break", "continue", "label", "goto", "osdi", "pre_osdi", "load", "codemodel",
    "pre_codemodel",
}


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


# RUN KEY

_versions = {}
_versions_lock = threading.Lock()


def version():
    """ngspice's --version text for the ngspice on PATH, asked once per process and binary."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise SimulationError("ngspice is not on PATH")
    with _versions_lock:
        if binary not in _versions:
            done = subprocess.run([binary, "--version"], capture_output=True, text=True, errors="replace")
            lines = [line.strip("* \t") for line in done.stdout.splitlines()]
            if done.returncode != 0 or not any(re.match(r"ngspice-\S+", line) for line in lines):
                raise SimulationError(f"{binary} --version gave no version line")
            _versions[binary] = "\n".join(line for line in lines if line)
        return _versions[binary]


def _kit(path):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return False
    return any(Path(candidate).is_relative_to(Path(root).resolve()) or Path(candidate).is_relative_to(root)
               for candidate in (path, os.path.realpath(path)))


def _unquote(word):
    return word[1:-1] if word[:1] in "\"'" and word[-1:] == word[:1] and len(word) > 1 else word


def _resolve(name, places):
    """The file that a relative or whole name means, looked for in places in turn, or None."""
    path = Path(name)
    candidates = [path] if path.is_absolute() else [Path(place) / path for place in places]
    return next((candidate for candidate in candidates if candidate.is_file()), None)


def _lines(text, script=False):
    """(offset, line, whether the line is a control command) for each line of text; a script is all commands."""
    offset, inside = 0, script
    for line in text.split("\n"):
        word = line.strip().lower()
        if word.startswith(".control"):
            inside, command = True, False
        elif word.startswith(".endc"):
            inside, command = script, False
        else:
            command = inside
        yield offset, line, command
        offset += len(line) + 1


def _spans(text, places, outputs=(), script=False):
    """(start, end, path) of every file that text names; a named input that is no file raises."""
    spans = {}
    for offset, line, command in _lines(text, script):
        for pattern in (COMMAND,) if command else (INCLUDE, LIBRARY, FILE_PARAMETER):
            for found in pattern.finditer(line):
                name = _unquote(found.group(1))
                if name in outputs:
                    continue
                path = _resolve(name, places)
                if path is None and not (Path(name).is_absolute() and _kit(name)):
                    raise SimulationError(f"{line.strip()!r} names {name!r}, which is not a file")
                spans[offset + found.start(1)] = (offset + found.end(1), path or Path(name))
        for found in ABSOLUTE.finditer(line):
            path = Path(_unquote(found.group(1)))
            if offset + found.start() not in spans and path.is_file():
                spans[offset + found.start()] = (offset + found.end(), path)
    return sorted((start, end, path) for start, (end, path) in spans.items())


def _substituted(text, places, digests, outputs=(), script=False):
    """text with each file it names replaced by that file's digest."""
    parts, last = [], 0
    for start, end, path in _spans(text, places, outputs, script):
        if start < last:
            continue
        parts += [text[last:start], f"<{file_digest(path, digests)}>"]
        last = end
    return "".join(parts + [text[last:]])


def file_digest(path, digests=None, script=False):
    """SHA-256 of a file, with the files that it names replaced by their digests in turn.

    A kit file under $PDK_ROOT is keyed by its path. Whole-line comments are left out, because signoff heads each
    bench's netlist with a comment that names the bench.
    """
    digests = {} if digests is None else digests
    path = Path(path)
    if _kit(path):
        return "kit:" + str(path)
    real = os.path.realpath(path)
    if real in digests:
        if digests[real] is None:
            raise SimulationError(f"{path} includes itself")
        return digests[real]
    digests[real] = None
    data = path.read_bytes()
    if b"\0" in data:
        digest = hashlib.sha256(data).hexdigest()
    else:
        text = "\n".join(line for line in data.decode("utf-8", "surrogateescape").split("\n") if not line.startswith("*"))
        text = _substituted(text, [path.parent], digests, script=script)
        digest = hashlib.sha256(text.encode("utf-8", "surrogateescape")).hexdigest()
    digests[real] = digest
    return digest


def startup_file(folder):
    """The .spiceinit that ngspice reads for a run in folder, or None."""
    if "SPICE_USERINIT_DIR" in os.environ:
        places = [os.environ["SPICE_USERINIT_DIR"]]
    else:
        places = [folder, os.environ.get("HOME", "")]
    return next((Path(place) / ".spiceinit" for place in places if place and (Path(place) / ".spiceinit").is_file()),
                None)


def run_key(deck, folder):
    """SHA-256 over the ngspice version, its start-up file and the deck, each named file replaced by its digest."""
    folder = Path(folder)
    digests = {}
    startup = startup_file(folder)
    parts = [version(), file_digest(startup, digests, script=True) if startup else "no .spiceinit",
             _substituted(deck, [folder], digests, outputs(deck))]
    return hashlib.sha256("\n\0\n".join(parts).encode("utf-8", "surrogateescape")).hexdigest()


# FILES A DECK WRITES

def _control_lines(deck):
    lines = []
    for _, line, command in _lines(deck):
        if command and line.strip() and not line.lstrip().startswith("*"):
            lines += [part.strip() for part in line.split(";") if part.strip()]
    return lines


def outputs(deck):
    """Files that the deck's control lines write, relative to its folder; any other write raises."""
    found = []
    for line in _control_lines(deck):
        words = line.split()
        command = words[0].lower()
        if ">" in line or "<" in line:
            raise SimulationError(f"the control line '{line}' redirects its output, which the run store cannot keep")
        if command == "set" and any(word.lower().startswith("appendwrite") for word in words[1:]):
            raise SimulationError("the deck sets appendwrite, so its outputs would depend on what the folder held before")
        if command in WRITERS:
            name = _unquote(words[1]) if len(words) > 1 else ""
            path = Path(name)
            if not name or path.is_absolute() or ".." in path.parts or re.search(r"[$`{}\\]", name):
                raise SimulationError(f"the control line '{line}' writes a file that the run store cannot name")
            found.append(name)
        elif command not in QUIET:
            raise SimulationError(f"the control line '{line}' may write files that the run store cannot name")
    return list(dict.fromkeys(found))


# STORED RUNS

def _complete(entry):
    """The manifest of a whole stored run, or None."""
    try:
        manifest = json.loads((entry / MANIFEST).read_text())
        sizes = {STORED_LOG: manifest["log"]} | {f"{OUTPUTS}/{name}": size for name, size in manifest["outputs"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError):
        return None
    if all((entry / name).is_file() and (entry / name).stat().st_size == size for name, size in sizes.items()):
        return manifest
    return None


def _copy(source, target):
    """Copy through a temporary name, so the target is never a half-written file or a link into the store."""
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(f".{target.name}.{uuid.uuid4().hex}")
    shutil.copyfile(source, partial)
    os.replace(partial, target)


def _discard(store, key):
    """Remove a broken entry and leftovers of an interrupted store; the caller holds the key's lock."""
    for path in [store / key, *store.glob(f"{key}.partial-*"), *store.glob(f"{key}.discarded-*")]:
        if path.exists():
            aside = store / f"{key}.discarded-{uuid.uuid4().hex}"
            os.rename(path, aside)
            shutil.rmtree(aside, ignore_errors=True)


def _keep(store, key, folder, name, written):
    partial = store / f"{key}.partial-{uuid.uuid4().hex}"
    (partial / OUTPUTS).mkdir(parents=True)
    shutil.copyfile(folder / f"{name}.sp", partial / "deck.sp")
    shutil.copyfile(folder / f"{name}.log", partial / STORED_LOG)
    for output in written:
        target = partial / OUTPUTS / output
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / output, target)
    manifest = {"log": (partial / STORED_LOG).stat().st_size,
                "outputs": {output: (partial / OUTPUTS / output).stat().st_size for output in written},
                "ngspice": version().split("\n")[0]}
    (partial / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    os.rename(partial, store / key)


def _reuse(entry, key, folder, name, manifest):
    for output in manifest["outputs"]:
        _copy(entry / OUTPUTS / output, folder / output)
    text = (entry / STORED_LOG).read_text(errors="replace")
    note = f"Reused stored run {key} from {entry.parent}; ngspice did not run for this deck.\n"
    log = folder / f"{name}.log"
    partial = log.with_name(f".{log.name}.{uuid.uuid4().hex}")
    partial.write_text(note + text)
    os.replace(partial, log)
    return text


def _simulate(folder, name, written):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    # An output left by an earlier run would hide one that ngspice failed to write
    for output in written:
        (folder / output).unlink(missing_ok=True)

    # ngspice inherits the slot, so the slot stays taken while ngspice lives even if this process is killed
    with slots.slot() as handle, open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              pass_fds=(handle,), env={**os.environ, slots.INSIDE: "1"})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    if found := FATAL.search(text):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}' in {log}")
    missing = [output for output in written if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} for {path}; see {log}")
    return text


def run(deck, folder, name, store=STORE):
    """Run one deck in batch mode and return its log; any ngspice error raises.

    A deck whose every input matches a stored run is not simulated again: that run's outputs are copied into
    folder and its log is returned.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    written = outputs(deck)
    if {f"{name}.sp", f"{name}.log"} & set(written):
        raise SimulationError(f"the deck {name} writes over its own deck or log")
    key = run_key(deck, folder)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)

    # The key's lock comes before the slot and is the only lock held while waiting, so no two runs wait on each other
    with open(store / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        entry = store / key
        if manifest := _complete(entry):
            return _reuse(entry, key, folder, name, manifest)
        text = _simulate(folder, name, written)
        _discard(store, key)
        _keep(store, key, folder, name, written)
        return text
