"""Statistical eye and error rate at the DFE summer outputs."""

from dataclasses import dataclass

import numpy as np
from scipy.special import log_ndtr, logsumexp, ndtr

from model import measure
from model.prbs import prbs7

UI_S = 800e-12
LOG10_FLOOR = -30.0
ISI_STEP_V = 10e-6
JITTER_STEP_UI = 1 / 256
GAUSS_SPAN = 8.0


# Tap and threshold codes

def tap_value(tap, tap_sign, tap_step_v):
    """Signed tap at the summer (V): the summer subtracts it times the previous decision (+-1)."""
    if tap_sign not in (0, 1) or tap < 0:
        raise ValueError(f"tap {tap} with sign {tap_sign} is not a tap setting")
    return tap * tap_step_v if tap_sign == 0 else -tap * tap_step_v


def tap_code(value_v, tap_step_v):
    """(tap, tap_sign) nearest a signed tap value; the code is not clipped to the DAC's range."""
    if tap_step_v <= 0:
        raise ValueError("tap step must be positive")
    return int(round(abs(value_v) / tap_step_v)), int(value_v < 0)


def threshold_code(target_v, thr_step_v, thr_zero_v=0.0):
    """Threshold code nearest target_v; not clipped, so a target beyond full scale shows as such."""
    if thr_step_v <= 0:
        raise ValueError("threshold step must be positive")
    return int(round((target_v - thr_zero_v) / thr_step_v))


# Pulse table

