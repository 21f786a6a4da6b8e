"""Ring band chosen at one end of the temperature range and run at the other."""

import math
import os
import re
import sys
from pathlib import Path

from regstrobe import calibration, loopbench, ngspice

OTHER_END = {-40: 105, 105: -40}
DIVIDE_RATIOS = (11, 16)
WINDOW = (0.6, 1.3)
# the plan's floor at ss_1v71_n40, from the pump's and regulator's headroom
SS_COLD_FLOOR = 0.7
LOWEST_VREG = 0.45
TOLERANCE = 1e-3
# Outside the calibration voltages the bracket widens in steps, because a ring near its threshold
# runs too slowly for the ring run's window (at ff and -40 C about 90 MHz at 0.6 V).
WIDEN_STEPS = (0.05, 0.1, 0.2, 0.4)
SEARCH_RUNS = 8


class Unreachable(ValueError):
    """The target lies beyond the band's frequencies at the furthest VREG tried; margin is the
    frequency left to reach, over the target, as a negative number."""

    def __init__(self, text, margin):
        super().__init__(text)
        self.margin = margin


def other_end(temp):
    temp = round(float(temp))
    if temp not in OTHER_END:
        raise ValueError(f"run at -40 or 105 C, not {temp}")
    return OTHER_END[temp]


def control_window(process, vdd, temp):
    floor = SS_COLD_FLOOR if (process, round(vdd, 2), temp) == ("ss", 1.71, -40) else WINDOW[0]
    return floor, WINDOW[1]


def at_temperature(setup, temp):
    """A setup whose header holds the other temperature, in its own folder."""
    text = Path(setup.header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"{setup.header}: expected one .temp line, found {count}")
    folder = Path(setup.folder) / f"temp_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(text)
    return loopbench.Setup(folder, setup.vdd, str(header), setup.netlist)


def chosen_band(frequency_at_mid, n):
    def count_mid(band):
        return calibration.fb_count(frequency_at_mid(band), n, calibration.SEARCH_CYCLES)

    return calibration.band_search(count_mid)[0]


def calibration_margin(target, f_low, f_high):
    """Distance of the target inside the band's frequencies at VCAL low and high, over the
    target; negative where calibration would find the target outside the band."""
    if not all(math.isfinite(value) and value > 0 for value in (target, f_low, f_high)):
        raise ValueError(f"frequencies must be positive and finite: {target}, {f_low}, {f_high}")
    if f_high <= f_low:
        raise ValueError(f"the band runs at {f_low:g} Hz at VCAL low and {f_high:g} Hz at VCAL high")
    return min(target - f_low, f_high - target) / target


def window_margin(volts, window):
    return min(volts - window[0], window[1] - volts)


