"""Figures of the dtc benches from the reference and output edges.

The code sweep (dtc.sp) writes dtc.dat, the held code with its supply steps
(dtc_hold.sp) writes dtc_hold.dat and the held codes 0 and 127 (dtc_range.sp) write
dtc_range.dat; the argument "hold" or "range" selects one of the last two.
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from regstrobe import measure, waves

CODES = 128
NODES = ["v(xdtc.gate)", "v(xdtc.src_a)", "v(xdtc.src_b)"]
VECTORS = ["v(vdd)", "v(ref)", "v(out)"] + [f"v(d{bit})" for bit in range(7)] + NODES
FILES = {"sweep": "dtc.dat", "hold": "dtc_hold.dat", "range": "dtc_range.dat"}

# supply steps are 10 mV; a cycle counts as stepped when it is off nominal by half that
STEP_TOLERANCE = 0.005

# a node this far past a rail would need a forward junction or a false solution
RAIL_TOLERANCE = 0.01

HELD_CYCLES = 20
SETTLE_TOLERANCE = 1e-12

# the reference loop settles in about 20 to 23 cycles from the operating point, and the settled
# delay is the mean of an even count of last cycles, so the odd and even cycles weigh alike
RANGE_CYCLES = 24
RANGE_LAST = 8

Edges = namedtuple("Edges", "delay code supply cycle")


def edge_delays(t, vdd, ref, out, bits):
    """Delay, code, supply and cycle number of every reference rise with an output rise after it.

    Edges are read at half the supply of the moment. The code of a rise is the one
    on the inputs at the reference fall before it, where the converter latches it.
    Cycles are numbered from 1 at the first reference rise.
    """
    rises = measure.crossings(t, ref / vdd, 0.5)
    falls = measure.crossings(t, ref / vdd, 0.5, edge="fall")
    outputs = measure.crossings(t, out / vdd, 0.5)
    if rises.size < 2:
        raise ValueError(f"{rises.size} reference rises found")

    period = float(np.median(np.diff(rises)))
    delays, codes, supplies, cycles = [], [], [], []
    for number, rise in enumerate(rises, start=1):
        before = falls[falls < rise]
        after = outputs[(outputs > rise) & (outputs < rise + period)]
        if before.size == 0 or after.size == 0:
            continue
        level = np.interp(before[-1], t, vdd)
        code = sum(int(np.interp(before[-1], t, bit) > level / 2) << k for k, bit in enumerate(bits))
        delays.append(after[0] - rise)
        codes.append(code)
        supplies.append(np.interp(rise, t, vdd))
        cycles.append(number)
    if not delays:
        raise ValueError("no reference rise is followed by an output rise")
    return Edges(np.array(delays), np.array(codes), np.array(supplies), np.array(cycles))


def nominal(edges):
    return np.abs(edges.supply - np.median(edges.supply)) < STEP_TOLERANCE


def sweep(edges):
    """Delay of each code at the nominal supply, the last cycle that held it."""
    keep = nominal(edges)
    table = {}
    for delay, code in zip(edges.delay[keep], edges.code[keep]):
        table[int(code)] = delay
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise ValueError(f"{len(missing)} codes never seen at the nominal supply, first {missing[0]}")
    return np.array([table[code] for code in range(CODES)])


def supply_classes(edges, code):
    level = np.median(edges.supply)
    chosen = edges.code == code
    high = chosen & (edges.supply > level + STEP_TOLERANCE)
    low = chosen & (edges.supply < level - STEP_TOLERANCE)
    if not high.any() or not low.any():
        raise ValueError(f"code {code} has no cycle both above and below the nominal supply")
    return high, low


def supply_sensitivity(edges, code=CODES - 1):
    """Delay change per volt of supply at one code, from the last cycle above and below nominal."""
    high, low = supply_classes(edges, code)
    upper = np.flatnonzero(high)[-1]
    lower = np.flatnonzero(low)[-1]
    return (edges.delay[upper] - edges.delay[lower]) / (edges.supply[upper] - edges.supply[lower])


def supply_immediate(edges, code=CODES - 1):
    """Delay change per volt across the last step between the high and low supply.

    Only the first cycle after the step is used, before the reference loop has
    followed it.
    """
    high, low = supply_classes(edges, code)
    side = np.where(high, 1, np.where(low, -1, 0))
    steps = [j for j in range(1, side.size) if side[j] * side[j - 1] == -1]
    if not steps:
        raise ValueError(f"code {code} has no step between the high and low supply")
    after = steps[-1]
    return ((edges.delay[after] - edges.delay[after - 1])
            / (edges.supply[after] - edges.supply[after - 1]))


def held_run(edges, code):
    """Indices of the first unbroken run of cycles at one code and the nominal supply."""
    held = np.flatnonzero((edges.code == code) & nominal(edges))
    if held.size == 0:
        raise ValueError(f"code {code} is never held at the nominal supply")
    gaps = np.flatnonzero(np.diff(edges.cycle[held]) != 1)
    return held[:gaps[0] + 1] if gaps.size else held


def odd_even(edges, code=CODES - 1, cycles=HELD_CYCLES):
    """Difference of the mean delay of odd and even cycles, last cycles held at one code."""
    held = held_run(edges, code)
    if held.size < cycles:
        raise ValueError(f"code {code} held for {held.size} cycles at the nominal supply, {cycles} needed")
    values = edges.delay[held[-cycles:]]
    return abs(float(np.mean(values[1::2]) - np.mean(values[0::2])))


def settling(edges, code=CODES - 1, cycles=HELD_CYCLES, tolerance=SETTLE_TOLERANCE):
    """First cycle from which every delay at one code stays within tolerance of its settled value.

    The settled value is the mean of the last cycles of the run held at the nominal
    supply from the start, taken over odd and even cycles apart so that the swap of the
    reference capacitors does not count; the cycle is counted from the first reference rise.
    """
    held = held_run(edges, code)
    if held.size < cycles + 1:
        raise ValueError(f"code {code} held for {held.size} cycles at the nominal supply, over {cycles} needed")
    if edges.cycle[held[0]] != edges.cycle[0]:
        raise ValueError(f"code {code} is not held from the first measured cycle")
    last = held[-cycles:]
    parity = edges.cycle[held] % 2
    settled = np.where(parity == edges.cycle[last[0]] % 2,
                       np.mean(edges.delay[last[0::2]]), np.mean(edges.delay[last[1::2]]))
    outside = np.flatnonzero(np.abs(edges.delay[held] - settled) > tolerance)
    if outside.size and outside[-1] >= held.size - cycles:
        raise ValueError(f"code {code} does not settle within {tolerance * 1e12:g} ps")
    first = held[outside[-1] + 1] if outside.size else held[0]
    return int(edges.cycle[first])


def held_range(edges, cycles=RANGE_CYCLES, last=RANGE_LAST):
    """Settled delays of code 0 held from the first cycle and of code 127 held right after it.

    Each is the mean of the last cycles of its run. Returns (delay at code 0, delay at 127).
    """
    others = sorted(set(edges.code.tolist()) - {0, CODES - 1})
    if others:
        raise ValueError(f"codes other than 0 and {CODES - 1} are held, first {others[0]}")
    low = held_run(edges, 0)
    high = held_run(edges, CODES - 1)
    for code, run in ((0, low), (CODES - 1, high)):
        if run.size < cycles:
            raise ValueError(f"code {code} held for {run.size} cycles at the nominal supply, {cycles} needed")
    if edges.cycle[low[0]] != edges.cycle[0]:
        raise ValueError("code 0 is not held from the first measured cycle")
    if edges.cycle[high[0]] != edges.cycle[low[-1]] + 1:
        raise ValueError(f"code {CODES - 1} does not follow code 0 at the next cycle")
    return float(np.mean(edges.delay[low[-last:]])), float(np.mean(edges.delay[high[-last:]]))


def operating_point(vdd, nodes):
    """Node voltages of the transient's first point, checked against the rails."""
    supply = float(vdd[0])
    found = {name: float(values[0]) for name, values in nodes.items()}
    outside = [name for name, value in found.items()
               if not -RAIL_TOLERANCE <= value <= supply + RAIL_TOLERANCE]
    return found, outside


