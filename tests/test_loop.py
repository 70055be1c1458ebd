import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model.loop import BIT_RATE, PATTERN, ConditionBlend, Controls, LoopModel
from model.params import EDGE_LEAD_S, ConditionFigures, LaneParams, PulseResponse

CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def params():
    return LaneParams.from_json(CASES / "params_tt.json")


def vc1_for(params, band, freq_hz, temp_c=27.0, vdd=1.8):
    low, high = 0.45, 1.35
    for _ in range(60):
        middle = 0.5 * (low + high)
        if params.bands.freq(band, middle, temp_c, vdd) < freq_hz:
            low = middle
        else:
            high = middle
    return middle


def run(model, controls, words):
    return [model.step_word(controls) for _ in range(words)]


# ring

def with_condition_curves(params):
    """A copy whose band curves reach both ends of temperature and supply. The stand-in's curves hold
    27 C and 1.8 V alone, so the test gives them slopes of its own."""
    out = copy.deepcopy(params)
    curves = out.bands
    own = curves.freq_hz[curves.temps_c.index(27.0)][curves.vdds_v.index(1.8)]
    temps, vdds = [-40.0, 27.0, 105.0], [1.71, 1.8, 1.89]
    curves.freq_hz = [[[[f * (1 - 0.0004 * (t - 27.0)) * (1 + 0.1 * (v - 1.8)) for f in row] for row in own]
                       for v in vdds] for t in temps]
    curves.temps_c, curves.vdds_v = temps, vdds
    return out


@pytest.mark.parametrize("band, vc1, temp_c, vdd", [(5, 1.0, 27.0, 1.8), (2, 0.62, 105.0, 1.71), (7, 1.3, -40.0, 1.85)])
def test_ring_runs_at_the_band_curve_at_a_fixed_vc1(params, band, vc1, temp_c, vdd):
    params = with_condition_curves(params)
    model = LoopModel(params, band=band, vc1=vc1, temp_c=temp_c, vdd=vdd, data_start_s=1.0, noise=False)
    expect = params.bands.freq(band, vc1, temp_c, vdd)
    for out in run(model, Controls(band=band), 5):
        assert out.duration_s == pytest.approx(4.0 / expect, rel=1e-12)
        assert out.vc1_v == vc1

    model.set_conditions(temp_c + 20.0, vdd)
    out = model.step_word(Controls(band=band))
    assert out.duration_s == pytest.approx(4.0 / params.bands.freq(band, vc1, temp_c + 20.0, vdd), rel=1e-12)


def test_preset_holds_c1_and_the_ring_with_noise_on(params):
    model = LoopModel(params, band=4, vc1=1.2, data_start_s=1.0)
    expect = params.bands.freq(4, params.preset_v, 27.0, 1.8)
    for out in run(model, Controls(band=4, vc_preset=True), 20):
        assert out.vc1_v == params.preset_v
        assert out.duration_s == pytest.approx(4.0 / expect, rel=1e-12)


# loops

def eye_centre_ui(params):
    """Phase of a data sample whose edge samples, half a UI on less the edges' lead, sit on the
    crossings: mid-way between the lone pulse's half-height crossings, less the summer's lag behind
    the CTLE output that the edge slicers watch, plus the lead."""
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    table = np.asarray(pulse.cursors_v)
    main, phases = pulse.precursors, np.asarray(pulse.phases_ui)
    inner = (phases > -0.5) & (phases < 0.5)
    times = np.concatenate([phases[inner] - 1, phases, phases[inner] + 1])
    values = np.concatenate([table[inner, main - 1], table[:, main], table[inner, main + 1]])
    top = int(np.argmax(values))
    half = 0.5 * values[top]
    i = max(k for k in range(top) if values[k] < half)
    j = min(k for k in range(top, len(values)) if values[k] < half)
    rise = np.interp(half, values[i:i + 2], times[i:i + 2])
    fall = np.interp(half, values[j - 1:j + 1][::-1], times[j - 1:j + 1][::-1])
    return 0.5 * (rise + fall) + (EDGE_LEAD_S - params.summer_lag_s) * BIT_RATE


