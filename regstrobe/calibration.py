"""Band search and pump trim, computed as the logic does them, from frequency counts."""

import math

import numpy as np

F_REF = 50e6
SEARCH_CYCLES = 32
TRIM_CYCLES = 64
VCAL_RATIOS = (0.84, 1.0, 1.16)

# trim law constants
# The pump unit is VCAL mid across a res_high_po resistor and R is res_high_po too, so their
# product holds over the resistor's spread and only the ring's gain is left to trim.
BANDWIDTH = 2.0e6
UNIT_CONDUCTANCE = 1e-6 / 0.95
FILTER_R = 5e3
BASE_UNITS = 8
TRIM_MAX = 31


def fb_count(frequency, n, cycles, f_ref=F_REF):
    """FB rising edges counted in a window of reference cycles."""
    if frequency <= 0 or n <= 0 or cycles <= 0:
        raise ValueError("frequency, divide ratio and window must be positive")
    return math.floor(frequency / (n * f_ref) * cycles)


def band_search(count_at_mid, bits=4, target=SEARCH_CYCLES):
    """Binary search from the top bit, where a higher code is a slower band.

    A bit is kept while the FB count at VCAL mid is still at or above the target. The final
    code is counted once more, so the all-zero code is also measured. Returns (code, final count).
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if count_at_mid(trial) >= target:
            code = trial
    return code, count_at_mid(code)


def band_search_readings(periods_at_mid, bits=4, target=SEARCH_CYCLES):
    """Every band the search can end at when each window reads the whole number of FB periods just
    below or just above the periods it spans, as a counter does depending on the window's phase."""
    finals = set()

    def step(code, bit):
        if bit < 0:
            finals.add(code)
            return
        trial = code | 1 << bit
        periods = periods_at_mid(trial)
        if not math.isfinite(periods) or periods < 0:
            raise ValueError(f"band {trial}: {periods} FB periods in the window")
        readings = {math.floor(periods), math.ceil(periods)}
        if max(readings) >= target:
            step(trial, bit - 1)
        if min(readings) < target:
            step(code, bit - 1)

    step(0, bits - 1)
    return sorted(finals)


def predicted_lock(counts, ratios=VCAL_RATIOS, target=TRIM_CYCLES):
    """Lock point and gain from the counts at VCAL low, mid and high (all over the trim window).

    Returns (x, slope): x is the lock voltage as a fraction of VCAL mid, slope the count's rise
    per unit of that fraction at x. Raises where the target lies outside the low and high counts.
    """
    low, mid, high = counts
    if not low <= target <= high:
        raise ValueError(f"target count {target} lies outside the band's counts {low} to {high}")
    if not low < mid < high:
        raise ValueError(f"counts {counts} do not rise with the calibration voltage")
    curve = np.polyfit(ratios, counts, 2)
    roots = [root.real for root in np.roots(curve - [0, 0, target]) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if ratios[0] - 1e-9 <= root <= ratios[-1] + 1e-9]
    if not inside:
        raise ValueError(f"no lock point between the calibration voltages for counts {counts}")
    x = min(inside, key=lambda root: abs(root - ratios[1]))
    return x, float(np.polyval(np.polyder(curve), x))


def trim_code(slope, bandwidth=BANDWIDTH, f_ref=F_REF, trim_cycles=TRIM_CYCLES):
    """Pump trim for the bandwidth target from the count slope.

    fc = ICP R KVCO / (2 pi N), with ICP = units * g * VCALM and KVCO = slope N fref / (window VCALM),
    so units = 2 pi fc window / (g R fref slope), free of VCAL mid and N. Returns (trim, range bit).
    """
    if slope <= 0:
        raise ValueError("the count must rise with the calibration voltage")
    units = 2 * math.pi * bandwidth * trim_cycles / (UNIT_CONDUCTANCE * FILTER_R * f_ref * slope)
    if units < BASE_UNITS:
        return min(max(round(2 * units) - BASE_UNITS, 0), TRIM_MAX), 1
    return min(round(units) - BASE_UNITS, TRIM_MAX), 0


def pump_units(trim, range_bit):
    """Pump current in units of the VCAL-mid reference."""
    return (BASE_UNITS + trim) / (2 if range_bit else 1)
