import numpy as np
import pytest

from regstrobe import measure


def sine(frequency=5e6, stop=1e-6, points=10001, phase=0.3):
    t = np.linspace(0.0, stop, points)
    return t, np.sin(2 * np.pi * frequency * t + phase)


# crossings

def test_crossings_rise_and_fall():
    t, v = sine(phase=0.3)
    rise = measure.crossings(t, v, 0.0)
    fall = measure.crossings(t, v, 0.0, edge="fall")
    k = np.arange(5)
    assert np.allclose(rise, (k + 1 - 0.3 / (2 * np.pi)) / 5e6, atol=1e-13)
    assert np.allclose(fall, (k + 0.5 - 0.3 / (2 * np.pi)) / 5e6, atol=1e-13)


def test_crossings_off_center_level():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25), [0.25])
    assert np.allclose(measure.crossings(t, v, 0.25, edge="fall"), [2.75])


@pytest.mark.parametrize(
    "t, v",
    [
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, 1.0]),
        ([0.0], [0.0]),
    ],
    ids=["nan", "time-back", "lengths", "one-sample"],
)
def test_crossings_garbled(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="up")


# frequency

# edge transitions

def trapezoid(rise, fall, cycles=4, period=10e-9, high=1.0):
    t, v = [0.0], [0.0]
    for n in range(cycles):
        start = 1e-9 + n * period
        t += [start, start + rise, start + period / 2, start + period / 2 + fall]
        v += [0.0, high, high, 0.0]
    return np.array(t), np.array(v)


@pytest.mark.parametrize("rise, fall", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_transitions_known_ramps(rise, fall):
    t, v = trapezoid(rise, fall)
    starts, durations = measure.transitions(t, v, 0.1, 0.9)
    assert np.allclose(durations, 0.8 * rise, rtol=1e-9)
    assert starts[0] == pytest.approx(1e-9 + 0.1 * rise, rel=1e-9)
    _, durations = measure.transitions(t, v, 0.1, 0.9, "fall")
    assert np.allclose(durations, 0.8 * fall, rtol=1e-9)
    assert measure.transition_mean(t, v, 0.3, 0.7, "rise", 4) == pytest.approx(0.4 * rise, rel=1e-9)


def test_transitions_ringing_counted_once():
    # overshoot back under 0.9 and up again is one rise, not two
    t = np.array([0, 1, 2, 2.5, 3, 6, 7]) * 1e-9
    v = np.array([0, 1, 0.8, 1.0, 1.0, 1.0, 0.0])
    starts, durations = measure.transitions(t, v, 0.1, 0.9)
    assert durations.size == 1
    assert durations[0] == pytest.approx(0.8e-9)


def test_transitions_half_edge_not_counted():
    # records that begin and end halfway through an edge
    t = np.array([0, 1, 4, 5, 8, 8.5]) * 1e-9
    v = np.array([0.5, 0, 0, 1, 1, 0.5])
    _, rises = measure.transitions(t, v, 0.1, 0.9)
    _, falls = measure.transitions(t, v, 0.1, 0.9, "fall")
    assert rises.size == 1 and falls.size == 0
    v = np.array([0.5, 1, 1, 0, 0, 0.5])
    _, rises = measure.transitions(t, v, 0.1, 0.9)
    _, falls = measure.transitions(t, v, 0.1, 0.9, "fall")
    assert rises.size == 0 and falls.size == 1


def test_transition_mean_too_few_edges():
    t, v = trapezoid(100e-12, 100e-12, cycles=3)
    with pytest.raises(ValueError, match="3 whole rise edges found, 10 needed"):
        measure.transition_mean(t, v, 0.1, 0.9)


@pytest.mark.parametrize("low, high", [(0.9, 0.1), (0.5, 0.5), (np.nan, 0.9)])
def test_transitions_bad_levels(low, high):
    t, v = trapezoid(100e-12, 100e-12)
    with pytest.raises(ValueError, match="levels"):
        measure.transitions(t, v, low, high)


def test_transitions_garbled():
    t, v = trapezoid(100e-12, 100e-12)
    v[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.transitions(t, v, 0.1, 0.9)
    with pytest.raises(ValueError, match="edge"):
        measure.transitions(t, np.nan_to_num(v), 0.1, 0.9, "both")


def test_frequency_of_sine():
    t, v = sine(frequency=7.3e6, stop=2e-6, points=20001)
    assert measure.frequency(measure.crossings(t, v, 0.0)) == pytest.approx(7.3e6, rel=1e-6)


def test_frequency_two_edges():
    assert measure.frequency([1e-9, 3e-9]) == pytest.approx(5e8)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, np.nan, 3e-9], [1e-9, 3e-9, 2e-9]])
