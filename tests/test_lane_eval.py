"""The lane bench's measurements on synthetic waveforms with known answers."""

import dataclasses

import numpy as np
import pytest

from benches import lane
from model.params import PulseResponse
from model.prbs import prbs7

UI = lane.UI
PERIOD = 2 * UI
VDD = 1.8
DT = 5e-12
T_ARRIVE = 9.3e-9
CK0 = 0.3e-9           # first ck0 rising edge
LATENCY_PAIRS = 7      # pairs between a decision and its word's load


def clock(t, delay):
    return np.where(((t - delay) % PERIOD) < UI, VDD, 0.0)


def held(t, times, values, delay=150e-12):
    out = np.zeros_like(t)
    for when, value in zip(times, values):
        out[t >= when + delay] = VDD * value
    return out


def build(flip_decision=None, swap_layout=False, squeeze_eye=None, extra_fup=None, error_on_zero=()):
    sent = prbs7(lane.SETTLE_BITS + lane.CHECK_BITS + lane.TAIL_BITS)
    n_edges = int((T_ARRIVE + len(sent) * UI) / PERIOD) + 2
    t = np.arange(0, CK0 + n_edges * PERIOD, DT)

    # bit j occupies the CTLE output from ck2-aligned boundary b0 + j UI
    b0 = T_ARRIVE + 0.4e-9
    b0 = CK0 + 0.4e-9 + np.ceil((b0 - CK0 - 0.4e-9) / UI) * UI

    def bit_at(x):
        j = np.floor((x - b0) / UI).astype(int)
        ok = (j >= 0) & (j < len(sent))
        return np.where(ok, sent[np.clip(j, 0, len(sent) - 1)], 0), ok

    level = lambda x: np.where(bit_at(x)[1], np.where(bit_at(x)[0] == 1, 0.2, -0.2), 0.0)
    summer = level(t)
    ctle = np.interp(t, t, summer)

    even_edges = CK0 + PERIOD * np.arange(n_edges)
    odd_edges = even_edges + UI
    even_dec = (level(even_edges) > 0).astype(int)
    odd_dec = (level(odd_edges) > 0).astype(int)
    if flip_decision is not None:
        even_dec[flip_decision] ^= 1
    sample_e = level(even_edges)
    if squeeze_eye is not None:
        k = squeeze_eye
        summer = summer.copy()
        near = np.abs(t - even_edges[k]) < 2 * DT
        summer[near] = np.sign(sample_e[k]) * 0.05

    # pairs (even k, odd k) loaded into words of four pairs at every fourth ck0
    pairs_even = even_dec.copy()
    pairs_odd = odd_dec.copy()
    if swap_layout:
        pairs_even = np.roll(even_dec, -1)
    words, loads = [], []
    for m in range(n_edges // 4):
        load = even_edges[0] + (4 * m + 4 + LATENCY_PAIRS) * PERIOD
        first = 4 * m + 1
        if first + 4 > n_edges:
            break
        bits = []
        for k in range(first, first + 4):
            bits += [pairs_even[k], pairs_odd[k]]
        words.append(bits)
        loads.append(load)
    words = np.array(words)
    dout = [held(t, loads, words[:, i], delay=300e-12) for i in range(8)]
    errs = words[:, 0:8:2] & np.arange(len(words))[:, None] % 2
    for m in error_on_zero:
        # an error sample set beside a 0 bit of word m
        i = int(np.argmax(words[m, 0:8:2] == 0))
        assert words[m, 2 * i] == 0
        errs[m, i] = 1
    eout = [held(t, loads, errs[:, i], delay=300e-12) for i in range(4)]
    clk_word = np.where(((t - (loads[0] + 0.3e-9 + 3.2e-9)) % (4 * PERIOD)) < 2 * PERIOD, VDD, 0.0)

    wave = {
        "v(ck0)": clock(t, CK0), "v(ck2)": clock(t, CK0 + 0.4e-9), "v(ck4)": clock(t, CK0 + UI),
        "v(ck6)": clock(t, CK0 + 1.2e-9),
        "v(xlane.ctlep)-v(xlane.ctlen)": ctle,
        "v(xlane.sumep)-v(xlane.sumen)": summer, "v(xlane.sumop)-v(xlane.sumon)": level(t),
        "v(xlane.vctrl)": np.full_like(t, 0.9), "v(xlane.xcp.vc1)": np.full_like(t, 0.9),
        "v(xlane.up)": np.zeros_like(t), "v(xlane.dn)": np.zeros_like(t),
        "v(xlane.fup)": np.zeros_like(t), "v(xlane.fdn)": np.zeros_like(t),
        "v(xlane.d0q)": held(t, even_edges, even_dec), "v(xlane.d1q)": held(t, odd_edges, odd_dec),
        "v(xlane.erq)": np.zeros_like(t), "v(clk_word)": clk_word,
        "i(vdd)": np.full_like(t, -10e-3),
    }
    if extra_fup is not None:
        wave["v(xlane.fup)"] = np.where(np.abs(t - extra_fup) < 0.8e-9, VDD, 0.0)
    for i in range(8):
        wave[f"v(dout{i})"] = dout[i]
    for i in range(4):
        wave[f"v(eout{i})"] = eout[i]
    t_arrive = b0
    return t, wave, sent, t_arrive, even_edges


def test_lane_saves_every_waveform_it_measures():
    _, wave, _, _, _ = build(extra_fup=20e-9)
    assert set(wave) <= set(lane.SAVED)


def test_clean_lane_figures():
    t, wave, sent, t_arrive, _ = build()
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["bit_errors"] == 0
    assert fig["checked_bits"] == lane.CHECK_BITS
    assert fig["slicer_errors"] == 0
    assert fig["eye_height_mv"] == pytest.approx(400, abs=1)
    assert fig["word_layout_errors"] == 0
    assert fig["error_sample_violations"] == 0
    assert fig["fd_events"] == 0
    assert fig["ring_mhz"] == pytest.approx(625, rel=1e-3)
    assert fig["energy_pj_per_bit"] == pytest.approx(1.8 * 10e-3 * UI * 1e12, rel=1e-3)


def test_one_wrong_decision_is_one_error():
    t, wave, sent, t_arrive, edges = build()
    k = int(np.searchsorted(edges, t_arrive + 100 * UI))
    t, wave, sent, t_arrive, _ = build(flip_decision=k)
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["bit_errors"] == 1
    assert fig["slicer_errors"] == 1


def test_even_bits_in_odd_places_fail_the_layout():
    t, wave, sent, t_arrive, _ = build(swap_layout=True)
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["word_layout_errors"] > 20
    assert fig["bit_errors"] > 20


def test_eye_takes_the_worst_sample():
    t, wave, sent, t_arrive, edges = build()
    k = int(np.searchsorted(edges, t_arrive + 120 * UI))
    t, wave, sent, t_arrive, _ = build(squeeze_eye=k)
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["eye_even_mv"] == pytest.approx(250, abs=1)
    assert fig["eye_odd_mv"] == pytest.approx(400, abs=1)
    assert fig["eye_height_mv"] == pytest.approx(250, abs=1)


def test_fd_events_are_counted_in_the_check_window():
    t, wave, sent, t_arrive, _ = build(extra_fup=9.3e-9 + 120 * UI)
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["fd_events"] == 1


def test_missing_waveform_fails():
    t, wave, sent, t_arrive, _ = build()
    del wave["v(xlane.d1q)"]
    with pytest.raises(KeyError):
        lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)


