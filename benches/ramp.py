#!/usr/bin/env python3
"""Temperature and supply ramp on the model: by default train at 27 C, then 27 to 105 to -40 C in 3 ms.

Midway the supply steps by 90 mV with a 10 ns edge, down at tt and ff and up at ss, so it stays
within 1.71 to 1.89 V. The logic keeps tracking and training throughout.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import bringup, train  # noqa: E402
from benches.logic import harness  # noqa: E402
from model import decks, loop  # noqa: E402

TRAIN_C = 27.0
HOT_C, COLD_C = 105.0, -40.0
RAMP_S = 3e-3
SETTLE_S = 20e-6        # in Track before the ramp starts
STEP_V = 0.09
# the step's edge; make targets run 0 and 1 us as well
STEP_EDGE_S = float(os.environ.get("RAMP_STEP_EDGE_S", "10e-9"))
UI = 800e-12
# With RAMP_START_C at an end (-40 or 105) the logic locks there and the ramp crosses to the other
# end. RAMP_C1_EDGE (low or high) sets the data rate so that C1 locks this far inside that edge of
# the narrow window, in the trained band held by the override register: mid-ladder the search
# would keep the next band up, where C1 sits lower in the window.
C1_INSIDE_V = 0.02
ADDR_OVERRIDE = 2
RAMP_BITS = 3.75e6
EDGES = ("none", "low", "high")


def options(environ):
    """(start temperature, narrow-window edge) from RAMP_START_C and RAMP_C1_EDGE."""
    raw = environ.get("RAMP_START_C", "27")
    try:
        start_c = float(raw)
    except ValueError:
        raise ValueError(f"RAMP_START_C={raw!r} is not a number") from None
    if start_c not in (TRAIN_C, COLD_C, HOT_C):
        raise ValueError(f"RAMP_START_C={raw!r}: the ramp starts at {TRAIN_C:g}, {COLD_C:g} or {HOT_C:g} C")
    edge = environ.get("RAMP_C1_EDGE", "none")
    if edge not in EDGES:
        raise ValueError(f"RAMP_C1_EDGE={edge!r}: one of {', '.join(EDGES)}")
    return start_c, edge


def schedule(vdd, start_c=TRAIN_C):
    """[time from Track, temperature, supply] corners of the ramp, with the supply step midway."""
    stepped = vdd - STEP_V if vdd > 1.75 else vdd + STEP_V
    if start_c == TRAIN_C:
        rate = (HOT_C - TRAIN_C + HOT_C - COLD_C) / RAMP_S
        t_hot = SETTLE_S + (HOT_C - TRAIN_C) / rate
        t_mid = SETTLE_S + RAMP_S / 2
        temp_mid = HOT_C - (t_mid - t_hot) * rate
        return [[0.0, TRAIN_C, vdd], [SETTLE_S, TRAIN_C, vdd], [t_hot, HOT_C, vdd], [t_mid, temp_mid, vdd],
                [t_mid + max(STEP_EDGE_S, 1e-12), temp_mid - STEP_EDGE_S * rate, stepped],
                [SETTLE_S + RAMP_S, COLD_C, stepped]]

    # from one end straight to the other
    end_c = COLD_C if start_c == HOT_C else HOT_C
    rate = (end_c - start_c) / RAMP_S
    t_mid = SETTLE_S + RAMP_S / 2
    temp_mid = start_c + (t_mid - SETTLE_S) * rate
    return [[0.0, start_c, vdd], [SETTLE_S, start_c, vdd], [t_mid, temp_mid, vdd],
            [t_mid + max(STEP_EDGE_S, 1e-12), temp_mid + STEP_EDGE_S * rate, stepped],
            [SETTLE_S + RAMP_S, end_c, stepped]]


def run_hold(points, error):
    """Run time from Track: the schedule, and for slower data the last condition held until the
    ramp's bits are in."""
    return points[-1][0] + max(0.0, RAMP_BITS / (2 * loop.RING_HZ * (1 + error)) - RAMP_S)


def data_rate_for(params, band, edge, temp_c, vdd):
    """(C1, data rate error) at which the band's ring runs at the data's half rate with C1 placed
    C1_INSIDE_V inside the given edge of the narrow window."""
    low, high = params.narrow_v
    if edge == "low":
        c1 = low + C1_INSIDE_V
    elif edge == "high":
        c1 = high - C1_INSIDE_V
    else:
        raise ValueError(f"no narrow-window edge {edge!r}")
    return c1, params.bands.freq(band, c1, temp_c, vdd) / loop.RING_HZ - 1.0


