import dataclasses
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from model import eye
from model.params import LaneParams, PulseResponse
from model.prbs import prbs7

PHASES = [round(x, 4) for x in np.arange(-0.5, 0.5001, 1 / 16)]
TT = Path(__file__).parent / "cases" / "params_tt.json"


def flat(cursors, precursors=0, phases=(-0.5, 0.0, 0.5)):
    """Same cursors at every phase."""
    return PulseResponse(phases_ui=list(phases), precursors=precursors,
                         cursors_v=[list(cursors) for _ in phases], temp_c=27.0, vdd_v=1.8)


def two_summers(even, odd, precursors=0, phases=(-0.5, 0.0, 0.5)):
    """Same cursors at every phase, for a bit decided on the even summer and one on the odd."""
    pulse = flat(even, precursors, phases)
    pulse.cursors_odd_v = [list(odd) for _ in phases]
    return pulse


def shaped(shape, precursors=1, postcursors=1, phases=PHASES):
    """Cursors sampled from a pulse shape(t), t in UI from the main cursor's reference instant."""
    rows = [[shape(k + p) for k in range(-precursors, postcursors + 1)] for p in phases]
    return PulseResponse(phases_ui=list(phases), precursors=precursors, cursors_v=rows, temp_c=27.0, vdd_v=1.8)


def triangle(height):
    return shaped(lambda t: height * max(0.0, 1 - abs(t)))


def log10_q(x):
    return norm.logsf(x) / np.log(10)


# Inner eye

def test_main_cursor_alone_gives_twice_its_height():
    for pulse in (flat([0.1]), flat([0.0, 0.1, 0.0], precursors=1)):
        assert eye.eye_prbs7(pulse) == pytest.approx(0.2, abs=1e-12)
        assert eye.eye_bound(pulse) == pytest.approx(0.2, abs=1e-12)


def test_negative_tap_cancels_a_negative_first_postcursor():
    pulse = flat([0.1, -0.02])
    assert eye.optimal_tap_value(pulse) == pytest.approx(-0.02)
    tap, sign = eye.tap_code(eye.optimal_tap_value(pulse), 2e-3)
    assert (tap, sign) == (10, 1)
    right = eye.tap_value(tap, sign, 2e-3)
    swapped = eye.tap_value(tap, 1 - sign, 2e-3)
    assert right == pytest.approx(-0.02)
    for rule in (eye.eye_prbs7, eye.eye_bound):
        assert rule(pulse, 0.0) == pytest.approx(0.16, abs=1e-9)
        assert rule(pulse, right) == pytest.approx(0.2, abs=1e-9)
        assert rule(pulse, swapped) == pytest.approx(0.2 - 4 * 0.02, abs=1e-9)


def test_pattern_eye_is_the_lanes_rule_and_bound_covers_every_pattern():
    # PRBS7 never holds eight equal bits, so a long tail of equal cursors opens its eye past the bound
    pulse = flat([0.1] + [0.005] * 8)
    assert eye.eye_bound(pulse) == pytest.approx(0.12, abs=1e-9)
    assert eye.eye_prbs7(pulse) > eye.eye_bound(pulse) + 0.005
    levels, bits = eye.pattern_levels(pulse)
    assert len(levels) == 127 and bits.sum() == 64
    assert eye.eye_prbs7(pulse) == pytest.approx(levels[bits == 1].min() - levels[bits == 0].max())


def test_pattern_levels_put_post_cursors_after_the_bit():
    levels, _ = eye.pattern_levels(flat([0.1, 0.02]), bits=[1, 0, 0, 0])
    assert levels == pytest.approx([0.08, -0.08, -0.12, -0.12])
    levels, _ = eye.pattern_levels(flat([0.01, 0.1], precursors=1), bits=[1, 0, 0, 0])
    assert levels == pytest.approx([0.09, -0.11, -0.11, -0.09])


