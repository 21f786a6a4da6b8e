import math
import sys
from pathlib import Path

import pytest

sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))

import ring_temperature as swap_bench  # noqa: E402

WINDOW = (0.6, 1.3)
LIMITS = ((0.6, 0.45), (1.3, 1.8))


def ring(threshold, top=2.0e9, step=0.9):
    """Frequency of a band at a VREG, falling with the band code and rising with the overdrive."""
    def frequency(band, volts):
        return top * step**band * max(volts - threshold, 1e-3) ** 1.5
    return frequency


def counted(frequency):
    seen = []

    def run(volts):
        seen.append(volts)
        return frequency(volts)
    return run, seen


# ends and window

@pytest.mark.parametrize("temp, other", [(-40, 105), (105, -40), ("-40.0", 105), (104.7, -40)])
def test_other_end(temp, other):
    assert swap_bench.other_end(temp) == other


@pytest.mark.parametrize("temp", [27, 0, "hot", ""])
def test_other_end_refuses_a_middle_or_garbled_temperature(temp):
    with pytest.raises(ValueError):
        swap_bench.other_end(temp)


def test_control_window_floor_only_at_ss_cold_low_supply():
    assert swap_bench.control_window("ss", 1.71, -40) == (0.7, 1.3)
    assert swap_bench.control_window("ss", 1.71, 105) == (0.6, 1.3)
    assert swap_bench.control_window("ff", 1.71, -40) == (0.6, 1.3)
    assert swap_bench.control_window("ss", 1.89, -40) == (0.6, 1.3)


def test_window_margin_takes_the_nearer_edge_either_side():
    assert swap_bench.window_margin(0.65, WINDOW) == pytest.approx(0.05)
    assert swap_bench.window_margin(1.22, WINDOW) == pytest.approx(0.08)
    assert swap_bench.window_margin(1.40, WINDOW) == pytest.approx(-0.10)
    assert swap_bench.window_margin(0.50, WINDOW) == pytest.approx(-0.10)


# header

def test_header_gets_the_other_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_1v71_n40\n.option seed=1\n.temp -40\n.param vdd=1.71\n")
    setup = swap_bench.loopbench.Setup(tmp_path, 1.71, str(header), "cells.spice")
    other = swap_bench.at_temperature(setup, 105)
    text = Path(other.header).read_text()
    assert ".temp 105\n" in text and ".temp -40" not in text and ".param vdd=1.71" in text
    assert Path(other.header).parent == tmp_path / "temp_105" and other.netlist == "cells.spice"


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp -40\n"])
def test_header_without_exactly_one_temperature_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    setup = swap_bench.loopbench.Setup(tmp_path, 1.71, str(header), "cells.spice")
    with pytest.raises(ValueError):
        swap_bench.at_temperature(setup, 105)


def test_missing_header_fails(tmp_path):
    setup = swap_bench.loopbench.Setup(tmp_path, 1.71, str(tmp_path / "absent.spice"), "cells.spice")
    with pytest.raises(OSError):
        swap_bench.at_temperature(setup, 105)


# calibration margin

def test_calibration_margin_inside_is_the_nearer_end():
    assert swap_bench.calibration_margin(800e6, 700e6, 1000e6) == pytest.approx(0.125)
    assert swap_bench.calibration_margin(800e6, 500e6, 840e6) == pytest.approx(0.05)


def test_calibration_margin_outside_is_negative_either_side():
    assert swap_bench.calibration_margin(550e6, 605e6, 900e6) == pytest.approx(-0.1)
    assert swap_bench.calibration_margin(800e6, 500e6, 720e6) == pytest.approx(-0.1)


@pytest.mark.parametrize("low, high", [(900e6, 700e6), (800e6, 800e6), (math.nan, 900e6), (700e6, math.inf), (0, 900e6)])
def test_calibration_margin_refuses_a_garbled_band(low, high):
    with pytest.raises(ValueError):
        swap_bench.calibration_margin(800e6, low, high)


# lock search

def test_lock_inside_the_calibration_voltages():
    frequency = ring(0.4)
    run, seen = counted(lambda volts: frequency(3, volts))
    target = 800e6
    volts, runs = swap_bench.lock_vreg(run, target, 0.85, 1.15, LIMITS)
    assert frequency(3, volts) == pytest.approx(target, rel=swap_bench.TOLERANCE)
    exact = 0.4 + (target / (2.0e9 * 0.9**3)) ** (1 / 1.5)
    assert volts == pytest.approx(exact, abs=2e-3)
    assert runs == len(seen) <= 2 + swap_bench.SEARCH_RUNS
    assert all(0.85 <= point <= 1.15 for point in seen)


def test_lock_below_vcal_low_widens_down_only():
    frequency = ring(0.25)
    run, seen = counted(lambda volts: frequency(0, volts))
    volts, _ = swap_bench.lock_vreg(run, 550e6, 0.75, 1.0, LIMITS)
    assert 0.65 < volts < 0.70 and frequency(0, volts) == pytest.approx(550e6, rel=swap_bench.TOLERANCE)
    assert seen[:4] == [0.75, 1.0, pytest.approx(0.70), pytest.approx(0.65)]
    assert min(seen) == pytest.approx(0.65) and max(seen) == 1.0