def test_dead_lane_fails():
    t, wave, sent, t_arrive, _ = build()
    wave["v(ck0)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)


def test_error_sample_on_a_zero_is_counted_in_checked_words_only():
    t, wave, sent, t_arrive, _ = build()
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["error_sample_violations"] == 0
    # word 0 is loaded before any data; words 15 and 16 hold checked bits
    t, wave, sent, t_arrive, _ = build(error_on_zero=(0,))
    assert lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)[0]["error_sample_violations"] == 0
    t, wave, sent, t_arrive, _ = build(error_on_zero=(15,))
    assert lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)[0]["error_sample_violations"] == 1
    t, wave, sent, t_arrive, _ = build(error_on_zero=(0, 15, 16))
    assert lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)[0]["error_sample_violations"] == 2


def test_aperture_eye_takes_a_dip_after_the_edge():
    t, wave, sent, t_arrive, edges = build()
    k = int(np.searchsorted(edges, t_arrive + 120 * UI))
    summer = wave["v(xlane.sumep)-v(xlane.sumen)"].copy()
    dip = (t > edges[k] + 40e-12) & (t < edges[k] + 60e-12)
    summer[dip] *= 0.25
    wave["v(xlane.sumep)-v(xlane.sumen)"] = summer
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6, aperture_s=(-20e-12, 60e-12))
    assert fig["eye_edge_mv"] == pytest.approx(400, abs=1)
    assert fig["eye_aperture_mv"] == pytest.approx(250, abs=1)
    assert fig["eye_height_mv"] == fig["eye_aperture_mv"]
    assert fig["eye_dip_pct"] == pytest.approx(37.5, abs=0.5)
    assert fig["eye_kick_dip_pct"] == pytest.approx(37.5, abs=0.5)
    assert fig["eye_after_edge_mv"] == pytest.approx(250, abs=1)
    assert fig["eye_before_edge_mv"] == pytest.approx(400, abs=1)
    # a dip after the aperture does not count
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6, aperture_s=(-20e-12, 30e-12))
    assert fig["eye_aperture_mv"] == pytest.approx(400, abs=1)


