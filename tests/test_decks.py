import dataclasses
import os
import re
from pathlib import Path

import numpy as np
import pytest

from benches import model as bench
from model import decks
from model.decks import DeckError
from model.params import BandCurves, LaneParams, PulseResponse

ROOT = Path(__file__).resolve().parents[1]
UI = decks.UI


# printed figures

def test_read_printed_takes_the_last_print_of_each_name():
    log = "Circuit: x\ntap_s0 = 1.5e-03\nnoise ignored line\nTAP_S0 = 2.5e-03\npreset_v = 8.954887e-01\n"
    assert decks.read_printed(log, ["tap_s0", "preset_v"]) == {"tap_s0": 2.5e-3, "preset_v": 0.8954887}


@pytest.mark.parametrize("log", ["other = 1\n", "preset_v = nan\n", "preset_v = 1.2.3\n", "preset_v = inf\n", ""])
def test_read_printed_raises_on_a_missing_or_garbled_value(log):
    with pytest.raises(DeckError):
        decks.read_printed(log, ["preset_v"])


# pulse response

SKEW, WIDTH = 0.5, 0.45
PEAK_X = (-1 + np.sqrt(1 + 4 * SKEW ** 2 * WIDTH ** 2)) / (2 * SKEW)


def shape(t, t_peak, height):
    """A smooth, skewed pulse whose largest value is height, at t_peak."""
    def g(x):
        return np.exp(-x ** 2 / (2 * WIDTH ** 2)) * (1 + SKEW * x)

    x = (t - t_peak) / UI + PEAK_X
    return height * g(x) / g(PEAK_X)


def synthetic_runs(t_peak, even_height=0.24, odd_height=0.2, odd_shift=0.0):
    t = np.arange(0, 16e-9, 2e-12)
    kick = 0.03 * np.sin(2 * np.pi * t / (2 * UI)) ** 8 - 0.2
    quiet_even, quiet_odd = kick, 0.5 * kick
    pulse_even = quiet_even + 2 * shape(t, t_peak, even_height)
    pulse_odd = quiet_odd + 2 * shape(t, t_peak + odd_shift, odd_height)
    return t, pulse_even, quiet_even, pulse_odd, quiet_odd


def test_pulse_cursors_at_a_known_phase():
    t_peak = 6.0123e-9
    t, pe, qe, po, qo = synthetic_runs(t_peak)
    found, rows, odd_rows = decks.pulse_cursors(t, pe, qe, po, qo)
    assert found == pytest.approx(t_peak, abs=0.5e-12)
    assert len(rows) == len(odd_rows) == len(decks.PHASES_UI) == 17
    assert len(rows[0]) == len(odd_rows[0]) == decks.PRECURSORS + decks.POSTCURSORS + 1
    for phase, row in zip(decks.PHASES_UI, rows):
        for k, value in zip(range(-decks.PRECURSORS, decks.POSTCURSORS + 1), row):
            height = 0.24 if k % 2 == 0 else 0.2
            expected = shape(np.array([t_peak + (phase + k) * UI]), t_peak, height)[0]
            assert value == pytest.approx(expected, abs=2e-5)
    main = rows[decks.PHASES_UI.index(0.0)][decks.PRECURSORS]
    assert main == pytest.approx(0.24, rel=1e-4)


def test_odd_bit_reads_its_own_summer_from_the_even_peak():
    # the odd summer 20% lower and 48 ps early; phase 0 of both tables stays at the even summer's peak
    t_peak, shift = 6.0123e-9, -48e-12
    t, pe, qe, po, qo = synthetic_runs(t_peak, odd_shift=shift)
    found, rows, odd_rows = decks.pulse_cursors(t, pe, qe, po, qo)
    assert found == pytest.approx(t_peak, abs=0.5e-12)
    for phase, row, odd_row in zip(decks.PHASES_UI, rows, odd_rows):
        for k, value, odd_value in zip(range(-decks.PRECURSORS, decks.POSTCURSORS + 1), row, odd_row):
            at = np.array([t_peak + (phase + k) * UI])
            on_even = shape(at, t_peak, 0.24)[0]
            on_odd = shape(at, t_peak + shift, 0.2)[0]
            assert value == pytest.approx(on_even if k % 2 == 0 else on_odd, abs=2e-5)
            assert odd_value == pytest.approx(on_odd if k % 2 == 0 else on_even, abs=2e-5)
    # the odd bit's main cursor is read 48 ps after its own summer's peak, so it falls short of 0.2 V
    main = odd_rows[decks.PHASES_UI.index(0.0)][decks.PRECURSORS]
    assert main == pytest.approx(shape(np.array([t_peak]), t_peak + shift, 0.2)[0], abs=2e-5)
    assert 0.19 < main < 0.2 - 1e-3


def test_pulse_cursors_halve_the_difference():
    t, pe, qe, po, qo = synthetic_runs(6e-9, even_height=0.48, odd_height=0.4)
    _, rows, odd_rows = decks.pulse_cursors(t, pe, qe, po, qo)
    assert rows[8][decks.PRECURSORS] == pytest.approx(0.48, rel=1e-4)
    assert odd_rows[8][decks.PRECURSORS] == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("swap", ["both", "even", "odd"])
def test_pulse_cursors_raise_on_swapped_runs(swap):
    t, pe, qe, po, qo = synthetic_runs(6e-9)
    if swap in ("both", "even"):
        pe, qe = qe, pe
    if swap in ("both", "odd"):
        po, qo = qo, po
    with pytest.raises(DeckError):
        decks.pulse_cursors(t, pe, qe, po, qo)


def test_pulse_cursors_raise_when_the_window_is_short():
    t, pe, qe, po, qo = synthetic_runs(12e-9)
    with pytest.raises(DeckError):
        decks.pulse_cursors(t, pe, qe, po, qo)


@pytest.mark.parametrize("column", [1, 3])
def test_pulse_cursors_raise_on_a_non_finite_sample(column):
    runs = list(synthetic_runs(6e-9))
    runs[column][100] = np.nan
    with pytest.raises(DeckError):
        decks.pulse_cursors(*runs)


