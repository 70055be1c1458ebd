#!/usr/bin/env python3
"""The model at the bench's corner: band search and lock, training with the BER estimate, the ramp."""

import contextlib
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import bringup  # noqa: E402
from benches.logic import harness  # noqa: E402
from model import decks, eye, loop  # noqa: E402

# acquisition: the run stops 2 us after lock, or at twice the row's 40 us
ACQUIRE_CASES = {"p10": 0.10, "m10": -0.10}
ACQUIRE_SCENARIO = {"stop_on": "lock", "hold_s": 2e-6, "stop_s": 80e-6, "seed": 1, "trace_every": 1024}

# training: the run ends 20 us after Track begins, so the tap and threshold have settled and dithered
TRAIN_SCENARIO = {"data_rate_error": 0.0, "seed": 1, "stop_on": "track", "hold_s": 20e-6, "stop_s": 200e-6,
                  "trace_every": 64}
# random jitter of the data edges, the loop model's own default; the bang-bang dither comes from the run
RANDOM_JITTER_S = 8e-12
CODE_TOP = 63

# ramp: by default train at 27 C, then 27 to 105 to -40 C in 3 ms, the supply stepping midway
TRAIN_C = 27.0
HOT_C, COLD_C = 105.0, -40.0
RAMP_S = 3e-3
SETTLE_S = 20e-6        # in Track before the ramp starts
STEP_EDGE_S = 10e-9     # make targets run 0 and 1 us as well
RAMP_BITS = 3.75e6
# With RAMP_START_C at an end (-40 or 105) the logic locks there and the ramp crosses to the other
# end. RAMP_C1_EDGE (low or high) sets the data rate so that C1 locks this far inside that edge of
# the narrow window, in the trained band held by the override register: mid-ladder the search
# would keep the next band up, where C1 sits lower in the window.
C1_INSIDE_V = 0.02
ADDR_OVERRIDE = 2
EDGES = ("none", "low", "high")


# Options

def options(environ):
    """(start temperature, narrow-window edge, supply step's edge in s) from RAMP_START_C,
    RAMP_C1_EDGE and RAMP_STEP_EDGE_S."""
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

    raw = environ.get("RAMP_STEP_EDGE_S", f"{STEP_EDGE_S:g}")
    try:
        step_edge_s = float(raw)
    except ValueError:
        raise ValueError(f"RAMP_STEP_EDGE_S={raw!r} is not a number") from None
    if not 0 <= step_edge_s < RAMP_S / 2:
        raise ValueError(f"RAMP_STEP_EDGE_S={raw!r}: the supply step's edge lies from 0 to under "
                         f"{RAMP_S / 2:g} s, so that it ends inside the ramp")
    return start_c, edge, step_edge_s


# Acquisition

def acquisition_figures(records, stop_s=ACQUIRE_SCENARIO["stop_s"]):
    """Figures of the runs from each data offset, and the cases that did not lock.

    lock_time_us is the worse case's time; where a case did not lock it is the time-out it reached,
    so the row fails on its figure.
    """
    figures, locked, unlocked = {}, [], []
    for name, record in records.items():
        searching = [d for d in record["dwells"] if d["state"] in ("coarse", "fine")]
        figures[f"search_steps_{name}"] = len(searching)
        figures[f"longest_dwell_{name}_us"] = max((d["length_us"] for d in searching), default=0.0)
        if record["lock_time_us"] is None:
            unlocked.append(name)
            continue
        figures[f"lock_time_{name}_us"] = record["lock_time_us"]
        figures[f"band_{name}"] = record["final"]["band"]
        figures[f"cal_fail_{name}"] = int(record["final"]["cal_fail"])
        locked.append(record["lock_time_us"])
    if not records:
        raise ValueError("no acquisition runs")
    figures["locked_cases"] = len(locked)
    figures["lock_time_us"] = stop_s * 1e6 if unlocked else max(locked)
    return figures, unlocked


# Training

def handover(params, record):
    """What the transistor lane starts from: the logic's band and codes, C1's mean in Track."""
    final = record["final"]
    return {"band": final["band"], "tap": abs(final["tap"]), "tap_sign": int(final["tap"] < 0),
            "thr": final["thr"], "vc1_v": record["vc1_track_mean_v"],
            "phase_ui": record["phase_track_mean_ui"], "dither_pp_ui": record["phase_track_pp_ui"],
            "ring_hz": params.bands.freq(final["band"], record["vc1_track_mean_v"], params.temp_c, params.vdd_v),
            "cal_fail": int(final["cal_fail"])}


def eye_figures(params, start):
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    tap_v = eye.tap_value(start["tap"], start["tap_sign"], params.tap_step_v)
    phase = start["phase_ui"]
    window = eye.aperture_window(phase, *params.aperture_s)
    jitter = eye.Jitter(RANDOM_JITTER_S / eye.UI_S, start["dither_pp_ui"])
    rate = eye.error_rate(pulse, tap_v, phase, params.noise_v_rms, jitter)
    aperture_eye, _ = eye.eye_worst(pulse, tap_v, window)
    return {"ber_log10": rate.log10_ber, "ber_floored": int(rate.floored),
            "eye_edge_mv": eye.eye_prbs7(pulse, tap_v, phase) * 1e3, "eye_aperture_mv": aperture_eye * 1e3,
            "noise_mv_rms": params.noise_v_rms * 1e3, "random_jitter_ps_rms": RANDOM_JITTER_S * 1e12,
            "dither_pp_ui": start["dither_pp_ui"]}


