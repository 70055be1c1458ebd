#!/usr/bin/env python3
"""VCO drift at a fixed V(C1) with the bias block as reference: temperature, supply and both."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, spice, vco_decks  # noqa: E402

TARGET_HZ = 625e6
VCTRL_V = 0.9
STEP = 0.05
TEMPS_C = (-40.0, 27.0, 105.0)
WORKERS = 2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/runs/vco_drift"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # the band that holds the target at the corner's own temperature and supply
    corner = vco_decks.band_curves(folder / "corner", [temp], [vdd], vctrl_v=[VCTRL_V], workers=1)
    at_mid = {b: corner.freq_hz[0][0][k][0] for k, b in enumerate(corner.bands)}
    band = measure.holding_band(at_mid, TARGET_HZ)

    # that band and its neighbours over the temperature ends and the stepped supply
    bands = [b for b in (band - 1, band, band + 1) if b in at_mid]
    supplies = [vdd * (1 - STEP), vdd, vdd * (1 + STEP)]
    curves = vco_decks.band_curves(folder / "drift", TEMPS_C, supplies, bands, [VCTRL_V], workers=WORKERS)

    figures = {"hold_band": band, "ring_mhz": at_mid[band] / 1e6}
    figures.update(measure.vco_drift(curves, vdd, VCTRL_V, STEP, *TEMPS_C))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, FileNotFoundError, RuntimeError, spice.SimulationError) as exc:
        print(f"vco_drift: {exc}", file=sys.stderr)
        sys.exit(1)
