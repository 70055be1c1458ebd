import copy
from pathlib import Path

import pytest

from benches.logic import bench, harness
from benches.logic.closed_loop import Schedule, decode
from model.loop import Controls, LoopModel
from model.params import LaneParams

CASES = Path(__file__).with_name("cases")


@pytest.fixture(scope="module")
def params():
    return LaneParams.from_json(CASES / "params_tt.json")


def record(**changes):
    result = {
        "lock_time_us": 14.0, "lock_time_after_data_us": 14.0, "track_time_us": 24.0,
        "final": {"state": "track", "band": 4, "tap": -1, "thr": 22, "lock": 1, "cal_fail": 0},
        "lock_losses": 0, "lock_losses_register": 0, "checker_errors": 0, "checker_bits": 1000,
        "cal_fail_history": [[0.0, 0]], "band_history": [[0.0, 7], [3.0, 5], [9.0, 4]],
        "core_cycles_per_us": [63, 69, 74, 80, 85, 91, 97, 102], "dwells": [],
    }
    result.update(changes)
    return result


# closed-loop readings

def test_observe_vector_decodes_a_negative_tap():
    observe = 5 | 1 << 5 | 9 << 6 | 1 << 12 | 47 << 13 | 1 << 19 | 5 << 21
    fields = decode(observe)
    assert (fields["band"], fields["fd_en"], fields["vc_preset"]) == (5, True, False)
    assert (fields["tap"], fields["tap_sign"], fields["tap_signed"], fields["thr"]) == (9, 1, -9, 47)
    assert (fields["lock"], fields["cal_fail"], fields["state"]) == (1, 0, 5)
    assert decode(observe & ~(1 << 12))["tap_signed"] == 9


def test_schedule_interpolates_and_steps():
    schedule = Schedule([[0.0, 27.0, 1.8], [1e-3, 105.0, 1.8], [1.5e-3, 105.0, 1.8], [1.5e-3 + 10e-9, 105.0, 1.71]])
    assert schedule.at(0.5e-3) == pytest.approx((66.0, 1.8))
    assert schedule.at(1.5e-3 + 5e-9) == pytest.approx((105.0, 1.755))
    assert schedule.at(2e-3) == pytest.approx((105.0, 1.71))
    assert schedule.at(0.25e-3) == pytest.approx((46.5, 1.8))
    assert schedule.at(-1.0) == pytest.approx((27.0, 1.8))


@pytest.mark.parametrize("points", [[], [[0.0, 27.0]], [[1.0, 27.0, 1.8], [0.0, 105.0, 1.8]]])
def test_garbled_schedule_raises(points):
    with pytest.raises(ValueError):
        Schedule(points)


@pytest.mark.parametrize("scenario", [{"stop_on": "locked"}, {"stop_words": 10, "dat_rate_error": 0.1},
                                      {"data_rate_error": 0.1}, {"stop_s": 1e-6, "schedule_from": "end"}, []])
def test_garbled_scenario_raises(scenario):
    with pytest.raises(ValueError):
        harness.check_scenario(scenario)


def test_missing_params_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        harness.run({"stop_words": 10}, tmp_path / "none.json", tmp_path / "out.json")


# parameter copies

def test_band_centres_move_to_their_targets(params):
    targets = [500e6 + 30e6 * b for b in range(8)]
    scaled = bench.with_band_centres(params, targets)
    assert bench.band_centres(scaled) == pytest.approx(targets, rel=1e-9)
    ratio = scaled.bands.freq(3, 1.2, 105.0, 1.71) / params.bands.freq(3, 1.2, 105.0, 1.71)
    assert ratio == pytest.approx(590e6 / params.bands.freq(3, 0.9, 27.0, 1.8), rel=1e-9)
    curves = params.bands
    at_0v9 = curves.freq_hz[curves.temps_c.index(27.0)][curves.vdds_v.index(1.8)][3][curves.vctrl_v.index(0.9)]
    assert bench.band_centres(params)[3] == pytest.approx(at_0v9, rel=1e-9)


