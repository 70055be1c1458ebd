"""Host channel: FR-4 stripline with skin and dielectric loss, edge connector, AC coupling.

Each leg of the differential pair is a 50 ohm single-ended line with no coupling to the other,
so the differential channel sees 100 ohm and its S21 equals a leg's.
"""

import numpy as np
import skrf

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


# Rational fit behind a lossless line, for ngspice

# The fit's fastest pole lands near the top of its range: poles up to 19 GHz (a 20 GHz range) made
# ngspice reject every sixth step at the lane's 20 ps steps.
FIT_RANGE = (1e5, 5e9)
FIT_POINTS = 400
FIT_PAIRS = 10
FIT_ITERATIONS = 20
# S21 carries the signal and the transmitter is matched, so its end's reflection counts least
FIT_WEIGHTS = {(0, 0): 0.1, (1, 0): 1.0, (1, 1): 0.3}
W_NORM = 2 * np.pi * 1e9
# The bulk delay is the traces' delay at BULK_FREQ, where the loss leaves nothing to see. Taken
# lower, the fit would have to lead above that frequency, and a causal fit cannot.
BULK_FREQ = 20e9
# S11 is split in time at -SPLIT_AT, band-limited to SPLIT_BAND so that its step at t = 0 stays clear
SPLIT_POINTS = 2 ** 15
SPLIT_STEP = 50e-12
SPLIT_BAND = 4e9
SPLIT_AT = 0.25e-9


def bulk_line():
    """Delay and impedance of the lossless line ahead of the fit: host and module traces at BULK_FREQ."""
    gamma = np.sqrt(series_z(BULK_FREQ) * shunt_y(BULK_FREQ))
    zc = np.sqrt(series_z(BULK_FREQ) / shunt_y(BULK_FREQ))
    return float(gamma.imag * (HOST_LEN + MODULE_LEN) / (2 * np.pi * BULK_FREQ)), float(zc.real)


def lossless_abcd(f, z0, delay):
    theta = 2 * np.pi * np.asarray(f, dtype=float) * delay
    out = np.empty((len(theta), 2, 2), dtype=complex)
    out[:, 0, 0] = out[:, 1, 1] = np.cos(theta)
    out[:, 0, 1] = 1j * z0 * np.sin(theta)
    out[:, 1, 0] = 1j * np.sin(theta) / z0
    return out


def remainder(f):
    """S of one leg after its coupling capacitor, with the bulk line taken off the transmitter end."""
    f = np.where(np.asarray(f, dtype=float) > 0, f, 1e-3)
    freq = skrf.Frequency.from_f(f, unit="Hz")
    m = lumped(freq)
    conn = m.shunt_capacitor(CONN_C) ** m.inductor(CONN_L) ** m.shunt_capacitor(CONN_C)
    leg = line(freq, HOST_LEN) ** conn ** line(freq, MODULE_LEN)
    delay, z0 = bulk_line()
    return skrf.network.a2s(np.linalg.inv(lossless_abcd(f, z0, delay)) @ leg.a, Z0)


def fit_target(f):
    """S11, S21 and S22 of the remainder for the fit, keyed by (row, column), with f from DC.

    Below 100 MHz the host line's impedance rises well above the bulk line's. Taking the bulk line
    off therefore leaves an S11 whose reflection from the transmitter end comes a round trip early,
    which no causal fit can hold. We move that part a round trip late instead: the transmitter then
    sees its own end's reflection late, and since the transmitter is matched the pads never see it.
    At DC the trace is its resistance, exactly.
    """
    delay, _ = bulk_line()
    grid = np.fft.rfftfreq(SPLIT_POINTS, SPLIT_STEP)
    band = np.exp(-(grid / SPLIT_BAND) ** 2)
    response = np.fft.irfft(remainder(grid)[:, 0, 0] * band, SPLIT_POINTS)
    t = np.fft.fftfreq(SPLIT_POINTS, 1 / (SPLIT_POINTS * SPLIT_STEP))
    early = np.fft.rfft(np.where(t < -SPLIT_AT, response, 0))
    early = np.interp(f, grid, early.real) + 1j * np.interp(f, grid, early.imag)

    s = remainder(f)
    target = {(0, 0): s[:, 0, 0] + (np.exp(-4j * np.pi * f * delay) - 1) * early,
              (1, 0): s[:, 1, 0], (1, 1): s[:, 1, 1]}
    r = R_DC * (HOST_LEN + MODULE_LEN)
    dc = {(0, 0): r / (r + 2 * Z0), (1, 0): 2 * Z0 / (r + 2 * Z0), (1, 1): r / (r + 2 * Z0)}
    for key in target:
        target[key] = np.where(np.asarray(f) == 0, dc[key], target[key])
    return target