def test_task_pulse_keeps_both_tables_through_json(monkeypatch, tmp_path):
    t_peak, shift = 6.0123e-9, -48e-12
    t, pe, qe, po, qo = synthetic_runs(t_peak, odd_shift=shift)
    ck0 = np.where(np.mod(t - t_peak - 5e-12, 2 * UI) < UI, 1.8, 0.0)

    def run(folder, name, text, temp_c):
        ahead = lambda wave: np.interp(t + 60e-12, t, wave)
        np.savetxt(Path(folder) / name / "pulse.txt",
                   np.column_stack([t, pe, qe, po, qo, ck0, ahead(pe), ahead(qe)]))
        return "", 1.0

    monkeypatch.setattr(decks, "pulse_deck", lambda temp_c, vdd, flight: "")
    monkeypatch.setattr(decks, "_run", run)
    monkeypatch.setattr(decks.channel, "write_subckt", lambda path: None)
    out, _ = decks.task_pulse(tmp_path, 27.0, 1.8, 9.1e-9)
    pulse = out["pulse"]
    _, rows, odd_rows = decks.pulse_cursors(t, pe, qe, po, qo)
    assert pulse.cursors_v == rows and pulse.cursors_odd_v == odd_rows
    assert out["ck0_minus_peak_s"] == pytest.approx(5e-12, abs=2.5e-12)
    assert out["summer_lag_s"] == pytest.approx(60e-12, abs=1e-12)

    params = LaneParams.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    params.pulse = [pulse]
    params.to_json(tmp_path / "params.json")
    again = LaneParams.from_json(tmp_path / "params.json").pulse[0]
    assert again.cursors_v == rows and again.cursors_odd_v == odd_rows


# tap and threshold steps

CODES = np.arange(64)


def tap_outputs(step, subtracts=True):
    weight = step * CODES if subtracts else -step * CODES
    return 0.002 + weight, 0.002 - weight


def test_tap_step_per_code():
    low, high = tap_outputs(3.4e-3)
    assert decks.tap_step(CODES, low, high, tap_sign=0) == pytest.approx(3.4e-3, rel=1e-9)
    low, high = tap_outputs(6.8e-3)
    assert decks.tap_step(CODES, low, high, tap_sign=0) == pytest.approx(6.8e-3, rel=1e-9)


def test_tap_step_checks_the_sign():
    low, high = tap_outputs(3.4e-3, subtracts=False)
    assert decks.tap_step(CODES, low, high, tap_sign=1) == pytest.approx(3.4e-3, rel=1e-9)
    with pytest.raises(DeckError):
        decks.tap_step(CODES, low, high, tap_sign=0)
    low, high = tap_outputs(3.4e-3)
    with pytest.raises(DeckError):
        decks.tap_step(CODES, low, high, tap_sign=1)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_tap_step_raises_on_garbled_outputs(bad):
    low, high = tap_outputs(3.4e-3)
    if bad == "short":
        low = low[:-1]
    else:
        high[5] = np.nan
    with pytest.raises(DeckError):
        decks.tap_step(CODES, low, high, tap_sign=0)


def test_read_tap_from_a_log():
    lines = []
    for sign in (0, 1):
        for code in decks.TAP_CODES:
            weight = 3.4e-3 * code * (1 if sign == 0 else -1)
            lines += [f"tap_s{sign}_c{code}_d0 = {weight:.6e}", f"tap_s{sign}_c{code}_d1 = {-weight:.6e}"]
    positive, negative = decks.read_tap("\n".join(lines))
    assert positive == pytest.approx(3.4e-3, rel=1e-5)
    assert negative == pytest.approx(3.4e-3, rel=1e-5)
    with pytest.raises(DeckError):
        decks.read_tap("\n".join(lines[:-1]))


def test_threshold_line():
    codes = [0, 24, 48]
    step, zero = decks.threshold_line(codes, [-0.03 + 6e-3 * c for c in codes])
    assert (step, zero) == (pytest.approx(6e-3), pytest.approx(-0.03))
    step, _ = decks.threshold_line(codes, [-0.03 + 12e-3 * c for c in codes])
    assert step == pytest.approx(12e-3)
    with pytest.raises(DeckError):
        decks.threshold_line(codes, [0.03 - 6e-3 * c for c in codes])
    with pytest.raises(DeckError):
        decks.threshold_line([0, 0, 0], [0.0, 0.1, 0.2])
    with pytest.raises(DeckError):
        decks.threshold_line(codes, [0.0, np.nan, 0.2])


def test_staircase_trip_and_next_window():
    levels = decks.staircase(-0.15, 0.45)
    decisions = (np.asarray(levels) > 0.1).astype(int)
    trip, window = decks.staircase_trip(levels, decisions)
    step = levels[1] - levels[0]
    assert abs(trip - 0.1) < step / 2
    assert window[0] < 0.1 < window[1]
    assert window[1] - window[0] == pytest.approx(2 * step)
    finer = decks.staircase(*window)
    trip, _ = decks.staircase_trip(finer, (np.asarray(finer) > 0.1).astype(int))
    assert abs(trip - 0.1) < (finer[1] - finer[0]) / 2


def test_staircase_trip_raises_when_the_threshold_is_outside():
    levels = decks.staircase(-0.15, 0.45)
    with pytest.raises(DeckError):
        decks.staircase_trip(levels, np.zeros(len(levels), dtype=int))
    with pytest.raises(DeckError):
        decks.staircase_trip(levels[::-1], (np.asarray(levels[::-1]) > 0.1).astype(int))


def write_threshold_waves(path, trips, windows):
    """Clock and error-slicer output of each copy as the staircase deck writes them."""
    t0 = decks.THR_LEAD_CYCLES * decks.PERIOD
    t = np.arange(0, t0 + (decks.THR_LEVELS + 0.5) * decks.PERIOD, 5e-12)
    clock = np.where(((t - decks.PERIOD) % decks.PERIOD) < decks.PERIOD / 2, 1.8, 0.0)
    clock[t < decks.PERIOD] = 0.0
    columns = [t]
    for code in decks.THR_CODES:
        levels = decks.staircase(*windows[code])
        last_edge = np.floor((t - decks.PERIOD) / decks.PERIOD)
        index = np.clip((last_edge - decks.THR_LEAD_CYCLES + 1).astype(int), 0, len(levels) - 1)
        at_edge = np.asarray(levels)[index]
        q = np.where((t >= decks.PERIOD) & (at_edge > trips[code]), 1.8, 0.0)
        columns += [clock, q]
    np.savetxt(path, np.column_stack(columns))


def test_read_threshold_round(tmp_path):
    trips = dict(zip(decks.THR_CODES, (-0.03, 0.11, 0.26)))
    windows = {code: decks.THR_WINDOW_V for code in decks.THR_CODES}
    write_threshold_waves(tmp_path / "threshold.txt", trips, windows)
    found, following = decks.read_threshold_round(tmp_path / "threshold.txt", windows)
    step = (decks.THR_WINDOW_V[1] - decks.THR_WINDOW_V[0]) / (decks.THR_LEVELS - 1)
    for code in decks.THR_CODES:
        assert abs(found[code] - trips[code]) < step / 2
        assert following[code][0] < trips[code] < following[code][1]


