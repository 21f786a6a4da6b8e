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


def sweep_schedule(delay_of_code, lead=10):
    """Code 127 for lead cycles, then 126 down to 0, at the nominal supply."""
    codes = [127] * lead + list(range(126, -1, -1))
    delays = np.array([delay_of_code(c) for c in codes])
    return codes, delays, np.full(len(codes), 1.8)


def hold_schedule(delay, lead=6, sensitivity=0.0, held=21, stepped=3, start=None, tail=10, delay0=1.2e-9):
    """Code 127 from the start, then the supply 10 mV up and down, then code 0 at nominal.

    start, if given, is added to the delays of the first cycles (the settling).
    """
    codes = [127] * (lead + held + 2 * stepped) + [0] * tail
    supplies = np.full(len(codes), 1.8)
    supplies[lead + held:lead + held + stepped] = 1.81
    supplies[lead + held + stepped:lead + held + 2 * stepped] = 1.79
    delays = np.full(len(codes), delay) + sensitivity * (supplies - 1.8)
    delays[len(codes) - tail:] = delay0
    if start is not None:
        delays[:len(start)] += start
    return codes, delays, supplies


def found_edges(codes, delays, supplies):
    t, vdd, ref, out, *bits = bench_waves(codes, delays, supplies)
    return dtc_post.edge_delays(t, vdd, ref, out, bits)


def run_sweep(codes, delays, supplies):
    return dtc_post.sweep_figures(dtc_post.sweep(found_edges(codes, delays, supplies)))


def run_hold(codes, delays, supplies):
    return dtc_post.hold_figures(found_edges(codes, delays, supplies))


# a known ramp

def test_linear_ramp():
    result = run_sweep(*sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c))
    assert result["lsb_ps"] == pytest.approx(18.0, abs=1e-3)
    assert result["range_ns"] == pytest.approx(127 * 0.018, abs=1e-5)
    assert result["step_min_ps"] == pytest.approx(18.0, abs=1e-3)
    assert result["inl_lsb"] < 1e-3


def test_known_inl():
    # a bow of 2 LSB at mid-code, measured against the least-squares line
    bow = lambda c: 2.0 * (1 - ((c - 63.5) / 63.5) ** 2)
    result = run_sweep(*sweep_schedule(lambda c: 1e-9 + 20e-12 * (c + bow(c))))
    reference = np.array([c + bow(c) for c in range(128)])
    slope, offset = np.polyfit(np.arange(128), reference, 1)
    expected = np.max(np.abs(reference - (offset + slope * np.arange(128)))) / slope
    assert result["inl_lsb"] == pytest.approx(expected, rel=1e-4)
    assert 1.0 < result["inl_lsb"] < 1.5


def test_lead_in_is_not_the_sweep():
    # the lead-in's unsettled code-127 cycles must not stand for code 127
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c, lead=10)
    delays[:9] += 300e-12
    result = run_sweep(codes, delays, supplies)
    assert result["range_ns"] == pytest.approx(127 * 0.018, abs=1e-5)
    assert result["step_min_ps"] == pytest.approx(18.0, abs=1e-3)


def test_cycles_numbered_from_the_first_rise():
    edges = found_edges(*sweep_schedule(lambda c: 1e-9 + 18e-12 * c, lead=4))
    # the first rise has no fall before it and is left out
    assert edges.cycle[0] == 2
    assert np.all(np.diff(edges.cycle) == 1)


# edges and signs

def test_output_fall_is_not_taken():
    # output falls land 11 ns after each rise; the delay must come from the rise
    result = run_hold(*hold_schedule(2e-9 + 127 * 15e-12))
    assert result["edge127_ns"] == pytest.approx(2 + 127 * 0.015, abs=1e-5)


def test_descending_transfer_is_negative():
    result = run_sweep(*sweep_schedule(lambda c: 5e-9 - 15e-12 * c))
    assert result["range_ns"] == pytest.approx(-127 * 0.015, abs=1e-5)
    assert result["step_min_ps"] == pytest.approx(-15.0, abs=1e-3)
    assert result["lsb_ps"] < 0


def test_supply_sign():
    falling = run_hold(*hold_schedule(3e-9, sensitivity=-5e-11))
    rising = run_hold(*hold_schedule(3e-9, sensitivity=5e-11))
    assert falling["supply_ps_per_mv"] == pytest.approx(-0.05, abs=1e-5)
    assert rising["supply_ps_per_mv"] == pytest.approx(0.05, abs=1e-5)


