#!/usr/bin/env python3
"""Temperature and supply ramp on the model: train at 27 C, then 27 to 105 to -40 C in 3 ms.

Midway the supply steps by 90 mV with a 10 ns edge, down at tt and ff and up at ss, so it stays
within 1.71 to 1.89 V. The logic keeps tracking and training throughout.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import bringup, train  # noqa: E402
from benches.logic import harness  # noqa: E402
from model import decks  # noqa: E402

TRAIN_C = 27.0
HOT_C, COLD_C = 105.0, -40.0
RAMP_S = 3e-3
SETTLE_S = 20e-6        # in Track before the ramp starts
STEP_V = 0.09
# the step's edge; make targets run 0 and 1 us as well
STEP_EDGE_S = float(os.environ.get("RAMP_STEP_EDGE_S", "10e-9"))
UI = 800e-12


def schedule(vdd):
    """[time from Track, temperature, supply] corners of the ramp, with the supply step midway."""
    rate = (HOT_C - TRAIN_C + HOT_C - COLD_C) / RAMP_S
    t_hot = SETTLE_S + (HOT_C - TRAIN_C) / rate
    t_mid = SETTLE_S + RAMP_S / 2
    temp_mid = HOT_C - (t_mid - t_hot) * rate
    stepped = vdd - STEP_V if vdd > 1.75 else vdd + STEP_V
    return [[0.0, TRAIN_C, vdd], [SETTLE_S, TRAIN_C, vdd], [t_hot, HOT_C, vdd], [t_mid, temp_mid, vdd],
            [t_mid + max(STEP_EDGE_S, 1e-12), temp_mid - STEP_EDGE_S * rate, stepped],
            [SETTLE_S + RAMP_S, COLD_C, stepped]]


def main():
    folder = bringup.run_folder("ramp")
    _, _, vdd = bringup.corner()
    params, params_json = bringup.corner_params(folder)

    # the band the logic trains to at the corner, then the ramp's decks around it
    first = bringup.closed_loop({"train": train.SCENARIO}, params_json, folder)["train"]
    if first["track_time_us"] is None:
        raise SystemExit("ramp: the logic never reached Track at the corner")
    params = decks.ramp_params(folder / "ramp_decks", params, first["final"]["band"])
    params_json = folder / "params_ramp.json"
    params.to_json(params_json)
    bringup.log(f"ramp decks around band {first['final']['band']}")

    points = schedule(vdd)
    scenario = {"data_rate_error": 0.0, "seed": 1, "temp_c": TRAIN_C, "vdd": vdd, "schedule": points,
                "schedule_from": "track", "stop_on": "track", "hold_s": points[-1][0], "trace_every": 4096}
    record = bringup.closed_loop({"ramp": scenario}, params_json, folder)["ramp"]
    if record["track_time_us"] is None or record["at_origin"] is None:
        raise SystemExit("ramp: the logic never reached Track at 27 C")
    figures = harness.since_origin(record)
    figures.update({
        "peak_phase_error_ui": record["peak_phase_error_ui"],
        "cal_fail": int(record["final"]["cal_fail"]),
        "step_edge_ns": STEP_EDGE_S * 1e9,
        "random_jitter_ps_rms": train.RANDOM_JITTER_S * 1e12,
        "noise_mv_rms": params.noise_v_rms * 1e3,
    })
    bringup.print_figures(figures)


if __name__ == "__main__":
    main()
