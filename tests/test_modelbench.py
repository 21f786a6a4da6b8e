import sys
from pathlib import Path

# the project root goes ahead of benches/, which another test puts on the path and whose model.py is
# the model bench script, not this package
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

import model
from regstrobe import decks, modelbench

RAW_NOISE = """Title: t
Date: d
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 7
No. Points: 1
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise_m.xcp.xm1.msky130_fd_pr__nfet_01v8\tvoltage^2-density
\t3\tonoise_m.xcp.xm1.msky130_fd_pr__nfet_01v8_id\tvoltage^2-density
\t4\tonoise_m.xbias.xm2.msky130_fd_pr__pfet_01v8\tvoltage^2-density
\t5\tonoise_r.xlf.xrz.r0\tvoltage^2-density
\t6\tonoise_spectrum\tvoltage^2-density
Values:
 0\t1.0e+05
\t9.9e-10
\t3.0e-20
\t2.0e-20
\t1.0e-20
\t5.0e-21
\t4.5e-20
"""


def test_noise_groups_by_instance_without_parts(tmp_path):
    (tmp_path / "n.raw").write_text(RAW_NOISE)
    groups = modelbench.noise_groups(decks.read_raw(tmp_path / "n.raw"))
    assert groups["xcp"][0] == pytest.approx(3e-20)
    assert groups["xbias"][0] == pytest.approx(1e-20)
    assert groups["xlf"][0] == pytest.approx(5e-21)


def test_noise_groups_fail_when_parts_do_not_add_up(tmp_path):
    (tmp_path / "n.raw").write_text(RAW_NOISE.replace("\t4.5e-20\n", "\t9.0e-20\n"))
    with pytest.raises(ValueError):
        modelbench.noise_groups(decks.read_raw(tmp_path / "n.raw"))


@pytest.mark.parametrize("r, c1, c2", [(5e3, 114e-12, 2.3e-12), (10e3, 57e-12, 1.4e-12)])
def test_filter_fit_recovers_r_c1_c2(r, c1, c2):
    frequency = np.logspace(np.log10(3e4), np.log10(3e8), 41)
    found = modelbench.fit_filter(frequency, model.filter_impedance(frequency, r, c1, c2))
    assert found[:3] == pytest.approx((r, c1, c2), rel=1e-4)
    assert found[3] < 1e-6


def test_filter_fit_rejects_a_resistive_curve():
    frequency = np.logspace(4, 8, 20)
    with pytest.raises(ValueError):
        modelbench.fit_filter(frequency, np.full(20, 1e3 + 0j))


def test_lock_voltage_on_a_known_curve():
    volts = [0.8, 0.95, 1.1]
    frequencies = [500e6 + 2e9 * (v - 0.8) + 1e9 * (v - 0.8) ** 2 for v in volts]
    found = modelbench.lock_voltage(volts, frequencies, 800e6)
    assert 500e6 + 2e9 * (found - 0.8) + 1e9 * (found - 0.8) ** 2 == pytest.approx(800e6, rel=1e-9)
    with pytest.raises(ValueError):
        modelbench.lock_voltage(volts, frequencies, 2e9)


def test_worst_picks_in_both_orders():
    assert modelbench.worst({11: 1.5, 16: 2.5}, max) == (16, 2.5)
    assert modelbench.worst({16: 2.5, 11: 1.5}, max) == (16, 2.5)
    assert modelbench.worst({11: 1.5, 16: 2.5}, min) == (11, 1.5)
    assert modelbench.worst({16: 2.5, 11: 1.5}, min) == (11, 1.5)
    with pytest.raises(ValueError):
        modelbench.worst({}, min)


def test_log_interpolator_refuses_outside_and_negative():
    at = modelbench.log_interpolator([1e3, 1e5], [1e-16, 1e-18], "x")
    assert at(np.array([1e4]))[0] == pytest.approx(1e-17)
    with pytest.raises(ValueError):
        at(np.array([1e6]))
    with pytest.raises(ValueError):
        modelbench.log_interpolator([1e3, 1e5], [1e-16, -1e-18], "x")


