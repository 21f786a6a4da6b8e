import sys
from pathlib import Path

# the project root goes ahead of benches/, which another test puts on the path and whose model.py is
# the model bench script, not this package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest
from scipy import signal

import model
from regstrobe import measure

from test_model_loop import C1, C2, KVCO, N, R, textbook


def continuous_error(p, times, step):
    """Phase error of the continuous-time loop, 1/(1 + G) with no delay, to a step of REF."""
    # G(s) = K (1 + s tz) / (s^2 (C1 + C2) (1 + s tp)), K = ICP KVCO / N
    gain = p.icp_a * KVCO / N
    tz, tp = R * C1, R * C1 * C2 / (C1 + C2)
    numerator = np.polymul([1, 0, 0], [(C1 + C2) * tp, C1 + C2])
    denominator = np.polyadd(numerator, [0, 0, gain * tz, gain])
    _, response = signal.step((numerator, denominator), T=times)
    return step * response


def test_slow_loop_matches_the_continuous_one():
    p = textbook(icp=textbook().icp_a / 100)
    times, errors = model.phase_step(p, 1e-9, cycles=2500)
    expected = continuous_error(p, times + 0.5 / p.f_ref_hz, 1e-9)
    assert np.max(np.abs(errors - expected)) < 0.03e-9


def test_step_starts_at_its_size_and_settles_with_the_right_sign():
    p = textbook()
    times, errors = model.phase_step(p, 1e-9)
    # the pump is on for the step before the first FB edge, so that edge comes a little early
    assert times[0] == 0 and errors[0] == pytest.approx(1e-9, rel=0.03)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 1e-12
    late = model.phase_step(p, -1e-9)[1]
    assert late[0] == pytest.approx(-1e-9, rel=0.03)
    assert late[1] > late[0] and abs(late[-1]) < 1e-12
    assert 0.1e-6 < measure.settling_time(times, errors, 100e-12) < 1e-6


def test_more_delay_settles_later():
    fast = measure.settling_time(*model.phase_step(textbook(), 1e-9), 100e-12)
    slow = measure.settling_time(*model.phase_step(textbook(icp=textbook().icp_a / 2), 1e-9), 100e-12)
    assert slow > fast


def test_step_outside_the_pfd_range_fails():
    with pytest.raises(ValueError):
        model.phase_step(textbook(), 12e-9)
