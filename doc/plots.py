"""Plots for the datasheet.

    python doc/plots.py channel doc/channel_loss.png
    python doc/plots.py eye RUN_FOLDER doc/eye_tt.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import channel, spice  # noqa: E402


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
    ax.set_xlabel("time from the sampling clock (ps)")
    ax.set_ylabel("summer output (mV, differential)")
    ax.set_title("Summer outputs, transistor lane, tt")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "channel":
        channel_plot(sys.argv[2])
    elif len(sys.argv) >= 4 and sys.argv[1] == "eye":
        eye_plot(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
