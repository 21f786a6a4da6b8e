import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dtc_post  # noqa: E402

PERIOD = 20e-9
EDGE = 50e-12
ROOT = Path(__file__).resolve().parents[1]


def bench_waves(codes, delays, supplies=None, vdd=1.8):
    """Piecewise-linear waves of one bench run: reference, output, code bits and supply.

    Cycle j rises at 1 ns + j PERIOD; its output rises delays[j] later. The code of
    cycle j is on the inputs before the reference fall of cycle j - 1.
    """
    count = len(codes)
    if supplies is None:
        supplies = np.full(count, vdd)
    starts = 1e-9 + PERIOD * np.arange(count)

    grid = [0.0]
    ref, out, level = [0.0], [0.0], [supplies[0]]
    bits = [[float(codes[0] >> k & 1) * supplies[0]] for k in range(7)]
    for j, start in enumerate(starts):
        nxt = codes[j + 1] if j + 1 < count else codes[j]
        rise_out = start + delays[j]
        points = [
            (start, 0, None), (start + EDGE, 1, None),
            (start + 8.5e-9, 1, codes[j]), (start + 8.5e-9 + EDGE, 1, nxt),
            (start + 10e-9, 1, None), (start + 10e-9 + EDGE, 0, None),
        ]
        times = sorted(points + [(rise_out, None, "out0"), (rise_out + EDGE, None, "out1"),
                                 (start + 11e-9, None, "out1"), (start + 11e-9 + EDGE, None, "out0")],
                       key=lambda point: point[0])
        state_ref, state_out, code = ref[-1] / level[-1], out[-1] / level[-1], codes[j]
        for time, reference, event in times:
            if reference is not None:
                state_ref = reference
            if event == "out0":
                state_out = 0
            elif event == "out1":
                state_out = 1
            elif isinstance(event, (int, np.integer)):
                code = event
            grid.append(time)
            level.append(supplies[j])
            ref.append(state_ref * supplies[j])
            out.append(state_out * supplies[j])
            for k in range(7):
                bits[k].append(float(code >> k & 1) * supplies[j])
    grid.append(starts[-1] + PERIOD)
    level.append(level[-1])
    ref.append(ref[-1])
    out.append(out[-1])
    for k in range(7):
        bits[k].append(bits[k][-1])

    t = np.array(grid)
    order = np.argsort(t, kind="stable")
    t = t[order]
    keep = np.concatenate(([True], np.diff(t) > 0))
    pick = order[keep]
    arrays = [np.array(x)[pick] for x in (level, ref, out)] + [np.array(b)[pick] for b in bits]
    return (t[keep], *arrays)


def sweep_schedule(delay_of_code, lead=3, sensitivity=0.0, held=19, stepped=3):
    """Codes 0 for lead cycles, 0 to 127, 127 held, then the supply 10 mV up and down."""
    codes = [0] * lead + list(range(128)) + [127] * (held + 2 * stepped)
    supplies = np.full(len(codes), 1.8)
    supplies[len(codes) - 2 * stepped:len(codes) - stepped] = 1.81
    supplies[len(codes) - stepped:] = 1.79
    delays = np.array([delay_of_code(c) for c in codes])
    delays += sensitivity * (supplies - 1.8)
    return codes, delays, supplies


def run_figures(codes, delays, supplies):
    t, vdd, ref, out, *bits = bench_waves(codes, delays, supplies)
    found = dtc_post.edge_delays(t, vdd, ref, out, bits)
    return dtc_post.figures(dtc_post.sweep(*found), dtc_post.supply_sensitivity(*found),
                            dtc_post.supply_immediate(*found), dtc_post.odd_even(*found))


# a known ramp

def test_linear_ramp():
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c, sensitivity=2e-11)
    result = run_figures(codes, delays, supplies)
    assert result["lsb_ps"] == pytest.approx(18.0, abs=1e-3)
    assert result["range_ns"] == pytest.approx(127 * 0.018, abs=1e-5)
    assert result["step_min_ps"] == pytest.approx(18.0, abs=1e-3)
    assert result["edge127_ns"] == pytest.approx(1.5 + 127 * 0.018, abs=1e-5)
    assert result["inl_lsb"] < 1e-3
    assert result["supply_ps_per_mv"] == pytest.approx(0.02, abs=1e-5)