@pytest.mark.parametrize("shift", [-40e-12, 25e-12])
def test_ck4_skew_against_half_a_period(shift):
    t, wave, sent, t_arrive, edges = build()
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["ck4_skew_ps"] == pytest.approx(0, abs=1)
    wave["v(ck4)"] = clock(t, CK0 + UI + shift)
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["ck4_skew_ps"] == pytest.approx(shift * 1e12, abs=1)


def test_a_dip_before_the_edge_is_no_kickback():
    t, wave, sent, t_arrive, edges = build()
    k = int(np.searchsorted(edges, t_arrive + 120 * UI))
    summer = wave["v(xlane.sumep)-v(xlane.sumen)"].copy()
    dip = (t > edges[k] - 60e-12) & (t < edges[k] - 40e-12)
    summer[dip] *= 0.5
    wave["v(xlane.sumep)-v(xlane.sumen)"] = summer
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6, aperture_s=(-60e-12, 20e-12))
    assert fig["eye_aperture_mv"] == pytest.approx(300, abs=1)
    assert fig["eye_dip_pct"] == pytest.approx(25, abs=0.5)
    assert fig["eye_before_edge_mv"] == pytest.approx(300, abs=1)
    assert fig["eye_after_edge_mv"] == pytest.approx(400, abs=1)
    assert fig["eye_kick_dip_pct"] == pytest.approx(0, abs=0.1)


def test_cursors_and_time_interval_error_of_a_clean_lane():
    t, wave, sent, t_arrive, _ = build()
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["summer_main_mv"] == pytest.approx(200, abs=0.5)
    assert fig["summer_post1_mv"] == pytest.approx(0, abs=0.5)
    assert fig["ctle_main_mv"] == pytest.approx(200, abs=0.5)
    # the synthetic clock's edges sit on the 5 ps grid, so one grid step is all the wander there is
    assert fig["tie_pp_ps"] <= DT * 1e12 + 0.1


def test_sampling_phase_against_the_first_peak_both_ways():
    t, wave, sent, t_arrive, _ = build()
    for shift, phase in ((0.0, 0.0), (-0.1e-9, 0.125), (0.1e-9, -0.125)):
        fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6, first_peak=t_arrive + 0.5 * UI + shift)
        assert fig["phase_ui"] == pytest.approx(phase, abs=0.01)


def _headers(monkeypatch, tmp_path):
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "c.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.spice"))