def locked_tail(outs, centre_ui):
    # data sampled mid-eye, so the crossings sit on ck2 and ck6
    for out in outs:
        assert out.slips == 0 and out.errors == 0
        assert not (out.fact_up or out.fact_dn)
        assert abs(out.phase_error_ui - centre_ui) < 0.2
    assert abs(sum(out.phase_error_ui for out in outs) / len(outs) - centre_ui) < 0.12


def test_eye_centre_of_a_known_pulse(params):
    # a main cursor rising linearly from 0 at -0.5 UI to its peak at 0 and falling to 0 at +0.25 UI
    phases = [-0.5, -0.25, 0.0, 0.25, 0.5]
    rows = [[0.0, 0.0, 0.0], [0.0, 0.05, 0.0], [0.0, 0.1, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
    pulse = PulseResponse(phases_ui=phases, precursors=1, cursors_v=rows, temp_c=27.0, vdd_v=1.8)
    known = copy.deepcopy(params)
    known.pulse, known.summer_lag_s = [pulse], 0.0
    lead = EDGE_LEAD_S * BIT_RATE
    assert eye_centre_ui(known) == pytest.approx(0.5 * (-0.25 + 0.125) + lead, abs=1e-12)
    known.summer_lag_s = 0.1 / BIT_RATE
    assert eye_centre_ui(known) == pytest.approx(0.5 * (-0.25 + 0.125) - 0.1 + lead, abs=1e-12)


@pytest.mark.parametrize("error", [0.01, 0.05])
def test_fast_data_raises_c1_and_locks(params, error):
    start = vc1_for(params, 3, 625e6)
    target = vc1_for(params, 3, 625e6 * (1 + error))
    model = LoopModel(params, data_rate_error=error, band=3, vc1=start, noise=False, seed=4)
    outs = run(model, Controls(band=3, fd_en=True), 3000)
    locked_tail(outs[-800:], eye_centre_ui(params))
    assert sum(out.vc1_v for out in outs[-800:]) / 800 == pytest.approx(target, abs=0.006)
    if error > 0.02:
        assert sum(out.fact_up for out in outs) > 3 * sum(out.fact_dn for out in outs)


# Listed miss: on the stand-in written from the tt decks of the model run of 2026-12-21 at 10:31 UTC
# the detector fires 19 down and 7 up events here, under the ratio of 3 (19 and 5 on the stand-in
# before it); C1 still settles within 6 mV of the target.
@pytest.mark.xfail(strict=True, reason="listed miss: 19 down against 7 up events on the decks' stand-in")
def test_slow_data_lowers_c1_and_locks(params):
    start = vc1_for(params, 3, 625e6)
    target = vc1_for(params, 3, 625e6 * 0.95)
    model = LoopModel(params, data_rate_error=-0.05, band=3, vc1=start, noise=False, seed=4)
    outs = run(model, Controls(band=3, fd_en=True), 3000)
    locked_tail(outs[-800:], eye_centre_ui(params))
    assert sum(out.vc1_v for out in outs[-800:]) / 800 == pytest.approx(target, abs=0.006)
    assert sum(out.fact_dn for out in outs) > 3 * sum(out.fact_up for out in outs)


def test_lock_holds_with_noise_and_jitter(params):
    start = vc1_for(params, 3, 625e6 * 1.01)
    model = LoopModel(params, data_rate_error=0.01, band=3, vc1=start, seed=7, jitter_rms_s=8e-12)
    outs = run(model, Controls(band=3, fd_en=True), 2500)
    locked_tail(outs[-1500:], eye_centre_ui(params))


def test_fd_pull_follows_the_bench_table(params):
    ring = params.bands.freq(3, params.preset_v, 27.0, 1.8)
    assert len(params.fd_pull_per_kbit) >= 3
    for error in sorted(params.fd_pull_per_kbit):
        model = LoopModel(params, data_rate_error=(1 + error) * ring / 625e6 - 1, band=3, seed=2)
        outs = run(model, Controls(band=3, vc_preset=True, fd_en=True), 2500)
        per_kbit = 1000.0 * model.fd_net_pull / (outs[-1].time_s / model.ui_s)
        assert per_kbit == pytest.approx(params.fd_pull_per_kbit[error], rel=0.06)


def test_swapped_fd_pulls_the_wrong_way(params):
    swapped = copy.deepcopy(params)
    swapped.fd_pull_per_kbit = {error: -pull for error, pull in params.fd_pull_per_kbit.items()}
    start = vc1_for(params, 3, 625e6)
    moves = {}
    for label, table in (("right", params), ("swapped", swapped)):
        model = LoopModel(table, data_rate_error=0.05, band=3, vc1=start, seed=4)
        outs = run(model, Controls(band=3, fd_en=True), 200)
        moves[label] = outs[-1].vc1_v - start
        flags = (sum(out.fact_up for out in outs), sum(out.fact_dn for out in outs))
        assert flags[0] > flags[1] if label == "right" else flags[1] > flags[0]
    assert moves["right"] > 0.05
    assert moves["swapped"] < -0.05


def test_fd_off_leaves_c1_to_the_phase_detector(params):
    start = vc1_for(params, 3, 625e6)
    model = LoopModel(params, data_rate_error=0.2, band=3, vc1=start, noise=False)
    outs = run(model, Controls(band=3, fd_en=False), 200)
    assert any(out.fact_up for out in outs)
    assert abs(outs[-1].vc1_v - start) < 0.02


def test_fd_off_moves_c1_as_a_detector_without_pull(params):
    # the phase detector pulls C1 too while cycles slip, so the FD's share is read against a
    # detector whose pull is zero
    silent = copy.deepcopy(params)
    silent.fd_pull_per_kbit = {error: 0.0 for error in params.fd_pull_per_kbit}
    start = vc1_for(params, 3, 625e6)
    c1 = {}
    for label, table, fd_en in (("off", params, False), ("silent", silent, True), ("on", params, True)):
        model = LoopModel(table, data_rate_error=0.2, band=3, vc1=start, noise=False)
        c1[label] = [out.vc1_v for out in run(model, Controls(band=3, fd_en=fd_en), 200)]
    assert c1["off"] == c1["silent"]
    assert c1["on"][-1] - start > 3 * abs(c1["off"][-1] - start)


# decisions

def matched_model(params):
    ring = params.bands.freq(3, params.preset_v, 27.0, 1.8)
    ui = 1.0 / (2.0 * ring)
    # decision h at h * ui samples bit h - 1 exactly at its reference instant
    return LoopModel(params, data_rate_error=2.0 * ring / 1.25e9 - 1.0, band=3, noise=False,
                     jitter_rms_s=0.0, data_start_s=0.5 * ui)


def reference_cursors(params):
    """The stand-in's cursors at the reference instant, and its precursor count."""
    pulse = params.pulse[0]
    return pulse.cursors_v[pulse.phases_ui.index(0.0)], pulse.precursors


def cursor_sum(cursors, precursors, b, j):
    return sum(h * b[(j + precursors - k) % 127] for k, h in enumerate(cursors))


@pytest.mark.parametrize("tap_sign, sign", [(0, 1), (1, -1)])
def test_summer_is_the_cursor_sum_less_the_tap(params, tap_sign, sign):
    model = matched_model(params)
    # a threshold code that splits the ones' levels
    thr = 23
    controls = Controls(band=3, vc_preset=True, tap=10, tap_sign=tap_sign, thr=thr)
    outs = run(model, controls, 40)
    b = [2 * bit - 1 for bit in PATTERN]
    cursors, precursors = reference_cursors(params)
    tap_v = sign * 10 * params.tap_step_v
    thr_v = params.thr_zero_v + thr * params.thr_step_v
    checked = 0
    for w, out in enumerate(outs[2:], start=2):
        assert out.dout == out.sent
        for i, value in enumerate(out.summer_v):
            j = 8 * w + i - 1
            expect = cursor_sum(cursors, precursors, b, j) - tap_v * b[(j - 1) % 127]
            assert value == pytest.approx(expect, abs=1e-9)
            checked += 1
        assert out.eout == [int(out.summer_v[2 * i] > thr_v) for i in range(4)]
    ones = [v for out in outs[2:] for v in out.summer_v[::2] if v > 0]
    assert 0.2 < sum(v > thr_v for v in ones) / len(ones) < 0.8
    assert checked == 304


def test_summer_on_the_run_of_seven_ones(params):
    run_start = next(j for j in range(127) if all(PATTERN[(j + k) % 127] for k in range(7)))
    values = {}
    for tap_sign in (0, 1):
        model = matched_model(params)
        outs = run(model, Controls(band=3, vc_preset=True, tap=10, tap_sign=tap_sign), 40)
        summer = [v for out in outs for v in out.summer_v]
        values[tap_sign] = summer[127 + run_start + 5 + 1]
    # the sixth bit of the run: every cursor but the last sees a one, and the last the zero before the run
    cursors, precursors = reference_cursors(params)
    assert (precursors, len(cursors)) == (1, 8)
    run_sum = sum(cursors[:7]) - cursors[7]
    assert values[0] == pytest.approx(run_sum - 10 * params.tap_step_v, abs=1e-9)
    assert values[1] == pytest.approx(run_sum + 10 * params.tap_step_v, abs=1e-9)


# offsets of the summers and the error slicer

def offset_model(params, **offsets):
    ring = params.bands.freq(3, params.preset_v, 27.0, 1.8)
    return LoopModel(params, data_rate_error=2.0 * ring / 1.25e9 - 1.0, band=3, noise=False, jitter_rms_s=0.0,
                     data_start_s=0.5 / (2.0 * ring), **offsets)


def test_summer_offsets_move_each_half_and_the_error_slicer_reads_the_even_one(params):
    # unequal offsets of both signs, so a swapped half or sign shows
    thr = 23
    controls = Controls(band=3, vc_preset=True, thr=thr)
    plain = run(offset_model(params), controls, 40)
    moved = run(offset_model(params, summer_offset_v=(0.030, -0.012), error_slicer_offset_v=-0.024), controls, 40)
    thr_v = params.thr_zero_v + thr * params.thr_step_v
    for a, b in zip(plain[2:], moved[2:]):
        assert [y - x for x, y in zip(a.summer_v, b.summer_v)] == pytest.approx([0.030, -0.012] * 4, abs=1e-12)
        assert b.eout == [int(b.summer_v[2 * i] - 0.024 > thr_v) for i in range(4)]
        assert a.dout == a.sent


def test_zero_offsets_leave_the_model_as_it_was(params):
    controls = Controls(band=3, fd_en=True, tap=4, thr=20)
    plain = LoopModel(params, data_rate_error=0.03, seed=5)
    zero = LoopModel(params, data_rate_error=0.03, seed=5, summer_offset_v=0.0, error_slicer_offset_v=0.0)
    for _ in range(300):
        a, b = plain.step_word(controls), zero.step_word(controls)
        assert (a.dout, a.eout, a.summer_v, a.vc1_v) == (b.dout, b.eout, b.summer_v, b.vc1_v)


@pytest.mark.parametrize("noise", [False, True])
@pytest.mark.parametrize("offset, ones", [(0.024, 1.0), (-0.024, 0.0)])
def test_error_slicer_offset_on_an_idle_line(params, noise, offset, ones):
    # code 0 sits at the DAC's own zero of -3 mV, within the offset's reach both ways
    model = LoopModel(params, data_start_s=1.0, noise=noise, error_slicer_offset_v=offset)
    outs = run(model, Controls(band=3, thr=0), 200)
    samples = [e for out in outs for e in out.eout]
    assert sum(samples) / len(samples) == pytest.approx(ones, abs=0.01)
    if noise:
        decisions = [d for out in outs for d in out.dout]
        assert 0.3 < sum(decisions) / len(decisions) < 0.7


def test_still_line_holds_its_decision_with_a_summer_offset(params):
    model = LoopModel(params, data_start_s=1.0, noise=False, summer_offset_v=(0.004, 0.004))
    outs = run(model, Controls(band=3, thr=6), 50)
    assert {d for out in outs[1:] for d in out.dout} == {1}
    assert {e for out in outs for e in out.eout} == {0}


@pytest.mark.parametrize("offsets", [{"summer_offset_v": (0.01, 0.0, 0.0)}, {"summer_offset_v": float("nan")},
                                     {"error_slicer_offset_v": float("inf")}, {"error_slicer_offset_v": "0.01"}])
def test_garbled_offsets_raise(params, offsets):
    with pytest.raises((ValueError, TypeError)):
        LoopModel(params, **offsets)


# window comparators

@pytest.mark.parametrize("vc1, narrow, hi, lo", [
    (1.10, True, True, False), (1.10, False, False, False),
    (0.70, True, False, True), (0.70, False, False, False),
    (1.40, False, True, False), (0.40, False, False, True),
    (0.90, True, False, False), (0.90, False, False, False)])
def test_window_comparators_watch_c1(params, vc1, narrow, hi, lo):
    for noise in (False, True):
        model = LoopModel(params, band=4, vc1=vc1, data_start_s=1.0, noise=noise)
        out = model.step_word(Controls(band=4, vc_narrow=narrow))
        assert (out.vc_hi, out.vc_lo) == (hi, lo)


# conditions

def test_condition_weights_blend_temperature_and_supply():
    conditions = [(27.0, 1.8), (-40.0, 1.8), (105.0, 1.8), (27.0, 1.71), (27.0, 1.89)]
    blend = ConditionBlend(conditions, 27.0, 1.8)
    assert blend.weights(66.0, 1.845) == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.5])
    assert blend.weights(-40.0, 1.71) == pytest.approx([-1.0, 1.0, 0.0, 1.0, 0.0])
    assert blend.weights(1.0, 1.8) == pytest.approx([1 - 26 / 67, 26 / 67, 0.0, 0.0, 0.0])
    assert ConditionBlend(conditions[:1], 27.0, 1.8).weights(80.0, 1.7) == [1.0]
    hot_corner = ConditionBlend(conditions + [(100.0, 1.8)], 100.0, 1.8)
    assert hot_corner.weights(100.0, 1.755) == pytest.approx([-0.5, 0.0, 0.0, 0.5, 0.0, 1.0])
    with pytest.raises(ValueError):
        ConditionBlend(conditions[1:], 27.0, 1.8)
    with pytest.raises(ValueError):
        ConditionBlend(conditions + [(105.0, 1.8)], 27.0, 1.8)