def test_code_read_at_fall_before_rise():
    # a code applied one cycle late would pair each delay with the wrong code
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c + (40e-12 if c == 64 else 0))
    values = dtc_post.sweep(found_edges(codes, delays, supplies))
    assert values[64] - values[63] == pytest.approx(58e-12, abs=1e-15)


# worst and least picks, in both orders

@pytest.mark.parametrize("small", [10, 100])
def test_least_step_found_anywhere(small):
    def delay(c):
        return 1e-9 + 18e-12 * c - (12e-12 if c >= small else 0)

    result = run_sweep(*sweep_schedule(delay))
    assert result["step_min_ps"] == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("first", ["up", "down"])
def test_supply_step_order(first):
    codes, delays, supplies = hold_schedule(3e-9)
    up, down = slice(27, 30), slice(30, 33)
    if first == "down":
        supplies[up], supplies[down] = 1.79, 1.81
    else:
        supplies[up], supplies[down] = 1.81, 1.79
    delays[:33] = 3e-9 + 3e-11 * (supplies[:33] - 1.8)
    result = run_hold(codes, delays, supplies)
    assert result["supply_ps_per_mv"] == pytest.approx(0.03, abs=1e-5)
    assert result["supply_now_ps_per_mv"] == pytest.approx(0.03, abs=1e-5)


def test_immediate_and_settled_differ():
    # the first cycle after the step from high to low moves 1.8 ps/mV, later cycles 0.2
    codes, delays, supplies = hold_schedule(3e-9, sensitivity=2e-10)
    delays[30] += (1.8e-9 - 2e-10) * -0.02
    result = run_hold(codes, delays, supplies)
    assert result["supply_ps_per_mv"] == pytest.approx(0.2, abs=1e-5)
    assert result["supply_now_ps_per_mv"] == pytest.approx(1.8, abs=1e-5)


@pytest.mark.parametrize("larger", ["odd", "even"])
def test_odd_even_either_order(larger):
    codes, delays, supplies = hold_schedule(3e-9)
    held = [j for j, c in enumerate(codes) if supplies[j] == 1.8 and c == 127][-20:]
    for n, j in enumerate(held):
        if (n % 2 == 1) == (larger == "odd"):
            delays[j] += 3e-12
    result = run_hold(codes, delays, supplies)
    assert result["oddeven_ps"] == pytest.approx(3.0, abs=1e-3)


def test_odd_even_reads_the_last_held_cycles():
    # an alternation during the settling cycles must not count
    codes, delays, supplies = hold_schedule(3e-9, lead=6)
    delays[1:6:2] += 5e-12
    result = run_hold(codes, delays, supplies)
    assert result["oddeven_ps"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("place", [5, 120])
def test_worst_inl_either_end(place):
    def delay(c):
        return 1e-9 + 18e-12 * c + (36e-12 if c == place else 0)

    result = run_sweep(*sweep_schedule(delay))
    assert 1.9 < result["inl_lsb"] < 2.05


# settling from the operating point

def test_settling_known_cycle():
    # the first rise has no fall before it, so measured cycles start at 2; offsets of 40,
    # -20, 5, 1.5 and 0.5 ps on cycles 2 to 6 settle from cycle 6
    start = np.array([0, 40e-12, -20e-12, 5e-12, 1.5e-12, 0.5e-12])
    result = run_hold(*hold_schedule(3e-9, start=start))
    assert result["settle_cycles"] == 6


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_either_side(sign):
    start = sign * np.array([0, 0, 0, 0, 0, 2e-12])
    result = run_hold(*hold_schedule(3e-9, start=start))
    assert result["settle_cycles"] == 7


def test_settled_from_the_start():
    result = run_hold(*hold_schedule(3e-9))
    assert result["settle_cycles"] == 2


@pytest.mark.parametrize("larger", ["odd", "even"])
def test_settling_ignores_the_alternation(larger):
    # 3 ps between odd and even cycles, settled from cycle 4
    codes, delays, supplies = hold_schedule(3e-9)
    offset = 1 if larger == "odd" else 0
    delays[offset::2] += 3e-12
    delays[2] += 2e-12
    result = run_hold(codes, delays, supplies)
    assert result["settle_cycles"] == 4
    assert result["oddeven_ps"] == pytest.approx(3.0, abs=1e-3)


def test_unsettled_hold_fails():
    # still moving inside the 20 cycles that the odd and even figure reads
    codes, delays, supplies = hold_schedule(3e-9, lead=2)
    delays[:12] += np.linspace(30e-12, 3e-12, 12)
    with pytest.raises(ValueError, match="does not settle"):
        run_hold(codes, delays, supplies)


def test_hold_not_from_the_start_fails():
    codes, delays, supplies = hold_schedule(3e-9)
    codes[:4] = [0] * 4
    with pytest.raises(ValueError, match="not held from the first"):
        run_hold(codes, delays, supplies)


# bad input

def test_missing_code_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1e-9 + 18e-12 * c)
    codes = [c if c != 77 else 76 for c in codes]
    with pytest.raises(ValueError, match="codes never seen"):
        run_sweep(codes, delays, supplies)


