import dataclasses
from pathlib import Path

import pytest

from benches import model as bench
from model import decks
from model.params import LaneParams

CASES = Path(__file__).with_name("cases")


def test_default_schedule_runs_27_to_105_to_minus_40():
    points = bench.schedule(1.8)
    assert bench.options({}) == (27.0, "none", 10e-9)
    assert bench.schedule(1.8, 27.0) == points
    times = [p[0] for p in points]
    assert times == pytest.approx([0.0, 20e-6, 20e-6 + 78 / 223 * 3e-3, 1.52e-3, 1.52e-3 + 10e-9, 3.02e-3])
    assert [p[1] for p in points] == pytest.approx([27.0, 27.0, 105.0, 105.0 - 1.5e-3 / 3e-3 * 223 + 78,
                                                    points[3][1] - 10e-9 * 223 / 3e-3, -40.0])
    assert [p[2] for p in points] == [1.8, 1.8, 1.8, 1.8, 1.71, 1.71]


@pytest.mark.parametrize("vdd, stepped", [(1.8, 1.71), (1.89, 1.8), (1.71, 1.8)])
def test_schedule_steps_to_the_decks_supply(vdd, stepped):
    for start_c in (27.0, -40.0, 105.0):
        points = bench.schedule(vdd, start_c)
        assert points[-1][2] == stepped == decks.stepped_supply(vdd)
        assert {p[2] for p in points} == {vdd, stepped}
    # a supply whose step would leave the specification runs no ramp
    for outside in (1.62, 1.98):
        with pytest.raises(decks.DeckError):
            bench.schedule(outside)


@pytest.mark.parametrize("start_c, end_c", [(-40.0, 105.0), (105.0, -40.0)])
def test_schedule_from_an_end_crosses_to_the_other(start_c, end_c):
    points = bench.schedule(1.8, start_c)
    assert [p[0] for p in points] == pytest.approx([0.0, 20e-6, 1.52e-3, 1.52e-3 + 10e-9, 3.02e-3])
    assert [p[1] for p in points[:3]] == pytest.approx([start_c, start_c, 32.5])
    assert points[3][1] - points[2][1] == pytest.approx((end_c - start_c) * 10e-9 / 3e-3)
    assert points[-1][1:] == pytest.approx([end_c, 1.71])
    assert [p[2] for p in points[:3]] == [1.8] * 3


def test_options_refuse_other_values():
    assert bench.options({"RAMP_START_C": "-40", "RAMP_C1_EDGE": "high"}) == (-40.0, "high", 10e-9)
    assert bench.options({"RAMP_START_C": "105", "RAMP_C1_EDGE": "low"}) == (105.0, "low", 10e-9)
    assert bench.options({"RAMP_STEP_EDGE_S": "0"}) == (27.0, "none", 0.0)
    assert bench.options({"RAMP_STEP_EDGE_S": "1e-6"}) == (27.0, "none", 1e-6)
    for bad in ({"RAMP_START_C": "85"}, {"RAMP_START_C": "cold"}, {"RAMP_START_C": ""}, {"RAMP_C1_EDGE": "top"},
                {"RAMP_C1_EDGE": "LOW"}, {"RAMP_STEP_EDGE_S": "-1e-9"}, {"RAMP_STEP_EDGE_S": "10ns"},
                {"RAMP_STEP_EDGE_S": "nan"}, {"RAMP_STEP_EDGE_S": "inf"}, {"RAMP_STEP_EDGE_S": "1.5e-3"},
                {"RAMP_STEP_EDGE_S": ""}):
        with pytest.raises(ValueError):
            bench.options(bad)


def test_step_edge_moves_only_the_end_of_the_step():
    sharp, slow = bench.schedule(1.8, 27.0, 0.0), bench.schedule(1.8, 27.0, 1e-6)
    assert sharp[:4] == slow[:4] and sharp[5] == slow[5]
    assert sharp[4][0] == pytest.approx(1.52e-3 + 1e-12)
    assert slow[4][0] == pytest.approx(1.52e-3 + 1e-6)
    assert slow[3][1] - slow[4][1] == pytest.approx(1e-6 * 223 / 3e-3)
    assert sharp[4][2] == slow[4][2] == pytest.approx(1.71)


def test_data_rate_puts_the_band_at_c1_inside_each_edge():
    params = LaneParams.from_json(CASES / "params_tt.json")
    low, high = params.narrow_v

    # The stand-in's band curves hold 27 C alone, so the test spreads them to both temperature
    # ends with a slope of its own.
    slope = -0.0004
    curves = params.bands
    own = curves.freq_hz[curves.temps_c.index(27.0)]
    temps = [-40.0, 27.0, 105.0]
    params.bands = dataclasses.replace(curves, temps_c=temps, freq_hz=[
        [[[f * (1 + slope * (t - 27.0)) for f in row] for row in rows] for rows in own] for t in temps])

    def ring(band, vc1, temp_c, vdd):
        row = own[curves.vdds_v.index(vdd)][band]
        k = max(i for i, v in enumerate(curves.vctrl_v) if v <= vc1)
        v0, v1 = curves.vctrl_v[k], curves.vctrl_v[k + 1]
        at_27 = row[k] + (row[k + 1] - row[k]) * (vc1 - v0) / (v1 - v0)
        return at_27 * (1 + slope * (temp_c - 27.0))

    for edge, c1 in (("low", low + 0.02), ("high", high - 0.02)):
        for temp_c in (-40.0, 105.0):
            target, error = bench.data_rate_for(params, 3, edge, temp_c, 1.8)
            assert target == pytest.approx(c1)
            assert error == pytest.approx(ring(3, c1, temp_c, 1.8) / 625e6 - 1, rel=1e-9)
    cold_low = bench.data_rate_for(params, 3, "low", -40.0, 1.8)[1]
    cold_high = bench.data_rate_for(params, 3, "high", -40.0, 1.8)[1]
    hot_low = bench.data_rate_for(params, 3, "low", 105.0, 1.8)[1]
    assert cold_low < cold_high and hot_low < cold_low
    with pytest.raises(ValueError):
        bench.data_rate_for(params, 3, "none", 27.0, 1.8)


def test_c1_figures_read_the_start_and_the_ramp():
    record = {"at_origin": {"time_us": 30.0}, "band_history": [[0.0, 7], [5.0, 4], [12.0, 3], [900.0, 2]],
              "trace": {"time_us": [10.0, 40.0, 60.0, 1000.0, 2000.0], "vc1_v": [0.9, 0.80, 0.76, 1.1, 0.7]}}
    figures = bench.c1_figures(record)
    assert figures["start_band"] == 3
    assert figures["vc1_start_v"] == pytest.approx(0.80 - 0.04 * 10 / 20)
    assert (figures["vc1_ramp_min_v"], figures["vc1_ramp_max_v"]) == (0.7, 1.1)
    record["trace"] = {"time_us": [10.0, 40.0], "vc1_v": [0.9, 0.8]}
    with pytest.raises(ValueError):
        bench.c1_figures(record)


def test_slower_data_hold_the_end_until_the_bits_are_in():
    points = bench.schedule(1.8)
    assert bench.run_hold(points, 0.0) == pytest.approx(points[-1][0])
    assert bench.run_hold(points, 0.05) == pytest.approx(points[-1][0])
    extra = bench.run_hold(points, -0.03) - points[-1][0]
    assert extra == pytest.approx(3e-3 / 0.97 - 3e-3, rel=1e-9)
    assert 1.25e9 * 0.97 * (bench.RAMP_S + extra) == pytest.approx(3.75e6)