def test_tap_codes():
    assert eye.tap_value(5, 0, 3.41e-3) == pytest.approx(17.05e-3)
    assert eye.tap_value(5, 1, 3.41e-3) == pytest.approx(-17.05e-3)
    assert eye.tap_code(-17e-3, 3.41e-3) == (5, 1)
    assert eye.tap_code(17e-3, 3.41e-3) == (5, 0)
    assert eye.threshold_code(0.325, 4.1e-3) == 79
    with pytest.raises(ValueError):
        eye.tap_value(5, 2, 3.41e-3)
    with pytest.raises(ValueError):
        eye.tap_code(0.01, 0.0)


def test_phase_beyond_the_table_reads_the_neighbouring_cursors():
    pulse = LaneParams.from_json(TT).pulse[0]
    late = eye.cursors_at(pulse, 0.5625)
    early = eye.cursors_at(pulse, -0.4375)
    assert late[:-1] == pytest.approx(early[1:])
    assert late[-1] == 0.0
    assert eye.cursors_at(pulse, -0.5625)[1:] == pytest.approx(eye.cursors_at(pulse, 0.4375)[:-1])
    with pytest.raises(ValueError):
        eye.cursors_at(flat([0.1], phases=(-0.25, 0.0, 0.25)), 0.3)


# Both summers

# cursors at offsets -1, 0, +1 and +2 of a bit decided on each summer; a decision reads its even
# offsets from its own summer's bit and its odd offsets from the other's, so the even summer's
# decisions see 0.001, 0.10, 0.03, 0.002 (eye 0.134 V) and the odd summer's 0.004, 0.09, 0.01, 0.006
# (eye 0.140 V); each bit's own table alone would give 0.168 and 0.106 V
EVEN_BIT = [0.004, 0.10, 0.01, 0.002]
ODD_BIT = [0.001, 0.09, 0.03, 0.006]


@pytest.mark.parametrize("swap", [False, True])
def test_eye_is_the_worse_summers_with_each_cursor_from_the_bit_that_made_it(swap):
    even, odd = (ODD_BIT, EVEN_BIT) if swap else (EVEN_BIT, ODD_BIT)
    pulse = two_summers(even, odd, precursors=1)
    assert eye.parities(pulse) == (0, 1)
    own = [eye.measure.eye_height(*eye.pattern_levels(pulse, parity=parity)) for parity in (0, 1)]
    expected = [0.134, 0.140]
    assert own == pytest.approx(expected[::-1] if swap else expected, abs=1e-9)
    for rule in (eye.eye_prbs7, eye.eye_bound):
        assert rule(pulse) == pytest.approx(0.134, abs=1e-9)
    assert eye.eye_worst(pulse, 0.0, (-0.1, 0.1))[0] == pytest.approx(0.134, abs=1e-9)


def test_tap_applies_to_both_summers():
    # the first post-cursor is 0.03 V on the even summer's decisions and 0.01 V on the odd's
    pulse = two_summers([0.10, 0.01], [0.09, 0.03])
    assert eye.eye_prbs7(pulse, 0.0) == pytest.approx(min(2 * (0.10 - 0.03), 2 * (0.09 - 0.01)), abs=1e-9)
    assert eye.eye_prbs7(pulse, 0.03) == pytest.approx(min(2 * 0.10, 2 * (0.09 - 0.02)), abs=1e-9)


def test_worst_over_a_window_takes_either_summer():
    # the even summer's decisions close late in the window, the odd summer's early
    phases = [-0.5, 0.0, 0.5]
    pulse = PulseResponse(phases_ui=phases, precursors=0, cursors_v=[[0.10], [0.10], [0.06]], temp_c=27.0,
                          vdd_v=1.8, cursors_odd_v=[[0.05], [0.10], [0.10]])
    assert eye.eye_worst(pulse, 0.0, (0.5, -0.5)) == pytest.approx((0.10, -0.5))
    assert eye.eye_worst(pulse, 0.0, (0.0, 0.5)) == pytest.approx((0.12, 0.5))
    assert eye.eye_worst(pulse, 0.0, (-0.25, 0.0)) == pytest.approx((0.15, -0.25))


