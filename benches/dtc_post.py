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

# the sweep's lead-in and the held code-0 segment are read over their last cycles
LEAD_CYCLES = 8
CODE0_CYCLES = 8

# the reference loop's gain a cycle is read where the error is clear of the noise
GAIN_FLOOR = 1e-12
FAST_CYCLES = 8

EDGE_LEVELS = (0.1, 0.9)
EDGE_CYCLES = 10

# the reference loop settles in 17 or 18 cycles from the operating point, and the settled delay
# is the mean of an even count of last cycles, so the odd and even cycles weigh alike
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


def odd_even_signed(edges, code=CODES - 1, cycles=HELD_CYCLES):
    """Mean delay of odd cycles less that of even cycles, last cycles held at one code.

    Cycles are odd or even by their number from the first reference rise.
    """
    held = held_run(edges, code)
    if held.size < cycles:
        raise ValueError(f"code {code} held for {held.size} cycles at the nominal supply, {cycles} needed")
    last = held[-cycles:]
    odd = edges.cycle[last] % 2 == 1
    return float(np.mean(edges.delay[last][odd]) - np.mean(edges.delay[last][~odd]))


def odd_even(edges, code=CODES - 1, cycles=HELD_CYCLES):
    """Difference of the mean delay of odd and even cycles, last cycles held at one code."""
    return abs(odd_even_signed(edges, code, cycles))


def held_error(edges, code=CODES - 1, cycles=HELD_CYCLES):
    """Indices of the run held from the start at one code, and each delay less its settled value.

    The settled value is the mean of the run's last cycles, taken over odd and even
    cycles apart so that the swap of the reference capacitors does not count.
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
    return held, edges.delay[held] - settled


def loop_gain(edges, code=CODES - 1, cycles=HELD_CYCLES, floor=GAIN_FLOOR):
    """Cycle number, error and gain of each cycle of the run held from the start.

    The gain of cycle n is 1 - e[n+1] / e[n], with e the delay less its settled
    value; it is NaN where |e[n]| is under floor or the run has no next cycle.
    """
    held, error = held_error(edges, code, cycles)
    gain = np.full(error.size, np.nan)
    clear = np.abs(error[:-1]) >= floor
    gain[:-1][clear] = 1 - error[1:][clear] / error[:-1][clear]
    return edges.cycle[held], error, gain


def gain_median(cycle, gain, first, last=None):
    """Median gain over cycles first to last, both included, where it was read."""
    chosen = np.isfinite(gain) & (cycle >= first)
    if last is not None:
        chosen &= cycle <= last
    if not chosen.any():
        span = f"{first} to {last}" if last is not None else f"{first} on"
        raise ValueError(f"no cycle from {span} has an error of {GAIN_FLOOR * 1e12:g} ps or more")
    return float(np.median(gain[chosen]))


def settling(edges, code=CODES - 1, cycles=HELD_CYCLES, tolerance=SETTLE_TOLERANCE):
    """First cycle from which every delay at one code stays within tolerance of its settled value.

    The settled value is the mean of the last cycles of the run held at the nominal
    supply from the start, taken over odd and even cycles apart so that the swap of the
    reference capacitors does not count; the cycle is counted from the first reference rise.
    """
    held, error = held_error(edges, code, cycles)
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size and outside[-1] >= held.size - cycles:
        raise ValueError(f"code {code} does not settle within {tolerance * 1e12:g} ps")
    first = held[outside[-1] + 1] if outside.size else held[0]
    return int(edges.cycle[first])


def lead_in(edges, cycles=LEAD_CYCLES):
    """Indices of the sweep's lead-in at code 127, checked to start the run and to step down after.

    From the end of the lead-in every cycle at the nominal supply must be one
    code below the one before, down to code 0.
    """
    held = held_run(edges, CODES - 1)
    if edges.cycle[held[0]] != edges.cycle[0]:
        raise ValueError("code 127 is not held from the first measured cycle")
    if held.size < cycles:
        raise ValueError(f"lead-in holds {held.size} measured cycles, {cycles} needed")
    rest = np.flatnonzero(nominal(edges))
    rest = rest[rest > held[-1]]
    expected = np.arange(CODES - 2, -1, -1)
    if rest.size != expected.size or np.any(edges.code[rest] != expected):
        raise ValueError("codes after the lead-in do not step down one a cycle from 126 to 0")
    if np.any(np.diff(edges.cycle[rest]) != 1) or edges.cycle[rest[0]] != edges.cycle[held[-1]] + 1:
        raise ValueError("a cycle is missing from the step down")
    return held


def lead_in_figures(edges, cycles=LEAD_CYCLES):
    """Odd and even difference over the lead-in's last cycles, signed and in size, in ps."""
    lead_in(edges, cycles)
    signed = odd_even_signed(edges, CODES - 1, cycles)
    return {"oddeven_ps": abs(signed) * 1e12, "oddeven_signed_ps": signed * 1e12}


