import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import out_edge  # noqa: E402

PERIOD = 20e-9
STEP = 1e-12


def pulses(rise, fall, cycles=12, vdd=1.8, width=8e-9):
    """Linear ramps from 0 to vdd over rise and back over fall, one pulse a period."""
    t = np.arange(0.0, cycles * PERIOD, STEP)
    v = np.zeros_like(t)
    for start in 1e-9 + PERIOD * np.arange(cycles):
        up = np.clip((t - start) / rise, 0.0, 1.0)
        down = np.clip((t - start - width) / fall, 0.0, 1.0)
        v = np.where((t >= start) & (t < start + width + fall), up - down, v)
    return t, v * vdd


def test_rise_and_fall_of_linear_ramps():
    t, v = pulses(100e-12, 50e-12)
    edges = out_edge.last_edges(t, v, 1.8)
    rise_times, rises = edges["rise"]
    _, falls = edges["fall"]
    assert rises.size == falls.size == 10
    # 10 to 90% of a linear ramp is 0.8 of its length
    assert rises == pytest.approx(80e-12, abs=0.5e-12)
    assert falls == pytest.approx(40e-12, abs=0.5e-12)
    assert rise_times[-1] == pytest.approx(1e-9 + 11 * PERIOD + 50e-12, abs=1e-12)


def test_rise_and_fall_kept_apart_in_both_orders():
    t, v = pulses(40e-12, 120e-12)
    edges = out_edge.last_edges(t, v, 1.8)
    assert edges["rise"][1] == pytest.approx(32e-12, abs=0.5e-12)
    assert edges["fall"][1] == pytest.approx(96e-12, abs=0.5e-12)


def test_levels_follow_the_supply():
    t, v = pulses(100e-12, 50e-12, vdd=1.71)
    edges = out_edge.last_edges(t, v, np.full_like(t, 1.71))
    assert edges["rise"][1] == pytest.approx(80e-12, abs=0.5e-12)
    # against 1.8 V the levels are 0.18 and 1.62 V on a 1.71 V ramp
    other = out_edge.last_edges(t, v, 1.8)
    assert other["rise"][1] == pytest.approx((1.62 - 0.18) / 1.71 * 100e-12, abs=0.5e-12)


def test_last_cycles_only():
    t, v = pulses(100e-12, 50e-12)
    slow = t < 5 * PERIOD
    v = np.where(slow, pulses(300e-12, 50e-12)[1], v)
    edges = out_edge.last_edges(t, v, 1.8, cycles=7)
    assert edges["rise"][1] == pytest.approx(80e-12, abs=0.5e-12)
    everything = out_edge.transitions(t, v, 1.8, "rise")[1]
    assert everything[0] == pytest.approx(240e-12, abs=0.5e-12)


def test_too_few_edges_raise():
    t, v = pulses(100e-12, 50e-12, cycles=5)
    with pytest.raises(ValueError, match="complete rises"):
        out_edge.last_edges(t, v, 1.8)


def test_flat_output_raises():
    t = np.arange(0.0, 200e-9, STEP)
    with pytest.raises(ValueError):
        out_edge.last_edges(t, np.zeros_like(t), 1.8)


def test_non_finite_output_raises():
    t, v = pulses(100e-12, 50e-12)
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError):
        out_edge.last_edges(t, v, 1.8)


def test_bad_supply_raises():
    t, v = pulses(100e-12, 50e-12)
    with pytest.raises(ValueError, match="supply"):
        out_edge.last_edges(t, v, 0.0)


def test_edge_that_turns_back_raises():
    t, v = pulses(100e-12, 50e-12)
    # a dip to 30% in the middle of one rise
    start = 1e-9 + 3 * PERIOD
    dip = (t > start + 55e-12) & (t < start + 65e-12)
    v[dip] = 0.3 * 1.8
    with pytest.raises(ValueError, match="turns back"):
        out_edge.last_edges(t, v, 1.8)


def write_dat(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in data))


def test_columns_read_by_name(tmp_path):
    t, v = pulses(100e-12, 50e-12)
    path = tmp_path / "dtc_hold.dat"
    write_dat(path, {"time": t, "v(ref)": np.zeros_like(t), "v(out)": v, "v(vdd)": np.full_like(t, 1.8)})
    read_t, data = out_edge.read_columns(path, ["v(vdd)", "v(out)"])
    assert read_t == pytest.approx(t, abs=1e-18)
    assert data["v(out)"] == pytest.approx(v)
    assert data["v(vdd)"] == pytest.approx(1.8)


def test_missing_column_raises(tmp_path):
    t, v = pulses(100e-12, 50e-12, cycles=2)
    path = tmp_path / "dtc_hold.dat"
    write_dat(path, {"time": t, "v(ref)": v})
    with pytest.raises(ValueError, match="lacks v\\(out\\)"):
        out_edge.read_columns(path, ["v(out)"])


def test_file_without_header_raises(tmp_path):
    path = tmp_path / "dtc_hold.dat"
    path.write_text("0 1.8 0\n1e-12 1.8 0\n")
    with pytest.raises(ValueError, match="header"):
        out_edge.read_columns(path, ["v(out)"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        out_edge.read_columns(tmp_path / "dtc_hold.dat", ["v(out)"])


def test_garbled_value_raises(tmp_path):
    path = tmp_path / "dtc_hold.dat"
    path.write_text("time v(out)\n0 0\n1e-12 nan\n2e-12 0\n")
    with pytest.raises(ValueError):
        out_edge.read_columns(path, ["v(out)"])
