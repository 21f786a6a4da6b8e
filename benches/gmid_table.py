import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

WIDTH_UM = 2.0
DEVICES = {
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0),
    "nfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0),
}
COLUMNS = ("length_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_gds", "ft_hz")
MIN_POINTS = 20


class TableError(Exception):
    pass


def length_tag(length_um):
    return ("%g" % length_um).replace(".", "p")


def sweep_name(device, length_um):
    return "%s_l%s.dat" % (device, length_tag(length_um))


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise TableError("missing sweep %s" % path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError("empty sweep %s" % path)

    # wrdata with wr_singlescale and wr_vecnames: sweep, vgs, id, gm, gds, cgg
    header = lines[0]
    expected = ("[id]", "[gm]", "[gds]", "[cgg]")
    if len(header) != 6 or header[1] != "vgs" or not all(
        name.endswith(suffix) for name, suffix in zip(header[2:], expected)
    ):
        raise TableError("unexpected header in %s: %s" % (path, " ".join(header)))

    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise TableError("garbled number in %s: %s" % (path, error)) from None
    if data.ndim != 2 or data.shape[1] != 6:
        raise TableError("ragged rows in %s" % path)
    if data.shape[0] < MIN_POINTS:
        raise TableError("only %d points in %s" % (data.shape[0], path))
    if not np.all(np.isfinite(data)):
        raise TableError("non-finite value in %s" % path)
    if np.any(np.diff(data[:, 1]) <= 0):
        raise TableError("vgs not increasing in %s" % path)

    return {
        "vgs": data[:, 1],
        "id": np.abs(data[:, 2]),
        "gm": np.abs(data[:, 3]),
        "gds": np.abs(data[:, 4]),
        "cgg": np.abs(data[:, 5]),
    }


def tabulate(sweep, width_um=WIDTH_UM):
    current = sweep["id"]
    if np.any(current <= 0) or np.any(sweep["gds"] <= 0) or np.any(sweep["cgg"] <= 0):
        raise TableError("zero current, gds or cgg in a sweep")
    return {
        "vgs_v": sweep["vgs"],
        "id_per_um_a": current / width_um,
        "gm_id_per_v": sweep["gm"] / current,
        "gm_gds": sweep["gm"] / sweep["gds"],
        "ft_hz": sweep["gm"] / (2 * math.pi * sweep["cgg"]),
    }


def vgs_at_gm_id(vgs, gm_id, target):
    # leakage pulls gm/ID down near vgs = 0, so search the falling side past the peak
    peak = int(np.argmax(gm_id))
    for index in range(peak, len(gm_id) - 1):
        upper, lower = gm_id[index], gm_id[index + 1]
        if upper >= target > lower:
            fraction = (upper - target) / (upper - lower)
            return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))
    raise TableError("gm/ID never falls through %g" % target)


def interpolate_at(vgs, values, point):
    return float(np.interp(point, vgs, values))


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(["%g" % row[0]] + ["%.6g" % value for value in row[1:]])


def build_tables(sweep_dir, out_dir):
    figures = []
    for device, lengths in DEVICES.items():
        rows = []
        for length_um in lengths:
            table = tabulate(read_sweep(Path(sweep_dir) / sweep_name(device, length_um)))
            for index in range(len(table["vgs_v"])):
                rows.append([length_um] + [table[name][index] for name in COLUMNS[1:]])

            # threshold estimate and figures at moderate inversion
            if length_um in (lengths[0], lengths[-1]):
                tag = "%s_l%s" % (device, length_tag(length_um))
                vgs10 = vgs_at_gm_id(table["vgs_v"], table["gm_id_per_v"], 10.0)
                figures.append(("%s_vgs_gmid10_v" % tag, vgs10))
                figures.append(("%s_id_gmid10_a_per_um" % tag,
                                interpolate_at(table["vgs_v"], table["id_per_um_a"], vgs10)))
                figures.append(("%s_gain_gmid10" % tag,
                                interpolate_at(table["vgs_v"], table["gm_gds"], vgs10)))
                figures.append(("%s_ft_gmid10_hz" % tag,
                                interpolate_at(table["vgs_v"], table["ft_hz"], vgs10)))
        write_table(Path(out_dir) / ("%s.csv" % device), rows)
    return figures


def main():
    sweep_dir = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not sweep_dir or not corner:
        print("gmid_table: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 1
    try:
        figures = build_tables(sweep_dir, Path("build") / "gmid" / corner)
    except TableError as error:
        print("gmid_table: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures:
        print("%s = %.5g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
