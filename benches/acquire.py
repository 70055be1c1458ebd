#!/usr/bin/env python3
"""Band search and lock from data 10% fast and 10% slow, the logic around the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import bringup  # noqa: E402

CASES = {"p10": 0.10, "m10": -0.10}
# the run stops 2 us after lock, or at twice the row's 40 us
SCENARIO = {"stop_on": "lock", "hold_s": 2e-6, "stop_s": 80e-6, "seed": 1, "trace_every": 1024}


def main():
    folder = bringup.run_folder("acquire")
    _, params_json = bringup.corner_params(folder, aperture=False)
    records = bringup.closed_loop({name: dict(SCENARIO, data_rate_error=error) for name, error in CASES.items()},
                                  params_json, folder)
    figures, locked = {}, []
    for name, record in records.items():
        for k, dwell in enumerate(record["dwells"]):
            bringup.log(f"{name} dwell {k}: {dwell['state']} band {dwell['band']} {dwell['length_us']:.2f} us")
        searching = [d for d in record["dwells"] if d["state"] in ("coarse", "fine")]
        figures[f"search_steps_{name}"] = len(searching)
        figures[f"longest_dwell_{name}_us"] = max((d["length_us"] for d in searching), default=0.0)
        if record["lock_time_us"] is None:
            bringup.log(f"{name}: no lock within {SCENARIO['stop_s'] * 1e6:.0f} us")
            continue
        figures[f"lock_time_{name}_us"] = record["lock_time_us"]
        figures[f"band_{name}"] = record["final"]["band"]
        figures[f"cal_fail_{name}"] = int(record["final"]["cal_fail"])
        locked.append(record["lock_time_us"])
    figures["locked_cases"] = len(locked)
    # a case that never locked leaves lock_time_us unprinted, so the row fails
    if len(locked) == len(CASES):
        figures["lock_time_us"] = max(locked)
    bringup.print_figures(figures)


if __name__ == "__main__":
    main()