def figures_at(params, temp_c, vdd, **scale):
    """ConditionFigures at a condition: the corner's figures, each scaled as given."""
    names = [n for n in ConditionFigures.__dataclass_fields__ if n not in ("temp_c", "vdd_v")]
    return ConditionFigures(temp_c=temp_c, vdd_v=vdd, **{n: scale.get(n, 1.0) * getattr(params, n) for n in names})


def with_conditions(params, scales, cursor_scale=None):
    """params with the pulse copied to each condition of scales (scaled by cursor_scale's entry) and
    figures there scaled by its entry of scales."""
    out = copy.deepcopy(params)
    own = out.pulse[0]
    out.condition_figures = []
    for (temp_c, vdd), scale in scales.items():
        k = (cursor_scale or {}).get((temp_c, vdd), 1.0)
        out.pulse.append(PulseResponse(phases_ui=own.phases_ui, precursors=own.precursors,
                                       cursors_v=[[k * c for c in row] for row in own.cursors_v],
                                       temp_c=temp_c, vdd_v=vdd))
        out.condition_figures.append(figures_at(params, temp_c, vdd, **scale))
    return out


def test_pulse_moves_with_temperature(params):
    hot = with_conditions(params, {(105.0, 1.8): {}}, {(105.0, 1.8): 0.8})
    model = LoopModel(hot)
    cold = model.signal_v(200, 0.0)
    model.set_conditions(66.0, 1.8)
    assert model.signal_v(200, 0.0) == pytest.approx(0.9 * cold, rel=1e-12)
    model.set_conditions(150.0, 1.8)
    assert model.signal_v(200, 0.0) == pytest.approx(0.8 * cold, rel=1e-12)


