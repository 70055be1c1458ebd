import dataclasses
from pathlib import Path

import pytest

from benches import bringup
from benches import model as bench
from model import decks
from model.params import CONDITION_FIGURES, LaneParams

CASES = Path(__file__).with_name("cases")


def acquired(lock_time_us, band=3):
    dwells = [{"state": "coarse", "band": 7, "length_us": 1.2}, {"state": "coarse", "band": 6, "length_us": 1.4},
              {"state": "fine", "band": 5, "length_us": 3.1}, {"state": "acquire", "band": 5, "length_us": 7.0}]
    return {"dwells": dwells, "lock_time_us": lock_time_us, "final": {"band": band, "cal_fail": False}}


def trained(track_time_us=26.0):
    return {"track_time_us": track_time_us, "final": {"band": 3, "tap": -2, "thr": 22, "cal_fail": False},
            "vc1_track_mean_v": 0.79, "phase_track_mean_ui": -0.19, "phase_track_pp_ui": 0.2}


def ramped():
    return {"track_time_us": 40.0, "peak_phase_error_ui": 0.29, "final": {"cal_fail": False},
            "at_origin": {"time_us": 50.0, "checker_errors": 2, "checker_bits": 1000, "model_bit_errors": 3,
                          "model_checked_bits": 1100},
            "checker_errors": 2, "checker_bits": 3776000, "model_bit_errors": 3, "model_checked_bits": 3777100,
            "lock_history": [[0.0, False], [30.0, True]], "band_history": [[0.0, 7], [12.0, 3]],
            "trace": {"time_us": [40.0, 60.0, 80.0, 2000.0], "vc1_v": [0.80, 0.79, 0.78, 0.86]}}


class StandIns:
    """The decks and the closed loop replaced by records, with every call kept."""

    def __init__(self, monkeypatch, tmp_path, acquisition, training=None):
        self.loops, self.decks, self.supplies, self.scenarios = [], [], None, {}
        self.runs = {**acquisition, "train": training or trained(), "ramp": ramped()}
        params = LaneParams.from_json(CASES / "params_tt.json")
        self.params = dataclasses.replace(params, aperture_s=None, condition_figures=[])
        for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "27"),
                            ("SIGNOFF_VDD", "1.8")):
            monkeypatch.setenv(name, value)
        for name in ("RAMP_START_C", "RAMP_C1_EDGE", "RAMP_STEP_EDGE_S"):
            monkeypatch.delenv(name, raising=False)
        monkeypatch.setattr(bringup, "corner_params", self.corner_params)
        monkeypatch.setattr(bringup, "closed_loop", self.closed_loop)
        monkeypatch.setattr(decks, "measure_aperture", self.measure_aperture)
        monkeypatch.setattr(decks, "ramp_params", self.ramp_params)

    def corner_params(self, folder, aperture=True, **_):
        self.decks.append(("acquisition", aperture))
        path = folder / "params.json"
        self.params.to_json(path)
        return self.params, path

    def measure_aperture(self, folder, params, report=None, **_):
        self.decks.append(("aperture", params.aperture_s))
        report.update({"cpu_s": {"aperture_late": 10.0, "aperture_early": 11.0}, "wall_s": 21.0})
        return dataclasses.replace(params, aperture_s=(-20e-12, 30e-12))

    def ramp_params(self, folder, params, band, report=None, **_):
        """The corner's own figures copied to every condition of the ramp's decks, or to all but the
        stepped supply where self.supplies says so."""
        self.decks.append(("ramp", band))
        Path(folder).mkdir(parents=True, exist_ok=True)
        report.update({"cpu_s": {"pulse": 5.0}, "cpu_by_kind_s": {"pulse": 5.0}, "wall_s": 5.0})
        grid = [c for c in decks.band_conditions(params.temp_c, params.vdd_v, ramp=True)
                if self.supplies is None or c[1] in self.supplies]
        temps, vdds = sorted({t for t, _ in grid}), sorted({v for _, v in grid})
        row = params.bands.freq_hz[0][0]
        bands = dataclasses.replace(params.bands, temps_c=temps, vdds_v=vdds,
                                    freq_hz=[[row for _ in vdds] for _ in temps])
        others = [c for c in decks.conditions(params.temp_c, params.vdd_v, ramp=True)[1:] if c in grid]
        pulses = [dataclasses.replace(params.pulse[0], temp_c=t, vdd_v=v) for t, v in others]
        figures = [decks.condition_figures(t, v, {n: getattr(params, n) for n in CONDITION_FIGURES})
                   for t, v in others]
        return dataclasses.replace(params, pulse=params.pulse + pulses, bands=bands, condition_figures=figures)

    def closed_loop(self, scenarios, params_json, folder):
        self.loops.append(sorted(scenarios))
        self.scenarios.update(scenarios)
        return {name: self.runs[name] for name in scenarios}


