import sys
from pathlib import Path

# the project root goes ahead of benches/, which another test puts on the path and whose model.py is
# the model bench script, not this package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import math

import numpy as np
import pytest

import model
from model import loop

R, C1, C2 = 5e3, 114e-12, 114e-12 / 50
KVCO, N, F_REF = 2.2e9, 16, 50e6


def textbook(icp=None, td=0.0, regulator=None, n=N):
    """Type-II loop whose unity-gain frequency sits where the filter's phase peaks."""
    tz, tp = R * C1, R * C1 * C2 / (C1 + C2)
    peak = 1 / math.sqrt(tz * tp)
    if icp is None:
        # |G| = ICP R KVCO C1/(C1+C2) / (N w) * |1 + j w tz| / |1 + j w tp| / (w tz) ... solved for |G| = 1
        gain = abs((1 + 1j * peak * tz) / (1j * peak * (C1 + C2) * (1 + 1j * peak * tp)))
        icp = n * peak / (gain * KVCO)
    return model.LoopParameters(icp_a=icp, r_ohm=R, c1_f=C1, c2_f=C2, kvco_hz_per_v=KVCO, n=n, f_ref_hz=F_REF,
                                td_s=td, regulator=regulator or model.Regulator.unity())


def without_sampling(p):
    """The same loop with the half-period sampling delay cancelled, for textbook answers."""
    return model.LoopParameters(**{**{k: v for k, v in p.as_dict().items() if k != "regulator"},
                                   "td_s": 0.0, "regulator": p.regulator}), -0.5 / p.f_ref_hz


def test_type_two_loop_crosses_where_its_phase_peaks(monkeypatch):
    p = textbook()
    monkeypatch.setattr(model.LoopParameters, "delay_s", property(lambda self: 0.0))
    b = 1 + C1 / C2
    peak_hz = 1 / (2 * math.pi * math.sqrt(R * C1 * R * C1 * C2 / (C1 + C2)))
    assert model.unity_gain(p) == pytest.approx(peak_hz, rel=1e-6)
    assert model.phase_margin(p) == pytest.approx(math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=0.01)


def test_delay_and_doublet_cost_margin():
    p = textbook()
    fc = model.unity_gain(p)
    # the half period and td cost w (T/2 + td) of phase at fc
    late = textbook(td=1e-9)
    assert model.phase_margin(p, fc) - model.phase_margin(late, fc) == pytest.approx(360 * fc * 1e-9, rel=1e-6)
    frequency = np.logspace(3, 9.5, 200)
    s = 2j * np.pi * frequency
    doublet = (1 + s / (2 * np.pi * 1.5e6)) / (1 + s / (2 * np.pi * 1.4e6))
    assert model.phase_margin(textbook(regulator=model.Regulator(frequency, doublet))) < model.phase_margin(p)


def test_bandwidth_scales_with_pump_current_not_sign_or_half():
    p = textbook()
    double = textbook(icp=2 * p.icp_a)
    assert model.unity_gain(double) / model.unity_gain(p) > 1.5
    assert model.unity_gain(textbook(icp=p.icp_a, n=2 * N)) < model.unity_gain(p)


def test_filter_impedance_limits():
    low, high = loop.filter_impedance([1.0, 1e12], R, C1, C2)
    assert abs(low) == pytest.approx(1 / (2 * math.pi * (C1 + C2)), rel=1e-3)
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 1e12 * C2), rel=1e-3)


@pytest.mark.parametrize("name, value", [("icp_a", -1e-6), ("r_ohm", float("nan")), ("c1_f", "114p"),
                                         ("n", 16.5), ("td_s", -1e-9), ("kvco_hz_per_v", 0)])
def test_garbled_parameter_fails(name, value):
    values = {k: v for k, v in textbook().as_dict().items() if k != "regulator"}
    values[name] = value
    with pytest.raises((ValueError, TypeError)):
        model.LoopParameters.from_dict(values, model.Regulator.unity())


def test_missing_parameter_fails():
    values = {k: v for k, v in textbook().as_dict().items() if k != "regulator"}
    del values["kvco_hz_per_v"]
    with pytest.raises(KeyError):
        model.LoopParameters.from_dict(values, model.Regulator.unity())


def test_regulator_table_rejects_garbage():
    frequency = np.logspace(3, 9, 20)
    with pytest.raises(ValueError):
        model.Regulator(frequency, np.full(20, np.nan))
    with pytest.raises(ValueError):
        model.Regulator(frequency[::-1], np.ones(20))
    with pytest.raises(ValueError):
        model.Regulator(frequency, 0.1 * np.ones(20))
    with pytest.raises(ValueError):
        model.Regulator.unity()(1e12)


def test_regulator_fit_follows_the_doublet():
    frequency = np.logspace(3, 9, 121)
    s = 2j * np.pi * frequency
    transfer = 0.98 * (1 + s / (2 * np.pi * 1.45e6)) / ((1 + s / (2 * np.pi * 1.2e6)) * (1 + s / (2 * np.pi * 45e6))
                                                       * (1 + s / (2 * np.pi * 300e6)))
    regulator = model.Regulator(frequency, transfer)
    assert sorted(np.real(regulator.poles_hz))[0] == pytest.approx(1.2e6, rel=1e-3)
    assert regulator.fit_error() < 1e-3
    a, b, c, d = regulator.state_space()
    value = (c @ np.linalg.solve(1j * 2 * np.pi * 2e6 * np.eye(a.shape[0]) - a, b) + d)[0, 0]
    assert value == pytest.approx(regulator(2e6), rel=1e-3)
