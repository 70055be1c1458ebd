import numpy as np
import pytest

from model import post


def kicked_ring(freq, periods=7, short=(0.3, 0.05, 0.01), step=2e-12):
    """ck0 of a ring that starts low, with its first periods short by the given fractions."""
    lengths = [(1 - s) / freq for s in short] + [1 / freq] * (periods - len(short))
    edges = np.concatenate([[0.4 / freq], 0.4 / freq + np.cumsum(lengths)])
    t = np.arange(0, edges[-1] + 0.3 / freq, step)
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, len(lengths) - 1)
    phase = (t - edges[k]) / np.array(lengths)[k]
    v = np.where((t >= edges[0]) & (phase < 0.5), 1.8, 0.0)
    return t, v


def write_point(folder, band, mv, freq, **kwargs):
    t, v = kicked_ring(freq, **kwargs)
    np.savetxt(folder / f"vco_b{band}_v{mv}.txt", np.c_[t, v, 1.8 - v])


def test_settled_frequency_skips_the_short_periods_after_the_kick():
    t, v = kicked_ring(600e6)
    assert post.settled_frequency(t, v) == pytest.approx(600e6, rel=1e-4)


def test_settled_frequency_refuses_a_ring_with_too_few_periods():
    t, v = kicked_ring(600e6, periods=4)
    with pytest.raises(ValueError):
        post.settled_frequency(t, v)
    with pytest.raises(ValueError):
        post.settled_frequency(t, np.zeros_like(t))


def test_vco_figures_from_a_folder(tmp_path, capsys):
    for band, mhz in ((0, (500, 600)), (1, (580, 700))):
        for mv, f in zip((450, 1350), mhz):
            write_point(tmp_path, band, mv, f * 1e6)
    assert post.main(["vco", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["low_reach_mhz"]) == pytest.approx(500, rel=1e-4)
    assert float(figures["high_reach_mhz"]) == pytest.approx(700, rel=1e-4)
    assert float(figures["overlap_mhz"]) == pytest.approx(20, abs=0.1)


def test_vco_fails_on_a_short_run_or_a_hole(tmp_path):
    for band in (0, 1):
        for mv in (450, 1350):
            write_point(tmp_path, band, mv, (500 + 100 * band + 0.1 * mv) * 1e6)
    write_point(tmp_path, 1, 1350, 700e6, periods=4)
    assert post.main(["vco", str(tmp_path)]) == 1
    (tmp_path / "vco_b1_v1350.txt").unlink()
    assert post.main(["vco", str(tmp_path)]) == 1


def test_ring_reg_figures_from_a_folder(tmp_path, capsys):
    t = np.arange(0, 1.65e-6, 0.1e-9)
    v = np.full_like(t, 1.5)
    v[(t >= 350e-9) & (t < 600e-9)] = 1.49
    # band 3 from 850 ns, 5 mV above band 0, then the supply steps
    v[t >= 850e-9] = 1.505
    v[(t >= 1.05e-6) & (t < 1.25e-6)] = 1.508
    v[t >= 1.45e-6] = 1.501
    np.savetxt(tmp_path / "ring_reg_tran.txt", np.c_[t, v])
    assert post.main(["ring_reg", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["line_step_mv"]) == pytest.approx(4.0, abs=0.05)
    assert float(figures["band_step_mv"]) == pytest.approx(10.0, abs=0.05)
    # an ideal step through the 5 ns average comes within 1 mV of 10 mV 2 ns after the edge
    assert float(figures["band_settle_ns"]) == pytest.approx(2.0, abs=0.5)


def test_ring_reg_fails_on_a_missing_or_short_waveform(tmp_path):
    assert post.main(["ring_reg", str(tmp_path)]) == 1
    t = np.arange(0, 0.8e-6, 0.1e-9)
    np.savetxt(tmp_path / "ring_reg_tran.txt", np.c_[t, np.full_like(t, 1.5)])
    assert post.main(["ring_reg", str(tmp_path)]) == 1
