import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import math

import numpy as np
import pytest

from regstrobe import pathnoise

F_REF = 50e6
TABLE = np.logspace(3, 10, 36)
OFFSETS = np.logspace(4, np.log10(25e6), 40)


def white(level=1e-24):
    return np.full(TABLE.size, level)


def test_white_current_over_a_ramp_gives_known_edge_density():
    # charge noise S T / 2 over the ramp, over the current squared, white at the reference rate
    current, capacitance, swing = 33e-6, 134e-15, 0.89
    edge = pathnoise.charged_edge("dtc", "ramp", TABLE, white(), current, capacitance, swing, F_REF)
    window = capacitance * swing / current
    sigma = math.sqrt(1e-24 * window / 2) / current
    assert edge.details["window_s"] == pytest.approx(window)
    assert edge.density(OFFSETS) == pytest.approx(np.full(OFFSETS.size, 2 * sigma**2 / F_REF), rel=1e-4)
    assert pathnoise.band_sigma(edge, (1e4, 25e6)) == pytest.approx(sigma * math.sqrt((25e6 - 1e4) / 25e6), rel=1e-3)


def test_factors_of_two_move_the_edge_as_they_should():
    base = pathnoise.charged_edge("pfd", "y", TABLE, white(), 1e-4, 20e-15, 0.9, F_REF).density(OFFSETS)
    louder = pathnoise.charged_edge("pfd", "y", TABLE, white(2e-24), 1e-4, 20e-15, 0.9, F_REF).density(OFFSETS)
    longer = pathnoise.charged_edge("pfd", "y", TABLE, white(), 1e-4, 40e-15, 0.9, F_REF).density(OFFSETS)
    stronger = pathnoise.charged_edge("pfd", "y", TABLE, white(), 2e-4, 20e-15, 0.9, F_REF).density(OFFSETS)
    assert louder == pytest.approx(2 * base, rel=1e-6)
    assert longer == pytest.approx(2 * base, rel=1e-4)
    # twice the current halves the window and the noise over the current squared
    assert stronger == pytest.approx(base / 8, rel=1e-4)
    assert pathnoise.charged_edge("pfd", "y", TABLE, white(), -1e-4, 20e-15, 0.9, F_REF).density(OFFSETS) == pytest.approx(base)


def test_flicker_inside_the_band_is_the_current_over_the_window():
    flicker = 1e-18 / TABLE
    current, window = 33e-6, 3.5e-9
    edge = pathnoise.charged_edge("dtc", "ramp", TABLE, flicker, current, window * current / 1.0, 1.0, F_REF)
    low = np.array([1e4, 1e5])
    expected = 1e-18 / low * window**2 / current**2
    assert edge.density(low) == pytest.approx(expected, rel=0.02)


def test_threshold_noise_over_the_slope():
    # a Lorentzian of variance s2 at the switching node, far wider than the reference
    s2, corner = 1e-6, 1e-10
    table = np.logspace(3, 12, 46)
    density = 4 * s2 * corner / (1 + (2 * np.pi * table * corner) ** 2)
    edge = pathnoise.threshold_edge("dtc", "threshold", table, density, 2.5e8, F_REF)
    sigma = math.sqrt(s2) / 2.5e8
    assert edge.density(OFFSETS) == pytest.approx(np.full(OFFSETS.size, 2 * sigma**2 / F_REF), rel=0.02)
    steeper = pathnoise.threshold_edge("dtc", "threshold", table, density, 5e8, F_REF)
    assert steeper.density(OFFSETS) == pytest.approx(edge.density(OFFSETS) / 4, rel=1e-9)


def test_white_edge_and_block_sum():
    one = pathnoise.white_edge("dtc", "ramp start", 1e-12, F_REF)
    two = pathnoise.white_edge("dtc", "other", 2e-12, F_REF)
    other = pathnoise.white_edge("pfd", "y", 5e-12, F_REF)
    total = pathnoise.block_density([one, two, other], "dtc")(OFFSETS)
    assert total == pytest.approx(np.full(OFFSETS.size, 2 * 5e-24 / F_REF))
    with pytest.raises(ValueError):
        pathnoise.block_density([one, two], "divider")


