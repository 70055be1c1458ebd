"""Self-checking cases of the lane logic in closed loop around the loop model."""

import argparse
import copy
import dataclasses
import json
import math
import os
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CASES_DIR = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from benches.logic import harness  # noqa: E402
from model.loop import CLAMP_V  # noqa: E402
from model.params import LaneParams  # noqa: E402

LOCK_LIMIT_US = 40.0
NOMINAL_VC1 = 0.9
COARSE_CYCLES = 136          # settle and 256 words
FINE_DWELL_US = 3
LATE_DATA_S = 1e-3
IDLE_S = 10e-6
IDLE_JUDGED_WINDOWS = 4
# 3 sigma of the error slicer's offset row of 8 mV
ERROR_SLICER_OFFSET_V = 0.024
BACKOFF_FIRST_WINDOWS = 2
BACKOFF_CAP_WINDOWS = 1000
COARSE_WINDOW_CYCLES = 128
# the reset, its synchroniser, the gearbox and the settle ahead of the first coarse window
FIRST_WINDOW_START_CYCLES = 15
FIRST_WINDOW_PLACES = {"quarter": 0.25, "half": 0.5, "three_quarters": 0.75}
PLACE_TOLERANCE = 0.05
BAND0_WINDOW_CYCLES = 63


# parameter copies

def band_centres(params):
    """Each band's frequency at 0.9 V on C1 at the corner's own temperature and supply."""
    return [params.bands.freq(b, NOMINAL_VC1, params.temp_c, params.vdd_v) for b in params.bands.bands]


def with_band_centres(params, centres_hz):
    """A copy whose band curves are scaled, band by band, to the given centres."""
    result = copy.deepcopy(params)
    table = np.asarray(result.bands.freq_hz, dtype=float)
    for b, (old, new) in enumerate(zip(band_centres(params), centres_hz)):
        table[:, :, b, :] *= new / old
    result.bands = dataclasses.replace(result.bands, freq_hz=table.tolist())
    result.sources = {**result.sources, "bands": "scaled for a logic bench case"}
    return result


def first_post_cursor_v(params):
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    return float(pulse.at(0.0)[pulse.precursors + 1])


# checks, each returning the list of what failed

# A case that trains must leave each code in the middle half of its DAC, so the ramp and the
# corners have room on both sides: threshold 16 to 47 of 0 to 63, tap within -31 to +31 of -63 to +63.
THR_TOP = TAP_TOP = 63
THR_MIDDLE = (16, 47)
TAP_MIDDLE = 31


def trained_code_checks(result):
    tap, thr = result["final"]["tap"], result["final"]["thr"]
    failed = []
    if not THR_MIDDLE[0] <= thr <= THR_MIDDLE[1]:
        failed.append(f"threshold {thr} outside the middle half of its DAC ({THR_MIDDLE[0]} to {THR_MIDDLE[1]})")
    if abs(tap) > TAP_MIDDLE:
        failed.append(f"tap {tap:+d} outside the middle half of its DAC (-{TAP_MIDDLE} to +{TAP_MIDDLE})")
    return failed


def lock_checks(result, lock_limit_us=LOCK_LIMIT_US, errors_allowed=False):
    failed = []
    final = result["final"]
    if result["lock_time_us"] is None:
        return ["never locked"]
    after_data = result["lock_time_after_data_us"]
    if after_data > lock_limit_us:
        failed.append(f"lock {after_data:.1f} us after the data, above {lock_limit_us} us")
    if final["state"] != "track":
        failed.append(f"ends in {final['state']}, not track")
    if result["lock_losses"] != result["lock_losses_register"]:
        failed.append("loss-of-lock register disagrees with the lock output")
    if result["checker_bits"] <= 0:
        failed.append("the checker counted no bits")
    elif result["checker_errors"] != 0 and not errors_allowed:
        failed.append(f"{result['checker_errors']} checker errors in lock")
    return failed


