import numpy as np
import pytest

from model import measure
from model.params import BandCurves
from model.prbs import prbs7

PERIOD = 1.6e-9


def square(freq, t, duty=0.5, lo=0.0, hi=1.8, delay=0.0):
    phase = ((t - delay) * freq) % 1.0
    return np.where(phase < duty, hi, lo)


def test_crossings_rising_and_falling_of_a_sine():
    t = np.linspace(0, 1.9e-9, 3801)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = measure.crossings(t, v, 0.0, rising=True)
    fall = measure.crossings(t, v, 0.0, rising=False)
    assert rise == pytest.approx([1e-9], abs=1e-13)
    assert fall == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def test_ring_frequency_of_a_625_mhz_clock():
    t = np.arange(0, 40e-9, 2e-12)
    f = measure.ring_frequency(t, square(625e6, t))
    assert f == pytest.approx(625e6, rel=1e-3)
    assert measure.ring_frequency(t, square(312.5e6, t)) == pytest.approx(312.5e6, rel=1e-3)


def test_ring_frequency_refuses_a_flat_or_short_waveform():
    t = np.arange(0, 4e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.ring_frequency(t, np.zeros_like(t))
    with pytest.raises(ValueError):
        measure.ring_frequency(t, square(625e6, t))
    bad = square(625e6, np.arange(0, 40e-9, 2e-12))
    bad[10] = np.nan
    with pytest.raises(ValueError):
        measure.ring_frequency(np.arange(0, 40e-9, 2e-12), bad)


def ctle_response(f, fz=200e6, fp=1.6e9, dc=0.8):
    return dc * (1 + 1j * f / fz) / (1 + 1j * f / fp)


def test_boost_of_a_known_zero_and_pole():
    f = np.geomspace(1e5, 1e10, 401)
    h = ctle_response(f)
    expect = 20 * np.log10(abs((1 + 1j * 625 / 200) / (1 + 1j * 625 / 1600)))
    assert measure.boost_db(f, h) == pytest.approx(expect, abs=0.05)
    assert expect == pytest.approx(9.70, abs=0.01)


def test_boost_needs_a_dc_point_and_625_mhz():
    f = np.geomspace(1e7, 1e10, 101)
    with pytest.raises(ValueError):
        measure.boost_db(f, ctle_response(f))
    f = np.geomspace(1e5, 5e8, 101)
    with pytest.raises(ValueError):
        measure.boost_db(f, ctle_response(f))


def port_voltage(s11):
    return (1 + s11) / 2


def test_return_loss_of_a_flat_match():
    f = np.geomspace(1e7, 1e9, 201)
    s11 = np.full(len(f), 10 ** (-20 / 20), dtype=complex)
    assert measure.return_loss_db(f, port_voltage(s11)) == pytest.approx(-20, abs=1e-6)


def test_return_loss_picks_the_worst_in_band_in_either_order():
    f = np.geomspace(1e7, 1e9, 201)
    band = (f >= 50e6) & (f <= 625e6)
    rising = np.where(band, np.interp(np.log(f), np.log([50e6, 625e6]), [0.03, 0.2]), 0.9)
    falling = rising.copy()
    falling[band] = rising[band][::-1]
    worst = 20 * np.log10(rising[band].max())
    assert worst == pytest.approx(20 * np.log10(0.2), abs=0.1)
    for s11 in (rising, falling):
        assert measure.return_loss_db(f, port_voltage(s11)) == pytest.approx(worst, abs=1e-9)


def test_return_loss_refuses_a_short_sweep():
    f = np.geomspace(1e8, 1e9, 201)
    with pytest.raises(ValueError):
        measure.return_loss_db(f, port_voltage(np.full(len(f), 0.1)))


def slicer_waveforms(threshold, v_from=-0.04, v_to=0.04, cycles=100, sign=1):
    dt = 5e-12
    t = np.arange(0, (cycles + 1) * PERIOD, dt)
    vin = v_from + (v_to - v_from) * t / t[-1]
    clk = square(1 / PERIOD, t, delay=0.2e-9)
    edges = 0.2e-9 + PERIOD * np.arange(cycles + 1)
    q = np.zeros_like(t)
    for e in edges:
        decide = float(np.interp(e, t, vin)) > threshold
        q[t >= e + 200e-12] = 1.8 if decide == (sign > 0) else 0.0
    return t, vin, clk, q


@pytest.mark.parametrize("threshold", [0.003, -0.0065])
def test_slicer_offset_of_a_known_threshold(threshold):
    t, vin, clk, q = slicer_waveforms(threshold)
    assert measure.slicer_offset(t, vin, clk, q) == pytest.approx(threshold, abs=0.5e-3)


def test_slicer_offset_with_a_falling_ramp():
    t, vin, clk, q = slicer_waveforms(0.003, v_from=0.04, v_to=-0.04)
    assert measure.slicer_offset(t, vin, clk, q) == pytest.approx(0.003, abs=0.5e-3)


def test_slicer_offset_refuses_a_slicer_that_never_switches():
    t, vin, clk, q = slicer_waveforms(0.08)
    with pytest.raises(ValueError):
        measure.slicer_offset(t, vin, clk, q)


def test_switching_point_tolerates_one_stray_decision():
    v = np.arange(-10, 11) * 1e-3
    d = (v > 2.5e-3).astype(int)
    d[3] = 1
    assert measure.switching_point(v, d) == pytest.approx(2.5e-3)


def band_grid(centres, kvco=250.0, vctrls=(0.45, 0.9, 1.35)):
    return {(b, v): (c + kvco * (v - 0.9)) * 1e6 for b, c in enumerate(centres) for v in vctrls}


def test_vco_reach_and_overlap():
    centres = [530, 570, 610, 650, 690, 730, 770, 810]
    fig = measure.vco_figures(band_grid(centres))
    assert fig["low_reach_mhz"] == pytest.approx(530 - 112.5)
    assert fig["high_reach_mhz"] == pytest.approx(810 + 112.5)
    assert fig["overlap_mhz"] == pytest.approx(225 - 40)
    assert fig["hold_band_562p5"] == 1
    assert fig["hold_vctrl_562p5_v"] == pytest.approx(0.9 + (562.5 - 570) / 250)


def test_vco_overlap_takes_the_least_in_either_order():
    narrow = [560, 600, 700, 740, 780, 820, 860, 900]
    grid = band_grid(narrow, kvco=100.0)
    assert measure.vco_figures(grid)["overlap_mhz"] == pytest.approx(90 - 100)
    wide_first = [500, 540, 580, 620, 660, 760, 800, 840]
    assert measure.vco_figures(band_grid(wide_first, kvco=100.0))["overlap_mhz"] == pytest.approx(90 - 100)


def test_vco_refuses_holes_and_unordered_bands():
    grid = band_grid([530, 570, 610, 650, 690, 730, 770, 810])
    del grid[(3, 0.9)]
    with pytest.raises(ValueError):
        measure.vco_figures(grid)
    with pytest.raises(ValueError):
        measure.vco_figures(band_grid([570, 530, 610, 650, 690, 730, 770, 810]))


def test_align_finds_lag_and_errors():
    sent = prbs7(300)
    received = sent[5:250].copy()
    received[[20, 40]] ^= 1
    lag, errors = measure.align(received, sent, 127)
    assert (lag, errors) == (5, 2)
    errors, checked = measure.count_errors(received, sent, lag, 64, 127)
    assert (errors, checked) == (0, 127)
    received[100] ^= 1
    assert measure.count_errors(received, sent, lag, 64, 127) == (1, 127)


def test_align_by_parity():
    sent = prbs7(300)
    received = sent[5:250]
    window = range(-40, 41)
    assert measure.align(received, sent, 127, lags=window, parity=1) == (5, 0)
    lag, errors = measure.align(received, sent, 127, lags=window, parity=0)
    assert lag % 2 == 0 and errors > 30
    assert measure.align(received, sent, 127, lags=range(100, 141)) == (132, 0)
    with pytest.raises(ValueError):
        measure.align(received, sent, 127, lags=range(500, 510))


def test_count_errors_reports_uncovered_bits():
    sent = prbs7(300)
    received = sent[:150]
    assert measure.count_errors(received, sent, 0, 64, 127)[1] == 150 - 64


def test_eye_height_known_and_closed():
    bits = np.array([1, 0, 1, 0, 1])
    assert measure.eye_height([0.2, -0.1, 0.15, -0.12, 0.3], bits) == pytest.approx(0.25)
    assert measure.eye_height([0.3, -0.12, 0.15, -0.1, 0.2], bits) == pytest.approx(0.25)
    assert measure.eye_height([0.2, 0.25, 0.3, -0.1, 0.2], bits) < 0
    with pytest.raises(ValueError):
        measure.eye_height([0.1, 0.2], [1, 1])


def test_energy_per_bit_of_a_constant_current():
    t = np.linspace(0, 200e-9, 2001)
    i = np.full_like(t, 10e-3)
    e = measure.energy_per_bit(t, i, 1.8, 50e-9, 50e-9 + 127 * 0.8e-9, 127)
    assert e == pytest.approx(1.8 * 10e-3 * 0.8e-9, rel=1e-6)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, i, 1.8, 150e-9, 250e-9, 127)