def _cursor_table(raw, phases, precursors, what):
    """One cursor table checked against the phases; at least one post-cursor column."""
    try:
        table = np.asarray(raw, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{what} is not a table of numbers ({exc})") from None
    if table.ndim != 2 or table.shape[0] != len(phases) or table.shape[1] == 0:
        raise ValueError(f"{what} needs one row of cursors for each phase")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{what} holds a non-finite value")
    if not 0 <= precursors < table.shape[1]:
        raise ValueError(f"{precursors} precursors leave no main cursor in {table.shape[1]} columns")
    if table.shape[1] == precursors + 1:
        table = np.hstack([table, np.zeros((len(phases), 1))])
    main = np.interp(0.0, phases, table[:, precursors])
    if main <= 0:
        raise ValueError(f"{what}: main cursor at the reference phase is {main:.4g} V, not positive")
    return table


def _table(pulse):
    """Phases and cursor table of a pulse response (its bit decided on the even summer), checked."""
    try:
        phases = np.asarray(pulse.phases_ui, dtype=float)
        raw = pulse.cursors_v
        precursors = int(pulse.precursors)
    except (AttributeError, TypeError, ValueError) as exc:
        raise ValueError(f"not a pulse response ({exc})") from None
    if phases.ndim != 1 or len(phases) == 0:
        raise ValueError("pulse response has no sampling phases")
    if not np.all(np.isfinite(phases)):
        raise ValueError("pulse response holds a non-finite phase")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("pulse response phases must increase")
    return phases, _cursor_table(raw, phases, precursors, "pulse response"), precursors


def _decision_tables(pulse):
    """Cursor tables of the decisions on the even summer and, given an odd bit's table, the odd one.

    A decision's level sums its own bit and its neighbours, each read from the table of the summer
    that decided that bit. The decisions on the even summer take the even offsets (the main cursor
    among them) from the even bit's table and the odd offsets from the odd bit's, and those on the
    odd summer the other way round, so every cursor of a decision is read on its own summer.
    Without an odd bit's table the even bit's stands for both summers. Returns (phases, [tables],
    precursors).
    """
    phases, even, precursors = _table(pulse)
    raw = getattr(pulse, "cursors_odd_v", None)
    if raw is None:
        return phases, [even], precursors
    odd = _cursor_table(raw, phases, precursors, "odd bit's pulse response")
    if odd.shape != even.shape:
        raise ValueError(f"odd bit's cursor table is {odd.shape[0]} by {odd.shape[1]}, "
                         f"the even bit's {even.shape[0]} by {even.shape[1]}")
    own = ((np.arange(even.shape[1]) - precursors) % 2 == 0)[None, :]
    return phases, [np.where(own, even, odd), np.where(own, odd, even)], precursors


def parities(pulse):
    """Summers whose decisions the pulse response describes: (0,) for the even alone, else (0, 1)."""
    return tuple(range(len(_decision_tables(pulse)[1])))


def _decision_table(pulse, parity):
    phases, tables, precursors = _decision_tables(pulse)
    if parity not in (0, 1):
        raise ValueError(f"parity {parity} is neither 0 (even summer) nor 1 (odd summer)")
    if parity >= len(tables):
        raise ValueError("pulse response has no table for a bit decided on the odd summer")
    return phases, tables[parity], precursors


def _rows(phases, table, phase_ui):
    """Cursors at each phase (rows), linear in phase between table rows.

    A phase beyond a table that spans a whole UI is read from the neighbouring cursors: the
    response k UI after the bit at phase p + s is cursor k + s at phase p. Cursors beyond the
    table are zero.
    """
    phase_ui = np.atleast_1d(np.asarray(phase_ui, dtype=float))
    if not np.all(np.isfinite(phase_ui)):
        raise ValueError("phase is not finite")
    low, high = phases[0], phases[-1]
    inside = (phase_ui >= low - 1e-12) & (phase_ui <= high + 1e-12)
    if high - low < 1 - 1e-9 and not np.all(inside):
        raise ValueError(f"phase outside the pulse table's {low:g} to {high:g} UI, which spans less than a UI")
    shift = np.where(inside, 0, np.floor(phase_ui - low + 1e-12)).astype(int)
    local = np.clip(phase_ui - shift, low, high)
    rows = np.stack([np.interp(local, phases, table[:, k]) for k in range(table.shape[1])], axis=1)
    if not np.any(shift):
        return rows
    pad = int(np.max(np.abs(shift)))
    padded = np.pad(rows, ((0, 0), (pad, pad)))
    index = np.arange(table.shape[1])[None, :] + shift[:, None] + pad
    return np.take_along_axis(padded, index, axis=1)


def cursors_at(pulse, phase_ui=0.0):
    """Cursors (V, tap off) at one sampling phase; the main cursor is at index pulse.precursors."""
    phases, table, _ = _table(pulse)
    return _rows(phases, table, phase_ui)[0]


def _with_tap(rows, precursors, tap_value_v):
    """First post-cursor less the tap, as with a correct previous decision.

    The tap step is the settled one, so the tap takes the same value at every sampling phase.
    """
    rows = np.array(rows, dtype=float)
    rows[:, precursors + 1] -= tap_value_v
    return rows


def optimal_tap_value(pulse, phase_ui=0.0):
    """Signed tap (V) that cancels the first post-cursor at the phase."""
    phases, table, precursors = _table(pulse)
    return float(_rows(phases, table, phase_ui)[0, precursors + 1])


def threshold_target(pulse, phase_ui=0.0):
    """Error-slicer threshold that LMS trains to: the main cursor at the phase (V)."""
    phases, table, precursors = _table(pulse)
    return float(_rows(phases, table, phase_ui)[0, precursors])


# Noiseless inner eye

def pattern_levels(pulse, tap_value_v=0.0, phase_ui=0.0, bits=None, parity=0):
    """Summer value for every bit of a periodic pattern (one PRBS7 period by default), each bit
    decided on the summer of the given parity (0 even, 1 odd).

    The pattern repeats, so the first bits see the last ones as their history. The previous
    decision is taken as correct, so the tap removes tap_value_v from the first post-cursor.
    Returns (levels V, bits).
    """
    phases, table, precursors = _decision_table(pulse, parity)
    cursors = _with_tap(_rows(phases, table, phase_ui), precursors, tap_value_v)[0]
    bits = prbs7(127) if bits is None else np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) < len(cursors) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("pattern must be 0/1 bits, at least as long as the pulse")
    symbols = 2.0 * bits - 1
    levels = sum(h * np.roll(symbols, k - precursors) for k, h in enumerate(cursors))
    return levels, bits


