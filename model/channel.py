"""Host channel: FR-4 stripline with skin and dielectric loss, edge connector, AC coupling.

Each leg of the differential pair is a 50 ohm single-ended line with no coupling to the other,
so the differential channel sees 100 ohm and its S21 equals a leg's.
"""

import numpy as np
import skrf
from scipy.optimize import nnls

C0 = 299792458.0

# stripline
Z0 = 50.0
EPS_R = 4.2            # at F_REF
TAN_D = 0.022          # at F_REF
F_REF = 1e9
W_LO = 2 * np.pi * 1e3
W_HI = 2 * np.pi * 1e12
R_DC = 10.0            # ohm/m, 4 mil trace in 0.5 oz copper
K_SKIN = 3.6e-3        # ohm/m/sqrt(Hz), trace and planes

# edge connector, as a C-L-C section
CONN_C = 0.3e-12
CONN_L = 1.2e-9

# host-end coupling and the module's own short trace
C_COUPLE = 100e-9
MODULE_LEN = 0.025

# host trace length that gives 14 dB at 625 MHz (found by fit_length, typed in)
HOST_LEN = 1.2389

NYQUIST = 625e6
LOSS_TARGET_DB = 14.0


def per_metre():
    """Lossless L and C per metre for Z0 and EPS_R."""
    v = C0 / np.sqrt(EPS_R)
    return Z0 / v, 1.0 / (Z0 * v)


def series_z(f):
    """Series impedance per metre: DC resistance, skin effect (equal R and internal X), external L."""
    l_ext, _ = per_metre()
    skin = K_SKIN * np.sqrt(f) * (1 + 1j)
    return R_DC + skin + 2j * np.pi * f * l_ext


def permittivity(f):
    """Wideband Debye (Djordjevic-Sarkar) permittivity, EPS_R and TAN_D at F_REF, poles at 1 kHz and 1 THz.

    It keeps the loss tangent nearly flat and, being causal, carries the small fall of the real part
    with frequency that the loss implies.
    """
    def shape(freq):
        w = 2 * np.pi * np.asarray(freq, dtype=float)
        return np.log10((W_HI + 1j * w) / (W_LO + 1j * w)) / np.log10(W_HI / W_LO)

    ref = shape(F_REF)
    delta = EPS_R * TAN_D / -ref.imag
    eps_inf = EPS_R - delta * ref.real
    return eps_inf + delta * shape(f)


def shunt_y(f):
    """Shunt admittance per metre."""
    _, c = per_metre()
    return 2j * np.pi * f * c * permittivity(f) / EPS_R


def line(freq, length):
    gamma = np.sqrt(series_z(freq.f) * shunt_y(freq.f))
    zc = np.sqrt(series_z(freq.f) / shunt_y(freq.f))
    media = skrf.media.DefinedGammaZ0(freq, gamma=gamma, z0=zc, z0_port=Z0)
    return media.line(length, unit="m")


def lumped(freq):
    media = skrf.media.DefinedGammaZ0(freq, z0_port=Z0)
    return media


def network(freq, host_len=HOST_LEN):
    """Transmitter side to pad side, one leg."""
    m = lumped(freq)
    couple = m.capacitor(C_COUPLE, name="couple") if freq.f[0] > 0 else None
    conn = m.shunt_capacitor(CONN_C) ** m.inductor(CONN_L) ** m.shunt_capacitor(CONN_C)
    parts = [couple, line(freq, host_len), conn, line(freq, MODULE_LEN)]
    out = parts[0]
    for p in parts[1:]:
        out = out ** p
    return out


def loss_db(f, host_len=HOST_LEN):
    freq = skrf.Frequency.from_f(np.atleast_1d(f), unit="Hz")
    return -20 * np.log10(np.abs(network(freq, host_len).s[:, 1, 0]))