def test_deck_holds_a_negative_tap_until_the_data_arrive(monkeypatch, tmp_path):
    _headers(monkeypatch, tmp_path)
    start = {"band": 3, "tap": 2, "tap_sign": 0, "thr": 23}
    text = lane.deck(1.8, start, 0.8, None, 20e-9, 0.0, ["v(ck0)"], "x.txt", "t", tap_from_s=9e-9)
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith(("Vtap", "Vband"))}
    # -1 (magnitude 1, sign 1) before, +2 after
    assert lines["Vtap0"] == "Vtap0 tap0 0 pwl(0 1.8 9e-09 1.8 9.06e-09 0)"
    assert lines["Vtap1"] == "Vtap1 tap1 0 pwl(0 0 9e-09 0 9.06e-09 1.8)"
    assert lines["Vtap_sign"] == "Vtap_sign tap_sign 0 pwl(0 1.8 9e-09 1.8 9.06e-09 0)"
    assert lines["Vtap2"] == "Vtap2 tap2 0 0"
    # the idle run holds -1 throughout
    text = lane.deck(1.8, start, 0.8, None, 20e-9, 0.0, ["v(ck0)"], "x.txt", "t")
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith("Vtap")}
    assert lines["Vtap0"].startswith("Vtap0 tap0 0 pwl(0 1.8 4e-08 1.8")
    assert lines["Vtap_sign"].startswith("Vtap_sign tap_sign 0 pwl(0 1.8 4e-08 1.8")


def _ic_line(text):
    lines = [ln for ln in text.splitlines() if ln.startswith(".ic")]
    assert len(lines) == 1
    return lines[0]


def test_deck_holds_the_data_buffer_only_when_asked(monkeypatch, tmp_path):
    _headers(monkeypatch, tmp_path)
    start = {"band": 3, "tap": 2, "tap_sign": 0, "thr": 23}
    plain = _ic_line(lane.deck(1.8, start, 0.8, None, 20e-9, 0.0, ["v(ck0)"], "x.txt", "t"))
    assert plain == ".ic v(xlane.xvco.a1)=1.45 v(xlane.xcp.vc1)=0.8 v(xlane.vctrl)=0.8"
    low = _ic_line(lane.deck(1.8, start, 0.8, None, 20e-9, 0.0, ["v(ck0)"], "x.txt", "t", dbuf_hold=(0, 1)))
    assert low == plain + " v(xlane.dfd)=0 v(xlane.dfdb)=1.8"
    high = _ic_line(lane.deck(1.89, start, 0.8, None, 20e-9, 0.0, ["v(ck0)"], "x.txt", "t", dbuf_hold=(1, 0)))
    assert high.endswith(" v(xlane.dfd)=1.89 v(xlane.dfdb)=0")


def _idle_stub(failures, decks):
    """A stand-in for spice.run: the first failures runs find no operating point, the next writes a
    ring of 625 MHz (ck0, ck2 a quarter period later) at a steady 0.8 V."""
    def run(text, folder, name):
        decks.append(text)
        if len(decks) <= failures:
            raise lane.spice.OperatingPointError("no operating point (stand-in)")
        t = np.arange(lane.IDLE_SETTLE, lane.IDLE_SETTLE + 6 * PERIOD, 1e-12)
        rows = np.column_stack([t, clock(t, 0.1e-9), clock(t, 0.1e-9 + PERIOD / 4), np.full_like(t, 0.8)])
        np.savetxt(folder / "idle.txt", rows)
        return ""
    return run


@pytest.mark.parametrize("failures", [0, 1, 2])
def test_idle_run_tries_the_holds_in_order_at_the_handed_over_voltage(monkeypatch, tmp_path, failures):
    _headers(monkeypatch, tmp_path)
    decks = []
    monkeypatch.setattr(lane.spice, "run", _idle_stub(failures, decks))
    start = {"band": 3, "tap": 2, "tap_sign": 0, "thr": 23}
    hold, freq, ck2, vctrl_idle = lane.idle_run(tmp_path, 1.8, start, 0.8)
    assert hold == lane.DBUF_HOLDS[failures]
    assert len(decks) == failures + 1
    # every try holds C1 at the handed-over voltage
    assert all("v(xlane.xcp.vc1)=0.8 " in _ic_line(d) for d in decks)
    assert ("v(xlane.dfd)" in _ic_line(decks[-1])) == (failures > 0)
    assert freq == pytest.approx(625e6, rel=1e-3)
    assert vctrl_idle == pytest.approx(0.8)


