import numpy as np
from scipy import optimize

SEARCH_HZ = (1e3, 500e6)


def filter_impedance(frequency_hz, r_ohm, c1_f, c2_f):
    """Z(s) of R in series with C1, shunted by C2, seen by the pump."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    series = r_ohm + 1 / (s * c1_f)
    return series / (1 + s * c2_f * series)


def forward(frequency_hz, p):
    """Pump current to output phase in rad/A: Z(s) Hldo(s) 2 pi KVCO / s."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return filter_impedance(frequency_hz, p.r_ohm, p.c1_f, p.c2_f) * p.regulator(frequency_hz) * 2 * np.pi * p.kvco_hz_per_v / s


def open_loop(frequency_hz, p):
    """G(s) = (ICP/2 pi) Z(s) Hldo(s) KVCO e^(-s(T/2 + td)) / (s N), with KVCO in rad/s/V."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return p.icp_a / (2 * np.pi) * forward(frequency_hz, p) * np.exp(-s * p.delay_s) / p.n


def unity_gain(p):
    """Frequency where |G| falls through one."""
    def excess(log_f):
        return np.log(abs(open_loop(np.exp(log_f), p)))

    low, high = np.log(SEARCH_HZ[0]), np.log(SEARCH_HZ[1])
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError(f"|G| does not cross one between {SEARCH_HZ[0]:g} and {SEARCH_HZ[1]:g} Hz")
    return float(np.exp(optimize.brentq(excess, low, high, xtol=1e-9)))


def phase_margin(p, frequency_hz=None):
    """180 degrees plus the phase of G at the unity-gain frequency, the phase unwrapped from low frequency."""
    fc = unity_gain(p) if frequency_hz is None else frequency_hz
    grid = np.logspace(np.log10(SEARCH_HZ[0]), np.log10(fc), 400)
    phase = np.unwrap(np.angle(open_loop(grid, p)))
    return float(180 + np.degrees(phase[-1]))


def error_transfer(frequency_hz, p):
    """1 / (1 + G): oscillator-side sources to the output phase."""
    return 1 / (1 + open_loop(frequency_hz, p))
