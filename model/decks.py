"""Short block decks at the bench's corner, and the lane parameters read from them."""

import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from model import channel, prbs, spice
from model import measure as waveform
from model.params import CONDITION_FIGURES, BandCurves, ConditionFigures, LaneParams, PulseResponse

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

UI = 800e-12
PERIOD = 2 * UI
TX_SWING = 0.4          # each side, behind 50 ohm: 1.6 Vppd open, 800 mVppd into 100 ohm
TX_EDGE = 80e-12 / 0.6  # 20 to 80% in 80 ps with linear edges
CLOCK_EDGE = 60e-12
CLOCK_OHM = 50

# pulse response
PHASES_UI = [k / 16 for k in range(-8, 9)]
PRECURSORS = 1
POSTCURSORS = 6
# The transmitter holds 0 V differential for the operating point, so the coupling capacitors start
# at the pattern's mean, and then sends zeros; the lone 1 follows LEAD_ZEROS bits later, so the
# summers sit at their zeros level and every slicer decides 0 before and after it in both copies.
ZEROS_START = 0.2e-9
LEAD_ZEROS = 8
# Where the even summer's peak falls against the channel's own pulse peak at the pads (the CTLE's
# peaking makes it early), measured at tt; the deck puts a ck0 edge at the predicted peak so that
# the slicers' kickback falls where the lane's would, and reports how far off it landed.
PEAK_SHIFT = -44e-12
MARGIN_UI = 1.0

RAMP_TEMPS = (27.0, -40.0, 105.0)
# The ramp's supply steps by RAMP_STEP_V midway, down from a supply above RAMP_STEP_DOWN_ABOVE_V
# and up from one below it, so from each corner it stays within the specification's SUPPLY_RANGE_V.
RAMP_STEP_V = 0.09
RAMP_STEP_DOWN_ABOVE_V = 1.75
SUPPLY_RANGE_V = (1.71, 1.89)

# tap and threshold
TAP_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
THR_CODES = (0, 16, 32)
SUMMER_INPUT_CM = 1.3   # CTLE output common mode, as the dfe_summer bench takes it
THR_WINDOW_V = (-0.2, 0.8)   # first search window at the summer input, all codes
THR_LEVELS = 20
# A third round of 0.5 mV steps lost the trip: it moves by several mV with the staircase's step size,
# as the error slicer kicks back into the threshold lines. Two rounds resolve it to about 3 mV.
THR_ROUNDS = 2
THR_LEAD_CYCLES = 2

# noise
NOISE_BAND = (1e6, 5e9)

# pump and filter
PUMP_VCTRL = (0.6, 0.9, 1.2)
PUMP_STATES = ("idle", "up", "dn", "fup", "fdn")
PUMP_START = (0.0, 20e-9, 50e-9, 80e-9, 110e-9)
PUMP_SPAN = 20e-9
VCTRL_LOAD_F = 60e-15   # the VCO's tuning gate (about 50 fF) and the lane's 10 fF of wire


def _window_ramp():
    """Vctrl corners (s, V) and, for each window, the spans in which its low and high edges trip.

    Every ramp runs at 0.3 mV/ns from 0.9 V out through one edge, so C1 lags Vctrl by a steady
    24 mV and the comparators see a slow overdrive.
    """
    rate = 0.3e6
    corners = [(0.0, 0.9), (0.2e-6, 0.9)]
    spans = {}

    def ramp(to):
        t, v = corners[-1]
        corners.append((t + abs(to - v) / rate, to))
        return (t, corners[-1][0])

    def back(settle):
        t, _ = corners[-1]
        corners.append((t + 0.1e-6, 0.9))
        corners.append((t + 0.1e-6 + settle, 0.9))

    high = ramp(1.25)
    back(0.1e-6)
    low = ramp(0.6)
    back(0.3e-6)
    spans["narrow_v"] = (low, high)
    high = ramp(1.55)
    back(0.1e-6)
    low = ramp(0.3)
    spans["wide_v"] = (low, high)
    return corners, spans


WINDOW_RAMP, WINDOW_SEGMENTS = _window_ramp()
FILTER_SWEEP = (1e4, 3e9)

# ring
BAND_VCTRL = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)

# frequency detector
FD_ERRORS = (0.05, -0.05, 0.2, -0.2)
# Benches whose data come at the nominal rate search down from band 7, so the ring runs up to 20%
# fast and at most a band step (9%) slow: they need no deck at +20%, and past +5% the loop model
# holds the +5% weight (0.99 to 1.01 of the ideal detector at tt, ss and ff in the fresh-clone CI
# run of 2026-12-21, 01:33 UTC, against 0.81 to 0.95 at +20%).
FD_ERRORS_NOMINAL = (0.05, -0.05, -0.2)
# half the fd_pull bench's 254 bits: the net pull at +-5% and +-20% still counts 6 to 9 events
FD_BITS = 127
FD_SKIP = 6e-9
# the DQFD fires over a band of offsets as narrow as 60 to 100 ps at ss, beyond which it falls
# silent again a UI on, so the scan steps no more than 50 ps
DQFD_STEP = 50e-12
DQFD_FINE = 25e-12
DQFD_REACH = 40
# The scan starts at the edge of the detector's budget (silent for data edges within +-300 ps of the
# lock point, architecture, Budgets); the window's edges lay 0 to 100 ps further out at tt, ss and ff
# in the fresh-clone CI run of 2026-12-21. A start that fires walks in. A start beyond the firing
# band would read an edge about a UI out, and the loop model's check of the window (under one UI)
# refuses that.
DQFD_START = 300e-12
DBUF_CROSSINGS = (2, 3)  # a rising and a falling edge of the dqfd bench's pattern

# Under CI every bench runs at once, and the transistor lane's single ngspice run sets the critical
# path: the block decks of the other benches run at this niceness and yield their cores to it.
DECK_NICE = 10


class DeckError(ValueError):
    pass


# Reading

PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_printed(text, names):
    """Values that ngspice printed as `name = number`; the last print of each name counts."""
    found = {}
    for line in text.splitlines():
        m = PRINTED.match(line)
        if m:
            found[m.group(1).lower()] = m.group(2)
    out = {}
    for name in names:
        raw = found.get(name.lower())
        if raw is None:
            raise DeckError(f"{name} was not printed")
        try:
            value = float(raw)
        except ValueError:
            raise DeckError(f"{name} = {raw} is not a number") from None
        if not math.isfinite(value):
            raise DeckError(f"{name} = {raw} is not finite")
        out[name] = value
    return out