def test_idle_run_fails_when_every_hold_fails(monkeypatch, tmp_path):
    _headers(monkeypatch, tmp_path)
    decks = []
    monkeypatch.setattr(lane.spice, "run", _idle_stub(len(lane.DBUF_HOLDS), decks))
    with pytest.raises(lane.spice.OperatingPointError):
        lane.idle_run(tmp_path, 1.8, {"band": 3, "tap": 2, "tap_sign": 0, "thr": 23}, 0.8)
    assert len(decks) == len(lane.DBUF_HOLDS)


# Checked decisions and the model's eye at the lane's instants

def checked_lane(ck4_shift=0.0, aperture_s=None):
    # the sampling edges sit half a grid step off the samples, where their crossings read exactly
    t, wave, sent, t_arrive, edges = build()
    wave["v(ck0)"] = clock(t, CK0 + DT / 2)
    wave["v(ck4)"] = clock(t, CK0 + UI + ck4_shift + DT / 2)
    first_peak = t_arrive + 0.5 * UI + DT / 2
    fig, checked = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6, aperture_s=aperture_s, first_peak=first_peak)
    return fig, checked, sent, first_peak, edges


def test_checked_decisions_are_the_checked_bits_on_their_edges():
    fig, checked, sent, _, edges = checked_lane()
    n = lane.CHECK_BITS
    assert len(checked.times_s) == len(checked.parity) == len(checked.sent_index) == n
    assert np.array_equal(checked.sent_index, np.arange(lane.SETTLE_BITS, lane.SETTLE_BITS + n))
    assert set(np.diff(checked.parity)) == {-1, 1}
    even = checked.times_s[checked.parity == 0]
    odd = checked.times_s[checked.parity == 1]
    assert np.min(np.abs(even[:, None] - edges[None, :]), axis=1).max() < DT
    assert np.min(np.abs(odd[:, None] - (edges[None, :] + UI)), axis=1).max() < DT
    assert np.array_equal(checked.offsets_s, [0.0])
    _, checked, _, _, _ = checked_lane(aperture_s=(-20e-12, 60e-12))
    assert len(checked.offsets_s) == lane.APERTURE_POINTS + 1
    assert checked.offsets_s.min() == pytest.approx(-20e-12) and checked.offsets_s.max() == pytest.approx(60e-12)
    assert 0.0 in checked.offsets_s


@pytest.mark.parametrize("shift", [-40e-12, 40e-12])
def test_bit_phases_move_the_odd_bits_with_ck4(shift):
    fig, checked, _, first_peak, _ = checked_lane(ck4_shift=shift)
    phases = lane.bit_phases(checked.times_s, checked.sent_index, first_peak)
    assert phases[checked.parity == 0] == pytest.approx(0.0, abs=1e-6)
    assert phases[checked.parity == 1] == pytest.approx(shift / UI, abs=1e-6)
    assert fig["phase_ui"] == pytest.approx(np.mean(phases), abs=1e-12)


def sloped_pulse(odd=True):
    """Main cursor 100 mV at the peak; the odd bit's rises 80 mV a UI, the even bit's is flat."""
    phases = [-0.5, 0.0, 0.5]
    flat = [[0.10] for _ in phases]
    rising = [[0.10 + 0.08 * p] for p in phases]
    return PulseResponse(phases_ui=phases, precursors=0, temp_c=27.0, vdd_v=1.8,
                         cursors_v=flat if odd else rising, cursors_odd_v=rising if odd else None)


