"""CPU ledger of a sign-off run: each bench's runs, the processor time of each and the share of the whole,
then each stage's processor and wall time.

Reads every run log below a signoff output folder (build/signoff/regstrobe after `signoff run`). A deck's
run.log holds deck_cpu_s (benches/deck_cpu.sh at the end of its control block); a command bench's
command.log holds bench_cpu_s, which counts every simulation it waited for. A deck run without
deck_cpu_s falls back to ngspice's own analysis time, which is wall-clock, and its row says so.
Post scripts are left out. A stage is the specification check or one planted fault. Its wall time runs
from the first file written in any of its run folders to the last, so it holds the post scripts but not
the time a fault spends copying the project before its first run. Prints two Markdown tables.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

DECK_CPU = re.compile(r"^deck_cpu_s = (\S+)\s*$", re.M)
DECK_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
LOAD_TIME = re.compile(r"^Netlist loading time\s*=\s*(\S+)\s*$", re.M)
COMMAND_TIME = re.compile(r"^bench_cpu_s = (\S+)\s*$", re.M)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not value >= 0:
        raise ValueError(f"{where}: {value} s is not a processor time")
    return value


def run_seconds(log):
    """(seconds, wall) of one run from its log, wall true where only ngspice's wall-clock count
    was printed; a log without either is an error."""
    text = log.read_text(errors="replace")
    for pattern in (COMMAND_TIME, DECK_CPU):
        found = pattern.findall(text)
        if found:
            return number(found[-1], log), False
    analysis = DECK_TIME.findall(text)
    if not analysis:
        raise ValueError(f"{log}: no processor time printed")
    load = LOAD_TIME.findall(text)
    return number(analysis[-1], log) + (number(load[-1], log) if load else 0.0), True


def group_of(log, root):
    """(section, bench, run) of a run log: section is 'spec' or the fault's name."""
    parts = log.relative_to(root).parts[:-1]
    if "spec" not in parts:
        raise ValueError(f"{log}: not below a spec folder")
    at = len(parts) - 1 - parts[::-1].index("spec")
    if at + 1 >= len(parts):
        raise ValueError(f"{log}: no bench folder below spec")
    section = "spec" if at == 0 else " ".join(parts[:at])
    return section, parts[at + 1], "/".join(parts[at + 2:]) or "-"


def run_logs(root):
    # a run's log lies in spec/<bench>/<run>/; the fault check keeps its own log beside its copy,
    # and a log deeper inside a run folder belongs to a tool that the run called
    logs = sorted({log for spec in root.rglob("spec") if spec.is_dir()
                   for log in [*spec.glob("*/*/run.log"), *spec.glob("*/*/command.log")]})
    if not logs:
        raise ValueError(f"{root}: no run.log or command.log found")
    return logs


def ledger(root):
    root = Path(root)
    groups = defaultdict(list)
    for log in run_logs(root):
        section, bench, run = group_of(log, root)
        seconds, wall = run_seconds(log)
        groups[(section, bench)].append((run, seconds, wall))
    return groups


def stage_of(section):
    """Stage of a section: 'spec', or 'fault NAME' for the runs of a planted fault."""
    words = section.split()
    if words == ["spec"]:
        return "spec"
    if len(words) >= 2 and words[0] == "faults":
        return f"fault {words[1]}"
    raise ValueError(f"section {section!r} is neither the specification check nor a fault")


def run_span(folder):
    """First and last modification time of the files in a run folder, in seconds."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files")
    return min(times), max(times)


def stages(root):
    """Each stage's (processor seconds, first start, last end, runs), in order of their start."""
    root = Path(root)
    found = {}
    for log in run_logs(root):
        section, _, _ = group_of(log, root)
        stage = stage_of(section)
        seconds, _ = run_seconds(log)
        start, end = run_span(log.parent)
        cpu, first, last, runs = found.get(stage, (0.0, start, end, 0))
        found[stage] = (cpu + seconds, min(first, start), max(last, end), runs + 1)
    return dict(sorted(found.items(), key=lambda item: (item[1][1], item[0])))


def stage_table(found, name):
    if not found:
        raise ValueError("no stages found")
    lines = [f"| stage of {name} | runs | processor time (min) | wall time (min) | cores busy |",
             "|---|---|---|---|---|"]
    for stage, (cpu, first, last, runs) in found.items():
        wall = last - first
        busy = f"{cpu / wall:.1f}" if wall > 0 else "-"
        lines.append(f"| {stage} | {runs} | {cpu / 60:.1f} | {wall / 60:.1f} | {busy} |")
    cpu = sum(value[0] for value in found.values())
    first = min(value[1] for value in found.values())
    last = max(value[2] for value in found.values())
    busy = f"{cpu / (last - first):.1f}" if last > first else "-"
    lines.append(f"| all | {sum(value[3] for value in found.values())} | {cpu / 60:.1f} | "
                 f"{(last - first) / 60:.1f} | {busy} |")
    return "\n".join(lines)


def table(groups):
    total = sum(seconds for runs in groups.values() for _, seconds, _ in runs)
    if total <= 0:
        raise ValueError("the runs hold no processor time")
    lines = ["| part | bench | runs | time of one run (s) | total (min) | share (%) | measured as |",
             "|---|---|---|---|---|---|---|"]
    for (section, bench), runs in sorted(groups.items(), key=lambda item: -sum(s for _, s, _ in item[1])):
        seconds = [s for _, s, _ in runs]
        walls = sum(wall for _, _, wall in runs)
        measured = "processor time" if not walls else "ngspice wall time" if walls == len(runs) else f"{walls} runs wall time"
        spread = f"{min(seconds):.0f}" if len(seconds) == 1 else f"{min(seconds):.0f} to {max(seconds):.0f}"
        lines.append(f"| {section} | {bench} | {len(runs)} | {spread} | {sum(seconds) / 60:.1f} | "
                     f"{100 * sum(seconds) / total:.1f} | {measured} |")
    lines.append(f"| all | | {sum(len(runs) for runs in groups.values())} | | {total / 60:.1f} | 100 | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: ledger.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(ledger(argv[1])))
        print()
        print(stage_table(stages(argv[1]), Path(argv[1]).resolve().name))
    except (ValueError, OSError) as problem:
        print(f"ledger: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
