from types import SimpleNamespace

import numpy as np
import pytest

from regstrobe import decks

RAW_AC = """Title: t
Date: d
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(a)\tvoltage
Values:
 0\t1.0e+03,0.0e+00
\t3.0e-01,-1.0e-03

 1\t1.0e+04,0.0e+00
\t2.0e-01,-2.0e-02
"""


def test_bits_low_first():
    assert decks.bits(8, 4) == [0, 0, 0, 1]
    assert decks.bits(5, 5) == [1, 0, 1, 0, 0]
    assert decks.bits(127, 7) == [1] * 7


def test_levels_of_bits():
    assert decks.levels(decks.bits(6, 4)) == "0 hi hi 0"
    assert decks.levels([]) == ""


def test_deck_text_order():
    setup = SimpleNamespace(header="/h/header.spice", netlist="/n/netlist.spice")
    text = decks.deck(setup, "a title", ["r1 a 0 1k"], ["op", "print v(a)"])
    lines = text.splitlines()
    assert lines[0] == "a title"
    assert lines[1:3] == [".include /h/header.spice", ".include /n/netlist.spice"]
    assert lines.index("r1 a 0 1k") < lines.index(".control") < lines.index("set num_threads=1") < lines.index("op")
    assert lines[-2:] == [".endc", ".end"]
    assert text.endswith("\n")


def test_raw_reader_keeps_complex_values(tmp_path):
    (tmp_path / "a.raw").write_text(RAW_AC)
    vectors = decks.read_raw(tmp_path / "a.raw")
    assert vectors["v(a)"][1] == pytest.approx(0.2 - 0.02j)
    assert np.real(vectors["frequency"][1]) == 1e4


def test_raw_reader_fails_on_missing_or_short_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        decks.read_raw(tmp_path / "none.raw")
    (tmp_path / "short.raw").write_text(RAW_AC.rsplit("\n", 3)[0])
    with pytest.raises(ValueError):
        decks.read_raw(tmp_path / "short.raw")
    (tmp_path / "junk.raw").write_text("not a raw file\n")
    with pytest.raises(ValueError):
        decks.read_raw(tmp_path / "junk.raw")