def test_read_threshold_round_raises_on_a_missing_file(tmp_path):
    windows = {code: decks.THR_WINDOW_V for code in decks.THR_CODES}
    with pytest.raises(FileNotFoundError):
        decks.read_threshold_round(tmp_path / "threshold.txt", windows)


def test_read_summer_gain(tmp_path):
    vin = np.linspace(-0.1, 0.1, 11)
    np.savetxt(tmp_path / "gain.txt", np.column_stack([vin, 1.05 * vin + 0.001]))
    assert decks.read_summer_gain(tmp_path / "gain.txt") == pytest.approx(1.05)
    np.savetxt(tmp_path / "gain.txt", np.column_stack([vin, -1.05 * vin]))
    with pytest.raises(DeckError):
        decks.read_summer_gain(tmp_path / "gain.txt")


# noise

def test_integrated_noise_of_a_flat_density():
    f = np.geomspace(1e5, 1e10, 401)
    density = np.full_like(f, 10e-9)
    expected = 10e-9 * np.sqrt(decks.NOISE_BAND[1] - decks.NOISE_BAND[0])
    assert decks.integrated_noise(f, density) == pytest.approx(expected, rel=1e-9)
    assert decks.integrated_noise(f, 2 * density) == pytest.approx(2 * expected, rel=1e-9)


def test_integrated_noise_of_two_levels():
    f = np.array([1e5, 1e6, 1e8, 1e8 * (1 + 1e-12), 5e9, 1e10])
    density = np.array([20e-9, 20e-9, 20e-9, 10e-9, 10e-9, 10e-9])
    expected = np.sqrt(400e-18 * (1e8 - 1e6) + 100e-18 * (5e9 - 1e8))
    assert decks.integrated_noise(f, density) == pytest.approx(expected, rel=1e-6)


def test_integrated_noise_raises_on_a_short_sweep_or_garbled_density():
    f = np.geomspace(1e5, 1e9, 100)
    with pytest.raises(DeckError):
        decks.integrated_noise(f, np.full_like(f, 1e-9))
    f = np.geomspace(1e5, 1e10, 100)
    density = np.full_like(f, 1e-9)
    density[3] = np.nan
    with pytest.raises(DeckError):
        decks.integrated_noise(f, density)


# pump, windows and filter

def test_pump_current_middle_and_spread():
    middle, spread = decks.pump_current([0.6, 0.9, 1.2], [14.5e-6, 15.0e-6, 15.3e-6], 1)
    assert middle == pytest.approx(15.0e-6)
    assert spread == pytest.approx(0.8 / 15.0)
    middle, _ = decks.pump_current([1.2, 0.6, 0.9], [15.3e-6, 14.5e-6, 15.0e-6], 1)
    assert middle == pytest.approx(15.0e-6)
    middle, _ = decks.pump_current([0.6, 0.9, 1.2], [-40.5e-6, -40.0e-6, -39.0e-6], -1)
    assert middle == pytest.approx(40.0e-6)


def test_pump_current_raises_on_a_leg_pushing_the_wrong_way():
    with pytest.raises(DeckError):
        decks.pump_current([0.6, 0.9, 1.2], [14.5e-6, 15.0e-6, 15.3e-6], -1)
    with pytest.raises(DeckError):
        decks.pump_current([0.6, 0.9, 1.2], [14.5e-6, np.nan, 15.3e-6], 1)


def comparator(sensed, threshold, rising_above=True):
    x = (sensed - threshold) / 2e-3
    return 1.8 / (1 + np.exp(-x if rising_above else x))


def test_trip_up_and_down_sweeps():
    up = np.linspace(0.9, 1.25, 701)
    sensed = up - 0.024
    assert decks.trip(up, sensed, comparator(sensed, 1.054), 0.9) == pytest.approx(1.054, abs=1e-5)
    down = np.linspace(0.9, 0.6, 601)
    sensed = down + 0.024
    assert decks.trip(down, sensed, comparator(sensed, 0.743, rising_above=False), 0.9) == \
        pytest.approx(0.743, abs=1e-5)


def test_trip_raises_when_the_output_never_rises_or_starts_high():
    up = np.linspace(0.9, 1.25, 101)
    with pytest.raises(DeckError):
        decks.trip(up, up, comparator(up, 1.4), 0.9)
    with pytest.raises(DeckError):
        decks.trip(up, up, comparator(up, 0.5), 0.9)


def admittance(f, r, c1, c2, g=0.0):
    w = 2 * np.pi * f
    return g + 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def test_filter_values():
    f = np.geomspace(1e4, 3e9, 76)
    r, c1, c2 = decks.filter_values(f, admittance(f, 4e3, 20e-12, 0.15e-12, 1e-9))
    assert (r, c1, c2) == (pytest.approx(4e3, rel=1e-4), pytest.approx(20e-12, rel=1e-4),
                           pytest.approx(0.15e-12, rel=1e-4))
    r, c1, c2 = decks.filter_values(f, admittance(f, 8e3, 10e-12, 0.3e-12))
    assert (r, c1, c2) == (pytest.approx(8e3, rel=1e-4), pytest.approx(10e-12, rel=1e-4),
                           pytest.approx(0.3e-12, rel=1e-4))


def test_filter_values_raise_on_garbled_admittance():
    f = np.geomspace(1e4, 3e9, 76)
    y = admittance(f, 4e3, 20e-12, 0.15e-12)
    with pytest.raises(DeckError):
        decks.filter_values(f[:5], y[:5])
    y[10] = np.nan
    with pytest.raises(DeckError):
        decks.filter_values(f, y)
    with pytest.raises(DeckError):
        decks.filter_values(f, 1 / (1j * 2 * np.pi * f * 1e-12))


def write_window(path, vdd=1.8):
    t, v = zip(*decks.WINDOW_RAMP)
    grid = np.arange(0, t[-1], 2e-9)
    vctrl = np.interp(grid, t, v)
    vc1 = vctrl.copy()
    for k in range(1, len(grid)):
        vc1[k] = vc1[k - 1] + (vctrl[k] - vc1[k - 1]) * (1 - np.exp(-2e-9 / 80e-9))
    narrow = grid < decks.WINDOW_SEGMENTS["wide_v"][1][0] - 200e-9
    hi = np.where(narrow, comparator(vc1, 1.05), comparator(vc1, 1.35))
    lo = np.where(narrow, comparator(vc1, 0.75, False), comparator(vc1, 0.45, False))
    np.savetxt(path, np.column_stack([grid, vc1, hi, lo]))