def test_missing_ring_noise_stops_the_bench(monkeypatch):
    import builtins
    real = builtins.__import__

    def refuse(name, *args, **kwargs):
        if name.endswith("ringnoise") or (args and args[2] and "ringnoise" in args[2]):
            raise ImportError("no ringnoise")
        return real(name, *args, **kwargs)

    monkeypatch.setattr(builtins, "__import__", refuse)
    with pytest.raises(RuntimeError):
        modelbench.ring_noise(None, 7, 0.9)


def test_agreement_against_a_known_record():
    times = np.arange(20) * 20e-9
    errors = 1e-9 * np.exp(-times / 100e-9)
    # exp(-t/100 ns) stays within 0.1 from 240 ns on
    error, settled = modelbench.agreement(300e-9, times, errors)
    assert settled == pytest.approx(240e-9)
    assert error == pytest.approx(25.0)
    assert modelbench.agreement(180e-9, times, errors)[0] == pytest.approx(25.0)
    with pytest.raises(ValueError):
        modelbench.agreement(300e-9, times, np.full(20, 1e-9))
    with pytest.raises(ValueError):
        modelbench.agreement(float("nan"), times, errors)


def fake_loop(monkeypatch, tmp_path, failure=False, path_error=5e-12):
    import json
    from types import SimpleNamespace

    from regstrobe import loopbench

    times = np.arange(40) * 20e-9
    errors = 1e-9 * np.exp(-times / 100e-9)
    result = loopbench.LoopResult({"lock_error_ps": 12.0, "settle_us": 0.24, "settling_start_frequency_error_ppm": 500.0},
                                  (times, errors))

    def run_loop(setup, calibration):
        if failure:
            raise loopbench.LoopFailure(["lead run: no lock"], result)
        return result

    monkeypatch.setattr(loopbench, "shared_calibration", lambda setup: SimpleNamespace(figures={"band": 7}))
    monkeypatch.setattr(loopbench, "run_loop", run_loop)
    monkeypatch.setattr(modelbench, "shared_model", lambda bench, shared: "loop")
    monkeypatch.setattr(modelbench, "reference_moves", lambda bench, shared: np.zeros(3))
    steps = []

    def step_figures(bench, p, name="model", moves=(), step_cycle=1, start_error=0.0):
        steps.append((name, step_cycle, start_error))
        return None, None, 300e-9 if name == "model" else 500e-9

    monkeypatch.setattr(modelbench, "step_figures", step_figures)
    monkeypatch.setattr(modelbench, "check_reference_path", lambda bench, setup, moves: path_error)
    setup = SimpleNamespace(folder=tmp_path, vdd=1.8)
    return setup, json, steps


def test_loop_bench_prints_the_loop_figures_and_the_model_error(monkeypatch, tmp_path, capsys):
    from regstrobe import loopbench

    setup, json, steps = fake_loop(monkeypatch, tmp_path)
    modelbench.run_loop_bench(setup, 27)
    printed = capsys.readouterr().out
    assert "lock_error_ps = 12" in printed and "band = 7" in printed
    assert "model_error_pct = 25" in printed and "transistor_undershoot_ps = -0" in printed
    # the compared step starts at the run's step cycle and from its pilot's frequency error
    assert steps == [("model_fixed_path", 1, 0.0), ("model", loopbench.STEP_CYCLE + 1, pytest.approx(5e-4))]
    record = json.loads((tmp_path / "loop.json").read_text())
    assert record["transistor_step"]["settle_s"] == pytest.approx(240e-9)


def test_loop_bench_fails_after_printing_when_the_loop_fails(monkeypatch, tmp_path, capsys):
    setup, _, _ = fake_loop(monkeypatch, tmp_path, failure=True)
    with pytest.raises(RuntimeError):
        modelbench.run_loop_bench(setup, 27)
    assert "model_error_pct = 25" in capsys.readouterr().out


