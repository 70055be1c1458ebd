"""Bring-up on the model at the bench's corner: block decks, then the logic in closed loop."""

import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import decks  # noqa: E402

START = time.monotonic()


def log(message):
    print(message, file=sys.stderr, flush=True)


def corner():
    return (os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ.get("SIGNOFF_TEMP", "27")),
            float(os.environ.get("SIGNOFF_VDD", "1.8")))


def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / name)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def log_decks(label, cpu, wall_s, process_s):
    """One line for a set of decks: wall time, the decks' own CPU seconds and the heaviest four,
    and the CPU of the whole step with its worker processes."""
    heaviest = ", ".join(f"{deck} {seconds:.0f}" for deck, seconds in sorted(cpu.items(), key=lambda x: -x[1])[:4])
    log(f"{label}: {wall_s:.0f} s, {sum(cpu.values()):.0f} CPU s in {len(cpu)} decks (heaviest: {heaviest}), "
        f"{process_s:.0f} CPU s with the workers; {time.monotonic() - START:.0f} s since the start")


def corner_params(folder, aperture=True, critical=False, fd_errors=decks.FD_ERRORS, label="block decks"):
    """The block decks at the bench's corner; returns the parameters and their JSON file. Without
    aperture the slicer's aperture is left out (decks.measure_aperture adds it), benches with data at
    the nominal rate may take decks.FD_ERRORS_NOMINAL, and only the bench on the critical path (the
    lane) runs them at full priority."""
    name, temp_c, vdd = corner()
    report = {}
    started, cpu_before = time.monotonic(), cpu_seconds()
    params = decks.measure(folder / "decks", name, temp_c, vdd, aperture=aperture, report=report,
                           critical=critical, fd_errors=fd_errors)
    path = folder / "params.json"
    params.to_json(path)
    (folder / "decks" / "cpu_s.json").write_text(json.dumps(report["cpu_s"], indent=1))
    log_decks(f"{label} at {name}", report["cpu_s"], time.monotonic() - started, cpu_seconds() - cpu_before)
    return params, path


def closed_loop(scenarios, params_json, folder):
    """Runs each scenario of {name: scenario} in its own simulator process, side by side.

    Returns {name: record}; any run that fails raises with its log's tail.
    """
    env = os.environ | {"PYTHONPATH": str(ROOT)}
    started, cpu_before = time.monotonic(), cpu_seconds()
    running = {}
    for name, scenario in scenarios.items():
        case = folder / f"{name}.scenario.json"
        case.write_text(json.dumps(scenario, indent=1))
        out = folder / f"{name}.json"
        out.unlink(missing_ok=True)
        stream = open(folder / f"{name}.harness.log", "w")
        process = subprocess.Popen([sys.executable, "-m", "benches.logic.harness", str(case), str(params_json),
                                    str(out)], cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
        running[name] = (process, stream, out)
    records, failed = {}, []
    for name, (process, stream, out) in running.items():
        process.wait()
        stream.close()
        if process.returncode != 0 or not out.is_file():
            tail = (folder / f"{name}.harness.log").read_text()[-2000:]
            failed.append(f"closed-loop run {name} failed (exit {process.returncode}):\n{tail}")
            continue
        records[name] = json.loads(out.read_text())
    if failed:
        raise RuntimeError("\n".join(failed))
    log(f"closed loop {', '.join(scenarios)}: {time.monotonic() - started:.0f} s, "
        f"{cpu_seconds() - cpu_before:.0f} CPU s; {time.monotonic() - START:.0f} s since the start")
    return records


def print_figures(figures):
    figures["wall_s"] = time.monotonic() - START
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