def test_frequency_garbled(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)


# phase errors

REF = 20e-9 * np.arange(40) + 3e-9


def test_phase_errors_fb_late_is_positive():
    times, errors = measure.phase_errors(REF, REF + 30e-12)
    assert np.allclose(errors, 30e-12, atol=1e-16)
    assert np.array_equal(times, REF)
    times, errors = measure.phase_errors(REF, REF - 30e-12)
    assert np.allclose(errors, -30e-12, atol=1e-16)


def test_phase_errors_skips_unpaired_edges():
    fb = np.delete(REF, [5, 6]) + 1e-9
    times, errors = measure.phase_errors(REF, fb)
    assert times.size == REF.size - 2
    assert not np.isin(REF[[5, 6]], times).any()
    assert np.allclose(errors, 1e-9)


def test_phase_errors_too_few_partners():
    with pytest.raises(ValueError):
        measure.phase_errors(REF, REF[:15] + 1e-9)


def test_phase_errors_garbled():
    with pytest.raises(ValueError):
        measure.phase_errors(REF[:1], REF[:1])
    with pytest.raises(ValueError):
        measure.phase_errors(REF, REF[::-1])
    with pytest.raises(ValueError):
        measure.phase_errors(REF, [])


# lock and static phase error

@pytest.mark.parametrize(
    "errors, peak",
    [
        ([9.0] + [0.0] * 9 + [-5.0] + [1.0] * 9, 5.0),
        ([9.0] + [-5.0] + [1.0] * 18, 1.0),
        ([1.0] * 10 + [-2.0] + [0.5] * 8 + [3.0], 3.0),
        ([1.0] * 10 + [3.0] + [0.5] * 8 + [-2.0], 3.0),
    ],
    ids=["peak-first", "outside-window", "peak-last", "negative-last"],
)
def test_lock_error(errors, peak):
    assert measure.lock_error(errors) == peak


@pytest.mark.parametrize("errors", [[80e-12, -95e-12, 40e-12], [-40e-12, 95e-12, -80e-12], [95e-12, -80e-12]])
def test_peak_error_either_sign_and_order(errors):
    assert measure.peak_error(errors) == pytest.approx(95e-12)


@pytest.mark.parametrize("errors", [[], [80e-12, np.nan], [[80e-12], [-95e-12]]])
def test_peak_error_garbled(errors):
    with pytest.raises(ValueError):
        measure.peak_error(errors)


def test_static_phase_error_signed():
    errors = [50.0] * 5 + [-30e-12, -10e-12] * 5
    assert measure.static_phase_error(errors) == pytest.approx(-20e-12)
    assert measure.static_phase_error(errors, cycles=3) == pytest.approx(-50e-12 / 3)


def test_window_too_short():
    with pytest.raises(ValueError):
        measure.lock_error([1.0] * 9)
    with pytest.raises(ValueError):
        measure.static_phase_error([1.0, np.nan] * 10)


# average power

def test_average_power_sine_current():
    t = np.linspace(0.0, 1e-6, 2001)
    current = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 4e6 * t)
    assert measure.average_power(t, current, 1.8, 0.1e-6, 0.6e-6) == pytest.approx(1.8e-3, rel=1e-6)


def test_average_power_partial_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    volts = np.array([1.0, 1.0, 3.0, 3.0])
    # power 1, 2, 6, 3 at 0.5, 1, 2, 2.5 gives (0.75 + 4 + 2.25) / 2
    assert measure.average_power(t, current, volts, 0.5, 2.5) == pytest.approx(3.5)


@pytest.mark.parametrize("start, stop", [(-0.1, 1.0), (0.5, 3.5), (2.0, 1.0)])
def test_average_power_window_outside(start, stop):
    with pytest.raises(ValueError):
        measure.average_power([0.0, 1.0, 2.0, 3.0], [1.0] * 4, 1.8, start, stop)


def test_average_power_garbled():
    with pytest.raises(ValueError):
        measure.average_power([0.0, 1.0, 2.0], [1.0, np.nan, 1.0], 1.8, 0.0, 2.0)
    with pytest.raises(ValueError):
        measure.average_power([0.0, 1.0, 2.0], [1.0] * 3, [1.8, 1.8], 0.0, 2.0)