def eye_prbs7(pulse, tap_value_v=0.0, phase_ui=0.0):
    """Inner eye over one PRBS7 period: lowest 1 level less highest 0 level at the summer (V), the
    worse of the two summers' decisions where the pulse response gives both.

    The period is odd, so over two periods each summer decides every bit of it. It uses the
    transistor lane's rule (measure.eye_height), so both eyes compare directly.
    """
    return min(measure.eye_height(*pattern_levels(pulse, tap_value_v, phase_ui, parity=parity))
               for parity in parities(pulse))


def eye_bound(pulse, tap_value_v=0.0, phase_ui=0.0):
    """Inner eye over every pattern: twice the main cursor less the sum of |other cursors| (V), the
    worse of the two summers' decisions where the pulse response gives both."""
    phases, tables, precursors = _decision_tables(pulse)
    eyes = []
    for table in tables:
        cursors = _with_tap(_rows(phases, table, phase_ui), precursors, tap_value_v)[0]
        eyes.append(2 * (cursors[precursors] - (np.sum(np.abs(cursors)) - abs(cursors[precursors]))))
    return float(min(eyes))


def aperture_window(phase_ui, start_s, stop_s, ui_s=UI_S):
    """Phase window (UI) from start_s to stop_s after the sampling phase, e.g. the slicer's aperture."""
    return phase_ui + start_s / ui_s, phase_ui + stop_s / ui_s


def eye_worst(pulse, tap_value_v, window_ui, bound=False):
    """Lowest inner eye over a phase window, given in either order; returns (eye V, phase UI).

    Between table rows every level is linear in phase, so the eye is concave there and its
    minimum lies at a window end or a table phase: those are the phases tried.
    """
    phases, _, _ = _table(pulse)
    low, high = sorted(float(x) for x in window_ui)
    shifts = np.arange(np.floor(low - phases[-1]) - 1, np.ceil(high - phases[0]) + 2)
    nodes = (phases[None, :] + shifts[:, None]).ravel()
    tried = np.unique(np.concatenate([[low, high], nodes[(nodes > low) & (nodes < high)]]))
    rule = eye_bound if bound else eye_prbs7
    eyes = [rule(pulse, tap_value_v, p) for p in tried]
    k = int(np.argmin(eyes))
    return float(eyes[k]), float(tried[k])


# Eye at the lane's own sampling instants

def _instants(sent, index, phases_ui):
    sent = np.asarray(sent)
    if sent.ndim != 1 or len(sent) == 0 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent pattern must be 0/1 bits")
    index = np.asarray(index)
    phases_ui = np.asarray(phases_ui, dtype=float)
    if index.ndim != 1 or len(index) == 0:
        raise ValueError("no bits to read")
    if phases_ui.shape != index.shape:
        raise ValueError(f"{len(index)} bits but {phases_ui.size} sampling phases")
    if not np.issubdtype(index.dtype, np.integer):
        raise ValueError("sent indices must be integers")
    if not np.all(np.isfinite(phases_ui)):
        raise ValueError("sampling phase is not finite")
    return sent.astype(int), index, phases_ui


def levels_at_instants(pulse, tap_value_v, sent, index, phases_ui, parity=0):
    """Summer value of bits of a sent pattern, each at its own sampling phase, decided on the summer
    of the given parity (0 even, 1 odd).

    Bit sent[index[j]] is read at phases_ui[j], in UI against that bit's own pulse peak (the
    reference of the lane's phase_ui), with its neighbours in the pattern around it. The previous
    decision is taken as correct, as in pattern_levels. A phase more than half a UI beyond the
    pulse table is refused, because a decision that far from its bit's peak was paired with the
    wrong sent index. Returns (levels V, bits).
    """
    phases, table, precursors = _decision_table(pulse, parity)
    sent, index, phases_ui = _instants(sent, index, phases_ui)
    if np.any(phases_ui < phases[0] - 0.5) or np.any(phases_ui > phases[-1] + 0.5):
        raise ValueError(f"sampling phase {phases_ui.min():+.3f} to {phases_ui.max():+.3f} UI lies more than "
                         f"half a UI beyond the pulse table's {phases[0]:g} to {phases[-1]:g} UI")
    rows = _with_tap(_rows(phases, table, phases_ui), precursors, tap_value_v)

    # cursor k of bit i comes from bit i + precursors - k
    neighbours = index[:, None] + precursors - np.arange(rows.shape[1])[None, :]
    if neighbours.min() < 0 or neighbours.max() >= len(sent):
        raise ValueError(f"bits {index.min()} to {index.max()} need neighbours beyond the "
                         f"{len(sent)} bits sent")
    symbols = 2.0 * sent - 1
    return np.sum(rows * symbols[neighbours], axis=1), sent[index]


