#!/usr/bin/env python3
"""Whole transistor lane: PRBS7 from the bench transmitter through the channel, pads to word.

Runs under signoff as the command bench `lane` (it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER) and prints its figures as name = number.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, measure, prbs, spice  # noqa: E402

UI = 800e-12
PERIOD = 2 * UI
SETTLE_BITS = 64
CHECK_BITS = 127
TAIL_BITS = 40
TX_SWING = 0.4          # each side, behind 50 ohm: 1.6 Vppd open, 800 mVppd into 100 ohm
TX_EDGE = 80e-12 / 0.6  # 20 to 80% in 80 ps with linear edges
TARGET_HZ = 0.5 / UI
# Estimated from the pump's 15 uA, Rz, C1 and the VCO's gain: the BBPD's proportional step alone
# moves the ring about 2%, and its integral path pulls 0.3% in about 13 bits, well inside the
# settling bits.
TUNE_TOLERANCE = 3e-3
# Where ngspice finds no operating point with the ring kicked and C1 held, a 1 mV step of the held
# voltage, 0.04% of frequency, gives Newton another start (a second resort: see the kick in deck())
OP_TRIES = 3
OP_STEP_V = 1e-3
KVCO_GUESS = 250e6
IDLE_SETTLE = 9.6e-9    # ring start-up from its kick: at tt its period is within 0.05% by 8 ns
DESER_LATENCY = 12e-9   # decision to word at clk_word, rough, for the alignment window
# The equalised data crossings lead the channel's pulse peak less half a UI by this much: the lane
# at tt measured its first crossings 0.21 UI ahead of ck2 without it.
EDGE_LEAD = 130e-12

# Start codes, chosen from the block benches at tt until the model and the logic hand them over
START_BAND = 3
START_VCTRL = 0.90
TAP_CODE = 16
THR_CODE = 24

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


def code_sources(name, value, bits, vdd):
    return "".join(f"V{name}{i} {name}{i} 0 {vdd if (value >> i) & 1 else 0}\n" for i in range(bits))


def deck(vdd, band, vctrl, tx_pwl, tstop, tstart, saved, out, title):
    ports = (["padp", "padn", "band0", "band1", "band2"] + [f"tap{i}" for i in range(6)]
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
    text.append(code_sources("band", band, 3, vdd))
    text.append(code_sources("tap", TAP_CODE, 6, vdd))
    text.append(code_sources("thr", THR_CODE, 6, vdd))
    text.append(f"Vpreset vc_preset 0 0\nVnarrow vc_narrow 0 0\nVfden fd_en 0 {vdd}\n")
    text.append("Xlane " + " ".join(ports) + " lane\n")
    for n in OUTPUTS:
        text.append(f"Cload_{n} {n} 0 10f\n")

    # One output of the ring's first stage is held high for the operating point, so the ring does not
    # rest at its metastable point. Holding both outputs (1.7 and 1.2 V) left ngspice without an
    # operating point at ff, -40 C, band 2 and 0.67 V by every stepping method; one held output
    # converged there by dynamic gmin stepping in 867 iterations.
    text.append(f".ic v(xlane.xvco.a1)=1.7 v(xlane.xcp.vc1)={vctrl:.6g} v(xlane.vctrl)={vctrl:.6g}\n")

    # KLU: the channel ladder makes the matrix large and sparse, and KLU runs it 2.6 times faster.
    # abstol 1 nA, three orders below the lane's microamp bias currents and the pump's 15 uA, took 18%
    # of the Newton iterations away on a 5 ns idle run at tt.
    text.append(f".options klu abstol=1e-9\n.tran 10p {tstop:.6g} {tstart:.6g} 20p\n.control\nrun\n")
    text.append(f"set wr_singlescale\nwrdata {out} " + " ".join(saved) + "\n.endc\n.end\n")
    return "".join(text)


def idle_run(folder, vdd, band, vctrl):
    """Lane with the transmitter idle, started afresh: the ring's frequency at this band and control
    voltage with the lane's own loads, and its ck2 edges after IDLE_SETTLE.

    The main run starts from the same state, so its ring keeps these edges until the data arrive.
    Where ngspice finds no operating point, the held voltage steps by OP_STEP_V, at most OP_TRIES
    times; the voltage that was run is returned.
    """
    tstop = IDLE_SETTLE + 6 * PERIOD
    for attempt in range(OP_TRIES):
        try:
            spice.run(deck(vdd, band, vctrl, None, tstop, IDLE_SETTLE, ["v(ck0)", "v(ck2)"], "idle.txt",
                           "lane, transmitter idle"), folder, "idle")
            break
        except spice.OperatingPointError:
            log(f"no operating point at band {band}, vctrl {vctrl:.4f} V")
            if attempt + 1 == OP_TRIES:
                raise
            vctrl += OP_STEP_V
    t, cols = spice.read_wrdata(folder / "idle.txt", 2)
    freq = measure.ring_frequency(t, cols[:, 0], min_periods=4)
    ck2 = measure.crossings(t, cols[:, 1], vdd / 2)
    if len(ck2) == 0:
        raise ValueError("no ck2 edge in the idle window")
    return vctrl, freq, ck2


def tune(folder, vdd, target):
    """Band and control voltage that put the ring within TUNE_TOLERANCE of target, measured on
    the idle lane (a secant search on vctrl, stepping the band at the ends of its range)."""
    band, vctrl = START_BAND, START_VCTRL
    history = []
    for attempt in range(8):
        vctrl, freq, ck2 = idle_run(folder, vdd, band, vctrl)
        history.append((band, vctrl, freq))
        log(f"idle run {attempt}: band {band} vctrl {vctrl:.4f} V ring {freq / 1e6:.3f} MHz")
        error = freq / target - 1
        if abs(error) < TUNE_TOLERANCE:
            return band, vctrl, freq, ck2
        same = [h for h in history if h[0] == band]
        if len(same) >= 2 and same[-1][1] != same[-2][1]:
            slope = (same[-1][2] - same[-2][2]) / (same[-1][1] - same[-2][1])
        else:
            slope = KVCO_GUESS
        if slope <= 0:
            raise ValueError(f"ring frequency does not rise with vctrl (slope {slope:g} Hz/V)")
        vctrl = vctrl + (target - freq) / slope
        if vctrl > 1.35:
            band, vctrl = band + 1, 0.9
        elif vctrl < 0.45:
            band, vctrl = band - 1, 0.9
        if not 0 <= band <= 7:
            raise ValueError(f"no band reaches {target / 1e6:.1f} MHz")
    raise ValueError(f"ring not within {TUNE_TOLERANCE:.1%} of {target / 1e6:.1f} MHz after {attempt + 1} runs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/runs/lane"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    phase_offset_ui = float(os.environ.get("LANE_PHASE_OFFSET_UI", "0"))
    freq_offset = float(os.environ.get("LANE_FREQ_OFFSET_PCT", "0")) / 100

    channel.write_subckt(folder / "channel.sp")
    flight = channel.flight_time(UI, edge=TX_EDGE)

    band, vctrl, ring_start, ck2 = tune(folder, vdd, TARGET_HZ * (1 + freq_offset))

    # the transmitter start that puts the first bit boundary on a settled ck2 edge, the first such
    # edge late enough for the transmitter to start at or after zero
    starts = ck2 - flight + EDGE_LEAD + phase_offset_ui * UI
    starts = starts[starts >= 0]
    if len(starts) == 0:
        raise ValueError("no ck2 edge in the idle window lets the transmitter start at or after zero")
    t_tx = starts[0]
    n_bits = SETTLE_BITS + CHECK_BITS + TAIL_BITS
    sent = prbs.prbs7(n_bits)
    tx = prbs.nrz_pwl(sent, UI, TX_EDGE, TX_SWING, start=t_tx, idle=0.0)
    t_arrive = t_tx + flight
    tstop = t_arrive + n_bits * UI
    log(f"band {band}, vctrl {vctrl:.4f} V, ring {ring_start / 1e6:.3f} MHz, transmitter starts at "
        f"{t_tx * 1e9:.3f} ns, first bit at the pads at {t_arrive * 1e9:.3f} ns, stop {tstop * 1e9:.1f} ns")

    spice.run(deck(vdd, band, vctrl, tx, tstop, 0.0, SAVED, "lane.txt", "lane, PRBS7 through the channel"),
              folder, "lane")
    t, cols = spice.read_wrdata(folder / "lane.txt", len(SAVED))
    wave = {name: cols[:, k] for k, name in enumerate(SAVED)}
    figures = evaluate(t, wave, sent, vdd, t_arrive, ring_start)
    figures["sim_bits"] = n_bits
    figures["band"] = band
    figures["vctrl_start_v"] = vctrl
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def evaluate(t, wave, sent, vdd, t_arrive, ring_start):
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

    # inner eye at each summer's sampling instants over the checked bits
    checked = (sent_index >= SETTLE_BITS) & (sent_index < SETTLE_BITS + CHECK_BITS)
    eyes = []
    for parity in (0, 1):
        pick = checked & (np.array([d[3] for d in decisions]) == parity)
        values = np.array([d[2] for d in decisions])[pick]
        eyes.append(measure.eye_height(values, sent[sent_index[pick]]) * 1e3)
    fig["eye_even_mv"], fig["eye_odd_mv"] = eyes
    fig["eye_height_mv"] = min(eyes)
    fig["slicer_errors"] = int(np.count_nonzero(bits[checked] != sent[sent_index[checked]]))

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

    # ring frequency while checking, against the start
    keep = (t >= settle_end) & (t <= check_end)
    fig["ring_mhz"] = measure.ring_frequency(t[keep], wave["v(ck0)"][keep]) / 1e6
    fig["ring_start_mhz"] = ring_start / 1e6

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
    return fig


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, FileNotFoundError, spice.SimulationError) as exc:
        log(f"lane: {exc}")
        sys.exit(1)
