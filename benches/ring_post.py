#!/usr/bin/env python3
import os
import sys

import numpy as np

from regstrobe.measure import crossings, frequency

BANDS = 16
RIPPLE_HZ = 10e6
RIPPLE_PERIODS = 4
RIPPLE_HARMONICS = 3
TREND_DEGREE = 3


def read_table(path, columns, minimum_rows):
    """Numeric columns of an ngspice wrdata file, with or without its header line."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if len(lines) < minimum_rows:
        raise ValueError(f"{path} holds {len(lines)} rows, at least {minimum_rows} needed")
    if any(len(line) != columns or not _numeric(line) for line in lines):
        raise ValueError(f"{path} is not a table of {columns} numeric columns")
    table = np.array(lines, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} contains NaN or inf")
    return table


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


def read_bands(path):
    """Frequencies of every band at VCAL low, mid and high, in band order."""
    table = read_table(path, 4, BANDS)
    if table.shape[0] != BANDS or not np.array_equal(table[:, 0], np.arange(BANDS)):
        raise ValueError(f"{path} does not list bands 0 to {BANDS - 1} in order")
    frequencies = table[:, 1:]
    if np.any(frequencies <= 0):
        raise ValueError(f"{path} holds a frequency that is not positive")
    return frequencies[:, 0], frequencies[:, 1], frequencies[:, 2]


def cover(f_low, f_high):
    """Lowest and highest frequency that some band reaches between VCAL low and high."""
    return float(np.min(f_low)), float(np.max(f_high))


def overlaps(f_low, f_high):
    """Overlap of each band with the next code, in percent of the overlap's middle frequency.

    Code k + 1 carries more capacitance and must be the slower band. Its overlap with code k
    is the frequency span that both bands reach. A pair whose higher code is not slower at both
    calibration voltages counts as negative, because the band search then steps the wrong way.
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise ValueError("band limits must be two equal lists of at least two bands")
    if np.any(f_high <= f_low):
        raise ValueError("a band does not rise from VCAL low to VCAL high")

    top = np.minimum(f_high[:-1], f_high[1:])
    bottom = np.maximum(f_low[:-1], f_low[1:])
    percent = 100 * (top - bottom) / ((top + bottom) / 2)
    ordered = (f_low[1:] < f_low[:-1]) & (f_high[1:] < f_high[:-1])
    return np.where(ordered, percent, -np.abs(percent))


def ripple_tie(t, v, ripple_hz=RIPPLE_HZ, periods=RIPPLE_PERIODS):
    """TIE of the rising edges over the last whole ripple periods of a record, less a slow trend.

    The edge times are fitted by least squares with a cubic in the edge index together with
    sine and cosine terms at the ripple frequency and its harmonics, and only the cubic is
    taken away. The linear part is the ideal clock. The square and cube remove what is left of
    the regulator's settling without touching the ripple's response at any phase. Edges are read
    at the middle of the signal's swing in the window. Returns (edges, tie, trend), with tie
    positive where an edge is late and trend the nonlinear part of the cubic, in seconds.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    start = t[-1] - periods / ripple_hz
    if start < t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} ripple periods")
    inside = t >= start
    level = (np.max(v[inside]) + np.min(v[inside])) / 2
    edges = crossings(t[inside], v[inside], level, "rise")
    if edges.size < 3 * periods:
        raise ValueError(f"only {edges.size} rising edges in the ripple window")

    index = np.arange(edges.size)
    scaled = 2 * index / (edges.size - 1) - 1
    trend_columns = [scaled**power for power in range(TREND_DEGREE + 1)]
    ripple_columns = []
    for harmonic in range(1, RIPPLE_HARMONICS + 1):
        angle = 2 * np.pi * harmonic * ripple_hz * (edges - edges[0])
        ripple_columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(trend_columns + ripple_columns)
    origin = edges[0]
    fit, *_ = np.linalg.lstsq(basis, edges - origin, rcond=None)
    trend = basis[:, : TREND_DEGREE + 1] @ fit[: TREND_DEGREE + 1]
    tie = edges - origin - trend
    line = np.polyval(np.polyfit(index, trend, 1), index)
    return edges, tie, trend - line


def ripple_tie_pp(t, v, ripple_hz=RIPPLE_HZ, periods=RIPPLE_PERIODS):
    """Peak-to-peak ripple TIE, mean frequency and peak-to-peak of the trend taken away."""
    edges, tie, trend = ripple_tie(t, v, ripple_hz, periods)
    return float(np.ptp(tie)), frequency(edges), float(np.ptp(trend))


def ripple_pp(t, v, ripple_hz=RIPPLE_HZ, periods=RIPPLE_PERIODS, step=1e-12):
    """Peak-to-peak of the ripple frequency's own component over the last whole ripple periods.

    The record is resampled on a uniform grid first, because the simulator's steps crowd at the
    ring's edges and would weight them in the fit. The fit holds a line, the ripple frequency
    and its harmonics, and returns twice the amplitude at the ripple frequency with the mean.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("time and signal must be two equal lists")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record contains NaN or inf")
    start = t[-1] - periods / ripple_hz
    if start < t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} ripple periods")
    grid = np.arange(start, t[-1], step)
    samples = np.interp(grid, t, v)

    span = (grid - start) / (t[-1] - start)
    columns = [np.ones_like(grid), span]
    for harmonic in range(1, RIPPLE_HARMONICS + 1):
        angle = 2 * np.pi * harmonic * ripple_hz * (grid - start)
        columns += [np.sin(angle), np.cos(angle)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(2 * np.hypot(fit[2], fit[3])), float(np.mean(samples))


def main(arguments):
    directory = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("give the run folder or set SIGNOFF_DIR")

    f_low, f_mid, f_high = read_bands(os.path.join(directory, "ring_bands.txt"))
    low, high = cover(f_low, f_high)
    print(f"cover_low_mhz = {low / 1e6:.2f}")
    print(f"cover_high_mhz = {high / 1e6:.2f}")
    print(f"overlap_min_pct = {np.min(overlaps(f_low, f_high)):.2f}")

    record = read_table(os.path.join(directory, "ring_ripple.txt"), 5, 1000)
    clock_tie, clock_frequency, clock_trend = ripple_tie_pp(record[:, 0], record[:, 1])
    ring_tie, _, _ = ripple_tie_pp(record[:, 0], record[:, 2])
    vreg_ripple, _ = ripple_pp(record[:, 0], record[:, 3])
    vctrl_ripple, _ = ripple_pp(record[:, 0], record[:, 4])
    print(f"supply_tie_pp_ps = {clock_tie * 1e12:.2f}")
    print(f"ring_tie_pp_ps = {ring_tie * 1e12:.2f}")
    print(f"tie_trend_pp_ps = {clock_trend * 1e12:.2f}")
    print(f"ripple_clock_mhz = {clock_frequency / 1e6:.2f}")
    print(f"vreg_ripple_pp_mv = {vreg_ripple * 1e3:.3f}")
    print(f"vctrl_ripple_pp_mv = {vctrl_ripple * 1e3:.3f}")


if __name__ == "__main__":
    main(sys.argv)
