#!/usr/bin/env python3
"""Whole transistor lane: PRBS7 from the bench transmitter through the channel, pads to word.

The lane starts from the band, codes and C1 voltage that the logic found on the model at the same
corner, so the bench first runs the block decks and the logic around the loop model.
"""

import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import bringup, model as model_bench  # noqa: E402
from model import channel, decks, eye, measure, prbs, spice  # noqa: E402
from model.params import EDGE_LEAD_S  # noqa: E402

UI = 800e-12
PERIOD = 2 * UI
SETTLE_BITS = 64
CHECK_BITS = 127
TAIL_BITS = 40
TX_SWING = 0.4          # each side, behind 50 ohm: 1.6 Vppd open, 800 mVppd into 100 ohm
TX_EDGE = 80e-12 / 0.6  # 20 to 80% in 80 ps with linear edges
# Holds of the data buffer's outputs (dfd, dfdb, as fractions of vdd) tried in turn for the operating
# point, None first. On the silent line the buffer rests in its linear range, both outputs near 1.43 V
# at ff, -40 C and 1.89 V, where every enable of the frequency detector's samplers is half on; there
# ngspice found no operating point at most control voltages tried near the hand-over. Held at
# opposite rails, the outputs are let go at the first time step (design failures, Lane, whole).
DBUF_HOLDS = (None, (0, 1), (1, 0))
IDLE_SETTLE = 9.6e-9    # ring start-up from its kick: at tt its period is within 0.05% by 8 ns
DESER_LATENCY = 12e-9   # decision to word at clk_word, rough, for the alignment window
# Until the data reach the pads the summers' inputs are exactly zero, and the schematic's perfectly
# matched slicers decide on numerical noise. With a zero or positive tap the DFE then rings (a
# decision of 1 makes the next a 0) and the BBPD pumps C1 by tens of mV before the first bit. The
# bench holds the tap at -1 code until the data arrive, so the DFE latches on the silent line.
HOLD_TAP = (1, 1)         # magnitude, sign (1: negative)
CODE_EDGE = 60e-12
APERTURE_POINTS = 28   # about 5 ps apart over the slicer's aperture

OUTPUTS = [f"dout{i}" for i in range(8)] + [f"eout{i}" for i in range(4)] + [
    "fact_up", "fact_dn", "clk_word", "clk_core", "vc_hi", "vc_lo"]