def clean_lock_checks(result):
    failed = lock_checks(result)
    if result["lock_time_us"] is None:
        return failed
    if result["final"]["cal_fail"]:
        failed.append("cal_fail set at the end")
    if any(value for _, value in result["cal_fail_history"]):
        failed.append("cal_fail was raised")
    if result["lock_losses"]:
        failed.append(f"{result['lock_losses']} losses of lock")
    if bands_after(result, result["lock_time_us"]) != [result["final"]["band"]]:
        failed.append("band changed after lock")
    return failed + trained_code_checks(result)


def dwell_checks(result):
    """Search dwells are whole budgets of clk_core cycles at their own band's rate."""
    failed = []
    table = result["core_cycles_per_us"]
    for k, dwell in enumerate(result["dwells"]):
        cycles, per_us = dwell["core_cycles"], table[dwell["band"]]
        if dwell["state"] == "coarse" and k > 0 and abs(cycles - COARSE_CYCLES) > 1:
            failed.append(f"coarse dwell in band {dwell['band']} of {cycles} cycles")
        if dwell["state"] == "fine":
            windows = cycles / per_us
            if windows < FINE_DWELL_US - 0.02 or abs(windows - round(windows)) > 0.02:
                failed.append(f"fine dwell in band {dwell['band']} of {cycles} cycles, {per_us} a microsecond")
        if dwell["state"] == "acquire" and abs(cycles / per_us - round(cycles / per_us)) > 0.02:
            failed.append(f"acquire in band {dwell['band']} of {cycles} cycles, {per_us} a microsecond")
    return failed


def bands_after(result, time_us):
    """Bands in use from time_us on."""
    history = result["band_history"]
    bands = [band for t, band in history if t > time_us]
    before = [band for t, band in history if t <= time_us]
    return ([before[-1]] if before else []) + bands


def fine_dwells(result):
    return [d for d in result["dwells"] if d["state"] == "fine" and d["start_us"] < result["lock_time_us"]]


def search_waits(result):
    """Each stay in wait for data that ended in a retry, as its start in us and its length in
    windows of its own band."""
    table = result["core_cycles_per_us"]
    waits, current = [], None
    for dwell in result["dwells"]:
        if dwell["state"] == "wait_data":
            if current is None:
                current = {"start_us": dwell["start_us"], "windows": 0.0}
            current["windows"] += dwell["core_cycles"] / table[dwell["band"]]
        else:
            if current is not None and dwell["state"] == "coarse":
                waits.append(current)
            current = None
    return waits


def backoff_checks(result, first=BACKOFF_FIRST_WINDOWS, cap=BACKOFF_CAP_WINDOWS):
    """Retries after a failed search: the flag held, waits doubling to the cap, the count readable.
    A wait is its windows plus the settle, an eighth of a window, so half a window is ample."""
    failed = []
    if result["lock_time_us"] is not None:
        failed.append(f"locked at {result['lock_time_us']:.1f} us on a ladder that cannot reach the data")
    waits = search_waits(result)
    if not waits:
        return failed + ["no retry after a failed search"]

    raised = [t for t, v in result["cal_fail_history"] if v]
    if not raised or abs(raised[0] - waits[0]["start_us"]) > 0.1:
        failed.append("cal_fail not raised at the first failure")
    elif not cal_fail_between(result, raised[0], result["time_us"]):
        failed.append("cal_fail not held from the first failure to the end")
    if not result["final"]["cal_fail_search"] or result["final"]["cal_fail_train"]:
        failed.append("the flag at the end is not the search failure's")

    capped = 0
    for k, wait in enumerate(waits):
        expected = first if k == 0 else min(2 * waits[k - 1]["windows"], cap)
        if abs(wait["windows"] - expected) > 0.5:
            failed.append(f"wait {k + 1} of {wait['windows']:.2f} windows, not {expected:.2f}")
        elif expected == cap:
            capped += 1
    if not capped:
        failed.append(f"no wait held at the cap of {cap} windows")

    if result["search_retries_register"] != len(waits):
        failed.append(f"retry register reads {result['search_retries_register']}, {len(waits)} retries seen")
    return failed


