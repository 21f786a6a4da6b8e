import numpy as np
import pytest

from regstrobe import loopbench

PERIOD = loopbench.T_REF
SETUP = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")


def square(t, edges, high, vdd=1.8, rise=50e-12):
    """A clock that rises at each edge and stays high for the given time, with linear edges."""
    wave = np.zeros_like(t)
    for edge in edges:
        window = (t > edge - rise) & (t < edge + high + rise)
        wave[window] = np.maximum(wave[window], np.clip((t[window] - edge + rise / 2) / rise, 0, 1)
                                  * np.clip((edge + high - t[window] + rise / 2) / rise, 0, 1))
    return vdd * wave


@pytest.mark.parametrize("step", [1e-9, -0.3e-9])
def test_reference_timing_places_the_step(step):
    first, delay = 0.5 * PERIOD, 1.2e-9
    refd = first + delay + np.arange(8) * PERIOD
    fb = np.arange(1, 9) * PERIOD + 3.3e-9
    start, enable, target = loopbench.reference_timing(first, refd, fb, step, preset_cycles=3)
    shifted = refd + (start - first)
    compared = shifted[np.argmin(abs(shifted - (target - step)))]
    assert target == pytest.approx(fb[3])
    assert target - compared == pytest.approx(step)
    assert enable == pytest.approx(compared - PERIOD / 2)
    assert start >= 0.25 * PERIOD


def test_reference_timing_needs_fb_edges():
    with pytest.raises(ValueError):
        loopbench.reference_timing(0.5 * PERIOD, np.array([11e-9, 31e-9]), np.array([1e-9, 21e-9]), 1e-9, 3)


def edges_and_waves(errors, t_step=10e-12, power=-4e-3, vctrl=None):
    count = errors.size
    t = np.arange(0, (count + 1) * PERIOD, t_step)
    refd = (np.arange(count) + 0.25) * PERIOD
    clock = np.arange(0, (count + 1) * PERIOD, PERIOD / 16) + 0.1e-9
    return t, {
        "refd": square(t, refd, 2e-9),
        "fb": square(t, refd + errors, 5e-9),
        "clk_out": square(t, clock, PERIOD / 32),
        "idd": np.full_like(t, power),
        "vctrl": np.full_like(t, 0.9) if vctrl is None else vctrl(t),
    }


@pytest.mark.parametrize("late", [40e-12, -40e-12])
def test_settling_figures_sign(late):
    errors = late + 1e-9 * np.exp(-np.arange(30) / 3)
    t, values = edges_and_waves(errors)
    result = loopbench.settling_figures(SETUP, t, values, enable=0.1 * PERIOD)
    assert result["spe_ps"] == pytest.approx(late * 1e12, abs=1.0)
    assert result["lock_error_ps"] == pytest.approx(abs(late) * 1e12, abs=1.5)
    assert result["step_ps"] == pytest.approx((late + 1e-9) * 1e12, abs=1.0)
    assert result["cycles"] == 30


@pytest.mark.parametrize("position", [20, 29])
def test_settling_peak_at_either_end_of_the_window(position):
    errors = np.full(30, 10e-12)
    errors[position] = 70e-12
    t, values = edges_and_waves(errors)
    assert loopbench.settling_figures(SETUP, t, values, enable=0.1 * PERIOD)["lock_error_ps"] == pytest.approx(70, abs=1)


def test_settling_refuses_a_dead_fb():
    t, values = edges_and_waves(np.full(30, 10e-12))
    values["fb"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        loopbench.settling_figures(SETUP, t, values, enable=0.1 * PERIOD)


@pytest.mark.parametrize("lead, slope", [(50e-12, 1.0), (50e-12, -1.0), (-50e-12, 1.0)])
def test_transistor_figures(lead, slope):
    phase = 12e-12
    errors = phase + lead * np.exp(-np.arange(11) / 4)
    t, values = edges_and_waves(errors, vctrl=lambda t: 0.9 + slope * 1e-3 * t / t[-1])
    result = loopbench.transistor_figures(SETUP, t, values, enable=0.1 * PERIOD, phase=phase)
    assert result["transistor_step_ps"] == pytest.approx(lead * 1e12, abs=1.0)
    assert result["transistor_correction_sign"] == np.sign(slope) * np.sign(lead)
    assert result["transistor_count_min"] == result["transistor_count_max"] == 16
    assert result["power_mw"] == pytest.approx(7.2, rel=1e-3)
    assert np.sign(result["transistor_vctrl_change_mv"]) == slope
    assert result["ref_spur_dbc"] < -80


def test_transistor_count_sees_a_missing_clock_edge():
    errors = np.full(11, 12e-12)
    t, values = edges_and_waves(errors)
    clock_edges = np.arange(0, 12 * PERIOD, PERIOD / 16) + 0.1e-9
    values["clk_out"] = square(t, np.delete(clock_edges, 40), PERIOD / 32)
    result = loopbench.transistor_figures(SETUP, t, values, enable=0.1 * PERIOD, phase=12e-12)
    assert result["transistor_count_min"] == 15
    assert result["transistor_count_max"] == 16


def test_fit_oscillator_recovers_a_quadratic_law():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    law = lambda volts: 0.8e9 + 2.0e9 * (volts - 0.93) + 1.5e9 * (volts - 0.93) ** 2
    for volts in (0.79, 0.94, 1.09, 0.93):
        setup.runs[(2, round(volts, 6))] = (law(volts), 2.8e-3 * volts / 0.93)
    setup.runs[(5, 0.94)] = (0.5e9, 1e-3)
    fit = loopbench.fit_oscillator(setup, 2, 0.93)
    assert fit["osc_f0"] == pytest.approx(0.8)
    assert fit["osc_f1"] == pytest.approx(2.0)
    assert fit["osc_f2"] == pytest.approx(1.5)
    assert fit["osc_g"] == pytest.approx(2.8e-3 / 0.93)
    assert fit["div_n"] == 16


def test_fit_oscillator_needs_three_points():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    setup.runs[(2, 0.9)] = (0.8e9, 2e-3)
    setup.runs[(2, 1.0)] = (0.9e9, 2e-3)
    with pytest.raises(ValueError):
        loopbench.fit_oscillator(setup, 2, 0.93)