def test_short_hold_fails():
    codes, delays, supplies = hold_schedule(3e-9, lead=0, held=15)
    with pytest.raises(ValueError, match="held for"):
        run_hold(codes, delays, supplies)


def test_no_supply_step_fails():
    codes, delays, supplies = hold_schedule(3e-9)
    supplies[:] = 1.8
    with pytest.raises(ValueError, match="above and below"):
        run_hold(codes, delays, supplies)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def write_wrdata(path, columns, nodes=(0.9, 1.2, 1.2)):
    header = "time " + " ".join(dtc_post.VECTORS)
    t = columns[0]
    levels = [np.full_like(t, value) for value in nodes]
    np.savetxt(path, np.column_stack(list(columns) + levels), header=header, comments="")


def test_main_reads_a_written_file(tmp_path, capsys):
    t, vdd, ref, out, *bits = bench_waves(*sweep_schedule(lambda c: 1e-9 + 18e-12 * c))
    write_wrdata(tmp_path / "dtc.dat", [t, vdd, ref, out, *bits], nodes=(0.85, 1.25, 1.3))
    dtc_post.main(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert float(printed["lsb_ps"]) == pytest.approx(18.0, abs=1e-3)
    assert "supply_ps_per_mv" not in printed
    assert float(printed["oddeven_ps"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["out_fall_ps"]) == pytest.approx(40.0, abs=1e-3)
    assert float(printed["op_gate_v"]) == pytest.approx(0.85)
    assert float(printed["op_src_a_v"]) == pytest.approx(1.25)
    assert float(printed["op_src_b_v"]) == pytest.approx(1.3)


def test_main_reads_the_hold_file(tmp_path, capsys):
    t, vdd, ref, out, *bits = bench_waves(*hold_schedule(3.5e-9, sensitivity=1e-11, start=[0, 9e-12, 3e-12]))
    write_wrdata(tmp_path / "dtc_hold.dat", [t, vdd, ref, out, *bits])
    dtc_post.main(tmp_path, "hold")
    printed = figures(capsys.readouterr().out)
    assert float(printed["edge127_ns"]) == pytest.approx(3.5, abs=1e-5)
    assert float(printed["supply_ps_per_mv"]) == pytest.approx(0.01, abs=1e-5)
    assert int(printed["settle_cycles"]) == 4
    # g is 2/3 at cycle 2 and 1 at cycle 3
    assert float(printed["gain_fast"]) == pytest.approx(5 / 6, abs=1e-3)
    assert float(printed["oddeven_code0_ps"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["out_rise_ps"]) == pytest.approx(40.0, abs=1e-3)
    assert "gain_track" not in printed
    assert "lsb_ps" not in printed


def test_hold_kind_needs_its_own_file(tmp_path):
    t, vdd, ref, out, *bits = bench_waves(*hold_schedule(3.5e-9))
    write_wrdata(tmp_path / "dtc.dat", [t, vdd, ref, out, *bits])
    result = run_script(tmp_path, "hold")
    assert result.returncode != 0
    assert "edge127_ns" not in result.stdout


def test_unknown_kind_exits_nonzero(tmp_path):
    result = run_script(tmp_path, "sweeps")
    assert result.returncode != 0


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


def run_script(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dtc_post.py"), *arguments],
                          env=environment, capture_output=True, text=True, cwd=ROOT)


def test_missing_file_exits_nonzero(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "lsb_ps" not in result.stdout


@pytest.mark.parametrize("kind", ["sweep", "hold"])
def test_garbled_file_exits_nonzero(tmp_path, kind):
    (tmp_path / dtc_post.FILES[kind]).write_text("time v(ref)\n0 0.1\n1e-9 garbage\n")
    result = run_script(tmp_path, kind)
    assert result.returncode != 0


def test_short_file_exits_nonzero(tmp_path):
    t = np.linspace(0, 30e-9, 50)
    write_wrdata(tmp_path / "dtc.dat", [t] + [np.zeros_like(t)] * len(dtc_post.VECTORS))
    result = run_script(tmp_path)
    assert result.returncode != 0


# the sweep's lead-in at code 127

@pytest.mark.parametrize("larger", ["odd", "even"])
def test_lead_in_odd_even_known(larger):
    # 2 ps between odd and even cycles over the last 8 lead-in cycles, 10 ps before them
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c, lead=16)
    for j in range(16):
        cycle = j + 1
        if (cycle % 2 == 1) == (larger == "odd"):
            delays[j] += 2e-12 if j >= 8 else 10e-12
    result = dtc_post.lead_in_figures(found_edges(codes, delays, supplies))
    sign = 1 if larger == "odd" else -1
    assert result["oddeven_ps"] == pytest.approx(2.0, abs=1e-3)
    assert result["oddeven_signed_ps"] == pytest.approx(sign * 2.0, abs=1e-3)


def test_lead_in_table_reads_error_about_the_last_cycle():
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c, lead=10)
    delays[1] += 7e-12
    lines = dtc_post.lead_in_table(found_edges(codes, delays, supplies))
    assert len(lines) == 1 + 9
    assert lines[1].split() == ["2", "3.793000", "7.000"]
    assert lines[-1].split() == ["10", "3.786000", "0.000"]


def test_ascending_sweep_fails():
    codes = [127] * 10 + list(range(127))
    delays = np.full(len(codes), 2e-9)
    with pytest.raises(ValueError, match="step down"):
        dtc_post.lead_in(found_edges(codes, delays, np.full(len(codes), 1.8)))


def test_skipped_code_in_the_step_down_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c)
    codes = [c for c in codes if c != 40]
    with pytest.raises(ValueError, match="step down"):
        dtc_post.lead_in(found_edges(codes, delays[:len(codes)], supplies[:len(codes)]))


def test_short_lead_in_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c, lead=6)
    with pytest.raises(ValueError, match="lead-in holds 5"):
        dtc_post.lead_in(found_edges(codes, delays, supplies))