def flat_bands(params):
    """params whose ring runs at 625 MHz in every band, at every C1 and condition."""
    out = copy.deepcopy(params)
    curves = out.bands
    curves.freq_hz = [[[[625e6] * len(curves.vctrl_v) for _ in curves.bands] for _ in curves.vdds_v]
                      for _ in curves.temps_c]
    return out


RAMP_SCALES = {(-40.0, 1.8): 3.0, (105.0, 1.8): 2.0, (27.0, 1.71): 0.5, (27.0, 1.89): 1.25}


@pytest.mark.parametrize("temp_c, vdd, scale", [(27.0, 1.8, 1.0), (66.0, 1.8, 1.5), (-6.5, 1.8, 2.0),
                                                 (27.0, 1.755, 0.75), (105.0, 1.71, 1.5), (150.0, 1.8, 2.0)])
def test_tap_and_threshold_steps_follow_the_pulse_weights(params, temp_c, vdd, scale):
    # each figure scaled alike at a condition, so one known blend serves for all of them
    names = ("tap_step_v", "thr_step_v", "thr_zero_v")
    offset = copy.deepcopy(params)
    offset.thr_zero_v = 0.01
    ramp = with_conditions(offset, {c: {n: k for n in names} for c, k in RAMP_SCALES.items()})
    model = matched_model(flat_bands(ramp))
    model.set_conditions(temp_c, vdd)
    # a threshold code that splits the ones' levels, so a threshold off by a quarter moves decisions
    thr = min(round((0.24 / scale - 0.01) / params.thr_step_v), 63)
    outs = run(model, Controls(band=3, vc_preset=True, tap=10, tap_sign=0, thr=thr), 40)
    b = [2 * bit - 1 for bit in PATTERN]
    tap_v = 10 * params.tap_step_v * scale
    thr_v = (0.01 + thr * params.thr_step_v) * scale
    ones = [v for out in outs[2:] for v in out.summer_v[::2] if v > 0]
    assert 0.2 < sum(v > thr_v for v in ones) / len(ones) < 0.8
    cursors, precursors = reference_cursors(params)
    for w, out in enumerate(outs[2:], start=2):
        for i, value in enumerate(out.summer_v):
            j = 8 * w + i - 1
            expect = cursor_sum(cursors, precursors, b, j) - tap_v * b[(j - 1) % 127]
            assert value == pytest.approx(expect, abs=1e-9)
        assert out.eout == [int(out.summer_v[2 * i] > thr_v) for i in range(4)]