def fit_length():
    """Host length for LOSS_TARGET_DB at the Nyquist frequency (bisection)."""
    lo, hi = 0.1, 5.0
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if loss_db(NYQUIST, mid)[0] < LOSS_TARGET_DB:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# Ladder for ngspice

# Five skin and three dielectric branches fitted from 3 MHz, below PRBS7's first line at 9.8 MHz,
# to 10 GHz: against seven and five to 12 GHz, the pulse still meets its check against the FFT
# (peak -0.6%, cursors within 2.4% of the peak) and a 5 ns run of the lane takes 12% less time.
SKIN_CORNERS = (3e6, 25e6, 200e6, 1.5e9, 10e9)
DIEL_CORNERS = (30e6, 400e6, 5e9)
FIT_BAND = (3e6, 10e9)
SECTION_DELAY = 30e-12
LOSS_GROUP = 3


def _corner_shape(f, corners):
    return np.array([(1j * f / fk) / (1 + 1j * f / fk) for fk in corners]).T


def fit_branches():
    """Foster branches per metre: series R||L for the skin term, shunt R-C for the dielectric loss.

    A branch with corner fk behaves as jf/fk/(1 + jf/fk) times its resistance (or conductance),
    so both fits are linear in the branch values and nnls keeps them positive. Each is fitted on
    relative weights: the skin term on its resistance and internal reactance, the dielectric on its
    conductance and susceptance together with the lossless capacitance.
    """
    f = np.geomspace(*FIT_BAND, 300)

    shape = _corner_shape(f, SKIN_CORNERS)
    target = K_SKIN * np.sqrt(f)
    a = np.vstack([shape.real / target[:, None], shape.imag / target[:, None]])
    skin_r, _ = nnls(a, np.ones(2 * len(f)))

    _, c = per_metre()
    omega = 2 * np.pi * f
    shape = np.hstack([np.c_[1j * omega], _corner_shape(f, DIEL_CORNERS)])
    y = shunt_y(f)
    g_target = y.real
    b_target = y.imag
    a = np.vstack([shape.real / g_target[:, None], shape.imag / b_target[:, None]])
    sol, _ = nnls(a, np.ones(2 * len(f)))
    return skin_r, sol[0], sol[1:]


def ladder_sections(length):
    n = int(np.ceil(length * np.sqrt(EPS_R) / C0 / SECTION_DELAY))
    return LOSS_GROUP * max(1, int(np.ceil(n / LOSS_GROUP)))


def _loss_zy(f, d):
    jw = 2j * np.pi * f
    skin_r, c_inf, diel_g = fit_branches()
    z = R_DC * d + (_corner_shape(f, SKIN_CORNERS) @ skin_r) * d
    y = (_corner_shape(f, DIEL_CORNERS) @ diel_g) * d
    return z, y, c_inf


def ladder_abcd(f, length):
    """ABCD of one leg's ladder as written for ngspice, for the fit check."""
    l_ext, _ = per_metre()
    n = ladder_sections(length)
    d = length / n
    jw = 2j * np.pi * f
    zl, yl, c_inf = _loss_zy(f, d * LOSS_GROUP)
    one = np.ones_like(f, dtype=complex)
    zero = np.zeros_like(f, dtype=complex)

    def mat(a, b, c, e):
        return np.array([[a, b], [c, e]]).transpose(2, 0, 1)

    lc = mat(one, jw * l_ext * d, zero, one) @ mat(one, zero, jw * c_inf * d, one)
    loss = mat(one, zl, zero, one) @ mat(one, zero, yl, one)
    total = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    for i in range(n):
        total = total @ lc
        if (i + 1) % LOSS_GROUP == 0:
            total = total @ loss
    return total


