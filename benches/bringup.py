"""Bring-up on the model at the bench's corner: block decks, then the logic in closed loop."""

import json
import os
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


def corner_params(folder, aperture=True, critical=False, fd_errors=decks.FD_ERRORS):
    """The block decks at the bench's corner; returns the parameters and their JSON file. Benches
    that read no eye leave the slicer's aperture out, benches with data at the nominal rate take
    decks.FD_ERRORS_NOMINAL, and only the bench on the critical path (the lane) runs them at full
    priority."""
    name, temp_c, vdd = corner()
    report = {}
    params = decks.measure(folder / "decks", name, temp_c, vdd, aperture=aperture, report=report,
                           critical=critical, fd_errors=fd_errors)
    path = folder / "params.json"
    params.to_json(path)
    cpu = report["cpu_s"]
    heaviest = ", ".join(f"{deck} {seconds:.0f}" for deck, seconds in sorted(cpu.items(), key=lambda x: -x[1])[:4])
    log(f"block decks at {name}: {time.monotonic() - START:.0f} s, {sum(cpu.values()):.0f} CPU s "
        f"in {len(cpu)} decks (heaviest: {heaviest})")
    return params, path


def closed_loop(scenarios, params_json, folder):
    """Runs each scenario of {name: scenario} in its own simulator process, side by side.

    Returns {name: record}; any run that fails raises with its log's tail.
    """
    env = os.environ | {"PYTHONPATH": str(ROOT)}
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
    log(f"closed loop {', '.join(scenarios)}: {time.monotonic() - START:.0f} s")
    return records


def print_figures(figures):
    figures["wall_s"] = time.monotonic() - START
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