@pytest.mark.parametrize("shift, instants_mv", [(-40e-12, 192.0), (40e-12, 200.0)])
def test_model_eye_at_the_lanes_instants(shift, instants_mv):
    fig, checked, sent, first_peak, _ = checked_lane(ck4_shift=shift)
    odd_share = np.mean(checked.parity == 1)
    model = lane.model_eyes(sloped_pulse(), 0.0, sent, checked, first_peak, fig["phase_ui"], fig["eye_aperture_mv"])
    assert fig["eye_aperture_mv"] == pytest.approx(400, abs=1)
    assert model["model_eye_instants_mv"] == pytest.approx(instants_mv, abs=1e-6)
    # one phase: the odd table at the mean phase, a share of the odd bits' shift
    one_phase = min(200.0, 200.0 + 160.0 * odd_share * shift / UI)
    assert model["model_eye_aperture_mv"] == pytest.approx(one_phase, abs=1e-6)
    assert model["eye_agreement_pct"] == pytest.approx(abs(instants_mv / fig["eye_aperture_mv"] - 1) * 100, abs=1e-6)
    assert model["eye_agreement_one_phase_pct"] == pytest.approx(abs(one_phase / fig["eye_aperture_mv"] - 1) * 100,
                                                                 abs=1e-6)


def test_model_eye_reads_each_summer_with_its_own_table():
    # ck4 40 ps early: on the odd table the odd bits lose 8 mV; read on the even (flat) table they would not
    fig, checked, sent, first_peak, _ = checked_lane(ck4_shift=-40e-12)
    right = lane.model_eyes(sloped_pulse(), 0.0, sent, checked, first_peak, fig["phase_ui"], 400.0)
    swapped = dataclasses.replace(checked, parity=1 - checked.parity)
    wrong = lane.model_eyes(sloped_pulse(), 0.0, sent, swapped, first_peak, fig["phase_ui"], 400.0)
    assert right["model_eye_instants_mv"] == pytest.approx(192.0, abs=1e-6)
    assert wrong["model_eye_instants_mv"] == pytest.approx(200.0, abs=1e-6)
    # one table for both summers: the even bits at 0 and the odd bits 0.05 UI early on the rising one
    alone = lane.model_eyes(sloped_pulse(odd=False), 0.0, sent, checked, first_peak, fig["phase_ui"], 400.0)
    assert alone["model_eye_instants_mv"] == pytest.approx(192.0, abs=1e-6)


def test_model_eye_takes_the_worst_aperture_offset_in_either_order():
    fig, checked, sent, first_peak, _ = checked_lane(ck4_shift=-40e-12, aperture_s=(-20e-12, 60e-12))
    model = lane.model_eyes(sloped_pulse(), 0.0, sent, checked, first_peak, fig["phase_ui"], 400.0)
    # the odd bits at -0.05 UI, then 0.025 UI earlier at the aperture's start
    assert model["model_eye_instants_mv"] == pytest.approx(188.0, abs=1e-6)
    backward = dataclasses.replace(checked, offsets_s=checked.offsets_s[::-1])
    again = lane.model_eyes(sloped_pulse(), 0.0, sent, backward, first_peak, fig["phase_ui"], 400.0)
    assert again["model_eye_instants_mv"] == model["model_eye_instants_mv"]


@pytest.mark.parametrize("change", [
    lambda c: dataclasses.replace(c, parity=c.parity[:-1]),
    lambda c: dataclasses.replace(c, times_s=c.times_s[:-1]),
    lambda c: dataclasses.replace(c, times_s=c.times_s[:0], parity=c.parity[:0], sent_index=c.sent_index[:0]),
    lambda c: dataclasses.replace(c, offsets_s=np.array([])),
    lambda c: dataclasses.replace(c, times_s=c.times_s + 1.2 * UI),
    lambda c: dataclasses.replace(c, sent_index=c.sent_index + 200),
])
def test_model_eye_refuses_garbled_decisions(change):
    fig, checked, sent, first_peak, _ = checked_lane()
    with pytest.raises(ValueError):
        lane.model_eyes(sloped_pulse(), 0.0, sent, change(checked), first_peak, fig["phase_ui"], 400.0)


# clock phases against ck0 and ck2, edges on the 5 ps grid

