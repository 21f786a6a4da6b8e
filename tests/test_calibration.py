import math

import pytest

from regstrobe import calibration


def bands(top, step=0.93):
    """Frequency at VCAL mid of each band code, falling with the code."""
    return [top * step**code for code in range(16)]


def counter(frequencies, n=16):
    seen = []

    def count(code):
        seen.append(code)
        return calibration.fb_count(frequencies[code], n, calibration.SEARCH_CYCLES)

    return count, seen


def test_fb_count_known():
    assert calibration.fb_count(800e6, 16, 32) == 32
    assert calibration.fb_count(799e6, 16, 32) == 31
    assert calibration.fb_count(1.3 * 800e6, 16, 32) == 41


@pytest.mark.parametrize("frequency, n, cycles", [(0, 16, 32), (800e6, 0, 32), (800e6, 16, -1)])
def test_fb_count_refuses(frequency, n, cycles):
    with pytest.raises(ValueError):
        calibration.fb_count(frequency, n, cycles)


def test_search_picks_slowest_band_still_fast_enough():
    frequencies = bands(1.2e9)
    count, seen = counter(frequencies)
    code, final = calibration.band_search(count)
    assert frequencies[code] >= 800e6 > frequencies[code + 1]
    assert code == 5
    assert final == calibration.fb_count(frequencies[5], 16, 32)
    assert len(seen) == 5


def test_search_counts_the_all_zero_code():
    count, seen = counter(bands(700e6))
    code, final = calibration.band_search(count)
    assert code == 0
    assert seen[-1] == 0
    assert final < calibration.SEARCH_CYCLES


def test_search_end_band():
    count, _ = counter(bands(5e9))
    code, final = calibration.band_search(count)
    assert code == 15
    assert final >= calibration.SEARCH_CYCLES


def test_predicted_lock_on_a_line():
    # counts rise by 60 per unit of VCAL mid, 64 reached at 1.0
    counts = [64 - 0.16 * 60, 64, 64 + 0.16 * 60]
    ratio, slope = calibration.predicted_lock(counts)
    assert ratio == pytest.approx(1.0)
    assert slope == pytest.approx(60)


def test_predicted_lock_off_centre_and_curved():
    curve = lambda x: 30 + 25 * x + 10 * x * x
    counts = [curve(x) for x in calibration.VCAL_RATIOS]
    ratio, slope = calibration.predicted_lock(counts)
    assert curve(ratio) == pytest.approx(64)
    assert slope == pytest.approx(25 + 20 * ratio)
    assert ratio < 1.0


@pytest.mark.parametrize("counts", [[70, 80, 90], [40, 50, 60], [90, 64, 40], [50, 50, 80]])
def test_predicted_lock_refuses(counts):
    with pytest.raises(ValueError):
        calibration.predicted_lock(counts)


def test_trim_meets_bandwidth():
    slope = 85.0
    trim, range_bit = calibration.trim_code(slope)
    units = calibration.pump_units(trim, range_bit)
    # fc = units g R fref slope / (2 pi window)
    bandwidth = units * calibration.UNIT_CONDUCTANCE * calibration.FILTER_R * calibration.F_REF * slope / (
        2 * math.pi * calibration.TRIM_CYCLES)
    assert range_bit == 0
    assert bandwidth == pytest.approx(calibration.BANDWIDTH, rel=0.04)


def test_trim_higher_gain_less_current():
    low_gain, _ = calibration.trim_code(60.0)
    high_gain, _ = calibration.trim_code(120.0)
    assert high_gain < low_gain


@pytest.mark.parametrize("slope, picked", [
    (168.75, (10, 0)),  # tt_1v80_27, N = 16: about 18 units
    (193.75, (8, 0)),  # ss_1v71_n40, N = 16
    (237.5, (5, 0)),  # ss_1v71_n40, N = 11
    (144.29, (13, 0)),  # ff_1v89_105, N = 16
    (380.0, (0, 0)),  # 8.04 units, the last code without the range bit
    (390.0, (8, 1)),  # 7.84 units, halved
    (600.0, (2, 1)),
])
def test_trim_known_picks(slope, picked):
    assert calibration.trim_code(slope) == picked


def test_trim_units_at_the_measured_gain():
    # KVCO/f of 2.8 per volt at VCAL mid 0.944 V, counted over 64 cycles
    slope = 2.8 * 0.944 * calibration.TRIM_CYCLES
    trim, range_bit = calibration.trim_code(slope)
    assert calibration.pump_units(trim, range_bit) == 18


def test_trim_range_bit_for_high_gain():
    trim, range_bit = calibration.trim_code(600.0)
    assert range_bit == 1
    assert calibration.pump_units(trim, range_bit) < calibration.BASE_UNITS


def test_trim_saturates_for_low_gain():
    assert calibration.trim_code(10.0) == (calibration.TRIM_MAX, 0)


def test_trim_refuses_falling_gain():
    with pytest.raises(ValueError):
        calibration.trim_code(-5.0)


def test_pump_units_law():
    assert calibration.pump_units(13, 0) == 21
    assert calibration.pump_units(13, 1) == 10.5
    assert calibration.pump_units(31, 0) == 39


def periods(frequencies, n=16):
    return lambda code: frequencies[code] / (n * calibration.F_REF) * calibration.SEARCH_CYCLES


def test_readings_whole_counts_give_one_band():
    # every band an exact number of periods away from the target: no reading is in doubt
    frequencies = [800e6 * (1 + (9 - code) / 32) for code in range(16)]
    assert calibration.band_search_readings(periods(frequencies)) == [9]


def test_readings_band_within_one_count_gives_both():
    # band 6 spans 31.65 periods, so the window reads 31 or 32 and the search ends at 5 or 6
    frequencies = bands(800e6 * 31.65 / 32 / 0.93**6)
    assert 31 < periods(frequencies)(6) < 32
    assert calibration.band_search_readings(periods(frequencies)) == [5, 6]
    lower, _ = calibration.band_search(lambda code: math.floor(periods(frequencies)(code)))
    assert lower == 5


def test_readings_follow_slower_codes():
    # a slower target moves the whole set to higher codes, never the other way
    fast = calibration.band_search_readings(periods(bands(1000e6)))
    slow = calibration.band_search_readings(periods(bands(1200e6)))
    assert min(slow) > max(fast)


@pytest.mark.parametrize("bad", [float("nan"), -1.0])
def test_readings_refuse_garbled_periods(bad):
    with pytest.raises(ValueError):
        calibration.band_search_readings(lambda code: bad)