def test_path_delays_pair_each_ref_edge_with_the_next_refd_edge():
    period = 20e-9
    ref = 5e-9 + np.arange(5) * period
    delays = np.array([0.98, 0.54, 0.55, 0.69, 1.48]) * 1e-9
    # a REFD edge left from before the first REF edge is not paired
    refd = np.r_[1e-9, ref + delays]
    assert np.allclose(modelbench.path_delays(ref, refd, period), delays, rtol=0, atol=1e-18)


def test_path_delays_fail_on_a_missing_late_or_garbled_edge():
    period = 20e-9
    ref = np.arange(4) * period
    refd = ref + 1e-9
    with pytest.raises(ValueError):
        modelbench.path_delays(ref, refd[:3], period)
    with pytest.raises(ValueError):
        modelbench.path_delays(ref, np.delete(refd, 1), period)
    # REFD ahead of REF pairs each edge with the next cycle's, which is too late
    with pytest.raises(ValueError):
        modelbench.path_delays(ref, ref + period - 1e-9, period)
    with pytest.raises(ValueError):
        modelbench.path_delays(ref, np.r_[refd[:3], np.nan], period)
    with pytest.raises(ValueError):
        modelbench.path_delays(ref, refd, 0)


def test_settled_delays_refuse_a_record_still_moving():
    settled = np.r_[np.linspace(0.5e-9, 1.5e-9, 20), np.full(10, 1.5e-9) + 1e-12 * (np.arange(10) % 2)]
    assert modelbench.settled_delays(settled) is not None
    with pytest.raises(ValueError):
        modelbench.settled_delays(np.r_[settled[:-1], 1.52e-9])
    with pytest.raises(ValueError):
        modelbench.settled_delays(settled[:5])
    with pytest.raises(ValueError):
        modelbench.settled_delays(np.r_[settled[:-1], np.nan])


def test_reference_path_reads_each_cycle_of_its_run(monkeypatch, tmp_path):
    from types import SimpleNamespace

    from regstrobe import loopbench

    setup = SimpleNamespace(folder=tmp_path, vdd=1.8, header="h.spice", netlist="n.spice")
    bench = modelbench.Bench(setup, 27)
    period, start, step, step_cycle = 20e-9, 10e-9, 1e-9, 3
    cycles = 20
    delays = np.r_[0.98, 0.54, 0.60, 0.75, 1.0, 1.3, 1.45, np.full(13, 1.48)] * 1e-9
    index = np.arange(cycles)
    ref = start + index * period - step * (index >= step_cycle) + 50e-12
    decks = []

    def run(name, text):
        decks.append(text)
        t = np.sort(np.r_[0, ref + delays - 20e-12, ref + delays + 20e-12, ref + delays + 2e-9, start + cycles * period])
        level = np.zeros(t.size)
        for edge in ref + delays:
            level[(t > edge) & (t < edge + 2e-9)] = 1.8
        (tmp_path / "model_reference_path.txt").write_text("".join(f"{a:.15e} {b:.6e}\n" for a, b in zip(t, level)))
        return ""

    monkeypatch.setattr(bench, "run", run)
    found = bench.reference_path(start, step_cycle, step, [".ic v(xdtc.gate)=0.61"], cycles)
    assert np.allclose(found, delays, rtol=0, atol=1e-15)
    assert "xdtc ref refd 0 0 0 0 0 0 0" in decks[0] and "trtol=0.1" in decks[0]
    assert ".ic v(xdtc.gate)=0.61" in decks[0]
    assert loopbench.reference_source(start, [(step_cycle, -step)])(start + 2 * period).split()[0] in decks[0]