def test_lock_widens_by_steps_to_the_window_edge_before_the_limit():
    frequency = ring(0.25)
    run, seen = counted(lambda volts: frequency(0, volts))
    volts, _ = swap_bench.lock_vreg(run, 300e6, 0.75, 1.0, LIMITS)
    assert 0.45 < volts < 0.6 and frequency(0, volts) == pytest.approx(300e6, rel=swap_bench.TOLERANCE)
    assert seen[:6] == [0.75, 1.0, pytest.approx(0.70), pytest.approx(0.65), 0.6, 0.45]


def test_lock_above_vcal_high_widens_up_only():
    frequency = ring(0.7)
    run, seen = counted(lambda volts: frequency(6, volts))
    volts, _ = swap_bench.lock_vreg(run, 800e6, 1.0, 1.2, LIMITS)
    assert volts > 1.2 and frequency(6, volts) == pytest.approx(800e6, rel=swap_bench.TOLERANCE)
    assert min(seen) == 1.0


def test_lock_past_the_window_edge_goes_to_the_limit():
    frequency = ring(0.7)
    run, seen = counted(lambda volts: frequency(10, volts))
    volts, _ = swap_bench.lock_vreg(run, 800e6, 1.0, 1.2, LIMITS)
    assert 1.3 < volts < 1.8 and 1.3 in seen and 1.8 in seen
    assert swap_bench.window_margin(volts, WINDOW) < 0


@pytest.mark.parametrize("band, target", [(15, 800e6), (0, 100e6)])
def test_unreachable_target_is_a_negative_margin(band, target):
    frequency = ring(0.3)
    with pytest.raises(swap_bench.Unreachable) as miss:
        swap_bench.lock_vreg(lambda volts: frequency(band, volts), target, 0.9, 1.2, LIMITS)
    edge = frequency(band, 1.8) if target > frequency(band, 1.2) else frequency(band, 0.45)
    assert miss.value.margin == pytest.approx(-abs(target - edge) / target)
    assert miss.value.margin < 0


def test_lock_refuses_a_falling_curve():
    with pytest.raises(ValueError):
        swap_bench.lock_vreg(lambda volts: 1e9 / volts, 800e6, 0.9, 1.2, LIMITS)


def test_lock_refuses_a_garbled_run():
    with pytest.raises(ValueError):
        swap_bench.lock_vreg(lambda volts: math.nan, 800e6, 0.9, 1.2, LIMITS)


# whole swap

def run_swap(home, other, vcal_home, vcal_other):
    figures = {}
    failures = swap_bench.swap(home, other, vcal_home, vcal_other, WINDOW, 1.8, figures.update)
    return figures, failures


def test_swap_with_a_slower_other_end_locks_higher():
    home, other = ring(0.40), ring(0.48)
    figures, failures = run_swap(home, other, (0.84, 1.0, 1.16), (0.92, 1.08, 1.24))
    assert not failures
    for n in swap_bench.DIVIDE_RATIOS:
        band = figures[f"band_n{n}"]
        assert home(band, 1.0) >= n * 50e6 > home(band + 1, 1.0)
        home_lock = swap_bench.lock_vreg(lambda volts: home(band, volts), n * 50e6, 0.84, 1.16, LIMITS)[0]
        assert figures[f"vreg_other_n{n}_v"] == pytest.approx(home_lock + 0.08, abs=3e-3)
        assert figures[f"f_vcall_other_n{n}_mhz"] == pytest.approx(other(band, 0.92) / 1e6)
        assert figures[f"f_vcalh_other_n{n}_mhz"] == pytest.approx(other(band, 1.24) / 1e6)


def test_swap_records_a_miss_without_failing():
    home, other = ring(0.40), ring(1.3)
    figures, failures = run_swap(home, other, (0.84, 1.0, 1.16), (1.4, 1.55, 1.7))
    assert not failures
    assert figures["calibration_margin_n16_pct"] < 0
    assert figures["reach_margin_n16_pct"] < 0 and "vreg_other_n16_v" not in figures


def test_swap_returns_a_failed_run_and_keeps_the_other_figures():
    fast = ring(0.25)

    def broken(band, volts):
        if volts < 0.8:
            raise swap_bench.ngspice.SimulationError("timestep too small")
        return fast(band, volts)

    figures, failures = run_swap(ring(0.4), broken, (0.84, 1.0, 1.16), (0.84, 1.0, 1.16))
    assert len(failures) == 2 and all("timestep too small" in failure for failure in failures)
    assert figures["calibration_margin_n11_pct"] < 0 and "vreg_other_n11_v" not in figures


def test_swap_stops_when_a_calibration_voltage_run_fails():
    def broken(band, volts):
        raise swap_bench.ngspice.SimulationError("no such vector")

    with pytest.raises(swap_bench.ngspice.SimulationError):
        run_swap(ring(0.4), broken, (0.84, 1.0, 1.16), (0.84, 1.0, 1.16))
