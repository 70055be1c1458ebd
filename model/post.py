"""Figures from the raw data that the row benches write, for signoff's post step.

    python -m model.post ctle|rx_input|slicer|vco|vco_top|ring_reg|ring_reg_loop [folder]

The folder defaults to $SIGNOFF_DIR. Figures are printed as name = number; any missing or
unreadable input exits non-zero with the reason.
"""

import os
import sys
from pathlib import Path

from model import measure
from model.spice import read_wrdata


def ctle(folder):
    f, h = read_wrdata(folder / "ctle_ac.txt", 1)
    return {"boost_db": measure.boost_db(f, h[:, 0])}


def rx_input(folder):
    f, v = read_wrdata(folder / "rx_input_ac.txt", 1)
    return {"s11_max_db": measure.return_loss_db(f, v[:, 0])}


def slicer(folder):
    t, cols = read_wrdata(folder / "slicer_tran.txt", 3)
    offset = measure.slicer_offset(t, cols[:, 0], cols[:, 1], cols[:, 2])
    return {"offset_mv": offset * 1e3}


def settled_frequency(t, v):
    """Ring frequency from the fourth rising edge on, over at least one period."""
    edges = measure.crossings(t, v, measure.mid_level(v))
    if len(edges) < 4:
        raise ValueError(f"{len(edges)} rising edges, need at least 4")
    return measure.ring_frequency(t, v, start=0.5 * (edges[2] + edges[3]), min_periods=1)


TOP_FILE = "vco_b7_v1350.txt"


def vco(folder):
    def frequency(path):
        t, cols = read_wrdata(path, 2)
        return settled_frequency(t, cols[:, 0])

    return measure.vco_figures(measure.read_vco_folder(folder, frequency))


def vco_top(folder):
    """The highest band's frequency at the top of the control range, from the vco_top bench."""
    path = Path(folder) / TOP_FILE
    t, cols = read_wrdata(path, 1)
    try:
        return {"high_reach_mhz": settled_frequency(t, cols[:, 0]) / 1e6}
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from None


# the ring_reg bench's band and supply steps; band 0 holds from the second band edge to BAND_END_S
BAND_EDGES_S = (150e-9, 400e-9)
BAND_END_S = 650e-9
SUPPLY_EDGES_S = (800e-9, 950e-9, 1.1e-6)
SETTLED_WINDOW_S = 50e-9
RIPPLE_WINDOW_S = 5e-9

# its dropout sweeps: band 7 on 1.35 V and band 1 on 0.9 V, each at both temperature ends
DROPOUT_BANDS = (7, 1)
DROPOUT_TEMPS_C = (-40, 105)
LOWEST_SUPPLY_V = 1.71
# its start-up runs end in band 1 on 0.9 V, as the band 1 sweep
START_BAND = 1


def rail_sweep(folder, band, temp_c):
    vdd, cols = read_wrdata(folder / f"ring_reg_dc_b{band}_t{temp_c}.txt", 1)
    return vdd, cols[:, 0].real


def ring_reg(folder):
    t, cols = read_wrdata(folder / "ring_reg_tran.txt", 1)
    vring = cols[:, 0]
    step = measure.supply_steps(t, vring, SUPPLY_EDGES_S, SETTLED_WINDOW_S)
    band = t <= BAND_END_S
    peak, settle = measure.load_steps(t[band], vring[band], BAND_EDGES_S, SETTLED_WINDOW_S,
                                      RIPPLE_WINDOW_S)

    sweeps = {(b, c): rail_sweep(folder, b, c) for b in DROPOUT_BANDS for c in DROPOUT_TEMPS_C}
    margin, _ = measure.dropout_margin_mv(sweeps, LOWEST_SUPPLY_V)

    # the start-up runs end at the corner's supply, where the rail's span is read
    start = 0.0
    for temp in DROPOUT_TEMPS_C:
        ts, cols = read_wrdata(folder / f"ring_reg_start_t{temp}.txt", 3)
        supply = cols[:, 1].real
        start = max(start, measure.start_error_mv(ts, cols[:, 0].real, supply,
                                                  sweeps[START_BAND, temp], SETTLED_WINDOW_S))
    cold, hot = DROPOUT_TEMPS_C
    span = max(measure.rail_span_mv(sweeps[b, cold], sweeps[b, hot], supply[-1])
               for b in DROPOUT_BANDS)
    return {"line_step_mv": step * 1e3, "band_step_mv": peak * 1e3, "band_settle_ns": settle * 1e9,
            "dropout_margin_mv": margin, "vring_span_mv": span, "start_error_mv": start}


# the ring_reg_loop bench: band 0 below the low clamp and band 7 above the high clamp, each with a
# voltage run and a current run of Tian's probe
LOOP_BANDS = (0, 7)


def ring_reg_loop(folder):
    figures = {}
    for band in LOOP_BANDS:
        runs = {}
        for run, columns in (("v", 2), ("i", 1)):
            path = folder / f"ring_reg_loop_b{band}_{run}.txt"
            runs[run] = read_wrdata(path, columns)
            if runs[run][1].dtype.kind != "c":
                raise ValueError(f"{path}: real data, an AC run writes complex")
        freq, volts = runs["v"]
        freq_i, amps = runs["i"]
        if freq_i.shape != freq.shape or (abs(freq_i - freq) > 1e-6 * freq).any():
            raise ValueError(f"band {band}: the voltage and current runs' frequencies differ")
        try:
            margin, unity, dc = measure.loop_margin(freq, volts[:, 0], volts[:, 1], amps[:, 0])
        except ValueError as exc:
            raise ValueError(f"band {band}: {exc}") from None
        figures[band] = (margin, unity, dc)
    return {"phase_margin_deg": min(m for m, _, _ in figures.values()),
            **{f"phase_margin_band{b}_deg": figures[b][0] for b in LOOP_BANDS},
            **{f"unity_gain_band{b}_mhz": figures[b][1] / 1e6 for b in LOOP_BANDS},
            "dc_gain_db": min(d for _, _, d in figures.values())}


BENCHES = {"ctle": ctle, "rx_input": rx_input, "slicer": slicer, "vco": vco, "vco_top": vco_top,
           "ring_reg": ring_reg, "ring_reg_loop": ring_reg_loop}


def main(argv):
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python -m model.post {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](Path(folder))
    except (ValueError, FileNotFoundError) as exc:
        print(f"{argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
