import argparse
import json
import sys
from pathlib import Path

from regstrobe import ngspice

from .acquisition import BANDS, PlantParameters

COMMAND = "make corners"
FOLDER = Path(__file__).parent / "corners"


def ring_start(*logs):
    """The ring's start after LDO_EN, in seconds, from the post logs of the coldstart and restart
    benches: the later of the two, each the time from which VREG stays within 10 mV of its settled
    value."""
    if not logs:
        raise ValueError("no start log given")
    starts = []
    for log in logs:
        try:
            figures = ngspice.printed(Path(log).read_text(), ("start_us", "start_seen"))
        except ngspice.SimulationError as problem:
            raise ValueError(f"{log}: {problem}") from None
        if not figures["start_seen"]:
            raise ValueError(f"{log}: the regulator did not settle within the run")
        start = figures["start_us"] * 1e-6
        if not 0 < start < 20e-6:
            raise ValueError(f"{log}: ring start of {start:g} s")
        starts.append(start)
    return max(starts)


def committed_start(corner, folder=FOLDER):
    """The ring's start of a corner's committed plant file, which the model bench's lock time takes."""
    path = Path(folder) / f"{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"no plant file for {corner!r} in {folder}: run {COMMAND}")
    return PlantParameters.load(path).start_s


def plant_values(record, start_s):
    """The plant's parameters from a model bench record: the ring's three points a band, the pump's
    unit from its current at the N = 16 codes, the fitted filter, the N = 16 regulator and the delays."""
    try:
        loop = record["loops"]["16"]
        delays = record["delays"]
        units = (8 + loop["trim"]) / (1 + loop["range"])
        values = {
            "corner": record["corner"],
            "vdd": record["vdd"],
            "vcal_v": list(record["vcal"]),
            "band_frequency_hz": [list(record["curves"][str(band)]["frequency_hz"]) for band in range(BANDS)],
            "icp_unit_a": loop["icp_a"] / units,
            "r_ohm": record["filter"]["r_ohm"],
            "c1_f": record["filter"]["c1_f"],
            "c2_f": record["filter"]["c2_f"],
            "regulator_numerator": list(loop["regulator"]["numerator"]),
            "regulator_denominator": list(loop["regulator"]["denominator"]),
            "pump_delay_s": delays["pump_delay_s"],
            "divider_delay_s": delays["divider_delay_s"],
            "on_time_s": delays["on_time_s"],
            "start_s": start_s,
        }
    except (KeyError, TypeError) as problem:
        raise ValueError(f"the model record lacks {problem}") from None
    PlantParameters.from_dict(values)
    return values


def picks(record):
    """Band, trim and range that the model bench picked for each N."""
    figures = record["figures"]
    return {n: {name: int(figures[f"n{n}_{name}"]) for name in ("band", "trim", "range")} for n in range(11, 17)}


def generate(record_path, start_logs, folder):
    record_path = Path(record_path)
    record = json.loads(record_path.read_text())
    values = plant_values(record, ring_start(*start_logs))
    values["picks"] = {str(n): entry for n, entry in picks(record).items()}
    values["generated"] = {
        "by": "model/corners.py",
        "command": COMMAND,
        "record": str(record_path),
        "start": [str(log) for log in start_logs],
        "run": f"signoff sim signoff/regstrobe.toml model coldstart restart --corner {record['corner']} (nominal, schematic)",
        "note": "generated, do not edit",
    }
    path = Path(folder) / f"{record['corner']}.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="plant parameter files from model bench records")
    parser.add_argument("runs", nargs="+",
                        help="each corner's model.json of the model bench and post.log of the coldstart and restart benches")
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(arguments)
    if len(args.runs) % 3:
        parser.error("the runs come in threes of a model record, a coldstart post log and a restart post log")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for record, cold, restart in zip(args.runs[0::3], args.runs[1::3], args.runs[2::3]):
        print(generate(record, (cold, restart), args.out))


if __name__ == "__main__":
    sys.exit(main())
