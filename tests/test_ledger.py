import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("ledger", Path(__file__).resolve().parent.parent / "doc" / "ledger.py")
ledger = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ledger)


def write(root, path, text, name="run.log"):
    log = root / path / name
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


DECK = "x = 1\nTotal analysis time (seconds) = {0}\nNetlist loading time= {1}\n"


def test_deck_and_command_runs(tmp_path):
    write(tmp_path, "spec/pump/tt_1v80_27", DECK.format(100, 12))
    write(tmp_path, "spec/pump/tt_1v80_27_sample_2", DECK.format(50, 10))
    write(tmp_path, "spec/loop/ss_1v71_n40", "lock_error_ps = 20\nbench_cpu_s = 3000.5\n", "command.log")
    groups = ledger.ledger(tmp_path)
    assert sorted(s for _, s, _ in groups[("spec", "pump")]) == [60, 112]
    assert groups[("spec", "loop")] == [("ss_1v71_n40", 3000.5, False)]
    text = ledger.table(groups)
    # largest first, shares of 3172.5 s
    rows = text.splitlines()
    assert rows[2] == "| spec | loop | 1 | 3000 | 50.0 | 94.6 | processor time |"
    assert rows[3] == "| spec | pump | 2 | 60 to 112 | 2.9 | 5.4 | ngspice wall time |"


def test_deck_processor_time_wins_over_wall_time(tmp_path):
    write(tmp_path, "spec/pfd/tt_1v80_27", DECK.format(300, 1) + "\ndeck_cpu_s = 120.5\n")
    write(tmp_path, "spec/pfd/ss_1v71_n40", DECK.format(90, 1))
    groups = ledger.ledger(tmp_path)
    assert sorted(groups[("spec", "pfd")]) == [("ss_1v71_n40", 91, True), ("tt_1v80_27", 120.5, False)]
    assert ledger.table(groups).splitlines()[2].endswith("| 1 runs wall time |")


def test_fault_runs_are_their_own_part(tmp_path):
    write(tmp_path, "spec/ring/tt_1v80_27", DECK.format(400, 0))
    write(tmp_path, "faults/band_bank/spec/ring/tt_1v80_27", DECK.format(200, 0))
    groups = ledger.ledger(tmp_path)
    assert groups[("faults band_bank", "ring")] == [("tt_1v80_27", 200, True)]
    assert groups[("spec", "ring")] == [("tt_1v80_27", 400, True)]


def test_fault_check_log_is_not_a_run(tmp_path):
    write(tmp_path, "faults/band_bank/run/spec/ring/tt_1v80_27", DECK.format(200, 0))
    (tmp_path / "faults/band_bank/run.log").write_text("patched, rows rerun\n")
    assert list(ledger.ledger(tmp_path)) == [("faults band_bank run", "ring")]


def test_last_printed_time_counts(tmp_path):
    write(tmp_path, "spec/dtc/ff_1v89_105", DECK.format(5, 0) + DECK.format(30, 2))
    assert ledger.ledger(tmp_path)[("spec", "dtc")] == [("ff_1v89_105", 32, True)]


def test_missing_time_fails(tmp_path):
    write(tmp_path, "spec/pfd/tt_1v80_27", "wrong_sign_count = 0\n")
    with pytest.raises(ValueError, match="no processor time"):
        ledger.ledger(tmp_path)