def output_edges(t, vdd, out, count=EDGE_CYCLES):
    """OUT's 10-90% rise and fall in ps, mean of the last edges, levels at the supply of the moment."""
    low, high = EDGE_LEVELS
    level = out / vdd
    return {
        "out_rise_ps": measure.transition_mean(t, level, low, high, "rise", count) * 1e12,
        "out_fall_ps": measure.transition_mean(t, level, low, high, "fall", count) * 1e12,
    }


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
        "oddeven_code0_ps": odd_even(edges, 0, CODE0_CYCLES) * 1e12,
    }


def range_figures(edges):
    """Named figures of the held codes 0 and 127, in bench units."""
    low, high = held_range(edges)
    return {"code0_ns": low * 1e9, "code127_ns": high * 1e9, "range_ns": (high - low) * 1e9}


def gain_figures(edges, fast_cycles=FAST_CYCLES):
    """Median gain a cycle of the reference loop, fast and tracking, where each can be read.

    Returns the figures and a line for each part that has no cycle clear of the floor.
    """
    cycle, _, gain = loop_gain(edges)
    figures, unread = {}, []
    for name, first, last in (("gain_fast", 1, fast_cycles), ("gain_track", fast_cycles + 1, None)):
        try:
            figures[name] = gain_median(cycle, gain, first, last)
        except ValueError as reason:
            unread.append(f"{name} not read: {reason}")
    return figures, unread


def hold_table(edges):
    """Lines for reading the held run's settling and the code-0 segment cycle by cycle."""
    cycle, error, gain = loop_gain(edges)
    lines = ["cycle  code 127 error ps  gain"]
    for number, value, step in zip(cycle, error, gain):
        lines.append(f"{number:5d}  {value * 1e12:17.3f}  {step:6.3f}")
    segment = held_run(edges, 0)
    last = edges.delay[segment[-1]]
    lines.append("cycle  code 0 delay ns  less last ps")
    for index in segment:
        lines.append(f"{edges.cycle[index]:5d}  {edges.delay[index] * 1e9:15.6f}  {(edges.delay[index] - last) * 1e12:12.3f}")
    return lines


def lead_in_table(edges):
    """Lines for reading the sweep's lead-in cycle by cycle, error about its last cycle."""
    held = held_run(edges, CODES - 1)
    last = edges.delay[held[-1]]
    lines = ["cycle  lead-in delay ns  less last ps"]
    for index in held:
        lines.append(f"{edges.cycle[index]:5d}  {edges.delay[index] * 1e9:16.6f}  {(edges.delay[index] - last) * 1e12:12.3f}")
    return lines


def main(folder, kind="sweep", fast_cycles=FAST_CYCLES):
    t, data = waves.read_wrdata(Path(folder) / FILES[kind], VECTORS)

    names = {"v(xdtc.gate)": "op_gate_v", "v(xdtc.src_a)": "op_src_a_v", "v(xdtc.src_b)": "op_src_b_v"}
    found, outside = operating_point(data["v(vdd)"], {names[node]: data[node] for node in NODES})
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if outside:
        raise SystemExit(f"operating point outside the rails: {', '.join(outside)}")

    bits = [data[f"v(d{bit})"] for bit in range(7)]
    edges = edge_delays(t, data["v(vdd)"], data["v(ref)"], data["v(out)"], bits)

    # the cycle list goes out first, so that a run whose figures fail can still be read
    table = {"sweep": lead_in_table, "hold": hold_table}.get(kind)
    for line in table(edges) if table else []:
        print(line, flush=True)

    if kind == "sweep":
        result = sweep_figures(sweep(edges)) | lead_in_figures(edges)
    elif kind == "hold":
        result = hold_figures(edges)
        gains, unread = gain_figures(edges, fast_cycles)
        result |= gains
        for line in unread:
            print(line)
    else:
        result = range_figures(edges)
    result |= output_edges(t, data["v(vdd)"], data["v(out)"])
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    kind = sys.argv[1] if len(sys.argv) > 1 else "sweep"
    if kind not in FILES:
        sys.exit(f"unknown bench kind {kind!r}, expected one of {', '.join(FILES)}")
    fast_cycles = sys.argv[2] if len(sys.argv) > 2 else str(FAST_CYCLES)
    if not fast_cycles.isdigit() or int(fast_cycles) < 1:
        sys.exit(f"fast cycles must be a positive whole number, got {fast_cycles!r}")
    main(folder, kind, int(fast_cycles))
