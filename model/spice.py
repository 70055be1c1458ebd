"""Running ngspice on decks that the model writes, and reading what they wrote."""

import os
import subprocess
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


def run(deck_text, folder, name="run"):
    """Write deck_text to folder/name.sp, run ngspice in batch there, return the log text.

    Any ngspice error or a non-zero exit raises SimulationError with the log's tail, and a failed
    operating point raises OperatingPointError as soon as ngspice says so.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    op_failed = False
    with open(log, "w") as fh, open(log, errors="replace") as reader:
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
