import importlib.util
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