def write_ladder(fh, length, prefix):
    """One leg as an RLGC ladder: LC sections, and every LOSS_GROUP sections a series DC and skin
    network and a shunt dielectric network that carry that stretch's loss."""
    l_ext, _ = per_metre()
    skin_r, c_inf, diel_g = fit_branches()
    n = ladder_sections(length)
    d = length / n
    dl = d * LOSS_GROUP
    fh.write(f"* {length * 1e3:.1f} mm in {n} sections\n")
    node = f"{prefix}0"
    for i in range(n):
        nxt = f"{prefix}{i + 1}"
        fh.write(f"L{prefix}{i} {node} {nxt} {l_ext * d:.6g}\n")
        fh.write(f"C{prefix}{i} {nxt} 0 {c_inf * d:.6g}\n")
        node = nxt
        if (i + 1) % LOSS_GROUP:
            continue
        tag = f"{prefix}x{i}"
        fh.write(f"R{tag} {node} {tag}s0 {R_DC * dl:.6g}\n")
        for k, (r, fk) in enumerate(zip(skin_r, SKIN_CORNERS)):
            nxt = f"{tag}s{k + 1}"
            fh.write(f"R{tag}k{k} {tag}s{k} {nxt} {r * dl:.6g}\n")
            fh.write(f"L{tag}k{k} {tag}s{k} {nxt} {r * dl / (2 * np.pi * fk):.6g}\n")
        node = f"{tag}s{len(skin_r)}"
        for k, (g, fk) in enumerate(zip(diel_g, DIEL_CORNERS)):
            if g <= 0:
                continue
            fh.write(f"R{tag}g{k} {node} {tag}g{k} {1 / (g * dl):.6g}\n")
            fh.write(f"C{tag}g{k} {tag}g{k} 0 {g * dl / (2 * np.pi * fk):.6g}\n")
    return node


def write_subckt(path):
    """subckt channel txp txn padp padn: both legs, coupling, connector and module trace."""
    with open(path, "w") as fh:
        fh.write("* Host channel, an RLGC ladder a leg; generated by model/channel.py\n")
        fh.write(".subckt channel txp txn padp padn\n")
        for leg, tx, pad in (("p", "txp", "padp"), ("n", "txn", "padn")):
            fh.write(f"Ccouple{leg} {tx} h{leg}0 {C_COUPLE:g}\n")
            host_end = write_ladder(fh, HOST_LEN, f"h{leg}")
            fh.write(f"Cconn{leg}a {host_end} 0 {CONN_C:g}\n")
            fh.write(f"Lconn{leg} {host_end} m{leg}0 {CONN_L:g}\n")
            fh.write(f"Cconn{leg}b m{leg}0 0 {CONN_C:g}\n")
            mod_end = write_ladder(fh, MODULE_LEN, f"m{leg}")
            fh.write(f"Rpad{leg} {mod_end} {pad} 1m\n")
        fh.write(".ends channel\n")


def pulse_fft(bit_time, dt, n_time, host_len=HOST_LEN, edge=133e-12):
    """Received pulse for a matched 50 ohm source and load, from S21 by inverse FFT.

    The input is one bit of unit open-circuit amplitude with linear edges; the load sees half of it
    times S21, as a matched port does.
    """
    n = int(n_time)
    f = np.fft.rfftfreq(n, dt)
    f[0] = f[1] * 1e-3
    s21 = network(skrf.Frequency.from_f(f, unit="Hz"))
    s21 = s21.s[:, 1, 0]
    t = np.arange(n) * dt
    x = np.interp(t, [0, edge, bit_time, bit_time + edge], [0, 1, 1, 0], left=0, right=0)
    y = np.fft.irfft(np.fft.rfft(x) * s21 * 0.5, n)
    return t, y



def flight_time(bit_time=800e-12, dt=4e-12, n_time=2 ** 16, edge=133e-12):
    """Delay of a bit's start through the channel: the pulse response's peak less half a bit.

    With the main cursor at the peak, a bit boundary leaves the channel half a bit before it.
    """
    t, y = pulse_fft(bit_time, dt, n_time, edge=edge)
    early = t < 0.5 * n_time * dt
    return float(t[early][np.argmax(y[early])] - 0.5 * bit_time)