def eye_at_instants(pulse, tap_value_v, sent, index, parity, phases_ui, offsets_ui=(0.0,)):
    """Inner eye of bits read each at its own phase plus each offset, by the transistor lane's rule.

    For each summer and offset the eye is the lowest 1 less the highest 0 over the bits that summer
    decided (parity[j] 0 even, 1 odd), and the result is the worst of them. Where the pulse response
    gives only the even summer's table, it stands for both. Returns (eye V, offset UI).
    """
    index = np.asarray(index)
    parity = np.asarray(parity)
    phases_ui = np.asarray(phases_ui, dtype=float)
    if parity.shape != index.shape or phases_ui.shape != index.shape:
        raise ValueError(f"{index.size} bits, {parity.size} parities and {phases_ui.size} sampling phases")
    if not np.all((parity == 0) | (parity == 1)):
        raise ValueError("parity must be 0 (even summer) or 1 (odd summer)")
    offsets = np.asarray(offsets_ui, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("aperture offsets must be a non-empty list of finite phases")
    own = parities(pulse)

    worst = None
    for offset in offsets:
        for summer in (0, 1):
            pick = parity == summer
            if not pick.any():
                continue
            levels, bits = levels_at_instants(pulse, tap_value_v, sent, index[pick], phases_ui[pick] + offset,
                                              summer if summer in own else 0)
            height = measure.eye_height(levels, bits)
            if worst is None or height < worst[0]:
                worst = (height, float(offset))
    if worst is None:
        raise ValueError("no bits to read")
    return worst


# Clock jitter

@dataclass(frozen=True)
class Jitter:
    """Sampling clock jitter in UI: Gaussian random jitter plus the bang-bang loop's dither.

    The dither is uniform over dither_pp_ui (ends at half weight) unless dither_offsets_ui and
    dither_weights give its distribution (e.g. a histogram of the loop model's phase error).
    """

    random_rms_ui: float = 0.0
    dither_pp_ui: float = 0.0
    dither_offsets_ui: tuple = ()
    dither_weights: tuple = ()

    def step_ui(self):
        """Grid of the jitter distribution: at most 1/256 UI, a quarter of the rms and 1/32 of the dither."""
        step = JITTER_STEP_UI
        if self.random_rms_ui > 0:
            step = min(step, self.random_rms_ui / 4)
        if self.dither_pp_ui > 0:
            step = min(step, self.dither_pp_ui / 32)
        return step

    def distribution(self, step_ui=None):
        """(offsets UI, weights) of the total jitter on a grid of step_ui; weights sum to 1."""
        step = self.step_ui() if step_ui is None else step_ui
        if not (np.isfinite(self.random_rms_ui) and np.isfinite(self.dither_pp_ui)):
            raise ValueError("jitter is not finite")
        if self.random_rms_ui < 0 or self.dither_pp_ui < 0:
            raise ValueError("jitter must not be negative")

        # random part, weights from the Gaussian's integral over each grid cell
        if self.random_rms_ui > 0:
            reach = int(np.ceil(GAUSS_SPAN * self.random_rms_ui / step))
            cells = np.arange(-reach, reach + 1)
            edges = (np.append(cells, reach + 1) - 0.5) * step / self.random_rms_ui
            random_part = (cells, np.diff(ndtr(edges)))
        else:
            random_part = (np.array([0]), np.array([1.0]))

        # dither
        if len(self.dither_offsets_ui) or len(self.dither_weights):
            offsets = np.asarray(self.dither_offsets_ui, dtype=float)
            weights = np.asarray(self.dither_weights, dtype=float)
            if offsets.shape != weights.shape or offsets.ndim != 1 or np.any(weights < 0) or weights.sum() <= 0:
                raise ValueError("dither distribution needs one non-negative weight for each offset")
            if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(weights))):
                raise ValueError("dither distribution is not finite")
            dither_part = (np.round(offsets / step).astype(int), weights)
        elif self.dither_pp_ui > 0:
            half = int(np.floor(self.dither_pp_ui / 2 / step + 1e-9))
            cells = np.arange(-half, half + 1)
            weights = np.ones(len(cells))
            weights[[0, -1]] = 0.5
            dither_part = (cells, weights)
        else:
            dither_part = (np.array([0]), np.array([1.0]))

        # total: sum of independent parts
        cells = (random_part[0][:, None] + dither_part[0][None, :]).ravel()
        weights = (random_part[1][:, None] * dither_part[1][None, :]).ravel()
        merged, inverse = np.unique(cells, return_inverse=True)
        weights = np.bincount(inverse, weights=weights)
        return merged * step, weights / weights.sum()