def c1_figures(record):
    """Band at the schedule's origin, and from the trace C1 where the ramp leaves the start and its
    lowest and highest through the ramp."""
    origin_us = record["at_origin"]["time_us"]
    band = [value for t, value in record["band_history"] if t <= origin_us][-1]
    trace = record["trace"]
    times = np.asarray(trace["time_us"], dtype=float)
    vc1 = np.asarray(trace["vc1_v"], dtype=float)
    ramp = times >= origin_us + SETTLE_S * 1e6
    if not ramp.any():
        raise ValueError("the trace holds no point in the ramp")
    return {"start_band": band, "vc1_start_v": float(np.interp(origin_us + SETTLE_S * 1e6, times, vc1)),
            "vc1_ramp_min_v": float(vc1[ramp].min()), "vc1_ramp_max_v": float(vc1[ramp].max())}


def log_decks(band, params, report):
    kinds = report["cpu_by_kind_s"]
    figures = sum(kinds.get(kind, 0.0) for kind in decks.FIGURE_TASKS)
    parts = ", ".join(f"{kind} {seconds:.0f}" for kind, seconds in kinds.items())
    bringup.log(f"ramp decks around band {band}: {parts} CPU s; {sum(kinds.values()):.0f} CPU s in all, "
                f"{figures:.0f} of them for tap, threshold, noise and pump; {report['wall_s']:.0f} s wall")
    for record in [params] + params.condition_figures:
        bringup.log(f"  {record.temp_c:g} C, {record.vdd_v:.4g} V: tap step {record.tap_step_v * 1e3:.3f} mV, "
                    f"threshold {record.thr_step_v * 1e3:.3f} mV a code from {record.thr_zero_v * 1e3:.2f} mV, "
                    f"noise {record.noise_v_rms * 1e3:.3f} mV rms, PD up {record.i_pd_up_a * 1e6:.2f} "
                    f"down {record.i_pd_dn_a * 1e6:.2f} uA, FD up {record.i_fd_up_a * 1e6:.2f} "
                    f"down {record.i_fd_dn_a * 1e6:.2f} uA")


def main():
    try:
        start_c, edge = options(os.environ)
    except ValueError as exc:
        raise SystemExit(f"ramp: {exc}") from None
    folder = bringup.run_folder("ramp")
    _, _, vdd = bringup.corner()
    params, params_json = bringup.corner_params(folder, aperture=False, fd_errors=decks.FD_ERRORS_NOMINAL)

    # the band the logic trains to at the corner, then the ramp's decks around it
    first = bringup.closed_loop({"train": train.SCENARIO}, params_json, folder)["train"]
    if first["track_time_us"] is None:
        raise SystemExit("ramp: the logic never reached Track at the corner")
    band = first["final"]["band"]
    report = {}
    params = decks.ramp_params(folder / "ramp_decks", params, band, report=report)
    params_json = folder / "params_ramp.json"
    params.to_json(params_json)
    (folder / "ramp_decks" / "cpu_s.json").write_text(json.dumps(report, indent=1))
    log_decks(band, params, report)

    c1_target, error = (None, 0.0) if edge == "none" else data_rate_for(params, band, edge, start_c, vdd)
    if c1_target is not None:
        bringup.log(f"data {error:+.4%} puts band {band} at {c1_target:.3f} V on C1 at {start_c:g} C, {vdd:g} V")
    points = schedule(vdd, start_c)
    hold_s = run_hold(points, error)
    scenario = {"data_rate_error": error, "seed": 1, "temp_c": start_c, "vdd": vdd, "schedule": points,
                "schedule_from": "track", "stop_on": "track", "hold_s": hold_s, "trace_every": 4096}
    if c1_target is not None:
        scenario["setup_writes"] = [[ADDR_OVERRIDE, 1 | band << 8]]
    record = bringup.closed_loop({"ramp": scenario}, params_json, folder)["ramp"]
    if record["track_time_us"] is None or record["at_origin"] is None:
        raise SystemExit(f"ramp: the logic never reached Track at {start_c:g} C")
    figures = harness.since_origin(record)
    figures.update({
        "peak_phase_error_ui": record["peak_phase_error_ui"],
        "cal_fail": int(record["final"]["cal_fail"]),
        "step_edge_ns": STEP_EDGE_S * 1e9,
        "random_jitter_ps_rms": train.RANDOM_JITTER_S * 1e12,
        "noise_mv_rms": params.noise_v_rms * 1e3,
        "start_c": start_c,
        "data_rate_error_pct": error * 100,
    })
    figures.update(c1_figures(record))
    if c1_target is not None:
        figures["c1_target_v"] = c1_target
    bringup.print_figures(figures)
    # the case shows nothing when the search kept another band, since C1 then locked elsewhere
    if c1_target is not None and figures["start_band"] != band:
        raise SystemExit(f"ramp: the logic locked in band {figures['start_band']}, not band {band} whose curve set "
                         f"the data rate, so C1 started at {figures['vc1_start_v']:.3f} V, not {c1_target:.3f} V")


if __name__ == "__main__":
    main()