def cal_fail_between(result, t0_us, t1_us):
    """Whether cal_fail was high for the whole of [t0_us, t1_us]."""
    history = result["cal_fail_history"]
    at_start = [value for t, value in history if t <= t0_us]
    return bool(at_start and at_start[-1]) and all(value for t, value in history if t0_us < t <= t1_us)


# cases: each gives parameters, a scenario and its checks

def case_lock(error):
    def make(params):
        scenario = {"data_rate_error": error, "stop_on": "track", "hold_s": 4e-6, "stop_words": 40000}
        return params, scenario, lambda r: clean_lock_checks(r) + dwell_checks(r)
    return make


def case_negative_tap(params):
    def checks(r):
        failed = clean_lock_checks(r)
        tap, thr = r["final"]["tap"], r["final"]["thr"]
        if tap >= 0:
            failed.append(f"tap {tap} is not negative")
        if thr in (0, 63):
            failed.append(f"threshold at its end ({thr})")
        return failed
    if first_post_cursor_v(params) >= 0:
        raise ValueError("the pulse response's first post-cursor is not negative, so this case shows nothing")
    scenario = {"data_rate_error": 0.0, "stop_on": "track", "hold_s": 20e-6, "stop_words": 40000}
    return params, scenario, checks


def case_slow_start(params):
    # band 0 at half the data rate and the ring started there at the bottom of its range
    target = 625e6 * 1.1
    ratio = (1.05 / 0.5) ** (1 / 7)
    scaled = with_band_centres(params, [0.5 * target * ratio ** b for b in range(8)])
    scenario = {"data_rate_error": 0.1, "band": 0, "vc1": scaled.wide_v[0], "stop_on": "track",
                "hold_s": 4e-6, "stop_words": 40000}
    return scaled, scenario, clean_lock_checks


def case_band_sweep(offset):
    # 5% band steps placed so that coarse search stops at least three bands above the one kept
    def make(params):
        scaled = with_band_centres(params, [625e6 * 1.05 ** (b - offset) for b in range(8)])
        scenario = {"data_rate_error": 0.0, "stop_on": "track", "hold_s": 4e-6, "stop_words": 40000}

        def checks(r):
            failed = clean_lock_checks(r) + dwell_checks(r)
            if r["lock_time_us"] is not None and len(fine_dwells(r)) < 3:
                failed.append(f"only {len(fine_dwells(r))} fine dwells, so the case does not test S3")
            return failed
        return scaled, scenario, checks
    return make


def case_ladder_end(error, vc1_v):
    # the end band needs C1 outside the narrow window for the data rate
    def make(params):
        centres = band_centres(params)
        end = 7 if error > 0 else 0
        curve = [params.bands.freq(end, v, params.temp_c, params.vdd_v) for v in (NOMINAL_VC1, vc1_v)]
        scale = 625e6 * (1 + error) / curve[1]
        scaled = with_band_centres(params, [c * scale for c in centres])
        scenario = {"data_rate_error": error, "stop_on": "track", "hold_s": 4e-6, "stop_words": 40000}

        def checks(r):
            failed = clean_lock_checks(r)
            if r["final"]["band"] != end:
                failed.append(f"kept band {r['final']['band']}, not the end band {end}")
            return failed
        return scaled, scenario, checks
    return make


def case_late_data(params):
    start = LATE_DATA_S
    scenario = {"data_rate_error": 0.05, "data_start_s": start, "stop_on": "track", "hold_s": 4e-6,
                "stop_words": 400000, "trace_every": 4096}

    def checks(r):
        failed = lock_checks(r)
        if not idle_line_flagged(r):
            failed.append("cal_fail not high while the line was idle")
        if r["final"]["cal_fail"]:
            failed.append("cal_fail still set after lock")
        return failed + trained_code_checks(r)
    return params, scenario, checks


