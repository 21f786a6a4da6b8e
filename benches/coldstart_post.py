#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

from regstrobe.measure import crossings
from regstrobe.waves import read_wrdata

NAMES = ("v(fb)", "v(clk_out)", "v(vreg)", "v(vctrl)", "v(ldo_en)", "v(b3)")
REF_PERIOD = 20e-9
WINDOW = 32 * REF_PERIOD
# band search opens its window SETTLE (8 cycles) after the band pins change
WINDOW_DELAY = 8 * REF_PERIOD
# the settled window ends two cycles before EN is cleared
SETTLED_GAP = 2 * REF_PERIOD
# a 10 mV step of VREG moves the ring by about 3%, a little under one of a band count of 32
START_BAND = 10e-3
START_HOLD = 100e-9
# VREG is read through a centred 10 ns mean, a few ring periods, so that the ring's own ripple
# on it does not count as unsettled
AVERAGE = 10e-9
AVERAGE_STEP = 50e-12


def window_edges(t, v, level, start, stop):
    """Rising crossings of level in [start, stop)."""
    edges = crossings(t, v, level, "rise")
    return edges[(edges >= start) & (edges < stop)]


def mean_frequency(edges):
    """Whole periods between the window's first and last edges over their span, 0 with fewer than two."""
    if edges.size < 2:
        return 0.0
    return (edges.size - 1) / (edges[-1] - edges[0])


def settle_time(t, v, target, band, hold, start, stop):
    """First time from start after which |v - target| stays within band for hold, before stop, or
    None where it never does."""
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], v[inside]
    if times.size < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    outside = np.abs(values - target) > band
    for index in np.flatnonzero(np.concatenate([[True], outside[:-1]]) & ~outside):
        later = np.flatnonzero(outside[index:])
        until = times[index + later[0]] if later.size else times[-1]
        if until - times[index] >= hold and times[index] + hold <= stop:
            return float(times[index])
    return None


def running_mean(t, v, span, step):
    """v on a uniform grid of step, averaged over the span centred on each grid time: (grid, mean)."""
    grid = np.arange(t[0], t[-1], step)
    values = np.interp(grid, t, v)
    half = max(1, int(round(span / step / 2)))
    total = np.concatenate([[0.0], np.cumsum(values)])
    index = np.arange(grid.size)
    start, stop = np.maximum(index - half, 0), np.minimum(index + half + 1, grid.size)
    return grid, (total[stop] - total[start]) / (stop - start)


def at(t, v, time):
    return float(np.interp(time, t, v))


def sequence_times(t, waves, level):
    """LDO_EN rises, LDO_EN falls and band 8 settings of the run: (starts, clear, bands)."""
    starts = crossings(t, waves["v(ldo_en)"], level, "rise")
    clears = crossings(t, waves["v(ldo_en)"], level, "fall")
    bands = crossings(t, waves["v(b3)"], level, "rise")
    if starts.size != 2 or clears.size != 1 or bands.size != 2:
        raise ValueError(f"the run holds {starts.size} LDO_EN rises, {clears.size} falls and {bands.size} band settings, "
                         "2, 1 and 2 expected")
    if not starts[0] < bands[0] < clears[0] < starts[1] < bands[1]:
        raise ValueError("the run's enables and band settings are out of order")
    return starts, clears[0], bands


def figures(t, waves, vdd):
    level = vdd / 2
    starts, clear, bands = sequence_times(t, waves, level)
    settled_stop = clear - SETTLED_GAP
    settled_start = settled_stop - WINDOW
    if t[-1] < bands[1] + WINDOW_DELAY + WINDOW:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the restart's window closes")

    fb, clock, vreg, vctrl = (waves[name] for name in ("v(fb)", "v(clk_out)", "v(vreg)", "v(vctrl)"))
    settled_count = window_edges(t, fb, level, settled_start, settled_stop).size
    settled_clock = window_edges(t, clock, level, settled_start, settled_stop)
    settled_hz = mean_frequency(settled_clock)
    inside = (t >= settled_start) & (t < settled_stop)
    settled_vreg = float(np.mean(vreg[inside]))
    if settled_count == 0 or settled_hz == 0:
        raise ValueError("the ring does not run in the settled window")

    grid, smooth = running_mean(t, vreg, AVERAGE, AVERAGE_STEP)
    values = {"settled_count": settled_count, "settled_mhz": settled_hz * 1e-6, "settled_vreg_v": settled_vreg}
    errors, starts_us = [], []
    for label, enable, band, stop in (("cold", starts[0], bands[0], settled_start), ("restart", starts[1], bands[1], t[-1])):
        opens = band + WINDOW_DELAY
        closes = opens + WINDOW
        count = window_edges(t, fb, level, opens, closes).size
        hz = mean_frequency(window_edges(t, clock, level, opens, closes))
        # a regulator that has not settled by the run's end reads as starting there
        settled = settle_time(grid, smooth, settled_vreg, START_BAND, START_HOLD, enable, stop)
        start = (settled if settled is not None else stop) - enable
        values[f"{label}_start_seen"] = int(settled is not None)
        values[f"{label}_count"] = count
        values[f"{label}_frequency_error_pct"] = 100 * (hz / settled_hz - 1)
        values[f"{label}_vreg_error_mv"] = 1e3 * (at(t, vreg, opens) - at(t, vctrl, opens))
        values[f"{label}_start_us"] = start * 1e6
        values[f"{label}_window_after_enable_us"] = (opens - enable) * 1e6
        errors.append(abs(count - settled_count))
        starts_us.append(start * 1e6)
    values["count_error"] = max(errors)
    values["start_us"] = max(starts_us)
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, waves = read_wrdata(folder / "coldstart.txt", NAMES)
    for name, value in figures(t, waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
