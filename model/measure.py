"""Measurements on simulated waveforms and sweeps.

Every function raises ValueError when its input cannot give the figure (too short, out of range,
missing a band or a level), so a bench never reports a number it did not measure.
"""

import re
from pathlib import Path

import numpy as np


def _arrays(*vectors):
    out = [np.asarray(v, dtype=float) for v in vectors]
    n = len(out[0])
    for v in out:
        if v.ndim != 1 or len(v) != n:
            raise ValueError("waveform vectors must be one-dimensional and of equal length")
        if not np.all(np.isfinite(v)):
            raise ValueError("waveform holds a non-finite value")
    if n < 2:
        raise ValueError("waveform has fewer than two points")
    if np.any(np.diff(out[0]) <= 0):
        raise ValueError("time must increase")
    return out


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated, rising or falling."""
    t, v = _arrays(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mid_level(v):
    v = np.asarray(v, dtype=float)
    lo, hi = np.min(v), np.max(v)
    if hi - lo <= 0:
        raise ValueError("waveform does not swing")
    return 0.5 * (lo + hi)


def ring_frequency(t, v, start=None, min_periods=3):
    """Frequency of a periodic waveform from its rising crossings of mid-swing after start."""
    t, v = _arrays(t, v)
    if start is not None:
        keep = t >= start
        t, v = t[keep], v[keep]
        if len(t) < 2:
            raise ValueError("no waveform after the start time")
    edges = crossings(t, v, mid_level(v))
    if len(edges) < min_periods + 1:
        raise ValueError(f"only {len(edges)} rising edges, need {min_periods + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# Frequency-domain figures

def _gain_at(freq, h, f_at):
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(h))
    if not (freq[0] <= f_at <= freq[-1]):
        raise ValueError(f"{f_at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(np.log(f_at), np.log(freq), mag)


def boost_db(freq, h, f_boost=625e6, f_dc_max=1e6):
    """Gain at f_boost over the gain at the sweep's lowest frequency (which must be DC-like)."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must increase")
    if freq[0] > f_dc_max:
        raise ValueError(f"sweep starts at {freq[0]:g} Hz, above {f_dc_max:g} Hz, so it has no DC gain")
    dc = np.abs(np.asarray(h)[0])
    if dc <= 0:
        raise ValueError("zero DC gain")
    return 20 * np.log10(_gain_at(freq, h, f_boost) / dc)


def return_loss_db(freq, v_pad, f_lo=50e6, f_hi=625e6, v_source=1.0):
    """Worst differential S11 in dB over f_lo..f_hi for a 100 ohm port of open-circuit voltage v_source.

    With a matched source, the port voltage is v_source * (1 + S11) / 2.
    """
    freq = np.asarray(freq, dtype=float)
    v_pad = np.asarray(v_pad)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must increase")
    if freq[0] > f_lo or freq[-1] < f_hi:
        raise ValueError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    band = (freq >= f_lo) & (freq <= f_hi)
    if np.count_nonzero(band) < 5:
        raise ValueError("fewer than five points in the band")
    s11 = 2 * v_pad[band] / v_source - 1
    return float(np.max(20 * np.log10(np.abs(s11))))


# Slicer

def clocked_decisions(t, vin, clk, q, settle_fraction=0.9):
    """Input at each clock rising edge and the decision held just before the next one.

    Returns (input values, decisions as 0/1) for every edge that has a following edge.
    """
    t, vin, clk, q = _arrays(t, vin, clk, q)
    level = mid_level(clk)
    edges = crossings(t, clk, level)
    if len(edges) < 3:
        raise ValueError("fewer than three clock edges")
    period = np.median(np.diff(edges))
    at = edges[:-1] + settle_fraction * period
    v_at = np.interp(edges[:-1], t, vin)
    q_at = np.interp(at, t, q)
    q_level = mid_level(q) if np.ptp(q) > 0.2 * np.ptp(clk) else level
    return v_at, (q_at > q_level).astype(int)