def test_first_post_cursor_is_the_cursor_after_the_main(params):
    pulse = params.pulse[0]
    row = pulse.cursors_v[pulse.phases_ui.index(0.0)]
    assert bench.first_post_cursor_v(params) == pytest.approx(row[pulse.precursors + 1], abs=1e-6)
    assert row[pulse.precursors + 1] != pytest.approx(row[pulse.precursors], abs=1e-6)


# judging

def test_clean_lock_passes_and_each_fault_is_named():
    assert bench.clean_lock_checks(record()) == []
    assert bench.clean_lock_checks(record(lock_time_us=None)) == ["never locked"]
    assert any("checker errors" in f for f in bench.clean_lock_checks(record(checker_errors=3)))
    assert any("no bits" in f for f in bench.clean_lock_checks(record(checker_bits=0)))
    assert any("above 40" in f for f in bench.clean_lock_checks(record(lock_time_after_data_us=41.0)))
    assert any("band changed" in f for f in bench.clean_lock_checks(record(band_history=[[0.0, 7], [9.0, 4], [20.0, 5]])))
    assert any("cal_fail was raised" in f for f in bench.clean_lock_checks(record(cal_fail_history=[[0.0, 0], [2.0, 1], [14.0, 0]])))
    assert any("threshold 59" in f for f in bench.clean_lock_checks(record(final={**record()["final"], "thr": 59})))


@pytest.mark.parametrize("tap, thr, failure", [
    (-31, 16, None), (31, 47, None), (0, 32, None),
    (-32, 22, "tap -32"), (32, 22, "tap +32"), (-3, 15, "threshold 15"), (-3, 48, "threshold 48"),
    (63, 0, "tap +63"), (-63, 63, "tap -63")])
def test_trained_codes_must_sit_in_the_middle_half_of_each_dac(tap, thr, failure):
    failed = bench.clean_lock_checks(record(final={**record()["final"], "tap": tap, "thr": thr}))
    if failure is None:
        assert failed == []
    else:
        assert any(failure in f for f in failed)
        assert len(failed) == (2 if thr in (0, 63) else 1)


def test_bands_after_lock_include_the_band_held_at_lock():
    assert bench.bands_after(record(), 14.0) == [4]
    assert bench.bands_after(record(), 5.0) == [5, 4]
    assert bench.bands_after(record(), 1.0) == [7, 5, 4]


def test_cal_fail_between_needs_the_flag_over_the_whole_span():
    history = {"cal_fail_history": [[0.0, 0], [10.0, 1], [40.0, 0], [45.0, 1]]}
    assert bench.cal_fail_between(history, 10.0, 39.9)
    assert not bench.cal_fail_between(history, 9.9, 30.0)
    assert not bench.cal_fail_between(history, 30.0, 41.0)
    assert bench.cal_fail_between(history, 46.0, 50.0)


def test_dwell_checks_count_cycles_in_the_band_of_each_dwell():
    good = [{"state": "coarse", "band": 7, "core_cycles": 142.5}, {"state": "coarse", "band": 6, "core_cycles": 136.0},
            {"state": "fine", "band": 6, "core_cycles": 291.0}, {"state": "fine", "band": 5, "core_cycles": 364.0},
            {"state": "acquire", "band": 5, "core_cycles": 182.0}]
    assert bench.dwell_checks(record(dwells=good)) == []
    wrong_band = copy.deepcopy(good)
    wrong_band[2]["band"] = 5
    assert len(bench.dwell_checks(record(dwells=wrong_band))) == 1
    short = copy.deepcopy(good)
    short[3]["core_cycles"] = 182.0
    assert len(bench.dwell_checks(record(dwells=short))) == 1
    long_coarse = copy.deepcopy(good)
    long_coarse[1]["core_cycles"] = 272.0
    assert len(bench.dwell_checks(record(dwells=long_coarse))) == 1


# the RTL in closed loop

