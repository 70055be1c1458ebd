"""Closed-loop runs of the lane logic in Icarus around the loop model, one scenario a run."""

import argparse
import fcntl
import json
import logging
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
TOPLEVEL = "grulock_loop_top"


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FileNotFoundError("no RTL sources in rtl/")
    return rtl + [ROOT / "benches" / "logic" / "loop_top.sv"]


def build(build_dir):
    """Compiles the RTL and the bench top for Icarus into build_dir; a current build is reused."""
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.log.setLevel(logging.ERROR)
    # runs started side by side share the build, so one compiles while the others wait
    with open(build_dir / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                     build_args=["-g2012"], log_file=build_dir / "build.log")
    return runner


SCENARIO_KEYS = {"data_rate_error", "seed", "band", "vc1", "temp_c", "vdd", "data_start_s", "model_args",
                 "stop_words", "stop_s", "stop_on", "hold_s", "schedule", "schedule_from", "rate_steps",
                 "writes", "setup_writes", "condition_step", "trace_every", "reset_words", "stop_retries",
                 "data_gaps"}


def check_scenario(scenario):
    """Raise ValueError on a scenario the closed loop would misread."""
    if not isinstance(scenario, dict):
        raise ValueError("a scenario is a dict")
    unknown = set(scenario) - SCENARIO_KEYS
    if unknown:
        raise ValueError(f"unknown scenario keys {sorted(unknown)}")
    if scenario.get("stop_on") not in (None, "lock", "track"):
        raise ValueError(f"stop_on must be lock or track, got {scenario['stop_on']!r}")
    if scenario.get("schedule_from", "start") not in ("start", "lock", "track"):
        raise ValueError(f"schedule_from must be start, lock or track, got {scenario['schedule_from']!r}")
    if "stop_retries" in scenario and (not isinstance(scenario["stop_retries"], int) or scenario["stop_retries"] < 1):
        raise ValueError(f"stop_retries must be a positive count, got {scenario['stop_retries']!r}")
    gaps = scenario.get("data_gaps", [])
    if not isinstance(gaps, list) or not all(isinstance(g, (list, tuple)) and len(g) == 2
                                             and all(isinstance(t, (int, float)) for t in g) for g in gaps):
        raise ValueError(f"data_gaps is a list of [start_s, end_s], got {gaps!r}")
    edges = [float(t) for gap in gaps for t in gap]
    if any(b <= a for a, b in zip(edges, edges[1:])) or any(t < scenario.get("data_start_s", 0.0) for t in edges):
        raise ValueError(f"data gaps must follow the data's start and each other, got {gaps!r}")
    if not any(k in scenario for k in ("stop_words", "stop_s", "stop_on", "stop_retries")):
        raise ValueError("a scenario needs stop_words, stop_s, stop_on or stop_retries")


