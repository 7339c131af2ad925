"""Analytic RLGC model of the lawdq DQ channel and its terminated transfer."""

import numpy as np

# line, whole length
Z0 = 40.0
FLIGHT = 200e-12
L0 = Z0 * FLIGHT
C0 = FLIGHT / Z0
K_L = 0.06
K_C = 0.04

# conductor
R_DC = 1.0
# ohm/sqrt(Hz), chosen so that the victim's transfer at 5 GHz lies 5.25 dB below DC
R_SKIN = 6.21e-4

# dielectric (wideband Debye, loss tangent flat between the two corners)
TAN_DELTA = 0.02
F_REF = 5e9
F_LOW = 100e6
F_HIGH = 100e9

# bench driver and receiver pad
R_SOURCE = 40.0
C_DRIVER_PAD = 200e-15
R_ODT = 60.0
C_RECEIVER_PAD = 200e-15

LOSS_FREQUENCY = 5e9


def skin_impedance(f):
    """Series impedance of the conductor, R = Rdc + Rs*sqrt(f).

    The skin term carries its own internal reactance Rs*sqrt(f), so the line stays causal.
    """
    f = np.asarray(f, dtype=float)
    return R_DC + R_SKIN * np.sqrt(f) * (1 + 1j)


def _debye_log(f):
    m = np.log10(F_HIGH / F_LOW)
    return np.log10((F_HIGH + 1j * f) / (F_LOW + 1j * f)) / m


def permittivity(f):
    """Relative permittivity, 1 - j*tan(delta) at F_REF.

    Djordjevic-Sarkar form, so C carries the slow fall with frequency that a flat loss
    tangent needs. C0 is the capacitance at F_REF.
    """
    g_ref = _debye_log(F_REF)
    spread = -TAN_DELTA / g_ref.imag
    eps_inf = 1 - spread * g_ref.real
    return eps_inf + spread * _debye_log(np.asarray(f, dtype=float))


# modes of three lines with nearest-neighbour coupling, one row a line, one column a mode
MODE_VALUES = np.array([-np.sqrt(2), 0.0, np.sqrt(2)])
MODE_VECTORS = np.array([[0.5, np.sqrt(0.5), 0.5],
                         [-np.sqrt(0.5), 0.0, np.sqrt(0.5)],
                         [0.5, -np.sqrt(0.5), 0.5]])


def line_transfer(f, z, y, r_source=R_SOURCE, c_driver=C_DRIVER_PAD,
                  r_load=R_ODT, c_load=C_RECEIVER_PAD):
    """Far-end voltage over source voltage of one line, z and y for its whole length."""
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    w = 2 * np.pi * f
    gamma = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    a = np.cosh(gamma)
    b = zc * np.sinh(gamma)
    c = np.sinh(gamma) / zc
    d = a
    y_driver = 1j * w * c_driver
    y_load = 1 / r_load + 1j * w * c_load
    return 1 / ((1 + r_source * y_driver) * (a + b * y_load) + r_source * (c + d * y_load))


def mode_transfers(f, **terminations):
    """Terminated transfer of each mode of the coupled three lines, shape (3, len(f))."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * np.maximum(f, 1.0)
    z_int = skin_impedance(f)
    eps = permittivity(f)
    out = []
    for a in MODE_VALUES:
        z = z_int + 1j * w * L0 * (1 + K_L * a)
        y = 1j * w * C0 * eps * (1 - K_C * a)
        out.append(line_transfer(f, z, y, **terminations))
    return np.array(out)


def coupled_transfer(f, source_line=1, receive_line=1, **terminations):
    """Transfer from one line's source to one line's receiver pad, neighbours driven quiet."""
    h = mode_transfers(f, **terminations)
    weights = MODE_VECTORS[receive_line] * MODE_VECTORS[source_line]
    return weights @ h


def single_transfer(f, **terminations):
    """Transfer of the uncoupled line (the strobe pair's)."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * np.maximum(f, 1.0)
    z = skin_impedance(f) + 1j * w * L0
    y = 1j * w * C0 * permittivity(f)
    return line_transfer(f, z, y, **terminations)


def victim_transfer(f):
    return coupled_transfer(f, 1, 1)


def loss_db(transfer=victim_transfer, f=LOSS_FREQUENCY):
    """Transfer at f below its DC value, in dB (positive)."""
    return 20 * np.log10(abs(transfer(np.array([0.0]))[0]) / abs(transfer(np.array([f]))[0]))


def pulse_response(t, v_source, transfer=victim_transfer, window=40e-9):
    """Receiver pad voltage for a source waveform on a uniform time grid t, by inverse FFT.

    The source must start from rest. It is padded with its first value out to the window,
    so that the line has settled before the transform wraps round.
    """
    t = np.asarray(t, dtype=float)
    v_source = np.asarray(v_source, dtype=float)
    dt = t[1] - t[0]
    n = int(2 ** np.ceil(np.log2(max(window / dt, 2 * len(t)))))
    rest = v_source[0]
    padded = np.zeros(n)
    padded[:len(t)] = v_source - rest
    f = np.fft.rfftfreq(n, dt)
    h = transfer(f)
    v = np.fft.irfft(np.fft.rfft(padded) * h, n) + rest * h[0].real
    return v[:len(t)]