def ladder_reach(params):
    """Lowest and highest ring frequency of any band over the pump's clamp."""
    freqs = [params.bands.freq(b, v, params.temp_c, params.vdd_v) for b in params.bands.bands for v in CLAMP_V]
    return min(freqs), max(freqs)


def case_search_backoff(params):
    # A ladder of 1.5% steps from 1.2 times the data rate. Every band is too fast, and none
    # reaches twice the data rate, where the loops lock on the harmonic.
    steps = [1.015 ** b for b in range(8)]
    lowest, _ = ladder_reach(with_band_centres(params, steps))
    scaled = with_band_centres(params, [1.2 * 625e6 / lowest * step for step in steps])
    if ladder_reach(scaled)[1] >= 1.9 * 625e6:
        raise ValueError("the band curves tune too far for a ladder between 1.2 and 1.9 times the data rate")

    # run to the retry that ends the first wait held at the cap
    retries, wait = 1, BACKOFF_FIRST_WINDOWS
    while wait < BACKOFF_CAP_WINDOWS:
        retries, wait = retries + 1, 2 * wait
    scenario = {"data_rate_error": 0.0, "stop_retries": retries, "hold_s": 2e-6, "stop_words": 600000,
                "trace_every": 4096}
    return scaled, scenario, backoff_checks


def case_cannot_train(params):
    # a first post-cursor of a quarter of the main cursor and a tap of half that full scale
    scaled = copy.deepcopy(params)
    for pulse in scaled.pulse:
        main = pulse.at(0.0)[pulse.precursors]
        shift = 0.25 * main - pulse.at(0.0)[pulse.precursors + 1]
        for row in pulse.cursors_v:
            row[pulse.precursors + 1] += shift
    scaled.tap_step_v = 0.5 * first_post_cursor_v(scaled) / 63
    scaled.sources = {**scaled.sources, "pulse": "first post-cursor raised for a logic bench case",
                      "tap_step_v": "reduced for a logic bench case"}
    timeout_us, write_us = 10, 75
    scenario = {"data_rate_error": 0.05, "stop_on": "lock", "hold_s": (write_us + 2) * 1e-6,
                "stop_words": 60000, "schedule_from": "lock", "writes": [[write_us * 1e-6, 0, 0x10]]}

    def checks(r):
        failed = lock_checks(r)
        if r["lock_time_us"] is None:
            return failed
        lock_us = r["lock_time_us"]
        if bands_after(r, lock_us) != [r["final"]["band"]]:
            failed.append("band changed after the first lock")
        if r["lock_losses"]:
            failed.append(f"{r['lock_losses']} losses of lock")
        if r["final"]["tap"] != 63:
            failed.append(f"tap {r['final']['tap']} not held at its end")
        raised = [t for t, v in r["cal_fail_history"] if v]
        write_at = lock_us + write_us
        if not raised or write_at - raised[0] < 3 * timeout_us:
            failed.append("cal_fail not raised three time-outs before the register write")
        elif not cal_fail_between(r, raised[0], write_at - 0.1):
            failed.append("cal_fail not held high until the register write")
        if r["final"]["cal_fail"]:
            failed.append("cal_fail not cleared by the register write")
        return failed
    return scaled, scenario, checks


def case_relock(params):
    # In Track the band is forced to 0, out of the data's reach, and then released
    # with a restart of the search.
    force_band, release_us = 0, 8
    scenario = {"data_rate_error": 0.1, "stop_on": "track", "hold_s": 50e-6, "stop_words": 60000,
                "schedule_from": "track",
                "writes": [[2e-6, 2, 1 | force_band << 8], [release_us * 1e-6, 2, 0], [(release_us + 0.1) * 1e-6, 3, 1]]}

    def checks(r):
        failed = lock_checks(r, errors_allowed=True)
        if r["lock_time_us"] is None or r["track_time_us"] is None:
            return failed
        if r["lock_losses"] != 1:
            failed.append(f"{r['lock_losses']} losses of lock, not 1")
        lost = [t for t, v in r["lock_history"] if not v and t > 0]
        if lost and lost[0] > r["track_time_us"] + release_us:
            failed.append("loss of lock declared only after the band was released")
        if r["final"]["cal_fail"]:
            failed.append("cal_fail set at the end")
        if r["final"]["lock"] != 1:
            failed.append("not locked again")
        first_band = bands_after(r, r["lock_time_us"])[0]
        if r["final"]["band"] != first_band:
            failed.append(f"locked again in band {r['final']['band']}, first in {first_band}")
        return failed + trained_code_checks(r)
    return params, scenario, checks


