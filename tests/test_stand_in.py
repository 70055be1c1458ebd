import dataclasses
import importlib.util
import json
import re
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import pytest

from model.params import BandCurves, LaneParams, PulseResponse

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tests" / "cases" / "make_params_tt.py"
OLD = '{"old": "stand-in"}\n'

spec = importlib.util.spec_from_file_location("make_params_tt", GENERATOR)
make_params_tt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_params_tt)


def small_params(**changes):
    pulse = PulseResponse(phases_ui=[-0.5, 0.0, 0.5], precursors=1, temp_c=27.0, vdd_v=1.8,
                          cursors_v=[[0.02, 0.15, 0.09, 0.0], [0.01, 0.25, -0.02, 0.003], [0.09, 0.14, -0.04, 0.0]])
    bands = BandCurves(bands=list(range(8)), vctrl_v=[0.45, 1.35], temps_c=[27.0], vdds_v=[1.8],
                       freq_hz=[[[[500e6 + 40e6 * b, 650e6 + 40e6 * b] for b in range(8)]]])
    params = LaneParams(
        corner="tt", temp_c=27.0, vdd_v=1.8, pulse=[pulse],
        tap_step_v=3.3e-3, thr_step_v=10.7e-3, thr_zero_v=-3e-3, noise_v_rms=1.1e-3,
        i_pd_up_a=15e-6, i_pd_dn_a=15.1e-6, i_fd_up_a=40e-6, i_fd_dn_a=40.3e-6,
        r_ohm=4000.0, c1_f=20e-12, c2_f=0.16e-12,
        narrow_v=(0.74, 1.06), wide_v=(0.44, 1.36), preset_v=0.9, bands=bands,
        fd_pull_per_kbit={0.05: 45.6, -0.05: -53.3}, fd_window_s=(-375e-12, 325e-12), dbuf_delay_s=207e-12,
        sources={"tap_step_v": "tap: front end at DC"}, aperture_s=(-97e-12, 39e-12), summer_lag_s=62e-12)
    return dataclasses.replace(params, **changes)


def params_at(corner, temp_c, vdd_v=1.8, **changes):
    """small_params taken whole at another corner and condition, its pulse and band curves with it."""
    params = small_params(corner=corner, temp_c=temp_c, vdd_v=vdd_v, **changes)
    params.pulse = [dataclasses.replace(params.pulse[0], temp_c=temp_c, vdd_v=vdd_v)]
    params.bands = dataclasses.replace(params.bands, temps_c=[temp_c], vdds_v=[vdd_v])
    return params


FF_HOT = ("ff_hot", 105.0, 1.71)
SS_COLD = ("ss", -40.0, 1.71)


@pytest.fixture
def target(tmp_path):
    path = tmp_path / "cases" / "params_tt.json"
    path.parent.mkdir()
    path.write_text(OLD)
    return path


def model_run(tmp_path, params=None, text=None, corner="tt"):
    folder = tmp_path / "run" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    if params is not None:
        params.to_json(folder / "params.json")
    if text is not None:
        (folder / "params.json").write_text(text)
    return tmp_path / "run"


def assert_untouched(target):
    assert target.read_text() == OLD
    assert sorted(p.name for p in target.parent.iterdir()) == ["params_tt.json"]


# known answer

def test_run_is_copied_with_its_header(tmp_path, target):
    params = small_params()
    run = model_run(tmp_path, params)
    make_params_tt.write_stand_in(run, target, repo=ROOT)

    written = LaneParams.from_json(target)
    origin = written.sources.pop("stand_in")
    assert written == params
    assert origin["run"] == str(run.resolve())
    assert origin["params"] == "spec/model/tt/params.json"
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True, text=True).stdout
    assert origin["commit_when_written"] == head.strip()
    assert re.fullmatch("[0-9a-f]{40}", origin["commit_when_written"])
    assert origin["tree_when_written"] == "clean" or origin["tree_when_written"].startswith("modified: ")
    assert datetime.fromisoformat(origin["date"]) <= datetime.fromisoformat(origin["written"])
    assert sorted(p.name for p in target.parent.iterdir()) == ["params_tt.json"]


def test_header_names_a_run_folder_given_at_the_file(tmp_path, target):
    run = model_run(tmp_path, small_params()) / "spec" / "model" / "tt"
    make_params_tt.write_stand_in(run, target, repo=ROOT)
    assert LaneParams.from_json(target).sources["stand_in"]["params"] == "params.json"


@pytest.mark.parametrize("name, condition", [("ff_hot", FF_HOT), ("ss_cold", SS_COLD)])
def test_other_stand_ins_take_their_own_runs(tmp_path, target, name, condition):
    params = params_at(*condition)
    run = model_run(tmp_path, params, corner=name)
    make_params_tt.write_stand_in(run, target, repo=ROOT, stand_in=name)
    written = LaneParams.from_json(target)
    assert written.sources.pop("stand_in")["params"] == f"spec/model/{name}/params.json"
    assert written == params
    assert make_params_tt.target_of(name) == ROOT / "tests" / "cases" / f"params_{name}.json"


@pytest.mark.parametrize("name", sorted(make_params_tt.STAND_INS))
def test_the_committed_stand_ins_name_their_runs(name):
    params = LaneParams.from_json(make_params_tt.target_of(name))
    origin = params.sources["stand_in"]
    assert origin["written_by"] == "tests/cases/make_params_tt.py"
    assert re.fullmatch("[0-9a-f]{40}", origin["commit_when_written"])
    assert origin["run"] and origin["date"] and origin["tree_when_written"]
    corner, temp_c, vdd_v = make_params_tt.STAND_INS[name]
    assert (params.corner, params.temp_c, params.vdd_v) == (corner, temp_c, vdd_v)


