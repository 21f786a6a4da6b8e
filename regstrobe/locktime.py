import json
from pathlib import Path

from . import logicsim

DIVIDES = (11, 16)


def lock_times(values, folder):
    """Reset release to LOCK at N = 11 and 16, in seconds, with the logic's Verilator build in the
    loop around the plant of these parameters; a run that does not lock within 40 us raises."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plant = folder / "plant.json"
    plant.write_text(json.dumps(values, indent=1))
    report = folder / "locktime_report.jsonl"
    report.unlink(missing_ok=True)
    simulator = logicsim.runner(folder / "build")
    cases = logicsim.run(simulator, "regstrobe.locktime_cases", folder / "run",
                         {"LOCKTIME_PLANT": str(plant), "LOGIC_REPORT": str(report)})
    verdicts = [json.loads(line) for line in report.read_text().splitlines()] if report.is_file() else []
    problems = [problem for verdict in verdicts for problem in verdict["problems"]]
    problems += [f"{name}: {message}" for name, passed, message in cases if not passed]
    if problems:
        raise RuntimeError("lock time: " + "; ".join(problems))
    times = {verdict["figures"]["n"]: verdict["figures"]["lock_s"] for verdict in verdicts}
    if sorted(times) != list(DIVIDES):
        raise RuntimeError(f"lock time: results for N = {sorted(times)}, {list(DIVIDES)} expected")
    return times


def figures(times):
    """The model bench's lock-time figures: the worse of the two N and each one, in us."""
    return {"lock_time_us": max(times.values()) * 1e6, **{f"lock_time_n{n}_us": times[n] * 1e6 for n in DIVIDES}}