def test_coarse_search_steps_down_on_slow_data(tmp_path):
    result = harness.run({"data_rate_error": -0.1, "stop_words": 1400}, CASES / "params_tt.json",
                         tmp_path / "coarse.json")
    coarse = [d for d in result["dwells"] if d["state"] == "coarse"]
    assert [d["band"] for d in coarse[:4]] == [7, 6, 5, 4]
    # the window in the band's own cycles, for every dwell that stepped on to another coarse band
    # (the first counts from reset, the last ends on the change to fine search)
    stepped = coarse[1:-1]
    assert len(stepped) >= 2
    assert [d["core_cycles"] for d in stepped] == [136.0] * len(stepped)
    params = LaneParams.from_json(CASES / "params_tt.json")
    band6_mhz = params.bands.freq(6, params.preset_v, params.temp_c, params.vdd_v) / 1e6
    assert coarse[1]["length_us"] == pytest.approx(136 * 8 / band6_mhz, rel=0.02)
    assert result["lock_time_us"] is None


def test_ramp_figures_count_from_the_origin_only():
    result = record(at_origin={"time_us": 24.0, "checker_errors": 5, "checker_bits": 1000,
                               "model_bit_errors": 400, "model_checked_bits": 30000},
                    checker_errors=7, checker_bits=3751000, model_bit_errors=402, model_checked_bits=3780000,
                    band_history=[[0.0, 7], [9.0, 4], [30.0, 5]],
                    lock_history=[[0.0, 0], [14.0, 1], [40.0, 0], [60.0, 1]])
    figures = harness.since_origin(result)
    assert figures == {"bit_errors": 2, "checked_bits": 3750000, "band_changes": 1, "lock_losses": 1,
                       "model_bit_errors": 2, "model_checked_bits": 3750000}
    result["lock_history"] = [[0.0, 0], [14.0, 1], [20.0, 0], [22.0, 1]]
    assert harness.since_origin(result)["lock_losses"] == 0
    with pytest.raises(ValueError):
        harness.since_origin(record(at_origin=None))


def test_training_failure_counts_as_flagged_only_when_the_flag_holds():
    held = record(cal_fail_history=[[0.0, 0], [40.0, 1]])
    dropped = record(cal_fail_history=[[0.0, 0], [40.0, 1], [55.0, 0]])
    assert bench.training_failure_flagged(held)
    assert not bench.training_failure_flagged(dropped)
    assert not bench.training_failure_flagged(record())


# search back-off

BACKOFF_WAITS = (2, 4, 8, 16, 32, 64, 128, 256, 512, 1000)


def backoff_record(waits=BACKOFF_WAITS, register=None, **changes):
    """A run whose every search fails: each search, then a wait in windows of band 0 after the
    settle, then the retry; cal_fail rises with the first wait."""
    dwells, history, t = [], [[0.0, 0]], 0.0
    for windows in waits:
        for state, band, cycles, length_us in (("coarse", 7, 136.0, 1.4), ("fine", 0, 189.0, 3.0),
                                               ("acquire", 0, 1008.0, 16.0)):
            dwells.append({"state": state, "band": band, "start_us": t, "core_cycles": cycles})
            t += length_us
        if len(history) == 1:
            history.append([t, 1])
        dwells.append({"state": "wait_data", "band": 0, "start_us": t, "core_cycles": 8.0 + 63 * windows})
        t += windows
    dwells.append({"state": "coarse", "band": 7, "start_us": t, "core_cycles": 100.0})
    result = record(lock_time_us=None, lock_time_after_data_us=None, track_time_us=None, dwells=dwells,
                    cal_fail_history=history, time_us=t + 2.0,
                    search_retries_register=len(waits) if register is None else register,
                    final={"state": "coarse", "band": 7, "tap": 0, "thr": 16, "lock": 0, "cal_fail": 1,
                           "cal_fail_train": 0, "cal_fail_search": 1})
    result.update(changes)
    return result


def test_search_waits_merge_each_wait_and_count_windows_of_its_band():
    waits = bench.search_waits(backoff_record(waits=(2, 4)))
    assert [round(w["windows"], 2) for w in waits] == [2.13, 4.13]
    assert waits[0]["start_us"] == pytest.approx(20.4)
    # a wait that has not ended in a retry is no retry
    unfinished = backoff_record(waits=(2, 4))
    unfinished["dwells"].pop()
    assert len(bench.search_waits(unfinished)) == 1