def test_bad_tables_fail():
    with pytest.raises(ValueError):
        pathnoise.sampled_density(OFFSETS, TABLE, -white(), F_REF)
    with pytest.raises(ValueError):
        pathnoise.sampled_density(OFFSETS, TABLE, np.r_[white()[:-1], np.nan], F_REF)
    with pytest.raises(ValueError):
        pathnoise.sampled_density(OFFSETS, TABLE[::-1], white(), F_REF)
    with pytest.raises(ValueError):
        pathnoise.sampled_density(OFFSETS, TABLE[:3], white()[:3], F_REF)
    with pytest.raises(ValueError):
        pathnoise.sampled_density(np.array([30e6]), TABLE, white(), F_REF)
    with pytest.raises(ValueError):
        pathnoise.sampled_density(OFFSETS, TABLE, white(), F_REF, window_s=25e-9)
    with pytest.raises(ValueError):
        pathnoise.charged_edge("pfd", "y", TABLE, white(), 0.0, 20e-15, 0.9, F_REF)
    with pytest.raises(ValueError):
        pathnoise.charged_edge("pfd", "y", TABLE, white(), 1e-9, 20e-12, 0.9, F_REF)
    with pytest.raises(ValueError):
        pathnoise.threshold_edge("dtc", "threshold", TABLE, white(), 0.0, F_REF)
    with pytest.raises(ValueError):
        pathnoise.white_edge("dtc", "start", float("nan"), F_REF)


def test_gate_for_current():
    gate = np.linspace(0.3, 1.4, 221)
    current = 1e-4 * np.maximum(gate - 0.5, 0) ** 2
    assert pathnoise.gate_for_current(gate, current, 1e-4 * 0.45**2) == pytest.approx(0.95, abs=1e-3)
    # leakage of the other sign at the bottom of the sweep, as at ff_1v89_105
    assert pathnoise.gate_for_current(gate, current - 1e-8 * (gate < 0.5), 1e-4 * 0.45**2) == pytest.approx(0.95, abs=1e-3)
    with pytest.raises(ValueError):
        pathnoise.gate_for_current(gate, -current, 1e-4 * 0.45**2)
    with pytest.raises(ValueError):
        pathnoise.gate_for_current(gate, current, 1.0)
    with pytest.raises(ValueError):
        pathnoise.gate_for_current(gate, current[::-1], 1e-6)
    with pytest.raises(ValueError):
        pathnoise.gate_for_current(gate, np.r_[current[:-1], np.nan], 1e-6)


def test_points_hold_each_node_once_and_force_the_rest():
    points = pathnoise.points(1.8, "0 hi 0 hi 0 0", 0, 0.91, 0.96)
    labels = [label for point in points for label in point.holds]
    assert len(labels) == len(set(labels))
    runs = [run for point in points for run in point.runs]
    assert sum(run["block"] == "pfd" for run in runs) == 18
    assert sum(run["block"] == "divider" for run in runs) == 4
    assert {run["name"] for run in runs if run["block"] == "dtc"} >= {"ramp", "threshold", "OUT rises"}
    for point in points:
        text = "\n".join(point.body + point.control())
        held = {line.split()[1] for line in point.body if line.startswith("vh")}
        forced = {line.split()[1] for line in point.body if line.startswith("vf")}
        assert not held & forced
        assert "rshunt" in text
        for run in point.runs:
            assert f"noise " in text and run["raw"] in text


def test_edge_source_reaches_the_output_times_n_inside_the_band():
    import model
    from test_model_loop import textbook

    p = textbook()
    edge = pathnoise.white_edge("dtc", "start", 1e-12, p.f_ref_hz)
    source = model.Source("dtc", "edge", edge.density)
    low, high = model.output_noise(np.array([1e4, 25e6]), source, p)
    assert low == pytest.approx((2 * np.pi * p.f_out_hz) ** 2 * 2e-24 / p.f_ref_hz, rel=0.01)
    assert high < low / 10
    with pytest.raises(ValueError):
        model.output_noise(np.array([30e6]), source, p)


class FakeBench:
    """Stands in for the model bench: answers each deck with the values it asks to print and a
    white noise table for each noise run."""

    def __init__(self, folder, current=33e-6, capacitance=134e-15, density=1e-24, drop=None, garble=False):
        self.setup = type("Setup", (), {"vdd": 1.8, "header": "header.spice", "netlist": "cells.spice"})()
        self.folder, self.temperature = folder, 27.0
        self.current, self.capacitance, self.density = current, capacitance, density
        self.drop, self.garble = drop, garble
        self.decks = []

    def run(self, name, text):
        self.decks.append(name)
        if name == "pathnoise_bias":
            return "reference = 0.6\nsense_cap = 1.4e-13\n"
        if name == "pathnoise_trip":
            return "" if self.drop == "trip" else "trip                =  0.91\n"
        if name == "pathnoise_gate":
            gate = np.linspace(0.3, 1.4, 221)
            np.savetxt(self.folder / "pathnoise_gate.txt", np.c_[gate, -2e-5 * np.maximum(gate - 0.5, 0) ** 2])
            return ""
        lines = []
        for line in text.splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == "print" and words[1] != self.drop:
                value = {"current": -self.current, "cap": self.capacitance, "gain": 20.0}[words[1].split("_")[0]]
                lines.append(f"{words[1]} = {value:.6e}")
            if len(words) == 3 and words[0] == "write":
                self.write_raw(self.folder / words[1])
        return "\n".join(lines)

    def write_raw(self, path):
        frequency = np.logspace(3, 10, 36)
        values = np.full(frequency.size, np.nan if self.garble else self.density)
        rows = "".join(f" {index}\t{f:.6e}\n\t{v:.6e}\n\n" for index, (f, v) in enumerate(zip(frequency, values)))
        path.write_text("Title: t\nDate: d\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                        f"No. Variables: 2\nNo. Points: {frequency.size}\nVariables:\n"
                        "\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage^2-density\nValues:\n" + rows)


