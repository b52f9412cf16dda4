# =============================================================================
# ngspice.py
# ngspice runs, the deck cache and the record protocol
# =============================================================================

import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from stasync.project import ProjectError, build, pdk_root, root


class SimulationError(ProjectError):
    """An ngspice run that failed, or output that does not parse."""


class Interrupted(ProjectError):
    """An interrupt that stopped the runs of stasync."""


# -----------------------------------------------------------------------------
# Record protocol
# -----------------------------------------------------------------------------
# Decks print each result as
#     echo STASYNC record NAME
#     print a b c            (one "a = 1.0e-09" line per scalar)
#     echo STASYNC end
# and finish with "echo STASYNC done". Anything else inside a record, a
# missing end or done line, or an ngspice error anywhere fails the run.

RECORD = re.compile(r"^STASYNC record (\w+)\s*$")
END = "STASYNC end"
DONE = "STASYNC done"
VALUE = re.compile(r"^(\w+)\s+=\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

FATAL = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"warning from checkvalid", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"can't find (?:model|init file|the initialization file|file)", re.I),
    re.compile(r"non-increasing PWL time points", re.I),
)


def parse(text):
    """Records of one run, as a list of (name, {scalar: value})."""
    for number, line in enumerate(text.splitlines(), 1):
        for pattern in FATAL:
            if pattern.search(line):
                raise SimulationError(f"ngspice reported at line {number}: {line.strip()}")

    records, current, name = [], None, None
    done = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if current is not None:
            if line == END:
                records.append((name, current))
                current = None
            elif line:
                match = VALUE.match(line)
                if not match:
                    raise SimulationError(f"unparsed line {number} in record {name}: {line!r}")
                current[match.group(1)] = float(match.group(2))
            continue
        match = RECORD.match(line)
        if match:
            current, name = {}, match.group(1)
        elif line == DONE:
            done = True
        elif line.startswith("STASYNC"):
            raise SimulationError(f"unparsed protocol line {number}: {line!r}")
    if current is not None:
        raise SimulationError(f"record {name} has no end line")
    failures = [values for record, values in records if record == "failure"]
    if failures:
        raise SimulationError(f"the deck stopped on a failed step: {failures[0]}")
    if not done:
        raise SimulationError("the run stopped before its done line")
    return records


# -----------------------------------------------------------------------------
# Cache key
# -----------------------------------------------------------------------------
# Decks name files as $ROOT/... and $PDK_ROOT/..., so a copy of the project
# elsewhere (signoff's fault copies) computes the same key.

INCLUDE = re.compile(r'^\s*\.(?:include|inc)\s+"?([^"\s]+)"?'
                     r'|^\s*\.lib\s+"?([^"\s]+)"?\s+\w+', re.I | re.M)


@cache
def version():
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-v"], capture_output=True, text=True, check=False)
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not found:
        raise SimulationError("cannot read the ngspice version")
    return found.group(0)


def resolve(text):
    """Replace the $ROOT and $PDK_ROOT names by real folders."""
    return text.replace("$PDK_ROOT", str(pdk_root())).replace("$ROOT", str(root()))


_digests = {}
_digest_lock = threading.Lock()


def _file_digest(path):
    stat = path.stat()
    token = (str(path), stat.st_mtime_ns, stat.st_size)
    with _digest_lock:
        if token in _digests:
            return _digests[token]
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    with _digest_lock:
        _digests[token] = digest
    return digest


def included_files(text, folder=None, seen=None):
    """Every file that a deck reaches through .include and .lib, by symbolic name."""
    seen = {} if seen is None else seen
    for groups in INCLUDE.findall(text):
        name = groups[0] or groups[1]
        symbolic = name
        if not name.startswith("$") and folder is not None:
            symbolic = str(Path(folder) / name)
        if symbolic in seen:
            continue
        path = Path(resolve(symbolic))
        if not path.is_file():
            raise SimulationError(f"the deck includes {symbolic}, which is missing")
        seen[symbolic] = path
        included_files(path.read_text(errors="replace"), Path(symbolic).parent, seen)
    return seen


def key(deck):
    digest = hashlib.sha256()
    digest.update(version().encode())
    digest.update(b"\0")
    digest.update(deck.encode())
    for symbolic, path in sorted(included_files(deck).items()):
        digest.update(f"\0{symbolic}\0{_file_digest(path)}".encode())
    return digest.hexdigest()


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclass
class Run:
    records: list
    cached:  bool
    key:     str

    def all(self, name):
        return [values for record, values in self.records if record == name]

    def one(self, name):
        found = self.all(name)
        if len(found) != 1:
            raise SimulationError(f"expected one {name} record, found {len(found)}")
        return found[0]