def stand_in(name, params):
    """The bench's own parameters for tt, else the stand-in of that name in tests/cases."""
    if name == "tt":
        return params
    path = CASES_DIR / f"params_{name}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no stand-in {path}; write it with tests/cases/make_params_tt.py --stand-in {name}")
    return LaneParams.from_json(path)


def idle_checks(r):
    """An idle line is never taken for data: the first coarse window fails, the flag rises and
    holds, and wait for data never retries, over at least a few judged windows."""
    failed = []
    if r["lock_time_us"] is not None:
        failed.append(f"locked at {r['lock_time_us']:.1f} us on an idle line")
    seen = sorted({d["state"] for d in r["dwells"]} - {"coarse", "wait_data"})
    if seen:
        failed.append(f"took the idle line for data and went on to {', '.join(seen)}")
    if r["search_retries_register"]:
        failed.append(f"retried {r['search_retries_register']} times, so a wait saw data")
    waits = [d for d in r["dwells"] if d["state"] == "wait_data"]
    if not waits:
        return failed + ["never waited for data"]
    table = r["core_cycles_per_us"]
    windows = sum(d["core_cycles"] / table[d["band"]] for d in waits) - BACKOFF_FIRST_WINDOWS
    if windows < IDLE_JUDGED_WINDOWS:
        failed.append(f"only {windows:.1f} windows judged after the first wait, under {IDLE_JUDGED_WINDOWS}")
    if not cal_fail_between(r, waits[0]["start_us"] + 0.1, r["time_us"]) or not r["final"]["cal_fail_search"]:
        failed.append("cal_fail not raised with the first wait and held")
    return failed


def case_idle(name, noisy, offset_v):
    # The still line holds its decisions; the noisy one toggles them at about 0.5 on the summer's own
    # noise. The error slicer's offset pushes its samples toward the detect level, or away from it.
    def make(params):
        own = stand_in(name, params)
        if noisy and not own.noise_v_rms > 0:
            raise ValueError(f"the {name} stand-in has no noise, so its idle line cannot toggle")
        scenario = {"data_start_s": 1.0, "stop_s": IDLE_S, "trace_every": 1024,
                    "model_args": {"noise": noisy, "error_slicer_offset_v": offset_v}}
        return own, scenario, idle_checks
    return make


def case_stand_in_lock(name, error, offset_v):
    # A stand-in of another corner locks from data with the error slicer's offset against the detect
    # level. Its trained codes are only required to stay off the DAC's ends.
    def make(params):
        own = stand_in(name, params)
        scenario = {"data_rate_error": error, "stop_on": "track", "hold_s": 4e-6, "stop_words": 40000,
                    "model_args": {"error_slicer_offset_v": offset_v}}

        def checks(r):
            return stand_in_code_checks(clean_lock_checks(r) + dwell_checks(r), r)
        return own, scenario, checks
    return make


def stand_in_code_checks(failed, r):
    """Drops the middle-half checks of the trained codes and asks only that they stay off the DAC's ends."""
    failed = [f for f in failed if "middle half" not in f]
    tap, thr = r["final"]["tap"], r["final"]["thr"]
    if thr in (0, THR_TOP) or abs(tap) == TAP_TOP:
        failed.append(f"a code at its end (tap {tap:+d}, threshold {thr})")
    return failed


