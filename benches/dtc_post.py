"""Figures of the dtc bench from the reference and output edges in dtc.dat."""

import os
import sys
from pathlib import Path

import numpy as np

from regstrobe import measure, waves

CODES = 128
NODES = ["v(xdtc.gate)", "v(xdtc.src_a)", "v(xdtc.src_b)"]
VECTORS = ["v(vdd)", "v(ref)", "v(out)"] + [f"v(d{bit})" for bit in range(7)] + NODES

# supply steps are 10 mV; a cycle counts as stepped when it is off nominal by half that
STEP_TOLERANCE = 0.005

# a node this far past a rail would need a forward junction or a false solution
RAIL_TOLERANCE = 0.01

HELD_CYCLES = 20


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


def supply_classes(codes, supplies, code):
    nominal = np.median(supplies)
    chosen = codes == code
    high = chosen & (supplies > nominal + STEP_TOLERANCE)
    low = chosen & (supplies < nominal - STEP_TOLERANCE)
    if not high.any() or not low.any():
        raise ValueError(f"code {code} has no cycle both above and below the nominal supply")
    return high, low


def supply_sensitivity(delays, codes, supplies, code=CODES - 1):
    """Delay change per volt of supply at one code, from the last cycle above and below nominal."""
    high, low = supply_classes(codes, supplies, code)
    upper = np.flatnonzero(high)[-1]
    lower = np.flatnonzero(low)[-1]
    return (delays[upper] - delays[lower]) / (supplies[upper] - supplies[lower])


def supply_immediate(delays, codes, supplies, code=CODES - 1):
    """Delay change per volt across the last step between the high and low supply.

    Only the first cycle after the step is used, before the reference loop has
    followed it.
    """
    high, low = supply_classes(codes, supplies, code)
    side = np.where(high, 1, np.where(low, -1, 0))
    steps = [j for j in range(1, side.size) if side[j] * side[j - 1] == -1]
    if not steps:
        raise ValueError(f"code {code} has no step between the high and low supply")
    after = steps[-1]
    return (delays[after] - delays[after - 1]) / (supplies[after] - supplies[after - 1])


def odd_even(delays, codes, supplies, code=CODES - 1, cycles=HELD_CYCLES):
    """Difference of the mean delay of odd and even cycles, last cycles held at one code."""
    nominal = np.median(supplies)
    held = np.flatnonzero((codes == code) & (np.abs(supplies - nominal) < STEP_TOLERANCE))
    if held.size < cycles:
        raise ValueError(f"code {code} held for {held.size} cycles at the nominal supply, {cycles} needed")
    last = held[-cycles:]
    if np.any(np.diff(last) != 1):
        raise ValueError(f"the last {cycles} cycles at code {code} are not consecutive")
    values = delays[last]
    return abs(float(np.mean(values[1::2]) - np.mean(values[0::2])))


def operating_point(vdd, nodes):
    """Node voltages of the transient's first point, checked against the rails."""
    supply = float(vdd[0])
    found = {name: float(values[0]) for name, values in nodes.items()}
    outside = [name for name, value in found.items()
               if not -RAIL_TOLERANCE <= value <= supply + RAIL_TOLERANCE]
    return found, outside


def figures(values, slope, immediate, alternation):
    """Named figures from the 128 code delays and the supply and odd/even figures, in bench units."""
    inl, lsb = measure.best_fit_inl(values)
    return {
        "range_ns": (values[-1] - values[0]) * 1e9,
        "step_min_ps": float(np.min(measure.steps(values))) * 1e12,
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_ps": lsb * 1e12,
        "edge127_ns": values[-1] * 1e9,
        "supply_ps_per_mv": slope * 1e12 * 1e-3,
        "supply_now_ps_per_mv": immediate * 1e12 * 1e-3,
        "oddeven_ps": alternation * 1e12,
    }


def main(folder):
    t, data = waves.read_wrdata(Path(folder) / "dtc.dat", VECTORS)

    names = {"v(xdtc.gate)": "op_gate_v", "v(xdtc.src_a)": "op_src_a_v", "v(xdtc.src_b)": "op_src_b_v"}
    found, outside = operating_point(data["v(vdd)"], {names[node]: data[node] for node in NODES})
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if outside:
        raise SystemExit(f"operating point outside the rails: {', '.join(outside)}")

    bits = [data[f"v(d{bit})"] for bit in range(7)]
    found = edge_delays(t, data["v(vdd)"], data["v(ref)"], data["v(out)"], bits)
    result = figures(sweep(*found), supply_sensitivity(*found), supply_immediate(*found), odd_even(*found))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    main(folder)