def training_figures(params, record, start):
    figures = {"band": start["band"], "tap_signed": -start["tap"] if start["tap_sign"] else start["tap"],
               "thr": start["thr"], "tap_room": CODE_TOP - start["tap"],
               "thr_room_top": CODE_TOP - start["thr"], "thr_room_bottom": start["thr"],
               "cal_fail": start["cal_fail"], "vc1_v": start["vc1_v"], "track_time_us": record["track_time_us"],
               "phase_ui": start["phase_ui"]}
    figures.update(eye_figures(params, start))
    return figures


# Ramp

def schedule(vdd, start_c=TRAIN_C, step_edge_s=STEP_EDGE_S):
    """[time from Track, temperature, supply] corners of the ramp, with the supply step midway to
    the supply that the ramp's decks take (down at tt and ff, up at 1.71 V)."""
    stepped = decks.stepped_supply(vdd)
    if start_c == TRAIN_C:
        rate = (HOT_C - TRAIN_C + HOT_C - COLD_C) / RAMP_S
        t_hot = SETTLE_S + (HOT_C - TRAIN_C) / rate
        t_mid = SETTLE_S + RAMP_S / 2
        temp_mid = HOT_C - (t_mid - t_hot) * rate
        return [[0.0, TRAIN_C, vdd], [SETTLE_S, TRAIN_C, vdd], [t_hot, HOT_C, vdd], [t_mid, temp_mid, vdd],
                [t_mid + max(step_edge_s, 1e-12), temp_mid - step_edge_s * rate, stepped],
                [SETTLE_S + RAMP_S, COLD_C, stepped]]

    # from one end straight to the other
    end_c = COLD_C if start_c == HOT_C else HOT_C
    rate = (end_c - start_c) / RAMP_S
    t_mid = SETTLE_S + RAMP_S / 2
    temp_mid = start_c + (t_mid - SETTLE_S) * rate
    return [[0.0, start_c, vdd], [SETTLE_S, start_c, vdd], [t_mid, temp_mid, vdd],
            [t_mid + max(step_edge_s, 1e-12), temp_mid + step_edge_s * rate, stepped],
            [SETTLE_S + RAMP_S, end_c, stepped]]


def check_reach(params, points):
    """Raise ValueError where the schedule leaves the temperatures and supplies that the ramp's
    pulse responses and band curves span, since the model holds a figure at its grid's end there."""
    def inside(x, grid):
        return min(grid) - 1e-9 <= x <= max(grid) + 1e-9

    spans = {"pulse responses": ([p.temp_c for p in params.pulse], [p.vdd_v for p in params.pulse]),
             "band curves": (params.bands.temps_c, params.bands.vdds_v)}
    for name, (temps, vdds) in spans.items():
        for _, temp_c, vdd in points:
            if not (inside(temp_c, temps) and inside(vdd, vdds)):
                raise ValueError(f"the ramp reaches {temp_c:g} C, {vdd:g} V, outside the {name}' "
                                 f"{min(temps):g} to {max(temps):g} C and {min(vdds):g} to {max(vdds):g} V")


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


def ramp_figures(record, params, start_c, error, step_edge_s, c1_target):
    """The ramp's figures, each named ramp_ so that none meets a training figure of the same name."""
    figures = harness.since_origin(record)
    figures.update({
        "peak_phase_error_ui": record["peak_phase_error_ui"],
        "cal_fail": int(record["final"]["cal_fail"]),
        "step_edge_ns": step_edge_s * 1e9,
        "random_jitter_ps_rms": RANDOM_JITTER_S * 1e12,
        "noise_mv_rms": params.noise_v_rms * 1e3,
        "start_c": start_c,
        "data_rate_error_pct": error * 100,
    })
    figures.update(c1_figures(record))
    if c1_target is not None:
        figures["c1_target_v"] = c1_target
    return {f"ramp_{name}": value for name, value in figures.items()}


def log_ramp_decks(band, params, report):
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


# Bench

def add_figures(figures, more):
    """Appends more to figures; a name printed twice would leave signoff one of two values."""
    twice = sorted(set(figures) & set(more))
    if twice:
        raise ValueError(f"figures named twice: {', '.join(twice)}")
    figures.update(more)


@contextlib.contextmanager
def step(steps, label):
    """Records a step's wall time and CPU seconds (this process and its waited-for children)."""
    started, cpu_before = time.monotonic(), bringup.cpu_seconds()
    yield
    steps.append((label, time.monotonic() - started, bringup.cpu_seconds() - cpu_before))


