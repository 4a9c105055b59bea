"""Run ngspice decks for the block benches and read back what they print."""

import fcntl
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path


ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit",
    re.M,
)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)
FAILED = re.compile(r"^\s*(\w+)\s*=\s*failed|meas\w*\s+\w+\s+(\w+).*failed!", re.M | re.I)


class SpiceError(RuntimeError):
    pass


def shutil_which(name):
    return shutil.which(name)


def environment():
    """The corner that signoff hands a command bench: header, netlist and run folder."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set: run this bench through 'signoff sim signoff/coot.toml BENCH'")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


# Core tokens. Every ngspice run of every bench holds one of CORES lock files under TOKENS while it
# runs, so the benches that the sign-off starts side by side (and the copies that its planted faults
# run in) never run more simulations than the machine has cores: a DTC edge costs about 21 CPU
# seconds with a few runs on the 8 cores and about 48 with fourteen. A settling run claims one of
# RESERVED priority slots for the life of its bench, and one token is kept for each claimed slot, so
# the longest runs never wait behind the block benches, while a slot that no bench holds leaves its
# token to everyone. A process that dies lets its tokens and its slot go.
TOKENS = Path(os.environ.get("COOT_TOKENS", Path(tempfile.gettempdir()) / "coot-pointer-tokens"))
CORES = int(os.environ.get("COOT_CORES", 0)) or os.cpu_count() or 1
RESERVED = 3
PRIORITY = False
_claimed = []
# The sign-off starts every bench in the same second, and a VCO or DTC run that takes a token before
# the settling runs have claimed their slots holds it for 20 minutes or more. So a block bench's
# first runs wait until STARTUP_GRACE seconds after its start.
STARTUP_GRACE = 10.0
_STARTED = time.monotonic()


def token_range(cores, priority, reserved):
    """Token numbers that a run may take: all of them for a priority run, else those above the ones
    kept for the priority runs alive. At least one token is always open to every run."""
    if cores < 1:
        raise ValueError(f"{cores} cores")
    kept = min(reserved, cores - 1)
    return range(cores) if priority else range(kept, cores)


def claim_priority(folder=None, slots=RESERVED):
    """Mark this process as a priority bench for as long as it lives. Returns the slot it holds, or
    None when every slot is taken (its runs still take any token)."""
    global PRIORITY
    PRIORITY = True
    folder = Path(folder or TOKENS)
    folder.mkdir(parents=True, exist_ok=True)
    for slot in range(slots):
        handle = try_lock(folder / f"priority{slot}.lock")
        if handle:
            _claimed.append(handle)
            return slot
    return None


def try_lock(path):
    """An open handle holding an exclusive lock on path, or None where another holds it."""
    handle = open(path, "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def live_priority(folder=None, slots=RESERVED):
    """How many priority slots some process holds now."""
    folder = Path(folder or TOKENS)
    live = 0
    for slot in range(slots):
        path = folder / f"priority{slot}.lock"
        if not path.exists():
            continue
        with open(path, "w") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                live += 1
            else:
                fcntl.flock(handle, fcntl.LOCK_UN)
    return live


@contextmanager
def core_token(folder=None, cores=None, priority=None, poll=0.5):
    """Hold a core token for the length of the block, waiting for one to come free."""
    folder = Path(folder or TOKENS)
    folder.mkdir(parents=True, exist_ok=True)
    priority = PRIORITY if priority is None else priority
    if not priority:
        time.sleep(max(0.0, STARTUP_GRACE - (time.monotonic() - _STARTED)))
    while True:
        kept = 0 if priority else live_priority(folder)
        for number in token_range(cores or CORES, priority, kept):
            handle = try_lock(folder / f"core{number}.lock")
            if not handle:
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


def cost(started=None):
    """CPU seconds of this process and of its children that have been waited for, and wall seconds
    since started (by default since this module was imported, at the start of every bench)."""
    started = _STARTED if started is None else started
    wall = time.monotonic() - started
    if not 0 <= wall < float("inf"):
        raise ValueError(f"start time {started} is not a time before now")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return {"bench_cpu_s": cpu, "bench_wall_s": wall}


def print_cost(stream=None, started=None):
    """Print the bench's own CPU and wall time as figures, after its last ngspice run has ended.

    A run still going in another thread is not counted, because the kernel adds a child's CPU time
    only once it has been waited for.
    """
    for name, value in cost(started).items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def run(deck, folder, name, minutes=30):
    """Write the deck, run ngspice in batch mode and return its log and CPU seconds.

    The run waits for a core token first (see TOKENS), and its time limit counts from its start.
    Any error line, an abort or a time-out raises, because ASAP7 runs can stop early with exit code 0.
    """
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with core_token():
        t0 = os.times()
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{name}: ngspice ran past {minutes} minutes") from None
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if errors:
        raise SpiceError(f"{name}: {errors[0]} (see {log})")
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {done.returncode} (see {log})")
    return text, cpu


def values(text, required=()):
    """The 'name = number' lines of a log. Every required name must be there and be finite."""
    found = {}
    for key, value in VALUE.findall(text):
        found[key.lower()] = float(value)
    failed = {(a or b).lower() for a, b in FAILED.findall(text)}
    for key in required:
        key = key.lower()
        if key in failed or key not in found:
            raise SpiceError(f"measure {key} found nothing")
        if found[key] != found[key] or abs(found[key]) == float("inf"):
            raise SpiceError(f"measure {key} is {found[key]}")
    return found


def read_table(path, columns):
    """Rows of numbers from a wrdata file, as lists by column name."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            rows.append([float(part) for part in parts])
        except ValueError:
            raise SpiceError(f"{path}: unreadable line {line[:80]!r}") from None
    if not rows:
        raise SpiceError(f"{path} is empty")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise SpiceError(f"{path}: ragged rows")
    # wrdata writes a time column before each vector
    if width != 2 * len(columns):
        raise SpiceError(f"{path}: {width} columns for {len(columns)} vectors")
    table = {"time": [row[0] for row in rows]}
    for index, column in enumerate(columns):
        table[column] = [row[2 * index + 1] for row in rows]
    return table