def test_noise_follows_the_pulse_weights(params):
    ramp = with_conditions(params, {c: {"noise_v_rms": k} for c, k in RAMP_SCALES.items()})
    summers = {}
    for temp_c in (27.0, 66.0):
        # an idle line with the tap off: the summer holds the noise alone
        model = LoopModel(flat_bands(ramp), band=3, data_start_s=1.0, seed=3)
        model.set_conditions(temp_c, 1.8)
        summers[temp_c] = [v for out in run(model, Controls(band=3, vc_preset=True), 20) for v in out.summer_v]
    assert max(map(abs, summers[27.0])) > 2 * params.noise_v_rms
    assert summers[66.0] == pytest.approx([1.5 * v for v in summers[27.0]], rel=1e-12, abs=1e-15)


def test_pump_currents_follow_the_pulse_weights(params):
    # With the line idle, no noise and a tap, the decisions alternate, so every pair of half
    # periods puts one up and one down pulse into C1 on a ring held at 625 MHz.
    moves = {}
    for temp_c in (27.0, 66.0):
        unequal = copy.deepcopy(params)
        unequal.i_pd_up_a, unequal.i_pd_dn_a = 30e-6, 15e-6
        ramp = with_conditions(unequal, {c: {"i_pd_up_a": k, "i_pd_dn_a": k, "i_fd_up_a": k, "i_fd_dn_a": k}
                                         for c, k in RAMP_SCALES.items()})
        model = LoopModel(flat_bands(ramp), band=3, vc1=0.9, data_start_s=1.0, noise=False)
        model.set_conditions(temp_c, 1.8)
        outs = run(model, Controls(band=3, tap=5), 20)
        assert all(out.dout == [1, 0] * 4 or out.dout == [0, 1] * 4 for out in outs)
        moves[temp_c] = outs[-1].vc1_v - 0.9
    # 15 uA net for 0.8 ns a pair into about 20 pF, 80 pairs
    assert moves[27.0] == pytest.approx(80 * 15e-6 * 0.8e-9 / 20.15e-12, rel=0.05)
    assert moves[66.0] == pytest.approx(1.5 * moves[27.0], rel=1e-9)