def test_sample_words_reads_lines_at_clock_edges():
    t = np.arange(0, 64e-9, 5e-12)
    clk = square(1 / 6.4e-9, t, delay=3.2e-9)
    pattern = [[1, 0, 0, 1], [0, 1, 1, 0], [1, 1, 0, 0]]
    lines = []
    for bit in range(4):
        v = np.zeros_like(t)
        for k, word in enumerate(pattern):
            v[(t >= 1.0e-9 + k * 6.4e-9)] = 1.8 * word[bit]
        lines.append(v)
    edges, words = measure.sample_words(t, clk, lines)
    assert words[:3].tolist() == pattern
    assert measure.words_to_bits(words[:2]).tolist() == [1, 0, 0, 1, 0, 1, 1, 0]


def test_fit_cursors_recovers_known_cursors():
    bits = prbs7(130)
    signs = 2.0 * bits - 1
    h = [0.25, -0.02, 0.008, -0.003]
    values = sum(h[k] * signs[3 - k:130 - k] for k in range(4)) + 0.01
    found, offset = measure.fit_cursors(values, bits)
    assert found == pytest.approx(h, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-9)
    flipped, _ = measure.fit_cursors(values, 1 - bits)
    assert flipped == pytest.approx([-x for x in h], abs=1e-9)


