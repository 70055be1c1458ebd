"""The edges' lead scan: where the loop settles, the eye there, and the best lead over corners."""

import json
import shutil
from pathlib import Path

import pytest

from benches import edge_lead
from model import eye
from model.params import LaneParams

CASES = Path(__file__).with_name("cases")
UI = 800e-12


@pytest.fixture(scope="module")
def params():
    return LaneParams.from_json(CASES / "params_tt.json")


@pytest.fixture(scope="module")
def start(params):
    # the band that holds 625 MHz nearest mid-window, C1 where it does
    band = 3
    low, high = 0.45, 1.35
    for _ in range(50):
        middle = 0.5 * (low + high)
        if params.bands.freq(band, middle, params.temp_c, params.vdd_v) < 625e6:
            low = middle
        else:
            high = middle
    return {"band": band, "vc1_v": middle, "tap": 2, "tap_sign": 1, "thr": 22}


def test_a_longer_lead_samples_later_by_the_lead(params, start):
    base = edge_lead.locked_phase(params, start, 0.0, 2, 1)
    assert edge_lead.locked_phase(params, start, 80e-12, 2, 1) - base == pytest.approx(0.1, abs=0.02)
    assert edge_lead.locked_phase(params, start, -40e-12, 2, 1) - base == pytest.approx(-0.05, abs=0.02)


def test_aperture_eye_is_the_worst_over_the_aperture_at_the_settled_phase(params, start):
    phase, tap, height = edge_lead.aperture_eye(params, start, 60e-12)
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    # the tap is the one that cancels the first post-cursor there
    assert (abs(tap), int(tap < 0)) == eye.tap_code(eye.optimal_tap_value(pulse, phase), params.tap_step_v)
    tap_v = eye.tap_value(abs(tap), int(tap < 0), params.tap_step_v)
    expect, _ = eye.eye_worst(pulse, tap_v, eye.aperture_window(phase, *params.aperture_s))
    assert height == pytest.approx(expect, rel=1e-12)
    # the aperture's start sits before the sampling edge, so the eye there is lower than at the edge
    assert height < eye.eye_prbs7(pulse, tap_v, phase)


def test_aperture_eye_needs_an_aperture(params, start):
    bare = LaneParams.from_json(CASES / "params_tt.json")
    bare.aperture_s = None
    with pytest.raises(ValueError):
        edge_lead.aperture_eye(bare, start, 60e-12)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_best_lead_takes_the_best_of_the_worst_corner_in_either_order(order):
    leads = [0.0, 50e-12, 100e-12]
    eyes = {"tt": [0.30, 0.36, 0.40], "ss": [0.40, 0.38, 0.33]}
    lead, height = edge_lead.best_lead(leads, {name: eyes[name] for name in order})
    assert lead == 50e-12
    assert height == pytest.approx(0.36)


def test_best_lead_ties_go_to_the_smaller_lead():
    assert edge_lead.best_lead([100e-12, 0.0, 50e-12], {"tt": [0.3, 0.3, 0.2]}) == (0.0, 0.3)


@pytest.mark.parametrize("leads, eyes", [
    ([], {"tt": []}),
    ([0.0, 1e-11], {}),
    ([0.0, 1e-11], {"tt": [0.3]}),
    ([0.0, 1e-11], {"tt": [0.3, float("nan")]}),
    ([0.0, float("inf")], {"tt": [0.3, 0.2]}),
])
def test_best_lead_refuses_missing_or_garbled_eyes(leads, eyes):
    with pytest.raises(ValueError):
        edge_lead.best_lead(leads, eyes)


def write_corner(folder, handover):
    folder.mkdir(parents=True)
    shutil.copy(CASES / "params_tt.json", folder / "params.json")
    if handover is not None:
        (folder / "handover.json").write_text(handover)


@pytest.mark.parametrize("handover", [None, "{not json", json.dumps({"band": 3, "vc1_v": 0.8})])
def test_a_missing_or_garbled_hand_over_fails(tmp_path, handover):
    write_corner(tmp_path / "tt", handover)
    with pytest.raises((ValueError, FileNotFoundError)):
        edge_lead.corner_inputs(tmp_path / "tt")


def test_a_missing_corner_fails(tmp_path):
    good = json.dumps({"band": 3, "vc1_v": 0.8, "tap": 2, "tap_sign": 1, "thr": 22})
    write_corner(tmp_path / "tt", good)
    with pytest.raises(FileNotFoundError):
        edge_lead.main(["edge_lead.py", str(tmp_path)])
