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

# the largest bank's code and the code below it
BANK_BANDS = (7, 8)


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


def read_bank(path, bands=BANK_BANDS):
    """Frequencies of the two bands of the bank bench at VCAL low and high."""
    table = read_table(path, 3, len(bands))
    if table.shape[0] != len(bands) or not np.array_equal(table[:, 0], bands):
        raise ValueError(f"{path} does not list bands {bands[0]} and {bands[1]} in order")
    if np.any(table[:, 1:] <= 0):
        raise ValueError(f"{path} holds a frequency that is not positive")
    return table[:, 1], table[:, 2]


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
    edges, _ = _window_edges(t, v, start)
    if edges.size < 3 * periods:
        raise ValueError(f"only {edges.size} rising edges in the ripple window")

    tie, trend = _detrend(edges, edges - edges[0], ripple_hz)
    return edges, tie, trend


def _window_edges(t, v, start, level=None):
    """Rising edges from start on, at level or else at the middle of the swing there; returns
    (edges, level)."""
    inside = t >= start
    if level is None:
        level = (np.max(v[inside]) + np.min(v[inside])) / 2
    return crossings(t[inside], v[inside], level, "rise"), level


def _detrend(edges, times, ripple_hz):
    """Times against edge index less a cubic fitted together with the ripple and its harmonics.

    Returns the residual and the nonlinear part of the cubic.
    """
    index = np.arange(edges.size)
    scaled = 2 * index / (edges.size - 1) - 1
    trend_columns = [scaled**power for power in range(TREND_DEGREE + 1)]
    ripple_columns = []
    for harmonic in range(1, RIPPLE_HARMONICS + 1):
        angle = 2 * np.pi * harmonic * ripple_hz * (edges - edges[0])
        ripple_columns += [np.sin(angle), np.cos(angle)]
    basis = np.column_stack(trend_columns + ripple_columns)
    fit, *_ = np.linalg.lstsq(basis, times, rcond=None)
    trend = basis[:, : TREND_DEGREE + 1] @ fit[: TREND_DEGREE + 1]
    line = np.polyval(np.polyfit(index, trend, 1), index)
    return times - trend, trend - line


def ripple_tie_pp(t, v, ripple_hz=RIPPLE_HZ, periods=RIPPLE_PERIODS):
    """Peak-to-peak ripple TIE, mean frequency and peak-to-peak of the trend taken away."""
    edges, tie, trend = ripple_tie(t, v, ripple_hz, periods)
    return float(np.ptp(tie)), frequency(edges), float(np.ptp(trend))


def paired_edges(t, v, t_quiet, v_quiet, ripple_hz=RIPPLE_HZ, periods=RIPPLE_PERIODS):
    """Rising edges of a ripple run and of the same run without ripple, paired one to one.

    Both records must end together. Edges are read over the ripple run's window at the middle
    of its swing, and each is paired with the nearest edge of the quiet run within a quarter of
    the mean period. Returns the paired edge times of the ripple run and of the quiet run.
    """
    t = np.asarray(t, dtype=float)
    t_quiet = np.asarray(t_quiet, dtype=float)
    v = np.asarray(v, dtype=float)
    v_quiet = np.asarray(v_quiet, dtype=float)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(v_quiet))):
        raise ValueError("record contains NaN or inf")
    start = t[-1] - periods / ripple_hz
    if start < t[0] or start < t_quiet[0]:
        raise ValueError(f"a record is shorter than {periods} ripple periods")
    if abs(t[-1] - t_quiet[-1]) > 1e-3 / ripple_hz:
        raise ValueError("the runs with and without ripple do not end together")

    edges, level = _window_edges(t, v, start)
    quiet, _ = _window_edges(t_quiet, v_quiet, start, level)
    if edges.size < 3 * periods or quiet.size < 3 * periods:
        raise ValueError(f"only {edges.size} and {quiet.size} rising edges in the ripple window")

    period = (edges[-1] - edges[0]) / (edges.size - 1)
    nearest = np.clip(np.searchsorted(quiet, edges), 1, quiet.size - 1)
    nearest = np.where(np.abs(quiet[nearest - 1] - edges) < np.abs(quiet[nearest] - edges), nearest - 1, nearest)
    close = np.abs(quiet[nearest] - edges) < period / 4
    if np.count_nonzero(close) < max(3 * periods, edges.size - 2):
        raise ValueError("the edges of the runs with and without ripple do not pair up")
    if np.any(np.diff(nearest[close]) != 1):
        raise ValueError("the edges of the runs with and without ripple do not pair in order")
    return edges[close], quiet[nearest[close]]


def ripple_tie_difference(t, v, t_quiet, v_quiet, ripple_hz=RIPPLE_HZ, periods=RIPPLE_PERIODS):
    """TIE that the ripple adds, from the edge times of a ripple run less those without ripple.

    The difference is detrended as in ripple_tie, so a ripple that only moves the mean
    frequency adds nothing. Returns (edges, tie, trend) in seconds, tie positive where the
    ripple makes an edge late.
    """
    edges, quiet = paired_edges(t, v, t_quiet, v_quiet, ripple_hz, periods)
    tie, trend = _detrend(edges, edges - quiet, ripple_hz)
    return edges, tie, trend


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
    bank = arguments[1:2] == ["bank"]
    if bank:
        arguments = arguments[1:]
    directory = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit("give the run folder or set SIGNOFF_DIR")

    if bank:
        f_low, f_high = read_bank(os.path.join(directory, "ring_bank.txt"))
        print(f"overlap_pct = {overlaps(f_low, f_high)[0]:.2f}")
        return

    f_low, f_mid, f_high = read_bands(os.path.join(directory, "ring_bands.txt"))
    low, high = cover(f_low, f_high)
    print(f"cover_low_mhz = {low / 1e6:.2f}")
    print(f"cover_high_mhz = {high / 1e6:.2f}")
    print(f"overlap_min_pct = {np.min(overlaps(f_low, f_high)):.2f}")

    record = read_table(os.path.join(directory, "ring_ripple.txt"), 5, 1000)
    quiet = read_table(os.path.join(directory, "ring_reference.txt"), 3, 1000)
    t, t_quiet = record[:, 0], quiet[:, 0]
    edges, clock_tie, clock_trend = ripple_tie_difference(t, record[:, 1], t_quiet, quiet[:, 1])
    _, ring_tie, _ = ripple_tie_difference(t, record[:, 2], t_quiet, quiet[:, 2])
    start_tie, _, _ = ripple_tie_pp(t_quiet, quiet[:, 1])
    clock_frequency = frequency(edges)
    vreg_ripple, _ = ripple_pp(record[:, 0], record[:, 3])
    vctrl_ripple, _ = ripple_pp(record[:, 0], record[:, 4])
    print(f"supply_tie_pp_ps = {np.ptp(clock_tie) * 1e12:.2f}")
    print(f"ring_tie_pp_ps = {np.ptp(ring_tie) * 1e12:.2f}")
    print(f"tie_trend_pp_ps = {np.ptp(clock_trend) * 1e12:.2f}")
    print(f"start_tie_pp_ps = {start_tie * 1e12:.2f}")
    print(f"ripple_clock_mhz = {clock_frequency / 1e6:.2f}")
    print(f"vreg_ripple_pp_mv = {vreg_ripple * 1e3:.3f}")
    print(f"vctrl_ripple_pp_mv = {vctrl_ripple * 1e3:.3f}")


if __name__ == "__main__":
    main(sys.argv)