def test_reference_moves_count_from_the_locked_cycle(monkeypatch, tmp_path, capsys):
    from types import SimpleNamespace

    from regstrobe import loopbench

    delays = np.r_[0.98, 0.54, 0.55, 0.56, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.3, np.full(20, 1.48)] * 1e-9
    bench = modelbench.Bench(SimpleNamespace(folder=tmp_path, vdd=1.8), 27)
    started = []

    def reference_path(start, step_cycle, step_s, initial):
        started.append((start, initial))
        return delays

    monkeypatch.setattr(bench, "reference_path", reference_path)
    monkeypatch.setattr(loopbench, "dtc_snapshot", lambda state, first: [".ic v(xtop.xdtc.gate)=0.61"])
    moves = modelbench.reference_moves(bench, SimpleNamespace(dtc=None))
    assert started == [(loopbench.PILOT_FIRST, [".ic v(xdtc.gate)=0.61"])]
    assert moves[loopbench.SETTLING_ALIGN] == 0
    assert moves[-1] == pytest.approx(delays[-1] - delays[loopbench.SETTLING_ALIGN])
    printed = capsys.readouterr().out
    assert f"dtc_move_after_step_ps = {(delays[-1] - delays[loopbench.STEP_CYCLE]) * 1e12:.6g}" in printed


def test_loop_bench_withholds_the_model_error_when_the_dtc_run_is_not_the_loops_path(monkeypatch, tmp_path, capsys):
    setup, json, _ = fake_loop(monkeypatch, tmp_path, path_error=40e-12)
    modelbench.run_loop_bench(setup, 27)
    printed = capsys.readouterr()
    assert "model_error_pct =" not in printed.out and "lock_error_ps = 12" in printed.out
    assert "model_error_pct withheld" in printed.err and "40.0 ps" in printed.err
    assert (tmp_path / "loop.json").is_file()


def settling_refd(delays, period=20e-9, step=1e-9, step_cycle=9, start=21e-9):
    index = np.arange(len(delays))
    return start + index * period - step * (index >= step_cycle) + np.asarray(delays)


def test_loop_path_moves_from_refd_edges_alone():
    delays = np.r_[0.98, 0.54, 0.54, 0.55, 0.58, 0.60, 0.63, 0.66, 0.69, 0.73, 0.77, 0.82, 0.87, 0.93,
                   1.0, 1.08, 1.17, 1.27, 1.38, 1.46, 1.51, 1.52, 1.51, 1.49, np.full(8, 1.48)] * 1e-9
    moves = modelbench.loop_path_moves(settling_refd(delays), 20e-9, 1e-9, 9)
    assert np.allclose(moves, delays - delays[0], rtol=0, atol=1e-15)
    # two cycles before the run's first edge are not the run's
    moves = modelbench.loop_path_moves(np.r_[-19e-9, 1e-9, settling_refd(delays)], 20e-9, 1e-9, 9)
    assert np.allclose(moves, delays - delays[0], rtol=0, atol=1e-15)


def test_loop_path_moves_fail_without_one_step_or_with_a_missing_edge():
    delays = np.full(30, 1.48e-9)
    with pytest.raises(ValueError):
        modelbench.loop_path_moves(settling_refd(delays, step=0.0), 20e-9, 1e-9, 9)
    with pytest.raises(ValueError):
        modelbench.loop_path_moves(np.delete(settling_refd(delays), 15), 20e-9, 1e-9, 9)
    with pytest.raises(ValueError):
        modelbench.loop_path_moves(settling_refd(delays)[3:], 20e-9, 1e-9, 9)
    # a step the other way is not the one looked for
    with pytest.raises(ValueError):
        modelbench.loop_path_moves(settling_refd(delays, step=-1e-9), 20e-9, 1e-9, 9)


def test_path_difference_in_both_orders():
    block = np.r_[1.0, 0.5, 0.6, 0.9, 1.4, 1.4] * 1e-9
    loop = (block - block[0])[:5]
    early, late = loop.copy(), loop.copy()
    early[1] += 30e-12
    late[4] -= 30e-12
    # only the cycles that both records hold count, and the block's own first delay drops out
    assert modelbench.path_difference(block, loop) == pytest.approx(0, abs=1e-18)
    assert modelbench.path_difference(block, early) == pytest.approx(30e-12)
    assert modelbench.path_difference(block, late) == pytest.approx(30e-12)
    assert modelbench.path_difference((block + 2e-9)[:4], late) == pytest.approx(0, abs=1e-18)
    with pytest.raises(ValueError):
        modelbench.path_difference(block, np.r_[0.0, np.nan])


