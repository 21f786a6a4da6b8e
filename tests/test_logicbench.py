import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest

from regstrobe import locktime, logicsim

RESULTS = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="all">
<testcase name="lock/corner=tt/n=11" classname="regstrobe.logic_cases" />
<testcase name="picks_typical/n=16" classname="regstrobe.logic_cases"><failure message="band 6, model bench 5" /></testcase>
<testcase name="dtc_jumps" classname="regstrobe.logic_cases"><error message="stopped" /></testcase>
</testsuite></testsuites>
"""


def test_results_name_every_case_and_its_failure(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert logicsim.results_of(path) == [("lock/corner=tt/n=11", True, ""),
                                         ("picks_typical/n=16", False, "band 6, model bench 5"),
                                         ("dtc_jumps", False, "stopped")]


def test_missing_empty_or_garbled_results_raise(tmp_path):
    with pytest.raises(logicsim.LogicSimulationError):
        logicsim.results_of(tmp_path / "absent.xml")
    (tmp_path / "empty.xml").write_text('<testsuites name="cocotb tests" />')
    with pytest.raises(logicsim.LogicSimulationError):
        logicsim.results_of(tmp_path / "empty.xml")
    (tmp_path / "cut.xml").write_text(RESULTS[:200])
    with pytest.raises(logicsim.LogicSimulationError):
        logicsim.results_of(tmp_path / "cut.xml")


def test_sources_put_packages_first_and_need_the_top(tmp_path):
    (tmp_path / "a_user.sv").write_text("module a_user; import table::*; endmodule\n")
    (tmp_path / "regstrobe_logic.sv").write_text("module regstrobe_logic; endmodule\n")
    (tmp_path / "z_table.sv").write_text("package table; endpackage\n")
    assert [path.name for path in logicsim.sources(tmp_path)] == ["z_table.sv", "a_user.sv", "regstrobe_logic.sv"]
    (tmp_path / "regstrobe_logic.sv").unlink()
    with pytest.raises(FileNotFoundError):
        logicsim.sources(tmp_path)


def fake_run(reports, cases):
    def run(simulator, module, test_dir, environment, testcase=None):
        with open(environment["LOGIC_REPORT"], "a") as stream:
            for report in reports:
                stream.write(json.dumps(report) + "\n")
        return cases
    return run


def case(n, lock_s=None, problems=()):
    figures = {"n": n, "lock_s": lock_s} if lock_s is not None else {}
    return {"case": f"lock time N={n}", "passed": not problems, "problems": list(problems), "figures": figures}


@pytest.fixture
def no_build(monkeypatch):
    monkeypatch.setattr(logicsim, "runner", lambda folder: None)


def test_lock_times_in_seconds_by_n(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(logicsim, "run", fake_run([case(11, 12.5e-6), case(16, 11.0e-6)],
                                                  [("a", True, ""), ("b", True, "")]))
    times = locktime.lock_times({"corner": "x"}, tmp_path)
    assert times == {11: 12.5e-6, 16: 11.0e-6}
    assert json.loads((tmp_path / "plant.json").read_text()) == {"corner": "x"}


@pytest.mark.parametrize("times, worst", [({11: 12.5e-6, 16: 11.0e-6}, 12.5), ({11: 11.0e-6, 16: 12.5e-6}, 12.5)])
def test_lock_time_figure_is_the_worse_n(times, worst):
    figures = locktime.figures(times)
    assert figures["lock_time_us"] == pytest.approx(worst)
    assert figures["lock_time_n11_us"] == pytest.approx(times[11] * 1e6)
    assert figures["lock_time_n16_us"] == pytest.approx(times[16] * 1e6)


def test_no_lock_within_the_limit_raises(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(logicsim, "run", fake_run([case(11, 12.5e-6), case(16, problems=["no LOCK within 40 us"])],
                                                  [("a", True, ""), ("b", False, "no LOCK")]))
    with pytest.raises(RuntimeError, match="no LOCK"):
        locktime.lock_times({}, tmp_path)


def test_a_missing_n_raises(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(logicsim, "run", fake_run([case(16, 11e-6)], [("b", True, "")]))
    with pytest.raises(RuntimeError, match="N = "):
        locktime.lock_times({}, tmp_path)