NO_JITTER = Jitter()


# Distributions and error rate

def isi_distribution(cursors, precursors, step_v=ISI_STEP_V):
    """Distribution of the summed cursors other than the main one, bits independent and equally likely.

    Each cursor adds +h or -h with probability 1/2, and its two-point distribution is convolved in on
    a voltage grid of step_v with the cursor rounded to the grid. Only the grid points that can occur
    are kept, so a short pulse costs a few dozen points. Returns (values V, probabilities).
    """
    cursors = np.asarray(cursors, dtype=float)
    others = np.delete(cursors, precursors)
    cells = np.array([0])
    probabilities = np.array([1.0])
    for m in np.abs(np.round(others / step_v).astype(int)):
        if m == 0:
            continue
        cells = np.concatenate([cells - m, cells + m])
        probabilities = np.concatenate([probabilities, probabilities]) * 0.5
        cells, inverse = np.unique(cells, return_inverse=True)
        probabilities = np.bincount(inverse, weights=probabilities)
    return cells * step_v, probabilities


def _log_ber_still(phases, table, precursors, tap_value_v, noise_v_rms, phase_ui):
    """Natural log of the error rate at each phase without jitter.

    The data slicer decides at 0 V and both bits are alike, so the rate is that of a 1 falling
    below 0. Previous decisions are taken as correct, so an error does not propagate through the
    tap. Noise is Gaussian and enters through its exact tail (log Q), which is the grid
    distribution convolved with the noise and read at 0 V, without a grid's truncated tails.
    """
    rows = _with_tap(_rows(phases, table, phase_ui), precursors, tap_value_v)
    out = np.empty(len(rows))
    for i, cursors in enumerate(rows):
        values, probabilities = isi_distribution(cursors, precursors)
        levels = cursors[precursors] + values
        if noise_v_rms > 0:
            out[i] = logsumexp(np.log(probabilities) + log_ndtr(-levels / noise_v_rms))
        else:
            wrong = probabilities[levels < 0].sum() + 0.5 * probabilities[levels == 0].sum()
            out[i] = np.log(wrong) if wrong > 0 else -np.inf
    return out


def _log_ber(pulse, tap_value_v, noise_v_rms, jitter, phase_ui):
    """Natural log of the error rate at each phase, averaged over the jitter's distribution and,
    where the pulse response gives both, over the two summers, which decide half the bits each."""
    if not np.isfinite(noise_v_rms) or noise_v_rms < 0:
        raise ValueError(f"noise {noise_v_rms} V rms is not a noise figure")
    if not np.isfinite(tap_value_v):
        raise ValueError("tap value is not finite")
    phases, tables, precursors = _decision_tables(pulse)
    offsets, weights = jitter.distribution()
    phase_ui = np.atleast_1d(np.asarray(phase_ui, dtype=float))
    sampled = phase_ui[:, None] + offsets[None, :]
    unique, inverse = np.unique(np.round(sampled, 9), return_inverse=True)
    each = []
    with np.errstate(divide="ignore"):
        for table in tables:
            still = _log_ber_still(phases, table, precursors, tap_value_v, noise_v_rms, unique)
            each.append(logsumexp(np.log(weights)[None, :] + still[inverse.reshape(sampled.shape)], axis=1))
        return logsumexp(np.stack(each), axis=0) - np.log(len(each))