def switching_point(values, decisions):
    """Input at which decisions switch from 0 to 1: the split that misclassifies fewest samples.

    Needs both decisions present; the answer is the midpoint between the two samples at the split.
    """
    values = np.asarray(values, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(values) != len(decisions) or len(values) < 2:
        raise ValueError("need equal, non-trivial lists of inputs and decisions")
    if decisions.min() == decisions.max():
        raise ValueError("decisions never switch over the input range")
    order = np.argsort(values, kind="stable")
    v, d = values[order], decisions[order]
    ones_below = np.concatenate([[0], np.cumsum(d)])
    zeros_above = np.concatenate([np.cumsum((1 - d)[::-1])[::-1], [0]])
    cost = ones_below + zeros_above
    k = int(np.argmin(cost))
    if k == 0 or k == len(v):
        raise ValueError("switching point at the end of the input range")
    return 0.5 * (v[k - 1] + v[k])


def slicer_offset(t, vin, clk, q):
    v, d = clocked_decisions(t, vin, clk, q)
    return switching_point(v, d)


# VCO bands

VCO_FILE = re.compile(r"vco_b(\d)_v(\d+)\.txt$")


def band_table(freqs):
    """freqs: {(band, vctrl_v): Hz}. Checks the grid is whole and returns (bands, vctrls, MHz array)."""
    bands = sorted({b for b, _ in freqs})
    vctrls = sorted({v for _, v in freqs})
    if len(bands) < 2 or len(vctrls) < 2:
        raise ValueError("need at least two bands and two control voltages")
    table = np.full((len(bands), len(vctrls)), np.nan)
    for (b, v), f in freqs.items():
        table[bands.index(b), vctrls.index(v)] = f / 1e6
    if np.isnan(table).any():
        raise ValueError("the band and control-voltage grid has holes")
    return bands, vctrls, table


def vco_figures(freqs, band_lo=560.0, band_hi=690.0, targets=(562.5, 687.5), mid=0.9):
    """Reach, least overlap and the holding band for each target frequency, from a band table.

    Overlap is taken over adjacent bands whose ranges reach into band_lo..band_hi. The holding
    band of a target is the band whose control voltage for it lies nearest mid.
    """
    bands, vctrls, mhz = band_table(freqs)
    lo = mhz.min(axis=1)
    hi = mhz.max(axis=1)
    fig = {"low_reach_mhz": float(lo[0]), "high_reach_mhz": float(hi[-1])}
    if np.any(np.diff(lo) <= 0) or np.any(np.diff(hi) <= 0):
        raise ValueError("bands are not in rising order of frequency")
    overlaps = []
    for i in range(len(bands) - 1):
        reach = (hi[i] >= band_lo and lo[i] <= band_hi) or (hi[i + 1] >= band_lo and lo[i + 1] <= band_hi)
        if reach:
            overlaps.append(hi[i] - lo[i + 1])
    if not overlaps:
        raise ValueError(f"no band reaches into {band_lo} to {band_hi} MHz")
    fig["overlap_mhz"] = float(min(overlaps))
    for target in targets:
        best = None
        for i, b in enumerate(bands):
            row = mhz[i]
            if not (row.min() <= target <= row.max()) or np.any(np.diff(row) <= 0):
                continue
            v = float(np.interp(target, row, vctrls))
            if best is None or abs(v - mid) < abs(best[1] - mid):
                best = (b, v)
        tag = f"{target:g}".replace(".", "p")
        fig[f"hold_band_{tag}"] = best[0] if best else -1
        fig[f"hold_vctrl_{tag}_v"] = best[1] if best else float("nan")
    return fig


def read_vco_folder(folder, frequency):
    """Ring frequency of every vco_b<B>_v<MV>.txt in folder, as frequency(path) reads it."""
    freqs = {}
    for path in sorted(Path(folder).glob("vco_b*_v*.txt")):
        m = VCO_FILE.search(path.name)
        if not m:
            raise ValueError(f"{path.name} names no band and control voltage")
        try:
            freqs[(int(m.group(1)), int(m.group(2)) / 1000)] = frequency(path)
        except ValueError as exc:
            raise ValueError(f"{path.name}: {exc}") from None
    if not freqs:
        raise ValueError(f"no vco_b*_v*.txt files in {folder}")
    return freqs


# Lane

def align(received, sent, min_overlap, lags=None, parity=None):
    """Lag L (received[i] against sent[i + L]) with the fewest mismatches.

    Lags are those given (by default all), that leave at least min_overlap bits in common, and,
    with parity 0 or 1, only even or odd ones. A periodic pattern such as PRBS7 matches at lags
    one period apart, so a caller that needs the true lag passes a window narrower than a period.
    Returns (lag, mismatches over the overlap); ties go to the smallest lag.
    """
    r = np.asarray(received, dtype=int)
    s = np.asarray(sent, dtype=int)
    if len(r) < min_overlap or len(s) < min_overlap:
        raise ValueError("too few bits to align")
    if lags is None:
        lags = range(-len(r) + min_overlap, len(s) - min_overlap + 1)
    best = None
    for lag in lags:
        if parity is not None and lag % 2 != parity:
            continue
        i0 = max(0, -lag)
        i1 = min(len(r), len(s) - lag)
        if i1 - i0 < min_overlap:
            continue
        errors = int(np.count_nonzero(r[i0:i1] != s[i0 + lag:i1 + lag]))
        if best is None or errors < best[1]:
            best = (lag, errors)
    if best is None:
        raise ValueError("no lag leaves enough bits in common")
    return best


def count_errors(received, sent, lag, first, count):
    """Mismatches over sent indices first..first+count-1, and how many of them received covers."""
    r = np.asarray(received, dtype=int)
    s = np.asarray(sent, dtype=int)
    if first < 0 or first + count > len(s):
        raise ValueError("checked range lies outside the sent bits")
    errors = checked = 0
    for j in range(first, first + count):
        i = j - lag
        if 0 <= i < len(r):
            checked += 1
            errors += int(r[i] != s[j])
    return errors, checked


def eye_height(values, bits):
    """Inner eye: lowest sample of the 1s less the highest sample of the 0s (negative if closed)."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if len(values) != len(bits) or len(values) == 0:
        raise ValueError("need one bit for every sample")
    ones, zeros = values[bits == 1], values[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def energy_per_bit(t, i_supply, vdd, t0, t1, bits):
    """Supply energy over t0..t1 per bit, with i_supply the current drawn from the supply."""
    t, i_supply = _arrays(t, i_supply)
    if bits <= 0:
        raise ValueError("no bits")
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise ValueError("energy window lies outside the waveform")
    grid = np.linspace(t0, t1, max(2, int((t1 - t0) / np.min(np.diff(t)))) + 1)
    current = np.interp(grid, t, i_supply)
    return float(vdd * np.trapezoid(current, grid) / bits)


def words_to_bits(words):
    """Words as lists of bit values, dout0 first (oldest), into one bit stream."""
    return np.asarray([b for w in words for b in w], dtype=int)


def sample_words(t, clk, lines, settle=0.0):
    """Sample each line at every rising edge of clk (plus settle); lines is a list of waveforms
    (dout0 first). Returns an array (edges, lines) of 0/1 using each line's own mid-swing."""
    t, clk = _arrays(t, clk)
    level = mid_level(clk)
    edges = crossings(t, clk, level) + settle
    edges = edges[edges <= t[-1]]
    if len(edges) == 0:
        raise ValueError("no clock edges")
    out = []
    for v in lines:
        _, v = _arrays(t, v)
        out.append(np.interp(edges, t, v) > level)
    return edges, np.array(out, dtype=int).T


def fit_cursors(values, bits, postcursors=3):
    """Least-squares cursors of sampled values on the current and previous bits (as +-1).

    values[i] ~ offset + h0 * b[i] + h1 * b[i-1] + ... + hN * b[i-N]; bits[i] is the bit that
    values[i] samples, so bits must hold postcursors more bits before the first sample.
    Returns (array [h0, h1, ..., hN], offset).
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits, dtype=int)
    n = postcursors
    if len(bits) != len(values) + n:
        raise ValueError(f"need {n} bits before the first sample: {len(bits)} bits for {len(values)} samples")
    if not np.all(np.isfinite(values)) or not set(np.unique(bits)) <= {0, 1}:
        raise ValueError("values must be finite and bits 0 or 1")
    if len(values) < 4 * (n + 2):
        raise ValueError("too few samples for the fit")
    signs = 2.0 * bits - 1
    a = np.column_stack([signs[n - k:len(signs) - k] for k in range(n + 1)] + [np.ones(len(values))])
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError("the bit pattern cannot separate the cursors")
    solution, *_ = np.linalg.lstsq(a, values, rcond=None)
    return solution[:-1], float(solution[-1])


def time_interval_error(edges, period):
    """Peak-to-peak and rms time-interval error of clock edges against an ideal clock of period.

    The ideal clock's phase is the edges' mean, so only the wander about it counts.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("need at least three rising edges in order")
    if period <= 0:
        raise ValueError("period must be positive")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise ValueError("an edge is missing or extra against the period")
    error = edges - edges[0] - index * period
    error -= error.mean()
    return float(np.ptp(error)), float(np.sqrt(np.mean(error ** 2)))


# VCO drift

def holding_band(freqs, target_hz):
    """Band whose frequency at one control voltage lies nearest target_hz (as a ratio);
    freqs: {band: Hz}."""
    if not freqs:
        raise ValueError("no bands")
    values = np.asarray(list(freqs.values()), dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or target_hz <= 0:
        raise ValueError("frequencies must be finite and positive")
    return min(freqs, key=lambda b: abs(np.log(freqs[b] / target_hz)))


def _grid_index(grid, value, what):
    hits = [i for i, g in enumerate(grid) if abs(g - value) <= 1e-6 * max(1.0, abs(value))]
    if not hits:
        raise ValueError(f"no {what} {value:g} in the grid {list(grid)}")
    return hits[0]


def vco_drift(curves, vdd, vctrl_v=0.9, step=0.05, cold_c=-40.0, room_c=27.0, hot_c=105.0):
    """Ring drift at a fixed control voltage, in %, worst over the curves' bands.

    heat: room to hot at vdd. span: hot against cold with the supply stepped apart, either way.
    supply step: vdd to vdd * (1 -+ step), either way, at each of the three temperatures.
    curves is a BandCurves whose grid holds the three temperatures and the three supplies.
    """
    table = np.asarray(curves.freq_hz, dtype=float)
    shape = (len(curves.temps_c), len(curves.vdds_v), len(curves.bands), len(curves.vctrl_v))
    if table.shape != shape:
        raise ValueError(f"frequency table is {table.shape}, the grid {shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("frequencies must be finite and positive")
    cold, room, hot = (_grid_index(curves.temps_c, t, "temperature") for t in (cold_c, room_c, hot_c))
    low, mid, high = (_grid_index(curves.vdds_v, vdd * s, "supply") for s in (1 - step, 1, 1 + step))
    f = table[:, :, :, _grid_index(curves.vctrl_v, vctrl_v, "control voltage")]
    heat = np.abs(f[hot, mid] / f[room, mid] - 1)
    span = np.maximum(np.abs(f[hot, low] / f[cold, high] - 1), np.abs(f[hot, high] / f[cold, low] - 1))
    supply = np.max([np.abs(f[t, s] / f[t, mid] - 1)
                     for t in (cold, room, hot) for s in (low, high)], axis=0)
    return {"drift_heat_pct": 100 * float(heat.max()), "drift_span_pct": 100 * float(span.max()),
            "supply_step_pct": 100 * float(supply.max())}


def _window_mean(t, v, t0, t1):
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no waveform from {t0:.4g} to {t1:.4g} s")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


def _smoothed(t, v, width, step=None):
    """v on a uniform grid, averaged over a centred window of width."""
    step = step or width / 20
    grid = np.arange(t[0], t[-1], step)
    n = max(1, int(round(width / step)))
    if len(grid) < n:
        raise ValueError("waveform is shorter than the averaging window")
    level = np.convolve(np.interp(grid, t, v), np.ones(n) / n, mode="valid")
    return grid[n - 1:] - 0.5 * (n - 1) * step, level


def supply_steps(t, v, edges, window):
    """Settled change of v across each supply step, worst magnitude.

    edges are the step times in order; each step is read from the mean over window before it to
    the mean over window before the next edge (or the waveform's end).
    """
    t, v = _arrays(t, v)
    edges = sorted(edges)
    if not edges:
        raise ValueError("no supply steps")
    ends = edges[1:] + [t[-1]]
    if any(b - a <= window for a, b in zip(edges, ends)) or edges[0] - window < t[0]:
        raise ValueError("a settled window does not fit between the steps")
    levels = [_window_mean(t, v, edges[0] - window, edges[0])]
    levels += [_window_mean(t, v, end - window, end) for end in ends]
    return max(abs(b - a) for a, b in zip(levels[:-1], levels[1:]))


def load_steps(t, v, edges, window, ripple, band=1e-3):
    """Peak deviation and settling time of v after each load step, each the worst over the steps.

    Before each edge the level is the mean over window; after it v is averaged over a centred
    window of width ripple, and its peak deviation is taken from that level. It has settled when
    it stays within band of the mean over the last window before the next edge (or the waveform's
    end). Returns (peak in V, settling time in s).
    """
    t, v = _arrays(t, v)
    edges = sorted(edges)
    if not edges:
        raise ValueError("no load steps")
    ends = edges[1:] + [t[-1]]
    if any(b - a <= window + ripple for a, b in zip(edges, ends)) or edges[0] - window < t[0]:
        raise ValueError("a settled window does not fit between the steps")
    ts, vs = _smoothed(t, v, ripple)
    peak = settle = 0.0
    for edge, end in zip(edges, ends):
        before = _window_mean(t, v, edge - window, edge)
        after = _window_mean(t, v, end - window, end)
        # the average must not reach past the next edge
        keep = (ts >= edge) & (ts <= end - ripple / 2)
        dev = vs[keep] - before
        peak = max(peak, float(np.max(np.abs(dev))))
        outside = np.nonzero(np.abs(vs[keep] - after) > band)[0]
        if len(outside) and ts[keep][outside[-1]] > end - window:
            raise ValueError(f"the step at {edge:.4g} s does not settle within {band * 1e3:g} mV")
        settle = max(settle, float(ts[keep][outside[-1]] - edge) if len(outside) else 0.0)
    return peak, settle


# Ring rail dropout

def _falling_sweep(vdd, v):
    vdd, v = (np.asarray(x, dtype=float) for x in (vdd, v))
    if vdd.ndim != 1 or vdd.shape != v.shape or len(vdd) < 3:
        raise ValueError("a supply sweep needs at least three points of supply and rail")
    if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(v))):
        raise ValueError("supply sweep holds a non-finite value")
    order = np.argsort(-vdd)
    vdd, v = vdd[order], v[order]
    if np.any(np.diff(vdd) >= 0):
        raise ValueError("supply sweep repeats a supply")
    return vdd, v


def sensitivity_crossing(vdd, v, level=0.25):
    """Supply at which the rail's sensitivity dv/dvdd first reaches level, sweeping down.

    The sensitivity of each step sits at the step's middle supply, and the crossing is
    interpolated between the last step below level and the first one at or above it. The sweep
    may run either way.
    """
    vdd, v = _falling_sweep(vdd, v)
    slope = np.diff(v) / np.diff(vdd)
    middle = 0.5 * (vdd[:-1] + vdd[1:])
    if slope[0] >= level:
        raise ValueError(f"sensitivity is {slope[0]:.3g} at the top of the sweep, {vdd[0]:g} V")
    above = np.nonzero(slope >= level)[0]
    if not len(above):
        raise ValueError(f"sensitivity never reaches {level:g} down to {vdd[-1]:g} V")
    k = above[0]
    s0, s1 = slope[k - 1], slope[k]
    return float(middle[k - 1] + (level - s0) * (middle[k] - middle[k - 1]) / (s1 - s0))


def dropout_margin_mv(sweeps, floor_v=1.71, level=0.25):
    """Worst margin in mV of the sensitivity crossing below floor_v over the sweeps.

    sweeps: {name: (vdd, vring)}. Returns (margin, name of the worst sweep); a rail whose
    crossing lies above floor_v reads negative.
    """
    if not sweeps:
        raise ValueError("no supply sweeps")
    margins = {name: 1000 * (floor_v - sensitivity_crossing(vdd, v, level))
               for name, (vdd, v) in sweeps.items()}
    worst = min(margins, key=margins.get)
    return margins[worst], worst


def rail_span_mv(cold, hot, supply_v):
    """Difference in mV between two rail sweeps, (vdd, vring) each, at one supply."""
    levels = []
    for vdd, v in (cold, hot):
        vdd, v = _falling_sweep(vdd, v)
        if not vdd[-1] - 1e-9 <= supply_v <= vdd[0] + 1e-9:
            raise ValueError(f"a sweep does not reach {supply_v:g} V")
        levels.append(np.interp(supply_v, vdd[::-1], v[::-1]))
    return float(1000 * abs(levels[1] - levels[0]))


def start_error_mv(t, v, supply, sweep, window):
    """How far v sits, over the last window of a start-up run, from a DC sweep's level at the
    run's final supply, in mV. sweep is (vdd, v)."""
    t, v, supply = _arrays(t, v, supply)
    if t[-1] - t[0] <= window:
        raise ValueError("start-up run is shorter than its settled window")
    sweep_vdd, sweep_v = _falling_sweep(*sweep)
    final = supply[-1]
    if not sweep_vdd[-1] <= final <= sweep_vdd[0]:
        raise ValueError(f"final supply {final:g} V lies outside the sweep")
    level = np.interp(final, sweep_vdd[::-1], sweep_v[::-1])
    return 1000 * abs(_window_mean(t, v, t[-1] - window, t[-1]) - level)


# Loop gain

def loop_margin(freq, v_return, v_forward, i_forward):
    """Phase margin of a loop broken with Tian's probe, from the probe's two AC runs.

    The probe is a voltage source in series at the break and a current source into the break's
    return side. With a voltage injected alone, v_return and v_forward are the two sides of the
    break. With a unit current injected alone, i_forward is the part that flows on into the forward
    side. Middlebrook's two ratios, Tv = -v_return / v_forward and Ti = (1 - i_forward) / i_forward,
    give the loop gain as 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti).

    Returns (phase margin in degrees, unity-gain frequency in Hz, gain at the lowest frequency in
    dB). A loop that is not negative feedback at the lowest frequency, or whose gain does not fall
    through unity exactly once within the sweep, has no margin.
    """
    freq = np.asarray(freq, dtype=float)
    sides = [np.asarray(v, dtype=complex) for v in (v_return, v_forward, i_forward)]
    if freq.ndim != 1 or any(v.shape != freq.shape for v in sides):
        raise ValueError("frequency and probe vectors must be one-dimensional and of equal length")
    if len(freq) < 3:
        raise ValueError("a loop-gain sweep needs at least three frequencies")
    if not all(np.all(np.isfinite(v)) for v in [freq] + sides):
        raise ValueError("loop-gain sweep holds a non-finite value")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increase")
    v_return, v_forward, i_forward = sides
    if np.any(v_forward == v_return) or np.any(v_forward == 0):
        raise ValueError("the voltage injection reached neither side of the break")

    inverse = v_forward / (v_forward - v_return) + i_forward
    if np.any(inverse == 0):
        raise ValueError("the loop gain is infinite at a point of the sweep")
    gain = 1 / inverse - 1
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude = np.abs(gain)
    dc_db = float(20 * np.log10(magnitude[0]))
    if abs(phase[0]) >= 90:
        raise ValueError(f"the loop gain's phase is {phase[0]:.1f} deg at {freq[0]:g} Hz, "
                         "so the loop is not negative feedback there")
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {dc_db:.2f} dB at {freq[0]:g} Hz, not above unity")

    above = magnitude > 1
    cross = np.nonzero(above[:-1] != above[1:])[0]
    if not len(cross):
        raise ValueError(f"the loop gain never falls through unity up to {freq[-1]:g} Hz")
    if len(cross) > 1:
        where = ", ".join(f"{freq[k]:.4g}" for k in cross)
        raise ValueError(f"the loop gain crosses unity {len(cross)} times, near {where} Hz")
    k = cross[0]
    x, y = np.log(freq[k:k + 2]), np.log(magnitude[k:k + 2])
    at = x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])
    unity_hz = float(np.exp(at))
    margin = 180 + float(np.interp(at, x, phase[k:k + 2]))
    return margin, unity_hz, dc_db