# inputs that must fail and leave the old stand-in

@pytest.mark.parametrize("changes", [{"corner": "ss"}, {"temp_c": 105.0}, {"vdd_v": 1.71}])
def test_other_conditions_fail(tmp_path, target, changes):
    run = model_run(tmp_path, small_params(**changes))
    with pytest.raises(make_params_tt.StandInError, match="not tt, 27 C and 1.8 V"):
        make_params_tt.write_stand_in(run, target, repo=ROOT)
    assert_untouched(target)


# each run given for the other stand-in, in both orders
@pytest.mark.parametrize("run_as, condition, wanted", [
    ("tt", ("tt", 27.0), "ff_hot"), ("tt", ("tt", 27.0), "ss_cold"),
    ("ff_hot", FF_HOT, "tt"), ("ff_hot", FF_HOT, "ss_cold"),
    ("ss_cold", SS_COLD, "tt"), ("ss_cold", SS_COLD, "ff_hot"),
    ("ss_hot", ("ss", 105.0), "ss_cold"), ("ff", ("ff", 105.0, 1.71), "ff_hot")])
def test_a_run_for_another_stand_in_fails(tmp_path, target, run_as, condition, wanted):
    run = model_run(tmp_path, params_at(*condition), corner=run_as)
    with pytest.raises(make_params_tt.StandInError, match=f"as the {wanted} stand-in needs"):
        make_params_tt.write_stand_in(run, target, repo=ROOT, stand_in=wanted)
    assert_untouched(target)


def test_unknown_stand_in_fails(tmp_path, target):
    run = model_run(tmp_path, small_params())
    with pytest.raises(make_params_tt.StandInError, match="no stand-in 'ff'"):
        make_params_tt.write_stand_in(run, target, repo=ROOT, stand_in="ff")
    assert_untouched(target)


@pytest.mark.parametrize("name", ["ff_hot", "ss_cold"])
def test_other_stand_in_stopped_after_acquisition_fails(tmp_path, target, name):
    run = model_run(tmp_path, params_at(*make_params_tt.STAND_INS[name], aperture_s=None), corner=name)
    with pytest.raises(make_params_tt.StandInError, match="no slicer aperture"):
        make_params_tt.write_stand_in(run, target, repo=ROOT, stand_in=name)
    assert_untouched(target)


def test_run_stopped_after_acquisition_fails(tmp_path, target):
    run = model_run(tmp_path, small_params(aperture_s=None))
    with pytest.raises(make_params_tt.StandInError, match="no slicer aperture"):
        make_params_tt.write_stand_in(run, target, repo=ROOT)
    assert_untouched(target)


def test_missing_folder_fails(tmp_path, target):
    with pytest.raises(make_params_tt.StandInError, match="no run folder"):
        make_params_tt.write_stand_in(tmp_path / "absent", target, repo=ROOT)
    assert_untouched(target)


def test_folder_without_params_fails(tmp_path, target):
    run = model_run(tmp_path)
    with pytest.raises(make_params_tt.StandInError, match="no params.json"):
        make_params_tt.write_stand_in(run, target, repo=ROOT)
    assert_untouched(target)


def test_two_params_files_fail(tmp_path, target):
    run = model_run(tmp_path, small_params())
    small_params().to_json(run / "params.json")
    with pytest.raises(make_params_tt.StandInError, match="2 params.json"):
        make_params_tt.write_stand_in(run, target, repo=ROOT)
    assert_untouched(target)


@pytest.mark.parametrize("garble", ["cut", "no_bands", "unknown_key", "one_band"])
def test_garbled_params_fail(tmp_path, target, garble):
    raw = json.loads(json.dumps(dataclasses.asdict(small_params())))
    text = json.dumps(raw)
    if garble == "cut":
        text = text[: len(text) // 2]
    elif garble == "no_bands":
        del raw["bands"]
        text = json.dumps(raw)
    elif garble == "unknown_key":
        raw["thr_stpe_v"] = 1e-2
        text = json.dumps(raw)
    elif garble == "one_band":
        raw["bands"]["bands"] = [0]
        raw["bands"]["freq_hz"] = [[[[500e6, 650e6]]]]
        text = json.dumps(raw)
    run = model_run(tmp_path, text=text)
    with pytest.raises(make_params_tt.StandInError):
        make_params_tt.write_stand_in(run, target, repo=ROOT)
    assert_untouched(target)


def test_no_git_checkout_fails(tmp_path, target):
    run = model_run(tmp_path, small_params())
    with pytest.raises(make_params_tt.StandInError, match="cannot name its commit"):
        make_params_tt.write_stand_in(run, target, repo=tmp_path)
    assert_untouched(target)


def test_command_line_writes_the_stand_in_it_is_given(tmp_path, target):
    run = model_run(tmp_path, params_at(*FF_HOT), corner="ff_hot")
    done = subprocess.run([sys.executable, str(GENERATOR), str(run), "--stand-in", "ff_hot", "--out", str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert LaneParams.from_json(target).corner == "ff_hot"
    wrong = subprocess.run([sys.executable, str(GENERATOR), str(run), "--out", str(target)], capture_output=True, text=True)
    assert wrong.returncode != 0 and "as the tt stand-in needs" in wrong.stderr


def test_command_line_fails_with_a_message(tmp_path, target):
    done = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "absent"), "--out", str(target)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no run folder" in done.stderr and "unchanged" in done.stderr
    assert_untouched(target)
