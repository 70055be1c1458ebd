"""Running ngspice on decks that the model writes, and reading what they wrote."""

import contextlib
import fcntl
import os
import subprocess
import tempfile
import time
from pathlib import Path

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    """ngspice found no operating point by Newton iteration, gmin stepping or source stepping.

    Its last resort, a transient from zero over microseconds, is not let run: for the lane it would
    simulate the oscillating ring for hours, and what it ends on is no operating point.
    """


# the line ngspice prints when gmin and source stepping have both failed
OP_FALLBACK = "transient op started"
POLL_SECONDS = 0.5  # how often the log is read while ngspice runs; no limit hangs on it


# Under sign-off every bench runs at once, and ngspice runs that outnumber the cores thrash each
# other's caches: 16 band-curve decks on 4 cores took 1.56 times the CPU of 4 decks, one a core. So
# each run waits for one of as many slots as there are cores, kept as lock files that every bench
# on the machine shares.
SLOT_DIR = Path(tempfile.gettempdir()) / f"grulock-ngspice-{os.getuid()}"
SLOTS_ENV = "GRULOCK_NGSPICE_SLOTS"
SLOT_POLL_SECONDS = 0.2


def slot_count():
    """The cores this process may use, or $GRULOCK_NGSPICE_SLOTS where it is set."""
    raw = os.environ.get(SLOTS_ENV)
    if raw is None:
        return len(os.sched_getaffinity(0))
    try:
        count = int(raw)
    except ValueError:
        count = 0
    if count < 1:
        raise ValueError(f"{SLOTS_ENV}={raw!r} is not a whole number of slots of at least 1")
    return count


@contextlib.contextmanager
def slot(count=None, folder=None):
    """Holds one of count slots in folder (SLOT_DIR) while the block runs, waiting for a free one."""
    count = count or slot_count()
    folder = Path(folder or SLOT_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(count):
            handle = open(folder / f"slot{k}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield k
            finally:
                handle.close()
            return
        time.sleep(SLOT_POLL_SECONDS)


def run(deck_text, folder, name="run"):
    """Write deck_text to folder/name.sp, run ngspice in batch there, return the log text.

    Any ngspice error or a non-zero exit raises SimulationError with the log's tail, and a failed
    operating point raises OperatingPointError as soon as ngspice says so. ngspice starts once a
    slot is free (slot()).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    op_failed = False
    with slot(), open(log, "w") as fh, open(log, errors="replace") as reader:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                                stderr=subprocess.STDOUT)
        pending = ""
        while True:
            try:
                proc.wait(timeout=POLL_SECONDS)
                done = True
            except subprocess.TimeoutExpired:
                done = False
            pending += reader.read()
            lines = pending.split("\n")
            pending = lines.pop()
            if any(OP_FALLBACK in ln.lower() for ln in lines):
                op_failed = True
                proc.kill()
                proc.wait()
                break
            if done:
                break
    text = log.read_text(errors="replace")
    tail = "\n".join(text.splitlines()[-30:])
    if op_failed:
        raise OperatingPointError(f"ngspice found no operating point in {folder}:\n{tail}")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder} (exit {proc.returncode}):\n{tail}")
    return text


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale: time (or frequency) and then columns.

    Real data has 1 + columns values a row; complex data 1 + 2 * columns (real, imaginary).
    Returns (x, array of shape (rows, columns)), complex where the file is.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path}: unreadable numbers ({exc})") from None
    if data.size == 0:
        raise ValueError(f"{path}: no rows")
    width = data.shape[1]
    if width == 1 + columns:
        return data[:, 0], data[:, 1:]
    if width == 1 + 2 * columns:
        return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]
    raise ValueError(f"{path}: {width} columns, expected {1 + columns} or {1 + 2 * columns}")


def header_from_env():
    """The corner's model lines and the cells, as signoff hands them to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    for p in (header, netlist):
        if not Path(p).is_file():
            raise FileNotFoundError(p)
    return f".include {header}\n.include {netlist}\n"
