import argparse
import json
import sys
from pathlib import Path

from .acquisition import BANDS, PlantParameters

# the bias block's start-up at ss_1v71_n40 (bias bench, nominal, schematic: startup_ns = 71.5),
# the slowest of its starts; the regulator follows VCTRL within its own bandwidth and adds no
# start of its own to the plant
START_S = 71.5e-9
COMMAND = "make corners"


def plant_values(record, start_s=START_S):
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


def generate(record_path, folder):
    record_path = Path(record_path)
    record = json.loads(record_path.read_text())
    values = plant_values(record)
    values["picks"] = {str(n): entry for n, entry in picks(record).items()}
    values["generated"] = {
        "by": "model/corners.py",
        "command": COMMAND,
        "record": str(record_path),
        "run": f"signoff sim signoff/regstrobe.toml model --corner {record['corner']} (nominal, schematic)",
        "note": "generated, do not edit",
    }
    path = Path(folder) / f"{record['corner']}.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="plant parameter files from model bench records")
    parser.add_argument("records", nargs="+", help="model.json of each corner's model bench run")
    parser.add_argument("--out", default=str(Path(__file__).parent / "corners"))
    args = parser.parse_args(arguments)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for record in args.records:
        print(generate(record, args.out))


if __name__ == "__main__":
    sys.exit(main())