def test_check_reference_path_reads_the_settling_run(tmp_path, capsys):
    from types import SimpleNamespace

    from regstrobe import loopbench

    delays = np.r_[0.98, 0.54, 0.54, 0.55, 0.58, 0.60, 0.63, 0.66, 0.69, 0.73, 0.77, 0.82, np.full(20, 0.85)] * 1e-9
    edges = settling_refd(delays, step_cycle=loopbench.STEP_CYCLE)
    t = np.sort(np.r_[0, edges - 20e-12, edges + 20e-12, edges + 2e-9, edges[-1] + 10e-9])
    refd = np.zeros(t.size)
    for edge in edges:
        refd[(t > edge) & (t < edge + 2e-9)] = 1.8
    columns = [t, refd, t, np.zeros(t.size), t, np.full(t.size, 0.8), t, np.full(t.size, 0.8)]
    np.savetxt(tmp_path / "settling_step.txt", np.array(columns).T)
    setup = SimpleNamespace(folder=tmp_path, vdd=1.8)
    bench = modelbench.Bench(setup, 27)
    bench.record["reference_path"] = {}
    block = delays - delays[loopbench.SETTLING_ALIGN]
    assert modelbench.check_reference_path(bench, setup, block) == pytest.approx(0, abs=1e-15)
    off = block.copy()
    off[12] += 30e-12
    assert modelbench.check_reference_path(bench, setup, off) == pytest.approx(30e-12, rel=1e-6)
    assert "dtc_path_difference_ps = 30" in capsys.readouterr().out


# other picks and their extremes
def band_curves(top, step=0.93, vcalm=0.9):
    """Three calibration points a band, the frequency rising by 2.5 times the voltage's fraction."""
    volts = [ratio * vcalm for ratio in (0.84, 1.0, 1.16)]
    return {band: {"volts": volts, "frequency_hz": [top * step**band * (1 + 2.5 * (ratio - 1)) for ratio in (0.84, 1.0, 1.16)]}
            for band in range(16)}


def test_other_picks_band_within_one_count():
    from regstrobe import calibration

    # band 6 spans 31.65 FB periods at N = 16, so the search ends at 5 or 6
    curves = band_curves(800e6 * 31.65 / 32 / 0.93**6)
    others = modelbench.other_picks(curves, {16: {"band": 5}})
    assert list(others) == ["16b6"]
    pick = others["16b6"]
    assert (pick["n"], pick["band"], pick["counts"]) == (16, 6, [37, 63, 88])
    assert (pick["trim"], pick["range"]) == calibration.trim_code(calibration.predicted_lock([37, 63, 88])[1])
    assert pick["vreg_estimate"] == pytest.approx(0.9 * (1 + (32 / 31.65 - 1) / 2.5), rel=1e-6)


def test_other_picks_none_where_every_count_is_whole():
    # every band an exact number of FB periods away from the target at VCAL mid
    curves = band_curves(800e6)
    for band, curve in curves.items():
        scale = (1 + (9 - band) / 32) / 0.93**band
        curve["frequency_hz"] = [f * scale for f in curve["frequency_hz"]]
    assert curves[9]["frequency_hz"][1] == pytest.approx(800e6)
    assert modelbench.other_picks(curves, {16: {"band": 9}}) == {}


def test_other_picks_refuse_an_unreadable_pick_or_garbled_curve():
    curves = band_curves(800e6 * 31.65 / 32 / 0.93**6)
    with pytest.raises(ValueError):
        modelbench.other_picks(curves, {16: {"band": 7}})
    curves[8]["frequency_hz"][1] = float("nan")
    with pytest.raises(ValueError):
        modelbench.other_picks(curves, {16: {"band": 5}})