def test_fit_cursors_refuses_short_or_garbled_input():
    bits = prbs7(40)
    with pytest.raises(ValueError):
        measure.fit_cursors(np.zeros(40), bits)
    with pytest.raises(ValueError):
        measure.fit_cursors(np.zeros(37), np.ones(40, dtype=int))
    values = np.zeros(37)
    values[3] = np.nan
    with pytest.raises(ValueError):
        measure.fit_cursors(values, bits)


def test_time_interval_error_of_a_known_wander():
    period = 1.6e-9
    k = np.arange(200)
    wander = 20e-12 * np.sin(2 * np.pi * k / 50)
    pp, rms = measure.time_interval_error(5e-9 + k * period + wander, period)
    assert pp == pytest.approx(40e-12, rel=0.01)
    assert rms == pytest.approx(20e-12 / np.sqrt(2), rel=0.01)
    pp, rms = measure.time_interval_error(5e-9 + k * period, period)
    assert pp == pytest.approx(0, abs=1e-15)


def test_time_interval_error_refuses_a_missing_edge():
    edges = 1.6e-9 * np.array([0, 1, 2, 4, 5], dtype=float)
    with pytest.raises(ValueError):
        measure.time_interval_error(edges, 1.6e-9)
    with pytest.raises(ValueError):
        measure.time_interval_error(edges[:2], 1.6e-9)


