"""Writes params_tt.json, the stand-in parameters for unit tests of the model and the logic bench.

The figures are the first-cut tt figures of the block benches, typed in; the pulse is a spline
through the summer's cursors and the band curves a straight-line fit of the vco bench.
    python tests/cases/make_params_tt.py
"""

from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model.params import BandCurves, LaneParams, PulseResponse

# summer cursors at tt, tap off (V)
TAU = [-3, -2, -1, 0, 1, 2, 3, 4, 5]
CURSORS = [0, 0, 0.012, 0.243, -0.017, -0.006, -0.002, 0, 0]
PRECURSORS, POSTCURSORS = 1, 4

VCTRL = [0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35]
TEMPS = [-40.0, 27.0, 105.0]
VDDS = [1.71, 1.8, 1.89]


def ring_hz(band, vc1, temp, vdd):
    return (500e6 + 45e6 * band) * (1 + 0.4 * (vc1 - 0.9)) * (1 - 0.0004 * (temp - 27)) * (1 + 0.1 * (vdd - 1.8))


def main():
    shape = CubicSpline(TAU, CURSORS)
    phases = [round(float(x), 4) for x in np.arange(-0.5, 0.5001, 1 / 16)]
    cursors = [[float(shape(k + p)) for k in range(-PRECURSORS, POSTCURSORS + 1)] for p in phases]
    pulse = PulseResponse(phases_ui=phases, precursors=PRECURSORS, cursors_v=cursors, temp_c=27.0, vdd_v=1.8)
    freq = [[[[ring_hz(b, v, t, s) for v in VCTRL] for b in range(8)] for s in VDDS] for t in TEMPS]
    params = LaneParams(
        corner="tt", temp_c=27.0, vdd_v=1.8, pulse=[pulse],
        tap_step_v=3.41e-3, thr_step_v=4.1e-3, thr_zero_v=0.0, noise_v_rms=2e-3,
        i_pd_up_a=14.89e-6, i_pd_dn_a=15.01e-6, i_fd_up_a=39.7e-6, i_fd_dn_a=40.0e-6,
        r_ohm=4000.0, c1_f=20e-12, c2_f=0.15e-12,
        narrow_v=(0.743, 1.054), wide_v=(0.427, 1.358), preset_v=0.9,
        bands=BandCurves(bands=list(range(8)), vctrl_v=VCTRL, temps_c=TEMPS, vdds_v=VDDS, freq_hz=freq),
        fd_pull_per_kbit={0.05: 45.6, 0.2: 61.0, -0.05: -49.4, -0.2: -68.5},
        fd_window_s=(-375e-12, 325e-12), dbuf_delay_s=206e-12,
        sources={"all": "stand-in for unit tests, written by tests/cases/make_params_tt.py"})
    params.to_json(Path(__file__).with_name("params_tt.json"))


if __name__ == "__main__":
    main()
