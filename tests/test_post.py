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


def test_vco_top_reads_band_7_at_the_top(tmp_path, capsys):
    t, v = kicked_ring(731e6, periods=9)
    np.savetxt(tmp_path / "vco_b7_v1350.txt", np.c_[t, v])
    assert post.main(["vco_top", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["high_reach_mhz"]) == pytest.approx(731, rel=1e-4)


def test_vco_top_fails_on_a_short_run_a_garbled_or_a_missing_file(tmp_path):
    assert post.main(["vco_top", str(tmp_path)]) == 1
    t, v = kicked_ring(731e6, periods=3)
    np.savetxt(tmp_path / "vco_b7_v1350.txt", np.c_[t, v])
    assert post.main(["vco_top", str(tmp_path)]) == 1
    (tmp_path / "vco_b7_v1350.txt").write_text("1.0 0.0\nnot a number\n")
    assert post.main(["vco_top", str(tmp_path)]) == 1


def kneed(vdd, level):
    return vdd - 0.15 - 0.01 * np.logaddexp(0, (vdd - 0.15 - level) / 0.01)


def write_rail(folder, levels=None, supply=1.71):
    """The bench's transient, its four dropout sweeps and its two start-up runs; levels sets each
    sweep's rail, and the start-up runs end at supply on the band 1 sweep's level."""
    t = np.arange(0, 1.25e-6, 0.1e-9)
    v = np.full_like(t, 1.5)
    v[(t >= 150e-9) & (t < 400e-9)] = 1.49
    # band 3 from 650 ns, 5 mV above band 0, then the supply steps
    v[t >= 650e-9] = 1.505
    v[(t >= 800e-9) & (t < 950e-9)] = 1.508
    v[t >= 1.1e-6] = 1.501
    np.savetxt(folder / "ring_reg_tran.txt", np.c_[t, v])
    levels = levels or {}
    vdd = np.arange(1.89, 1.5099, -0.02)
    for band in post.DROPOUT_BANDS:
        for temp in post.DROPOUT_TEMPS_C:
            level = levels.get((band, temp), 1.5)
            np.savetxt(folder / f"ring_reg_dc_b{band}_t{temp}.txt", np.c_[vdd, kneed(vdd, level)])
    ts = np.arange(0, 1.2e-6, 0.1e-9)
    ramp = np.clip(ts / 1e-6, 0, 1) * supply
    for temp in post.DROPOUT_TEMPS_C:
        settled = kneed(supply, levels.get((post.START_BAND, temp), 1.5))
        rail = np.where(ts > 1.05e-6, settled, 0.5)
        np.savetxt(folder / f"ring_reg_start_t{temp}.txt", np.c_[ts, rail, ramp, np.full_like(ts, 1.14)])


def test_ring_reg_figures_from_a_folder(tmp_path, capsys):
    write_rail(tmp_path, {(1, 105): 1.53, (7, -40): 1.49})
    assert post.main(["ring_reg", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["line_step_mv"]) == pytest.approx(4.0, abs=0.05)
    assert float(figures["band_step_mv"]) == pytest.approx(10.0, abs=0.05)
    # an ideal step through the 5 ns average comes within 1 mV of 10 mV 2 ns after the edge
    assert float(figures["band_settle_ns"]) == pytest.approx(2.0, abs=0.5)
    # the highest rail crosses 0.25 at 1.53 + 0.15 + 0.011 V
    assert float(figures["dropout_margin_mv"]) == pytest.approx(1000 * (1.71 - 1.6910), abs=4)
    # band 1 sits 30 mV apart from -40 to 105 C, and both start-up runs come up on the sweep
    assert float(figures["vring_span_mv"]) == pytest.approx(30, abs=1)
    assert float(figures["start_error_mv"]) == pytest.approx(0, abs=0.05)


def test_ring_reg_reads_a_stuck_start(tmp_path, capsys):
    write_rail(tmp_path)
    start = tmp_path / "ring_reg_start_t-40.txt"
    data = np.loadtxt(start)
    data[:, 1] = 0.4
    np.savetxt(start, data)
    assert post.main(["ring_reg", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["start_error_mv"]) > 1000
    start.unlink()
    assert post.main(["ring_reg", str(tmp_path)]) == 1


def test_ring_reg_reads_a_rail_in_dropout_as_negative(tmp_path, capsys):
    write_rail(tmp_path, {(7, 105): 1.60})
    assert post.main(["ring_reg", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dropout_margin_mv"]) == pytest.approx(1000 * (1.71 - 1.7610), abs=4)


def test_ring_reg_fails_on_a_missing_or_short_waveform(tmp_path):
    assert post.main(["ring_reg", str(tmp_path)]) == 1
    write_rail(tmp_path)
    t = np.arange(0, 0.8e-6, 0.1e-9)
    np.savetxt(tmp_path / "ring_reg_tran.txt", np.c_[t, np.full_like(t, 1.5)])
    assert post.main(["ring_reg", str(tmp_path)]) == 1


def test_ring_reg_fails_on_a_missing_garbled_or_flat_sweep(tmp_path):
    write_rail(tmp_path)
    assert post.main(["ring_reg", str(tmp_path)]) == 0
    sweep = tmp_path / "ring_reg_dc_b1_t-40.txt"
    sweep.write_text("1.89 1.5\n1.87 oops\n")
    assert post.main(["ring_reg", str(tmp_path)]) == 1
    sweep.unlink()
    assert post.main(["ring_reg", str(tmp_path)]) == 1
    # a rail that never leaves regulation over the sweep gives no crossing
    vdd = np.arange(1.89, 1.5099, -0.02)
    np.savetxt(sweep, np.c_[vdd, 1.4 + 0.01 * vdd])
    assert post.main(["ring_reg", str(tmp_path)]) == 1


LOOP_FREQ = np.geomspace(1e3, 1e10, 141)


def write_loop(folder, band, second_pole, dc=25.0, gate_f=200e-15, source_ohm=24e3):
    """Tian's two runs on a two-pole loop, broken between a divider and a gate, as the bench writes them."""
    loop = dc / ((1 + 1j * LOOP_FREQ / 300e3) * (1 + 1j * LOOP_FREQ / second_pole))
    ratio = 2j * np.pi * LOOP_FREQ * gate_f * source_ohm
    open_gain = -loop * (1 + ratio)
    v_forward = 1 / (open_gain - ratio - 1)
    i_forward = ratio / (ratio + 1 - open_gain)
    columns = [LOOP_FREQ]
    for v in (v_forward + 1, v_forward):
        columns += [v.real, v.imag]
    np.savetxt(folder / f"ring_reg_loop_b{band}_v.txt", np.column_stack(columns))
    np.savetxt(folder / f"ring_reg_loop_b{band}_i.txt", np.c_[LOOP_FREQ, i_forward.real, i_forward.imag])


# phase margins of the loop above with its second pole at 20 and at 10 MHz
MARGIN_20MHZ = 72.97
MARGIN_10MHZ = 60.38


def loop_figures(capsys):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in capsys.readouterr().out.splitlines())}


@pytest.mark.parametrize("poles", [(20e6, 10e6), (10e6, 20e6)])
def test_ring_reg_loop_takes_the_worse_load(tmp_path, capsys, poles):
    write_loop(tmp_path, 0, poles[0])
    write_loop(tmp_path, 7, poles[1])
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 0
    figures = loop_figures(capsys)
    margins = {20e6: MARGIN_20MHZ, 10e6: MARGIN_10MHZ}
    for band, pole in zip((0, 7), poles):
        assert figures[f"phase_margin_band{band}_deg"] == pytest.approx(margins[pole], abs=1)
    assert figures["phase_margin_deg"] == pytest.approx(MARGIN_10MHZ, abs=1)
    assert figures["phase_margin_deg"] == min(figures["phase_margin_band0_deg"],
                                              figures["phase_margin_band7_deg"])
    # the loop with the higher second pole crosses unity later
    faster = 0 if poles[0] > poles[1] else 7
    assert figures[f"unity_gain_band{faster}_mhz"] > figures[f"unity_gain_band{7 - faster}_mhz"]


@pytest.mark.parametrize("gains", [(25.0, 20.0), (20.0, 25.0)])
def test_ring_reg_loop_takes_the_lower_gain(tmp_path, capsys, gains):
    write_loop(tmp_path, 0, 20e6, dc=gains[0])
    write_loop(tmp_path, 7, 20e6, dc=gains[1])
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 0
    assert loop_figures(capsys)["dc_gain_db"] == pytest.approx(20 * np.log10(20), abs=0.01)


def test_ring_reg_loop_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 1
    write_loop(tmp_path, 0, 20e6)
    write_loop(tmp_path, 7, 20e6)
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 0
    capsys.readouterr()
    current = tmp_path / "ring_reg_loop_b7_i.txt"
    current.write_text("1e3 1e-7 2e-7\n2e3 oops 4e-7\n")
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 1
    current.unlink()
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 1
    # real data and a current run on other frequencies
    np.savetxt(current, np.c_[LOOP_FREQ, np.ones_like(LOOP_FREQ)])
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 1
    np.savetxt(current, np.c_[LOOP_FREQ[:-1], np.ones((140, 2))])
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_ring_reg_loop_fails_on_a_loop_that_never_crosses_unity(tmp_path, capsys):
    write_loop(tmp_path, 0, 20e6)
    write_loop(tmp_path, 7, 20e6, dc=0.8)
    assert post.main(["ring_reg_loop", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "band 7" in captured.err and "unity" in captured.err