def _finite(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    for a in out:
        if a.ndim != 1 or len(a) != len(out[0]) or len(a) < 3:
            raise DeckError("waveforms must be one-dimensional, of equal length and at least 3 points")
        if not np.all(np.isfinite(a)):
            raise DeckError("waveform holds a non-finite value")
    if np.any(np.diff(out[0]) <= 0):
        raise DeckError("time must increase")
    return out


def peak_time(t, v, reach=UI, step=0.05e-12):
    """Time of the largest value, from a cubic spline through the samples within reach of it.

    It must lie inside the window and outweigh the most negative value, else the runs were
    swapped or the pulse never arrived.
    """
    t, v = _finite(t, v)
    k = int(np.argmax(v))
    if k == 0 or k == len(v) - 1:
        raise DeckError("the pulse peaks at the end of the window")
    if v[k] <= max(0.0, -np.min(v)):
        raise DeckError("the response is mostly negative")
    near = (t >= t[k] - reach) & (t <= t[k] + reach)
    spline = CubicSpline(t[near], v[near])
    grid = np.arange(t[max(k - 1, 0)], t[min(k + 1, len(t) - 1)], step)
    return float(grid[np.argmax(spline(grid))])


def _cursor_table(t, t_peak, main, other, phases_ui, precursors, postcursors, ui):
    """Cursor k at each phase from main for even k and from other for odd k, phase 0 at t_peak."""
    return [[float(np.interp(t_peak + (phase + k) * ui, t, main if k % 2 == 0 else other))
             for k in range(-precursors, postcursors + 1)] for phase in phases_ui]


def pulse_cursors(t, pulse_even, quiet_even, pulse_odd, quiet_odd, phases_ui=PHASES_UI,
                  precursors=PRECURSORS, postcursors=POSTCURSORS, ui=UI):
    """Cursors of a single 1 bit at each summer output, as the lane's slicers take them.

    The response is half the difference between the run with the bit and the run without, so a
    0 bit is its negative. Phase 0 is the even summer's peak. For a bit decided on the even summer,
    cursor k is read on the even summer for even k and on the odd summer for odd k, which the other
    half's slicers sample one UI on. For a bit decided on the odd summer it is the other way round.
    Returns (peak time, even bit's cursors_v[phase][cursor], odd bit's cursors).
    """
    t, pe, qe, po, qo = _finite(t, pulse_even, quiet_even, pulse_odd, quiet_odd)
    even = (pe - qe) / 2
    odd = (po - qo) / 2
    t_peak = peak_time(t, even)
    peak_time(t, odd)  # raises on swapped or empty odd-summer runs
    first = t_peak + (min(phases_ui) - precursors) * ui
    last = t_peak + (max(phases_ui) + postcursors) * ui
    if first < t[0] or last > t[-1]:
        raise DeckError(f"cursors need {first * 1e9:.3f} to {last * 1e9:.3f} ns, the waveform holds "
                        f"{t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns")
    rows = _cursor_table(t, t_peak, even, odd, phases_ui, precursors, postcursors, ui)

    # The deck's bit is decided at ck0. A bit sent one UI later reaches the summers one UI later,
    # and the deck's ideal ck4 edge comes exactly one UI after ck0, so ck4 sees that bit at the same
    # phase against its own even-summer peak. Phase 0 of the odd bit's table is therefore the even
    # summer's peak as well, not the odd summer's own (about 50 ps earlier at tt). The deck's D1
    # resets at that instant instead of deciding, so this table lacks the kick of D1's decision.
    odd_rows = _cursor_table(t, t_peak, odd, even, phases_ui, precursors, postcursors, ui)
    return t_peak, rows, odd_rows


def half_height_times(t, pulse):
    """Where a pulse rises through half its peak and where it falls back through it."""
    top = int(np.argmax(pulse))
    half = pulse[top] / 2
    below = np.flatnonzero(pulse[:top] < half)
    above = np.flatnonzero(pulse[top:] < half)
    if pulse[top] <= 0 or len(below) == 0 or len(above) == 0:
        raise DeckError("the pulse does not rise through and fall back through half its peak")
    i, j = below[-1], top + above[0]
    rise = t[i] + (half - pulse[i]) / (pulse[i + 1] - pulse[i]) * (t[i + 1] - t[i])
    fall = t[j - 1] + (half - pulse[j - 1]) / (pulse[j] - pulse[j - 1]) * (t[j] - t[j - 1])
    return float(rise), float(fall)


def summer_lag(t, pulse_summer, quiet_summer, pulse_ctle, quiet_ctle):
    """How far the even summer's pulse trails the CTLE's at half height, rising and falling alike.
    The edge slicers sample the CTLE, so a data edge reaches them this much before it reaches the
    data slicers (the peaks lie further apart, about 89 ps against 62 at tt)."""
    t, ps, qs, pc, qc = _finite(t, pulse_summer, quiet_summer, pulse_ctle, quiet_ctle)
    summer, ctle = half_height_times(t, (ps - qs) / 2), half_height_times(t, (pc - qc) / 2)
    lag = 0.5 * ((summer[0] - ctle[0]) + (summer[1] - ctle[1]))
    if not 0 <= lag < UI / 2:
        raise DeckError(f"the summer's peak trails the CTLE's by {lag * 1e12:.0f} ps, not 0 to {UI / 2e-12:.0f}")
    return float(lag)


def _line(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or len(set(x.tolist())) < 2:
        raise DeckError("need at least two distinct codes and one value for each")
    if not np.all(np.isfinite(y)):
        raise DeckError("a value is not finite")
    slope, zero = np.polyfit(x, y, 1)
    return float(slope), float(zero)


def tap_step(codes, out_low, out_high, tap_sign):
    """Summer output per tap code at a full decision (positive), from the differential output with
    the decision low and high at each code.

    The weight is half the output change when the decision flips, positive when the tap subtracts
    the decision; sign 0 must subtract and sign 1 add, else this raises.
    """
    codes = np.asarray(codes, dtype=float)
    out_low = np.asarray(out_low, dtype=float)
    out_high = np.asarray(out_high, dtype=float)
    if not codes.shape == out_low.shape == out_high.shape:
        raise DeckError("one output pair for each code")
    weight = (out_low - out_high) / 2
    if not np.all(np.isfinite(weight)) or len(codes) < 2:
        raise DeckError("tap outputs missing or not finite")
    slope = float(np.dot(codes, weight) / np.dot(codes, codes))
    expected = 1 if tap_sign == 0 else -1
    if slope * expected <= 0:
        raise DeckError(f"tap sign {tap_sign} {'adds' if slope < 0 else 'subtracts'} the decision")
    return abs(slope)


def threshold_line(codes, trips):
    """(step per code, threshold at code 0) from the error slicer's trip points at the summer
    output; a higher code must raise the threshold."""
    step, zero = _line(codes, trips)
    if step <= 0:
        raise DeckError(f"the threshold falls with the code ({step * 1e3:.3f} mV per code)")
    return step, zero


def integrated_noise(freq, density, band=NOISE_BAND):
    """RMS of a noise density (V/sqrt(Hz)) over band, trapezoidal in frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.abs(np.asarray(density))
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise DeckError("one density for each frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise DeckError("noise density is not finite")
    if np.any(np.diff(freq) <= 0):
        raise DeckError("frequencies must increase")
    f_lo, f_hi = band
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise DeckError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    inside = (freq > f_lo) & (freq < f_hi)
    f = np.concatenate([[f_lo], freq[inside], [f_hi]])
    power = np.interp(f, freq, density ** 2)
    return float(np.sqrt(np.trapezoid(power, f)))


def pump_current(vctrl, current, sign):
    """(current at the middle control voltage, spread over all of them as a fraction of it).

    current is into the held control node; sign +1 for a leg that charges it, -1 for one that
    discharges it; the answer is the magnitude and a leg pushing the wrong way raises.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    current = sign * np.asarray(current, dtype=float)
    if vctrl.shape != current.shape or len(vctrl) < 1 or not np.all(np.isfinite(current)):
        raise DeckError("one finite current for each control voltage")
    if np.any(current <= 0):
        raise DeckError(f"pump leg pushes the wrong way or not at all: {current.tolist()}")
    middle = current[np.argsort(vctrl)[len(vctrl) // 2]]
    return float(middle), float((current.max() - current.min()) / middle)


def trip(sweep, sensed, out, level):
    """sensed at the first rising crossing of out through level, in sweep order (either direction)."""
    sweep, sensed, out = (np.asarray(a, dtype=float) for a in (sweep, sensed, out))
    if not (sweep.shape == sensed.shape == out.shape) or sweep.ndim != 1 or len(sweep) < 2:
        raise DeckError("sweep, sensed and output must have one value each a point")
    if not (np.all(np.isfinite(sensed)) and np.all(np.isfinite(out))):
        raise DeckError("sweep data not finite")
    above = out >= level
    if above[0]:
        raise DeckError("output already high at the start of the sweep")
    rise = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rise) == 0:
        raise DeckError("output never trips over the sweep")
    k = rise[0]
    w = (level - out[k]) / (out[k + 1] - out[k])
    return float(sensed[k] + w * (sensed[k + 1] - sensed[k]))


def filter_values(freq, admittance, guess=(4e3, 20e-12, 0.15e-12)):
    """R, C1 and C2 of a series R-C1 branch beside C2, and a small shunt conductance, fitted to the
    admittance seen at the control node. Returns (R, C1, C2)."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != y.shape or len(freq) < 8:
        raise DeckError("need at least eight admittance points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise DeckError("admittance not finite")
    if np.any(y.imag <= 0):
        raise DeckError("the control node is not capacitive over the sweep")
    w = 2 * np.pi * freq

    def model(x):
        r, c1, c2 = np.exp(x[:3])
        return x[3] / guess[0] + 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))

    def error(x):
        e = model(x) / y - 1
        return np.concatenate([e.real, e.imag])

    start = np.concatenate([np.log(guess), [0.0]])
    fit = least_squares(error, start, x_scale=[1, 1, 1, 1e-3], xtol=1e-12, ftol=1e-12, gtol=1e-12)
    worst = np.max(np.abs(model(fit.x) / y - 1))
    if not fit.success or worst > 0.02:
        raise DeckError(f"filter fit misses the admittance by {worst:.1%}")
    r, c1, c2 = np.exp(fit.x[:3])
    return float(r), float(c1), float(c2)


def fd_pull_per_kbit(area_up, area_dn, vdd, bits, period=PERIOD):
    """Net up events per 1000 bits, each event holding its output high for one clock period."""
    for name, value in (("area_up", area_up), ("area_dn", area_dn), ("vdd", vdd), ("bits", bits)):
        if not math.isfinite(value):
            raise DeckError(f"{name} is not finite")
    if area_up < 0 or area_dn < 0 or vdd <= 0 or bits <= 0:
        raise DeckError("areas must be non-negative, supply and bits positive")
    return 1000 * (area_up - area_dn) / (vdd * period) / bits


def window_edge(offsets, fired):
    """The last silent offset on one side of the lock point before the first that fires.

    offsets all lie on one side of zero (zero allowed); they need not come in order.
    """
    pairs = sorted(zip(offsets, fired), key=lambda p: abs(p[0]))
    if not pairs:
        raise DeckError("no offsets")
    if len({o > 0 for o, _ in pairs if o != 0}) > 1:
        raise DeckError("offsets lie on both sides of the lock point")
    edge = None
    for offset, fire in pairs:
        if fire:
            if edge is None:
                raise DeckError(f"the detector fires at {offset * 1e12:.0f} ps, nearest the lock point")
            return edge
        edge = offset
    raise DeckError(f"the detector stays silent out to {edge * 1e12:.0f} ps")


# Decks

def stepped_supply(vdd):
    """The supply that the ramp's step goes to from vdd. A supply outside the specification at
    either end of the step raises, since the ramp's decks would run there."""
    vdd = float(vdd)
    stepped = round(vdd - RAMP_STEP_V if vdd > RAMP_STEP_DOWN_ABOVE_V else vdd + RAMP_STEP_V, 6)
    low, high = SUPPLY_RANGE_V
    for v in (vdd, stepped):
        if not low - 1e-9 <= v <= high + 1e-9:
            raise DeckError(f"the ramp's step from {vdd:g} V goes to {stepped:g} V, and {v:g} V lies outside "
                            f"{low:g} to {high:g} V")
    return stepped


def conditions(temp_c, vdd, ramp=False):
    """(temperature, supply) of the pulse decks: the corner's own, and for the ramp its three
    temperatures at the corner's supply and the stepped supply at the corner's own temperature."""
    own = (float(temp_c), float(vdd))
    out = [own]
    if ramp:
        out += [(t, own[1]) for t in RAMP_TEMPS]
        out.append((own[0], stepped_supply(own[1])))
    unique = []
    for c in out:
        if c not in unique:
            unique.append(c)
    return unique


def _tag(temp_c, vdd):
    return f"t{temp_c:+.0f}_v{vdd:.3f}".replace("+", "p").replace("-", "m").replace(".", "p")


def _head(title, temp_c, vdd):
    return (f"* {title}\n{spice.header_from_env()}.temp {temp_c:g}\n.param vdd={vdd:.6g}\n")


def front_end(tag):
    """rx_term, ctle, both summers, thr_dac, dbuf and the five slicers, wired as in the lane.

    Every net ends in _tag. The copy's own nets to drive: pad{p,n}, tap0..5, tap_sign, thr0..5,
    dp and dn (the held decision into both summers), ck0, ck2, ck4, ck6.
    """
    def n(name):
        return f"{name}_{tag}"

    taps = " ".join(n(f"tap{i}") for i in range(6))
    thr = " ".join(n(f"thr{i}") for i in range(6))
    lines = [
        f"xterm_{tag} {n('padp')} {n('padn')} vdd 0 rx_term",
        f"xbias_{tag} {n('ib_ctle')} {n('ib_sum0')} {n('ib_sum1')} {n('ib_thr')} {n('ib_dbuf')} "
        f"{n('ib_cp')} {n('ib_vco')} {n('ib_reg')} vdd 0 bias",
        f"xctle_{tag} {n('padp')} {n('padn')} {n('ctlep')} {n('ctlen')} {n('ib_ctle')} vdd 0 ctle",
        f"xsume_{tag} {n('ctlep')} {n('ctlen')} {n('dp')} {n('dn')} {taps} {n('tap_sign')} "
        f"{n('sumep')} {n('sumen')} {n('ib_sum0')} vdd 0 dfe_summer",
        f"xsumo_{tag} {n('ctlep')} {n('ctlen')} {n('dp')} {n('dn')} {taps} {n('tap_sign')} "
        f"{n('sumop')} {n('sumon')} {n('ib_sum1')} vdd 0 dfe_summer",
        f"xthr_{tag} {thr} {n('thp')} {n('thn')} {n('ib_thr')} vdd 0 thr_dac",
        f"xd0_{tag} {n('sumep')} {n('sumen')} 0 0 {n('ck0')} {n('d0q')} {n('d0qb')} vdd 0 slicer",
        f"xer_{tag} {n('sumep')} {n('sumen')} {n('thp')} {n('thn')} {n('ck0')} {n('erq')} {n('erqb')} "
        "vdd 0 slicer",
        f"xd1_{tag} {n('sumop')} {n('sumon')} 0 0 {n('ck4')} {n('d1q')} {n('d1qb')} vdd 0 slicer",
        f"xe0_{tag} {n('ctlep')} {n('ctlen')} 0 0 {n('ck2')} {n('e0q')} {n('e0qb')} vdd 0 slicer",
        f"xe1_{tag} {n('ctlep')} {n('ctlen')} 0 0 {n('ck6')} {n('e1q')} {n('e1qb')} vdd 0 slicer",
        f"xdbuf_{tag} {n('ctlep')} {n('ctlen')} {n('dfd')} {n('dfdb')} {n('ib_dbuf')} vdd 0 dbuf",
    ]
    # wire loads of lane.sp, and estimates for the blocks left out
    loads = {"ctlep": 15, "ctlen": 15, "sumep": 8, "sumen": 8, "sumop": 8, "sumon": 8,
             "d0q": 30, "d0qb": 30, "d1q": 30, "d1qb": 30, "erq": 20, "e0q": 20, "e1q": 20,
             "dfd": 10, "dfdb": 5, "ck0": 15, "ck2": 10, "ck4": 15, "ck6": 10}
    lines += [f"Cw_{name}_{tag} {n(name)} 0 {ff}f" for name, ff in loads.items()]
    return "\n".join(lines) + "\n"


def _hold(tag, vdd):
    """Sources for a copy's codes, all 0, and its held decision, 0 (dp low)."""
    out = [f"V{name}{i}_{tag} {name}{i}_{tag} 0 0" for name in ("tap", "thr") for i in range(6)]
    out += [f"Vsign_{tag} tap_sign_{tag} 0 0", f"Vdp_{tag} dp_{tag} 0 0", f"Vdn_{tag} dn_{tag} 0 {vdd}"]
    return "\n".join(out) + "\n"


def _clocks(tag, vdd, ck0_edge):
    """ck0, ck2, ck4 and ck6 at 625 MHz behind CLOCK_OHM, ck0 crossing mid-rail at ck0_edge."""
    out = []
    for phase in (0, 2, 4, 6):
        edge = (ck0_edge + phase * PERIOD / 8) % PERIOD
        delay = edge - CLOCK_EDGE / 2
        if delay < 0:
            delay += PERIOD
        out.append(f"Vck{phase}_{tag} cks{phase}_{tag} 0 PULSE(0 {vdd} {delay:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
                   f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:g})")
        out.append(f"Rck{phase}_{tag} cks{phase}_{tag} ck{phase}_{tag} {CLOCK_OHM}")
    return "\n".join(out) + "\n"


def pulse_deck(temp_c, vdd, flight):
    """Two copies of channel and front end, one sent a lone 1 bit after zeros and one only zeros."""
    tx_bit = ZEROS_START + LEAD_ZEROS * UI
    t_peak = tx_bit + flight + UI / 2 + PEAK_SHIFT
    tstart = t_peak - (0.5 + PRECURSORS + MARGIN_UI) * UI
    tstop = t_peak + (0.5 + POSTCURSORS + MARGIN_UI) * UI
    trailing = int(np.ceil((tstop - tx_bit) / UI))
    text = [_head("pulse response at the summer outputs, tap off", temp_c, vdd), ".include channel.sp\n",
            f"Vdd vdd 0 {vdd}\n"]
    for tag, bit in (("p", 1), ("q", 0)):
        bits = [0] * LEAD_ZEROS + [bit] + [0] * trailing
        t, v = prbs.nrz_pwl(bits, UI, TX_EDGE, TX_SWING, start=ZEROS_START, idle=0.0)
        for leg, sign in (("p", 1), ("n", -1)):
            pairs = " ".join(f"{a:.6g} {sign * b:.6g}" for a, b in zip(t, v))
            text.append(f"Vtx{leg}_{tag} txs{leg}_{tag} 0 pwl({pairs})\n")
            text.append(f"Rtx{leg}_{tag} txs{leg}_{tag} tx{leg}_{tag} 50\n")
        text.append(f"Xch_{tag} txp_{tag} txn_{tag} padp_{tag} padn_{tag} channel\n")
        text.append(front_end(tag) + _hold(tag, vdd) + _clocks(tag, vdd, t_peak % PERIOD))
    saved = ["v(sumep_p)-v(sumen_p)", "v(sumep_q)-v(sumen_q)", "v(sumop_p)-v(sumon_p)",
             "v(sumop_q)-v(sumon_q)", "v(ck0_p)", "v(ctlep_p)-v(ctlen_p)", "v(ctlep_q)-v(ctlen_q)"]
    # KLU, as in the lane
    text.append(f".options klu abstol=1e-9\n.tran 10p {tstop:.6g} {tstart:.6g} 10p\n.control\nrun\n"
                f"set wr_singlescale\nwrdata pulse.txt {' '.join(saved)}\n.endc\n.end\n")
    return "".join(text)


def tap_deck(temp_c, vdd):
    """Front end at DC with the clocks low: summer output over tap codes, both signs and decisions."""
    text = [_head("tap step per code", temp_c, vdd), f"Vdd vdd 0 {vdd}\n", front_end("a"),
            _hold("a", vdd), "".join(f"Vck{p} ck{p}_a 0 0\n" for p in (0, 2, 4, 6)), ".control\n"]
    for sign in (0, 1):
        text.append(f"alter vsign_a dc = {vdd if sign else 0}\n")
        for code in TAP_CODES:
            for i in range(6):
                text.append(f"alter vtap{i}_a dc = {vdd if (code >> i) & 1 else 0}\n")
            for decision in (0, 1):
                text.append(f"alter vdp_a dc = {vdd if decision else 0}\n"
                            f"alter vdn_a dc = {0 if decision else vdd}\nop\n")
                name = f"tap_s{sign}_c{code}_d{decision}"
                text.append(f"let {name} = v(sumep_a)-v(sumen_a)\nprint {name}\n")
    text.append(".endc\n.end\n")
    return "".join(text)


def read_tap(log):
    names = [f"tap_s{s}_c{c}_d{d}" for s in (0, 1) for c in TAP_CODES for d in (0, 1)]
    v = read_printed(log, names)
    steps = []
    for sign in (0, 1):
        low = [v[f"tap_s{sign}_c{c}_d0"] for c in TAP_CODES]
        high = [v[f"tap_s{sign}_c{c}_d1"] for c in TAP_CODES]
        steps.append(tap_step(TAP_CODES, low, high, sign))
    return steps


def widen(lo, hi):
    """The window twice as wide about its middle."""
    half = hi - lo
    return lo - half / 2, hi + half / 2


def staircase(lo, hi, levels=THR_LEVELS):
    return list(np.linspace(lo, hi, levels))


def threshold_deck(temp_c, vdd, windows):
    """Even summer with its data and error slicers and the threshold DAC, one copy a code.

    Each copy's summer input steps once a clock period, between sampling edges, up a staircase
    of THR_LEVELS levels over its own window (code -> (low, high) V differential).
    """
    t0 = THR_LEAD_CYCLES * PERIOD
    tstop = t0 + (THR_LEVELS + 0.5) * PERIOD
    text = [_head("error threshold per code at the summer output", temp_c, vdd), f"Vdd vdd 0 {vdd}\n"]
    saved = []
    for code in THR_CODES:
        tag = f"c{code}"
        levels = staircase(*windows[code])
        corners = {"p": [f"0 {SUMMER_INPUT_CM + levels[0] / 2:.6g}"],
                   "n": [f"0 {SUMMER_INPUT_CM - levels[0] / 2:.6g}"]}
        for k in range(1, len(levels)):
            t_step = t0 + (k - 0.5) * PERIOD
            for leg, sign in (("p", 1), ("n", -1)):
                corners[leg] += [f"{t_step:.6g} {SUMMER_INPUT_CM + sign * levels[k - 1] / 2:.6g}",
                                 f"{t_step + 50e-12:.6g} {SUMMER_INPUT_CM + sign * levels[k] / 2:.6g}"]
        text.append(
            f"Vip_{tag} rampp_{tag} 0 PWL({' '.join(corners['p'])})\n"
            f"Vin_{tag} rampn_{tag} 0 PWL({' '.join(corners['n'])})\n"
            f"Rip_{tag} rampp_{tag} inp_{tag} 50\nRin_{tag} rampn_{tag} inn_{tag} 50\n"
            f"xbias_{tag} ib0_{tag} ibs_{tag} ib1_{tag} ibt_{tag} ib2_{tag} ib3_{tag} ib4_{tag} ib5_{tag} vdd 0 bias\n"
            f"xsum_{tag} inp_{tag} inn_{tag} dp_{tag} dn_{tag} 0 0 0 0 0 0 0 sp_{tag} sn_{tag} ibs_{tag} vdd 0 "
            f"dfe_summer\nVdp_{tag} dp_{tag} 0 0\nVdn_{tag} dn_{tag} 0 {vdd}\n"
            + "".join(f"Vthr{i}_{tag} thr{i}_{tag} 0 {vdd if (code >> i) & 1 else 0}\n" for i in range(6))
            + f"xthr_{tag} {' '.join(f'thr{i}_{tag}' for i in range(6))} thp_{tag} thn_{tag} ibt_{tag} vdd 0 "
            f"thr_dac\nxd0_{tag} sp_{tag} sn_{tag} 0 0 ck0_{tag} d0q_{tag} d0qb_{tag} vdd 0 slicer\n"
            f"xer_{tag} sp_{tag} sn_{tag} thp_{tag} thn_{tag} ck0_{tag} erq_{tag} erqb_{tag} vdd 0 slicer\n"
            f"Cw_sp_{tag} sp_{tag} 0 8f\nCw_sn_{tag} sn_{tag} 0 8f\nCw_ck_{tag} ck0_{tag} 0 15f\n"
            f"Cq_{tag} d0q_{tag} 0 30f\nCqb_{tag} d0qb_{tag} 0 30f\nCe_{tag} erq_{tag} 0 20f\n"
            f"Vck_{tag} cks_{tag} 0 PULSE(0 {vdd} {PERIOD - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
            f"{PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:g})\nRck_{tag} cks_{tag} ck0_{tag} {CLOCK_OHM}\n")
        saved += [f"v(ck0_{tag})", f"v(erq_{tag})"]
    # KLU: a third faster at tt, the same trip points
    text.append(f".options klu\n.tran 10p {tstop:.6g} 0 50p\n.control\nrun\nset wr_singlescale\n"
                f"wrdata threshold.txt {' '.join(saved)}\n.endc\n.end\n")
    return "".join(text)


def staircase_trip(levels, decisions):
    """Trip point of a slicer fed one staircase level a sampling edge, at the staircase's input.

    Returns (trip, the next window: half a step beyond the two levels at the switch).
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.shape != decisions.shape or levels.ndim != 1 or len(levels) < 3:
        raise DeckError("one decision for each staircase level")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise DeckError("staircase must rise")
    try:
        at = waveform.switching_point(levels, decisions)
    except ValueError as exc:
        raise DeckError(f"threshold outside the staircase {levels[0] * 1e3:.1f} to {levels[-1] * 1e3:.1f} mV "
                        f"({exc})") from None
    step = levels[1] - levels[0]
    return float(at), (at - step, at + step)


def read_threshold_round(path, windows):
    """Each copy's trip point at the summer input and its next window, from one staircase deck."""
    t, cols = spice.read_wrdata(path, 2 * len(THR_CODES))
    trips, following = {}, {}
    for k, code in enumerate(THR_CODES):
        clock, q = cols[:, 2 * k], cols[:, 2 * k + 1]
        _, decisions = waveform.clocked_decisions(t, clock, clock, q)
        levels = staircase(*windows[code])
        decisions = decisions[THR_LEAD_CYCLES - 1:THR_LEAD_CYCLES - 1 + len(levels)]
        if len(decisions) < len(levels):
            raise DeckError(f"code {code}: {len(decisions)} sampling edges for {len(levels)} levels")
        try:
            trips[code], following[code] = staircase_trip(levels, decisions)
        except DeckError as exc:
            raise DeckError(f"error slicer at threshold code {code}: {exc}") from None
    return trips, following


def summer_gain_deck(temp_c, vdd):
    """The summer at DC, tap code 0, its input swept differentially about SUMMER_INPUT_CM."""
    return (_head("dfe_summer DC gain", temp_c, vdd) + f"Vdd vdd 0 {vdd}\n"
            "xbias b0 ibs b1 b2 b3 b4 b5 b6 vdd 0 bias\n"
            f"Vcm cm 0 {SUMMER_INPUT_CM}\nVd vd 0 0\nEp sp cm vd 0 0.5\nEn sn cm vd 0 -0.5\n"
            "Rip sp inp 50\nRin sn inn 50\n"
            f"xsum inp inn 0 dn 0 0 0 0 0 0 0 outp outn ibs vdd 0 dfe_summer\nVdn dn 0 {vdd}\n"
            ".control\ndc vd -0.1 0.1 0.02\nset wr_singlescale\nwrdata gain.txt v(outp)-v(outn)\n.endc\n.end\n")


def read_summer_gain(path):
    vin, cols = spice.read_wrdata(path, 1)
    gain, _ = _line(vin, cols[:, 0])
    if gain <= 0:
        raise DeckError(f"the summer inverts (gain {gain:.3f})")
    return gain


# the slicer bench's aperture search: a 40 mV step 2 ps later each cycle on a +-16 mV offset
APERTURE_STEP_V = 0.02
APERTURE_OFFSET_V = 0.016
APERTURE_FROM = -110e-12
APERTURE_STRIDE = 2e-12


def aperture_deck(temp_c, vdd, offset):
    """The slicer bench's step that comes APERTURE_STRIDE later each cycle, on an offset of one sign."""
    return (_head(f"slicer aperture, offset {offset * 1e3:+.0f} mV", temp_c, vdd)
            + bench_body("slicer_timing", sa=APERTURE_STEP_V, sd=offset, sdel=APERTURE_FROM, svern=APERTURE_STRIDE)
            # KLU: 8% faster at tt, the same turn
            + ".options klu\n.control\ntran 2p 168n\nlet vhalf = v(vdd)[0]/2\n"
            "meas tran tturn when v(q)=$&vhalf fall=1 from=2.4n\nprint tturn\n.endc\n.end\n")


def aperture_edge(t_turn, period=PERIOD, first=1.6e-9):
    """Time against the clock's midpoint at which the stepped input stops deciding: the step came
    APERTURE_STRIDE later in each cycle from APERTURE_FROM, and the decision turned in the cycle
    that holds t_turn."""
    if not math.isfinite(t_turn) or t_turn < first + period / 2:
        raise DeckError(f"the slicer's decision turned at {t_turn:g} s, before the stepped cycles")
    cycle = math.floor((t_turn - first) / period)
    return APERTURE_FROM + 10e-12 + APERTURE_STRIDE * (cycle - 0.5)


APERTURE_SIDES = (("aperture_late", APERTURE_OFFSET_V), ("aperture_early", -APERTURE_OFFSET_V))


def task_aperture_side(folder, temp_c, vdd, name, offset):
    log, cpu = _run(folder, name, aperture_deck(temp_c, vdd, offset), temp_c)
    return aperture_edge(read_printed(log, ["tturn"])["tturn"]), {name: cpu}


def aperture_from_edges(end, start):
    if not start < end:
        raise DeckError(f"the slicer's aperture does not open: {start * 1e12:.0f} to {end * 1e12:.0f} ps")
    return start, end


def task_aperture(folder, temp_c, vdd):
    edges, cpu = [], {}
    for name, offset in APERTURE_SIDES:
        edge, seconds = task_aperture_side(folder, temp_c, vdd, name, offset)
        edges.append(edge)
        cpu.update(seconds)
    return {"aperture_s": aperture_from_edges(*edges)}, cpu


def noise_deck(temp_c, vdd):
    """Front end at its operating point, clocks low, pads driven by 50 ohm a side."""
    f_lo, f_hi = NOISE_BAND
    text = [_head("front-end noise at the even summer output", temp_c, vdd), f"Vdd vdd 0 {vdd}\n",
            front_end("a"), _hold("a", vdd), "".join(f"Vck{p} ck{p}_a 0 0\n" for p in (0, 2, 4, 6)),
            "Vsrc srcp srcn dc 0 ac 1\nRsp srcp padp_a 50\nRsn srcn padn_a 50\n",
            # KLU is left out because it breaks .noise
            f".noise v(sumep_a,sumen_a) Vsrc dec 40 {f_lo / 2:g} {f_hi * 2:g}\n",
            ".control\nrun\nsetplot noise1\nset wr_singlescale\nwrdata noise.txt onoise_spectrum\n.endc\n.end\n"]
    return "".join(text)


def read_noise(path):
    f, cols = spice.read_wrdata(path, 1)
    return integrated_noise(f, cols[:, 0])


def _pump(tag, vdd, vctrl, pre, narrow="0"):
    """A pump with its own bias block, inputs from the shared drives, hi and lo loaded."""
    return (f"xbias_{tag} n1_{tag} n2_{tag} n3_{tag} n4_{tag} n5_{tag} ib_{tag} n6_{tag} n7_{tag} vdd 0 bias\n"
            f"xcp_{tag} up dn fup fdn fd_en {pre} {narrow} {vctrl} hi_{tag} lo_{tag} ib_{tag} vdd 0 cp\n"
            f"Chi_{tag} hi_{tag} 0 5f\nClo_{tag} lo_{tag} 0 5f\n")


def _drive(name, vdd, on):
    """A pump input through 100 ohm with 60 ps edges, high over the (start, stop) spans in on."""
    corners = ["0 0"]
    for t_on, t_off in on:
        corners += [f"{t_on:g} 0", f"{t_on + 60e-12:g} {vdd}", f"{t_off:g} {vdd}", f"{t_off + 60e-12:g} 0"]
    return f"V{name} {name}_s 0 pwl({' '.join(corners)})\nR{name} {name}_s {name} 100\n"


def cp_pump_deck(temp_c, vdd):
    """Pumps into Vctrl held at each of PUMP_VCTRL, fed each input in turn; the preset level with
    Vctrl free; the admittance at a held Vctrl with the pump idle."""
    text = [_head("charge pump currents, filter and preset", temp_c, vdd), f"Vdd vdd 0 {vdd}\n",
            f"Vfden fd_en 0 {vdd}\nVlow low 0 0\nVhigh high 0 {vdd}\n"]
    for k, (leg, start) in enumerate(zip(PUMP_STATES[1:], PUMP_START[1:])):
        text.append(_drive(leg, vdd, [(start, start + PUMP_SPAN)]))
    for k, vc in enumerate(PUMP_VCTRL):
        ac = " ac 1" if k == len(PUMP_VCTRL) // 2 else ""
        text.append(f"Vvc{k} vc{k} 0 dc {vc}{ac}\n" + _pump(f"h{k}", vdd, f"vc{k}", "low")
                    + f"Cvco_h{k} vc{k} 0 {VCTRL_LOAD_F:g}\n")
    text.append(_pump("p", vdd, "vcp", "high") + f"Cvco_p vcp 0 {VCTRL_LOAD_F:g}\n")
    middle = len(PUMP_VCTRL) // 2
    stop = PUMP_START[-1] + PUMP_SPAN + 2e-9
    text.append(f".control\nac dec 10 {FILTER_SWEEP[0]:g} {FILTER_SWEEP[1]:g}\n"
                f"let admittance = -i(vvc{middle})\nset wr_singlescale\nwrdata filter.txt admittance\n"
                f"tran 100p {stop:g} 0 2n\n")
    for state, start in zip(PUMP_STATES, PUMP_START):
        for k in range(len(PUMP_VCTRL)):
            text.append(f"meas tran m_{state}_{k} avg i(vvc{k}) from={start + PUMP_SPAN / 2:g} "
                        f"to={start + PUMP_SPAN:g}\nlet i_{state}_{k} = m_{state}_{k}\nprint i_{state}_{k}\n")
    text.append(f"meas tran m_preset avg v(xcp_p.vc1) from={PUMP_START[1]:g} to={stop:g}\n"
                "let preset_v = m_preset\nprint preset_v\n.endc\n.end\n")
    return "".join(text)


def read_cp_pump(folder, log):
    names = [f"i_{s}_{k}" for s in PUMP_STATES for k in range(len(PUMP_VCTRL))]
    v = read_printed(log, names + ["preset_v"])
    out = {"preset_v": v["preset_v"], "i_idle_a": v[f"i_idle_{len(PUMP_VCTRL) // 2}"]}
    for state, key, sign in (("up", "i_pd_up_a", 1), ("dn", "i_pd_dn_a", -1),
                             ("fup", "i_fd_up_a", 1), ("fdn", "i_fd_dn_a", -1)):
        currents = [v[f"i_{state}_{k}"] for k in range(len(PUMP_VCTRL))]
        out[key], out[f"{key}_spread"] = pump_current(PUMP_VCTRL, currents, sign)
    f, cols = spice.read_wrdata(Path(folder) / "filter.txt", 1)
    out["r_ohm"], out["c1_f"], out["c2_f"] = filter_values(f, cols[:, 0])
    return out


def cp_window_deck(temp_c, vdd):
    """The window comparators on C1 while Vctrl ramps slowly through each edge in the direction
    that sets its output, narrow window first, the pump idle."""
    t, v = zip(*WINDOW_RAMP)
    ramp = " ".join(f"{a:g} {b:g}" for a, b in zip(t, v))
    wide_at = WINDOW_SEGMENTS["wide_v"][1][0] - 200e-9
    text = [_head("charge pump window comparators", temp_c, vdd), f"Vdd vdd 0 {vdd}\n",
            f"Vfden fd_en 0 {vdd}\nVlow low 0 0\nVup up 0 0\nVdn dn 0 0\nVfup fup 0 0\nVfdn fdn 0 0\n",
            f"Vnar nar_s 0 pwl(0 {vdd} {wide_at:g} {vdd} {wide_at + 60e-12:g} 0)\nRnar nar_s nar 100\n",
            f"Vsw sw 0 pwl({ramp})\nRsw sw vcs 1\n", _pump("w", vdd, "vcs", "low", "nar"),
            f".control\ntran 200p {t[-1]:g} 0 20n\nset wr_singlescale\n"
            "wrdata window.txt v(xcp_w.vc1) v(hi_w) v(lo_w)\n.endc\n.end\n"]
    return "".join(text)


def read_cp_window(folder, vdd):
    t, cols = spice.read_wrdata(Path(folder) / "window.txt", 3)
    out = {}
    for key, spans in WINDOW_SEGMENTS.items():
        edges = []
        for (t0, t1), column in zip(spans, (2, 1)):
            keep = (t >= t0) & (t <= t1)
            if np.count_nonzero(keep) < 2:
                raise DeckError(f"window sweep holds no points from {t0 * 1e6:g} to {t1 * 1e6:g} us")
            edges.append(trip(t[keep], cols[keep, 0], cols[keep, column], vdd / 2))
        if not edges[0] < edges[1]:
            raise DeckError(f"{key}: low edge {edges[0]:.3f} V is not below the high edge {edges[1]:.3f} V")
        out[key] = tuple(edges)
    return out


def bench_body(name, **params):
    """A block bench's netlist without its title, control section and .end, with the given
    values put in place of its .param defaults."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(path)
    lines = path.read_text().splitlines()[1:]
    body, skipping = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            skipping = True
        elif word.startswith(".endc"):
            skipping = False
        elif not skipping and word != ".end":
            body.append(line)
    text = "\n".join(body) + "\n"
    for key, value in params.items():
        pattern = re.compile(rf"^(\.param\b.*?\b{key}\s*=\s*)(\{{[^}}]*\}}|\S+)", re.M | re.I)
        text, count = pattern.subn(lambda m: f"{m.group(1)}{value:.6g}", text)
        if count != 1:
            raise DeckError(f"benches/{name}.sp has {count} .param defaults of {key}")
    return text


def fd_pull_deck(temp_c, vdd, error):
    tstop = FD_SKIP + FD_BITS / (1.25e9 * (1 + error))
    return (_head(f"dqfd pull with data {error:+.0%} off, PRBS7", temp_c, vdd)
            + bench_body("fd_pull", err=error)
            + f".control\ntran 50p {tstop:.6g} {FD_SKIP:g}\nmeas tran area_up integ v(fup)\n"
            "meas tran area_dn integ v(fdn)\nprint area_up\nprint area_dn\n.endc\n.end\n")


def dqfd_deck(temp_c, vdd, offset):
    return (_head(f"dqfd with data edges at ck2 {offset * 1e12:+.0f} ps", temp_c, vdd)
            + bench_body("dqfd", off=offset)
            + ".control\ntran 20p 17n 5.8n\nlet peak_up = vecmax(v(fup))\nlet peak_dn = vecmax(v(fdn))\n"
            "print peak_up\nprint peak_dn\n.endc\n.end\n")


def dbuf_deck(temp_c, vdd):
    """The dqfd bench's deck at the lock point, timing a rising and a falling data edge from the
    CTLE side to dbuf's output at mid-rail."""
    text = (_head("dbuf delay at the lock point", temp_c, vdd) + bench_body("dqfd", off=0.0)
            + ".control\ntran 20p 6n\nlet vdiff = v(inp) - v(inn)\n")
    for k in DBUF_CROSSINGS:
        text += (f"meas tran tin{k} when vdiff=0 cross={k}\nmeas tran tout{k} when v(din)={vdd / 2:g} cross={k}\n"
                 f"let t_in_{k} = tin{k}\nlet t_out_{k} = tout{k}\nprint t_in_{k}\nprint t_out_{k}\n")
    return text + ".endc\n.end\n"


def edge_delay(t_in, t_out):
    """Mean delay of paired edges; each must be positive and under a UI."""
    delays = np.asarray(t_out, dtype=float) - np.asarray(t_in, dtype=float)
    if delays.ndim != 1 or len(delays) == 0 or not np.all(np.isfinite(delays)):
        raise DeckError("edge times missing or not finite")
    if np.any(delays <= 0) or np.any(delays >= UI):
        raise DeckError(f"edge delays {np.round(delays * 1e12, 1).tolist()} ps are not between 0 and a UI")
    return float(np.mean(delays))


# Running

TEMP_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def check_temperature(log, temp_c):
    """Every analysis in the log ran at temp_c, and there was at least one."""
    temps = [float(x) for x in TEMP_LINE.findall(log)]
    if not temps:
        raise DeckError("the log shows no analysis temperature")
    wrong = sorted({x for x in temps if abs(x - temp_c) > 1e-6})
    if wrong:
        raise DeckError(f"analyses ran at {wrong} C, not at {temp_c:g} C")


def _run(folder, name, text, temp_c):
    """One ngspice run in its own folder at temp_c; returns (log, CPU seconds of ngspice)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, Path(folder) / name, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_temperature(log, temp_c)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def task_pulse(folder, temp_c, vdd, flight):
    name = f"pulse_{_tag(temp_c, vdd)}"
    here = Path(folder) / name
    here.mkdir(parents=True, exist_ok=True)
    channel.write_subckt(here / "channel.sp")
    _, cpu = _run(folder, name, pulse_deck(temp_c, vdd, flight), temp_c)
    t, cols = spice.read_wrdata(here / "pulse.txt", 7)
    t_peak, rows, odd_rows = pulse_cursors(t, cols[:, 0], cols[:, 1], cols[:, 2], cols[:, 3])
    lag = summer_lag(t, cols[:, 0], cols[:, 1], cols[:, 5], cols[:, 6])
    edges = waveform.crossings(t, cols[:, 4], vdd / 2)
    if len(edges) == 0:
        raise DeckError("no ck0 edge in the saved window")
    offset = float(edges[np.argmin(np.abs(edges - t_peak))] - t_peak)
    pulse = PulseResponse(phases_ui=list(PHASES_UI), precursors=PRECURSORS, cursors_v=rows,
                          temp_c=float(temp_c), vdd_v=float(vdd), cursors_odd_v=odd_rows)
    tx_bit = ZEROS_START + LEAD_ZEROS * UI
    return {"pulse": pulse, "ck0_minus_peak_s": offset, "peak_delay_s": t_peak - tx_bit,
            "summer_lag_s": lag}, {name: cpu}


def task_tap(folder, temp_c, vdd):
    log, cpu = _run(folder, "tap", tap_deck(temp_c, vdd), temp_c)
    positive, negative = read_tap(log)
    return {"tap_step_v": 0.5 * (positive + negative), "tap_step_pos_v": positive,
            "tap_step_neg_v": negative}, {"tap": cpu}


def task_threshold(folder, temp_c, vdd):
    """Successive staircases, each over the step in which the last one switched; the trip points
    are referred to the summer output through its DC gain, which leaves out the slicers' kickback
    as the pulse response does."""
    cpu = {}
    _, cpu["summer_gain"] = _run(folder, "summer_gain", summer_gain_deck(temp_c, vdd), temp_c)
    gain = read_summer_gain(Path(folder) / "summer_gain" / "gain.txt")
    windows = {code: THR_WINDOW_V for code in THR_CODES}
    for round_ in range(1, THR_ROUNDS + 1):
        name = f"threshold_{round_}"
        _, cpu[name] = _run(folder, name, threshold_deck(temp_c, vdd, windows), temp_c)
        try:
            trips, following = read_threshold_round(Path(folder) / name / "threshold.txt", windows)
        except DeckError:
            # With finer steps the error slicer's kickback into the threshold lines can move a trip
            # out of the window the coarser round gave (ff at 27 C and 1.89 V): the round runs once
            # more over twice the window.
            if round_ == 1:
                raise
            windows = {code: widen(*windows[code]) for code in THR_CODES}
            name += "_wide"
            _, cpu[name] = _run(folder, name, threshold_deck(temp_c, vdd, windows), temp_c)
            trips, following = read_threshold_round(Path(folder) / name / "threshold.txt", windows)
        windows = following
    step, zero = threshold_line(THR_CODES, [gain * trips[c] for c in THR_CODES])
    return {"thr_step_v": step, "thr_zero_v": zero, "summer_gain": gain,
            "thr_trips_in_v": [trips[c] for c in THR_CODES]}, cpu


def task_noise(folder, temp_c, vdd):
    _, cpu = _run(folder, "noise", noise_deck(temp_c, vdd), temp_c)
    return {"noise_v_rms": read_noise(Path(folder) / "noise" / "noise.txt")}, {"noise": cpu}


def task_cp_pump(folder, temp_c, vdd):
    log, cpu = _run(folder, "cp_pump", cp_pump_deck(temp_c, vdd), temp_c)
    return read_cp_pump(Path(folder) / "cp_pump", log), {"cp_pump": cpu}


def task_cp_window(folder, temp_c, vdd):
    _, cpu = _run(folder, "cp_window", cp_window_deck(temp_c, vdd), temp_c)
    return read_cp_window(Path(folder) / "cp_window", vdd), {"cp_window": cpu}


def task_fd_pull(folder, temp_c, vdd, error):
    name = f"fd_pull_{'p' if error > 0 else 'm'}{abs(error) * 100:02.0f}"
    log, cpu = _run(folder, name, fd_pull_deck(temp_c, vdd, error), temp_c)
    v = read_printed(log, ["area_up", "area_dn"])
    return {"fd_pull": (error, fd_pull_per_kbit(v["area_up"], v["area_dn"], vdd, FD_BITS))}, {name: cpu}


def task_dqfd_side(folder, temp_c, vdd, side):
    """Steps the data edges in DQFD_STEP from DQFD_START, outward while the DQFD stays silent or
    inward while either output fires, then halves the last step down to DQFD_FINE, so the edge is
    found as a DQFD_FINE scan from the lock point would find it."""
    sign = -1 if side == "low" else 1
    offsets, fired, cpu = [], [], {}

    def fires(k):
        offset = sign * k * DQFD_STEP
        name = f"dqfd_{side}_{abs(offset) * 1e12:03.0f}"
        log, seconds = _run(folder, name, dqfd_deck(temp_c, vdd, offset), temp_c)
        cpu[name] = seconds
        v = read_printed(log, ["peak_up", "peak_dn"])
        offsets.append(offset)
        fired.append(v["peak_up"] + v["peak_dn"] > vdd / 2)
        return fired[-1]

    k = round(DQFD_START / DQFD_STEP)
    if fires(k):
        while True:
            k -= 1
            if k < 0:
                raise DeckError("the DQFD fires at the lock point")
            if not fires(k):
                break
        silent, loud = sign * k * DQFD_STEP, sign * (k + 1) * DQFD_STEP
    else:
        while True:
            k += 1
            if k > DQFD_REACH:
                raise DeckError(f"the DQFD stays silent out to {sign * DQFD_REACH * DQFD_STEP * 1e12:.0f} ps")
            if fires(k):
                break
        silent, loud = sign * (k - 1) * DQFD_STEP, sign * k * DQFD_STEP
    while abs(loud - silent) > DQFD_FINE * 1.001:
        middle = 0.5 * (silent + loud)
        if fires(middle / (sign * DQFD_STEP)):
            loud = middle
        else:
            silent = middle
    return {f"fd_edge_{side}_s": window_edge(offsets, fired)}, cpu


def task_dbuf(folder, temp_c, vdd):
    log, cpu = _run(folder, "dbuf", dbuf_deck(temp_c, vdd), temp_c)
    names = [f"t_{side}_{k}" for side in ("in", "out") for k in DBUF_CROSSINGS]
    v = read_printed(log, names)
    delay = edge_delay([v[f"t_in_{k}"] for k in DBUF_CROSSINGS], [v[f"t_out_{k}"] for k in DBUF_CROSSINGS])
    return {"dbuf_delay_s": delay}, {"dbuf": cpu}


def task_bands(folder, temp_c, vdd, bands=range(8), name="vco"):
    from model import vco_decks

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    curves = vco_decks.band_curves(Path(folder) / name, [temp_c], [vdd], bands, BAND_VCTRL, 1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"bands": curves}, {f"{name}_{_tag(temp_c, vdd)}": cpu}


def merge_bands(parts):
    """One BandCurves on the grid of temperatures and supplies from curves of one condition each;
    curves of one condition with different bands are joined."""
    if not parts:
        raise DeckError("no band curves")
    joined = {}
    for p in parts:
        if len(p.temps_c) != 1 or len(p.vdds_v) != 1:
            raise DeckError("each part of the band curves must hold one condition")
        if p.vctrl_v != parts[0].vctrl_v:
            raise DeckError("band curves differ in control voltages")
        rows = joined.setdefault((p.temps_c[0], p.vdds_v[0]), {})
        for band, row in zip(p.bands, np.asarray(p.freq_hz, dtype=float)[0, 0]):
            if band in rows:
                raise DeckError(f"band {band} comes twice at {p.temps_c[0]:g} C, {p.vdds_v[0]:g} V")
            rows[band] = row
    bands = sorted(next(iter(joined.values())))
    if any(sorted(rows) != bands for rows in joined.values()):
        raise DeckError("band curves differ in bands")
    temps = sorted({t for t, _ in joined})
    vdds = sorted({v for _, v in joined})
    if len(joined) != len(temps) * len(vdds):
        raise DeckError(f"band curves at {len(joined)} conditions do not fill {len(temps)} x {len(vdds)}")
    table = np.full((len(temps), len(vdds), len(bands), len(parts[0].vctrl_v)), np.nan)
    for (t, v), rows in joined.items():
        table[temps.index(t), vdds.index(v)] = [rows[b] for b in bands]
    if np.isnan(table).any():
        raise DeckError("band curves leave holes in the grid")
    return BandCurves(bands=bands, vctrl_v=list(parts[0].vctrl_v), temps_c=temps, vdds_v=vdds,
                      freq_hz=table.tolist())


def band_conditions(temp_c, vdd, ramp=False):
    """The band curves' grid: every temperature of the pulse decks at every supply of them."""
    both = conditions(temp_c, vdd, ramp)
    return [(t, v) for t in sorted({t for t, _ in both}) for v in sorted({v for _, v in both})]


def _yield_cores():
    os.nice(DECK_NICE)


def deck_pool(workers=None, critical=False):
    """A pool of deck workers (one a core by default, at most 8), at DECK_NICE unless critical."""
    return concurrent.futures.ProcessPoolExecutor(max_workers=workers or min(8, os.cpu_count() or 1),
                                                  initializer=None if critical else _yield_cores)


def measure_blocks(folder, temp_c, vdd, workers=None, bands=True, aperture=True, critical=False,
                   fd_errors=FD_ERRORS):
    """Every block deck, one ngspice process each, in a pool of workers (deck_pool). The
    aperture decks run only where an eye is read over the slicer's aperture. Unless critical, the
    decks run at DECK_NICE.

    Returns (figures, pulse responses, FD pull table, band curves of each condition or none,
    diagnostics); any failed deck raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.header_from_env()
    start = time.monotonic()
    flight = channel.flight_time(UI, edge=TX_EDGE)

    # longest first (alone at tt: half the band curves 50 to 65 CPU s, fd_pull 30 to 47, a dqfd side 20 to 25,
    # the rest 25 or less)
    tasks = []
    if bands:
        # the bands in two decks a condition, so no one deck sets the pool's wall time
        tasks += [(task_bands, (folder, t, v, half, name)) for t, v in band_conditions(temp_c, vdd)
                  for half, name in ((range(4), "vco_low"), (range(4, 8), "vco_high"))]
    tasks += [(task_fd_pull, (folder, temp_c, vdd, error)) for error in fd_errors]
    tasks += [(task_dqfd_side, (folder, temp_c, vdd, side)) for side in ("low", "high")]
    tasks += [(task_pulse, (folder, t, v, flight)) for t, v in conditions(temp_c, vdd)]
    tasks += [(task, (folder, temp_c, vdd)) for task in (task_threshold, task_aperture, task_tap, task_cp_pump,
                                                          task_dbuf, task_cp_window, task_noise)
              if aperture or task is not task_aperture]
    figures, pulses, pull, parts = {}, [], {}, []
    diagnostics = {"cpu_s": {}, "ck0_minus_peak_s": {}, "peak_delay_s": {}, "summer_lag_s": {}}
    with deck_pool(workers, critical) as pool:
        futures = [pool.submit(fn, *args) for fn, args in tasks]
        try:
            for future in futures:
                out, seconds = future.result()
                diagnostics["cpu_s"].update(seconds)
                if "pulse" in out:
                    pulses.append(out["pulse"])
                    tag = _tag(out["pulse"].temp_c, out["pulse"].vdd_v)
                    diagnostics["ck0_minus_peak_s"][tag] = out["ck0_minus_peak_s"]
                    diagnostics["peak_delay_s"][tag] = out["peak_delay_s"]
                    diagnostics["summer_lag_s"][tag] = out["summer_lag_s"]
                elif "fd_pull" in out:
                    pull[out["fd_pull"][0]] = out["fd_pull"][1]
                elif "bands" in out:
                    parts.append(out["bands"])
                else:
                    figures.update(out)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    diagnostics["wall_s"] = time.monotonic() - start
    return figures, pulses, dict(sorted(pull.items())), parts, diagnostics


SOURCES = {
    "pulse": "pulse_<condition>: bench transmitter, channel, rx_term, ctle, both dfe_summers, thr_dac, dbuf "
             "and five slicers clocked at the lane's phases; half of a lone 1 bit's run less a zeros run",
    "tap_step_v": "tap: front end at DC, tap codes with the decision held both ways, mean of both signs",
    "thr_step_v": "threshold_<round>: error slicer trip points on the even summer at codes 0, 16 and 32, "
                  "times the summer's DC gain (summer_gain)",
    "thr_zero_v": "threshold_<round>: the trip points' line at code 0",
    "noise_v_rms": "noise: .noise of the front end at the even summer output, 1 MHz to 5 GHz",
    "i_pd_up_a": "cp_pump: into Vctrl held at 0.9 V", "i_pd_dn_a": "cp_pump: into Vctrl held at 0.9 V",
    "i_fd_up_a": "cp_pump: into Vctrl held at 0.9 V", "i_fd_dn_a": "cp_pump: into Vctrl held at 0.9 V",
    "r_ohm": "cp_pump: fit to the admittance at Vctrl", "c1_f": "cp_pump: fit to the admittance at Vctrl",
    "c2_f": "cp_pump: fit to the admittance at Vctrl, with 60 fF for the VCO's input and wire",
    "narrow_v": "cp_window: C1 where vc_lo and vc_hi rise on slow ramps of Vctrl",
    "wide_v": "cp_window: C1 where vc_lo and vc_hi rise on slow ramps of Vctrl",
    "preset_v": "cp_pump: C1 with vc_preset high and Vctrl free",
    "bands": "vco_low/, vco_high/: model.vco_decks.band_curves, two decks (bands 0 to 3, 4 to 7) a "
             "temperature and supply",
    "fd_pull_per_kbit": "fd_pull_<error>: benches/fd_pull.sp at one error each, 127 bits",
    "fd_window_s": "dqfd_<side>_<ps>: benches/dqfd.sp, data edges stepped from +-300 ps of ck2 to the first that fires",
    "dbuf_delay_s": "dbuf: benches/dqfd.sp at the lock point, mean of a rising and a falling edge",
    "aperture_s": "aperture_late, aperture_early: the slicer_timing bench's stepped input on +-16 mV",
    "summer_peak_delay_s": "pulse_<condition>: the even summer's peak less the lone bit's start at the transmitter",
    "summer_lag_s": "pulse_<condition>: the even summer's half-height times less the CTLE output's",
}


def measure(folder, corner, temp_c, vdd, workers=None, report=None, aperture=True, critical=False,
            fd_errors=FD_ERRORS):
    """Lane parameters at the corner from its block decks and band curves; without aperture, the
    slicer's aperture is left unmeasured (None).

    report, when given, is filled with the figures that LaneParams does not hold (pump spreads,
    tap step of each sign, the ck0 edge against the pulse peak, CPU seconds a deck, wall time).
    """
    figures, pulses, pull, parts, diagnostics = measure_blocks(folder, temp_c, vdd, workers, aperture=aperture,
                                                               critical=critical, fd_errors=fd_errors)
    params = LaneParams(
        corner=corner, temp_c=float(temp_c), vdd_v=float(vdd), pulse=pulses,
        tap_step_v=figures["tap_step_v"], thr_step_v=figures["thr_step_v"], thr_zero_v=figures["thr_zero_v"],
        noise_v_rms=figures["noise_v_rms"],
        i_pd_up_a=figures["i_pd_up_a"], i_pd_dn_a=figures["i_pd_dn_a"],
        i_fd_up_a=figures["i_fd_up_a"], i_fd_dn_a=figures["i_fd_dn_a"],
        r_ohm=figures["r_ohm"], c1_f=figures["c1_f"], c2_f=figures["c2_f"],
        narrow_v=figures["narrow_v"], wide_v=figures["wide_v"], preset_v=figures["preset_v"],
        bands=merge_bands(parts), fd_pull_per_kbit=pull,
        fd_window_s=(figures["fd_edge_low_s"], figures["fd_edge_high_s"]),
        dbuf_delay_s=figures["dbuf_delay_s"],
        sources=dict(SOURCES) if aperture else dict(
            SOURCES, aperture_s="not measured yet: acquisition reads no eye, and measure_aperture adds it"),
        summer_peak_delay_s=diagnostics["peak_delay_s"][_tag(temp_c, vdd)],
        summer_lag_s=diagnostics["summer_lag_s"][_tag(temp_c, vdd)], aperture_s=figures.get("aperture_s"))
    if report is not None:
        report.update(diagnostics)
        report.update({k: v for k, v in figures.items() if k not in LaneParams.__dataclass_fields__})
    return params


def measure_aperture(folder, params, workers=None, report=None):
    """Parameters that measure() took without the slicer's aperture, completed with it at their own
    temperature and supply. A bench that runs acquisition before it reads any eye takes these decks
    last. report, when given, is filled with the CPU seconds of each deck and the wall time."""
    if params.aperture_s is not None:
        raise DeckError("the parameters hold the slicer's aperture already")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    edges, cpu = [], {}
    # both sides at once, since nothing else runs beside them
    with deck_pool(workers or len(APERTURE_SIDES)) as pool:
        futures = [pool.submit(task_aperture_side, folder, params.temp_c, params.vdd_v, name, offset)
                   for name, offset in APERTURE_SIDES]
        for future in futures:
            edge, seconds = future.result()
            edges.append(edge)
            cpu.update(seconds)
    if report is not None:
        report.update({"cpu_s": cpu, "wall_s": time.monotonic() - start})
    return dataclasses.replace(params, aperture_s=aperture_from_edges(*edges),
                               sources=dict(params.sources, aperture_s=SOURCES["aperture_s"]))


def fill_bands(own, parts):
    """Band curves over the ramp's grid from the corner's own curves (every band, one condition) and
    curves of a few bands at every condition.

    A band measured at a condition keeps its curve there; any other band takes its own-condition
    curve scaled by the drift that the nearest measured band shows at that condition.
    """
    if len(own.temps_c) != 1 or len(own.vdds_v) != 1 or sorted(own.bands) != list(range(8)):
        raise DeckError("the corner's own band curves must hold every band at one condition")
    temps = sorted({p.temps_c[0] for p in parts})
    vdds = sorted({p.vdds_v[0] for p in parts})
    if (own.temps_c[0], own.vdds_v[0]) not in {(p.temps_c[0], p.vdds_v[0]) for p in parts}:
        raise DeckError("the ramp's band curves leave out the corner's own condition")
    if len(parts) != len(temps) * len(vdds):
        raise DeckError(f"band curves at {len(parts)} conditions do not fill {len(temps)} x {len(vdds)}")
    base = np.asarray(own.freq_hz, dtype=float)[0, 0]
    table = np.full((len(temps), len(vdds), 8, len(own.vctrl_v)), np.nan)
    for p in parts:
        if list(p.vctrl_v) != list(own.vctrl_v):
            raise DeckError("the ramp's band curves take other control voltages than the corner's")
        here = np.asarray(p.freq_hz, dtype=float)[0, 0]
        for band in range(8):
            nearest = min(p.bands, key=lambda b: (abs(b - band), b))
            k = p.bands.index(nearest)
            table[temps.index(p.temps_c[0]), vdds.index(p.vdds_v[0]), band] = base[band] * here[k] / base[nearest]
    return BandCurves(bands=list(range(8)), vctrl_v=list(own.vctrl_v), temps_c=temps, vdds_v=vdds,
                      freq_hz=table.tolist())


# the decks of the figures that the ramp takes at its other conditions, longest first
FIGURE_TASKS = ("threshold", "cp_pump", "tap", "noise")


def condition_figures(temp_c, vdd, found):
    """ConditionFigures from the figures that the FIGURE_TASKS decks gave at one condition."""
    missing = [name for name in CONDITION_FIGURES if name not in found]
    if missing:
        raise DeckError(f"no {', '.join(missing)} at {temp_c:g} C, {vdd:g} V")
    return ConditionFigures(temp_c=float(temp_c), vdd_v=float(vdd),
                            **{name: float(found[name]) for name in CONDITION_FIGURES})


def own_band_curve(curves, band):
    """One band's curve out of the corner's own band curves (one condition, every band)."""
    if len(curves.temps_c) != 1 or len(curves.vdds_v) != 1 or band not in curves.bands:
        raise DeckError(f"the corner's own band curves must hold band {band} at one condition")
    row = curves.freq_hz[0][0][curves.bands.index(band)]
    return BandCurves(bands=[band], vctrl_v=list(curves.vctrl_v), temps_c=list(curves.temps_c),
                      vdds_v=list(curves.vdds_v), freq_hz=[[[list(row)]]])


def ramp_params(folder, params, band, workers=None, report=None):
    """The corner's parameters extended for the ramp: pulse responses, tap and threshold steps,
    noise and pump currents at its other temperatures and supplies, and band curves over the whole
    grid of them, measured for the trained band.

    The ramp is run in that band (a band change fails its row), so the other bands, which the
    training at 27 C searches through, take their corner curves scaled by its drift. At the
    corner's own condition the band keeps the corner's curve, since its deck would only repeat.
    The filter's R, C1 and C2 are passives and stay at the corner. report, when given, is filled
    with the CPU seconds of each deck and of each kind of deck, and the wall time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    flight = channel.flight_time(UI, edge=TX_EDGE)
    own = (params.temp_c, params.vdd_v)
    others = [c for c in conditions(*own, ramp=True) if c != own]
    bands = [band]
    figure_tasks = {"threshold": task_threshold, "cp_pump": task_cp_pump, "tap": task_tap, "noise": task_noise}
    tasks = [("bands", (t, v), task_bands, (folder, t, v, bands, "vco_ramp"))
             for t, v in band_conditions(*own, ramp=True) if (t, v) != own]
    tasks += [("pulse", (t, v), task_pulse, (folder, t, v, flight)) for t, v in others]
    tasks += [(kind, (t, v), figure_tasks[kind], (folder / f"figures_{_tag(t, v)}", t, v))
              for kind in FIGURE_TASKS for t, v in others]
    pulses, parts = list(params.pulse), [own_band_curve(params.bands, band)]
    found = {c: {} for c in others}
    cpu, cpu_by_kind = {}, {}
    with deck_pool(workers) as pool:
        futures = [pool.submit(fn, *args) for _, _, fn, args in tasks]
        try:
            for (kind, condition, _, _), future in zip(tasks, futures):
                out, seconds = future.result()
                tag = _tag(*condition)
                for name, value in seconds.items():
                    cpu[name if name.endswith(tag) else f"{name}_{tag}"] = value
                cpu_by_kind[kind] = cpu_by_kind.get(kind, 0.0) + sum(seconds.values())
                if kind == "pulse":
                    pulses.append(out["pulse"])
                elif kind == "bands":
                    parts.append(out["bands"])
                else:
                    found[condition].update(out)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    records = [condition_figures(t, v, found[(t, v)]) for t, v in others]
    if report is not None:
        report.update({"cpu_s": cpu, "cpu_by_kind_s": cpu_by_kind, "wall_s": time.monotonic() - start})

    where = ("; at the ramp's other temperatures and supplies in condition_figures, from the same deck in "
             "figures_<condition>/")
    sources = dict(params.sources, bands=f"vco/ and vco_ramp/: every band at the corner; bands {bands} at "
                   "every other temperature and supply of the ramp, the others scaled by the nearest one's drift",
                   condition_figures="figures_<condition>/: tap, threshold, noise and cp_pump decks at each "
                   "temperature and supply of the pulse responses other than the corner's own; R, C1 and C2 "
                   "stay at the corner")
    for name in CONDITION_FIGURES:
        sources[name] = params.sources.get(name, SOURCES[name]) + where
    return dataclasses.replace(params, pulse=pulses, bands=fill_bands(params.bands, parts), sources=sources,
                               condition_figures=records)