def run(scenario, params_json, out_json, model="model.loop", build_dir=None, python_path=()):
    """Runs one scenario and returns its record, which is also written to out_json.

    model names the module that holds LoopModel and Controls. Raises RuntimeError when the
    simulation ends without a record.

    A scenario is a dict, and every key is optional:

    | Key | Meaning |
    |---|---|
    | data_rate_error, seed, band, vc1, temp_c, vdd, data_start_s | passed to LoopModel |
    | model_args | further LoopModel keywords |
    | stop_words | most words to run (default 2 000 000) |
    | stop_s | model time at which to stop |
    | stop_on, hold_s | stop hold_s after the first "lock" or the first "track" |
    | stop_retries | stop hold_s after this many changes from wait for data to coarse search |
    | data_gaps | list of [start_s, end_s] in which the host sends nothing, from the start of the run |
    | schedule | list of [time_s, temp_c, vdd], interpolated linearly |
    | schedule_from | "start", "lock" or "track", the origin of schedule, rate_steps and writes |
    | rate_steps | list of [time_s, data_rate_error], for a model with set_data_rate_error |
    | writes | list of [time_s, reg_addr, reg_wdata] on the register port |
    | setup_writes | list of [reg_addr, reg_wdata], written in order just after the reset's release |
    | condition_step | [temp_c, vdd] change that calls set_conditions again (default 0.01 C, 0.1 mV) |
    | trace_every | words between trace points (default 256) |
    | reset_words | words with rst_n low at the start (default 8) |

    The record holds, with times in us of model time:

    | Key | Meaning |
    |---|---|
    | words, time_us, stop_reason, cpu_s | length of the run and the simulator's CPU time |
    | lock_time_us, lock_time_after_data_us, track_time_us | first lock, the same from data_start_s, first Track |
    | dwells | every stretch of one state and band: state, band, start_us, length_us, core_cycles |
    | core_cycles_per_us | the RTL's per-band table |
    | band_history, cal_fail_history, lock_history | [time_us, value] at each change |
    | lock_losses, lock_losses_register | falls of lock, and the register's count of declared losses |
    | search_retries_register | the retry counter, read on the register port at the end |
    | final | state, band, signed tap, thr, lock, cal_fail, cal_fail_train, cal_fail_search, vc1_v at the end |
    | checker_errors, checker_bits | the RTL's PRBS7 checker, which counts while locked |
    | model_bit_errors, model_checked_bits, model_bit_errors_locked | the model's decisions against the sent bits |
    | at_origin | time and the four counts above at the schedule's origin |
    | peak_phase_error_ui | largest word-mean phase error from the first Track on |
    | track_words, vc1_track_mean_v | words in Track and the mean of V(C1) over them |
    | phase_track_mean_ui, phase_track_pp_ui | mean and peak-to-peak of the word-mean phase error in Track |
    | trace | time_us, band, vc1_v, tap (signed), thr, state every trace_every words |
    """
    check_scenario(scenario)
    params_json = Path(params_json).resolve()
    if not params_json.is_file():
        raise FileNotFoundError(f"no parameter file {params_json}")
    out_json = Path(out_json).resolve()
    run_dir = out_json.parent
    run_dir.mkdir(parents=True, exist_ok=True)
    build_dir = Path(build_dir).resolve() if build_dir else run_dir / "sim_build"
    runner = build(build_dir)

    stem = out_json.name.removesuffix(".json")
    case_file = run_dir / f"{stem}.case.json"
    case_file.write_text(json.dumps({"scenario": scenario, "params_json": str(params_json),
                                     "out_json": str(out_json), "model": model}, indent=1))
    out_json.unlink(missing_ok=True)

    # the runner hands its own sys.path to the simulator's Python as PYTHONPATH
    saved_path = list(sys.path)
    sys.path[:0] = [str(ROOT), *(str(Path(p).resolve()) for p in python_path)]
    log = run_dir / f"{stem}.log"
    try:
        runner.test(test_module="benches.logic.closed_loop", hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                    test_dir=run_dir, results_xml=str(run_dir / f"{stem}.results.xml"), seed=1,
                    extra_env={"GRULOCK_CASE": str(case_file)}, log_file=log)
    finally:
        sys.path[:] = saved_path
    if not out_json.is_file():
        tail = log.read_text()[-3000:] if log.is_file() else "(no log)"
        raise RuntimeError(f"closed-loop run {stem} left no record; log ends:\n{tail}")
    return json.loads(out_json.read_text())


def since_origin(result):
    """Counts from the schedule's origin to the end of a run (the ramp's figures)."""
    origin = result.get("at_origin")
    if not origin:
        raise ValueError("the run has no schedule origin")
    t0 = origin["time_us"]

    def later(history):
        return [value for t, value in history if t > t0]

    locks = [value for t, value in result["lock_history"] if t <= t0][-1:] + later(result["lock_history"])
    figures = {
        "bit_errors": result["checker_errors"] - origin["checker_errors"],
        "checked_bits": result["checker_bits"] - origin["checker_bits"],
        "band_changes": len(later(result["band_history"])),
        "lock_losses": sum(1 for a, b in zip(locks, locks[1:]) if a and not b),
    }
    if result["model_bit_errors"] is not None and origin["model_bit_errors"] is not None:
        figures["model_bit_errors"] = result["model_bit_errors"] - origin["model_bit_errors"]
        figures["model_checked_bits"] = result["model_checked_bits"] - origin["model_checked_bits"]
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("scenario", help="scenario JSON file")
    parser.add_argument("params", help="LaneParams JSON file")
    parser.add_argument("out", help="record JSON file to write")
    parser.add_argument("--model", default="model.loop")
    args = parser.parse_args()
    result = run(json.loads(Path(args.scenario).read_text()), args.params, args.out, model=args.model)
    summary = {k: result[k] for k in ("words", "time_us", "lock_time_us", "track_time_us", "final", "cpu_s")}
    json.dump(summary, sys.stdout, indent=1)
    print()


if __name__ == "__main__":
    main()