def test_corner_only_params_keep_their_figures_at_every_condition(params):
    assert params.condition_figures is None
    summers = []
    for temp_c, vdd in ((27.0, 1.8), (105.0, 1.71), (-40.0, 1.89)):
        model = LoopModel(params, band=3, data_start_s=1.0, seed=3, temp_c=temp_c, vdd=vdd)
        summers.append([v for out in run(model, Controls(band=3, vc_preset=True, tap=4), 10) for v in out.summer_v])
    assert summers[1] == summers[0] and summers[2] == summers[0]
    # the noise is the corner's own figure on the model's first stream of normal draws
    draws = np.random.default_rng(np.random.SeedSequence(3).spawn(2)[0]).standard_normal(16)
    tap_v = 4 * params.tap_step_v
    expect = [params.noise_v_rms * z - (tap_v if k % 2 else -tap_v) for k, z in enumerate(draws[::2])]
    assert summers[0][:8] == pytest.approx(expect, rel=1e-12)


def test_condition_figures_round_trip_through_json(tmp_path, params):
    ramp = with_conditions(params, {c: {"tap_step_v": k} for c, k in RAMP_SCALES.items()})
    ramp.to_json(tmp_path / "ramp.json")
    back = LaneParams.from_json(tmp_path / "ramp.json")
    assert back == ramp
    assert isinstance(back.condition_figures[0], ConditionFigures)
    params.to_json(tmp_path / "corner.json")
    assert LaneParams.from_json(tmp_path / "corner.json").condition_figures is None


