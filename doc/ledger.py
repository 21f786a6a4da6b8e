"""CPU ledger of a sign-off run: each bench's runs, the processor time of each and the share of the whole.

Reads every run log below a signoff output folder (build/signoff/regstrobe after `signoff run`). A deck's
run.log holds deck_cpu_s (benches/deck_cpu.sh at the end of its control block); a command bench's
command.log holds bench_cpu_s, which counts every simulation it waited for. A deck run without
deck_cpu_s falls back to ngspice's own analysis time, which is wall-clock, and its row says so.
Post scripts are left out. Prints a Markdown table.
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


def ledger(root):
    root = Path(root)
    # a run's log lies in spec/<bench>/<run>/; the fault check keeps its own log beside its copy,
    # and a log deeper inside a run folder belongs to a tool that the run called
    logs = sorted({log for spec in root.rglob("spec") if spec.is_dir()
                   for log in [*spec.glob("*/*/run.log"), *spec.glob("*/*/command.log")]})
    if not logs:
        raise ValueError(f"{root}: no run.log or command.log found")
    groups = defaultdict(list)
    for log in logs:
        section, bench, run = group_of(log, root)
        seconds, wall = run_seconds(log)
        groups[(section, bench)].append((run, seconds, wall))
    return groups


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
    except (ValueError, OSError) as problem:
        print(f"ledger: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
