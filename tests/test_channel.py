import numpy as np
import pytest

from model import channel, prbs, spice

UI = 800e-12


def test_loss_at_nyquist_is_14_db():
    assert channel.loss_db(625e6)[0] == pytest.approx(14.0, abs=0.5)


def test_loss_rises_with_frequency():
    loss = channel.loss_db([100e6, 312.5e6, 625e6, 1.25e9])
    assert np.all(np.diff(loss) > 0)


def test_coupling_blocks_dc():
    assert channel.loss_db(1e3)[0] > 20


def test_prbs7_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], shift))


def test_prbs7_refuses_a_zero_seed():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_nrz_corners_follow_bits():
    t, v = prbs.nrz_pwl([1, 1, 0], UI, 100e-12, 0.4, start=1e-9)
    assert np.interp(1e-9 + 0.5 * UI, t, v) == pytest.approx(0.4)
    assert np.interp(1e-9 + 2.5 * UI, t, v) == pytest.approx(-0.4)
    assert np.interp(1e-9 + 2 * UI + 50e-12, t, v) == pytest.approx(0.0, abs=1e-9)
    assert np.all(np.diff(t) >= 0)


def test_ngspice_pulse_matches_fft_of_s21(tmp_path):
    channel.write_subckt(tmp_path / "channel.sp")
    edge = 133e-12
    start = 1e-9
    pwl = " ".join(f"{a:.6g} {b:g}" for a, b in
                   zip([0, start, start + edge, start + UI, start + UI + edge], [0, 0, 1, 1, 0]))
    deck = f"""channel pulse
.include channel.sp
Vp sp 0 pwl({pwl})
Vn sn 0 0
Rsp sp txp 50
Rsn sn txn 50
Xch txp txn padp padn channel
Rlp padp 0 50
Rln padn 0 50
.tran 2p 25n
.control
run
set wr_singlescale
wrdata pulse.txt v(padp)
.endc
.end
"""
    spice.run(deck, tmp_path, "pulse")
    t_sim, v_sim = spice.read_wrdata(tmp_path / "pulse.txt", 1)
    v_sim = v_sim[:, 0]
    t_fft, v_fft = channel.pulse_fft(UI, 4e-12, 2 ** 17, edge=edge)
    t_fft = t_fft + start
    peak_fft = v_fft.max()
    t_peak_fft = t_fft[np.argmax(v_fft)]
    t_peak_sim = t_sim[np.argmax(v_sim)]
    assert v_sim.max() == pytest.approx(peak_fft, rel=0.02)
    assert t_peak_sim == pytest.approx(t_peak_fft, abs=150e-12)
    for cursor in range(-1, 6):
        sim = np.interp(t_peak_sim + cursor * UI, t_sim, v_sim)
        fft = np.interp(t_peak_fft + cursor * UI, t_fft, v_fft)
        assert sim == pytest.approx(fft, abs=0.04 * peak_fft), cursor
