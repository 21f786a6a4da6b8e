import sys
from pathlib import Path

# the project root goes ahead of benches/, which another test puts on the path and whose model.py is
# the model bench script, not this package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import math

import numpy as np
import pytest
from scipy import constants

import model
from model import noise

from test_model_loop import F_REF, KVCO, N, textbook


def test_white_phase_noise_integrates_to_known_jitter():
    frequency = np.linspace(10e3, 25e6, 2001)
    density = np.full(frequency.size, 1e-12)
    expected = math.sqrt(1e-12 * (25e6 - 10e3)) / (2 * math.pi * 800e6)
    assert model.jitter(frequency, density, 800e6) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        model.jitter(frequency, -density, 800e6)
    with pytest.raises(ValueError):
        model.jitter(frequency[::-1], density, 800e6)


def test_loop_high_passes_the_ring():
    p = textbook()
    fc = model.unity_gain(p)
    ring = model.Source("ring", "phase", lambda f: np.ones_like(f))
    low, high = model.output_noise(np.array([fc / 100, fc * 100]), ring, p)
    assert high == pytest.approx(1, rel=0.02)
    assert low == pytest.approx(1 / abs(model.open_loop(fc / 100, p)) ** 2, rel=0.02)
    assert low < 1e-5


def test_regulator_noise_goes_through_kvco():
    p = textbook()
    vreg = model.Source("regulator", "vreg", lambda f: np.full(f.shape, 1e-16))
    ring = model.Source("ring", "phase", lambda f: (KVCO / f) ** 2 * 1e-16)
    frequency = np.array([3e5, 3e6, 2e7])
    assert model.output_noise(frequency, vreg, p) == pytest.approx(model.output_noise(frequency, ring, p), rel=1e-9)


def test_pump_noise_low_passes_and_scales_with_on_time():
    p = textbook()
    density = lambda f: np.full(f.shape, 1e-24)
    short = noise.pump("pump", density, 0.2e-9, p)
    long = noise.pump("pump", density, 0.4e-9, p)
    frequency = np.array([1e4, 1e8])
    quiet, loud = model.output_noise(frequency, short, p), model.output_noise(frequency, long, p)
    assert loud == pytest.approx(2 * quiet, rel=1e-9)
    # well inside the bandwidth the output follows the pump noise times (2 pi N / ICP)^2
    assert quiet[0] == pytest.approx(1e-24 * 0.2e-9 * F_REF * (2 * math.pi * N / p.icp_a) ** 2, rel=0.02)
    assert quiet[1] < quiet[0] * 1e-4
    with pytest.raises(ValueError):
        noise.pump("pump", density, 30e-9, p)


def test_resistor_noise_inside_the_band_is_4ktr_through_the_loop():
    p = textbook()
    source = noise.resistor(p, 27)
    # near fc the divider of C2 against R and C1 is close to one, and VCTRL noise reaches the output
    frequency = np.array([1e4])
    vctrl = 4 * constants.k * 300.15 * p.r_ohm * abs(1 / (1 + (2j * math.pi * 1e4 * p.c2_f) * (p.r_ohm + 1 / (2j * math.pi * 1e4 * p.c1_f)))) ** 2
    as_vctrl = model.Source("vctrl", "vctrl", lambda f: np.full(f.shape, vctrl))
    assert model.output_noise(frequency, source, p) == pytest.approx(model.output_noise(frequency, as_vctrl, p), rel=1e-6)


def test_bad_source_fails():
    p = textbook()
    with pytest.raises(ValueError):
        model.output_noise(np.array([1e5]), model.Source("x", "phase", lambda f: np.full(f.shape, np.nan)), p)
    with pytest.raises(ValueError):
        model.output_noise(np.array([1e5]), model.Source("x", "kelvin", lambda f: np.ones_like(f)), p)