def _floored(log_e):
    log10 = np.asarray(log_e) / np.log(10)
    return np.maximum(log10, LOG10_FLOOR), log10 < LOG10_FLOOR


@dataclass
class ErrorRate:
    """Error rate at one phase and what it assumes; log10_ber is floored at LOG10_FLOOR (-30),
    and floored says the estimate lies below it (a rate of exactly zero included)."""

    phase_ui: float
    log10_ber: float
    floored: bool
    tap_value_v: float
    noise_v_rms: float
    jitter: Jitter

    @property
    def ber(self):
        return 10.0 ** self.log10_ber


def error_rate(pulse, tap_value_v, phase_ui, noise_v_rms, jitter=NO_JITTER):
    """BER estimate of the data slicers at a sampling phase (e.g. where the loop settles), the mean
    of the two summers' rates where the pulse response gives both."""
    log10, floored = _floored(_log_ber(pulse, tap_value_v, noise_v_rms, jitter, [phase_ui]))
    return ErrorRate(float(phase_ui), float(log10[0]), bool(floored[0]), float(tap_value_v),
                     float(noise_v_rms), jitter)


@dataclass
class Bathtub:
    """log10 BER against sampling phase, floored at LOG10_FLOOR, with what it assumes."""

    phases_ui: np.ndarray
    log10_ber: np.ndarray
    floored: np.ndarray
    tap_value_v: float
    noise_v_rms: float
    jitter: Jitter

    def best(self):
        """Error rate at the best phase; over a run of equal (e.g. floored) rates, its middle."""
        low = self.log10_ber.min()
        at_low = np.concatenate([[False], self.log10_ber <= low, [False]])
        starts = np.nonzero(~at_low[:-1] & at_low[1:])[0]
        stops = np.nonzero(at_low[:-1] & ~at_low[1:])[0]
        k = int(np.argmax(stops - starts))
        middle = 0.5 * (self.phases_ui[starts[k]] + self.phases_ui[stops[k] - 1])
        i = int(np.argmin(np.abs(self.phases_ui - middle)))
        return ErrorRate(float(self.phases_ui[i]), float(self.log10_ber[i]), bool(self.floored[i]),
                         self.tap_value_v, self.noise_v_rms, self.jitter)

    def opening_ui(self, log10_target=-12.0):
        """Width of the phase span around the best phase whose BER is at or below the target.

        Its ends are interpolated in log10 BER; 0 when the best phase misses the target. A span
        that reaches the bathtub's own ends is cut there.
        """
        log10 = self.log10_ber
        i = int(np.argmin(np.abs(self.phases_ui - self.best().phase_ui)))
        if log10[i] > log10_target:
            return 0.0
        left = i
        while left > 0 and log10[left - 1] <= log10_target:
            left -= 1
        right = i
        while right < len(log10) - 1 and log10[right + 1] <= log10_target:
            right += 1

        def edge(inner, outer):
            if outer == inner:
                return self.phases_ui[inner]
            w = (log10_target - log10[inner]) / (log10[outer] - log10[inner])
            return self.phases_ui[inner] + w * (self.phases_ui[outer] - self.phases_ui[inner])

        return float(edge(right, min(right + 1, len(log10) - 1)) - edge(left, max(left - 1, 0)))


def bathtub(pulse, tap_value_v, noise_v_rms, jitter=NO_JITTER, span_ui=(-0.5, 0.5), step_ui=None):
    """BER against sampling phase over span_ui (one UI about the reference phase by default).

    The phases lie on the jitter's own grid, so the jittered phases are shared between points.
    """
    step = jitter.step_ui() if step_ui is None else step_ui
    low, high = sorted(span_ui)
    phases = np.arange(np.ceil(low / step - 1e-9), np.floor(high / step + 1e-9) + 1) * step
    if len(phases) < 2:
        raise ValueError("bathtub span holds fewer than two phases")
    log10, floored = _floored(_log_ber(pulse, tap_value_v, noise_v_rms, jitter, phases))
    return Bathtub(phases, log10, floored, float(tap_value_v), float(noise_v_rms), jitter)