SAVED = ["v(ck0)", "v(ck2)", "v(ck4)", "v(ck6)",
         "v(xlane.ctlep)-v(xlane.ctlen)", "v(xlane.sumep)-v(xlane.sumen)",
         "v(xlane.sumop)-v(xlane.sumon)", "v(xlane.vctrl)", "v(xlane.xcp.vc1)",
         "v(xlane.up)", "v(xlane.dn)", "v(xlane.fup)", "v(xlane.fdn)",
         "v(xlane.d0q)", "v(xlane.d1q)", "v(xlane.erq)",
         ] + [f"v({n})" for n in OUTPUTS[:15]] + ["i(vdd)"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def code_sources(name, value, bits, vdd, before=None, switch_s=None):
    """Static code pins, or pins that hold the code before until switch_s and then value."""
    lines = []
    for i in range(bits):
        level = vdd if (value >> i) & 1 else 0
        if before is None or ((before >> i) & 1) == ((value >> i) & 1):
            first = level if before is None else (vdd if (before >> i) & 1 else 0)
            lines.append(f"V{name}{i} {name}{i} 0 {first}\n")
        else:
            first = 0 if level else vdd
            lines.append(f"V{name}{i} {name}{i} 0 pwl(0 {first} {switch_s:.6g} {first} "
                         f"{switch_s + CODE_EDGE:.6g} {level})\n")
    return "".join(lines)


def deck(vdd, start, vctrl, tx_pwl, tstop, tstart, saved, out, title, tap_from_s=None, dbuf_hold=None):
    """A lane deck. Until tap_from_s (for the whole run when None) the tap pins hold HOLD_TAP.

    dbuf_hold, an entry of DBUF_HOLDS, holds the data buffer's outputs for the operating point.
    """
    ports = (["padp", "padn", "band0", "band1", "band2"] + [f"tap{i}" for i in range(6)] + ["tap_sign"]
             + [f"thr{i}" for i in range(6)] + ["vc_preset", "vc_narrow", "fd_en"] + OUTPUTS[:16]
             + ["vc_hi", "vc_lo"] + [f"ck{i}" for i in range(8)] + ["vdd", "0"])
    text = [f"* {title}\n", spice.header_from_env(), f".include {ROOT}/circuits/lane.sp\n",
            ".include channel.sp\n", f"Vdd vdd 0 {vdd}\n"]
    for leg, sign in (("p", 1), ("n", -1)):
        if tx_pwl is None:
            text.append(f"Vtx{leg} tx{leg}s 0 0\n")
        else:
            t, v = tx_pwl
            pairs = " ".join(f"{a:.6g} {sign * b:.6g}" for a, b in zip(t, v))
            text.append(f"Vtx{leg} tx{leg}s 0 pwl({pairs})\n")
        text.append(f"Rtx{leg} tx{leg}s tx{leg} 50\n")
    text.append("Xch txp txn padp padn channel\n")
    text.append(code_sources("band", start["band"], 3, vdd))
    # tap magnitude and sign as one 7-bit code, the sign its top bit
    signed = start["tap"] | start["tap_sign"] << 6
    hold = HOLD_TAP[0] | HOLD_TAP[1] << 6
    switch_s = tap_from_s if tap_from_s is not None else 2 * tstop
    pins = code_sources("tap", signed, 7, vdd, before=hold, switch_s=switch_s)
    text.append(pins.replace("Vtap6 tap6 ", "Vtap_sign tap_sign "))
    text.append(code_sources("thr", start["thr"], 6, vdd))
    text.append(f"Vpreset vc_preset 0 0\nVnarrow vc_narrow 0 0\nVfden fd_en 0 {vdd}\n")
    text.append("Xlane " + " ".join(ports) + " lane\n")
    for n in OUTPUTS:
        text.append(f"Cload_{n} {n} 0 10f\n")

    # One output of the ring's first stage is held for the operating point, so the ring does not
    # rest at its metastable point. Holding both outputs (1.7 and 1.2 V) left ngspice without an
    # operating point at ff, -40 C, band 2 and 0.67 V by every stepping method; one held output
    # converged there by dynamic gmin stepping in 867 iterations. a1 is held at 1.45 V, below the
    # rail: at 1.7 V it drove current back through the loads into the rail, and the drawn ring then
    # ran 0.4% slow at ss for more than 30 ns, past the idle window. b1 held at 1.45 V instead left
    # no operating point at ff (band 1, 1.02 V).
    held = f".ic v(xlane.xvco.a1)=1.45 v(xlane.xcp.vc1)={vctrl:.6g} v(xlane.vctrl)={vctrl:.6g}"
    if dbuf_hold is not None:
        held += f" v(xlane.dfd)={dbuf_hold[0] * vdd:.6g} v(xlane.dfdb)={dbuf_hold[1] * vdd:.6g}"
    text.append(held + "\n")

    # KLU: the lane's matrix is large and sparse (with the channel's old RLGC ladder it ran 2.6 times
    # faster; it was not timed again with the rational fit).
    # abstol 1 nA, three orders below the lane's microamp bias currents and the pump's 15 uA, took 18%
    # of the Newton iterations away on a 5 ns idle run at tt.
    text.append(f".options klu abstol=1e-9\n.tran 10p {tstop:.6g} {tstart:.6g} 20p\n.control\nrun\n")
    text.append(f"set wr_singlescale\nwrdata {out} " + " ".join(saved) + "\n.endc\n.end\n")
    return "".join(text)


def idle_run(folder, vdd, start, vctrl):
    """Lane with the transmitter idle, started afresh: the ring's frequency at the handed-over band
    and control voltage with the lane's own loads, and its ck2 edges after IDLE_SETTLE.

    The main run starts from the same state, so its ring keeps these edges until the data arrive.
    Where ngspice finds no operating point, the next hold of DBUF_HOLDS is tried; the hold that
    was run is returned, for the main run to start from the same state.
    """
    tstop = IDLE_SETTLE + 6 * PERIOD
    for attempt, hold in enumerate(DBUF_HOLDS):
        try:
            spice.run(deck(vdd, start, vctrl, None, tstop, IDLE_SETTLE, ["v(ck0)", "v(ck2)", "v(xlane.vctrl)"],
                           "idle.txt", "lane, transmitter idle", dbuf_hold=hold), folder, "idle")
            break
        except spice.OperatingPointError:
            log(f"no operating point at band {start['band']}, vctrl {vctrl:.4f} V, data buffer held at {hold}")
            if attempt + 1 == len(DBUF_HOLDS):
                raise
    t, cols = spice.read_wrdata(folder / "idle.txt", 3)
    freq = measure.ring_frequency(t, cols[:, 0], min_periods=4)
    ck2 = measure.crossings(t, cols[:, 1], vdd / 2)
    if len(ck2) == 0:
        raise ValueError("no ck2 edge in the idle window")
    # With no data yet the slicers decide on a zero input, and the BBPD can pump while the ring is
    # measured, so the model's curve is read at the control voltage the ring actually had.
    return hold, freq, ck2, float(np.mean(cols[:, 2]))


def main():
    folder = bringup.run_folder("lane")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    phase_offset_ui = float(os.environ.get("LANE_PHASE_OFFSET_UI", "0"))
    vctrl_offset = float(os.environ.get("LANE_VCTRL_OFFSET_PCT", "0")) / 100

    # the logic's start on the model at this corner
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    params, params_json = bringup.corner_params(model_folder, critical=True,
                                                fd_errors=decks.FD_ERRORS_NOMINAL)
    record = bringup.closed_loop({"train": model_bench.TRAIN_SCENARIO}, params_json, model_folder)["train"]
    if record["track_time_us"] is None:
        raise ValueError("the logic never reached Track on the model, so there is no start to hand over")
    start = model_bench.handover(params, record)
    (folder / "handover.json").write_text(json.dumps(start, indent=1))
    log(f"handed over: band {start['band']}, tap {'-' if start['tap_sign'] else '+'}{start['tap']}, "
        f"thr {start['thr']}, C1 {start['vc1_v']:.4f} V, phase {start['phase_ui']:+.3f} UI")

    channel.write_subckt(folder / "channel.sp")
    flight = channel.flight_time(UI, edge=TX_EDGE)
    vctrl = start["vc1_v"] * (1 + vctrl_offset)
    dbuf_hold, ring_idle, ck2, vctrl_idle = idle_run(folder, vdd, start, vctrl)
    log(f"idle ring {ring_idle / 1e6:.3f} MHz, model {start['ring_hz'] / 1e6:.3f} MHz")

    # the transmitter start that puts the model's sampling phase of the first bit on a ck0 edge, half
    # a UI less the edges' lead before a settled ck2 edge, the first such edge late enough for a start
    # at or after zero
    ck0 = ck2 - 0.5 * UI + EDGE_LEAD_S
    starts = ck0 - params.summer_peak_delay_s - (start["phase_ui"] + phase_offset_ui) * UI
    starts = starts[starts >= 0]
    if len(starts) == 0:
        raise ValueError("no ck2 edge in the idle window lets the transmitter start at or after zero")
    t_tx = starts[0]
    n_bits = SETTLE_BITS + CHECK_BITS + TAIL_BITS
    sent = prbs.prbs7(n_bits)
    tx = prbs.nrz_pwl(sent, UI, TX_EDGE, TX_SWING, start=t_tx, idle=0.0)
    t_arrive = t_tx + flight
    tstop = t_arrive + n_bits * UI
    log(f"transmitter starts at {t_tx * 1e9:.3f} ns, first bit at the pads at {t_arrive * 1e9:.3f} ns, "
        f"stop {tstop * 1e9:.1f} ns")

    spice.run(deck(vdd, start, vctrl, tx, tstop, 0.0, SAVED, "lane.txt", "lane, PRBS7 through the channel",
                   tap_from_s=t_arrive, dbuf_hold=dbuf_hold), folder, "lane")
    t, cols = spice.read_wrdata(folder / "lane.txt", len(SAVED))
    wave = {name: cols[:, k] for k, name in enumerate(SAVED)}
    first_peak = t_tx + params.summer_peak_delay_s
    figures, checked = evaluate(t, wave, sent, vdd, t_arrive, ring_idle, aperture_s=params.aperture_s,
                                first_peak=first_peak)

    # the model's eye at the lane's tap, then its dither beside the lane's time-interval error
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    tap_v = eye.tap_value(start["tap"], start["tap_sign"], params.tap_step_v)
    figures.update(model_eyes(pulse, tap_v, sent, checked, first_peak, figures["phase_ui"],
                              figures["eye_aperture_mv"]))
    figures["tie_pp_ps"] = figures.pop("tie_pp_ps")
    figures["model_dither_pp_ps"] = start["dither_pp_ui"] * UI * 1e12
    figures["model_phase_ui"] = start["phase_ui"]

    figures["sim_bits"] = n_bits
    figures["band"] = start["band"]
    figures["tap_signed"] = -start["tap"] if start["tap_sign"] else start["tap"]
    figures["thr"] = start["thr"]
    figures["vctrl_start_v"] = vctrl
    figures["op_dbuf_hold"] = DBUF_HOLDS.index(dbuf_hold)  # 0: no hold was needed
    figures["vctrl_idle_v"] = vctrl_idle
    figures["ring_model_mhz"] = params.bands.freq(start["band"], vctrl_idle, params.temp_c, params.vdd_v) / 1e6
    figures["ring_model_error_pct"] = (figures["ring_model_mhz"] / figures["ring_start_mhz"] - 1) * 100
    bringup.print_figures(figures)


@dataclass
class CheckedBits:
    """The checked decisions: each one's sampling edge (s), summer (0 even, 1 odd) and the index of
    the sent bit it decided, with the offsets from the edge (s) over which the eye was read."""

    times_s: np.ndarray
    parity: np.ndarray
    sent_index: np.ndarray
    offsets_s: np.ndarray


def bit_phases(times_s, sent_index, first_peak):
    """Sampling phase of each decision (UI) against the even summer's peak of the bit it decided."""
    return (np.asarray(times_s) - first_peak - np.asarray(sent_index) * UI) / UI


def model_eyes(pulse, tap_v, sent, checked, first_peak, phase_ui, lane_eye_mv):
    """The model's noiseless eye against the lane's (lane_eye_mv), both at the lane's tap.

    The agreement reads the model at the lane's own sampling instants over the checked bits, each
    bit at its phase plus every aperture offset, by the lane's rule. The one-phase figures read it
    at the lane's mean phase over every PRBS7 pattern and the same span of offsets.
    """
    fig = {}
    phases = bit_phases(checked.times_s, checked.sent_index, first_peak)
    offsets = np.asarray(checked.offsets_s) / UI
    at_instants, _ = eye.eye_at_instants(pulse, tap_v, sent, checked.sent_index, checked.parity, phases,
                                         offsets)
    one_phase, _ = eye.eye_worst(pulse, tap_v, (phase_ui + offsets.min(), phase_ui + offsets.max()))
    edge = eye.eye_prbs7(pulse, tap_v, phase_ui)
    for parity in eye.parities(pulse):
        levels, bits = eye.pattern_levels(pulse, tap_v, phase_ui, parity=parity)
        fig[f"model_eye_{('even', 'odd')[parity]}_mv"] = measure.eye_height(levels, bits) * 1e3
    fig["model_eye_instants_mv"] = at_instants * 1e3
    fig["model_eye_aperture_mv"] = one_phase * 1e3
    fig["model_eye_edge_mv"] = edge * 1e3
    fig["model_eye_dip_pct"] = (1 - one_phase / edge) * 100
    fig["eye_agreement_pct"] = abs(at_instants * 1e3 / lane_eye_mv - 1) * 100
    fig["eye_agreement_one_phase_pct"] = abs(one_phase * 1e3 / lane_eye_mv - 1) * 100
    return fig


def clock_skew(leading, following, delay):
    """Mean time from each edge of leading to the next edge of following, less delay (s).

    Both are edge times in rising order, e.g. ck0's and ck4's rising edges. Every pair must lie
    within a clock period, so a missing edge fails rather than reading a period late.
    """
    leading = np.asarray(leading, dtype=float)
    following = np.asarray(following, dtype=float)
    if leading.ndim != 1 or following.ndim != 1 or len(leading) < 2 or len(following) < 2:
        raise ValueError("too few clock edges to measure a skew")
    if not (np.all(np.isfinite(leading)) and np.all(np.isfinite(following))):
        raise ValueError("a clock edge time is not finite")
    if np.any(np.diff(leading) <= 0) or np.any(np.diff(following) <= 0):
        raise ValueError("clock edge times must rise")
    led = leading[leading < following[-1]]
    if len(led) == 0:
        raise ValueError("no edge follows a leading edge")
    gaps = following[np.searchsorted(following, led, side="right")] - led
    if np.any(gaps >= PERIOD):
        raise ValueError(f"an edge follows its leading edge {gaps.max() * 1e12:.0f} ps later, beyond a period")
    return float(np.mean(gaps) - delay)


def evaluate(t, wave, sent, vdd, t_arrive, ring_start, aperture_s=None, first_peak=None):
    """Figures of a lane run and its checked decisions. aperture_s, a (start, end) window against
    each sampling edge, reads the eye as the worst over the slicer's aperture; first_peak, the time
    of the first sent bit's peak at the even summer, gives the sampling phase against it."""
    mid = vdd / 2
    settle_end = t_arrive + SETTLE_BITS * UI
    check_end = settle_end + CHECK_BITS * UI
    fig = {}

    # slicer decisions, even ones at ck0 and odd ones at ck4, in time order
    decisions = []
    for clock, q, summer, parity in (("v(ck0)", "v(xlane.d0q)", "v(xlane.sumep)-v(xlane.sumen)", 0),
                                     ("v(ck4)", "v(xlane.d1q)", "v(xlane.sumop)-v(xlane.sumon)", 1)):
        edges = measure.crossings(t, wave[clock], mid)
        edges = edges[edges + 0.5 * PERIOD < t[-1]]
        held = np.interp(edges + 0.5 * PERIOD, t, wave[q]) > mid
        sample = np.interp(edges, t, wave[summer])
        decisions += [(e, int(h), s, parity) for e, h, s in zip(edges, held, sample)]
    decisions.sort()
    while decisions and decisions[0][3] != 0:
        decisions.pop(0)
    times = np.array([d[0] for d in decisions])
    bits = np.array([d[1] for d in decisions])

    # slicers against the sent bits, in a window narrower than a PRBS period
    live = times > t_arrive + 4 * UI
    if not live.any():
        raise ValueError("no slicer decisions after the data arrived")
    expect = int(round((times[live][0] - t_arrive) / UI - 0.5))
    first_live = int(np.argmax(live))
    lag, _ = measure.align(bits[first_live:], sent, CHECK_BITS, lags=range(expect - 12, expect + 13))
    sent_index = np.arange(len(bits)) - first_live + lag

    # inner eye at each summer's sampling instants over the checked bits, and over the aperture
    checked = (sent_index >= SETTLE_BITS) & (sent_index < SETTLE_BITS + CHECK_BITS)
    parities = np.array([d[3] for d in decisions])
    summers = {0: wave["v(xlane.sumep)-v(xlane.sumen)"], 1: wave["v(xlane.sumop)-v(xlane.sumon)"]}
    offsets = np.unique(np.r_[0.0, np.linspace(*aperture_s, APERTURE_POINTS)]) if aperture_s else np.zeros(1)
    eyes = np.empty((len(offsets), 2))
    for parity in (0, 1):
        pick = checked & (parities == parity)
        for k, offset in enumerate(offsets):
            values = np.interp(times[pick] + offset, t, summers[parity])
            eyes[k, parity] = measure.eye_height(values, sent[sent_index[pick]]) * 1e3
    edge = int(np.argmin(np.abs(offsets)))
    fig["eye_even_mv"], fig["eye_odd_mv"] = eyes[edge]
    fig["eye_even_aperture_mv"], fig["eye_odd_aperture_mv"] = eyes.min(axis=0)
    fig["eye_edge_mv"] = eyes[edge].min()
    fig["eye_aperture_mv"] = eyes.min()
    fig["eye_height_mv"] = fig["eye_aperture_mv"]
    fig["eye_dip_pct"] = (1 - fig["eye_aperture_mv"] / fig["eye_edge_mv"]) * 100
    # the kickback lands after the edge, while the StrongARMs resolve; before it the eye falls with
    # the pulse's own slope, which the model's eye shows too
    after = offsets > 0
    fig["eye_after_edge_mv"] = eyes[after].min() if after.any() else fig["eye_edge_mv"]
    fig["eye_kick_dip_pct"] = max(0.0, (1 - fig["eye_after_edge_mv"] / fig["eye_edge_mv"]) * 100)
    before = offsets < 0
    fig["eye_before_edge_mv"] = eyes[before].min() if before.any() else fig["eye_edge_mv"]
    fig["slicer_errors"] = int(np.count_nonzero(bits[checked] != sent[sent_index[checked]]))

    # cursors on the current and three previous bits, at the summers (with the tap) and the CTLE
    first = sent_index[checked][0]
    if not np.array_equal(sent_index[checked], np.arange(first, first + np.count_nonzero(checked))) or first < 3:
        raise ValueError("the checked decisions are not one unbroken run of bits")
    history = sent[first - 3:first + np.count_nonzero(checked)]
    samples = np.array([d[2] for d in decisions])[checked]
    ctle = np.interp(times[checked], t, wave["v(xlane.ctlep)-v(xlane.ctlen)"])
    for name, values in (("summer", samples), ("ctle", ctle)):
        cursors, _ = measure.fit_cursors(values, history)
        fig[f"{name}_main_mv"], fig[f"{name}_post1_mv"] = cursors[0] * 1e3, cursors[1] * 1e3
        fig[f"{name}_post2_mv"] = cursors[2] * 1e3
    if first_peak is not None:
        fig["phase_ui"] = float(np.mean(bit_phases(times[checked], sent_index[checked], first_peak)))

    # deserialised words against the slicer decisions, in a window narrower than a PRBS period
    lines = [wave[f"v(dout{i})"] for i in range(8)]
    edges, words = measure.sample_words(t, wave["v(clk_word)"], lines)
    word_bits = measure.words_to_bits(words)
    newest = np.searchsorted(times, edges[0] - DESER_LATENCY) - 1
    expect = newest - 7
    window = range(expect - 16, expect + 17)
    lag_s, _ = measure.align(word_bits, bits, CHECK_BITS, lags=window)

    # word layout: dout0 must be an even (D0) decision
    _, fig["word_layout_errors"] = measure.align(word_bits, bits, CHECK_BITS, lags=window, parity=0)

    # the word stream against the sent bits
    lag_w = lag_s - first_live + lag
    lag_w, _ = measure.align(word_bits, sent, CHECK_BITS, lags=range(lag_w - 4, lag_w + 5))
    fig["bit_errors"], fig["checked_bits"] = measure.count_errors(word_bits, sent, lag_w,
                                                                  SETTLE_BITS, CHECK_BITS)

    err_lines = [wave[f"v(eout{i})"] for i in range(4)]
    _, err_words = measure.sample_words(t, wave["v(clk_word)"], err_lines)
    # an error sample set on a 0 bit, over the words that hold checked bits (the first words carry
    # the deserialiser's start-up state, from before any data)
    first_sent = 8 * np.arange(len(words)) + lag_w
    in_window = ((first_sent + 7 >= SETTLE_BITS) & (first_sent < SETTLE_BITS + CHECK_BITS))
    violations = err_words & (1 - words[:, 0:8:2])
    fig["error_sample_violations"] = int(np.count_nonzero(violations[in_window]))

    # frequency detector activity and phase detector balance
    in_check = lambda x: x[(x >= settle_end) & (x <= check_end)]
    fig["fd_events"] = sum(len(in_check(measure.crossings(t, wave[n], mid)))
                           for n in ("v(xlane.fup)", "v(xlane.fdn)"))
    grid = np.linspace(settle_end - 16 * UI, settle_end, 1601)
    for name, node in (("bbpd_up_ui", "v(xlane.up)"), ("bbpd_dn_ui", "v(xlane.dn)")):
        high = np.interp(grid, t, wave[node]) > mid
        fig[name] = float(np.mean(high) * 16)

    # ring frequency while checking, against the start, and its time-interval error
    keep = (t >= settle_end) & (t <= check_end)
    fig["ring_mhz"] = measure.ring_frequency(t[keep], wave["v(ck0)"][keep]) / 1e6
    fig["ring_start_mhz"] = ring_start / 1e6
    ck0 = measure.crossings(t[keep], wave["v(ck0)"][keep], mid)
    fig["tie_pp_ps"], fig["tie_rms_ps"] = (x * 1e12 for x in measure.time_interval_error(ck0, PERIOD))

    # sampling phases against ck0 and ck2 while checking
    ck = {name: measure.crossings(t[keep], wave[f"v({name})"][keep], mid) for name in ("ck2", "ck4", "ck6")}
    fig["ck4_skew_ps"] = clock_skew(ck0, ck["ck4"], PERIOD / 2) * 1e12
    fig["ck6_skew_ps"] = clock_skew(ck["ck2"], ck["ck6"], PERIOD / 2) * 1e12
    fig["edge_lead_ps"] = -clock_skew(ck0, ck["ck2"], PERIOD / 4) * 1e12
    fig["edge_lead_ck6_ps"] = -clock_skew(ck0, ck["ck6"], 3 * PERIOD / 4) * 1e12

    # phase of the first data crossings at the CTLE output against ck2 and ck6
    crossings = np.sort(np.concatenate([
        measure.crossings(t, wave["v(xlane.ctlep)-v(xlane.ctlen)"], 0.0, rising=r) for r in (True, False)]))
    crossings = crossings[crossings > t_arrive][:4]
    sample_edges = np.sort(np.concatenate([measure.crossings(t, wave[c], mid) for c in ("v(ck2)", "v(ck6)")]))
    if len(crossings):
        nearest = [sample_edges[np.argmin(np.abs(sample_edges - c))] for c in crossings]
        fig["start_phase_ui"] = float(np.mean((crossings - np.array(nearest)) / UI))

    # supply energy over the checked bits
    fig["energy_pj_per_bit"] = measure.energy_per_bit(t, -wave["i(vdd)"], vdd, settle_end, check_end,
                                                      CHECK_BITS) * 1e12
    return fig, CheckedBits(times[checked], parities[checked], sent_index[checked], offsets)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, FileNotFoundError, spice.SimulationError) as exc:
        log(f"lane: {exc}")
        sys.exit(1)