def test_read_cp_window(tmp_path):
    write_window(tmp_path / "window.txt")
    out = decks.read_cp_window(tmp_path, 1.8)
    assert out["narrow_v"] == (pytest.approx(0.75, abs=1e-3), pytest.approx(1.05, abs=1e-3))
    assert out["wide_v"] == (pytest.approx(0.45, abs=1e-3), pytest.approx(1.35, abs=1e-3))
    with pytest.raises(FileNotFoundError):
        decks.read_cp_window(tmp_path / "none", 1.8)


def test_read_cp_pump(tmp_path):
    currents = {"idle": 1e-15, "up": 15e-6, "dn": -15.1e-6, "fup": 39.9e-6, "fdn": -40.3e-6}
    log = [f"i_{s}_{k} = {currents[s] * (1 + 0.001 * k):.6e}" for s in decks.PUMP_STATES for k in range(3)]
    log.append("preset_v = 8.95e-01")
    f = np.geomspace(1e4, 3e9, 76)
    y = admittance(f, 4e3, 20e-12, 0.16e-12)
    np.savetxt(tmp_path / "filter.txt", np.column_stack([f, y.real, y.imag]))
    out = decks.read_cp_pump(tmp_path, "\n".join(log))
    assert out["i_pd_up_a"] == pytest.approx(15.015e-6)
    assert out["i_fd_dn_a"] == pytest.approx(40.3403e-6)
    assert out["i_pd_up_a_spread"] == pytest.approx(0.002 / 1.001)
    assert out["c2_f"] == pytest.approx(0.16e-12, rel=1e-4)
    assert out["preset_v"] == 0.895
    with pytest.raises(DeckError):
        decks.read_cp_pump(tmp_path, "\n".join(log).replace("i_dn_1 = -", "i_dn_1 = "))


# frequency detector

def test_fd_pull_per_kbit():
    event = 1.8 * decks.PERIOD
    assert decks.fd_pull_per_kbit(12 * event, 1 * event, 1.8, 254) == pytest.approx(11000 / 254)
    assert decks.fd_pull_per_kbit(1 * event, 12 * event, 1.8, 254) == pytest.approx(-11000 / 254)
    with pytest.raises(DeckError):
        decks.fd_pull_per_kbit(-event, 0, 1.8, 254)
    with pytest.raises(DeckError):
        decks.fd_pull_per_kbit(float("nan"), 0, 1.8, 254)


def test_window_edge():
    ps = 1e-12
    low = [0, -50, -100, -150, -200, -250, -300, -350, -400, -375]
    fired = [o <= -400 for o in low]
    assert decks.window_edge([o * ps for o in low], fired) == pytest.approx(-375 * ps)
    fired = [o <= -375 for o in low]
    assert decks.window_edge([o * ps for o in low][::-1], fired[::-1]) == pytest.approx(-350 * ps)
    high = [0, 50, 100, 150, 200, 250, 300, 350, 325]
    assert decks.window_edge([o * ps for o in high], [o >= 350 for o in high]) == pytest.approx(325 * ps)


def test_window_edge_raises():
    ps = 1e-12
    with pytest.raises(DeckError):
        decks.window_edge([0, 50 * ps], [False, False])
    with pytest.raises(DeckError):
        decks.window_edge([0, 50 * ps], [True, True])
    with pytest.raises(DeckError):
        decks.window_edge([-50 * ps, 0, 50 * ps], [False, False, True])


def test_bench_body_sets_the_parameters():
    body = decks.bench_body("fd_pull", err=-0.2)
    assert re.search(r"^\.param err=-0.2 fbit=", body, re.M)
    assert ".control" not in body and ".endc" not in body and "\n.end\n" not in body
    with pytest.raises(DeckError):
        decks.bench_body("fd_pull", frequency=1)


# deck structure

def subckt_ports():
    ports = {}
    for path in (ROOT / "circuits").glob("*.sp"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
            ports[m.group(1)] = len(m.group(2).split())
    return ports


def instance_counts(text):
    out = []
    for line in text.splitlines():
        if line[:1].lower() == "x":
            words = line.split()
            out.append((words[-1], len(words) - 2))
    return out


def test_front_end_matches_the_cells():
    ports = subckt_ports()
    instances = instance_counts(decks.front_end("p"))
    assert sorted(name for name, _ in instances) == sorted(
        ["rx_term", "bias", "ctle", "dfe_summer", "dfe_summer", "thr_dac", "dbuf"] + ["slicer"] * 5)
    for name, count in instances:
        assert count == ports[name], name


def test_decks_match_the_cells(monkeypatch, tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "c.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.spice"))
    ports = subckt_ports()
    windows = {code: decks.THR_WINDOW_V for code in decks.THR_CODES}
    texts = [decks.threshold_deck(27, 1.8, windows), decks.summer_gain_deck(27, 1.8), decks.tap_deck(27, 1.8),
             decks.noise_deck(27, 1.8), decks.cp_pump_deck(27, 1.8), decks.cp_window_deck(27, 1.8),
             decks.pulse_deck(27, 1.8, 9.1e-9), decks.fd_pull_deck(27, 1.8, 0.05), decks.dqfd_deck(27, 1.8, 0.0),
             decks.dbuf_deck(27, 1.8)]
    for text in texts:
        assert re.search(r"^\.temp 27$", text, re.M)
        for name, count in instance_counts(text):
            if name != "channel":
                assert count == ports[name], name


CORNERS = {"tt": (27.0, 1.8), "ss": (105.0, 1.71), "ff": (-40.0, 1.89), "ss_lowrc": (105.0, 1.71),
           "ff_hot": (105.0, 1.71)}


def test_conditions():
    assert decks.conditions(27, 1.8) == [(27.0, 1.8)]
    assert decks.conditions(27, 1.8, ramp=True) == [(27.0, 1.8), (-40.0, 1.8), (105.0, 1.8), (27.0, 1.71)]
    assert decks.conditions(105, 1.71, ramp=True) == [(105.0, 1.71), (27.0, 1.71), (-40.0, 1.71), (105.0, 1.8)]
    assert decks.conditions(-40, 1.89, ramp=True) == [(-40.0, 1.89), (27.0, 1.89), (105.0, 1.89), (-40.0, 1.8)]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_ramp_decks_take_the_corner_supply_and_the_stepped_one(corner):
    temp_c, vdd = CORNERS[corner]
    stepped = {1.8: 1.71, 1.71: 1.8, 1.89: 1.8}[vdd]
    assert decks.stepped_supply(vdd) == stepped
    for grid in (decks.conditions(temp_c, vdd, ramp=True), decks.band_conditions(temp_c, vdd, ramp=True)):
        assert sorted({v for _, v in grid}) == sorted({vdd, stepped})
        assert all(1.71 <= v <= 1.89 for _, v in grid)
        assert sorted({t for t, _ in grid}) == [-40.0, 27.0, 105.0]
    # the stepped supply at the corner's own temperature alone; the band curves over the whole grid
    assert [c for c in decks.conditions(temp_c, vdd, ramp=True) if c[1] != vdd] == [(temp_c, stepped)]
    assert len(decks.band_conditions(temp_c, vdd, ramp=True)) == 6


