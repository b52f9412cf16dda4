# =============================================================================
# ngspice.py
# ngspice runs, the deck cache and the record protocol
# =============================================================================

import hashlib
import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from stasync.project import ProjectError, build, pdk_root, root


class SimulationError(ProjectError):
    """An ngspice run that failed, or output that does not parse."""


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
    re.compile(r"can't find (?:model|init file|file)", re.I),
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


def simulate(deck, label):
    """Run a deck through ngspice, or read its cached output, and parse the records."""
    deck_key = key(deck)
    entry = cache_folder() / deck_key[:2] / f"{deck_key}.out"
    if entry.is_file():
        text = entry.read_text()
        try:
            return Run(parse(text), True, deck_key)
        except SimulationError as error:
            raise SimulationError(f"cache entry {entry.relative_to(root())} for {label} is corrupt: {error}") from error

    folder = run_folder()
    path = folder / f"{label}.sp"
    path.write_text(resolve(deck))
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run([ngspice, "-b", "-n", path.name], cwd=folder, capture_output=True,
                            text=True, check=False, env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = result.stdout + result.stderr
    (folder / f"{label}.log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {label} (log in {folder.relative_to(root())})")
    try:
        records = parse(text)
    except SimulationError as error:
        raise SimulationError(f"{label}: {error} (log in {folder.relative_to(root())})") from error

    entry.parent.mkdir(parents=True, exist_ok=True)
    temporary = entry.with_suffix(f".{threading.get_ident()}.tmp")
    temporary.write_text(text)
    temporary.replace(entry)
    return Run(records, False, deck_key)