def data_crossings(pulse, tap_value_v, phase_ui, step_ui=1 / 256):
    """Mean data crossings (UI) before and after a sampling phase, the earlier and the later of the
    two summers' decisions where the pulse response gives both.

    With random data the summer crosses zero between bit i and a neighbour of the other value
    where bit i's cursor equals the neighbour's: before the phase the first post-cursor less the
    tap (the previous decision taken as correct), after it the first precursor. Each is searched
    within a UI of the phase and interpolated between grid points. Beyond the pulse table the
    cursors are read from their neighbours, which takes the two summers' responses as alike there.
    """
    phases, tables, precursors = _decision_tables(pulse)
    if precursors < 1:
        raise ValueError("the pulse response has no precursor, so the crossing after the bit is unknown")
    if not (np.isfinite(phase_ui) and np.isfinite(tap_value_v)):
        raise ValueError("phase or tap is not finite")
    steps = np.arange(int(round(1 / step_ui)) + 1) * step_ui

    found = {-1: [], 1: []}
    for table in tables:
        for side, neighbour in ((-1, precursors + 1), (1, precursors - 1)):
            grid = phase_ui + side * steps
            rows = _with_tap(_rows(phases, table, grid), precursors, tap_value_v)
            margin = rows[:, precursors] - rows[:, neighbour]
            if margin[0] <= 0:
                raise ValueError(f"the bit's own cursor does not lead its neighbour's at {phase_ui:+.3f} UI")
            closed = np.nonzero(margin <= 0)[0]
            if len(closed) == 0:
                raise ValueError(f"no data crossing within a UI {('before', 'after')[side > 0]} {phase_ui:+.3f} UI")
            k = closed[0]
            w = margin[k - 1] / (margin[k - 1] - margin[k])
            found[side].append(grid[k - 1] + w * (grid[k] - grid[k - 1]))
    return float(min(found[-1])), float(max(found[1]))


def summer_density(pulse, tap_value_v, phase_ui, noise_v_rms, jitter=NO_JITTER, step_v=0.1e-3, parity=0):
    """Distribution of the summer value for a sent 1 at a phase, decided on the summer of the given
    parity (0 even, 1 odd): ISI, then jitter, then noise.

    The ISI distributions at the jittered phases are averaged with the jitter's weights on a grid
    of step_v, and the noise's Gaussian (integrated over each cell) is convolved in. Returns
    (cell centres V, probability of each cell); a sent 0 gives the mirror image.
    """
    if not np.isfinite(noise_v_rms) or noise_v_rms < 0:
        raise ValueError(f"noise {noise_v_rms} V rms is not a noise figure")
    phases, table, precursors = _decision_table(pulse, parity)
    offsets, weights = jitter.distribution()
    rows = _with_tap(_rows(phases, table, phase_ui + offsets), precursors, tap_value_v)

    # ISI averaged over the jitter
    spread = np.abs(rows).sum(axis=1).max()
    reach = int(np.ceil(spread / step_v)) + 1
    noise_reach = int(np.ceil(GAUSS_SPAN * noise_v_rms / step_v))
    centres = np.arange(-reach - noise_reach, reach + noise_reach + 1) * step_v
    density = np.zeros(len(centres))
    for weight, cursors in zip(weights, rows):
        values, probabilities = isi_distribution(cursors, precursors)
        cells = np.round((cursors[precursors] + values) / step_v).astype(int) + reach + noise_reach
        np.add.at(density, cells, weight * probabilities)

    # noise
    if noise_reach > 0:
        edges = (np.arange(-noise_reach, noise_reach + 2) - 0.5) * step_v / noise_v_rms
        density = np.convolve(density, np.diff(ndtr(edges)), mode="same")
    return centres, density