def test_known_inl():
    # a bow of 2 LSB at mid-code, measured against the least-squares line
    bow = lambda c: 2.0 * (1 - ((c - 63.5) / 63.5) ** 2)
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 20e-12 * (c + bow(c)))
    result = run_figures(codes, delays, supplies)
    reference = np.array([c + bow(c) for c in range(128)])
    slope, offset = np.polyfit(np.arange(128), reference, 1)
    expected = np.max(np.abs(reference - (offset + slope * np.arange(128)))) / slope
    assert result["inl_lsb"] == pytest.approx(expected, rel=1e-4)
    assert 1.0 < result["inl_lsb"] < 1.5


# edges and signs

def test_output_fall_is_not_taken():
    # output falls land 11 ns after each rise; the delay must come from the rise
    codes, delays, supplies = sweep_schedule(lambda c: 2e-9 + 15e-12 * c)
    result = run_figures(codes, delays, supplies)
    assert result["edge127_ns"] == pytest.approx(2 + 127 * 0.015, abs=1e-5)


def test_descending_transfer_is_negative():
    codes, delays, supplies = sweep_schedule(lambda c: 5e-9 - 15e-12 * c)
    result = run_figures(codes, delays, supplies)
    assert result["range_ns"] == pytest.approx(-127 * 0.015, abs=1e-5)
    assert result["step_min_ps"] == pytest.approx(-15.0, abs=1e-3)
    assert result["lsb_ps"] < 0


def test_supply_sign():
    falling = run_figures(*sweep_schedule(lambda c: 1e-9 + 18e-12 * c, sensitivity=-5e-11))
    rising = run_figures(*sweep_schedule(lambda c: 1e-9 + 18e-12 * c, sensitivity=5e-11))
    assert falling["supply_ps_per_mv"] == pytest.approx(-0.05, abs=1e-5)
    assert rising["supply_ps_per_mv"] == pytest.approx(0.05, abs=1e-5)


def test_code_read_at_fall_before_rise():
    # a code applied one cycle late would pair each delay with the wrong code
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c + (40e-12 if c == 64 else 0))
    t, vdd, ref, out, *bits = bench_waves(codes, delays, supplies)
    found = dtc_post.edge_delays(t, vdd, ref, out, bits)
    values = dtc_post.sweep(*found)
    assert values[64] - values[63] == pytest.approx(58e-12, abs=1e-15)


# worst and least picks, in both orders

@pytest.mark.parametrize("small", [10, 100])
def test_least_step_found_anywhere(small):
    def delay(c):
        return 1e-9 + 18e-12 * c - (12e-12 if c >= small else 0)

    result = run_figures(*sweep_schedule(delay))
    assert result["step_min_ps"] == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("first", ["up", "down"])
def test_supply_step_order(first):
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c, sensitivity=3e-11)
    if first == "down":
        supplies[-6:-3], supplies[-3:] = 1.79, 1.81
        delays = np.array([1e-9 + 18e-12 * c for c in codes]) + 3e-11 * (supplies - 1.8)
    result = run_figures(codes, delays, supplies)
    assert result["supply_ps_per_mv"] == pytest.approx(0.03, abs=1e-5)
    assert result["supply_now_ps_per_mv"] == pytest.approx(0.03, abs=1e-5)


def test_immediate_and_settled_differ():
    # the first cycle after the step from high to low moves 1.8 ps/mV, later cycles 0.2
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c, sensitivity=2e-10)
    delays[-3] += (1.8e-9 - 2e-10) * -0.02
    result = run_figures(codes, delays, supplies)
    assert result["supply_ps_per_mv"] == pytest.approx(0.2, abs=1e-5)
    assert result["supply_now_ps_per_mv"] == pytest.approx(1.8, abs=1e-5)


@pytest.mark.parametrize("larger", ["odd", "even"])
def test_odd_even_either_order(larger):
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c)
    held = [j for j, c in enumerate(codes) if c == 127 and supplies[j] == 1.8][-20:]
    for n, j in enumerate(held):
        if (n % 2 == 1) == (larger == "odd"):
            delays[j] += 3e-12
    result = run_figures(codes, delays, supplies)
    assert result["oddeven_ps"] == pytest.approx(3.0, abs=1e-3)