def test_stepped_supply_goes_down_from_above_1v75_and_up_from_below():
    assert decks.stepped_supply(1.75) == 1.84 and decks.stepped_supply(1.8) == 1.71
    assert decks.stepped_supply(1.71) == 1.8 and decks.stepped_supply(1.89) == 1.8
    # 1.76 V would step to 1.67 V
    for outside in (1.62, 1.6245, 1.98, 1.76, 1.9, float("nan")):
        with pytest.raises(DeckError):
            decks.stepped_supply(outside)


def test_check_temperature():
    log = "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 105.000000 and\n"
    decks.check_temperature(log, 105)
    with pytest.raises(DeckError):
        decks.check_temperature(log, 27)
    with pytest.raises(DeckError):
        decks.check_temperature(log + "Doing analysis at TEMP = 27.000000 and\n", 105)
    with pytest.raises(DeckError):
        decks.check_temperature("no analysis\n", 27)


def test_edge_delay_is_the_mean_of_rise_and_fall():
    assert decks.edge_delay([1.0e-9, 2.0e-9], [1.19e-9, 2.22e-9]) == pytest.approx(205e-12)
    with pytest.raises(DeckError):
        decks.edge_delay([1.0e-9, 2.0e-9], [1.19e-9, 1.9e-9])
    with pytest.raises(DeckError):
        decks.edge_delay([1.0e-9], [2.0e-9])
    with pytest.raises(DeckError):
        decks.edge_delay([1.0e-9, np.nan], [1.2e-9, 2.2e-9])


def one_condition(temp_c, vdd, scale):
    freq = [[[[scale * (500e6 + 45e6 * b) * (1 + 0.4 * (v - 0.9)) for v in decks.BAND_VCTRL] for b in range(8)]]]
    return decks.BandCurves(bands=list(range(8)), vctrl_v=list(decks.BAND_VCTRL), temps_c=[temp_c],
                            vdds_v=[vdd], freq_hz=freq)


def test_merge_bands_fills_the_grid_in_order():
    grid = [(t, v) for t in (-40.0, 27.0, 105.0) for v in (1.71, 1.8, 1.89)]
    parts = [one_condition(t, v, 1 + 0.001 * t + 0.1 * (v - 1.8)) for t, v in reversed(grid)]
    curves = decks.merge_bands(parts)
    assert curves.temps_c == [-40.0, 27.0, 105.0] and curves.vdds_v == [1.71, 1.8, 1.89]
    assert curves.freq(3, 0.9, 105.0, 1.71) == pytest.approx(635e6 * (1 + 0.105 - 0.009))
    assert curves.freq(3, 0.9, -40.0, 1.89) == pytest.approx(635e6 * (1 - 0.04 + 0.009))
    with pytest.raises(DeckError):
        decks.merge_bands(parts[:-1])
    with pytest.raises(DeckError):
        decks.merge_bands([])


def halves(curves, split):
    """The one condition's curves cut into bands below split and the rest, the upper half first."""
    table = np.asarray(curves.freq_hz)[0, 0]
    out = []
    for bands in ([b for b in curves.bands if b >= split], [b for b in curves.bands if b < split]):
        out.append(decks.BandCurves(bands=bands, vctrl_v=list(curves.vctrl_v), temps_c=list(curves.temps_c),
                                    vdds_v=list(curves.vdds_v),
                                    freq_hz=[[[list(table[curves.bands.index(b)]) for b in bands]]]))
    return out


def test_merge_bands_joins_the_halves_of_a_condition():
    whole = [one_condition(t, 1.8, 1 + 0.001 * t) for t in (27.0, 105.0)]
    parts = halves(whole[0], 4) + halves(whole[1], 3)
    joined = decks.merge_bands(parts)
    assert joined.bands == list(range(8))
    assert joined.freq_hz == decks.merge_bands(whole).freq_hz
    assert joined.freq(6, 1.2, 105.0, 1.8) == pytest.approx(770e6 * 1.12 * 1.105)


def test_merge_bands_refuses_a_band_twice_or_missing():
    whole = one_condition(27.0, 1.8, 1.0)
    upper, lower = halves(whole, 4)
    with pytest.raises(DeckError, match="twice"):
        decks.merge_bands([whole, upper])
    hot_lower = halves(one_condition(105.0, 1.8, 1.1), 4)[1]
    with pytest.raises(DeckError, match="differ in bands"):
        decks.merge_bands([whole, hot_lower])
    assert lower.bands == [0, 1, 2, 3]


def test_fill_bands_scales_unmeasured_bands_by_the_nearest_drift():
    vctrl = [0.6, 0.9, 1.2]
    own = BandCurves(bands=list(range(8)), vctrl_v=vctrl, temps_c=[27.0], vdds_v=[1.8],
                     freq_hz=[[[[(500e6 + 45e6 * b) * (1 + 0.4 * (v - 0.9)) for v in vctrl] for b in range(8)]]])
    base = np.asarray(own.freq_hz)[0, 0]

    def part(temp, vdd, drift):
        rows = [[f * drift[b] for f in base[b]] for b in (2, 3, 4)]
        return BandCurves(bands=[2, 3, 4], vctrl_v=vctrl, temps_c=[temp], vdds_v=[vdd], freq_hz=[[rows]])

    same = {2: 1.0, 3: 1.0, 4: 1.0}
    hot = {2: 0.97, 3: 0.96, 4: 0.95}
    curves = decks.fill_bands(own, [part(27.0, 1.8, same), part(105.0, 1.8, hot)])
    assert curves.temps_c == [27.0, 105.0]
    assert curves.freq(3, 0.9, 27.0, 1.8) == pytest.approx(base[3][1])
    assert curves.freq(3, 0.9, 105.0, 1.8) == pytest.approx(0.96 * base[3][1])
    # bands below take band 2's drift and bands above band 4's, not the other way round
    assert curves.freq(0, 0.9, 105.0, 1.8) == pytest.approx(0.97 * base[0][1])
    assert curves.freq(7, 0.9, 105.0, 1.8) == pytest.approx(0.95 * base[7][1])


def test_fill_bands_refuses_a_grid_without_the_own_condition():
    vctrl = [0.6, 0.9, 1.2]
    own = BandCurves(bands=list(range(8)), vctrl_v=vctrl, temps_c=[27.0], vdds_v=[1.8],
                     freq_hz=[[[[600e6] * 3 for _ in range(8)]]])
    hot = BandCurves(bands=[3], vctrl_v=vctrl, temps_c=[105.0], vdds_v=[1.8], freq_hz=[[[[580e6] * 3]]])
    with pytest.raises(DeckError):
        decks.fill_bands(own, [hot])