@pytest.mark.parametrize("order", [1, -1])
def test_loop_extremes_in_both_orders(order):
    bandwidths = dict(list({(14, 8): 1.86e6, (14, 9): 1.95e6, (16, 5): 1.84e6}.items())[::order])
    margins = dict(list({(14, 8): 61.6, (14, 9): 60.9, (16, 5): 62.0}.items())[::order])
    figures = modelbench.loop_extremes(bandwidths, margins)
    assert (figures["bandwidth_min_mhz"], figures["bandwidth_min_n"], figures["bandwidth_min_band"]) == \
        (pytest.approx(1.84), 16, 5)
    assert (figures["bandwidth_max_mhz"], figures["bandwidth_max_n"], figures["bandwidth_max_band"]) == \
        (pytest.approx(1.95), 14, 9)
    assert (figures["phase_margin_min_deg"], figures["phase_margin_min_n"], figures["phase_margin_min_band"]) == \
        (pytest.approx(60.9), 14, 9)


@pytest.mark.parametrize("bandwidths, margins", [({}, {}), ({(11, 14): float("nan")}, {(11, 14): 61.0}),
                                                 ({(11, 14): 1.9e6}, {(11, 14): float("inf")})])
def test_loop_extremes_refuse_empty_or_garbled(bandwidths, margins):
    with pytest.raises(ValueError):
        modelbench.loop_extremes(bandwidths, margins)


def test_band_groups_keep_order_and_split_at_each_change_of_band():
    points = [(3, 0.8), (3, 0.9), (5, 0.8), (3, 1.0)]
    assert modelbench.band_groups(points) == [(3, [(0, 0.8), (1, 0.9)]), (5, [(2, 0.8)]), (3, [(3, 1.0)])]
    assert modelbench.band_groups([]) == []


def fake_rings(monkeypatch, tmp_path, frequencies, drop=None):
    """A bench whose ring decks write a square clock of the given frequency for each point and
    print its current as a millampere a gigahertz."""
    from types import SimpleNamespace

    setup = SimpleNamespace(folder=tmp_path, vdd=1.8, header="h.spice", netlist="n.spice")
    bench = modelbench.Bench(setup, 27)
    decks = []

    def run(name, text):
        decks.append(text)
        printed = []
        runs = [line.split()[2][len("iring_"):] for line in text.splitlines() if line.startswith("meas tran iring_")]
        for run_name in runs:
            frequency = frequencies.pop(0)
            t = np.arange(0, 22e-9, 1 / frequency / 20)
            clock = np.where((t * frequency) % 1 < 0.5, 1.8, 0.0)
            (tmp_path / f"model_{run_name}.txt").write_text("".join(f"{a:.15e} {b:.6e}\n" for a, b in zip(t, clock)))
            if run_name != drop:
                printed.append(f"iring_{run_name} = {-frequency * 1e-12:.6e}")
        return "\n".join(printed)

    monkeypatch.setattr(bench, "run", run)
    return bench, decks


def test_rings_run_each_band_in_one_deck_and_read_each_point(monkeypatch, tmp_path):
    bench, decks = fake_rings(monkeypatch, tmp_path, [0.7e9, 1.1e9, 0.5e9])
    found = bench.rings("ring_sweep", [(2, 0.79), (2, 1.09), (7, 0.79)])
    assert len(decks) == 2
    assert "xring vreg 0 hi 0 0 osc 0 ring" in decks[0] and "xring vreg hi hi hi 0 osc 0 ring" in decks[1]
    assert decks[0].index("alter vreg dc = 0.790000") < decks[0].index("alter vreg dc = 1.090000")
    assert [frequency for frequency, _ in found] == pytest.approx([0.7e9, 1.1e9, 0.5e9], rel=1e-3)
    assert [current for _, current in found] == pytest.approx([0.7e-3, 1.1e-3, 0.5e-3], rel=1e-6)


def test_rings_fail_on_a_missing_current(monkeypatch, tmp_path):
    bench, _ = fake_rings(monkeypatch, tmp_path, [0.7e9, 1.1e9], drop="ring_sweep1_b2")
    with pytest.raises(Exception, match="iring_ring_sweep1_b2"):
        bench.rings("ring_sweep", [(2, 0.79), (2, 1.09)])