@pytest.mark.parametrize("swap", [False, True])
def test_error_rate_is_the_mean_of_both_summers(swap):
    # even summer's decisions: 100 mV main, 30 mV post-cursor; odd summer's: 90 and 10 mV
    even, odd = [0.10, 0.01], [0.09, 0.03]
    pulse = two_summers(*((odd, even) if swap else (even, odd)))
    noise = 20e-3
    rates = [0.5 * (norm.sf(3.5) + norm.sf(6.5)), 0.5 * (norm.sf(4.0) + norm.sf(5.0))]
    rate = eye.error_rate(pulse, 0.0, 0.0, noise)
    assert rate.ber == pytest.approx(np.mean(rates), rel=1e-6)
    below = []
    for parity in (0, 1):
        volts, probability = eye.summer_density(pulse, 0.0, 0.0, noise, parity=parity)
        below.append(probability[volts < 0].sum() + 0.5 * probability[volts == 0].sum())
    assert below == pytest.approx(rates[::-1] if swap else rates, rel=0.03)
    assert eye.bathtub(pulse, 0.0, noise, span_ui=(-0.5, 0.5)).log10_ber[128] == pytest.approx(rate.log10_ber)


@pytest.mark.parametrize("odd", [
    [[0.001, 0.09, 0.03, 0.006]] * 2,
    [[0.001, 0.09, 0.03]] * 3,
    [[0.001, 0.09, 0.03, 0.006, 0.0]] * 3,
    [[0.001, 0.09, 0.03, float("nan")]] * 3,
    [[0.001, -0.09, 0.03, 0.006]] * 3,
    [[0.001, 0.09, 0.03, 0.006], [0.001, 0.09], [0.001, 0.09, 0.03, 0.006]],
    [["a", "b", "c", "d"]] * 3,
    [],
])
def test_garbled_odd_table_raises(odd):
    pulse = flat(EVEN_BIT, precursors=1)
    pulse.cursors_odd_v = odd
    for call in (lambda: eye.eye_prbs7(pulse), lambda: eye.eye_bound(pulse),
                 lambda: eye.eye_worst(pulse, 0.0, (-0.1, 0.1)), lambda: eye.error_rate(pulse, 0.0, 0.0, 1e-3)):
        with pytest.raises(ValueError):
            call()


def test_odd_summer_without_its_table_raises():
    pulse = flat(EVEN_BIT, precursors=1)
    assert eye.parities(pulse) == (0,)
    with pytest.raises(ValueError):
        eye.pattern_levels(pulse, parity=1)
    with pytest.raises(ValueError):
        eye.summer_density(pulse, 0.0, 0.0, 1e-3, parity=1)
    with pytest.raises(ValueError):
        eye.pattern_levels(two_summers(EVEN_BIT, ODD_BIT, precursors=1), parity=2)


def test_parameters_without_an_odd_table_keep_their_figures(tmp_path):
    # the stand-in's even table alone, as the decks wrote it before the odd summer had its own
    params = LaneParams.from_json(TT)
    pulse = dataclasses.replace(params.pulse[0], cursors_odd_v=None)
    params.pulse = [pulse]
    params.to_json(tmp_path / "params.json")
    assert LaneParams.from_json(tmp_path / "params.json").pulse[0].cursors_odd_v is None
    assert LaneParams.from_json(tmp_path / "params.json").pulse[0] == pulse

    # figures of the even summer's table standing for both, as the model gave them before
    tap = eye.tap_value(5, 1, params.tap_step_v)
    jitter = eye.Jitter(0.01, 0.2)
    same = dataclasses.replace(pulse, cursors_odd_v=pulse.cursors_v)
    for each in (pulse, same):
        assert eye.eye_prbs7(each, tap, -0.1) == pytest.approx(0.4027858908867537, rel=1e-12)
        assert eye.eye_worst(each, tap, (-0.3, 0.05)) == pytest.approx((0.33076353971868216, -0.3), rel=1e-12)
        assert eye.error_rate(each, tap, -0.1, 0.03, jitter).log10_ber == pytest.approx(-12.35384332012159,
                                                                                       rel=1e-12)