def test_lead_in_not_from_the_start_fails():
    codes, delays, supplies = sweep_schedule(lambda c: 1.5e-9 + 18e-12 * c, lead=12)
    codes[:3] = [0] * 3
    with pytest.raises(ValueError, match="not held from the first"):
        dtc_post.lead_in(found_edges(codes, delays, supplies))


# gain a cycle of the reference loop

def decay(first, ratios):
    """Errors from first on, each the one before times its ratio."""
    values = [first]
    for ratio in ratios:
        values.append(values[-1] * ratio)
    return np.array(values)


@pytest.mark.parametrize("sign", [1, -1])
def test_gain_of_a_geometric_decay(sign):
    # cycle 2 on: ratio 0.5 up to cycle 8, then 0.8, so g is 0.5 fast and 0.2 after
    errors = decay(sign * 2000e-12, [0.5] * 7 + [0.8] * 60)
    codes, delays, supplies = hold_schedule(3e-9, lead=60)
    delays[1:1 + errors.size] += errors
    figures, unread = dtc_post.gain_figures(found_edges(codes, delays, supplies))
    assert unread == []
    assert figures["gain_fast"] == pytest.approx(0.5, abs=1e-2)
    assert figures["gain_track"] == pytest.approx(0.2, abs=1e-2)


def test_gain_of_a_ringing_loop():
    # e alternates in sign and halves, so every g is 1.5
    errors = decay(300e-12, [-0.5] * 20)
    codes, delays, supplies = hold_schedule(3e-9, lead=30)
    delays[1:1 + errors.size] += errors
    cycle, error, gain = dtc_post.loop_gain(found_edges(codes, delays, supplies))
    assert cycle[0] == 2
    assert error[0] == pytest.approx(300e-12, abs=1e-15)
    read = np.isfinite(gain)
    assert np.allclose(gain[read], 1.5, atol=1e-3)
    assert np.count_nonzero(read) == np.count_nonzero(np.abs(errors) >= 1e-12)


