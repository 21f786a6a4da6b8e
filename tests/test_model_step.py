import sys
from pathlib import Path

# the project root goes ahead of benches/, which another test puts on the path and whose model.py is
# the model bench script, not this package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest
from scipy import signal

import model
from model.step import SampledLoop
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


def test_a_late_step_cycle_changes_nothing_in_lock():
    p = textbook()
    first = model.phase_step(p, 1e-9, cycles=40)
    later = model.phase_step(p, 1e-9, cycles=40, step_cycle=6)
    assert np.allclose(later[0], first[0], rtol=0, atol=1e-15)
    assert np.allclose(later[1], first[1], rtol=0, atol=1e-15)


def test_a_constant_move_of_the_reference_path_adds_to_the_step():
    p = textbook()
    moved = model.phase_step(p, 1e-9, cycles=60, reference_moves=[0.3e-9])[1]
    smaller = model.phase_step(p, 0.7e-9, cycles=60)[1]
    assert np.allclose(moved, smaller, rtol=0, atol=1e-14)


def test_a_path_move_that_cancels_the_step_leaves_the_loop_in_lock():
    p = textbook()
    moves = np.r_[np.zeros(4), np.full(10, 1e-9)]
    times, errors = model.phase_step(p, 1e-9, cycles=30, reference_moves=moves, step_cycle=5)
    assert times[0] == 0 and np.max(np.abs(errors)) < 1e-14


def test_a_path_that_moves_late_after_the_step_undershoots_deeper():
    p = textbook()
    ramp = np.r_[np.zeros(5), np.linspace(0, 0.8e-9, 12), np.full(5, 0.8e-9)]
    fixed = model.phase_step(p, 1e-9, cycles=60, step_cycle=5)[1]
    moving = model.phase_step(p, 1e-9, cycles=60, reference_moves=ramp, step_cycle=5)[1]
    assert moving[0] == pytest.approx(fixed[0], abs=1e-15)
    assert moving[3] < fixed[3] - 100e-12
    assert moving.min() < 2 * fixed.min()
    # an earlier path the other way round
    early = model.phase_step(p, 1e-9, cycles=60, reference_moves=-ramp, step_cycle=5)[1]
    assert early[3] > fixed[3] + 100e-12


def test_bad_moves_or_step_cycle_fail():
    with pytest.raises(ValueError):
        model.phase_step(textbook(), 1e-9, reference_moves=[0.0, float("nan")])
    with pytest.raises(ValueError):
        model.phase_step(textbook(), 1e-9, reference_moves=[12e-9])
    with pytest.raises(ValueError):
        model.phase_step(textbook(), 1e-9, step_cycle=0)


def test_a_fast_start_brings_fb_early_by_its_frequency_error():
    p = textbook()
    # a regulator with a pole at 20 MHz and gain 0.9 still rests at its DC gain
    frequency = np.logspace(3, 9, 61)
    lagging = textbook(regulator=model.Regulator(frequency, 0.9 / (1 + 1j * frequency / 20e6)))
    for loop in (SampledLoop(p), SampledLoop(lagging)):
        rest = loop.rest(800.0)
        assert loop.phase_rate(rest) == pytest.approx(800.0)
        assert rest[0] == pytest.approx(rest[1]) and rest[0] > 0
        assert np.allclose(loop.advance(rest, 1e-6, 0.0)[:-1], rest[:-1], rtol=1e-4, atol=0)
    assert SampledLoop(lagging).rest(800.0)[1] == pytest.approx(SampledLoop(p).rest(800.0)[1] / 0.9, rel=1e-3)
    # 1000 ppm over the first 20 ns period brings the first FB edge 20 ps early
    still = model.phase_step(p, 1e-9, cycles=200)[1]
    fast = model.phase_step(p, 1e-9, cycles=200, start_frequency_error=1e-3)[1]
    slow = model.phase_step(p, 1e-9, cycles=200, start_frequency_error=-1e-3)[1]
    assert fast[0] - still[0] == pytest.approx(-20e-12, rel=0.05)
    assert slow[0] - still[0] == pytest.approx(20e-12, rel=0.05)
    assert abs(fast[-1] - still[-1]) < 1e-12


def test_a_start_error_beyond_a_percent_fails():
    with pytest.raises(ValueError):
        model.phase_step(textbook(), 1e-9, start_frequency_error=0.05)
    with pytest.raises(ValueError):
        model.phase_step(textbook(), 1e-9, start_frequency_error=float("nan"))
