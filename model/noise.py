from dataclasses import dataclass

import numpy as np
from scipy import constants

from .loop import error_transfer, filter_impedance, forward

BAND_HZ = (10e3, 25e6)


@dataclass
class Source:
    """A noise source and its density at its own injection point.

    kind: "phase" for free-running oscillator phase (rad^2/Hz), "vreg" for voltage on VREG,
    "vctrl" for voltage on VCTRL, "current" for current into the filter (A^2/Hz) and "edge"
    for the time of the REFD or FB edge that the PFD compares (s^2/Hz).
    density: a function of offset frequency giving the single-sided density.
    """

    name: str
    kind: str
    density: object


def output_noise(frequency_hz, source, p):
    """Single-sided output phase noise in rad^2/Hz caused by one source."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(source.density(frequency_hz), dtype=float)
    if density.shape != frequency_hz.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError(f"noise source {source.name} gave a bad density")
    high_pass = np.abs(error_transfer(frequency_hz, p)) ** 2
    oscillator = (p.kvco_hz_per_v / frequency_hz) ** 2
    if source.kind == "phase":
        return density * high_pass
    if source.kind == "vreg":
        return density * oscillator * high_pass
    if source.kind == "vctrl":
        return density * np.abs(p.regulator(frequency_hz)) ** 2 * oscillator * high_pass
    if source.kind == "current":
        return density * np.abs(forward(frequency_hz, p)) ** 2 * high_pass
    if source.kind == "edge":
        # an edge early by t is a reference phase of 2 pi fREF t, which reaches the output times N
        return density * (2 * np.pi * p.f_out_hz) ** 2 * np.abs(1 - error_transfer(frequency_hz, p)) ** 2
    raise ValueError(f"noise source {source.name} has unknown kind {source.kind!r}")


def resistor(p, temperature_c):
    """The filter resistor's 4kTR, carried to VCTRL through the C2 divider, as a vctrl source."""
    kelvin = temperature_c + constants.zero_Celsius

    def density(frequency_hz):
        s = 2j * np.pi * frequency_hz
        divider = 1 / (s * p.c2_f) / (p.r_ohm + 1 / (s * p.c1_f) + 1 / (s * p.c2_f))
        return 4 * constants.k * kelvin * p.r_ohm * np.abs(divider) ** 2

    return Source("resistor", "vctrl", density)


def pump(name, density_on, on_time_s, p):
    """Pump or bias current noise, flowing only while the pump's sources are on at lock."""
    if not 0 < on_time_s < 1 / p.f_ref_hz:
        raise ValueError(f"pump on-time {on_time_s:g} s is outside one reference period")
    return Source(name, "current", lambda frequency_hz: density_on(frequency_hz) * on_time_s * p.f_ref_hz)


def grid(points=600, band=BAND_HZ):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def jitter(frequency_hz, phase_density, f_out_hz):
    """RMS jitter in seconds from a single-sided phase noise density over the given grid."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if frequency_hz.shape != phase_density.shape or frequency_hz.size < 2:
        raise ValueError("frequency and density must be arrays of equal length")
    if np.any(np.diff(frequency_hz) <= 0) or not np.all(np.isfinite(phase_density)) or np.any(phase_density < 0):
        raise ValueError("frequency must increase and the density be finite and not negative")
    return float(np.sqrt(np.trapezoid(phase_density, frequency_hz)) / (2 * np.pi * f_out_hz))