def stand_in_offset(name, error):
    """The error slicer's offset of a stand-in's own lock cases: none at tt, elsewhere 3 sigma
    against the detect level for fast data and toward it for slow."""
    return 0.0 if name == "tt" else -math.copysign(ERROR_SLICER_OFFSET_V, error)


# data that arrive inside the first coarse window

def first_window(params):
    """Start and length in seconds of the first coarse window after the reset, in band 7 with C1 preset."""
    core_s = 8.0 / params.bands.freq(7, params.preset_v, params.temp_c, params.vdd_v)
    return FIRST_WINDOW_START_CYCLES * core_s, COARSE_WINDOW_CYCLES * core_s


def first_window_place(result, data_start_us):
    """Windows in the first coarse dwell, and where the data arrived in the first of them as a
    fraction of it. The dwell ends on the window that was judged."""
    dwell = result["dwells"][0]
    if (dwell["state"], dwell["band"]) != ("coarse", 7):
        raise ValueError(f"the run starts in {dwell['state']} at band {dwell['band']}, not coarse at band 7")
    window_us = COARSE_WINDOW_CYCLES * dwell["length_us"] / dwell["core_cycles"]
    windows = round((dwell["core_cycles"] - FIRST_WINDOW_START_CYCLES) / COARSE_WINDOW_CYCLES)
    first_start_us = dwell["start_us"] + dwell["length_us"] - windows * window_us
    return windows, (data_start_us - first_start_us) / window_us


def case_late_first_window(name, place, error):
    # The window in which the data first appear restarts, and the next one, all data, is judged.
    def make(params):
        own = stand_in(name, params)
        start_s, length_s = first_window(own)
        data_start_s = start_s + FIRST_WINDOW_PLACES[place] * length_s
        scenario = {"data_rate_error": error, "data_start_s": data_start_s, "stop_on": "track", "hold_s": 4e-6,
                    "stop_words": 40000, "model_args": {"error_slicer_offset_v": stand_in_offset(name, error)}}

        def checks(r):
            failed = clean_lock_checks(r) + dwell_checks(r)
            if name != "tt":
                failed = stand_in_code_checks(failed, r)
            windows, at = first_window_place(r, data_start_s * 1e6)
            if abs(at - FIRST_WINDOW_PLACES[place]) > PLACE_TOLERANCE:
                failed.append(f"data arrived {at:.2f} into the first coarse window, not {FIRST_WINDOW_PLACES[place]}")
            if windows != 2:
                failed.append(f"{windows} windows in band 7 before the first judgement, not the restarted one and the next")
            return failed
        return own, scenario, checks
    return make


# bursts before steady data

# Bursts of 5 us end each search in coarse search or the first fine dwell, well before it could lock.
# Gaps of 7 us give the search up to 4 us to see the data gone (the rest of a window and a fine dwell
# of 3) and the first wait of 2 windows time to run out, so each burst starts a search of its own.
BURSTS = 4
BURST_S = 5e-6
BURST_GAP_S = 7e-6
BURST_IDLE_S = 5e-6
BURST_RATE_ERROR = -0.1


def burst_times():
    """Starts and ends in seconds of each burst, and the start of the steady data."""
    starts = [BURST_IDLE_S + k * (BURST_S + BURST_GAP_S) for k in range(BURSTS)]
    return [(t, t + BURST_S) for t in starts], starts[-1] + BURST_S + BURST_GAP_S


def band0_window_us(params):
    return BAND0_WINDOW_CYCLES * 8.0 / params.bands.freq(0, params.preset_v, params.temp_c, params.vdd_v) * 1e6


