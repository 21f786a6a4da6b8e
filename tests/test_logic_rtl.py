import math
import re
import shutil
import subprocess
import warnings
from pathlib import Path

import pytest

from regstrobe import calibration, logicreset

ROOT = Path(__file__).resolve().parent.parent
TOP = "regstrobe_logic"

TRIM_BENCH = """`timescale 1ns/1ps
module trim_law_bench;
  logic [7:0] low, mid, high;
  logic fail, range_bit;
  logic [4:0] trim;
  logic [23:0] triples [COUNT];
  trim_law law (.count_low(low), .count_mid(mid), .count_high(high),
                .fail(fail), .range_bit(range_bit), .trim(trim));
  initial begin
    $readmemh("triples.hex", triples);
    foreach (triples[i]) begin
      {low, mid, high} = triples[i];
      #1 $display("law %0d %0d %0d %b %b %0d", low, mid, high, fail, range_bit, trim);
    end
    $display("law end");
  end
endmodule
"""

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH, so this check can't run"
    return path


def sources():
    return [str(path) for path in logicreset.rtl_sources()]


def test_lint_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *sources()],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def synthesis_log(tmp_path):
    script = f"read_slang {' '.join(sources())}; synth -top {TOP}; stat"
    result = subprocess.run([tool("yosys"), "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    return (tmp_path / "yosys.log").read_text()


def cell_types(log):
    """Cell counts of the last statistics of the top module."""
    section = log.rsplit(f"=== {TOP} ===", 1)
    assert len(section) == 2, "no statistics for the top module"
    counts = {}
    for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", section[1], re.M):
        counts[name] = int(count)
    assert counts, "the statistics list no cells"
    return counts


def test_cell_types_read():
    log = f"=== {TOP} ===\n     2498 cells\n      132   $_ANDNOT_\n       64   $_DFF_PN0_\n     5 $_DLATCH_P_\n"
    assert cell_types(log) == {"$_ANDNOT_": 132, "$_DFF_PN0_": 64, "$_DLATCH_P_": 5}
    with pytest.raises(AssertionError):
        cell_types("=== other ===\n 3 $_AND_\n")


def test_synthesis_has_no_latch(tmp_path):
    log = synthesis_log(tmp_path)
    counts = cell_types(log)
    latches = {name: count for name, count in counts.items() if "latch" in name.lower()}
    assert not latches, f"latches: {latches}"
    assert not re.search(r"^\s*Latch inferred", log, re.M)
    assert sum(count for name, count in counts.items() if "DFF" in name) > 100


def test_table_matches_its_generator():
    result = subprocess.run(["python3", "rtl/trim_table.py", "--check"], capture_output=True, text=True,
                            cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": shutil.os.environ["PATH"]})
    assert result.returncode == 0, result.stderr


def near_target():
    """Every count triple that a band bracketing the target can give."""
    for low in range(40, 65):
        for mid in range(low + 1, 100):
            for high in range(max(mid + 1, 64), 101):
                yield low, mid, high


def coarse():
    """A coarse grid over the whole count range, most of it refused."""
    values = [0, 1, 17, 40, 63, 64, 65, 90, 128, 200, 254, 255]
    for low in values:
        for mid in values:
            for high in values:
                yield low, mid, high


def model(triple):
    """(fail, range bit, trim) of the calibration model; None where D is exactly zero."""
    low, mid, high = triple
    bracketed = low <= 64 <= high and low < mid < high
    if bracketed and (high - low) ** 2 - 8 * (high - 2 * mid + low) * (mid - 64) == 0:
        return None
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            _, slope = calibration.predicted_lock(triple)
        trim, range_bit = calibration.trim_code(slope)
    except ValueError:
        return 1, 0, 0
    return 0, range_bit, trim


def rtl_law(triples, folder):
    tool("iverilog")
    (folder / "triples.hex").write_text("".join(f"{low:02x}{mid:02x}{high:02x}\n" for low, mid, high in triples))
    bench = folder / "trim_law_bench.sv"
    bench.write_text(TRIM_BENCH.replace("COUNT", str(len(triples))))
    image = folder / "trim_law.vvp"
    law = [str(ROOT / "rtl" / "trim_table.sv"), str(ROOT / "rtl" / "trim_law.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *law],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0 and "law end" in run.stdout, run.stdout[-2000:] + run.stderr
    found = {}
    for low, mid, high, fail, range_bit, trim in re.findall(
            r"^law (\d+) (\d+) (\d+) ([01]) ([01]) (\d+)$", run.stdout, re.M):
        found[int(low), int(mid), int(high)] = int(fail), int(range_bit), int(trim)
    assert len(found) == len(triples), "the bench printed fewer results than triples"
    return found


def test_trim_law_known_answer(tmp_path):
    # straight lines through 64: D is the span squared and units = 977.97 / span, so a span of
    # 32 gives 30.56 units (trim 23), 64 gives 15.28 (trim 7), and 128 gives 7.64, below 8, so
    # range 1 and trim round(15.28) - 8 = 7
    found = rtl_law([(48, 64, 80), (32, 64, 96), (0, 64, 128), (48, 80, 64), (65, 70, 80)], tmp_path)
    assert found[48, 64, 80] == (0, 0, 23)
    assert found[32, 64, 96] == (0, 0, 7)
    assert found[0, 64, 128] == (0, 1, 7)
    assert found[48, 80, 64][0] == 1
    assert found[65, 70, 80][0] == 1


def test_trim_law_equals_the_model(tmp_path):
    triples = sorted(set(near_target()) | set(coarse()))
    found = rtl_law(triples, tmp_path)
    wrong = []
    for triple in triples:
        expected = model(triple)
        # D = 0 gives a zero slope, which the model's floating point turns into either a tiny
        # slope (trim 31) or a refusal; the law takes the largest current
        if expected is None:
            expected = (0, 0, 31)
        if found[triple][0] != expected[0] or (not expected[0] and found[triple] != expected):
            wrong.append((triple, found[triple], expected))
    assert not wrong, f"{len(wrong)} triples differ, first {wrong[:5]}"
    assert sum(1 for triple in triples if found[triple][0] == 0) > 20000


def test_table_limits_are_those_of_the_law():
    text = (ROOT / "rtl" / "trim_table.sv").read_text()
    assert text.splitlines()[0].startswith("// generated by rtl/trim_table.py")
    limits = [int(value) for value in re.findall(r"d <= \d+'sd(\d+)\)", text)]
    assert limits == sorted(limits) and len(limits) == 40
    step = calibration.VCAL_RATIOS[-1] - calibration.VCAL_RATIOS[0]
    for limit in limits:
        assert calibration.trim_code(math.sqrt(limit) / step) != calibration.trim_code(math.sqrt(limit + 1) / step)


def test_band_search_fault_applies():
    patch = ROOT / "tests" / "faults" / "band_search.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run([tool("patch"), "-p1", "--dry-run", "-i", str(patch)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 0 and "rtl/sequencer.sv" in result.stdout, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


HANDSHAKE_BENCH = ROOT / "benches" / "count_handshake.sv"
HANDSHAKE_LINE = re.compile(r"^(phase (\w+) (\d+)|window (\d+)|count (\d+) ([01]) (\d+)|end|timeout \d+)$")
WINDOW_COUNT = 40


def handshake_run(folder):
    """Phases of the handshake bench, each with its windows' openings and its counts as (ok, value)."""
    tool("iverilog")
    image = folder / "count_handshake.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(HANDSHAKE_BENCH), *sources()],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    phases, ended = {}, False
    current = None
    for line in run.stdout.splitlines():
        match = HANDSHAKE_LINE.match(line.strip())
        assert match, f"unreadable line from the handshake bench: {line!r}"
        if match[2]:
            current = phases.setdefault(match[2], {"windows": 0, "counts": []})
        elif match[4]:
            assert current is not None, "a window opened before the bench's first phase"
            current["windows"] += 1
        elif match[5]:
            assert current is not None, "a count finished before the bench's first phase"
            current["counts"].append((int(match[6]), int(match[7])))
        ended = ended or line.strip() == "end"
    return phases, ended


def test_count_handshake_after_a_lost_count(tmp_path):
    phases, ended = handshake_run(tmp_path)
    assert list(phases)[:1] == ["absent"], f"phases {list(phases)}"

    # the window with no FB is a lost count
    absent = phases["absent"]
    assert absent["windows"] == 1 and [ok for ok, _ in absent["counts"]] == [0], absent

    # the next request opens a window on a clean counter
    running = phases.get("running", {"windows": 0, "counts": []})
    assert running["windows"] >= 1, "no window opened after FB started"
    counts = running["counts"]
    assert len(counts) == 3 and all(ok and abs(value - WINDOW_COUNT) <= 1 for ok, value in counts), \
        f"counts {counts} after FB started, {WINDOW_COUNT} expected"

    # FB stopped in a window: the window and the next are lost
    stopped = phases.get("stopped", {"counts": []})["counts"]
    assert [ok for ok, _ in stopped] == [0, 0], f"counts {stopped} with FB stopped"

    # the count frozen at the stop must not add to the window FB returns in
    back = phases.get("back", {"counts": []})["counts"]
    assert len(back) == 3, f"counts {back} after FB returned"
    assert all(ok and value <= WINDOW_COUNT + 1 for ok, value in back), f"counts {back} after FB returned"
    assert all(abs(value - WINDOW_COUNT) <= 1 for _, value in back[1:]), f"counts {back} after FB returned"
    assert ended, "the handshake bench timed out"