def lock_vreg(frequency_at, target, low, high, limits):
    """VREG at which the band runs at the target, by regula falsi (Illinois) from VCAL low and high.

    Where the target lies beyond them, the bracket widens on that side by WIDEN_STEPS up to the
    first of that side's limits (the control window's edge), then to the second (the furthest VREG
    tried). Returns (volts, runs)."""
    runs = []

    def run(volts):
        frequency = frequency_at(volts)
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"the ring ran at {frequency} Hz at {volts:.4f} V")
        runs.append(volts)
        return frequency

    lower, upper = (low, run(low)), (high, run(high))
    if upper[1] <= lower[1]:
        raise ValueError(f"the frequency does not rise from {low:.4f} to {high:.4f} V")
    if target < lower[1]:
        edges = [low - step for step in WIDEN_STEPS if low - step > limits[0][0]] + list(limits[0])
    else:
        edges = [high + step for step in WIDEN_STEPS if high + step < limits[1][0]] + list(limits[1])
    for edge in edges:
        if lower[1] <= target <= upper[1]:
            break
        if target < lower[1] and edge < lower[0]:
            point = (edge, run(edge))
            if point[1] >= lower[1]:
                raise ValueError(f"the frequency does not rise from {edge:.4f} to {lower[0]:.4f} V")
            lower, upper = point, lower
        elif target > upper[1] and edge > upper[0]:
            point = (edge, run(edge))
            if point[1] <= upper[1]:
                raise ValueError(f"the frequency does not rise from {upper[0]:.4f} to {edge:.4f} V")
            lower, upper = upper, point
    if not lower[1] <= target <= upper[1]:
        raise Unreachable(f"{target / 1e6:g} MHz lies outside {lower[1] / 1e6:g} to {upper[1] / 1e6:g} MHz"
                          f" between {lower[0]:.3f} and {upper[0]:.3f} V",
                          min(target - lower[1], upper[1] - target) / target)

    (v0, g0), (v1, g1) = (lower[0], lower[1] - target), (upper[0], upper[1] - target)
    for volts, error in ((v0, g0), (v1, g1)):
        if abs(error) <= TOLERANCE * target:
            return volts, len(runs)
    kept = None
    for _ in range(SEARCH_RUNS):
        volts = v0 - g0 * (v1 - v0) / (g1 - g0)
        error = run(volts) - target
        if abs(error) <= TOLERANCE * target:
            return volts, len(runs)
        if error < 0:
            v0, g0 = volts, error
            g1 = g1 / 2 if kept == "low" else g1
            kept = "low"
        else:
            v1, g1 = volts, error
            g0 = g0 / 2 if kept == "high" else g0
            kept = "high"
    raise ValueError(f"no VREG for {target / 1e6:g} MHz after {SEARCH_RUNS} runs inside the bracket")


def swap(frequency_home, frequency_other, vcal_home, vcal_other, window, vdd, report):
    """Band chosen at home for each N and the lock VREG of that band at the other end. Figures go
    to report as they are made. A band that can't reach its target at any VREG tried is a result,
    reported as its negative reach margin; a run that fails is returned among the failures."""
    chosen = {}
    for n in DIVIDE_RATIOS:
        target = n * calibration.F_REF
        band = chosen[n] = chosen_band(lambda code: frequency_home(code, vcal_home[1]), n)
        f_low, f_high = (frequency_other(band, volts) for volts in (vcal_other[0], vcal_other[2]))
        report({f"band_n{n}": band, f"f_vcall_other_n{n}_mhz": f_low / 1e6, f"f_vcalh_other_n{n}_mhz": f_high / 1e6,
                f"calibration_margin_n{n}_pct": calibration_margin(target, f_low, f_high) * 100})

    failures = []
    limits = ((window[0], LOWEST_VREG), (window[1], vdd))
    for n, band in chosen.items():
        target = n * calibration.F_REF
        try:
            volts, _ = lock_vreg(lambda v: frequency_other(band, v), target, vcal_other[0], vcal_other[2], limits)
        except Unreachable as miss:
            report({f"reach_margin_n{n}_pct": miss.margin * 100})
            print(f"ring temperature: N = {n}, band {band}: {miss}", file=sys.stderr)
            continue
        except ngspice.SimulationError as problem:
            failures.append(f"N = {n}, band {band}: {problem}")
            continue
        report({f"vreg_other_n{n}_v": volts, f"window_margin_n{n}_mv": window_margin(volts, window) * 1e3})
    return failures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    setup = loopbench.signoff_setup()
    other_temp = other_end(os.environ["SIGNOFF_TEMP"])
    other = at_temperature(setup, other_temp)
    window = control_window(os.environ["SIGNOFF_PROCESS"], setup.vdd, other_temp)
    vcal = loopbench.calibration_voltages(setup)
    vcal_other = loopbench.calibration_voltages(other)
    report({"vcalm_v": vcal[1], "vcall_other_v": vcal_other[0], "vcalm_other_v": vcal_other[1],
            "vcalh_other_v": vcal_other[2]})

    failures = swap(lambda band, volts: loopbench.ring_frequency(setup, band, volts),
                    lambda band, volts: loopbench.ring_frequency(other, band, volts),
                    vcal, vcal_other, window, setup.vdd, report)
    for failure in failures:
        print(f"ring temperature: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as problem:
        print(f"ring temperature run stopped: {problem}", file=sys.stderr)
        sys.exit(1)