def log_steps(steps):
    for label, wall_s, cpu_s in steps:
        bringup.log(f"{label}: {wall_s:.0f} s, {cpu_s:.0f} CPU s")


def main():
    try:
        start_c, c1_edge, step_edge_s = options(os.environ)
    except ValueError as exc:
        raise SystemExit(f"model: {exc}") from None
    folder = bringup.run_folder("model")
    corner, _, vdd = bringup.corner()
    try:
        decks.stepped_supply(vdd)
    except decks.DeckError as exc:
        raise SystemExit(f"model: {exc}") from None
    figures, steps = {}, []

    # acquisition's decks, then band search and lock from both offsets side by side. The tap and
    # threshold decks belong here, because each run goes on 2 us past lock into Train, where the LMS
    # moves both codes and the loop model reads both steps.
    with step(steps, "acquisition decks"):
        params, params_json = bringup.corner_params(folder, aperture=False, label="acquisition decks")
    with step(steps, "acquisition"):
        records = bringup.closed_loop({name: dict(ACQUIRE_SCENARIO, data_rate_error=error)
                                       for name, error in ACQUIRE_CASES.items()}, params_json, folder)
    for name, record in records.items():
        for k, dwell in enumerate(record["dwells"]):
            bringup.log(f"{name} dwell {k}: {dwell['state']} band {dwell['band']} {dwell['length_us']:.2f} us")
    acquired, unlocked = acquisition_figures(records)
    add_figures(figures, acquired)
    if unlocked:
        for name in unlocked:
            bringup.log(f"{name}: no lock within {ACQUIRE_SCENARIO['stop_s'] * 1e6:.0f} us")
        bringup.log(f"training and the ramp were not run, because {' and '.join(unlocked)} did not lock")
        log_steps(steps)
        bringup.print_figures(figures)
        return

    # the rest of the deck set, then training
    with step(steps, "training decks"):
        report, cpu_before = {}, bringup.cpu_seconds()
        params = decks.measure_aperture(folder / "decks", params, report=report)
        params.to_json(params_json)
        bringup.log_decks(f"training decks at {corner}", report["cpu_s"], report["wall_s"],
                          bringup.cpu_seconds() - cpu_before)
    with step(steps, "training"):
        record = bringup.closed_loop({"train": TRAIN_SCENARIO}, params_json, folder)["train"]
    if record["track_time_us"] is None:
        log_steps(steps)
        bringup.print_figures(figures)
        raise SystemExit(f"model: the logic never reached Track in {TRAIN_SCENARIO['stop_s'] * 1e6:.0f} us of "
                         "training, so there is no start to hand over and no band for the ramp")
    start = handover(params, record)
    (folder / "handover.json").write_text(json.dumps(start, indent=1))
    add_figures(figures, training_figures(params, record, start))

    # the ramp's condition decks around the trained band, then the ramp
    band = start["band"]
    with step(steps, "ramp decks"):
        report = {}
        ramp_params = decks.ramp_params(folder / "ramp_decks", params, band, report=report)
        ramp_json = folder / "params_ramp.json"
        ramp_params.to_json(ramp_json)
        (folder / "ramp_decks" / "cpu_s.json").write_text(json.dumps(report, indent=1))
        log_ramp_decks(band, ramp_params, report)
    c1_target, error = (None, 0.0) if c1_edge == "none" else data_rate_for(ramp_params, band, c1_edge, start_c, vdd)
    if c1_target is not None:
        bringup.log(f"data {error:+.4%} puts band {band} at {c1_target:.3f} V on C1 at {start_c:g} C, {vdd:g} V")
    points = schedule(vdd, start_c, step_edge_s)
    try:
        check_reach(ramp_params, points)
    except ValueError as exc:
        raise SystemExit(f"model: {exc}") from None
    scenario = {"data_rate_error": error, "seed": 1, "temp_c": start_c, "vdd": vdd, "schedule": points,
                "schedule_from": "track", "stop_on": "track", "hold_s": run_hold(points, error),
                "trace_every": 4096}
    if c1_target is not None:
        scenario["setup_writes"] = [[ADDR_OVERRIDE, 1 | band << 8]]
    with step(steps, "ramp"):
        record = bringup.closed_loop({"ramp": scenario}, ramp_json, folder)["ramp"]
    if record["track_time_us"] is None or record["at_origin"] is None:
        log_steps(steps)
        bringup.print_figures(figures)
        raise SystemExit(f"model: the logic never reached Track at {start_c:g} C in the ramp's run")
    ramped = ramp_figures(record, ramp_params, start_c, error, step_edge_s, c1_target)
    add_figures(figures, ramped)
    log_steps(steps)
    bringup.print_figures(figures)

    # the case shows nothing when the search kept another band, since C1 then locked elsewhere
    if c1_target is not None and ramped["ramp_start_band"] != band:
        raise SystemExit(f"model: the ramp's logic locked in band {ramped['ramp_start_band']}, not band {band} "
                         f"whose curve set the data rate, so C1 started at {ramped['ramp_vc1_start_v']:.3f} V, "
                         f"not {c1_target:.3f} V")


if __name__ == "__main__":
    main()
