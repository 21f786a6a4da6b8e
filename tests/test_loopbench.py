import numpy as np
import pytest

from regstrobe import loopbench

PERIOD = loopbench.T_REF


def square(t, edges, high, vdd=1.8, rise=50e-12):
    """A clock that rises at each edge and stays high for the given time, with linear edges."""
    wave = np.zeros_like(t)
    for edge in edges:
        wave = np.maximum(wave, np.clip((t - edge + rise / 2) / rise, 0, 1) * np.clip((edge + high - t + rise / 2) / rise, 0, 1))
    return vdd * wave


def test_reference_timing_places_the_step():
    fb = np.arange(1, 10) * PERIOD + 3.3e-9
    first, enable, target = loopbench.reference_timing(0.5 * PERIOD, fb, delay=1.2e-9)
    reference_edges = first + np.arange(12) * PERIOD
    compared = reference_edges[np.argmin(abs(reference_edges + 1.2e-9 - target))]
    assert target == pytest.approx(fb[loopbench.PRESET_CYCLES])
    assert target - (compared + 1.2e-9) == pytest.approx(loopbench.STEP)
    assert enable == pytest.approx(compared - PERIOD / 2)
    assert enable > (loopbench.PRESET_CYCLES - 1) * PERIOD


def test_reference_timing_needs_fb_edges():
    with pytest.raises(ValueError):
        loopbench.reference_timing(0.5 * PERIOD, np.array([1e-9, 21e-9]), 1e-9)


@pytest.mark.parametrize("late", [40e-12, -40e-12])
def test_figures_sign_and_power(late):
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    t = np.arange(0, 30 * PERIOD, 5e-12)
    refd_edges = (np.arange(30) + 0.25) * PERIOD
    # FB settles from a 1 ns lag to a fixed error
    errors = late + 1e-9 * np.exp(-np.arange(30) / 3)
    fb_edges = refd_edges + errors
    clock_edges = np.arange(0, 30 * PERIOD, PERIOD / 16) + 0.1e-9
    values = {
        "refd": square(t, refd_edges, 2e-9),
        "fb": square(t, fb_edges, 5e-9),
        "clk_out": square(t, clock_edges, PERIOD / 32),
        "idd": np.full_like(t, -4e-3),
        "vctrl": np.full_like(t, 0.9),
    }
    result = loopbench.figures(setup, t, values, enable=0.1 * PERIOD)
    assert result["spe_ps"] == pytest.approx(late * 1e12, abs=1.0)
    assert result["lock_error_ps"] == pytest.approx(abs(late) * 1e12, abs=1.5)
    assert result["step_ps"] == pytest.approx((late + 1e-9) * 1e12, abs=1.0)
    assert result["power_mw"] == pytest.approx(7.2, rel=1e-3)
    assert result["ref_spur_dbc"] < -80


def test_figures_peak_at_either_end_of_the_window():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    t = np.arange(0, 30 * PERIOD, 5e-12)
    refd_edges = (np.arange(30) + 0.25) * PERIOD
    clock_edges = np.arange(0, 30 * PERIOD, PERIOD / 16) + 0.1e-9
    for position in (20, 29):
        errors = np.full(30, 10e-12)
        errors[position] = 70e-12
        values = {"refd": square(t, refd_edges, 2e-9), "fb": square(t, refd_edges + errors, 5e-9),
                  "clk_out": square(t, clock_edges, PERIOD / 32), "idd": np.full_like(t, -1e-3),
                  "vctrl": np.full_like(t, 0.9)}
        result = loopbench.figures(setup, t, values, enable=0.1 * PERIOD)
        assert result["lock_error_ps"] == pytest.approx(70, abs=1)


def test_figures_refuses_a_dead_clock():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    t = np.arange(0, 30 * PERIOD, 5e-12)
    refd_edges = (np.arange(30) + 0.25) * PERIOD
    values = {"refd": square(t, refd_edges, 2e-9), "fb": np.zeros_like(t), "clk_out": np.zeros_like(t),
              "idd": np.full_like(t, -1e-3), "vctrl": np.full_like(t, 0.9)}
    with pytest.raises(ValueError):
        loopbench.figures(setup, t, values, enable=0.1 * PERIOD)
