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
# the settled window ends two cycles before EN is cleared, or in a power-up run this long after LDO_EN
SETTLED_GAP = 2 * REF_PERIOD
SETTLED_AFTER = 2.82e-6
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
    """The judged start's LDO_EN rise and band 8 setting, and the end of the settled window.

    A power-up run holds one start, with the settled window late in the run. A restart run holds a
    first start, the settled window before EN is cleared, and the judged start after it."""
    starts = crossings(t, waves["v(ldo_en)"], level, "rise")
    clears = crossings(t, waves["v(ldo_en)"], level, "fall")
    bands = crossings(t, waves["v(b3)"], level, "rise")
    counts = (starts.size, clears.size, bands.size)
    if counts == (1, 0, 1):
        if not starts[0] < bands[0]:
            raise ValueError("band 8 is set before LDO_EN rises")
        if t[-1] < starts[0] + SETTLED_AFTER:
            raise ValueError(f"the run ends at {t[-1]:g} s, before its settled window closes")
        return starts[0], bands[0], starts[0] + SETTLED_AFTER
    if counts == (2, 1, 2):
        if not starts[0] <= bands[0] < clears[0] < starts[1] < bands[1]:
            raise ValueError("the run's enables and band settings are out of order")
        return starts[1], bands[1], clears[0] - SETTLED_GAP
    raise ValueError(f"the run holds {counts[0]} LDO_EN rises, {counts[1]} falls and {counts[2]} band settings, "
                     "1, 0 and 1 for a power-up or 2, 1 and 2 for a restart expected")


def figures(t, waves, vdd):
    level = vdd / 2
    enable, band, settled_stop = sequence_times(t, waves, level)
    settled_start = settled_stop - WINDOW
    opens = band + WINDOW_DELAY
    closes = opens + WINDOW
    if closes > t[-1]:
        raise ValueError(f"the run ends at {t[-1]:g} s, before the judged window closes")
    if closes > settled_start and opens < settled_stop:
        raise ValueError("the judged window overlaps the settled one")

    fb, clock, vreg, vctrl = (waves[name] for name in ("v(fb)", "v(clk_out)", "v(vreg)", "v(vctrl)"))
    settled_count = window_edges(t, fb, level, settled_start, settled_stop).size
    settled_hz = mean_frequency(window_edges(t, clock, level, settled_start, settled_stop))
    inside = (t >= settled_start) & (t < settled_stop)
    settled_vreg = float(np.mean(vreg[inside]))
    if settled_count == 0 or settled_hz == 0:
        raise ValueError("the ring does not run in the settled window")

    count = window_edges(t, fb, level, opens, closes).size
    hz = mean_frequency(window_edges(t, clock, level, opens, closes))
    # a regulator that has not settled before the settled window or the run's end reads as starting there
    stop = settled_start if settled_start > enable else t[-1]
    grid, smooth = running_mean(t, vreg, AVERAGE, AVERAGE_STEP)
    settled = settle_time(grid, smooth, settled_vreg, START_BAND, START_HOLD, enable, stop)
    start = (settled if settled is not None else stop) - enable
    return {"settled_count": settled_count, "settled_mhz": settled_hz * 1e-6, "settled_vreg_v": settled_vreg,
            "count": count, "count_error": abs(count - settled_count),
            "frequency_error_pct": 100 * (hz / settled_hz - 1),
            "vreg_error_mv": 1e3 * (at(t, vreg, opens) - at(t, vctrl, opens)),
            "start_seen": int(settled is not None), "start_us": start * 1e6,
            "window_after_enable_us": (opens - enable) * 1e6}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in ("coldstart", "restart"):
        raise SystemExit("usage: coldstart_post.py coldstart|restart")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, waves = read_wrdata(folder / f"{arguments[0]}.txt", NAMES)
    for name, value in figures(t, waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