def test_backoff_that_doubles_to_the_cap_passes():
    assert bench.backoff_checks(backoff_record()) == []
    assert bench.backoff_checks(backoff_record(waits=BACKOFF_WAITS + (1000, 1000))) == []
    assert bench.search_failure_flagged(backoff_record())


@pytest.mark.parametrize("waits, named", [
    ((2, 4, 8, 16, 32, 64, 128, 256, 512), "no wait held at the cap"),
    ((2, 4, 8, 16, 32, 64, 128, 256, 512, 1024), "wait 10 of 1024"),
    ((2, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1000), "wait 2 of 2"),
    ((2, 4, 10, 20, 40, 80, 160, 320, 640, 1000), "wait 3 of 10"),
    ((4, 8, 16, 32, 64, 128, 256, 512, 1000), "wait 1 of 4"),
    ((1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1000), "wait 1 of 1"),
    ((2, 4, 8, 16, 32, 64, 128, 256, 512, 1000, 500), "wait 11 of 500"),
])
def test_backoff_that_does_not_double_to_the_cap_fails(waits, named):
    failed = bench.backoff_checks(backoff_record(waits=waits))
    assert any(named in f for f in failed), failed


@pytest.mark.parametrize("register", [9, 11, 0])
def test_retry_register_off_by_one_fails(register):
    failed = bench.backoff_checks(backoff_record(register=register))
    assert failed == [f"retry register reads {register}, 10 retries seen"]


def test_backoff_flag_must_rise_at_the_first_failure_and_hold():
    late = backoff_record()
    late["cal_fail_history"][1][0] += 5.0
    assert any("not raised at the first failure" in f for f in bench.backoff_checks(late))
    dropped = backoff_record()
    dropped["cal_fail_history"].append([300.0, 0])
    assert any("not held" in f for f in bench.backoff_checks(dropped))
    assert not bench.search_failure_flagged(dropped)
    trained = backoff_record()
    trained["final"] = {**trained["final"], "cal_fail_search": 0, "cal_fail_train": 1}
    assert any("not the search failure's" in f for f in bench.backoff_checks(trained))


def test_backoff_case_that_locks_or_never_retries_fails():
    locked = backoff_record(lock_time_us=30.0)
    assert any("locked at 30.0 us" in f for f in bench.backoff_checks(locked))
    assert not bench.search_failure_flagged(locked)
    assert bench.backoff_checks(backoff_record(waits=())) == ["no retry after a failed search"]


@pytest.mark.parametrize("missing", ["dwells", "core_cycles_per_us", "cal_fail_history", "search_retries_register",
                                     "final", "time_us"])
def test_backoff_record_missing_a_field_raises(missing):
    result = backoff_record()
    del result[missing]
    with pytest.raises(KeyError):
        bench.backoff_checks(result)


def test_backoff_ladder_lies_beyond_the_data_and_below_its_harmonic(params):
    scaled, scenario, _ = bench.case_search_backoff(params)
    lowest, highest = bench.ladder_reach(scaled)
    assert lowest == pytest.approx(1.2 * 625e6, rel=1e-9)
    assert 1.2 * 625e6 < highest < 1.9 * 625e6
    centres = bench.band_centres(scaled)
    assert [b / a for a, b in zip(centres, centres[1:])] == pytest.approx([1.015] * 7, rel=1e-9)
    assert scenario["stop_retries"] == 10
    harness.check_scenario(scenario)


@pytest.mark.parametrize("count", [0, -1, 2.5, "8"])
def test_stop_retries_must_be_a_positive_count(count):
    with pytest.raises(ValueError):
        harness.check_scenario({"stop_retries": count})


# idle lines

def idle_record(waits_cycles=(8.0 + 63 * 6,), **changes):
    """A run on an idle line: the first coarse window, then waits for data in band 0 with the flag up."""
    dwells = [{"state": "coarse", "band": 7, "start_us": 0.0, "core_cycles": 142.5}]
    t = 1.4
    for cycles in waits_cycles:
        dwells.append({"state": "wait_data", "band": 0, "start_us": t, "core_cycles": cycles})
        t += cycles / 63
    result = record(lock_time_us=None, lock_time_after_data_us=None, track_time_us=None, dwells=dwells,
                    cal_fail_history=[[0.0, 0], [1.4, 1]], time_us=t, search_retries_register=0,
                    final={"state": "wait_data", "band": 0, "tap": 0, "thr": 5, "lock": 0, "cal_fail": 1,
                           "cal_fail_train": 0, "cal_fail_search": 1})
    result.update(changes)
    return result