# inputs that must fail

def test_garbled_params_file_raises(tmp_path, params):
    text = (CASES / "params_tt.json").read_text()
    broken = tmp_path / "broken.json"
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        LaneParams.from_json(broken)
    raw = json.loads(text)
    del raw["bands"]
    broken.write_text(json.dumps(raw))
    with pytest.raises(ValueError):
        LaneParams.from_json(broken)
    with pytest.raises(FileNotFoundError):
        LaneParams.from_json(tmp_path / "absent.json")


@pytest.mark.parametrize("garble", ["short_row", "narrow_phases", "one_pull", "band_missing", "negative_pump",
                                    "wide_fd_window"])
def test_params_the_model_cannot_run_from_raise(params, garble):
    bad = copy.deepcopy(params)
    if garble == "short_row":
        bad.pulse[0].cursors_v[3] = bad.pulse[0].cursors_v[3][:-1]
    elif garble == "narrow_phases":
        bad.pulse[0].phases_ui = [p * 0.5 for p in bad.pulse[0].phases_ui]
    elif garble == "one_pull":
        bad.fd_pull_per_kbit = {0.05: 45.6}
    elif garble == "band_missing":
        bad.bands.bands = [0, 1, 2, 3, 4, 5, 6, 9]
    elif garble == "negative_pump":
        bad.i_pd_dn_a = -15e-6
    elif garble == "wide_fd_window":
        bad.fd_window_s = (-500e-12, 400e-12)
    with pytest.raises(ValueError):
        LoopModel(bad)


@pytest.mark.parametrize("garble", ["none", "one_missing", "extra", "duplicate", "negative_pump", "nan_tap",
                                    "no_noise"])
