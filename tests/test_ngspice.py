import pytest

from regstrobe import ngspice

LOG = """
Measurements for Transient Analysis

iring               =  -2.766088e-03 from=  1.500000e-08 to=  3.500000e-08
vcalm               =  9.438760e-01 at=  1.000000e-09
icp = 2.1e-05
note = failed
"""


def test_printed_reads_meas_and_print_lines():
    found = ngspice.printed(LOG, ["iring", "VCALM", "icp"])
    assert found["iring"] == pytest.approx(-2.766088e-3)
    assert found["VCALM"] == pytest.approx(0.943876)
    assert found["icp"] == pytest.approx(21e-6)


def test_printed_keeps_the_last_value():
    assert ngspice.printed(LOG + "icp = 3e-05\n", ["icp"])["icp"] == pytest.approx(30e-6)


@pytest.mark.parametrize("name", ["absent", "note"])
def test_printed_refuses_missing_or_failed(name):
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(LOG, [name])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "bad deck\nr1 a 0 1k\nxnone a b nosuchcell\n.op\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "bad")


def test_run_returns_the_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    usage = {}
    log = ngspice.run(deck, tmp_path, "good", usage)
    assert "7.500000e-01" in log
    assert usage["cpu"] >= 0 and usage["wall"] > 0


def test_printed_reads_neighbouring_lines():
    log = "vcall = 7.9e-01\nvcalm = 9.4e-01\nvcalh = 1.09e+00\n"
    assert ngspice.printed(log, ["vcall", "vcalm", "vcalh"]) == {"vcall": 0.79, "vcalm": 0.94, "vcalh": 1.09}