def test_aperture_edge_counts_cycles_of_the_stepped_input():
    # the decision turns in cycle 60 (its clock at 1.6 ns + 60 periods): the step came 120 ps
    # after the first one, at -100 + 119 = +19 ps against the clock
    assert decks.aperture_edge(1.6e-9 + 60.3 * 1.6e-9) == pytest.approx(19e-12, abs=1e-15)
    assert decks.aperture_edge(1.6e-9 + 40.9 * 1.6e-9) == pytest.approx(-21e-12, abs=1e-15)
    with pytest.raises(DeckError):
        decks.aperture_edge(float("nan"))
    with pytest.raises(DeckError):
        decks.aperture_edge(1.0e-9)


def _fake_dqfd(monkeypatch, low_edge, high_edge, seen):
    """A detector that fires beyond low_edge below and high_edge above the lock point."""
    monkeypatch.setattr(decks, "dqfd_deck", lambda temp_c, vdd, offset: offset)

    def run(folder, name, offset, temp_c):
        seen.append(offset)
        loud = offset <= low_edge or offset >= high_edge
        return f"peak_up = {1.8 if loud else 0.0}\npeak_dn = 0\n", 1.0

    monkeypatch.setattr(decks, "_run", run)


@pytest.mark.parametrize("low, high, edge_low, edge_high", [
    (-390, 335, -375, 325),
    (-360, 310, -350, 300),
    (-301, 399, -300, 375),
])
def test_dqfd_window_scan_finds_the_fine_edge_both_sides(monkeypatch, low, high, edge_low, edge_high):
    ps = 1e-12
    seen = []
    _fake_dqfd(monkeypatch, low * ps, high * ps, seen)
    out, _ = decks.task_dqfd_side("unused", 27.0, 1.8, "low")
    assert out["fd_edge_low_s"] == pytest.approx(edge_low * ps)
    out, _ = decks.task_dqfd_side("unused", 27.0, 1.8, "high")
    assert out["fd_edge_high_s"] == pytest.approx(edge_high * ps)


def test_dqfd_window_scan_walks_in_from_a_start_that_fires(monkeypatch):
    ps = 1e-12
    seen = []
    _fake_dqfd(monkeypatch, -180 * ps, 1.0, seen)
    out, _ = decks.task_dqfd_side("unused", 27.0, 1.8, "low")
    assert out["fd_edge_low_s"] == pytest.approx(-175 * ps)
    assert [round(o / ps) for o in seen] == [-300, -250, -200, -150, -175]


def test_dqfd_window_scan_starts_at_the_budget(monkeypatch):
    # the tt window: the low side takes 4 decks and the high side 3, none inside +-300 ps
    ps = 1e-12
    seen = []
    _fake_dqfd(monkeypatch, -390 * ps, 335 * ps, seen)
    decks.task_dqfd_side("unused", 27.0, 1.8, "low")
    decks.task_dqfd_side("unused", 27.0, 1.8, "high")
    assert [round(o / ps) for o in seen] == [-300, -350, -400, -375, 300, 350, 325]


def test_dqfd_window_scan_finds_a_narrow_firing_band(monkeypatch):
    # the detector fires only from -430 to -370 ps and falls silent beyond, as at ss
    ps = 1e-12
    monkeypatch.setattr(decks, "dqfd_deck", lambda temp_c, vdd, offset: offset)
    monkeypatch.setattr(decks, "_run", lambda folder, name, offset, temp_c: (
        f"peak_up = {1.8 if -430 * ps <= offset <= -370 * ps else 0.0}\npeak_dn = 0\n", 1.0))
    out, _ = decks.task_dqfd_side("unused", 27.0, 1.8, "low")
    assert out["fd_edge_low_s"] == pytest.approx(-350 * ps)


def test_dqfd_window_scan_fails_when_the_lock_point_fires(monkeypatch):
    _fake_dqfd(monkeypatch, 1e-12, 1.0, [])
    with pytest.raises(decks.DeckError):
        decks.task_dqfd_side("unused", 27.0, 1.8, "low")


def test_dqfd_window_scan_fails_when_it_never_fires(monkeypatch):
    _fake_dqfd(monkeypatch, -1.0, 1.0, [])
    with pytest.raises(decks.DeckError):
        decks.task_dqfd_side("unused", 27.0, 1.8, "high")


def test_summer_lag_both_ways():
    t = np.arange(0, 4e-9, 1e-12)
    bump = lambda centre: 0.2 * np.exp(-((t - centre) / 150e-12) ** 2)
    zeros = np.zeros_like(t)
    lag = decks.summer_lag(t, 2 * bump(2.06e-9), zeros, 2 * bump(2.0e-9), zeros)
    assert lag == pytest.approx(60e-12, abs=0.5e-12)
    # a CTLE trailing the summer is a swapped pair
    with pytest.raises(decks.DeckError):
        decks.summer_lag(t, 2 * bump(2.0e-9), zeros, 2 * bump(2.06e-9), zeros)
    with pytest.raises(decks.DeckError):
        decks.summer_lag(t, 2 * bump(2.06e-9), zeros, np.full_like(t, np.nan), zeros)


def test_summer_lag_reads_half_height_not_peaks():
    t = np.arange(0, 4e-9, 1e-12)
    zeros = np.zeros_like(t)
    triangle = lambda start, peak, end: 0.2 * np.interp(t, [start, peak, end], [0.0, 1.0, 0.0])
    # half height at 1.90 and 2.20 ns for the CTLE, 1.96 and 2.26 ns for the summer; peaks 100 ps apart
    ctle = triangle(1.8e-9, 2.0e-9, 2.4e-9)
    summer = triangle(1.82e-9, 2.1e-9, 2.42e-9)
    assert decks.half_height_times(t, ctle) == pytest.approx((1.90e-9, 2.20e-9), abs=0.5e-12)
    assert decks.half_height_times(t, summer) == pytest.approx((1.96e-9, 2.26e-9), abs=0.5e-12)
    assert decks.summer_lag(t, 2 * summer, zeros, 2 * ctle, zeros) == pytest.approx(60e-12, abs=0.5e-12)
    with pytest.raises(decks.DeckError):
        decks.half_height_times(t, -summer)


# the ramp's decks, with stand-ins for ngspice

