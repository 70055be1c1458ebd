"""Bit-by-bit phase model of the lane's clock recovery, loop filter, ring and decisions."""

import math
from bisect import bisect_right
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from model.params import CONDITION_FIGURES, EDGE_LEAD_S, LaneParams
from model.prbs import prbs7

BIT_RATE = 1.25e9
RING_HZ = BIT_RATE / 2
PATTERN = tuple(int(b) for b in prbs7(127))
PERIOD = len(PATTERN)
TRANSITION = tuple(PATTERN[k % PERIOD] != PATTERN[(k - 1) % PERIOD] for k in range(PERIOD))
CLAMP_V = (0.375, 1.425)
CHUNK = 1 << 14


@dataclass(slots=True)
class Controls:
    band: int = 7
    vc_preset: bool = False
    vc_narrow: bool = False
    fd_en: bool = False
    tap: int = 0
    tap_sign: int = 0
    thr: int = 0


@dataclass(slots=True)
class WordOut:
    dout: list
    eout: list
    fact_up: bool
    fact_dn: bool
    vc_hi: bool
    vc_lo: bool
    duration_s: float
    time_s: float            # end of the word, when the word register loads
    vc1_v: float
    ring_hz: float
    phase_error_ui: float    # data sampling instant against the pulse's reference, mean over the word
    summer_v: list           # what the data slicers compared, noise included
    sent: list               # sent bit nearest each decision, -1 on the idle line
    errors: int
    slips: int


def _grid_weights(grid, x):
    """(index, weight) pairs of linear interpolation on a rising grid, held at its ends."""
    if len(grid) == 1 or x <= grid[0]:
        return [(0, 1.0)]
    if x >= grid[-1]:
        return [(len(grid) - 1, 1.0)]
    k = bisect_right(grid, x) - 1
    w = (x - grid[k]) / (grid[k + 1] - grid[k])
    return [(k, 1.0 - w), (k + 1, w)]


class ConditionBlend:
    """Weights of figures taken at several (temperature, supply) conditions: linear in temperature
    along the corner's supply, plus the supply's shift at the temperature that has the most supplies
    (the corner's own on a tie)."""

    def __init__(self, conditions, ref_temp, ref_vdd):
        def along(position, keep):
            chosen = sorted((c[position], i) for i, c in enumerate(conditions) if keep(c))
            grid = [x for x, _ in chosen]
            if not chosen or len(set(grid)) != len(grid):
                raise ValueError(f"conditions {conditions} need exactly one at each temperature and supply "
                                 f"through the corner's {ref_temp} C, {ref_vdd} V")
            return grid, [i for _, i in chosen]

        def same(a, b):
            return abs(a - b) < 1e-6

        temps = sorted({c[0] for c in conditions}, key=lambda x: (-sum(same(c[0], x) for c in conditions),
                                                                   abs(x - ref_temp)))
        supply_temp = temps[0]
        self.size = len(conditions)
        self.by_temp = along(0, lambda c: same(c[1], ref_vdd))
        self.by_vdd = along(1, lambda c: same(c[0], supply_temp))
        self.base = along(1, lambda c: same(c[0], supply_temp) and same(c[1], ref_vdd))[1][0]

    def weights(self, temp_c, vdd):
        weights = [0.0] * self.size
        for (grid, index), x in ((self.by_temp, temp_c), (self.by_vdd, vdd)):
            for k, w in _grid_weights(grid, x):
                weights[index[k]] += w
        weights[self.base] -= 1.0
        return weights


def _quadrant(theta, boundary):
    y = 2.0 * (theta - boundary)
    return int(4.0 * (y - math.floor(y)))