# Worst over an aperture

def test_worst_over_a_window_in_either_order():
    main = [0.05, 0.08, 0.1, 0.09, 0.06]
    phases = [-0.5, -0.25, 0.0, 0.25, 0.5]
    pulse = PulseResponse(phases_ui=phases, precursors=0, cursors_v=[[m] for m in main], temp_c=27.0, vdd_v=1.8)
    for window in ((0.0, 0.25), (0.25, 0.0)):
        assert eye.eye_worst(pulse, 0.0, window) == pytest.approx((0.18, 0.25))
    for window in ((-0.25, 0.0), (0.0, -0.25)):
        assert eye.eye_worst(pulse, 0.0, window) == pytest.approx((0.16, -0.25))
        assert eye.eye_worst(pulse, 0.0, window, bound=True) == pytest.approx((0.16, -0.25))


def test_worst_finds_a_dip_between_the_window_ends():
    rows = [[0.1], [0.1], [0.05], [0.1], [0.1]]
    pulse = PulseResponse(phases_ui=[-0.5, -0.25, 0.0, 0.25, 0.5], precursors=0, cursors_v=rows, temp_c=27.0, vdd_v=1.8)
    assert eye.eye_worst(pulse, 0.0, (-0.1, 0.1)) == pytest.approx((0.1, 0.0))
    assert eye.eye_worst(pulse, 0.0, (0.1, -0.1)) == pytest.approx((0.1, 0.0))


def test_aperture_window_in_ui():
    assert eye.aperture_window(0.0, 0.0, 60e-12) == pytest.approx((0.0, 0.075))
    assert eye.aperture_window(0.1, -20e-12, 40e-12, ui_s=400e-12) == pytest.approx((0.05, 0.2))


# Eye at the lane's own instants

def sloped(main_at_zero, slope_per_ui, phases=(-0.5, 0.0, 0.5)):
    """Main cursor linear in phase, no other cursor."""
    return PulseResponse(phases_ui=list(phases), precursors=0, temp_c=27.0, vdd_v=1.8,
                         cursors_v=[[main_at_zero + slope_per_ui * p] for p in phases])


def shaped_summers(precursors=1, postcursors=3):
    """A sloped, asymmetric pulse on each summer, the odd bit's a little smaller and later."""
    def even(t):
        return 0.15 * max(0.0, 1 - abs(t) / 1.2) ** 2 - 0.01 * max(0.0, 1 - abs(t - 2.2))

    def odd(t):
        return 0.9 * even(t - 0.06)

    tables = [[[shape(k + p) for k in range(-precursors, postcursors + 1)] for p in PHASES] for shape in (even, odd)]
    return PulseResponse(phases_ui=list(PHASES), precursors=precursors, cursors_v=tables[0], temp_c=27.0, vdd_v=1.8,
                         cursors_odd_v=tables[1])


def test_every_phase_equal_gives_the_one_phase_eye():
    pulse, tap = shaped_summers(), 0.012
    # two PRBS7 periods with alternating summers: each summer decides every pattern of the period once
    sent = prbs7(127 * 2 + 10)
    index = np.arange(5, 5 + 254)
    parity = index % 2
    for phase in (0.13, -0.21):
        at = np.full(len(index), phase)
        assert eye.eye_at_instants(pulse, tap, sent, index, parity, at) == pytest.approx(
            (eye.eye_prbs7(pulse, tap, phase), 0.0), abs=1e-12)
        offsets = [-0.05, 0.0, 0.07]
        worst = min((eye.eye_prbs7(pulse, tap, phase + o), o) for o in offsets)
        assert eye.eye_at_instants(pulse, tap, sent, index, parity, at, offsets) == pytest.approx(worst, abs=1e-12)
        for summer in (0, 1):
            levels, bits = eye.levels_at_instants(pulse, tap, sent, np.arange(127, 254), np.full(127, phase), summer)
            expected, pattern = eye.pattern_levels(pulse, tap, phase, bits=sent[127:254], parity=summer)
            assert levels == pytest.approx(expected, abs=1e-12)
            assert np.array_equal(bits, pattern)