def sweep_figures(values):
    """Named figures from the 128 code delays, in bench units."""
    inl, lsb = measure.best_fit_inl(values)
    return {
        "range_ns": (values[-1] - values[0]) * 1e9,
        "step_min_ps": float(np.min(measure.steps(values))) * 1e12,
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_ps": lsb * 1e12,
    }


def hold_figures(edges):
    """Named figures of the held code 127 and its supply steps, in bench units."""
    held = held_run(edges, CODES - 1)
    return {
        "edge127_ns": edges.delay[held[-1]] * 1e9,
        "oddeven_ps": odd_even(edges) * 1e12,
        "settle_cycles": settling(edges),
        "supply_ps_per_mv": supply_sensitivity(edges) * 1e12 * 1e-3,
        "supply_now_ps_per_mv": supply_immediate(edges) * 1e12 * 1e-3,
    }


def range_figures(edges):
    """Named figures of the held codes 0 and 127, in bench units."""
    low, high = held_range(edges)
    return {"code0_ns": low * 1e9, "code127_ns": high * 1e9, "range_ns": (high - low) * 1e9}


def main(folder, kind="sweep"):
    t, data = waves.read_wrdata(Path(folder) / FILES[kind], VECTORS)

    names = {"v(xdtc.gate)": "op_gate_v", "v(xdtc.src_a)": "op_src_a_v", "v(xdtc.src_b)": "op_src_b_v"}
    found, outside = operating_point(data["v(vdd)"], {names[node]: data[node] for node in NODES})
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if outside:
        raise SystemExit(f"operating point outside the rails: {', '.join(outside)}")

    bits = [data[f"v(d{bit})"] for bit in range(7)]
    edges = edge_delays(t, data["v(vdd)"], data["v(ref)"], data["v(out)"], bits)
    if kind == "sweep":
        result = sweep_figures(sweep(edges))
    elif kind == "hold":
        result = hold_figures(edges)
    else:
        result = range_figures(edges)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    kind = sys.argv[1] if len(sys.argv) > 1 else "sweep"
    if kind not in FILES:
        sys.exit(f"unknown bench kind {kind!r}, expected one of {', '.join(FILES)}")
    main(folder, kind)
