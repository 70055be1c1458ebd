#!/usr/bin/env python3
"""Training on the model at the bench's corner: codes, their room, the statistical eye and BER."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import bringup  # noqa: E402
from model import decks, eye  # noqa: E402

# random jitter of the data edges, the loop model's own default; the bang-bang dither comes from the run
RANDOM_JITTER_S = 8e-12
# the run ends 20 us after Track begins, so the tap and threshold have settled and dithered
SCENARIO = {"data_rate_error": 0.0, "seed": 1, "stop_on": "track", "hold_s": 20e-6, "stop_s": 200e-6,
            "trace_every": 64}
CODE_TOP = 63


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


def main():
    folder = bringup.run_folder("train")
    params, params_json = bringup.corner_params(folder, fd_errors=decks.FD_ERRORS_NOMINAL)
    record = bringup.closed_loop({"train": SCENARIO}, params_json, folder)["train"]
    if record["track_time_us"] is None:
        raise SystemExit(f"train: the logic never reached Track in {SCENARIO['stop_s'] * 1e6:.0f} us")
    start = handover(params, record)
    (folder / "handover.json").write_text(json.dumps(start, indent=1))
    figures = {"band": start["band"], "tap_signed": -start["tap"] if start["tap_sign"] else start["tap"],
               "thr": start["thr"], "tap_room": CODE_TOP - start["tap"],
               "thr_room_top": CODE_TOP - start["thr"], "thr_room_bottom": start["thr"],
               "cal_fail": start["cal_fail"], "vc1_v": start["vc1_v"], "track_time_us": record["track_time_us"],
               "phase_ui": start["phase_ui"]}
    figures.update(eye_figures(params, start))
    bringup.print_figures(figures)


if __name__ == "__main__":
    main()