def test_a_bit_moved_on_a_known_slope_moves_the_eye_by_the_slope():
    # main cursor 100 mV at the peak rising 80 mV a UI; the 1s at +-0.25 UI sit 20 mV higher or lower
    pulse = sloped(0.10, 0.08)
    sent = np.array([1, 1, 0, 0] * 5)
    index = np.arange(2, 20)
    parity = index % 2
    ones = sent[index] == 1
    for shift, expected in ((0.25, 0.22), (-0.25, 0.18), (0.0, 0.20)):
        phases = np.where(ones, shift, 0.0)
        assert eye.eye_at_instants(pulse, 0.0, sent, index, parity, phases)[0] == pytest.approx(expected, abs=1e-12)
    # a late 0 sits lower, so the eye opens by the same amount
    phases = np.where(ones, 0.0, 0.25)
    assert eye.eye_at_instants(pulse, 0.0, sent, index, parity, phases)[0] == pytest.approx(0.22, abs=1e-12)
    # every bit 20 ps early at 800 ps a UI
    phases = np.full(len(index), -20e-12 / eye.UI_S)
    assert eye.eye_at_instants(pulse, 0.0, sent, index, parity, phases)[0] == pytest.approx(0.196, abs=1e-12)


def test_neighbours_are_read_at_the_bits_own_phase():
    # first post-cursor 20 mV at the peak rising 40 mV a UI, less a 5 mV tap
    pulse = PulseResponse(phases_ui=[-0.5, 0.0, 0.5], precursors=0, temp_c=27.0, vdd_v=1.8,
                          cursors_v=[[0.1, 0.0], [0.1, 0.02], [0.1, 0.04]])
    sent = np.array([1, 1, 0, 1, 1])
    levels, bits = eye.levels_at_instants(pulse, 0.005, sent, [1, 2, 3, 4], [0.5, -0.5, 0.25, 0.0])
    assert levels == pytest.approx([0.1 + 0.035, -0.1 + 0.0 - 0.005, 0.1 - 0.025, 0.1 + 0.015], abs=1e-12)
    assert list(bits) == [1, 0, 1, 1]


def test_a_late_and_an_early_bit_in_either_order_give_the_same_worst():
    pulse = sloped(0.10, 0.08)
    sent = np.array([0, 1, 1, 0, 0, 1, 1, 0])
    forward = dict(index=[1, 2, 5, 6, 3, 4, 7], phases=[0.25, -0.25, 0.0, 0.0, 0.0, 0.0, 0.0])
    backward = dict(index=[2, 1, 6, 5, 4, 3, 7], phases=[-0.25, 0.25, 0.0, 0.0, 0.0, 0.0, 0.0])
    for order in (forward, backward):
        parity = np.array(order["index"]) % 2
        assert eye.eye_at_instants(pulse, 0.0, sent, order["index"], parity, order["phases"]) == pytest.approx(
            (0.18, 0.0), abs=1e-12)
        for offsets in ((-0.1, 0.1), (0.1, -0.1)):
            assert eye.eye_at_instants(pulse, 0.0, sent, order["index"], parity, order["phases"],
                                       offsets) == pytest.approx((0.164, -0.1), abs=1e-12)


def test_swapped_parity_reads_the_other_summers_table():
    # as above: the even summer's decisions give 0.134 V, the odd summer's 0.140 V
    pulse = two_summers(EVEN_BIT, ODD_BIT, precursors=1)
    sent = prbs7(127 * 2 + 10)
    index = np.arange(5, 5 + 254)
    phases = np.zeros(len(index))
    for parity, expected in ((np.zeros(254, dtype=int), 0.134), (np.ones(254, dtype=int), 0.140)):
        assert eye.eye_at_instants(pulse, 0.0, sent, index, parity, phases)[0] == pytest.approx(expected, abs=1e-9)
    # without an odd table the even bit's stands for both summers
    alone = flat(EVEN_BIT, precursors=1)
    assert eye.eye_at_instants(alone, 0.0, sent, index, np.ones(254, dtype=int), phases)[0] == pytest.approx(
        eye.eye_prbs7(alone), abs=1e-12)