def test_idle_line_that_waits_with_the_flag_up_passes():
    assert bench.idle_checks(idle_record()) == []
    assert bench.search_failure_flagged(idle_record())


@pytest.mark.parametrize("changes, named", [
    ({"lock_time_us": 5.0}, "locked at 5.0 us"),
    ({"search_retries_register": 1}, "retried 1 times"),
    ({"cal_fail_history": [[0.0, 0], [1.4, 1], [4.0, 0]]}, "cal_fail not raised"),
    ({"cal_fail_history": [[0.0, 0], [3.0, 1]]}, "cal_fail not raised"),
    ({"waits_cycles": (8.0 + 63 * 5,)}, "only 3.1 windows judged"),
    ({"waits_cycles": ()}, "never waited for data"),
])
def test_idle_line_faults_are_named(changes, named):
    waits = changes.pop("waits_cycles", (8.0 + 63 * 6,))
    failed = bench.idle_checks(idle_record(waits_cycles=waits, **changes))
    assert any(named in f for f in failed), failed


def test_idle_line_taken_for_data_is_named():
    result = idle_record()
    result["dwells"].insert(1, {"state": "fine", "band": 7, "start_us": 1.4, "core_cycles": 306.0})
    assert any("went on to fine" in f for f in bench.idle_checks(result))


def test_idle_cases_cover_both_lines_offsets_and_stand_ins(params):
    names = sorted(bench.IDLE_CASES)
    assert len(names) == 12
    assert "idle_noisy_ff_hot_minus24mv" in names and "idle_still_ss_cold_plus24mv" in names
    seen = set()
    for name in names:
        if "_tt_" not in name:
            continue
        own, scenario, _ = bench.IDLE_CASES[name](params)
        assert own is params
        harness.check_scenario(scenario)
        args = scenario["model_args"]
        assert abs(args["error_slicer_offset_v"]) == pytest.approx(0.024)
        assert (args["error_slicer_offset_v"] > 0) == ("plus" in name) and args["noise"] == ("noisy" in name)
        assert scenario["data_start_s"] > 10 * scenario["stop_s"]
        seen.add((args["noise"], args["error_slicer_offset_v"]))
    assert len(seen) == 4
    assert all(bench.CANNOT_CALIBRATE[name] is bench.search_failure_flagged for name in names)


def test_noisy_idle_case_on_a_stand_in_without_noise_raises(params):
    quiet = copy.deepcopy(params)
    quiet.noise_v_rms = 0.0
    with pytest.raises(ValueError, match="no noise"):
        bench.case_idle("tt", True, 0.024)(quiet)
    bench.case_idle("tt", False, 0.024)(quiet)


def test_missing_stand_in_raises(monkeypatch, tmp_path, params):
    monkeypatch.setattr(bench, "CASES_DIR", tmp_path)
    with pytest.raises(FileNotFoundError, match="make_params_tt.py --stand-in ff_hot"):
        bench.stand_in("ff_hot", params)
    assert bench.stand_in("tt", params) is params


@pytest.mark.parametrize("tap, thr, named", [(-2, 9, None), (40, 9, None), (-2, 0, "threshold 0"),
                                             (63, 9, "tap +63"), (-2, 63, "threshold 63")])
def test_stand_in_lock_needs_codes_off_the_ends_only(params, tap, thr, named):
    own, scenario, checks = bench.case_stand_in_lock("tt", 0.1, -0.024)(params)
    assert scenario["model_args"] == {"error_slicer_offset_v": -0.024}
    failed = checks(record(final={**record()["final"], "tap": tap, "thr": thr}))
    if named is None:
        assert failed == []
    else:
        assert any(named in f for f in failed) and len(failed) == 1
    assert any("never locked" in f for f in checks(record(lock_time_us=None)))