@lru_cache(maxsize=32)
def _ideal_pull_per_kbit(error, boundary, dbuf_s, bits=127 * 60):
    """Net up pulses per 1000 bits of the ideal detector against a ring held at 625 MHz."""
    ui = 1.0 / (BIT_RATE * (1.0 + error))
    net = 0
    starts = (0.0, 0.17, 0.29, 0.41)
    for start in starts:
        q_prev = None
        period, up, dn = None, 0, 0
        for k in range(1, bits):
            if not TRANSITION[k % PERIOD]:
                continue
            t = k * ui
            q = _quadrant(start + RING_HZ * (t + dbuf_s), boundary)
            event = 1 if (q_prev == 0 and q == 3) else -1 if (q_prev == 3 and q == 0) else 0
            q_prev = q
            if event:
                here = math.floor(start + RING_HZ * t)
                if here != period:
                    net += (up > dn) - (dn > up)
                    period, up, dn = here, 0, 0
                up += event > 0
                dn += event < 0
        net += (up > dn) - (dn > up)
    return 1000.0 * net / (bits * len(starts))


def check_params(params):
    """Raise ValueError on parameters the loop model cannot run from."""
    if not isinstance(params, LaneParams):
        raise ValueError("the loop model needs LaneParams")
    if not params.pulse:
        raise ValueError("no pulse response")
    first = params.pulse[0]
    for pulse in params.pulse:
        phases = list(pulse.phases_ui)
        if phases != list(first.phases_ui) or pulse.precursors != first.precursors:
            raise ValueError("pulse responses differ in phases or precursors")
        if any(b <= a for a, b in zip(phases, phases[1:])) or phases[0] > -0.5 or phases[-1] < 0.5:
            raise ValueError(f"pulse phases must rise and span -0.5..0.5 UI, got {phases}")
        table = np.asarray(pulse.cursors_v, dtype=float)
        if table.ndim != 2 or table.shape[0] != len(phases) or table.shape[1] <= pulse.precursors:
            raise ValueError(f"pulse at {pulse.temp_c} C: cursors_v is not one row of cursors a phase")
        if table.shape != np.asarray(first.cursors_v, dtype=float).shape or not np.all(np.isfinite(table)):
            raise ValueError(f"pulse at {pulse.temp_c} C: cursor table shape or values")
    curves = params.bands
    freq = np.asarray(curves.freq_hz, dtype=float)
    shape = (len(curves.temps_c), len(curves.vdds_v), len(curves.bands), len(curves.vctrl_v))
    if freq.shape != shape or not np.all(freq > 0):
        raise ValueError(f"band curves are {freq.shape}, expected {shape} of positive frequencies")
    if sorted(curves.bands) != list(range(8)):
        raise ValueError(f"band curves must hold bands 0..7, got {curves.bands}")
    for grid in (curves.vctrl_v, curves.temps_c, curves.vdds_v):
        if any(b <= a for a, b in zip(grid, grid[1:])):
            raise ValueError(f"band curve grid does not rise: {grid}")
    for name in ("r_ohm", "c1_f", "c2_f"):
        value = getattr(params, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    check_figures(params)
    for record in condition_tables(params):
        check_figures(record)
    if not (params.dbuf_delay_s >= 0 and 0 <= params.summer_lag_s < 0.5 / BIT_RATE):
        raise ValueError("dbuf delay must not be negative, and the summer lag within half a UI")
    for name in ("narrow_v", "wide_v", "fd_window_s"):
        low, high = getattr(params, name)
        if not low < high:
            raise ValueError(f"{name} is not a rising pair: {(low, high)}")
    if not params.fd_window_s[0] < 0 < params.fd_window_s[1] < params.fd_window_s[0] + 1.0 / BIT_RATE:
        raise ValueError(f"the FD window must hold the lock point and be under one UI: {params.fd_window_s}")
    if len(params.fd_pull_per_kbit) < 2 or not all(math.isfinite(v) for v in params.fd_pull_per_kbit.values()):
        raise ValueError(f"FD pull needs at least two finite errors: {params.fd_pull_per_kbit}")


def check_figures(record):
    """Raise ValueError on tap, threshold, noise or pump figures (of LaneParams or a ConditionFigures)
    that the model cannot run from."""
    where = f" at {record.temp_c} C, {record.vdd_v} V"
    for name in CONDITION_FIGURES:
        value = getattr(record, name)
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ValueError(f"{name}{where} must be a finite number, got {value!r}")
        if name == "noise_v_rms" and value < 0:
            raise ValueError(f"noise{where} must not be negative")
        if name not in ("noise_v_rms", "thr_zero_v") and value <= 0:
            raise ValueError(f"{name}{where} must be positive, got {value!r}")


def condition_tables(params):
    """One record of the signal path and pump figures for each pulse response, in its order: the
    corner's own scalars at the corner's condition, a ConditionFigures at every other."""
    def same(a, b):
        return abs(a - b) < 1e-6

    others = [] if params.condition_figures is None else list(params.condition_figures)
    for record in others:
        if not all(hasattr(record, name) for name in ("temp_c", "vdd_v") + CONDITION_FIGURES):
            raise ValueError(f"condition figures at {getattr(record, 'temp_c', '?')} C, "
                             f"{getattr(record, 'vdd_v', '?')} V lack a field")
    out, matched = [], 0
    for pulse in params.pulse:
        if same(pulse.temp_c, params.temp_c) and same(pulse.vdd_v, params.vdd_v):
            out.append(params)
            continue
        found = [r for r in others if same(r.temp_c, pulse.temp_c) and same(r.vdd_v, pulse.vdd_v)]
        if len(found) != 1:
            raise ValueError(f"{len(found)} sets of tap, threshold, noise and pump figures at {pulse.temp_c} C, "
                             f"{pulse.vdd_v} V, where a pulse response was taken; need exactly one")
        out.append(found[0])
        matched += 1
    if matched != len(others):
        raise ValueError(f"condition figures at {[(r.temp_c, r.vdd_v) for r in others]} do not match the pulse "
                         f"responses at {[(p.temp_c, p.vdd_v) for p in params.pulse]}")
    return out


class LoopModel:
    def __init__(self, params, data_rate_error=0.0, seed=1, band=7, vc1=None, temp_c=None, vdd=None,
                 data_start_s=0.0, jitter_rms_s=8e-12, noise=True, slicer_offset_v=0.0, summer_offset_v=0.0,
                 error_slicer_offset_v=0.0, clamp_v=CLAMP_V, edge_lead_s=EDGE_LEAD_S):
        check_params(params)
        if not (math.isfinite(edge_lead_s) and abs(edge_lead_s) < 0.5 / BIT_RATE):
            raise ValueError(f"the edges' lead must lie within half a UI, got {edge_lead_s!r} s")
        self.params = params
        self.edge_lead_s = float(edge_lead_s)
        self.data_rate_error = data_rate_error
        self.ui_s = 1.0 / (BIT_RATE * (1.0 + data_rate_error))
        self.data_start_s = data_start_s
        self.jitter_rms_s = jitter_rms_s
        self._noise_on = bool(noise)
        offsets = slicer_offset_v if isinstance(slicer_offset_v, (tuple, list)) else (slicer_offset_v,) * 4
        if len(offsets) != 4:
            raise ValueError("slicer offsets are D0, D1, E0, E1")
        self.offset_d = (float(offsets[0]), float(offsets[1]))
        self.offset_e = (float(offsets[2]), float(offsets[3]))

        # The summers' offsets move everything that reads them (data and error slicers), and the
        # error slicer's own offset adds to the even summer against the threshold.
        summer = summer_offset_v if isinstance(summer_offset_v, (tuple, list)) else (summer_offset_v,) * 2
        if len(summer) != 2:
            raise ValueError("summer offsets are even, odd")
        for value in (*summer, error_slicer_offset_v):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"an offset must be a finite number of volts, got {value!r}")
        self.offset_summer = (float(summer[0]), float(summer[1]))
        self.offset_error = float(error_slicer_offset_v)
        self.clamp_v = clamp_v
        seeds = np.random.SeedSequence(seed).spawn(2)
        self._noise_rng = np.random.default_rng(seeds[0])
        self._jitter_rng = np.random.default_rng(seeds[1])

        # filter
        r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
        self._tau = r * c1 * c2 / (c1 + c2)
        self._u_gain = r * c1 / (c1 + c2)
        self._inv_rc1 = 1.0 / (r * c1)

        # detector boundary from the bench's silent window
        window_low, window_high = params.fd_window_s
        gap_centre = 0.5 * (window_low + window_high + 1.0 / BIT_RATE)
        self._fd_boundary = (0.25 + (gap_centre + params.dbuf_delay_s) * RING_HZ) % 0.5
        errors = sorted(params.fd_pull_per_kbit)
        weights = []
        for error in errors:
            ideal = _ideal_pull_per_kbit(error, self._fd_boundary, params.dbuf_delay_s)
            if abs(ideal) < 1.0:
                raise ValueError(f"the ideal detector has no pull at error {error} to scale")
            weights.append(params.fd_pull_per_kbit[error] / ideal)
        self._fd_errors, self._fd_weights = errors, weights

        # cursor sign patterns over one PRBS7 period
        pulse = params.pulse[0]
        self._pre = pulse.precursors
        self._cursors = len(pulse.cursors_v[0])
        self._phases = [float(p) for p in pulse.phases_ui]
        steps = np.diff(self._phases)
        self._phase_step = float(steps[0]) if np.allclose(steps, steps[0]) else None
        self._signs = np.array([[2 * PATTERN[(j + self._pre - k) % PERIOD] - 1 for j in range(PERIOD)]
                                for k in range(self._cursors)], dtype=float)
        order = [params.bands.bands.index(b) for b in range(8)]
        self._freq_lists = np.asarray(params.bands.freq_hz, dtype=float)[:, :, order, :].tolist()
        self._pulse_blend = ConditionBlend([(p.temp_c, p.vdd_v) for p in params.pulse], params.temp_c, params.vdd_v)
        self._pulse_tables = [np.asarray(p.cursors_v, dtype=float) for p in params.pulse]
        self._pulse_weights = None
        self._figure_rows = [[float(getattr(r, name)) for name in CONDITION_FIGURES] for r in condition_tables(params)]
        self._vgrid = [float(v) for v in params.bands.vctrl_v]
        self._conditions = None
        self.set_conditions(params.temp_c if temp_c is None else temp_c, params.vdd_v if vdd is None else vdd)

        # state
        self.time_s = 0.0
        self.half = 0
        self.vc1_v = params.preset_v if vc1 is None else float(vc1)
        self.ripple_v = 0.0
        self.ring_hz = self._freq(band, self.vc1_v)
        self.band = band
        self._last_d = 0
        self._last_e = 0
        self._last_bit = -1
        self._pd_slots = [0.0, 0.0, 0.0, 0.0]
        self._fd_up = self._fd_dn = 0
        self._fd_error = 0.0
        self._q_prev = None
        self._next_edge = max(1, math.ceil(-data_start_s / self.ui_s))
        self._jitter = []
        self._jitter_base = max(0, self._next_edge - 8)
        self._noise = []
        self._noise_index = 0

        # counts over the run
        self.bit_errors = 0
        self.checked_bits = 0
        self.slips = 0
        self.fd_pulses_up = 0
        self.fd_pulses_dn = 0
        self.fd_net_pull = 0.0

    def restart_data(self, start_s):
        """The host falls silent now and sends again from the start of its pattern at start_s, as
        data that first start there. The channel's tail of the bits already sent is cut off."""
        if not start_s > self.time_s:
            raise ValueError(f"data restart at {start_s} s, not after the model's time {self.time_s} s")
        self.data_start_s = float(start_s)
        self._next_edge = max(1, math.ceil(-start_s / self.ui_s))
        self._jitter = []
        self._jitter_base = max(0, self._next_edge - 8)
        self._last_bit = -1

    # conditions

    def set_conditions(self, temp_c, vdd):
        if self._conditions == (temp_c, vdd):
            return
        curves = self.params.bands
        self._freq_terms = [(it, iv, wt * wv) for it, wt in _grid_weights(curves.temps_c, temp_c)
                            for iv, wv in _grid_weights(curves.vdds_v, vdd)]
        self._band_rows = {}

        weights = self._pulse_blend.weights(temp_c, vdd)
        # The pulse table is rebuilt only when a weight has moved by more than 1e-3, because
        # rebuilding costs more than a word and the ramp moves the conditions every word.
        if self._pulse_weights is None or max(abs(a - b) for a, b in zip(weights, self._pulse_weights)) > 1e-3:
            cursors = sum(w * table for w, table in zip(weights, self._pulse_tables) if w)
            self._cursor_rows = cursors.tolist()
            self._pattern_rows = (cursors @ self._signs).tolist()
            self._pulse_weights = weights

        # tap and threshold steps, noise and pump currents follow the pulse's weights exactly
        blend = [0.0] * len(CONDITION_FIGURES)
        for w, row in zip(weights, self._figure_rows):
            if w:
                blend = [a + w * b for a, b in zip(blend, row)]
        figures = dict(zip(CONDITION_FIGURES, blend))
        for name, value in figures.items():
            if not (value > 0.0 or name == "thr_zero_v" or (name == "noise_v_rms" and value == 0.0)):
                raise ValueError(f"{name} blends to {value!r} at {temp_c} C, {vdd} V")
        self._tap_step, self._thr_step, self._thr_zero = (figures["tap_step_v"], figures["thr_step_v"],
                                                          figures["thr_zero_v"])
        self.noise_v = figures["noise_v_rms"] if self._noise_on else 0.0
        self._i_pd = (figures["i_pd_up_a"], figures["i_pd_dn_a"])
        self._i_fd = (figures["i_fd_up_a"], figures["i_fd_dn_a"])
        self._conditions = (temp_c, vdd)

    def _band_row(self, band):
        """Frequency against the V(C1) grid at the present conditions, and its slopes."""
        cached = self._band_rows.get(band)
        if cached is None:
            row = [0.0] * len(self._vgrid)
            for it, iv, w in self._freq_terms:
                row = [a + w * b for a, b in zip(row, self._freq_lists[it][iv][band])]
            slopes = [(b - a) / (v1 - v0) for a, b, v0, v1 in zip(row, row[1:], self._vgrid, self._vgrid[1:])]
            cached = self._band_rows[band] = (row, slopes)
        return cached

    def _freq(self, band, vc):
        grid = self._vgrid
        row, slopes = self._band_row(band)
        if vc <= grid[0]:
            return row[0]
        if vc >= grid[-1]:
            return row[-1]
        i = bisect_right(grid, vc) - 1
        return row[i] + (vc - grid[i]) * slopes[i]

    def _fd_weight(self, error):
        errors, weights = self._fd_errors, self._fd_weights
        if error <= errors[0]:
            return weights[0]
        if error >= errors[-1]:
            return weights[-1]
        i = bisect_right(errors, error) - 1
        return weights[i] + (error - errors[i]) * (weights[i + 1] - weights[i]) / (errors[i + 1] - errors[i])

    # signal at the summer

    def _cursors_at(self, phase):
        """Cursor values at a phase in UI, for the bits near the data's start."""
        rows, phases = self._cursor_rows, self._phases
        i = min(max(bisect_right(phases, phase) - 1, 0), len(phases) - 2)
        w = (phase - phases[i]) / (phases[i + 1] - phases[i])
        return [a + w * (b - a) for a, b in zip(rows[i], rows[i + 1])]

    def signal_v(self, bit, phase_ui):
        """Summer value, tap off and noiseless, at phase_ui from the reference instant of the given bit."""
        value = 0.0
        for k, h in enumerate(self._cursors_at(phase_ui)):
            sent = bit + self._pre - k
            if sent >= 0:
                value += h * (2 * PATTERN[sent % PERIOD] - 1)
        return value

    def _fill_random(self, time_end):
        if len(self._noise) - self._noise_index < 64:
            rest = self._noise[self._noise_index:]
            self._noise = rest + self._noise_rng.standard_normal(CHUNK).tolist()
            self._noise_index = 0
        last_edge = int((time_end - self.data_start_s) / self.ui_s) + 4
        first_edge = int((self.time_s - self.data_start_s) / self.ui_s) - 4
        while self._jitter_base + len(self._jitter) <= last_edge:
            self._jitter += (self.jitter_rms_s * self._jitter_rng.standard_normal(CHUNK)).tolist()
        if first_edge - self._jitter_base > 2 * CHUNK:
            del self._jitter[:CHUNK]
            self._jitter_base += CHUNK

    def _window(self, controls, vc1):
        low, high = self.params.narrow_v if controls.vc_narrow else self.params.wide_v
        return vc1 > high, vc1 < low

    # idle line without noise

    def _quiet(self, controls, tap_v):
        """True when the line is idle over the whole word and nothing moves: no noise, no pump
        current pending or ringing on C2, and decisions that repeat the last one."""
        if self.noise_v != 0.0 or self.ripple_v != 0.0 or any(self._pd_slots) or self._fd_up or self._fd_dn:
            return False
        last = self._last_d
        x = (self.time_s + 5.0 / self.ring_hz - self.data_start_s) / self.ui_s - 0.5
        if x >= -self._pre - 1.0:
            return False
        feedback = -tap_v if last else tap_v
        return all((feedback + summer + offset > 0.0) == bool(last)
                   for summer, offset in zip(self.offset_summer, self.offset_d))

    def _quiet_word(self, controls, tap_v, thr_v):
        if controls.vc_preset:
            self.vc1_v = self.params.preset_v
        self.ring_hz = f = self._freq(controls.band, self.vc1_v)
        duration = 4.0 / f
        self.time_s += duration
        self.half += 8
        self._last_e = 1 if self.offset_e[1] > 0.0 else 0
        d = self._last_d
        feedback = -tap_v if d else tap_v
        even, odd = (feedback + offset for offset in self.offset_summer)
        v1 = self.vc1_v
        vc_hi, vc_lo = self._window(controls, v1)
        return WordOut(dout=[d] * 8, eout=[1 if even + self.offset_error > thr_v else 0] * 4, fact_up=False,
                       fact_dn=False, vc_hi=vc_hi, vc_lo=vc_lo, duration_s=duration, time_s=self.time_s,
                       vc1_v=v1, ring_hz=f, phase_error_ui=math.nan, summer_v=[even, odd] * 4, sent=[-1] * 8,
                       errors=0, slips=0)

    # one word

    def step_word(self, controls):
        params = self.params
        band = controls.band
        if not 0 <= band <= 7:
            raise ValueError(f"band {band} is out of 0..7")
        self.band = band
        tap_v = controls.tap * self._tap_step * (1.0 if controls.tap_sign == 0 else -1.0)
        thr_v = self._thr_zero + controls.thr * self._thr_step
        if self._quiet(controls, tap_v):
            return self._quiet_word(controls, tap_v, thr_v)
        (freq_row, freq_slopes), vgrid = self._band_row(band), self._vgrid
        v_first, v_last = vgrid[0], vgrid[-1]
        preset, fd_en = controls.vc_preset, controls.fd_en
        clamp_low, clamp_high = self.clamp_v
        i_pd_up, i_pd_dn = self._i_pd
        i_fd_up, i_fd_dn = self._i_fd
        tau, u_gain, inv_rc1 = self._tau, self._u_gain, self._inv_rc1
        inv_tau = 1.0 / tau
        offset_d, offset_e = self.offset_d, self.offset_e
        offset_summer, offset_error = self.offset_summer, self.offset_error

        ui = self.ui_s
        rate = 1.0 / ui
        data_half_hz = 0.5 * rate
        t0 = self.data_start_s
        dbuf = params.dbuf_delay_s
        edge_shift = params.summer_lag_s - self.edge_lead_s
        boundary = self._fd_boundary
        full_from = self._cursors - 1 - self._pre
        idle_below = -self._pre - 1.0
        rows = self._pattern_rows
        last_row = len(rows) - 2
        phases = self._phases
        phase_first = phases[0]
        inv_step = 1.0 / self._phase_step if self._phase_step else None
        floor = math.floor

        self._fill_random(self.time_s + 6.0 / self.ring_hz)
        noise, n, noise_v = self._noise, self._noise_index, self.noise_v
        jitter, jitter_base = self._jitter, self._jitter_base

        t = time_start = self.time_s
        half = self.half
        v1, u, f = self.vc1_v, self.ripple_v, self.ring_hz
        last_d, last_e, last_bit = self._last_d, self._last_e, self._last_bit
        slots = self._pd_slots
        q_prev, edge = self._q_prev, self._next_edge
        fd_up, fd_dn, fd_error = self._fd_up, self._fd_dn, self._fd_error
        fd_pulse = 0.0
        fact_up = fact_dn = False
        dout, eout, summer, sent = [], [], [], []
        phase_sum = 0.0
        phase_ref = None
        errors = slips = checked = 0

        def pulse_value(when):
            # the nearest data edge carries its own jitter
            x = (when - t0) * rate - 0.5
            if x < idle_below:
                return 0.0
            k = floor(x + 1.0)
            if k > 0:
                x -= jitter[k - jitter_base] * rate
            j = floor(x + 0.5)
            p = x - j
            if j < full_from:
                return self.signal_v(j, p)
            if inv_step is None:
                r = min(max(bisect_right(phases, p) - 1, 0), last_row)
                w = (p - phases[r]) / (phases[r + 1] - phases[r])
            else:
                w = (p - phase_first) * inv_step
                r = int(w)
                if r > last_row:
                    r = last_row
                w -= r
            row = rows[r]
            jm = j % PERIOD
            return row[jm] + w * (rows[r + 1][jm] - row[jm])

        for _ in range(8):
            odd = half & 1

            # FD pulse over this ring period from the last period's events
            if not odd:
                fd_pulse = 0.0
                if fd_up != fd_dn:
                    pull = (1.0 if fd_up > fd_dn else -1.0) * self._fd_weight(fd_error)
                    self.fd_net_pull += pull
                    if pull > 0.0:
                        fact_up = True
                        self.fd_pulses_up += 1
                        fd_pulse = pull * i_fd_up
                    elif pull < 0.0:
                        fact_dn = True
                        self.fd_pulses_dn += 1
                        fd_pulse = pull * i_fd_dn
                fd_up = fd_dn = 0

            # pump, filter and ring over this half period
            i_pd = slots[half & 3]
            slots[half & 3] = 0.0
            if preset:
                v1, u = params.preset_v, 0.0
                vc = v1
                current = 0.0
            else:
                i_fd = fd_pulse if fd_en else 0.0
                if v1 + u >= clamp_high:
                    i_pd, i_fd = min(i_pd, 0.0), min(i_fd, 0.0)
                elif v1 + u <= clamp_low:
                    i_pd, i_fd = max(i_pd, 0.0), max(i_fd, 0.0)
                current = i_pd + i_fd
                u_end = current * u_gain
                du = u - u_end
                if current == 0.0 and -1e-9 < u < 1e-9:
                    vc = v1
                else:
                    dt = 0.5 / f
                    area = u_end * dt + du * tau * (1.0 - math.exp(-dt * inv_tau))
                    vc = v1 + 0.5 * area * inv_rc1 + area / dt
            if vc <= v_first:
                f = freq_row[0]
            elif vc >= v_last:
                f = freq_row[-1]
            else:
                i = bisect_right(vgrid, vc) - 1
                f = freq_row[i] + (vc - vgrid[i]) * freq_slopes[i]
            dt = 0.5 / f
            if current != 0.0 or u != 0.0:
                decay = math.exp(-dt * inv_tau)
                v1 += (u_end * dt + du * tau * (1.0 - decay)) * inv_rc1
                u = u_end + du * decay

            # data decision at ck0 or ck4
            value = pulse_value(t) + noise_v * noise[n] - (tap_v if last_d else -tap_v) + offset_summer[odd]
            d = 1 if value + offset_d[odd] > 0.0 else 0
            dout.append(d)
            summer.append(value)
            if not odd:
                eout.append(1 if value + offset_error > thr_v else 0)
            x = (t - t0) * rate - 0.5
            j = floor(x + 0.5)
            if j >= 0:
                p = x - j
                if phase_ref is None:
                    phase_ref = p
                phase_sum += p - round(p - phase_ref)
                if last_bit >= 0 and j != last_bit + 1:
                    slips += 1
                last_bit = j
                bit = PATTERN[j % PERIOD]
                sent.append(bit)
                errors += d != bit
                checked += 1
            else:
                sent.append(-1)

            # phase detector on the pair ending here, shown two half periods on
            if d != last_d:
                slots[(half + 2) & 3] = -i_pd_dn if last_e == last_d else i_pd_up
            last_d = d

            # edge sample at ck2 or ck6, the edges' lead before the quarter period, taken on the CTLE
            # output ahead of the summer
            last_e = 1 if pulse_value(t + 0.5 * dt + edge_shift) + noise_v * noise[n + 1] + offset_e[odd] > 0.0 else 0
            n += 2

            # data edges through dbuf into the frequency detector
            t_end = t + dt
            theta = 0.5 * half - f * t
            while t0 + edge * ui < t_end:
                if TRANSITION[edge % PERIOD]:
                    y = 2.0 * (theta + f * (t0 + edge * ui + jitter[edge - jitter_base] + dbuf) - boundary)
                    q = int(4.0 * (y - floor(y)))
                    if q_prev == 0 and q == 3:
                        fd_up += 1
                        fd_error = data_half_hz / f - 1.0
                    elif q_prev == 3 and q == 0:
                        fd_dn += 1
                        fd_error = data_half_hz / f - 1.0
                    q_prev = q
                edge += 1

            t = t_end
            half += 1

        self.time_s, self.half = t, half
        self.vc1_v, self.ripple_v, self.ring_hz = v1, u, f
        self._last_d, self._last_e, self._last_bit = last_d, last_e, last_bit
        self._q_prev, self._next_edge, self._noise_index = q_prev, edge, n
        self._fd_up, self._fd_dn, self._fd_error = fd_up, fd_dn, fd_error
        self.checked_bits += checked
        self.bit_errors += errors
        self.slips += slips

        duration = t - time_start
        vc_hi, vc_lo = self._window(controls, v1)
        return WordOut(dout=dout, eout=eout, fact_up=fact_up, fact_dn=fact_dn,
                       vc_hi=vc_hi, vc_lo=vc_lo, duration_s=duration, time_s=t, vc1_v=v1,
                       ring_hz=4.0 / duration,
                       phase_error_ui=phase_sum / checked if checked else math.nan,
                       summer_v=summer, sent=sent, errors=errors, slips=slips)