@pytest.mark.parametrize("change", [
    {"index": [2, 3, 4]},
    {"phases": [0.0, 0.0, 0.0, 0.0, 0.0]},
    {"parity": [0, 1, 0]},
    {"index": [], "parity": [], "phases": []},
    {"index": [2.0, 3.0, 4.0, 5.0]},
    {"parity": [0, 1, 2, 1]},
    {"phases": [0.0, float("nan"), 0.0, 0.0]},
    {"phases": [0.0, 1.01, 0.0, 0.0]},
    {"phases": [-1.02, 0.0, 0.0, 0.0]},
    {"pulse": flat([0.1, 0.02], phases=(-0.25, 0.0, 0.25)), "phases": [0.0, 0.3, 0.0, 0.0]},
    {"index": [0, 3, 4, 5]},
    {"index": [2, 3, 4, 8]},
    {"sent": [1, 0, 1, 2, 0, 1, 1, 0]},
    {"sent": []},
    {"offsets": []},
    {"offsets": [0.0, float("inf")]},
    {"pulse": None},
])
def test_bad_instants_raise(change):
    case = {"pulse": flat([0.1, 0.02]), "sent": [1, 0, 1, 1, 0, 1, 1, 0], "index": [2, 3, 4, 5],
            "parity": [0, 1, 0, 1], "phases": [0.0, 0.1, -0.1, 0.0], "offsets": [0.0]}
    case.update(change)
    with pytest.raises(ValueError):
        eye.eye_at_instants(case["pulse"], 0.0, case["sent"], case["index"], case["parity"], case["phases"],
                            case["offsets"])


# Error rate

def test_noise_gives_q_of_the_margin():
    rate = eye.error_rate(flat([0.02]), 0.0, 0.0, 2e-3)
    assert rate.log10_ber == pytest.approx(log10_q(10), rel=0.02)
    assert not rate.floored
    assert rate.noise_v_rms == 2e-3 and rate.jitter == eye.NO_JITTER

    # one post-cursor: half the bits see 80 mV, half 120 mV
    rate = eye.error_rate(flat([0.1, 0.02]), 0.0, 0.0, 10e-3)
    expected = np.log10(0.5 * (norm.sf(8) + norm.sf(12)))
    assert rate.log10_ber == pytest.approx(expected, rel=0.02)
    assert eye.error_rate(flat([0.1, 0.02]), 0.02, 0.0, 10e-3).log10_ber == pytest.approx(log10_q(10), rel=0.02)


def test_floor_for_an_open_noiseless_eye_and_half_for_a_closed_one():
    rate = eye.error_rate(flat([0.1, 0.02]), 0.0, 0.0, 0.0)
    assert rate.floored and rate.log10_ber == eye.LOG10_FLOOR
    deep = eye.error_rate(flat([0.014]), 0.0, 0.0, 1e-3)
    assert deep.floored and deep.log10_ber == eye.LOG10_FLOOR
    closed = eye.error_rate(flat([0.01, 0.02]), 0.0, 0.0, 0.0)
    assert closed.log10_ber == pytest.approx(np.log10(0.5))
    assert not closed.floored


def test_random_jitter_on_a_sloped_cursor_adds_in_quadrature():
    # main cursor a + b*phase: with Gaussian jitter the margin's spread is sqrt(noise^2 + (b*rj)^2)
    a, b, noise, rj = 0.05, 0.1, 5e-3, 0.05
    pulse = shaped(lambda t: a + b * t if abs(t) <= 0.5 else 0.0, precursors=0, postcursors=0)
    rate = eye.error_rate(pulse, 0.0, 0.0, noise, eye.Jitter(random_rms_ui=rj))
    assert rate.log10_ber == pytest.approx(log10_q(a / np.hypot(noise, b * rj)), rel=0.02)
    assert eye.error_rate(pulse, 0.0, 0.0, noise).log10_ber == pytest.approx(log10_q(a / noise), rel=0.02)