def printed(text):
    """(name, value) pairs in the order printed."""
    pairs = []
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        pairs.append((name, float(value)))
    return pairs


@pytest.mark.parametrize("late", ["p10", "m10"])
def test_a_case_that_does_not_lock_stops_after_acquisition(monkeypatch, tmp_path, capsys, late):
    early = "m10" if late == "p10" else "p10"
    stand_ins = StandIns(monkeypatch, tmp_path, {late: acquired(None), early: acquired(18.8)})
    bench.main()
    out, err = capsys.readouterr()
    figures = dict(printed(out))
    assert figures["lock_time_us"] == 80
    assert figures["locked_cases"] == 1
    assert figures[f"lock_time_{early}_us"] == pytest.approx(18.8)
    assert f"lock_time_{late}_us" not in figures
    assert not any(name.startswith("ramp_") or name in ("ber_log10", "band", "thr") for name in figures)
    assert stand_ins.loops == [["m10", "p10"]]
    assert stand_ins.decks == [("acquisition", False)]
    assert f"{late}: no lock within 80 us" in err
    assert "training and the ramp were not run" in err


@pytest.mark.parametrize("times", [(18.8, 20.0), (20.0, 18.8)])
def test_both_lock_gives_the_worse_time(times):
    figures, unlocked = bench.acquisition_figures({"p10": acquired(times[0]), "m10": acquired(times[1])})
    assert unlocked == []
    assert figures["lock_time_us"] == 20.0
    assert figures["locked_cases"] == 2
    assert (figures["search_steps_p10"], figures["longest_dwell_m10_us"]) == (3, 3.1)


def test_acquisition_figures_refuse_missing_runs():
    with pytest.raises(ValueError):
        bench.acquisition_figures({})
    with pytest.raises(KeyError):
        bench.acquisition_figures({"p10": {"lock_time_us": 18.8, "final": {"band": 3, "cal_fail": False}}})


def test_a_whole_run_prints_every_figure_once(monkeypatch, tmp_path, capsys):
    stand_ins = StandIns(monkeypatch, tmp_path, {"p10": acquired(18.8), "m10": acquired(20.0)})
    bench.main()
    pairs = printed(capsys.readouterr().out)
    names = [name for name, _ in pairs]
    assert len(names) == len(set(names))
    figures = dict(pairs)
    for name in ("lock_time_us", "ber_log10", "eye_aperture_mv", "tap_signed", "ramp_bit_errors", "ramp_checked_bits",
                 "ramp_band_changes", "ramp_lock_losses", "ramp_cal_fail", "cal_fail", "wall_s"):
        assert name in figures
    assert names[-1] == "cpu_s"
    assert figures["lock_time_us"] == 20.0
    assert (figures["tap_signed"], figures["thr"], figures["thr_room_top"]) == (-2, 22, 41)
    assert figures["ramp_checked_bits"] == 3775000
    assert (figures["ramp_bit_errors"], figures["ramp_model_bit_errors"]) == (0, 0)
    assert (figures["ramp_band_changes"], figures["ramp_lock_losses"], figures["ramp_start_band"]) == (0, 0, 3)

    # every deck once, and the ramp in the band the training found, with no training run of its own
    assert stand_ins.decks == [("acquisition", False), ("aperture", None), ("ramp", 3)]
    assert stand_ins.loops == [["m10", "p10"], ["train"], ["ramp"]]
    assert (tmp_path / "params.json").is_file() and (tmp_path / "params_ramp.json").is_file()
    assert LaneParams.from_json(tmp_path / "params.json").aperture_s == pytest.approx((-20e-12, 30e-12))

    # the schedule steps to the supply of the ramp's decks, and to no other
    ramp = LaneParams.from_json(tmp_path / "params_ramp.json")
    assert {point[2] for point in stand_ins.scenarios["ramp"]["schedule"]} == {1.8, 1.71}
    assert ramp.bands.vdds_v == [1.71, 1.8] and sorted({p.vdd_v for p in ramp.pulse}) == [1.71, 1.8]