LOCK = {"trim": 10, "range": 0, "vreg": 0.936}


def test_measure_reads_every_point_and_gives_the_ramp_its_known_answer(tmp_path):
    bench = FakeBench(tmp_path)
    edges, figures = pathnoise.measure(bench, LOCK, F_REF, 0)
    assert len(edges) == 3 + 4 + 18 + 4
    assert {edge.block for edge in edges} == {"dtc", "pfd", "divider"}
    ramp = edges[0]
    window = 134e-15 * (1.8 - 0.91) / 33e-6
    assert ramp.details["window_s"] == pytest.approx(window)
    assert figures["dtc_ramp_slope_mv_per_ns"] == pytest.approx(33e-6 / 134e-15 * 1e-6)
    sigma = math.sqrt(1e-24 * window / 2) / 33e-6
    assert ramp.density(OFFSETS) == pytest.approx(np.full(OFFSETS.size, 2 * sigma**2 / F_REF), rel=1e-4)
    # the gate where 2e-5 (g - 0.5)^2 reaches (1.8 - 0.6) 140 fF 50 MHz
    assert figures["dtc_gate_v"] == pytest.approx(0.5 + math.sqrt(1.2 * 1.4e-13 * F_REF / 2e-5), abs=2e-3)
    louder = pathnoise.measure(FakeBench(tmp_path, density=2e-24), LOCK, F_REF, 0)[0]
    assert louder[0].density(OFFSETS) == pytest.approx(2 * ramp.density(OFFSETS), rel=1e-6)


def test_measure_fails_on_a_missing_value_or_a_garbled_table(tmp_path):
    with pytest.raises(Exception, match="cap_ramp"):
        pathnoise.measure(FakeBench(tmp_path, drop="cap_ramp"), LOCK, F_REF, 0)
    with pytest.raises(ValueError):
        pathnoise.measure(FakeBench(tmp_path, garble=True), LOCK, F_REF, 0)
    with pytest.raises(ValueError):
        pathnoise.measure(FakeBench(tmp_path, current=0.0), LOCK, F_REF, 0)


def test_a_missing_threshold_fails(tmp_path):
    with pytest.raises(Exception, match="trip"):
        pathnoise.measure(FakeBench(tmp_path, drop="trip"), LOCK, F_REF, 0)


def test_each_sweep_runs_with_its_own_instance_alone():
    decks = pathnoise.bias_decks(1.8, 0)
    assert list(decks) == ["pathnoise_bias", "pathnoise_trip", "pathnoise_gate"]

    def instances(name):
        return {line.split()[0] for line in decks[name][1] if line.endswith(" dtc")}

    assert instances("pathnoise_bias") == {"xtrip", "xgate"}
    assert instances("pathnoise_trip") == {"xtrip"}
    assert instances("pathnoise_gate") == {"xgate"}
    assert any(line.startswith("dc vtrip") for line in decks["pathnoise_trip"][2])
    assert any(line.startswith("dc vgate") for line in decks["pathnoise_gate"][2])
    assert not any(line.startswith("dc ") for line in decks["pathnoise_bias"][2])


def test_run_point_holds_the_run_stack_open():
    points = pathnoise.points(1.8, "0 hi 0 hi 0 0", 0, 0.91, 0.96)
    logic = next(point for point in points if point.name == "xdtclogic")
    forced = {line.split()[1]: float(line.split()[3]) for line in logic.body if line.startswith("vf")}
    # the run stack's gates are in_b and fired, the copy of OUT
    assert forced["xdtclogic.in_b"] == 0.0
    assert forced["xdtclogic.fired"] == 0.0
    assert forced["xdtclogic.fire"] == pytest.approx(1.8)
    assert "xdtclogic_out" not in forced
