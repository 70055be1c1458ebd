import numpy as np
import pytest
import skrf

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


def test_fit_adds_no_energy():
    assert channel.passivity_violations(channel.fit_leg()) == []


def test_passivity_check_finds_gain():
    poles, residues, constants = channel.fit_leg()
    louder = dict(residues)
    louder[(1, 0)] = 1.5 * residues[(1, 0)]
    assert channel.passivity_violations((poles, louder, constants))
    reflecting = dict(constants)
    reflecting[(1, 1)] = 1.2
    assert channel.passivity_violations((poles, residues, reflecting)) == [np.inf]


def test_fit_is_the_trace_resistance_at_dc():
    r = channel.R_DC * (channel.HOST_LEN + channel.MODULE_LEN)
    s = channel.fit_s(channel.fit_leg(), [0.0])[0]
    assert s[0, 0] == pytest.approx(r / (r + 100), abs=1e-12)
    assert s[1, 1] == pytest.approx(r / (r + 100), abs=1e-12)
    assert s[1, 0] == pytest.approx(100 / (r + 100), abs=1e-12)
    assert s[0, 1] == pytest.approx(100 / (r + 100), abs=1e-12)


def test_ngspice_channel_blocks_dc(tmp_path):
    channel.write_subckt(tmp_path / "channel.sp")
    deck = """channel at DC
.include channel.sp
Vp sp 0 1
Rsp sp txp 50
Rlp padp 0 50
Rsn txn 0 50
Vpad padn 0 1
Xch txp txn padp padn channel
.control
op
print v(padp) i(vpad)
.endc
.end
"""
    log = spice.run(deck, tmp_path, "dc")
    values = {}
    for ln in log.splitlines():
        parts = ln.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in ("v(padp)", "i(vpad)"):
            values[parts[0]] = float(parts[1])
    assert set(values) == {"v(padp)", "i(vpad)"}
    assert abs(values["v(padp)"]) < 1e-6
    assert abs(values["i(vpad)"]) < 1e-9


def test_ngspice_pad_reflection_matches_s22(tmp_path):
    channel.write_subckt(tmp_path / "channel.sp")
    deck = """channel seen from the pads
.include channel.sp
Rtp txp 0 50
Rtn txn 0 50
Vs s 0 dc 0 ac 1
Rs s padp 50
Rln padn 0 50
Xch txp txn padp padn channel
.ac dec 10 1e7 1e9
.control
run
set wr_singlescale
wrdata s22.txt v(padp)
.endc
.end
"""
    spice.run(deck, tmp_path, "s22")
    f, v = spice.read_wrdata(tmp_path / "s22.txt", 1)
    at = [int(np.argmin(np.abs(f - x))) for x in (1e7, 1e8, 1e9)]
    reflection = 2 * v[at, 0] - 1
    s22 = channel.network(skrf.Frequency.from_f(f[at], unit="Hz")).s[:, 1, 1]
    assert np.abs(reflection - s22).max() < 0.01