# data that stop and start again

def test_stopped_data_idle_the_line_and_restart_the_pattern(params):
    model = LoopModel(params, noise=False)
    controls = Controls(band=4, vc_preset=True, vc_narrow=True, thr=5)
    sent = [b for _ in range(50) for b in model.step_word(controls).sent]
    assert -1 not in sent[8:]
    until = model.time_s + 1e-6
    model.restart_data(until)
    idle = []
    while model.time_s < until - 10 * model.ui_s:
        out = model.step_word(controls)
        idle += out.sent
        assert not (out.fact_up or out.fact_dn)
    assert set(idle) == {-1}
    while model.time_s < until + 20e-9:
        model.step_word(controls)
    words = [model.step_word(controls) for _ in range(50)]
    assert -1 not in [b for w in words for b in w.sent]
    assert any(any(w.eout) for w in words)


def test_data_restarted_in_the_past_raise(params):
    model = LoopModel(params)
    model.step_word(Controls())
    with pytest.raises(ValueError):
        model.restart_data(model.time_s)


@pytest.mark.parametrize("gaps", [[[2e-6, 1e-6]], [[1e-6, 3e-6], [2e-6, 4e-6]], [[1e-6]], "1e-6", [["a", "b"]],
                                  [[0.5e-6, 2e-6]]])
def test_garbled_data_gaps_raise(gaps):
    with pytest.raises(ValueError):
        harness.check_scenario({"stop_words": 10, "data_start_s": 1e-6, "data_gaps": gaps})


# data that arrive inside the first coarse window

def first_dwell_record(cycles, length_us):
    return record(dwells=[{"state": "coarse", "band": 7, "start_us": 0.0, "length_us": length_us,
                           "core_cycles": cycles}])


def test_first_window_place_counts_windows_back_from_the_judged_one():
    # 15 cycles ahead of the first window, 10 ns a cycle
    windows, at = bench.first_window_place(first_dwell_record(15 + 256, 2.71), 0.15 + 0.32)
    assert windows == 2 and at == pytest.approx(0.25)
    windows, at = bench.first_window_place(first_dwell_record(15 + 128, 1.43), 0.15 + 0.96)
    assert windows == 1 and at == pytest.approx(0.75)
    with pytest.raises(ValueError):
        bench.first_window_place(record(dwells=[{"state": "wait_data", "band": 0, "start_us": 0.0,
                                                 "length_us": 1.0, "core_cycles": 63}]), 0.5)


def test_late_first_window_cases_cover_three_places_both_rates_and_stand_ins(params):
    names = sorted(bench.LATE_FIRST_WINDOW_CASES)
    assert len(names) == 18
    assert "late_first_window_three_quarters_minus10" in names and "ss_cold_late_first_window_quarter_plus10" in names
    start_s, length_s = bench.first_window(params)
    for place, fraction in bench.FIRST_WINDOW_PLACES.items():
        for sign in ("plus", "minus"):
            own, scenario, _ = bench.LATE_FIRST_WINDOW_CASES[f"late_first_window_{place}_{sign}10"](params)
            assert own is params
            harness.check_scenario(scenario)
            assert scenario["data_start_s"] == pytest.approx(start_s + fraction * length_s)
            assert (scenario["data_rate_error"] > 0) == (sign == "plus")
    assert length_s * params.bands.freq(7, params.preset_v, params.temp_c, params.vdd_v) == pytest.approx(1024)


def test_late_first_window_checks_need_the_restart_and_the_place(params):
    _, scenario, checks = bench.case_late_first_window("tt", "half", -0.1)(params)
    start_us = scenario["data_start_s"] * 1e6
    window_us = bench.first_window(params)[1] * 1e6
    core_us = window_us / 128

    def run(windows, at):
        # the data arrive a fraction at into the first window
        cycles = 15 + 128 * windows
        return checks(record(dwells=[{"state": "coarse", "band": 7, "start_us": start_us - at * window_us - 15 * core_us,
                                      "length_us": cycles * core_us, "core_cycles": cycles}]))

    assert run(2, 0.5) == []
    assert any("1 windows in band 7" in f for f in run(1, 0.5))
    assert any("0.30 into the first coarse window" in f for f in run(2, 0.3))