def test_missing_or_garbled_condition_figures_raise(params, garble):
    bad = with_conditions(params, {c: {} for c in RAMP_SCALES})
    records = bad.condition_figures
    if garble == "none":
        bad.condition_figures = None
    elif garble == "one_missing":
        del records[2]
    elif garble == "extra":
        records.append(figures_at(params, 66.0, 1.8))
    elif garble == "duplicate":
        records.append(copy.deepcopy(records[0]))
    elif garble == "negative_pump":
        records[1].i_fd_dn_a = -40e-6
    elif garble == "nan_tap":
        records[3].tap_step_v = float("nan")
    elif garble == "no_noise":
        del records[0].noise_v_rms
    with pytest.raises(ValueError):
        LoopModel(bad)


def test_garbled_condition_figures_file_raises(tmp_path, params):
    with_conditions(params, {c: {} for c in RAMP_SCALES}).to_json(tmp_path / "ramp.json")
    raw = json.loads((tmp_path / "ramp.json").read_text())
    for garble in ("missing", "unknown", "number"):
        broken = copy.deepcopy(raw)
        if garble == "missing":
            del broken["condition_figures"][1]["thr_step_v"]
        elif garble == "unknown":
            broken["condition_figures"][1]["thr_gain"] = 1.0
        else:
            broken["condition_figures"][1] = 0.003
        (tmp_path / "broken.json").write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            LaneParams.from_json(tmp_path / "broken.json")


def test_band_out_of_range_raises(params):
    model = LoopModel(params)
    with pytest.raises(ValueError):
        model.step_word(Controls(band=8))


# edge slicers on the CTLE output

def locked_phase(params, lag_s, lead_s=EDGE_LEAD_S):
    table = copy.deepcopy(params)
    table.summer_lag_s = lag_s
    model = LoopModel(table, band=3, vc1=vc1_for(params, 3, 625e6), seed=2, noise=False, jitter_rms_s=0.0,
                      edge_lead_s=lead_s)
    outs = run(model, Controls(band=3, fd_en=False), 1500)
    return float(np.mean([out.phase_error_ui for out in outs[-500:]]))


def test_summer_lag_moves_the_locked_phase_earlier(params):
    # the edge slicers see each crossing the lag early, so the data slicers sample that much earlier
    base = locked_phase(params, 0.0)
    for lag in (40e-12, 80e-12):
        assert locked_phase(params, lag) - base == pytest.approx(-lag / 800e-12, abs=0.02)


def test_summer_lag_outside_half_a_ui_fails(params):
    for lag in (-10e-12, 450e-12):
        table = copy.deepcopy(params)
        table.summer_lag_s = lag
        with pytest.raises(ValueError):
            LoopModel(table, band=3)


# the edges' lead before the quarter period

def test_edge_lead_moves_the_locked_phase_later(params):
    # ck2 and ck6 come the lead early, so the data samples sit that much later after the crossings
    base = locked_phase(params, params.summer_lag_s, 0.0)
    for lead in (30e-12, 90e-12, -40e-12):
        assert locked_phase(params, params.summer_lag_s, lead) - base == pytest.approx(lead / 800e-12, abs=0.02)


def test_edge_lead_and_summer_lag_pull_opposite_ways(params):
    # a lead equal to the lag puts the data samples where no lag and no lead would
    assert locked_phase(params, 70e-12, 70e-12) == pytest.approx(locked_phase(params, 0.0, 0.0), abs=0.02)


def test_edge_lead_is_the_design_value_unless_given(params):
    model = LoopModel(params, band=3)
    assert model.edge_lead_s == EDGE_LEAD_S
    assert LoopModel(params, band=3, edge_lead_s=25e-12).edge_lead_s == 25e-12


@pytest.mark.parametrize("lead", [400e-12, -400e-12, float("nan"), float("inf")])
def test_edge_lead_beyond_half_a_ui_fails(params, lead):
    with pytest.raises(ValueError):
        LoopModel(params, band=3, edge_lead_s=lead)
