"""Plots for the datasheet.

    python doc/plots.py channel doc/channel_loss.png
    python doc/plots.py eye RUN_FOLDER doc/eye_tt.png
    python doc/plots.py bathtub RUN_FOLDER OUT RJ_PS
    python doc/plots.py training RUN_FOLDER doc/training_tt.png
"""

import json

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import channel, eye, spice  # noqa: E402
from model.params import LaneParams  # noqa: E402


def channel_plot(out):
    f = np.geomspace(10e6, 5e9, 300)
    loss = channel.loss_db(f)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogx(f / 1e9, -loss)
    ax.axvline(0.625, color="grey", lw=0.8, ls="--")
    ax.annotate(f"{-channel.loss_db(625e6)[0]:.1f} dB at 625 MHz", (0.625, -14), (0.05, -30),
                arrowprops={"arrowstyle": "->"})
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title("Host channel, scikit-rf model")
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


def eye_plot(folder, out, ui=800e-12):
    from benches.lane import SAVED
    t, cols = spice.read_wrdata(Path(folder) / "lane.txt", len(SAVED))
    wave = {name: cols[:, k] for k, name in enumerate(SAVED)}
    ck0 = wave["v(ck0)"]
    mid = 0.5 * (ck0.min() + ck0.max())
    from model import measure
    edges = measure.crossings(t, ck0, mid)
    edges = edges[len(edges) // 3:-4]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=80)
    for name, colour in (("v(xlane.sumep)-v(xlane.sumen)", "C0"), ("v(xlane.sumop)-v(xlane.sumon)", "C1")):
        offset = 0 if "sume" in name else ui
        for e in edges:
            keep = (t >= e + offset - ui) & (t <= e + offset + ui)
            ax.plot((t[keep] - e - offset) * 1e12, wave[name][keep] * 1e3, color=colour, lw=0.3, alpha=0.5)
    ax.axvline(0, color="grey", lw=0.8, ls="--")
    params = Path(folder) / "model" / "params.json"
    if params.is_file():
        aperture = json.loads(params.read_text()).get("aperture_s")
        if aperture:
            ax.axvspan(aperture[0] * 1e12, aperture[1] * 1e12, color="grey", alpha=0.15, lw=0)
    ax.set_xlabel("time from the sampling clock (ps)")
    ax.set_ylabel("summer output (mV, differential)")
    ax.set_title("Summer outputs, transistor lane, tt")
    fig.tight_layout()
    fig.savefig(out)


def two_figures(x):
    """x at two significant figures, without an exponent (8.0, 160)."""
    text = np.format_float_positional(x, precision=2, unique=False, fractional=False, trim="k")
    return text.rstrip(".")


def bathtub_plot(folder, out, rj_ps, ui=eye.UI_S):
    """Model bathtub of a run at its corner's own temperature and supply, from crossing to crossing
    around the loop's sampling instant, with the front end's noise alone and with the stated jitter.

    The run folder's params.json (or model/params.json in a lane run) gives the pulse and the noise,
    and its handover.json the trained tap, the sampling phase and the loop's dither.
    """
    folder = Path(folder)
    params_path = folder / "params.json"
    if not params_path.is_file():
        params_path = folder / "model" / "params.json"
    params = LaneParams.from_json(params_path)
    start = json.loads((folder / "handover.json").read_text())
    pulse = params.pulse_at(params.temp_c, params.vdd_v)
    tap_v = eye.tap_value(start["tap"], start["tap_sign"], params.tap_step_v)
    phase = start["phase_ui"]
    dither_ps = start["dither_pp_ui"] * ui * 1e12
    jitter = eye.Jitter(random_rms_ui=rj_ps * 1e-12 / ui, dither_pp_ui=start["dither_pp_ui"])
    left, right = eye.data_crossings(pulse, tap_v, phase)

    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    noise = f"noise {two_figures(params.noise_v_rms * 1e3)} mV rms"
    for label, assumed in ((noise, eye.NO_JITTER),
                           (f"and jitter {two_figures(rj_ps)} ps rms + {two_figures(dither_ps)} ps pp", jitter)):
        tub = eye.bathtub(pulse, tap_v, params.noise_v_rms, assumed, span_ui=(left, right))
        opening = tub.opening_ui(-12) * ui * 1e12
        ax.plot((tub.phases_ui - phase) * ui * 1e12, tub.log10_ber, label=f"{label}: {opening:.0f} ps")
    ax.axhline(-12, color="grey", lw=0.8, ls="--")
    ax.axvline(0, color="grey", lw=0.8)
    ax.set_xlim((left - phase) * ui * 1e12, (right - phase) * ui * 1e12)
    ax.set_ylim(eye.LOG10_FLOOR - 1, 0.5)
    ax.set_xlabel("sampling phase from the loop's sampling instant (ps)")
    ax.set_ylabel("log10 BER (floored at -30)")
    sign = "-" if start["tap_sign"] else "+"
    ax.set_title(f"Model bathtub, {params.corner}, tap {sign}{start['tap']}, opening at 1e-12", fontsize=9)
    ax.legend(fontsize=7, loc="center", bbox_to_anchor=(0.5, 0.38))
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


def training_plot(folder, out):
    """Tap, threshold and C1 against time in the model bench's training run (train.json)."""
    record = json.loads((Path(folder) / "train.json").read_text())
    trace = record["trace"]
    t = np.asarray(trace["time_us"])
    fig, axes = plt.subplots(3, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    axes[0].step(t, trace["tap"], where="post")
    axes[0].set_ylabel("tap (code)")
    axes[1].step(t, trace["thr"], where="post")
    axes[1].set_ylabel("threshold (code)")
    axes[2].plot(t, trace["vc1_v"])
    axes[2].set_ylabel("C1 (V)")
    axes[2].set_xlabel("time (us)")
    for ax in axes:
        ax.grid(True, lw=0.3)
        for name, when in (("lock", record["lock_time_us"]), ("track", record["track_time_us"])):
            if when is not None:
                ax.axvline(when, color="grey", lw=0.8, ls="--")
    axes[0].set_title("Model bench: search, lock and training, logic in closed loop", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "channel":
        channel_plot(sys.argv[2])
    elif len(sys.argv) >= 4 and sys.argv[1] == "eye":
        eye_plot(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 5 and sys.argv[1] == "bathtub":
        bathtub_plot(sys.argv[2], sys.argv[3], float(sys.argv[4]))
    elif len(sys.argv) >= 4 and sys.argv[1] == "training":
        training_plot(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
