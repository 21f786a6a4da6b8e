"""Reset test of the logic: the outputs that are unknown while rst_n is held low."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DESIGN = RTL / "regstrobe_logic.sv"
BENCH = ROOT / "benches" / "logic_reset.sv"

PORT = re.compile(r"^\s*output\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", re.M)
HEADER = re.compile(r"^outputs (\d+)$", re.M)
LINE = re.compile(r"^output (\w+) (\d+) ([01xzXZ]+)$")


class ResetTestError(RuntimeError):
    pass


def rtl_sources(folder=RTL):
    """Every SystemVerilog file of the RTL, packages first."""
    files = sorted(Path(folder).glob("*.sv"))
    packages = [path for path in files if re.search(r"^\s*package\b", path.read_text(), re.M)]
    return packages + [path for path in files if path not in packages]


def declared_outputs(design=DESIGN):
    """Width of every output port of the design's file, by name."""
    widths = {}
    for high, low, name in PORT.findall(Path(design).read_text()):
        widths[name] = abs(int(high) - int(low)) + 1 if high else 1
    if not widths:
        raise ResetTestError(f"{design} declares no output")
    return widths


def run_bench(folder, bench=BENCH, sources=None):
    """Build the bench with Icarus in folder, run it and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = rtl_sources() if sources is None else sources
    image = folder / f"{Path(bench).stem}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed with exit code {build.returncode}; see {folder / 'build.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetTestError(f"vvp failed with exit code {run.returncode}; see {folder / 'run.log'}")
    return run.stdout


def parse(text, expected):
    """Value of every output as printed, checked against the expected names and widths."""
    headers = HEADER.findall(text)
    if len(headers) != 1 or "\noutputs end" not in f"\n{text}":
        raise ResetTestError("the printout has no single 'outputs N' header and end line")
    values = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ResetTestError(f"unreadable line in the printout: {line!r}")
        name, width, value = match[1], int(match[2]), match[3]
        if name in values:
            raise ResetTestError(f"{name} printed twice")
        if len(value) != width:
            raise ResetTestError(f"{name} printed {len(value)} bits for a width of {width}")
        values[name] = value
    if len(values) != int(headers[0]):
        raise ResetTestError(f"the printout announced {headers[0]} outputs and holds {len(values)}")
    if values.keys() != expected.keys():
        missing = sorted(expected.keys() - values.keys())
        extra = sorted(values.keys() - expected.keys())
        raise ResetTestError(f"outputs missing from the printout {missing}, not outputs {extra}")
    wrong = [name for name, width in expected.items() if len(values[name]) != width]
    if wrong:
        raise ResetTestError(f"widths differ from the design for {wrong}")
    return values


def unknown_bits(values):
    return sum(value.lower().count("x") + value.lower().count("z") for value in values.values())


def unknown_outputs(folder, bench=BENCH, sources=None, design=DESIGN):
    """Number of output bits that are X or Z with rst_n held low, REF running and FB low."""
    values = parse(run_bench(folder, bench, sources), declared_outputs(design))
    return unknown_bits(values)