def test_gain_fast_cycles_split():
    errors = decay(1000e-12, [0.5] * 3 + [0.9] * 40)
    codes, delays, supplies = hold_schedule(3e-9, lead=50)
    delays[1:1 + errors.size] += errors
    figures, _ = dtc_post.gain_figures(found_edges(codes, delays, supplies), fast_cycles=4)
    assert figures["gain_fast"] == pytest.approx(0.5, abs=1e-2)
    assert figures["gain_track"] == pytest.approx(0.1, abs=1e-2)


def test_gain_under_the_floor_is_not_read():
    codes, delays, supplies = hold_schedule(3e-9, lead=10)
    delays[1:4] += [20e-12, 5e-12, 0.5e-12]
    figures, unread = dtc_post.gain_figures(found_edges(codes, delays, supplies))
    # g is 0.75 at cycle 2 and 0.9 at cycle 3; cycle 4 is under the floor
    assert figures["gain_fast"] == pytest.approx(0.825, abs=1e-3)
    assert "gain_track" not in figures
    assert unread and unread[0].startswith("gain_track not read")
    cycle, _, gain = dtc_post.loop_gain(found_edges(codes, delays, supplies))
    with pytest.raises(ValueError, match="no cycle"):
        dtc_post.gain_median(cycle, gain, 9)


# the code-0 segment after the supply steps

@pytest.mark.parametrize("larger", ["odd", "even"])
def test_code0_odd_even_known(larger):
    codes, delays, supplies = hold_schedule(3e-9, tail=14)
    start = len(codes) - 14
    for j in range(start, len(codes)):
        if ((j + 1) % 2 == 1) == (larger == "odd"):
            delays[j] += 2.5e-12 if j >= start + 6 else 9e-12
    result = run_hold(codes, delays, supplies)
    assert result["oddeven_code0_ps"] == pytest.approx(2.5, abs=1e-3)
    assert result["oddeven_ps"] == pytest.approx(0.0, abs=1e-3)


def test_short_code0_segment_fails():
    with pytest.raises(ValueError, match="code 0 held for 6"):
        run_hold(*hold_schedule(3e-9, tail=6))


def test_hold_table_lists_every_cycle():
    codes, delays, supplies = hold_schedule(3e-9, tail=12)
    delays[-12] += 4e-12
    lines = dtc_post.hold_table(found_edges(codes, delays, supplies))
    code0 = lines[lines.index("cycle  code 0 delay ns  less last ps") + 1:]
    assert len(code0) == 12
    assert code0[0].split()[2] == "4.000"
    assert code0[-1].split()[2] == "0.000"


# output edges

def edge_wave(rise, fall, cycles=12, vdd=1.8):
    t, v = [0.0], [0.0]
    for n in range(cycles):
        start = 1e-9 + n * PERIOD
        t += [start, start + rise, start + 10e-9, start + 10e-9 + fall]
        v += [0.0, vdd, vdd, 0.0]
    return np.array(t), np.full(len(t), vdd), np.array(v)


@pytest.mark.parametrize("rise, fall", [(100e-12, 250e-12), (250e-12, 100e-12)])
def test_output_edges_known(rise, fall):
    t, vdd, out = edge_wave(rise, fall)
    result = dtc_post.output_edges(t, vdd, out)
    assert result["out_rise_ps"] == pytest.approx(0.8 * rise * 1e12, rel=1e-6)
    assert result["out_fall_ps"] == pytest.approx(0.8 * fall * 1e12, rel=1e-6)


def test_output_edges_too_few_fail():
    t, vdd, out = edge_wave(100e-12, 100e-12, cycles=9)
    with pytest.raises(ValueError, match="9 whole rise edges"):
        dtc_post.output_edges(t, vdd, out)


def test_unsettled_hold_prints_its_cycles_and_fails(tmp_path):
    codes, delays, supplies = hold_schedule(3e-9, lead=2)
    delays[:12] += np.linspace(30e-12, 3e-12, 12)
    t, vdd, ref, out, *bits = bench_waves(codes, delays, supplies)
    write_wrdata(tmp_path / "dtc_hold.dat", [t, vdd, ref, out, *bits])
    result = run_script(tmp_path, "hold")
    assert result.returncode != 0
    assert "does not settle" in result.stderr
    rows = result.stdout.splitlines()
    first = rows.index("cycle  code 127 error ps  gain") + 1
    assert rows[first].split()[0] == "2"
    assert "edge127_ns" not in result.stdout