@pytest.mark.parametrize("lead, ck6_shift", [(60e-12, -5e-12), (-20e-12, 10e-12)])
def test_edge_lead_and_ck6_skew(lead, ck6_shift):
    t, wave, sent, t_arrive, _ = build()
    wave["v(ck2)"] = clock(t, CK0 + 0.4e-9 - lead)
    wave["v(ck6)"] = clock(t, CK0 + 1.2e-9 - lead + ck6_shift)
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)
    assert fig["edge_lead_ps"] == pytest.approx(lead * 1e12, abs=1)
    assert fig["ck6_skew_ps"] == pytest.approx(ck6_shift * 1e12, abs=1)
    # ck6's own lead on its three-quarter place: ck2's lead less ck6's lateness
    assert fig["edge_lead_ck6_ps"] == pytest.approx((lead - ck6_shift) * 1e12, abs=1)
    assert fig["ck4_skew_ps"] == pytest.approx(0, abs=1)


def test_clock_skew_known_answers_in_both_orders():
    ck0 = 1e-9 + PERIOD * np.arange(20)
    ck2 = ck0 + PERIOD / 4 - 60e-12
    assert lane.clock_skew(ck0, ck2, PERIOD / 4) == pytest.approx(-60e-12, abs=1e-15)
    # read the other way round, ck0 follows ck2 by three quarters of a period plus the lead
    assert lane.clock_skew(ck2, ck0, PERIOD / 4) == pytest.approx(PERIOD / 2 + 60e-12, abs=1e-15)
    assert lane.clock_skew(ck0, ck0 + PERIOD / 2 + 10e-12, PERIOD / 2) == pytest.approx(10e-12, abs=1e-15)
    assert lane.clock_skew(ck0, ck0 + PERIOD / 2 - 10e-12, PERIOD / 2) == pytest.approx(-10e-12, abs=1e-15)


def test_clock_skew_takes_the_mean_of_unequal_gaps():
    ck0 = 1e-9 + PERIOD * np.arange(4)
    ck4 = ck0 + PERIOD / 2 + np.array([-40e-12, 0.0, 20e-12, 0.0])
    assert lane.clock_skew(ck0, ck4, PERIOD / 2) == pytest.approx(-5e-12, abs=1e-15)


@pytest.mark.parametrize("leading, following", [
    ([], [1e-9, 2.6e-9]),
    ([1e-9], [1.8e-9]),
    ([1e-9, 2.6e-9], [1.8e-9, float("nan")]),
    ([2.6e-9, 1e-9], [1.8e-9, 3.4e-9]),
    ([5e-9, 6.6e-9], [1.8e-9, 3.4e-9]),
    # a missing edge leaves the next one more than a period on
    ([1e-9, 2.6e-9, 4.2e-9], [1.8e-9, 5.0e-9]),
])
def test_clock_skew_refuses_missing_or_garbled_edges(leading, following):
    with pytest.raises(ValueError):
        lane.clock_skew(leading, following, PERIOD / 2)


def test_missing_ck6_fails():
    t, wave, sent, t_arrive, _ = build()
    wave["v(ck6)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6)


@pytest.mark.parametrize("name, other", [("v(xlane.sumop)-v(xlane.sumon)", "even"),
                                         ("v(xlane.sumep)-v(xlane.sumen)", "odd")])
def test_each_summers_aperture_eye(name, other):
    t, wave, sent, t_arrive, edges = build()
    summer = wave[name].copy()
    odd = name.startswith("v(xlane.sumop")
    k = int(np.searchsorted(edges, t_arrive + 120 * UI))
    edge = edges[k] + (UI if odd else 0.0)
    dip = (t > edge + 40e-12) & (t < edge + 60e-12)
    summer[dip] *= 0.25
    wave[name] = summer
    fig, _ = lane.evaluate(t, wave, sent, VDD, t_arrive, 625e6, aperture_s=(-20e-12, 60e-12))
    hit = "odd" if other == "even" else "even"
    assert fig[f"eye_{hit}_aperture_mv"] == pytest.approx(250, abs=1)
    assert fig[f"eye_{other}_aperture_mv"] == pytest.approx(400, abs=1)
    assert fig["eye_aperture_mv"] == pytest.approx(250, abs=1)
