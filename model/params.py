"""Lane parameters that the model takes from the block decks at one corner."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

# The edges' lead: how far ck2 and ck6 come before a quarter period after ck0 and ck4 (s). The
# edge slicers watch the CTLE output, which leads the summer, so the lead puts the data samples
# later, toward the summer's peak. The lane's clock buffers make it from their unequal loads, so it
# scales with the buffers' delay: 61, 71 and 55 ps at tt, ss and ff, and 81 ps at ss, -40 C and
# 1.71 V, past the lead row's 75 ps, on the drawn VCO with its trims (design failures, Clock trims
# on the drawn ring). The model must sample where the lane does. On the loop model the worst
# corner's eye over the aperture grows with the lead up to 130 ps (258 mV at ff with 60 ps, 279 mV
# with 130 ps; make edge-lead), which a lead of buffer delay cannot give at every corner; a trim on
# ck2 that shortened the lead by a tenth cost the lane's odd eye at ss_lowrc.
EDGE_LEAD_S = 60e-12


@dataclass
class BandCurves:
    """Ring frequency f(band, V(C1)) on a grid of temperature and supply; frequency in Hz at half rate."""

    bands: list
    vctrl_v: list
    temps_c: list
    vdds_v: list
    freq_hz: list  # [temp][vdd][band][vctrl]

    def freq(self, band, vc1, temp_c, vdd):
        """Linear interpolation in V(C1), temperature and supply; held at the grid's ends."""
        table = np.asarray(self.freq_hz, dtype=float)
        if band not in self.bands:
            raise ValueError(f"band {band} is not in the curves")
        b = self.bands.index(band)
        row = _interp_axis(table[:, :, b, :], self.temps_c, temp_c, axis=0)
        row = _interp_axis(row, self.vdds_v, vdd, axis=0)
        return float(np.interp(vc1, self.vctrl_v, row))


def _interp_axis(table, grid, x, axis):
    grid = np.asarray(grid, dtype=float)
    if len(grid) == 1:
        return np.take(table, 0, axis=axis)
    x = min(max(x, grid[0]), grid[-1])
    k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2))
    w = (x - grid[k]) / (grid[k + 1] - grid[k])
    return (1 - w) * np.take(table, k, axis=axis) + w * np.take(table, k + 1, axis=axis)


@dataclass
class PulseResponse:
    """Summer output (differential, V) for a single 1 bit of the transmitter, tap off.

    cursors_v[p][k] is the response at sampling phase phases_ui[p] (UI from the main cursor's
    reference instant) and cursor k - precursors; row p = phases_ui.index(0.0) holds the
    reference sampling instant. A 0 bit gives the negative of a 1 bit's response. cursors_v is a
    bit decided on the even summer, cursors_odd_v (same layout, same reference instant) one decided
    on the odd summer; None where the deck gave only the first.
    """

    phases_ui: list
    precursors: int
    cursors_v: list
    temp_c: float
    vdd_v: float
    cursors_odd_v: list = None

    def at(self, phase_ui):
        table = np.asarray(self.cursors_v, dtype=float)
        return np.array([np.interp(phase_ui, self.phases_ui, table[:, k]) for k in range(table.shape[1])])


@dataclass
class ConditionFigures:
    """Signal path and pump figures at one temperature and supply other than the corner's own."""

    temp_c: float
    vdd_v: float
    tap_step_v: float
    thr_step_v: float
    thr_zero_v: float
    noise_v_rms: float
    i_pd_up_a: float
    i_pd_dn_a: float
    i_fd_up_a: float
    i_fd_dn_a: float


# the LaneParams figures that ConditionFigures carries to other conditions
CONDITION_FIGURES = tuple(name for name in ConditionFigures.__dataclass_fields__ if name not in ("temp_c", "vdd_v"))


@dataclass
class LaneParams:
    corner: str
    temp_c: float
    vdd_v: float
    # signal path at the corner's own temperature and supply; more conditions for the ramp
    pulse: list                       # of PulseResponse
    tap_step_v: float                 # summer output per tap code, at a full decision
    thr_step_v: float                 # error threshold per code, referred to the summer output
    thr_zero_v: float                 # threshold at code 0, referred to the summer output
    noise_v_rms: float                # front end's noise at the summer output
    # pump and filter
    i_pd_up_a: float
    i_pd_dn_a: float
    i_fd_up_a: float
    i_fd_dn_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    narrow_v: tuple
    wide_v: tuple
    preset_v: float
    # ring
    bands: BandCurves
    # frequency detector
    fd_pull_per_kbit: dict            # data rate error (e.g. 0.05) -> net up events per 1000 bits
    fd_window_s: tuple                # silent window of edge arrival against ck2, dbuf included
    dbuf_delay_s: float
    sources: dict = field(default_factory=dict)   # figure -> deck that made it
    # from the transmitter's bit start to the even summer's peak, at the corner's own conditions
    summer_peak_delay_s: float = None
    # the window about the sampling edge that holds 80% of the slicer's weight, from its bench
    aperture_s: tuple = None
    # the summer's lag behind the CTLE output, which the edge slicers sample
    summer_lag_s: float = 0.0
    # the same figures at the other conditions of the pulse responses; the corner's own are above
    condition_figures: list = None    # of ConditionFigures

    def pulse_at(self, temp_c, vdd):
        """Pulse response nearest the given temperature and supply (the ramp interpolates between two)."""
        return min(self.pulse, key=lambda p: (abs(p.temp_c - temp_c), abs(p.vdd_v - vdd)))

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no parameter file {path}")
        try:
            raw = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise ValueError(f"{path}: not JSON ({exc})") from None
        try:
            raw["pulse"] = [PulseResponse(**p) for p in raw["pulse"]]
            raw["bands"] = BandCurves(**raw["bands"])
            if raw.get("condition_figures") is not None:
                raw["condition_figures"] = [ConditionFigures(**c) for c in raw["condition_figures"]]
            raw["fd_pull_per_kbit"] = {float(k): float(v) for k, v in raw["fd_pull_per_kbit"].items()}
            for key in ("narrow_v", "wide_v", "fd_window_s", "aperture_s"):
                if raw.get(key) is not None:
                    raw[key] = tuple(raw[key])
            return cls(**raw)
        except (KeyError, TypeError) as exc:
            raise ValueError(f"{path}: missing or unknown parameter ({exc})") from None
