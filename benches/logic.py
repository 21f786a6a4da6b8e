import argparse
import json
import os
import resource
import sys
from pathlib import Path

# this script's folder would shadow the model package, which has the same name as the model bench script
sys.path = [path for path in sys.path if os.path.abspath(path or ".") != os.path.dirname(os.path.abspath(__file__))]

from model.acquisition import PlantParameters
from regstrobe import logicsim
from regstrobe.logic_cases import CORNERS

parser = argparse.ArgumentParser(description="logic bench: the RTL in the loop around the plant, every case")
parser.add_argument("folder", nargs="?", help="work folder; $SIGNOFF_DIR when run by signoff")
parser.add_argument("--cases", help="only the cases whose names match this pattern")
args = parser.parse_args()


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def main():
    given = args.folder or os.environ.get("SIGNOFF_DIR")
    if not given:
        raise RuntimeError("no work folder: give one or set SIGNOFF_DIR")
    folder = Path(given).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # the cases read their plant files from LOGIC_CORNERS, so the files checked here are the same
    corners = Path(os.environ.get("LOGIC_CORNERS") or Path(logicsim.ROOT) / "model" / "corners").resolve()
    for corner in CORNERS.values():
        PlantParameters.load(corners / f"{corner}.json")
    print(f"plant parameters from {corners}", flush=True)

    simulator = logicsim.runner(folder / "logic_build")
    report = folder / "logic_report.jsonl"
    report.unlink(missing_ok=True)
    cases = logicsim.run(simulator, "regstrobe.logic_cases", folder / "logic_run",
                         {"LOGIC_REPORT": str(report), "LOGIC_CORNERS": str(corners)}, args.cases)
    verdicts = [json.loads(line) for line in report.read_text().splitlines()] if report.is_file() else []
    if len(verdicts) != len(cases):
        raise RuntimeError(f"{len(cases)} cases ran and {len(verdicts)} reported")
    failures = 0
    for (name, passed, message), verdict in zip(cases, verdicts):
        failures += not passed
        if passed != verdict["passed"]:
            raise RuntimeError(f"case {name}: the simulator and the case's own report disagree")
        detail = json.dumps(verdict["figures"]) if passed else "; ".join(verdict["problems"]) or message
        print(f"case {name} ({verdict['case']}): {'pass' if passed else 'FAIL'} {detail}")

    # the reset test, on its own simulator
    from regstrobe import logicreset
    unknown = logicreset.unknown_outputs(folder / "logic_reset")

    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"unknown_outputs = {unknown}")


try:
    main()
except (logicsim.LogicSimulationError, RuntimeError, ValueError, KeyError, TypeError, OSError, ImportError,
        AttributeError) as problem:
    print(f"logic bench stopped: {problem}", file=sys.stderr)
    sys.exit(1)
finally:
    print(f"bench_cpu_s = {cpu_seconds():.1f}", flush=True)
