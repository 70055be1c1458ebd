#!/usr/bin/env python3
"""The summer's eye over the slicer's aperture against the edges' lead, on the loop model."""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402
from model.loop import Controls, LoopModel  # noqa: E402
from model.params import LaneParams  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LEADS_S = tuple(k * 10e-12 for k in range(-4, 25))
SETTLE_WORDS = 400
MEASURED_WORDS = 2000
TAP_ROUNDS = 3


def locked_phase(params, start, lead_s, tap, tap_sign, seed=3):
    """Mean data sampling phase (UI) of the loop model locked at the start's band and C1, in Track."""
    model = LoopModel(params, band=start["band"], vc1=start["vc1_v"], edge_lead_s=lead_s, seed=seed)
    controls = Controls(band=start["band"], fd_en=True, tap=tap, tap_sign=tap_sign, thr=start["thr"])
    phases = []
    for k in range(SETTLE_WORDS + MEASURED_WORDS):
        out = model.step_word(controls)
        if k >= SETTLE_WORDS and not math.isnan(out.phase_error_ui):
            phases.append(out.phase_error_ui)
    if len(phases) < MEASURED_WORDS // 2:
        raise ValueError(f"only {len(phases)} words with data after settling")
    return float(np.mean(phases))


def aperture_eye(params, start, lead_s):
    """(phase UI, signed tap code, eye V) at one lead: where the loop settles, with the tap that
    cancels the first post-cursor there (as LMS trains it), the worst eye over the aperture."""
    if params.aperture_s is None:
        raise ValueError("the parameters hold no slicer aperture")
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    tap, sign = start["tap"], start["tap_sign"]
    for _ in range(TAP_ROUNDS):
        phase = locked_phase(params, start, lead_s, tap, sign)
        best = eye.tap_code(eye.optimal_tap_value(pulse, phase), params.tap_step_v)
        if best == (tap, sign):
            break
        tap, sign = best
    tap_v = eye.tap_value(tap, sign, params.tap_step_v)
    height, _ = eye.eye_worst(pulse, tap_v, eye.aperture_window(phase, *params.aperture_s))
    return phase, -tap if sign else tap, height


def best_lead(leads_s, eyes_v):
    """(lead, eye) whose worst eye over the corners is highest; eyes_v maps a corner to one eye a
    lead. A tie goes to the smaller lead."""
    leads = np.asarray(leads_s, dtype=float)
    if leads.ndim != 1 or len(leads) == 0 or not np.all(np.isfinite(leads)):
        raise ValueError("no leads, or a lead that is not finite")
    if not eyes_v:
        raise ValueError("no corners")
    table = np.array([np.asarray(v, dtype=float) for v in eyes_v.values()])
    if table.shape != (len(eyes_v), len(leads)) or not np.all(np.isfinite(table)):
        raise ValueError(f"each corner needs one finite eye for each of the {len(leads)} leads")
    worst = table.min(axis=0)
    top = worst.max()
    k = min(np.nonzero(worst == top)[0], key=lambda i: leads[i])
    return float(leads[k]), float(top)


def corner_inputs(folder):
    """Parameters and hand-over of one corner's model run folder."""
    folder = Path(folder)
    handover = folder / "handover.json"
    if not handover.is_file():
        raise FileNotFoundError(f"no hand-over {handover}")
    try:
        start = json.loads(handover.read_text())
        start = {key: start[key] for key in ("band", "vc1_v", "tap", "tap_sign", "thr")}
    except (json.JSONDecodeError, KeyError) as exc:
        raise ValueError(f"{handover}: not a hand-over ({exc})") from None
    return LaneParams.from_json(folder / "params.json"), start


def main(argv):
    if len(argv) != 2:
        raise ValueError("give the folder that holds a model run's tt, ss and ff folders")
    run = Path(argv[1])
    eyes = {}
    for corner in CORNERS:
        params, start = corner_inputs(run / corner)
        eyes[corner] = []
        for lead in LEADS_S:
            phase, tap, height = aperture_eye(params, start, lead)
            eyes[corner].append(height)
            print(f"{corner} lead {lead * 1e12:4.0f} ps: phase {phase:+.3f} UI, tap {tap:+d}, "
                  f"eye over the aperture {height * 1e3:.1f} mV", flush=True)
    lead, height = best_lead(LEADS_S, eyes)
    print(f"best_lead_ps = {lead * 1e12:.0f}")
    print(f"best_lead_worst_eye_mv = {height * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, FileNotFoundError) as exc:
        print(f"edge_lead: {exc}", file=sys.stderr)
        sys.exit(1)