def fake_bands(folder, temp_c, vdd, bands, name):
    drift = 1 - 0.0004 * (temp_c - 27) + 0.1 * (vdd - 1.8)
    rows = [[drift * (500e6 + 45e6 * b) * (1 + 0.4 * (v - 0.9)) for v in decks.BAND_VCTRL] for b in bands]
    curves = BandCurves(bands=list(bands), vctrl_v=list(decks.BAND_VCTRL), temps_c=[temp_c], vdds_v=[vdd],
                        freq_hz=[[rows]])
    return {"bands": curves}, {f"{name}_{decks._tag(temp_c, vdd)}": 30.0}


def fake_pulse(folder, temp_c, vdd, flight):
    pulse = PulseResponse(phases_ui=list(decks.PHASES_UI), precursors=1, cursors_v=[[0.01, 0.2, -0.02]] * 17,
                          temp_c=float(temp_c), vdd_v=float(vdd))
    name = f"pulse_{decks._tag(temp_c, vdd)}"
    return {"pulse": pulse, "ck0_minus_peak_s": 0.0, "peak_delay_s": 1e-9}, {name: 32.0}


def known_figure(temp_c, vdd, k):
    # a distinct value for every figure and condition
    return k * 1e-3 * (1 + (temp_c + 50) / 100) * (1 + 10 * (vdd - 1.7))


def fake_tap(folder, temp_c, vdd):
    return {"tap_step_v": known_figure(temp_c, vdd, 1), "tap_step_pos_v": 0.0}, {"tap": 4.0}


def fake_threshold(folder, temp_c, vdd):
    return ({"thr_step_v": known_figure(temp_c, vdd, 2), "thr_zero_v": -known_figure(temp_c, vdd, 3)},
            {"summer_gain": 1.0, "threshold_1": 13.0, "threshold_2": 13.0})


def fake_noise(folder, temp_c, vdd):
    return {"noise_v_rms": known_figure(temp_c, vdd, 4)}, {"noise": 1.0}


def fake_noise_missing_when_cold(folder, temp_c, vdd):
    return ({} if temp_c < 0 else {"noise_v_rms": 1e-3}), {"noise": 1.0}


def fake_cp_pump(folder, temp_c, vdd):
    out = {name: known_figure(temp_c, vdd, 5 + k) for k, name in
           enumerate(("i_pd_up_a", "i_pd_dn_a", "i_fd_up_a", "i_fd_dn_a"))}
    return out | {"r_ohm": 1.0, "c1_f": 1.0, "c2_f": 1.0, "preset_v": 0.0}, {"cp_pump": 7.0}


@pytest.fixture
def fake_decks(monkeypatch):
    for name, fake in (("task_bands", fake_bands), ("task_pulse", fake_pulse), ("task_tap", fake_tap),
                       ("task_threshold", fake_threshold), ("task_noise", fake_noise),
                       ("task_cp_pump", fake_cp_pump)):
        monkeypatch.setattr(decks, name, fake)
    monkeypatch.setattr(decks.channel, "flight_time", lambda ui, edge: 1e-9)
    corner = LaneParams.from_json(ROOT / "tests" / "cases" / "params_tt.json")
    # the corner's own curves at one condition, as measure() leaves them
    own = corner.bands
    corner.bands = BandCurves(bands=own.bands, vctrl_v=own.vctrl_v, temps_c=[27.0], vdds_v=[1.8],
                              freq_hz=[[own.freq_hz[own.temps_c.index(27.0)][own.vdds_v.index(1.8)]]])
    return monkeypatch, corner


def test_ramp_params_takes_every_figure_at_each_other_condition(tmp_path, fake_decks):
    _, corner = fake_decks
    report = {}
    ramp = decks.ramp_params(tmp_path, corner, 3, workers=2, report=report)
    others = [(-40.0, 1.8), (105.0, 1.8), (27.0, 1.71)]
    assert [(r.temp_c, r.vdd_v) for r in ramp.condition_figures] == others
    for record in ramp.condition_figures:
        t, v = record.temp_c, record.vdd_v
        assert record.tap_step_v == pytest.approx(known_figure(t, v, 1))
        assert record.thr_step_v == pytest.approx(known_figure(t, v, 2))
        assert record.thr_zero_v == pytest.approx(-known_figure(t, v, 3))
        assert record.noise_v_rms == pytest.approx(known_figure(t, v, 4))
        assert (record.i_pd_up_a, record.i_pd_dn_a, record.i_fd_up_a, record.i_fd_dn_a) == pytest.approx(
            [known_figure(t, v, k) for k in (5, 6, 7, 8)])
    # the corner keeps its own scalars and filter
    for name in ("tap_step_v", "thr_step_v", "noise_v_rms", "i_pd_up_a", "r_ohm", "c1_f", "c2_f"):
        assert getattr(ramp, name) == getattr(corner, name)
    assert [(p.temp_c, p.vdd_v) for p in ramp.pulse] == [(27.0, 1.8)] + others
    assert "condition_figures" in ramp.sources["tap_step_v"] and "corner" in ramp.sources["condition_figures"]
    # the band's curve at the corner's own condition is the corner's, with no deck of its own
    assert ramp.bands.freq(3, 0.9, 27.0, 1.8) == corner.bands.freq(3, 0.9, 27.0, 1.8)
    assert ramp.bands.freq(3, 0.9, 105.0, 1.71) == pytest.approx(635e6 * (1 - 0.0312 - 0.009))
    assert ramp.bands.temps_c == [-40.0, 27.0, 105.0] and ramp.bands.vdds_v == [1.71, 1.8]
    assert report["cpu_by_kind_s"] == pytest.approx({"bands": 5 * 30.0, "pulse": 3 * 32.0, "threshold": 3 * 27.0,
                                                     "cp_pump": 3 * 7.0, "tap": 3 * 4.0, "noise": 3 * 1.0})
    assert report["cpu_s"]["threshold_2_tm40_v1p800"] == 13.0 and len(report["cpu_s"]) == 5 + 3 + 3 * 6
    ramp.to_json(tmp_path / "ramp.json")
    assert LaneParams.from_json(tmp_path / "ramp.json") == ramp


