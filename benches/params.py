#!/usr/bin/env python3
"""Lane parameters from the block decks at the signoff corner, written to params.json."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import decks, spice  # noqa: E402


def figures(params, report):
    main = params.pulse_at(params.temp_c, params.vdd_v)
    row = main.cursors_v[main.phases_ui.index(0.0)]
    out = {
        "main_cursor_mv": row[main.precursors] * 1e3,
        "precursor_mv": row[main.precursors - 1] * 1e3,
        "post1_mv": row[main.precursors + 1] * 1e3,
        "post2_mv": row[main.precursors + 2] * 1e3,
        "last_cursor_mv": row[-1] * 1e3,
        "tap_step_mv": params.tap_step_v * 1e3,
        "thr_step_mv": params.thr_step_v * 1e3,
        "thr_zero_mv": params.thr_zero_v * 1e3,
        "noise_mv_rms": params.noise_v_rms * 1e3,
        "i_pd_up_ua": params.i_pd_up_a * 1e6,
        "i_pd_dn_ua": params.i_pd_dn_a * 1e6,
        "i_fd_up_ua": params.i_fd_up_a * 1e6,
        "i_fd_dn_ua": params.i_fd_dn_a * 1e6,
        "r_kohm": params.r_ohm / 1e3,
        "c1_pf": params.c1_f * 1e12,
        "c2_pf": params.c2_f * 1e12,
        "narrow_lo_v": params.narrow_v[0],
        "narrow_hi_v": params.narrow_v[1],
        "wide_lo_v": params.wide_v[0],
        "wide_hi_v": params.wide_v[1],
        "preset_v": params.preset_v,
        "fd_window_lo_ps": params.fd_window_s[0] * 1e12,
        "fd_window_hi_ps": params.fd_window_s[1] * 1e12,
        "dbuf_delay_ps": params.dbuf_delay_s * 1e12,
        "pulse_conditions": len(params.pulse),
    }
    for error, pull in params.fd_pull_per_kbit.items():
        out[f"fd_pull_{'p' if error > 0 else 'm'}{abs(error) * 100:02.0f}_per_kbit"] = pull
    for key in ("i_pd_up_a", "i_pd_dn_a", "i_fd_up_a", "i_fd_dn_a"):
        out[f"{key[:-2]}_spread_pct"] = report[f"{key}_spread"] * 100
    out["ck0_minus_peak_ps"] = max(report["ck0_minus_peak_s"].values(), key=abs) * 1e12
    out["deck_cpu_s"] = sum(report["cpu_s"].values())
    out["wall_s"] = report["wall_s"]
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/runs/params"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    ramp = os.environ.get("PARAMS_RAMP", "0") == "1"
    workers = int(os.environ.get("PARAMS_WORKERS", "4"))
    report = {}
    params = decks.measure(folder, corner, temp_c, vdd, ramp=ramp, workers=workers, report=report)
    params.to_json(folder / "params.json")
    for name, seconds in sorted(report["cpu_s"].items()):
        print(f"{name}: {seconds:.1f} CPU s", file=sys.stderr)
    for name, value in figures(params, report).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, FileNotFoundError, spice.SimulationError) as exc:
        print(f"params: {exc}", file=sys.stderr)
        sys.exit(1)
