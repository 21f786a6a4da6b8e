"""Figures of the dtc bench from the reference and output edges in dtc.dat."""

import os
import sys
from pathlib import Path

import numpy as np

from regstrobe import measure, waves

CODES = 128
VECTORS = ["v(vdd)", "v(ref)", "v(out)"] + [f"v(d{bit})" for bit in range(7)]

# supply steps are 10 mV; a cycle counts as stepped when it is off nominal by half that
STEP_TOLERANCE = 0.005


def edge_delays(t, vdd, ref, out, bits):
    """Delay, code and supply of every reference rise that has an output rise after it.

    Edges are read at half the supply of the moment. The code of a rise is the one
    on the inputs at the reference fall before it, where the converter latches it.
    Returns arrays (delay, code, supply), one entry per rise.
    """
    rises = measure.crossings(t, ref / vdd, 0.5)
    falls = measure.crossings(t, ref / vdd, 0.5, edge="fall")
    outputs = measure.crossings(t, out / vdd, 0.5)
    if rises.size < 2:
        raise ValueError(f"{rises.size} reference rises found")

    period = float(np.median(np.diff(rises)))
    delays, codes, supplies = [], [], []
    for rise in rises:
        before = falls[falls < rise]
        after = outputs[(outputs > rise) & (outputs < rise + period)]
        if before.size == 0 or after.size == 0:
            continue
        level = np.interp(before[-1], t, vdd)
        code = sum(int(np.interp(before[-1], t, bit) > level / 2) << k for k, bit in enumerate(bits))
        delays.append(after[0] - rise)
        codes.append(code)
        supplies.append(np.interp(rise, t, vdd))
    if not delays:
        raise ValueError("no reference rise is followed by an output rise")
    return np.array(delays), np.array(codes), np.array(supplies)


def sweep(delays, codes, supplies):
    """Delay of each code at the nominal supply, the last cycle that held it."""
    nominal = np.median(supplies)
    keep = np.abs(supplies - nominal) < STEP_TOLERANCE
    table = {}
    for delay, code in zip(delays[keep], codes[keep]):
        table[int(code)] = delay
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise ValueError(f"{len(missing)} codes never seen at the nominal supply, first {missing[0]}")
    return np.array([table[code] for code in range(CODES)])


def supply_sensitivity(delays, codes, supplies, code=CODES - 1):
    """Delay change per volt of supply at one code, from the last cycle above and below nominal."""
    nominal = np.median(supplies)
    chosen = codes == code
    high = chosen & (supplies > nominal + STEP_TOLERANCE)
    low = chosen & (supplies < nominal - STEP_TOLERANCE)
    if not high.any() or not low.any():
        raise ValueError(f"code {code} has no cycle both above and below the nominal supply")
    upper = np.flatnonzero(high)[-1]
    lower = np.flatnonzero(low)[-1]
    return (delays[upper] - delays[lower]) / (supplies[upper] - supplies[lower])


def figures(values, slope):
    """Named figures from the 128 code delays and the supply slope, in bench units."""
    inl, lsb = measure.best_fit_inl(values)
    return {
        "range_ns": (values[-1] - values[0]) * 1e9,
        "step_min_ps": float(np.min(measure.steps(values))) * 1e12,
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_ps": lsb * 1e12,
        "edge127_ns": values[-1] * 1e9,
        "supply_ps_per_mv": slope * 1e12 * 1e-3,
    }


def main(folder):
    t, data = waves.read_wrdata(Path(folder) / "dtc.dat", VECTORS)
    bits = [data[f"v(d{bit})"] for bit in range(7)]
    delays, codes, supplies = edge_delays(t, data["v(vdd)"], data["v(ref)"], data["v(out)"], bits)
    values = sweep(delays, codes, supplies)
    slope = supply_sensitivity(delays, codes, supplies)
    for name, value in figures(values, slope).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