def test_dither_uniform_or_given():
    # noiseless: the main cursor a + b*phase is negative for phases below -a/b
    pulse = shaped(lambda t: 0.01 + 0.1 * t if abs(t) <= 0.5 else 0.0, precursors=0, postcursors=0)
    rate = eye.error_rate(pulse, 0.0, 0.0, 0.0, eye.Jitter(dither_pp_ui=0.4))
    assert rate.log10_ber == pytest.approx(np.log10(0.25), rel=0.02)
    given = eye.Jitter(dither_offsets_ui=(-0.25, 0.25), dither_weights=(1.0, 3.0))
    noisy = [eye.error_rate(pulse, 0.0, p, 5e-3).ber for p in (-0.25, 0.25)]
    expected = 0.25 * noisy[0] + 0.75 * noisy[1]
    assert eye.error_rate(pulse, 0.0, 0.0, 5e-3, given).ber == pytest.approx(expected, rel=1e-6)


def test_bathtub_of_a_triangle_pulse():
    # cursors of a 100 mV triangle: at phase p the main cursor is 100 mV (1 - |p|) and one neighbour 100 mV |p|
    pulse, noise = triangle(0.1), 10e-3
    tub = eye.bathtub(pulse, 0.0, noise)
    expected = np.log10(0.5 * norm.sf(10) + 0.5 * norm.sf(10 * (1 - 2 * np.abs(tub.phases_ui))))
    assert tub.log10_ber == pytest.approx(np.maximum(expected, eye.LOG10_FLOOR), rel=0.02, abs=1e-3)
    assert tub.best().phase_ui == pytest.approx(0.0)
    width = 1 - norm.isf(2e-12 - norm.sf(10)) / 10
    assert tub.opening_ui(-12) == pytest.approx(width, abs=2e-3)
    assert tub.log10_ber[0] == pytest.approx(np.log10(0.25), abs=1e-3)


def test_bathtub_best_phase_follows_the_open_side():
    # a triangle peaking 1/8 UI late or early (on a table row, where the interpolated pulse peaks)
    for sign in (1, -1):
        pulse = shaped(lambda t: 0.1 * max(0.0, 1 - abs(t - sign * 0.125)), precursors=1, postcursors=1)
        best = eye.bathtub(pulse, 0.0, 10e-3).best()
        assert best.phase_ui == pytest.approx(sign * 0.125, abs=0.01)


def kinked(rise_ui, fall_ui, height=0.1, phases=PHASES):
    """A pulse rising linearly over rise_ui to its peak and falling over fall_ui, with one precursor."""
    return shaped(lambda t: height * max(0.0, 1 + t / rise_ui if t < 0 else 1 - t / fall_ui), postcursors=2,
                  phases=phases)


def test_crossings_of_a_triangle_and_of_a_slow_tail():
    for phase in (0.0, 0.2, -0.3):
        assert eye.data_crossings(triangle(0.1), 0.0, phase) == pytest.approx((-0.5, 0.5), abs=1e-9)
        # rising over 1 UI and falling over 1.5 UI: the crossings at -1/2.5 and 1.5/2.5 UI
        assert eye.data_crossings(kinked(1.0, 1.5), 0.0, phase) == pytest.approx((-0.4, 0.6), abs=1e-9)