# time-interval error

def test_tie_known_offsets():
    offsets = np.array([0.0, 3.0, -1.0, 2.0, -4.0, 0.0]) * 1e-12
    edges = 1.6e-9 * np.arange(6) + 5e-9 + offsets
    expected = offsets - offsets.mean()
    assert np.allclose(measure.tie(edges, period=1.6e-9), expected, atol=1e-18)
    assert measure.tie_pp(edges, period=1.6e-9) == pytest.approx(7e-12, rel=1e-6)


def test_tie_removes_frequency_error():
    edges = 1.601e-9 * np.arange(50) + 5e-9
    edges[20] += 2e-12
    errors = measure.tie(edges)
    assert np.argmax(errors) == 20
    assert measure.tie_pp(edges) == pytest.approx(2e-12, rel=1e-3)


def test_tie_late_edge_is_positive():
    edges = 1.6e-9 * np.arange(10)
    edges[-1] += 1e-12
    assert measure.tie(edges, period=1.6e-9)[-1] > 0
    edges = 1.6e-9 * np.arange(10)
    edges[0] += 1e-12
    assert measure.tie(edges, period=1.6e-9)[0] > 0


def test_tie_garbled():
    with pytest.raises(ValueError):
        measure.tie([1e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.tie([1e-9, 3e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.tie([1e-9, 2e-9, 3e-9], period=-1e-9)


# spur

def pm_clock(f_clock, f_spur, beta, stop, phase=0.7):
    # rising zero crossings of sin(2 pi f_clock t + beta sin(2 pi f_spur t + phase))
    t = np.arange(0.0, stop, 1 / (f_clock * 64))
    v = np.sin(2 * np.pi * f_clock * t + beta * np.sin(2 * np.pi * f_spur * t + phase))
    return measure.crossings(t, v, 0.0)


@pytest.mark.parametrize("beta", [0.02, 0.005])
def test_spur_known_beta(beta):
    from scipy.special import jv

    edges = pm_clock(600e6, 50e6, beta, 0.53e-6)
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(expected, abs=0.5)


def test_spur_other_frequency_absent():
    edges = pm_clock(600e6, 50e6, 0.02, 0.53e-6)
    assert measure.spur_dbc(edges, 25e6) < -80


def test_spur_short_record():
    edges = pm_clock(600e6, 50e6, 0.02, 0.039e-6)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 50e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 400e6)


# settling

def test_settling_time():
    times = np.arange(8.0)
    assert measure.settling_time(times, [5, -3, 0.5, 2, -0.5, 0.2, 0.1, 0.0], 1.0) == 4.0
    assert measure.settling_time(times, [0.1, -3, 0.5, 0.5, -0.5, 0.2, 0.1, 0.0], 1.0) == 2.0
    assert measure.settling_time(times, [0.1] * 8, 1.0) == 0.0


def test_settling_never():
    with pytest.raises(ValueError):
        measure.settling_time(np.arange(4.0), [0.0, 0.0, 0.0, 2.0], 1.0)
    with pytest.raises(ValueError):
        measure.settling_time(np.arange(4.0), [0.0, 0.0, 0.0], 1.0)


# linearity

def test_best_fit_inl_bow():
    bow = np.array([0.2, 0.0, 0.0, -0.2, -0.3, 0.0, 0.0, 0.3])
    bow -= 0.25 * (np.arange(8) - 3.5) * (bow @ (np.arange(8) - 3.5)) / 10.5
    values = 100e-12 + 15e-12 * (np.arange(8) + bow)
    inl, lsb = measure.best_fit_inl(values)
    assert lsb == pytest.approx(15e-12, rel=1e-9)
    assert np.allclose(inl, bow, atol=1e-9)


def test_best_fit_inl_tilted():
    values = 15e-12 * np.arange(8)
    values[3] += 3e-12
    inl, lsb = measure.best_fit_inl(values)
    assert lsb == pytest.approx(15e-12 * (1 - 0.2 * 0.5 / 42), rel=1e-9)
    assert inl[3] == pytest.approx((0.2 - 0.2 / 8 - 0.2 * 0.25 / 42) / (1 - 0.1 / 42), rel=1e-9)
    assert abs(inl.sum()) < 1e-9 and abs(inl @ np.arange(8)) < 1e-9


def test_steps():
    assert np.allclose(measure.steps([1.0, 3.0, 4.0, 7.0]), [2.0, 1.0, 3.0])


def test_linearity_garbled():
    with pytest.raises(ValueError):
        measure.best_fit_inl([1.0, np.nan, 3.0])
    with pytest.raises(ValueError):
        measure.best_fit_inl([1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        measure.steps([1.0])


# reference cycles of the transistor runs

PERIOD = 20e-9
CENTERS = 12e-9 + np.arange(10) * PERIOD


def cycle_record(errors, n=16):
    refd = CENTERS.copy()
    fb = np.append(CENTERS, CENTERS[-1] + PERIOD) + np.append(errors, errors[-1])
    clock = np.arange(-1e-9, CENTERS[-1] + 2 * PERIOD, PERIOD / n) + 0.3e-9
    return refd, fb, clock


def test_reference_cycles_known_errors():
    errors = np.linspace(40e-12, -20e-12, 10)
    refd, fb, clock = cycle_record(errors)
    found, good = measure.reference_cycles(CENTERS, PERIOD, refd, fb, clock, 16)
    assert np.allclose(found, errors, atol=1e-15)
    assert good.all()


def test_reference_cycles_missing_refd_is_an_error():
    refd, fb, clock = cycle_record(np.full(10, 5e-12))
    found, good = measure.reference_cycles(CENTERS, PERIOD, np.delete(refd, 4), fb, clock, 16)
    assert np.isnan(found[4]) and not good[4]
    assert np.count_nonzero(~good) == 1


def test_reference_cycles_stopped_fb_is_an_error():
    refd, fb, clock = cycle_record(np.full(10, 5e-12))
    found, good = measure.reference_cycles(CENTERS, PERIOD, refd, fb[:6], clock, 16)
    assert good[:5].all()
    assert not good[5:].any()


def test_reference_cycles_counts_clock_edges():
    refd, fb, clock = cycle_record(np.full(10, 5e-12))
    _, good = measure.reference_cycles(CENTERS, PERIOD, refd, fb, np.delete(clock, 70), 16)
    assert np.count_nonzero(~good) == 1
    _, good = measure.reference_cycles(CENTERS, PERIOD, refd, fb, clock, 15)
    assert not good.any()


def test_reference_cycles_doubled_edge_is_an_error():
    refd, fb, clock = cycle_record(np.full(10, 5e-12))
    refd = np.sort(np.append(refd, CENTERS[2] + 3e-9))
    _, good = measure.reference_cycles(CENTERS, PERIOD, refd, fb, clock, 16)
    assert list(np.flatnonzero(~good)) == [2]


def test_window_charge_known_pulses():
    t = np.linspace(0, 12 * PERIOD, 240001)
    current = np.zeros_like(t)
    for index, center in enumerate(CENTERS):
        current[(t >= center) & (t < center + 1e-9)] = 10e-6 * (index - 4)
    charge = measure.window_charge(t, current, CENTERS, PERIOD)
    assert np.allclose(charge, 10e-15 * (np.arange(10) - 4), atol=0.02e-15)


def test_window_charge_outside_record():
    t = np.linspace(0, 5 * PERIOD, 1001)
    with pytest.raises(ValueError):
        measure.window_charge(t, np.zeros_like(t), CENTERS, PERIOD)


def test_sign_judgement_right_and_wrong():
    errors_a = np.full(8, 50e-12)
    errors_b = np.full(8, -50e-12)
    charge_a, charge_b = np.full(8, 1e-15), np.full(8, -1e-15)
    assert measure.sign_judgement(errors_a, charge_a, errors_b, charge_b, 10e-12) == (0, 8)
    assert measure.sign_judgement(errors_a, charge_b, errors_b, charge_a, 10e-12) == (8, 8)
    assert measure.sign_judgement(errors_b, charge_b, errors_a, charge_a, 10e-12) == (0, 8)
    charge_a[3] = -2e-15
    assert measure.sign_judgement(errors_a, charge_a, errors_b, charge_b, 10e-12) == (1, 8)


def test_sign_judgement_band_and_missing_edges():
    errors_a = np.array([50e-12, 8e-12, np.nan, 20e-12])
    errors_b = np.array([-50e-12, 0.0, 0.0, 0.0])
    charge = np.array([1e-15, 1e-15, 1e-15, 1e-15])
    assert measure.sign_judgement(errors_a, charge, errors_b, -charge, 10e-12) == (0, 2)


def test_sign_judgement_unequal_runs():
    with pytest.raises(ValueError):
        measure.sign_judgement(np.zeros(3), np.zeros(3), np.zeros(4), np.zeros(4), 10e-12)