def test_garbled_time_fails(tmp_path):
    write(tmp_path, "spec/pfd/tt_1v80_27", "Total analysis time (seconds) = nan\n")
    with pytest.raises(ValueError):
        ledger.ledger(tmp_path)
    write(tmp_path, "spec/ring/tt_1v80_27", "deck_cpu_s = -4\n")
    with pytest.raises(ValueError):
        ledger.ledger(tmp_path)
    write(tmp_path, "spec/loop/tt_1v80_27", "bench_cpu_s = fast\n")
    with pytest.raises(ValueError):
        ledger.ledger(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no run.log or command.log"):
        ledger.ledger(tmp_path)
    assert ledger.main(["ledger.py", str(tmp_path)]) == 1


def test_log_inside_a_run_folder_is_not_a_run(tmp_path):
    # the logic bench's reset test keeps an Icarus log of its own inside the bench's run folder
    write(tmp_path, "spec/logic/tt_1v80_27", "failures = 0\nbench_cpu_s = 92.8\n", "command.log")
    write(tmp_path, "spec/logic/tt_1v80_27/logic_reset", "VCD info: no time printed\n")
    write(tmp_path, "faults/band_search/run/spec/logic/tt_1v80_27/logic_reset", "no time either\n")
    write(tmp_path, "faults/band_search/run/spec/logic/tt_1v80_27", "failures = 22\nbench_cpu_s = 135.5\n",
          "command.log")
    groups = ledger.ledger(tmp_path)
    assert groups[("spec", "logic")] == [("tt_1v80_27", 92.8, False)]
    assert groups[("faults band_search run", "logic")] == [("tt_1v80_27", 135.5, False)]


# stages

def timed(root, path, text, start, end, name="run.log"):
    """A run folder whose deck was written at start and whose log was last written at end."""
    write(root, path, text, name)
    folder = root / path
    (folder / "run.sp").write_text("* deck\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / name, (end, end))


def test_stage_cpu_and_wall(tmp_path):
    base = 1_800_000_000
    timed(tmp_path, "spec/ring/tt_1v80_27", "deck_cpu_s = 400\n", base, base + 410)
    timed(tmp_path, "spec/ring/ss_1v71_n40", "deck_cpu_s = 500\n", base + 5, base + 600)
    timed(tmp_path, "spec/loop/tt_1v80_27", "bench_cpu_s = 3000\n", base + 1, base + 1200, "command.log")
    timed(tmp_path, "faults/band_bank/run/spec/ring_bank/tt_1v80_27", "deck_cpu_s = 16\n", base + 1500, base + 1520)
    timed(tmp_path, "faults/band_bank/run/spec/ring_bank/ss_1v71_n40", "deck_cpu_s = 14\n", base + 1510, base + 1530)
    timed(tmp_path, "faults/pump_trim_mirror/run/spec/model/tt_1v80_27", "bench_cpu_s = 300\n",
          base + 1500, base + 1800, "command.log")
    found = ledger.stages(tmp_path)
    assert list(found) == ["spec", "fault band_bank", "fault pump_trim_mirror"]
    assert found["spec"] == (3900, base, base + 1200, 3)
    assert found["fault band_bank"] == (30, base + 1500, base + 1530, 2)
    rows = ledger.stage_table(found, "regstrobe").splitlines()
    assert rows[0].startswith("| stage of regstrobe |")
    assert rows[2] == "| spec | 3 | 65.0 | 20.0 | 3.2 |"
    assert rows[3] == "| fault band_bank | 2 | 0.5 | 0.5 | 1.0 |"
    assert rows[4] == "| fault pump_trim_mirror | 1 | 5.0 | 5.0 | 1.0 |"
    assert rows[5] == "| all | 6 | 70.5 | 30.0 | 2.4 |"


@pytest.mark.parametrize("order", ["first", "last"])
def test_stage_wall_takes_the_earliest_start_and_latest_end(tmp_path, order):
    base = 1_800_000_000
    early, late = (base, base + 100), (base + 50, base + 700)
    if order == "last":
        early, late = late, early
    timed(tmp_path, "spec/pump/tt_1v80_27", "deck_cpu_s = 60\n", *early)
    timed(tmp_path, "spec/pump/ss_1v71_n40", "deck_cpu_s = 60\n", *late)
    assert ledger.stages(tmp_path)["spec"][1:3] == (base, base + 700)


def test_stages_of_the_dtc_configuration(tmp_path):
    base = 1_800_000_000
    timed(tmp_path, "spec/dtc_range/ff_1v89_105", "deck_cpu_s = 120\n", base + 10, base + 130)
    timed(tmp_path, "spec/dtc_range/tt_1v80_27", "deck_cpu_s = 130\n", base, base + 140)
    found = ledger.stages(tmp_path)
    assert found == {"spec": (250, base, base + 140, 2)}


def test_stage_of_an_unknown_section_fails():
    with pytest.raises(ValueError):
        ledger.stage_of("extra")
    assert ledger.stage_of("faults dtc_via run") == "fault dtc_via"


def test_main_prints_both_tables(tmp_path, capsys):
    base = 1_800_000_000
    timed(tmp_path, "spec/pfd/tt_1v80_27", "deck_cpu_s = 90\n", base, base + 120)
    assert ledger.main(["ledger.py", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "| spec | pfd | 1 | 90 | 1.5 | 100.0 | processor time |" in printed
    assert "| spec | 1 | 1.5 | 2.0 | 0.8 |" in printed


def test_main_fails_on_a_missing_time(tmp_path, capsys):
    base = 1_800_000_000
    timed(tmp_path, "spec/pfd/tt_1v80_27", "wrong_sign_count = 0\n", base, base + 120)
    assert ledger.main(["ledger.py", str(tmp_path)]) == 1
    assert "| spec |" not in capsys.readouterr().out