def burst_checks(r, bursts, steady_s, retry_us):
    failed = lock_checks(r, lock_limit_us=math.inf)
    if r["lock_time_us"] is None:
        return failed
    steady_us = steady_s * 1e6
    after_steady = r["lock_time_us"] - steady_us
    if after_steady < 0:
        failed.append(f"locked at {r['lock_time_us']:.1f} us, during the bursts")
    elif after_steady > LOCK_LIMIT_US:
        failed.append(f"lock {after_steady:.1f} us after the steady data, above {LOCK_LIMIT_US} us")
    if r["final"]["cal_fail"]:
        failed.append("cal_fail still set after lock")
    if r["lock_losses"]:
        failed.append(f"{r['lock_losses']} losses of lock")

    # each arrival of data starts a search after the first wait, and each burst's search fails
    searches = [d["start_us"] for d in r["dwells"] if d["state"] == "coarse" and d["start_us"] > 0]
    failures = [d["start_us"] for d in r["dwells"] if d["state"] == "wait_data"]
    arrivals = [s * 1e6 for s, _ in bursts] + [steady_us]
    for k, arrival in enumerate(arrivals):
        started = [t for t in searches if arrival <= t <= arrival + retry_us]
        if not started:
            failed.append(f"no search within {retry_us:.1f} us of the data at {arrival:.1f} us")
        elif k < len(bursts) and not any(started[0] < t < arrivals[k + 1] for t in failures):
            failed.append(f"the search of the burst at {arrival:.1f} us did not end before the next data")
    return failed + trained_code_checks(r)


def case_bursts(name):
    def make(params):
        own = stand_in(name, params)
        bursts, steady_s = burst_times()
        gaps = [[end, start] for (_, end), start in zip(bursts, [s for s, _ in bursts[1:]] + [steady_s])]
        scenario = {"data_rate_error": BURST_RATE_ERROR, "data_start_s": bursts[0][0], "data_gaps": gaps,
                    "stop_on": "track", "hold_s": 4e-6, "stop_words": 60000,
                    "model_args": {"error_slicer_offset_v": stand_in_offset(name, BURST_RATE_ERROR)}}
        # a search starts in the first window of band 0 that sees data, after the first wait
        retry_us = 2 * band0_window_us(own) + 0.2

        def checks(r):
            failed = burst_checks(r, bursts, steady_s, retry_us)
            return failed if name == "tt" else stand_in_code_checks(failed, r)
        return own, scenario, checks
    return make


def bursts_flagged(r):
    """cal_fail held from the idle line's failure through the bursts, and cleared by lock."""
    raised = [t for t, v in r["cal_fail_history"] if v]
    _, steady_s = burst_times()
    return bool(raised) and cal_fail_between(r, raised[0], steady_s * 1e6) and not r["final"]["cal_fail"]


def offset_label(offset_v):
    return f"{'plus' if offset_v > 0 else 'minus'}{round(abs(offset_v) * 1e3)}mv"


IDLE_CASES = {f"idle_{line}_{name}_{offset_label(sign * ERROR_SLICER_OFFSET_V)}":
              case_idle(name, line == "noisy", sign * ERROR_SLICER_OFFSET_V)
              for name in ("tt", "ff_hot", "ss_cold") for line in ("still", "noisy") for sign in (1, -1)}

LATE_FIRST_WINDOW_CASES = {
    f"{'' if name == 'tt' else name + '_'}late_first_window_{place}_{'plus' if error > 0 else 'minus'}10":
    case_late_first_window(name, place, error)
    for name in ("tt", "ff_hot", "ss_cold") for place in FIRST_WINDOW_PLACES for error in (0.1, -0.1)}

BURST_CASES = {f"{'' if name == 'tt' else name + '_'}bursts_minus10": case_bursts(name)
               for name in ("tt", "ff_hot", "ss_cold")}

