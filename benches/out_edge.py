"""Rise and fall times of the DTC's output over the last cycles of a held-code run.

Usage: python3 benches/out_edge.py FOLDER_OR_DAT [CYCLES]

Reads v(out) and v(vdd) by name from the header of dtc_hold.dat, prints each of the
last CYCLES rises (10 to 90% of the supply) and falls (90 to 10%) and their means.
"""

import sys
from pathlib import Path

import numpy as np

from regstrobe import measure

LOW = 0.1
HIGH = 0.9
CYCLES = 10


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames, picked by their header names."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    with path.open() as stream:
        header = stream.readline().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path} has no header line starting with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    data = np.loadtxt(path, skiprows=1, ndmin=2, usecols=[0] + [header.index(name) for name in names])
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds too few samples or a non-finite value")

    # ngspice repeats a time point at a breakpoint; keep the last row of each time
    data = np.delete(data, np.flatnonzero(data[1:, 0] == data[:-1, 0]), axis=0)
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def transitions(t, v, vdd, edge="rise"):
    """Mid-supply times and 10 to 90% durations of every complete edge of v.

    A rise runs from its 10% crossing to its 90% crossing and a fall from 90% to 10%,
    each against the supply sampled with v. An edge whose far crossing lies past the
    end of the record is left out; any other edge without both crossings raises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    vdd = np.broadcast_to(np.asarray(vdd, dtype=float), v.shape)
    if not np.all(np.isfinite(vdd)) or np.any(vdd <= 0):
        raise ValueError("supply must be finite and positive")
    level = v / vdd
    other = "fall" if edge == "rise" else "rise"
    first, last = (LOW, HIGH) if edge == "rise" else (HIGH, LOW)
    middles = measure.crossings(t, level, 0.5, edge)
    starts = measure.crossings(t, level, first, edge)
    ends = measure.crossings(t, level, last, edge)
    opposite = measure.crossings(t, level, 0.5, other)

    times, durations = [], []
    for index, middle in enumerate(middles):
        before = starts[starts <= middle]
        after = ends[ends >= middle]
        if after.size == 0 and index == middles.size - 1:
            break
        if before.size == 0 or after.size == 0:
            raise ValueError(f"the {edge} at {middle:.4g} s lacks its 10 or 90% crossing")
        start, end = before[-1], after[0]
        if np.any((opposite > start) & (opposite < end)):
            raise ValueError(f"the {edge} at {middle:.4g} s turns back before it completes")
        times.append(middle)
        durations.append(end - start)
    return np.array(times), np.array(durations)


def last_edges(t, out, vdd, cycles=CYCLES):
    """Rise and fall durations of the last cycles complete edges of the output."""
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles}")
    result = {}
    for edge in ("rise", "fall"):
        times, durations = transitions(t, out, vdd, edge)
        if durations.size < cycles:
            raise ValueError(f"{durations.size} complete {edge}s, {cycles} asked for")
        result[edge] = (times[-cycles:], durations[-cycles:])
    return result


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__.split("\n\n")[1])
    path = Path(argv[1])
    if path.is_dir():
        path = path / "dtc_hold.dat"
    cycles = int(argv[2]) if len(argv) > 2 else CYCLES
    t, data = read_columns(path, ["v(out)", "v(vdd)"])
    edges = last_edges(t, data["v(out)"], data["v(vdd)"], cycles)
    for edge, (times, durations) in edges.items():
        for time, duration in zip(times, durations):
            print(f"{edge} at {time * 1e9:10.3f} ns: {duration * 1e12:7.1f} ps")
    for edge, (_, durations) in edges.items():
        print(f"out_{edge}_ps = {np.mean(durations) * 1e12:.4g}")


if __name__ == "__main__":
    main(sys.argv)