# bursts

def burst_record(steady_us=53.0, lock_after_us=19.0, arrivals_late_us=1.1, fail_after_us=3.0, **changes):
    """Bursts of the bench's burst case, each starting a search that fails, then steady data that lock."""
    bursts, steady_s = bench.burst_times()
    dwells = [{"state": "coarse", "band": 7, "start_us": 0.0}, {"state": "wait_data", "band": 0, "start_us": 1.5}]
    for start, end in bursts:
        dwells.append({"state": "coarse", "band": 7, "start_us": start * 1e6 + arrivals_late_us})
        dwells.append({"state": "wait_data", "band": 0, "start_us": end * 1e6 + fail_after_us})
    dwells.append({"state": "coarse", "band": 7, "start_us": steady_us + arrivals_late_us})
    lock_us = steady_us + lock_after_us
    result = record(lock_time_us=lock_us, lock_time_after_data_us=lock_us - 5.0, dwells=dwells,
                    cal_fail_history=[[0.0, 0], [1.5, 1], [lock_us, 0]])
    result.update(changes)
    return bursts, steady_s, result


def test_bursts_that_each_search_and_lock_soon_after_steady_data_pass():
    bursts, steady_s, result = burst_record()
    assert steady_s == pytest.approx(53e-6)
    assert bench.burst_checks(result, bursts, steady_s, 2.2) == []
    assert bench.bursts_flagged(result)


@pytest.mark.parametrize("changes, named", [
    ({"lock_after_us": 41.0}, "lock 41.0 us after the steady data"),
    ({"lock_after_us": -3.0}, "during the bursts"),
    ({"arrivals_late_us": 2.5}, "no search within 2.2 us of the data at 5.0 us"),
    ({"fail_after_us": 8.0}, "did not end before the next data"),
])
def test_burst_faults_are_named(changes, named):
    bursts, steady_s, result = burst_record(**changes)
    failed = bench.burst_checks(result, bursts, steady_s, 2.2)
    assert any(named in f for f in failed), failed


def test_burst_case_that_never_locks_or_keeps_the_flag_fails():
    bursts, steady_s, result = burst_record(lock_time_us=None)
    assert bench.burst_checks(result, bursts, steady_s, 2.2) == ["never locked"]
    _, _, kept = burst_record(cal_fail_history=[[0.0, 0], [1.5, 1]])
    kept["final"] = {**kept["final"], "cal_fail": 1}
    assert any("cal_fail still set" in f for f in bench.burst_checks(kept, bursts, steady_s, 2.2))
    assert not bench.bursts_flagged(kept)


def test_burst_case_gaps_follow_each_burst_to_the_next_data(params):
    _, scenario, _ = bench.BURST_CASES["bursts_minus10"](params)
    harness.check_scenario(scenario)
    edges = [t for gap in scenario["data_gaps"] for t in gap]
    assert edges == pytest.approx([10e-6, 17e-6, 22e-6, 29e-6, 34e-6, 41e-6, 46e-6, 53e-6])
    assert scenario["data_start_s"] == pytest.approx(5e-6)
    assert sorted(bench.BURST_CASES) == ["bursts_minus10", "ff_hot_bursts_minus10", "ss_cold_bursts_minus10"]
    assert all(bench.CANNOT_CALIBRATE[name] is bench.bursts_flagged for name in bench.BURST_CASES)


def test_coarse_window_where_data_first_appear_restarts(tmp_path, params):
    start_s, length_s = bench.first_window(params)
    result = harness.run({"data_rate_error": -0.1, "data_start_s": start_s + 0.5 * length_s, "stop_words": 1400},
                         CASES / "params_tt.json", tmp_path / "restart.json")
    coarse = [d for d in result["dwells"] if d["state"] == "coarse"]
    assert [d["band"] for d in coarse[:3]] == [7, 6, 5]
    windows, at = bench.first_window_place(result, (start_s + 0.5 * length_s) * 1e6)
    assert windows == 2 and at == pytest.approx(0.5, abs=0.03)
    assert not any(value for _, value in result["cal_fail_history"])