def _basis(s, poles):
    """Partial fractions with real coefficients: a column for a real pole, two for a complex pair."""
    columns = []
    for p in poles:
        if p.imag == 0:
            columns.append(1 / (s - p.real))
        else:
            columns += [1 / (s - p) + 1 / (s - p.conjugate()), 1j / (s - p) - 1j / (s - p.conjugate())]
    return np.array(columns).T


def _pole_states(poles):
    """State matrix and input vector that realise _basis."""
    n = sum(1 if p.imag == 0 else 2 for p in poles)
    a, b = np.zeros((n, n)), np.zeros(n)
    k = 0
    for p in poles:
        if p.imag == 0:
            a[k, k], b[k] = p.real, 1
            k += 1
        else:
            a[k:k + 2, k:k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            b[k] = 2
            k += 2
    return a, b


def _stack(m):
    return np.vstack([m.real, m.imag])


def relocate_poles(s, responses, weights, poles, iterations):
    """Vector fitting with relaxed sigma (Gustavsen): poles common to all responses."""
    for _ in range(iterations):
        phi = np.hstack([_basis(s, poles), np.ones((len(s), 1))])
        width = phi.shape[1]
        rows = []
        for h, w in zip(responses, weights):
            r = np.linalg.qr(_stack(np.hstack([phi * w[:, None], -phi * (w * h)[:, None]])), mode="r")
            rows.append(r[width:, width:])
        # relaxation: sigma sums to the sample count
        scale = np.sqrt(sum(np.sum(np.abs(w * h) ** 2) for h, w in zip(responses, weights))) / len(s)
        rows.append(scale * np.sum(phi, axis=0).real[None, :])
        rhs = np.zeros(sum(len(r) for r in rows))
        rhs[-1] = scale * len(s)
        sigma = np.linalg.lstsq(np.vstack(rows), rhs, rcond=None)[0]

        a, b = _pole_states(poles)
        zeros = np.linalg.eigvals(a - np.outer(b, sigma[:-1]) / sigma[-1])
        zeros = -np.abs(zeros.real) + 1j * zeros.imag
        real = np.abs(zeros.imag) < 1e-9 * np.abs(zeros)
        poles = np.concatenate([zeros[real].real + 0j, zeros[~real & (zeros.imag > 0)]])
    return poles


def fit_residues(s, h, w, poles, dc):
    """Residues and constant for fixed poles by weighted least squares, the DC value held exactly."""
    at_dc = _basis(np.array([0j]), poles)[0].real
    a = _stack((_basis(s, poles) - at_dc) * w[:, None])
    c = np.linalg.lstsq(a, _stack((w * (h - dc))[:, None])[:, 0], rcond=None)[0]
    return c, dc - at_dc @ c


def fit_leg():
    """Common-pole fit of the remainder's S11, S21 (= S12) and S22, frequencies in units of W_NORM.

    Returns the poles, and the residues and constants keyed like fit_target.
    """
    f = np.concatenate([[0.0], np.geomspace(*FIT_RANGE, FIT_POINTS)])
    target = fit_target(f)
    s = 1j * 2 * np.pi * f[1:] / W_NORM
    keys = list(FIT_WEIGHTS)
    responses = [target[k][1:] for k in keys]
    weights = [np.full(len(s), FIT_WEIGHTS[k]) for k in keys]
    beta = np.geomspace(*(2 * np.pi * np.array(FIT_RANGE) / W_NORM), FIT_PAIRS)
    poles = relocate_poles(s, responses, weights, -beta / 100 + 1j * beta, FIT_ITERATIONS)
    residues, constants = {}, {}
    for k, h, w in zip(keys, responses, weights):
        residues[k], constants[k] = fit_residues(s, h, w, poles, target[k][0].real)
    return poles, residues, constants


def fit_state_space(fit):
    """A, B, C, D of the fitted two-port, a set of states for each port's incident wave."""
    poles, residues, constants = fit
    a, b = _pole_states(poles)
    c = np.block([[residues[(0, 0)], residues[(1, 0)]], [residues[(1, 0)], residues[(1, 1)]]])
    d = np.array([[constants[(0, 0)], constants[(1, 0)]], [constants[(1, 0)], constants[(1, 1)]]])
    return np.kron(np.eye(2), a), np.kron(np.eye(2), b[:, None]), c, d


def fit_s(fit, f):
    """S of the fitted two-port at frequencies f (Hz)."""
    a, b, c, d = fit_state_space(fit)
    eye = np.eye(len(a))
    return np.array([c @ np.linalg.solve(sk * eye - a, b) + d
                     for sk in 1j * 2 * np.pi * np.asarray(f, dtype=float) / W_NORM])


def passivity_violations(fit, sweep=4000):
    """Frequencies (Hz) where the fit's largest singular value exceeds 1, where it would add energy.

    The Hamiltonian matrix has an imaginary eigenvalue wherever a singular value crosses 1. We check
    the singular values beside each crossing and on a sweep from DC to 1 THz. At DC the trace is a
    series resistance, whose largest singular value is 1 exactly.
    """
    a, b, c, d = fit_state_space(fit)
    if np.linalg.svd(d, compute_uv=False)[0] >= 1:
        return [np.inf]
    eye = np.eye(2)
    r = np.linalg.inv(d.T @ d - eye)
    q = np.linalg.inv(d @ d.T - eye)
    hamiltonian = np.block([[a - b @ r @ d.T @ c, -b @ r @ b.T],
                            [c.T @ q @ c, -a.T + c.T @ d @ r @ b.T]])
    ev = np.linalg.eigvals(hamiltonian)
    crossings = np.abs(ev[np.abs(ev.real) < 1e-7 * np.abs(ev)].imag) * W_NORM / (2 * np.pi)
    f = np.unique(np.concatenate([[0.0], np.geomspace(1.0, 1e12, sweep),
                                  crossings * (1 - 1e-4), crossings * (1 + 1e-4)]))
    largest = np.linalg.svd(fit_s(fit, f), compute_uv=False)[:, 0]
    return list(f[largest > 1 + 1e-9])


def write_leg_fit(fh, fit, name):
    """The fit as a subcircuit of controlled sources, port 1 towards the bulk line.

    A port carries V = a + b and a - b = Z0 I: a Z0 resistor to a source of 2b, and a = V - b.
    Each state is scaled by its pole's magnitude, so it follows its port's incident wave in volts.
    """
    poles, residues, constants = fit
    a, b = _pole_states(poles)
    scale = np.concatenate([[abs(p)] * (1 if p.imag == 0 else 2) for p in poles])
    fh.write(f".subckt {name} near pad\n")
    for k, port in ((1, "near"), (2, "pad")):
        fh.write(f"Rport{k} {port} src{k} {Z0:g}\n")
        fh.write(f"Esrc{k} src{k} 0 b{k} 0 2\n")
        fh.write(f"Ein{k} a{k} 0 {port} b{k} 1\n")
        fh.write(f"Rout{k} b{k} 0 1\n")

    fh.write("* outgoing waves\n")
    for (i, j), key in {(1, 1): (0, 0), (1, 2): (1, 0), (2, 1): (1, 0), (2, 2): (1, 1)}.items():
        fh.write(f"Gd{i}{j} 0 b{i} a{j} 0 {constants[key]:.9g}\n")
        for n, (residue, size) in enumerate(zip(residues[key], scale)):
            fh.write(f"Gc{i}{j}_{n} 0 b{i} x{j}_{n} 0 {residue / size:.9g}\n")

    for j in (1, 2):
        fh.write(f"* states of port {j}\n")
        for n, size in enumerate(scale):
            x = f"x{j}_{n}"
            fh.write(f"C{x} {x} 0 {1 / (size * W_NORM):.9g}\n")
            fh.write(f"R{x} {x} 0 {size / -a[n, n]:.9g}\n")
            if b[n]:
                fh.write(f"G{x} 0 {x} a{j} 0 {b[n]:g}\n")
            for k in np.flatnonzero(a[n]):
                if k != n:
                    fh.write(f"G{x}_{k} 0 {x} x{j}_{k} 0 {a[n, k] / size:.9g}\n")
    fh.write(f".ends {name}\n")


def write_subckt(path):
    """subckt channel txp txn padp padn: each leg its coupling capacitor, the bulk line and the fit.

    Raises ValueError if the fit would add energy.
    """
    fit = fit_leg()
    bad = passivity_violations(fit)
    if bad:
        raise ValueError(f"channel fit adds energy at {len(bad)} frequencies from {min(bad):.4g} Hz")
    delay, z0 = bulk_line()
    with open(path, "w") as fh:
        fh.write("* Host channel, a rational fit behind a lossless line a leg; generated by model/channel.py\n")
        write_leg_fit(fh, fit, "channel_fit")
        fh.write(".subckt channel txp txn padp padn\n")
        for leg, tx, pad in (("p", "txp", "padp"), ("n", "txn", "padn")):
            fh.write(f"Ccouple{leg} {tx} h{leg} {C_COUPLE:g}\n")
            fh.write(f"Tbulk{leg} h{leg} 0 f{leg} 0 z0={z0:.6g} td={delay:.6g} rel=10\n")
            fh.write(f"Xfit{leg} f{leg} {pad} channel_fit\n")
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