def test_odd_even_reads_held_cycles_only():
    # a step inside the sweep must not count
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c + (5e-12 if c % 2 else 0))
    result = run_figures(codes, delays, supplies)
    assert result["oddeven_ps"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("place", [5, 120])
def test_worst_inl_either_end(place):
    def delay(c):
        return 1e-9 + 18e-12 * c + (36e-12 if c == place else 0)

    result = run_figures(*sweep_schedule(delay))
    assert 1.9 < result["inl_lsb"] < 2.05


# bad input

def test_missing_code_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c)
    codes = [c if c != 77 else 76 for c in codes]
    with pytest.raises(ValueError, match="codes never seen"):
        run_figures(codes, delays, supplies)


def test_short_hold_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c, held=10)
    with pytest.raises(ValueError, match="held for"):
        run_figures(codes, delays, supplies)


def test_no_supply_step_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c)
    supplies[:] = 1.8
    with pytest.raises(ValueError, match="above and below"):
        run_figures(codes, delays, supplies)


def write_wrdata(path, columns, nodes=(0.9, 1.2, 1.2)):
    header = "time " + " ".join(dtc_post.VECTORS)
    t = columns[0]
    levels = [np.full_like(t, value) for value in nodes]
    np.savetxt(path, np.column_stack(list(columns) + levels), header=header, comments="")


def test_main_reads_a_written_file(tmp_path, capsys):
    t, vdd, ref, out, *bits = bench_waves(*sweep_schedule(lambda c: 1e-9 + 18e-12 * c, sensitivity=1e-11))
    write_wrdata(tmp_path / "dtc.dat", [t, vdd, ref, out, *bits], nodes=(0.85, 1.25, 1.3))
    dtc_post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lsb_ps"]) == pytest.approx(18.0, abs=1e-3)
    assert float(printed["supply_ps_per_mv"]) == pytest.approx(0.01, abs=1e-5)
    assert float(printed["op_gate_v"]) == pytest.approx(0.85)
    assert float(printed["op_src_a_v"]) == pytest.approx(1.25)
    assert float(printed["op_src_b_v"]) == pytest.approx(1.3)


@pytest.mark.parametrize("nodes, bad", [
    ((0.9, -2784.0, 2.91), "op_src_a_v"),
    ((0.9, 1.2, 2.91), "op_src_b_v"),
    ((2.73, 1.2, 1.2), "op_gate_v"),
    ((-0.05, 1.2, 1.2), "op_gate_v"),
])
def test_operating_point_off_the_rails_fails(tmp_path, nodes, bad):
    t, vdd, ref, out, *bits = bench_waves(*sweep_schedule(lambda c: 1e-9 + 18e-12 * c))
    write_wrdata(tmp_path / "dtc.dat", [t, vdd, ref, out, *bits], nodes=nodes)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert bad in result.stderr
    assert "lsb_ps" not in result.stdout


def test_operating_point_at_the_rails_passes():
    found, outside = dtc_post.operating_point(np.array([1.71]), {"a": np.array([1.715]), "b": np.array([-0.005])})
    assert outside == []
    found, outside = dtc_post.operating_point(np.array([1.71]), {"a": np.array([1.73]), "b": np.array([0.5])})
    assert outside == ["a"]


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dtc_post.py")],
                          env=environment, capture_output=True, text=True, cwd=ROOT)


def test_missing_file_exits_nonzero(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "lsb_ps" not in result.stdout


def test_garbled_file_exits_nonzero(tmp_path):
    (tmp_path / "dtc.dat").write_text("time v(ref)\n0 0.1\n1e-9 garbage\n")
    result = run_script(tmp_path)
    assert result.returncode != 0


def test_short_file_exits_nonzero(tmp_path):
    t = np.linspace(0, 30e-9, 50)
    write_wrdata(tmp_path / "dtc.dat", [t] + [np.zeros_like(t)] * len(dtc_post.VECTORS))
    result = run_script(tmp_path)
    assert result.returncode != 0