CASES = {
    "lock_plus10": case_lock(0.1),
    "lock_minus10": case_lock(-0.1),
    "negative_tap": case_negative_tap,
    "slow_start": case_slow_start,
    "band_sweep_a": case_band_sweep(0.6),
    "band_sweep_b": case_band_sweep(1.5),
    "band_sweep_c": case_band_sweep(2.4),
    "ladder_top": case_ladder_end(0.1, 1.2),
    "ladder_bottom": case_ladder_end(-0.1, 0.6),
    "late_data": case_late_data,
    "search_backoff": case_search_backoff,
    "cannot_train": case_cannot_train,
    "relock": case_relock,
    "ff_hot_lock_plus10": case_stand_in_lock("ff_hot", 0.1, -ERROR_SLICER_OFFSET_V),
    "ff_hot_lock_minus10": case_stand_in_lock("ff_hot", -0.1, ERROR_SLICER_OFFSET_V),
    "ss_cold_lock_plus10": case_stand_in_lock("ss_cold", 0.1, -ERROR_SLICER_OFFSET_V),
    **IDLE_CASES,
    **LATE_FIRST_WINDOW_CASES,
    **BURST_CASES,
}


def idle_line_flagged(r):
    return cal_fail_between(r, 20.0, LATE_DATA_S * 1e6)


def search_failure_flagged(r):
    raised = [t for t, v in r["cal_fail_history"] if v]
    return bool(raised) and r["lock_time_us"] is None and cal_fail_between(r, raised[0], r["time_us"])


def training_failure_flagged(r):
    raised = [t for t, v in r["cal_fail_history"] if v]
    return bool(raised) and r["lock_time_us"] is not None and cal_fail_between(r, raised[0], raised[0] + 30.0)


# cases where calibration cannot succeed, for a while or at all, and whether the flag showed it
CANNOT_CALIBRATE = {"late_data": idle_line_flagged, "search_backoff": search_failure_flagged,
                    "cannot_train": training_failure_flagged,
                    **{name: search_failure_flagged for name in IDLE_CASES},
                    **{name: bursts_flagged for name in BURST_CASES}}


def run_case(name, make, params, run_dir, model, python_path):
    case_params, scenario, checks = make(params)
    params_json = run_dir / f"{name}.params.json"
    case_params.to_json(params_json)
    result = harness.run(scenario, params_json, run_dir / f"{name}.json", model=model,
                         build_dir=run_dir / "sim_build", python_path=python_path)
    return result, checks(result)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "params_tt.json"))
    parser.add_argument("--model", default="model.loop", help="module holding LoopModel and Controls")
    parser.add_argument("--python-path", action="append", default=[])
    parser.add_argument("--case", action="append", choices=list(CASES), help="run only these cases")
    args = parser.parse_args()

    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    params = LaneParams.from_json(args.params)
    harness.build(run_dir / "sim_build")

    names = args.case or list(CASES)
    summary, failures, flagged = {}, 0, 0
    for name in names:
        try:
            result, failed = run_case(name, CASES[name], params, run_dir, args.model, args.python_path)
            figures = {k: result[k] for k in ("lock_time_us", "lock_time_after_data_us", "track_time_us",
                                               "lock_losses", "checker_errors", "checker_bits", "cpu_s")}
            figures["final"] = result["final"]
            if name in CANNOT_CALIBRATE and CANNOT_CALIBRATE[name](result):
                flagged += 1
        except Exception:
            failed, figures = ["crashed: " + traceback.format_exc(limit=3)], {}
        failures += bool(failed)
        summary[name] = {"failed": failed, **figures}
        print(f"case_{name}_pass = {int(not failed)}", flush=True)
        if "final" in figures and figures["lock_time_us"] is not None:
            tap, thr = figures["final"]["tap"], figures["final"]["thr"]
            codes = {"tap": tap, "tap_to_top": TAP_TOP - tap, "tap_to_bottom": tap + TAP_TOP,
                     "thr": thr, "thr_to_top": THR_TOP - thr, "thr_to_bottom": thr}
            for key, value in codes.items():
                print(f"case_{name}_{key} = {value}", flush=True)
        for line in failed:
            print(f"# {name}: {line.splitlines()[0]}", flush=True)

    (run_dir / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"failures = {failures}")
    print(f"cases = {len(names)}")
    print(f"cal_fail_flagged = {flagged}")


if __name__ == "__main__":
    main()