def test_the_tap_moves_the_crossing_before_the_bit():
    # triangle of 100 mV: the previous bit's post-cursor less a 20 mV tap equals the main cursor at -0.6 UI
    assert eye.data_crossings(triangle(0.1), 0.02, 0.0) == pytest.approx((-0.6, 0.5), abs=1e-9)
    assert eye.data_crossings(triangle(0.1), -0.02, 0.0) == pytest.approx((-0.4, 0.5), abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_crossings_are_the_outer_ones_of_both_summers(swap):
    # even summer's decisions cross at -0.4 and 0.5, the odd summer's at -0.5 and 0.6; the tables span
    # two UI, because beyond its table a decision reads its neighbours' cursors, and these two pulses
    # are too unlike for that
    wide = [k / 16 for k in range(-16, 17)]
    even, odd = kinked(1.0, 1.0, phases=wide), kinked(1.0, 1.5, phases=wide)
    first, second = (odd, even) if swap else (even, odd)
    pulse = dataclasses.replace(first, cursors_odd_v=second.cursors_v)
    assert eye.data_crossings(pulse, 0.0, 0.1) == pytest.approx((-0.5, 0.6), abs=1e-9)


@pytest.mark.parametrize("case", [
    (flat([0.1, 0.02]), 0.0),
    (flat([0.0, 0.1, 0.0], precursors=1, phases=(-0.25, 0.0, 0.25)), 0.0),
    (triangle(0.1), 0.9),
    (triangle(0.1), float("nan")),
])
def test_crossings_of_a_pulse_without_them_raise(case):
    pulse, phase = case
    with pytest.raises(ValueError):
        eye.data_crossings(pulse, 0.0, phase)


def test_density_agrees_with_the_error_rate():
    pulse, noise = triangle(0.1), 10e-3
    jitter = eye.Jitter(random_rms_ui=0.02)
    volts, probability = eye.summer_density(pulse, 0.0, 0.3, noise, jitter)
    assert probability.sum() == pytest.approx(1.0, abs=1e-6)
    below = probability[volts < 0].sum() + 0.5 * probability[volts == 0].sum()
    assert below == pytest.approx(eye.error_rate(pulse, 0.0, 0.3, noise, jitter).ber, rel=0.03)


# Refused inputs

@pytest.mark.parametrize("change", [
    {"cursors_v": []},
    {"phases_ui": []},
    {"cursors_v": [[0.0, 0.1], [0.0]]},
    {"cursors_v": [[0.0, float("nan")], [0.0, 0.1]]},
    {"precursors": 2},
    {"phases_ui": [0.0, -0.5]},
    {"phases_ui": [0.0, 0.0]},
    {"cursors_v": [[0.0, -0.1], [0.0, -0.1]]},
])
def test_garbled_or_empty_pulse_raises(change):
    fields = {"phases_ui": [-0.5, 0.0], "precursors": 1, "cursors_v": [[0.0, 0.1], [0.0, 0.1]],
              "temp_c": 27.0, "vdd_v": 1.8}
    fields.update(change)
    pulse = PulseResponse(**fields)
    for call in (lambda: eye.eye_prbs7(pulse), lambda: eye.error_rate(pulse, 0.0, 0.0, 1e-3)):
        with pytest.raises(ValueError):
            call()


def test_bad_noise_jitter_or_pattern_raises():
    pulse = flat([0.1, 0.01])
    with pytest.raises(ValueError):
        eye.error_rate(pulse, 0.0, 0.0, -1e-3)
    with pytest.raises(ValueError):
        eye.error_rate(pulse, 0.0, 0.0, float("nan"))
    with pytest.raises(ValueError):
        eye.error_rate(pulse, 0.0, 0.0, 1e-3, eye.Jitter(random_rms_ui=-0.01))
    with pytest.raises(ValueError):
        eye.error_rate(pulse, 0.0, 0.0, 1e-3, eye.Jitter(dither_offsets_ui=(0.1,), dither_weights=()))
    with pytest.raises(ValueError):
        eye.pattern_levels(pulse, bits=[0, 1, 2, 1])
    with pytest.raises(ValueError):
        eye.eye_prbs7(None)


# Stand-in tt figures

def test_tt_stand_in_trains_a_negative_tap():
    params = LaneParams.from_json(TT)
    pulse = params.pulse[0]
    tap, sign = eye.tap_code(eye.optimal_tap_value(pulse), params.tap_step_v)
    assert (tap, sign) == (3, 1)
    assert eye.threshold_code(eye.threshold_target(pulse), params.thr_step_v, params.thr_zero_v) == 23
    right = eye.tap_value(tap, sign, params.tap_step_v)
    assert eye.eye_prbs7(pulse, right) > eye.eye_prbs7(pulse, 0.0) > eye.eye_prbs7(pulse, -right)