def drift_curves(freq, vdd=1.8, bands=(2, 3)):
    """BandCurves at 0.9 V from freq(temp, supply scale, band) in MHz."""
    temps = [-40.0, 27.0, 105.0]
    scales = [0.95, 1.0, 1.05]
    table = [[[[freq(t, s, b) * 1e6] for b in bands] for s in scales] for t in temps]
    return BandCurves(bands=list(bands), vctrl_v=[0.9], temps_c=temps, vdds_v=[vdd * s for s in scales],
                      freq_hz=table)


def test_vco_drift_of_a_known_ring():
    # 600 MHz at 27 C, -2% at 105 C, +1.5% at -40 C; 0.8% per 5% of supply
    temp = {-40.0: 1.015, 27.0: 1.0, 105.0: 0.98}
    fig = measure.vco_drift(drift_curves(lambda t, s, b: 600 * temp[t] * (1 + 0.16 * (s - 1))), 1.8)
    assert fig["drift_heat_pct"] == pytest.approx(2.0)
    assert fig["supply_step_pct"] == pytest.approx(0.8)
    assert fig["drift_span_pct"] == pytest.approx(100 * (1 - 0.98 * 0.992 / (1.015 * 1.008)))


@pytest.mark.parametrize("worst", [2, 3])
def test_vco_drift_takes_the_worst_band(worst):
    def freq(t, s, b):
        heat = 0.95 if (t == 105.0 and b == worst) else 0.99 if t == 105.0 else 1.0
        return (500 + 50 * b) * heat
    assert measure.vco_drift(drift_curves(freq), 1.8)["drift_heat_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("hot_high", [True, False])
def test_vco_drift_takes_the_worse_span_pairing(hot_high):
    # hot with the supply up and cold with it down is the wide pairing, or the reverse
    def freq(t, s, b):
        slope = 0.4 if hot_high else -0.4
        return 600 * (1 + slope * (s - 1)) if t != 27.0 else 600.0
    span = measure.vco_drift(drift_curves(freq), 1.8)["drift_span_pct"]
    assert span == pytest.approx(100 * (1.02 / 0.98 - 1))


@pytest.mark.parametrize("temp", [-40.0, 27.0, 105.0])
@pytest.mark.parametrize("direction", [0.95, 1.05])
def test_vco_drift_takes_the_worst_supply_step(temp, direction):
    def freq(t, s, b):
        return 600 * (1.012 if (t == temp and s == direction) else 1.0 + 0.005 * (s - 1) / 0.05)
    assert measure.vco_drift(drift_curves(freq), 1.8)["supply_step_pct"] == pytest.approx(1.2)


def test_vco_drift_refuses_a_missing_condition_or_bad_value():
    good = drift_curves(lambda t, s, b: 600.0)
    with pytest.raises(ValueError):
        measure.vco_drift(good, 1.71)
    with pytest.raises(ValueError):
        measure.vco_drift(good, 1.8, vctrl_v=0.75)
    short = drift_curves(lambda t, s, b: 600.0)
    short.temps_c = [-20.0, 27.0, 105.0]
    with pytest.raises(ValueError):
        measure.vco_drift(short, 1.8)
    for bad in (float("nan"), 0.0):
        curves = drift_curves(lambda t, s, b: 600.0)
        curves.freq_hz[1][1][0][0] = bad
        with pytest.raises(ValueError):
            measure.vco_drift(curves, 1.8)
    ragged = drift_curves(lambda t, s, b: 600.0)
    ragged.freq_hz[0].pop()
    with pytest.raises(ValueError):
        measure.vco_drift(ragged, 1.8)


def test_holding_band_nearest_in_ratio():
    assert measure.holding_band({2: 609e6, 3: 651e6}, 625e6) == 2
    assert measure.holding_band({2: 590e6, 3: 640e6}, 625e6) == 3
    assert measure.holding_band({3: 640e6, 2: 590e6}, 625e6) == 3
    with pytest.raises(ValueError):
        measure.holding_band({}, 625e6)
    with pytest.raises(ValueError):
        measure.holding_band({2: float("nan"), 3: 640e6}, 625e6)


def rail(levels, edges, t_end, ripple_mv=2.0, step=0.1e-9, tau=None, dips=None):
    """A rail at levels[k] after edges[k-1], with a 1.25 GHz ripple; with tau, each step
    overshoots by dips[k] volts past its new level and recovers exponentially."""
    t = np.arange(0, t_end, step)
    v = np.full_like(t, levels[0])
    for k, edge in enumerate(edges):
        after = t >= edge
        v[after] = levels[k + 1]
        if tau:
            v[after] += dips[k] * np.exp(-(t[after] - edge) / tau)
    return t, v + ripple_mv * 1e-3 * np.sin(2 * np.pi * 1.25e9 * t)


@pytest.mark.parametrize("up, down", [(0.020, -0.012), (0.008, -0.031)])
def test_supply_steps_take_the_worst_of_up_and_down(up, down):
    edges = [100e-9, 200e-9, 300e-9]
    t, v = rail([1.5, 1.5 + up, 1.5, 1.5 + down], edges, 400e-9)
    worst = max(abs(up), abs(down))
    assert measure.supply_steps(t, v, edges, 40e-9) == pytest.approx(worst, abs=2e-4)


def test_supply_steps_refuse_windows_that_do_not_fit():
    edges = [100e-9, 200e-9]
    t, v = rail([1.5, 1.52, 1.5], edges, 300e-9)
    with pytest.raises(ValueError):
        measure.supply_steps(t, v, edges, 120e-9)
    with pytest.raises(ValueError):
        measure.supply_steps(t, v, [], 40e-9)
    with pytest.raises(ValueError):
        measure.supply_steps(t[:1], v[:1], edges, 40e-9)


@pytest.mark.parametrize("dips", [(-0.015, 0.006), (-0.004, 0.025)])
def test_load_steps_peak_and_settling_in_either_order(dips):
    # band up: the rail settles 5 mV low; band down: back to 1.5 V
    edges = [300e-9, 600e-9]
    tau = 20e-9
    t, v = rail([1.5, 1.495, 1.5], edges, 900e-9, tau=tau, dips=dips)
    width = 4e-9
    peak, settle = measure.load_steps(t, v, edges, 50e-9, width)
    # the 4 ns average of the recovery peaks 2 ns after the edge
    kept = tau / width * (1 - np.exp(-width / tau))
    assert peak == pytest.approx(max(abs(-0.005 + dips[0] * kept), abs(0.005 + dips[1] * kept)), rel=0.01)
    # within 1 mV of the new level after tau ln(|dip| / 1 mV)
    assert settle == pytest.approx(tau * np.log(max(abs(d) for d in dips) / 1e-3), abs=1.5e-9)


def test_load_steps_refuse_a_rail_that_never_settles():
    edges = [300e-9]
    t, v = rail([1.5, 1.49], edges, 500e-9, tau=200e-9, dips=[-0.02])
    with pytest.raises(ValueError):
        measure.load_steps(t, v, edges, 50e-9, 4e-9)
    with pytest.raises(ValueError):
        measure.load_steps(t, v, [], 50e-9, 4e-9)


def kneed_rail(vdd, level=1.5, headroom=0.15, width=0.01):
    """A rail at level with a soft knee headroom below vdd; its sensitivity
    1 / (1 + exp((vdd - headroom - level) / width)) reaches 0.25 at level + headroom + width ln 3."""
    return vdd - headroom - width * np.logaddexp(0, (vdd - headroom - level) / width)


def knee_crossing(level=1.5, headroom=0.15, width=0.01):
    return level + headroom + width * np.log(3)


@pytest.mark.parametrize("falling", [True, False])
def test_sensitivity_crossing_finds_the_knee_in_either_sweep_order(falling):
    vdd = np.arange(1.89, 1.4999, -0.01)
    if not falling:
        vdd = vdd[::-1]
    v = kneed_rail(vdd)
    assert measure.sensitivity_crossing(vdd, v) == pytest.approx(knee_crossing(), abs=3e-3)
    # a steeper rail and a rail 40 mV lower
    assert measure.sensitivity_crossing(vdd, 0.5 * v) < knee_crossing()
    lower = measure.sensitivity_crossing(vdd, kneed_rail(vdd, level=1.46))
    assert lower == pytest.approx(knee_crossing(level=1.46), abs=3e-3)


def test_dropout_margin_reads_against_the_lowest_supply():
    vdd = np.arange(1.89, 1.4999, -0.02)
    margin, _ = measure.dropout_margin_mv({"hot": (vdd, kneed_rail(vdd))})
    assert margin == pytest.approx(1000 * (1.71 - knee_crossing()), abs=4)
    assert margin > 40
    # a rail already in dropout at 1.71 V reads negative
    late = measure.dropout_margin_mv({"hot": (vdd, kneed_rail(vdd, headroom=0.3))})[0]
    assert late == pytest.approx(1000 * (1.71 - knee_crossing(headroom=0.3)), abs=4)
    assert late < -90


@pytest.mark.parametrize("levels", [(1.50, 1.54), (1.54, 1.50)])
def test_dropout_margin_takes_the_worst_sweep(levels):
    vdd = np.arange(1.89, 1.4999, -0.02)
    sweeps = {name: (vdd, kneed_rail(vdd, level=level)) for name, level in zip("ab", levels)}
    margin, worst = measure.dropout_margin_mv(sweeps)
    assert worst == "ab"[int(np.argmax(levels))]
    assert margin == pytest.approx(1000 * (1.71 - knee_crossing(level=max(levels))), abs=4)


def test_dropout_fails_without_a_crossing_or_with_a_bad_sweep():
    vdd = np.arange(1.89, 1.4999, -0.02)
    # regulated all the way down
    with pytest.raises(ValueError):
        measure.sensitivity_crossing(vdd, 1.2 + 0.01 * vdd)
    # in dropout from the top
    with pytest.raises(ValueError):
        measure.sensitivity_crossing(vdd, vdd - 0.3)
    with pytest.raises(ValueError):
        measure.sensitivity_crossing(vdd[:2], kneed_rail(vdd[:2]))
    with pytest.raises(ValueError):
        measure.sensitivity_crossing(np.r_[vdd, vdd[-1]], np.r_[kneed_rail(vdd), 1.0])
    v = kneed_rail(vdd)
    v[5] = np.nan
    with pytest.raises(ValueError):
        measure.sensitivity_crossing(vdd, v)
    with pytest.raises(ValueError):
        measure.dropout_margin_mv({})


@pytest.mark.parametrize("shift", [0.012, -0.020])
def test_rail_span_reads_both_sweeps_at_one_supply(shift):
    vdd = np.arange(1.89, 1.4999, -0.02)
    cold = (vdd, kneed_rail(vdd))
    # the hot rail sits shift away, on its own supply points and in the other order
    hot_vdd = np.arange(1.50, 1.8901, 0.01)
    hot = (hot_vdd, kneed_rail(hot_vdd, level=1.5 + shift))
    assert measure.rail_span_mv(cold, hot, 1.8) == pytest.approx(1000 * abs(shift), abs=0.5)
    assert measure.rail_span_mv(hot, cold, 1.71) == pytest.approx(1000 * abs(shift), abs=1)
    with pytest.raises(ValueError):
        measure.rail_span_mv(cold, hot, 1.95)


def test_start_error_against_the_sweep_at_the_final_supply():
    vdd = np.arange(1.89, 1.4999, -0.02)
    sweep = (vdd, kneed_rail(vdd))
    t = np.arange(0, 1.2e-6, 0.1e-9)
    supply = np.clip(t / 1e-6, 0, 1) * 1.8
    # a rail that comes up 3 mV high, with ripple, and one that never starts
    started = np.where(t > 1.05e-6, 1.503, 0.5) + 2e-3 * np.sin(2 * np.pi * 1.25e9 * t)
    assert measure.start_error_mv(t, started, supply, sweep, 50e-9) == pytest.approx(3, abs=0.1)
    stuck = np.full_like(t, 0.3)
    assert measure.start_error_mv(t, stuck, supply, sweep, 50e-9) == pytest.approx(1200, abs=1)
    with pytest.raises(ValueError):
        measure.start_error_mv(t, started, supply * 1.1, sweep, 50e-9)
    with pytest.raises(ValueError):
        measure.start_error_mv(t[:100], started[:100], supply[:100], sweep, 50e-9)


def tian_runs(freq, loop, gate_f=200e-15, source_ohm=24e3):
    """Tian's two runs on a loop of gain loop, broken between a divider of source_ohm and a gate of
    gate_f: (v_return, v_forward) for 1 V injected, and i_forward for 1 A injected into the return side."""
    ratio = 2j * np.pi * freq * gate_f * source_ohm
    open_gain = -loop * (1 + ratio)
    v_forward = 1 / (open_gain - ratio - 1)
    return v_forward + 1, v_forward, ratio / (ratio + 1 - open_gain)


def two_pole_loop(freq, dc=25.0, poles=(300e3, 20e6)):
    return dc / np.prod([1 + 1j * freq / p for p in poles], axis=0)


def two_pole_margin(dc=25.0, poles=(300e3, 20e6)):
    """Unity-gain frequency and phase margin of two_pole_loop, from the quadratic in f^2."""
    a, b = poles
    x = np.roots([1 / (a * b) ** 2, 1 / a ** 2 + 1 / b ** 2, 1 - dc ** 2]).real.max()
    unity = np.sqrt(x)
    return unity, 180 - np.degrees(np.arctan(unity / a) + np.arctan(unity / b))


FREQ = np.geomspace(1e3, 1e10, 141)


@pytest.mark.parametrize("poles", [(300e3, 20e6), (300e3, 10e6), (150e3, 20e6)])
def test_loop_margin_of_a_two_pole_loop(poles):
    margin, unity, dc_db = measure.loop_margin(FREQ, *tian_runs(FREQ, two_pole_loop(FREQ, poles=poles)))
    expect_unity, expect_margin = two_pole_margin(poles=poles)
    assert margin == pytest.approx(expect_margin, abs=1)
    assert unity == pytest.approx(expect_unity, rel=0.01)
    assert dc_db == pytest.approx(20 * np.log10(25), abs=0.01)


def test_loop_margin_tells_a_pole_twice_as_low():
    margin = measure.loop_margin(FREQ, *tian_runs(FREQ, two_pole_loop(FREQ)))[0]
    lower = measure.loop_margin(FREQ, *tian_runs(FREQ, two_pole_loop(FREQ, poles=(300e3, 10e6))))[0]
    assert margin - lower > 10


def test_loop_margin_needs_the_current_run():
    # the voltage run alone reads the gate's loading of the divider as gain, and crosses unity again
    v_return, v_forward, _ = tian_runs(FREQ, two_pole_loop(FREQ))
    with pytest.raises(ValueError, match="2 times"):
        measure.loop_margin(FREQ, v_return, v_forward, np.zeros_like(FREQ))


def test_loop_margin_refuses_positive_feedback():
    with pytest.raises(ValueError, match="not negative feedback"):
        measure.loop_margin(FREQ, *tian_runs(FREQ, -two_pole_loop(FREQ)))


@pytest.mark.parametrize("loop", [
    two_pole_loop(FREQ, dc=0.5),
    two_pole_loop(FREQ, poles=(1e9, 2e9)) * 1e3,
    # a resonance past the crossing lifts the gain above unity again
    two_pole_loop(FREQ, poles=(300e3, 1e12)) / (1 + 1j * FREQ / 100e6 / 40 - (FREQ / 100e6) ** 2)])
def test_loop_margin_refuses_a_loop_without_one_crossing(loop):
    with pytest.raises(ValueError, match="unity"):
        measure.loop_margin(FREQ, *tian_runs(FREQ, loop))


def test_loop_margin_refuses_a_bad_sweep():
    runs = tian_runs(FREQ, two_pole_loop(FREQ))
    with pytest.raises(ValueError):
        measure.loop_margin(FREQ[::-1], *runs)
    with pytest.raises(ValueError):
        measure.loop_margin(FREQ[:-1], *runs)
    broken = runs[0].copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        measure.loop_margin(FREQ, broken, *runs[1:])