def cache_folder():
    return build() / "cache"


def run_folder():
    """One folder for each worker thread."""
    folder = build() / "run" / threading.current_thread().name.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# -----------------------------------------------------------------------------
# Cache entries
# -----------------------------------------------------------------------------
# An entry is the ngspice output behind one header line
#     * stasync cache sha256 HEX
# that holds the SHA-256 of the UTF-8 output below it. A missing or wrong
# digest, or output that does not parse, makes the entry corrupt: it moves to
# build/cache/corrupt and the deck runs again.

HEADER = re.compile(rb"\* stasync cache sha256 ([0-9a-f]{64})\n")


def read_entry(entry):
    """Records of a cache entry, or the reason that it is corrupt."""
    data = entry.read_bytes()
    header = HEADER.match(data)
    if not header:
        return None, "it has no digest line"
    body = data[header.end():]
    if hashlib.sha256(body).hexdigest() != header.group(1).decode():
        return None, "its digest does not match its content"
    try:
        return parse(body.decode()), None
    except SimulationError as error:
        return None, f"it does not parse: {error}"


def write_entry(entry, text):
    """Write an entry through a temporary file, so a reader sees it whole or not at all."""
    body = text.encode()
    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    digest = hashlib.sha256(body).hexdigest()
    temporary.write_bytes(f"* stasync cache sha256 {digest}\n".encode() + body)
    temporary.replace(entry)


def set_aside(entry):
    """Move a corrupt entry to build/cache/corrupt, numbered if an earlier one is there."""
    folder = cache_folder() / "corrupt"
    folder.mkdir(parents=True, exist_ok=True)
    target, count = folder / entry.name, 0
    while target.exists():
        count += 1
        target = folder / f"{entry.stem}.{count}{entry.suffix}"
    entry.replace(target)
    return target


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------
# Every ngspice that stasync starts is registered, so that an interrupt can
# stop them all; once stop_runs() has begun, no new run starts until
# allow_runs().

GRACE_POLLS  = 20        # polls after terminate before kill
POLL_SECONDS = 0.05

_running   = set()
_stopped   = set()
_cancelled = threading.Event()
_runs_lock = threading.Lock()


def stop_runs():
    """Refuse new runs and end every running ngspice; return how many were stopped."""
    with _runs_lock:
        _cancelled.set()
        processes = list(_running)
        _stopped.update(processes)

    # terminate, then kill what outlives the grace
    for process in processes:
        process.terminate()
    for _ in range(GRACE_POLLS):
        if all(process.poll() is not None for process in processes):
            break
        time.sleep(POLL_SECONDS)
    for process in processes:
        if process.poll() is None:
            process.kill()
    return len(processes)


def allow_runs():
    """Let runs start again once the stopped ones have returned."""
    _cancelled.clear()


def run_ngspice(ngspice, path, folder, label):
    """One ngspice run of a deck file; its output, or Interrupted if it was stopped."""
    with _runs_lock:
        if _cancelled.is_set():
            raise Interrupted(f"{label}: not started, the runs are being stopped")
        process = subprocess.Popen([ngspice, "-b", "-n", path.name], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        _running.add(process)

    # kill the run if this thread itself is interrupted
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        process.kill()
        process.wait()
        raise
    finally:
        with _runs_lock:
            _running.discard(process)
            stopped = process in _stopped
            _stopped.discard(process)
    if stopped:
        raise Interrupted(f"{label}: ngspice was stopped")
    return process.returncode, stdout + stderr


def simulate(deck, label):
    """Run a deck through ngspice, or read its cached output, and parse the records."""
    deck_key = key(deck)
    entry = cache_folder() / deck_key[:2] / f"{deck_key}.out"
    if entry.is_file():
        records, reason = read_entry(entry)
        if records is not None:
            return Run(records, True, deck_key)
        target = set_aside(entry)
        print(f"stasync: cache entry {entry.relative_to(root())} for {label} is corrupt ({reason}); "
              f"moved to {target.relative_to(root())}, running the deck again", file=sys.stderr, flush=True)

    folder = run_folder()
    path = folder / f"{label}.sp"
    path.write_text(resolve(deck))
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    returncode, text = run_ngspice(ngspice, path, folder, label)
    (folder / f"{label}.log").write_text(text)
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode} on {label} (log in {folder.relative_to(root())})")
    try:
        records = parse(text)
    except SimulationError as error:
        raise SimulationError(f"{label}: {error} (log in {folder.relative_to(root())})") from error

    write_entry(entry, text)
    return Run(records, False, deck_key)