def test_training_that_never_tracks_fails_without_a_ramp(monkeypatch, tmp_path, capsys):
    stand_ins = StandIns(monkeypatch, tmp_path, {"p10": acquired(18.8), "m10": acquired(20.0)}, trained(None))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert "never reached Track" in str(stop.value.code)
    assert stand_ins.loops == [["m10", "p10"], ["train"]]
    assert ("ramp", 3) not in stand_ins.decks


@pytest.mark.parametrize("name, value", [("RAMP_STEP_EDGE_S", "-1e-9"), ("RAMP_START_C", "85"),
                                         ("RAMP_C1_EDGE", "middle")])
def test_a_bad_option_fails_before_any_deck(monkeypatch, tmp_path, name, value):
    stand_ins = StandIns(monkeypatch, tmp_path, {"p10": acquired(18.8), "m10": acquired(20.0)})
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert name in str(stop.value.code)
    assert stand_ins.decks == [] and stand_ins.loops == []


@pytest.mark.parametrize("vdd", ["1.98", "1.62"])
def test_a_supply_whose_step_leaves_the_specification_fails_before_any_deck(monkeypatch, tmp_path, vdd):
    stand_ins = StandIns(monkeypatch, tmp_path, {"p10": acquired(18.8), "m10": acquired(20.0)})
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert "outside 1.71 to 1.89 V" in str(stop.value.code)
    assert stand_ins.decks == [] and stand_ins.loops == []


def test_ramp_decks_that_miss_the_stepped_supply_stop_before_the_ramp(monkeypatch, tmp_path):
    stand_ins = StandIns(monkeypatch, tmp_path, {"p10": acquired(18.8), "m10": acquired(20.0)})
    stand_ins.supplies = [1.8]
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert "reaches" in str(stop.value.code) and "1.71 V" in str(stop.value.code)
    assert stand_ins.loops == [["m10", "p10"], ["train"]]


def test_a_figure_named_twice_is_refused():
    figures = {"cal_fail": 0}
    with pytest.raises(ValueError):
        bench.add_figures(figures, {"band": 3, "cal_fail": 1})
    bench.add_figures(figures, {"ramp_cal_fail": 1})
    assert figures == {"cal_fail": 0, "ramp_cal_fail": 1}


def aperture_runs(monkeypatch, turns):
    """Stand-in deck runs that print each aperture deck's turn time (s)."""
    def run(folder, name, text, temp_c):
        return f"tturn = {turns[name]!r}\n", 2.0

    monkeypatch.setattr(decks, "aperture_deck", lambda temp_c, vdd, offset: f"* offset {offset}\n")
    monkeypatch.setattr(decks, "_run", run)


def test_aperture_is_measured_after_the_rest(monkeypatch, tmp_path):
    params = dataclasses.replace(LaneParams.from_json(CASES / "params_tt.json"), aperture_s=None)
    # the late side turns in cycle 60 of the stepped input (+19 ps), the early one in cycle 40 (-21 ps)
    aperture_runs(monkeypatch, {"aperture_late": 1.6e-9 + 60.3 * 1.6e-9, "aperture_early": 1.6e-9 + 40.9 * 1.6e-9})
    report = {}
    done = decks.measure_aperture(tmp_path, params, report=report)
    assert done.aperture_s == pytest.approx((-21e-12, 19e-12), abs=1e-15)
    assert done.sources["aperture_s"] == decks.SOURCES["aperture_s"]
    assert report["cpu_s"] == {"aperture_late": 2.0, "aperture_early": 2.0}
    assert (done.pulse, done.bands) == (params.pulse, params.bands)
    with pytest.raises(decks.DeckError):
        decks.measure_aperture(tmp_path, done)


def test_an_aperture_that_does_not_open_fails(monkeypatch, tmp_path):
    params = dataclasses.replace(LaneParams.from_json(CASES / "params_tt.json"), aperture_s=None)
    aperture_runs(monkeypatch, {"aperture_late": 1.6e-9 + 40.9 * 1.6e-9, "aperture_early": 1.6e-9 + 60.3 * 1.6e-9})
    with pytest.raises(decks.DeckError):
        decks.measure_aperture(tmp_path, params)
    aperture_runs(monkeypatch, {"aperture_late": "nan", "aperture_early": 1.6e-9 + 40.9 * 1.6e-9})
    with pytest.raises(decks.DeckError):
        decks.measure_aperture(tmp_path, params)