@pytest.mark.parametrize("fast, expected", [("2", 1 - 5 / 20), ("4", np.median([0.75, 0.5, 1 - 1.5 / 2.5]))])
def test_fast_cycles_from_the_command_line(tmp_path, fast, expected):
    codes, delays, supplies = hold_schedule(3e-9, lead=8)
    delays[1:5] += [20e-12, 5e-12, 2.5e-12, 1.5e-12]
    t, vdd, ref, out, *bits = bench_waves(codes, delays, supplies)
    write_wrdata(tmp_path / "dtc_hold.dat", [t, vdd, ref, out, *bits])
    result = run_script(tmp_path, "hold", fast)
    assert result.returncode == 0, result.stderr
    assert float(figures(result.stdout)["gain_fast"]) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("fast", ["0", "x", "-3"])
def test_bad_fast_cycles_exit_nonzero(tmp_path, fast):
    t, vdd, ref, out, *bits = bench_waves(*hold_schedule(3e-9))
    write_wrdata(tmp_path / "dtc_hold.dat", [t, vdd, ref, out, *bits])
    result = run_script(tmp_path, "hold", fast)
    assert result.returncode != 0
    assert "edge127_ns" not in result.stdout


# range from held codes 0 and 127

def range_schedule(low=1.5e-9, high=3.8e-9, cycles=28):
    codes = [0] * cycles + [127] * cycles
    delays = np.array([low] * cycles + [high] * cycles)
    return codes, delays, np.full(len(codes), 1.8)


def run_range(codes, delays, supplies):
    return dtc_post.range_figures(found_edges(codes, delays, supplies))


def test_range_known_answer():
    result = run_range(*range_schedule(1.5e-9, 3.8e-9))
    assert result["range_ns"] == pytest.approx(2.3, abs=1e-5)
    assert result["code0_ns"] == pytest.approx(1.5, abs=1e-5)
    assert result["code127_ns"] == pytest.approx(3.8, abs=1e-5)


def test_range_descending_is_negative():
    result = run_range(*range_schedule(3.8e-9, 1.5e-9))
    assert result["range_ns"] == pytest.approx(-2.3, abs=1e-5)


def test_range_reads_the_settled_cycles():
    # the first cycles of each run settle from 60 ps off, and an alternation of 4 ps between
    # odd and even cycles averages to its middle over the last eight
    codes, delays, supplies = range_schedule(1.5e-9, 3.8e-9)
    delays[:10] += np.linspace(60e-12, 6e-12, 10)
    delays[28:38] -= np.linspace(60e-12, 6e-12, 10)
    delays[::2] += 4e-12
    result = run_range(codes, delays, supplies)
    assert result["range_ns"] == pytest.approx(2.3, abs=1e-5)
    assert result["code0_ns"] == pytest.approx(1.502, abs=1e-5)


def test_range_short_run_fails():
    codes, delays, supplies = range_schedule(cycles=20)
    with pytest.raises(ValueError, match="held for"):
        run_range(codes, delays, supplies)


def test_range_other_code_fails():
    # a bit that does not follow the others
    codes, delays, supplies = range_schedule()
    codes[28:] = [63] * 28
    with pytest.raises(ValueError, match="other than 0 and 127"):
        run_range(codes, delays, supplies)


@pytest.mark.parametrize("order", ["swapped", "gap"])
def test_range_out_of_order_fails(order):
    codes, delays, supplies = range_schedule()
    if order == "swapped":
        codes = codes[28:] + codes[:28]
    else:
        codes[40] = 0
    with pytest.raises(ValueError):
        run_range(codes, delays, supplies)


def test_main_reads_the_range_file(tmp_path, capsys):
    t, vdd, ref, out, *bits = bench_waves(*range_schedule(1.2e-9, 3.4e-9))
    write_wrdata(tmp_path / "dtc_range.dat", [t, vdd, ref, out, *bits])
    dtc_post.main(tmp_path, "range")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["range_ns"]) == pytest.approx(2.2, abs=1e-5)
    assert "lsb_ps" not in printed


def test_range_kind_needs_its_own_file(tmp_path):
    t, vdd, ref, out, *bits = bench_waves(*range_schedule())
    write_wrdata(tmp_path / "dtc.dat", [t, vdd, ref, out, *bits])
    result = run_script(tmp_path, "range")
    assert result.returncode != 0
    assert "range_ns" not in result.stdout


def test_garbled_range_file_exits_nonzero(tmp_path):
    (tmp_path / "dtc_range.dat").write_text("time v(ref)\n0 0.1\n1e-9 garbage\n")
    result = run_script(tmp_path, "range")
    assert result.returncode != 0
    assert "range_ns" not in result.stdout