@pytest.mark.parametrize("corner_name", sorted(CORNERS))
def test_ramp_decks_span_the_schedule_at_every_corner(tmp_path, fake_decks, corner_name):
    _, tt = fake_decks
    temp_c, vdd = CORNERS[corner_name]
    own = dataclasses.replace(tt.pulse[0], temp_c=temp_c, vdd_v=vdd)
    corner = dataclasses.replace(tt, corner=corner_name, temp_c=temp_c, vdd_v=vdd, pulse=[own],
                                 bands=dataclasses.replace(tt.bands, temps_c=[temp_c], vdds_v=[vdd]))
    ramp = decks.ramp_params(tmp_path, corner, 3, workers=2)
    points = bench.schedule(vdd)
    stepped = points[-1][2]
    assert stepped == decks.stepped_supply(vdd) and {p[2] for p in points} == {vdd, stepped}
    assert ramp.bands.vdds_v == sorted({vdd, stepped})
    assert sorted({p.vdd_v for p in ramp.pulse}) == sorted({vdd, stepped})
    assert [(p.temp_c, p.vdd_v) for p in ramp.pulse if p.vdd_v != vdd] == [(temp_c, stepped)]
    bench.check_reach(ramp, points)
    for start_c in (-40.0, 105.0):
        bench.check_reach(ramp, bench.schedule(vdd, start_c))

    # without the stepped column the ramp would hold the corner's supply figures past the step
    flat = dataclasses.replace(ramp, pulse=[p for p in ramp.pulse if p.vdd_v == vdd])
    with pytest.raises(ValueError, match="pulse responses"):
        bench.check_reach(flat, points)
    grid = ramp.bands
    k = grid.vdds_v.index(vdd)
    narrow = dataclasses.replace(grid, vdds_v=[vdd], freq_hz=[[rows[k]] for rows in grid.freq_hz])
    with pytest.raises(ValueError, match="band curves"):
        bench.check_reach(dataclasses.replace(ramp, bands=narrow), points)
    with pytest.raises(ValueError, match="reaches 125 C"):
        bench.check_reach(ramp, [[0.0, temp_c, vdd], [1e-3, 125.0, vdd]])


def test_ramp_params_missing_a_figure_raises(tmp_path, fake_decks):
    monkeypatch, corner = fake_decks
    monkeypatch.setattr(decks, "task_noise", fake_noise_missing_when_cold)
    with pytest.raises(DeckError, match="noise_v_rms at -40 C"):
        decks.ramp_params(tmp_path, corner, 3, workers=2)


def test_own_band_curve_takes_one_band_of_the_corner():
    corner = BandCurves(bands=list(range(8)), vctrl_v=[0.6, 0.9], temps_c=[27.0], vdds_v=[1.8],
                        freq_hz=[[[[1e6 * b, 2e6 * b] for b in range(8)]]])
    curve = decks.own_band_curve(corner, 5)
    assert (curve.bands, curve.temps_c, curve.vdds_v, curve.freq_hz) == ([5], [27.0], [1.8], [[[[5e6, 10e6]]]])
    with pytest.raises(DeckError):
        decks.own_band_curve(BandCurves(bands=[2, 3], vctrl_v=[0.9], temps_c=[27.0], vdds_v=[1.8],
                                        freq_hz=[[[[1e6], [2e6]]]]), 5)
    with pytest.raises(DeckError):
        decks.own_band_curve(BandCurves(bands=[5], vctrl_v=[0.9], temps_c=[27.0, 105.0], vdds_v=[1.8],
                                        freq_hz=[[[[1e6]]], [[[1e6]]]]), 5)


def test_condition_figures_refuse_a_missing_figure():
    found = {"tap_step_v": 1e-3, "thr_step_v": 4e-3, "thr_zero_v": 0.0, "noise_v_rms": 1e-3, "i_pd_up_a": 15e-6,
             "i_pd_dn_a": 15e-6, "i_fd_up_a": 40e-6, "i_fd_dn_a": 40e-6, "summer_gain": 1.0}
    record = decks.condition_figures(105.0, 1.71, found)
    assert (record.temp_c, record.vdd_v, record.tap_step_v, record.i_fd_dn_a) == (105.0, 1.71, 1e-3, 40e-6)
    for name in ("thr_zero_v", "i_pd_dn_a"):
        with pytest.raises(DeckError, match=name):
            decks.condition_figures(105.0, 1.71, {k: v for k, v in found.items() if k != name})


def test_threshold_round_reruns_over_twice_the_window_once(monkeypatch):
    decks_run, windows_seen = [], []
    monkeypatch.setattr(decks, "_run", lambda folder, name, text, temp_c: decks_run.append(name) or ("", 1.0))
    monkeypatch.setattr(decks, "threshold_deck", lambda temp_c, vdd, windows: windows)
    monkeypatch.setattr(decks, "summer_gain_deck", lambda temp_c, vdd: "")
    monkeypatch.setattr(decks, "read_summer_gain", lambda path: 1.0)
    trips = {0: 0.01, 16: 0.17, 32: 0.33}

    def read(path, windows):
        windows_seen.append(dict(windows))
        if path.parent.name == "threshold_2":
            raise DeckError("error slicer at threshold code 32: threshold outside the staircase")
        return trips, {c: (trips[c] - 0.05, trips[c] + 0.05) for c in trips}

    monkeypatch.setattr(decks, "read_threshold_round", read)
    out, _ = decks.task_threshold(Path("unused"), 27.0, 1.8)
    assert decks_run == ["summer_gain", "threshold_1", "threshold_2", "threshold_2_wide"]
    assert windows_seen[2][32] == pytest.approx((0.33 - 0.1, 0.33 + 0.1))
    assert out["thr_step_v"] == pytest.approx(0.01)

    # a first round that finds no trip, or a wide round that fails too, still fails
    def always(path, windows):
        raise DeckError("threshold outside the staircase")

    monkeypatch.setattr(decks, "read_threshold_round", always)
    with pytest.raises(DeckError):
        decks.task_threshold(Path("unused"), 27.0, 1.8)

    def wide_fails(path, windows):
        if path.parent.name != "threshold_1":
            raise DeckError("threshold outside the staircase")
        return trips, {c: (trips[c] - 0.05, trips[c] + 0.05) for c in trips}

    monkeypatch.setattr(decks, "read_threshold_round", wide_fails)
    with pytest.raises(DeckError):
        decks.task_threshold(Path("unused"), 27.0, 1.8)


def _niceness():
    return os.nice(0)


@pytest.mark.parametrize("critical, more", [(False, decks.DECK_NICE), (True, 0)])
def test_deck_pool_yields_unless_critical(critical, more):
    with decks.deck_pool(1, critical) as pool:
        assert pool.submit(_niceness).result() == min(19, os.nice(0) + more)


@pytest.mark.parametrize("error, up, down", [(0.05, 9, 2), (-0.05, 2, 9), (0.2, 2, 9)])
def test_fd_pull_deck_reads_the_net_pull(monkeypatch, error, up, down):
    event = 1.8 * decks.PERIOD
    monkeypatch.setattr(decks, "fd_pull_deck", lambda temp_c, vdd, error: error)
    monkeypatch.setattr(decks, "_run", lambda folder, name, text, temp_c: (
        f"area_up = {up * event}\narea_dn = {down * event}\n", 1.0))
    out, _ = decks.task_fd_pull("unused", 27.0, 1.8, error)
    assert out["fd_pull"] == (error, pytest.approx(1000 * (up - down) / decks.FD_BITS))
