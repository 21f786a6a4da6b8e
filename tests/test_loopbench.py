import re

import numpy as np
import pytest

from regstrobe import loopbench

PERIOD = loopbench.T_REF
SETUP = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
CELLS = """.subckt chargepump UP UPB DN DNB T0 T1 T2 T3 T4 RANGE CP_EN IBCP VCALM VOUT VDD VSS
.ends chargepump
"""


def square(t, edges, high, vdd=1.8, rise=50e-12):
    """A clock that rises at each edge and stays high for the given time, with linear edges."""
    wave = np.zeros_like(t)
    for edge in edges:
        window = (t > edge - rise) & (t < edge + high + rise)
        wave[window] = np.maximum(wave[window], np.clip((t[window] - edge + rise / 2) / rise, 0, 1)
                                  * np.clip((edge + high - t[window] + rise / 2) / rise, 0, 1))
    return vdd * wave


# bench top

def test_bench_top_brings_the_pump_output_out():
    text = loopbench.bench_top(open(loopbench.ROOT / "spice/regstrobe.spice").read(), CELLS)
    pump = [line for line in text.splitlines() if line.split() and line.split()[-1] == "chargepump"]
    assert len(pump) == 1
    assert pump[0].split()[14] == loopbench.SENSE
    assert "vctrl" not in pump[0].split()
    header = [line for line in text.splitlines() if line.lower().startswith(".subckt")][0]
    assert header.split()[1] == "regstrobe_bench"
    assert header.split()[-5:] == ["refd", "vctrl", "vreg", "osc", "cp_out"]
    assert re.search(r"^\.ends regstrobe_bench$", text, re.M)
    assert any(line.split()[-1] == "loopfilter" and "vctrl" in line.split() for line in text.splitlines() if line.split())


def test_bench_top_needs_the_pump():
    top = open(loopbench.ROOT / "spice/regstrobe.spice").read()
    with pytest.raises(ValueError):
        loopbench.bench_top(re.sub(r"^xcp .*$", "", top, flags=re.M), CELLS)
    with pytest.raises(ValueError):
        loopbench.bench_top(top, CELLS.replace("VOUT", "OUT"))


def test_top_instance_matches_the_port_count():
    ports = loopbench.subckt_ports(loopbench.bench_top(open(loopbench.ROOT / "spice/regstrobe.spice").read(), CELLS),
                                   "regstrobe_bench")
    assert len(loopbench.top(7, 3, 0).split()) == len(ports) + 2


# reference

def test_reference_shift_from_its_cycle():
    text = loopbench.reference_source(5e-9, [(3, -1e-9)])(100e-9)
    values = [float(value) for value in re.findall(r"([0-9.e-]+) \{vdd\}", text)[::2]]
    rises = np.array(values) - 100e-12
    assert np.allclose(rises, [5e-9, 25e-9, 45e-9, 64e-9, 84e-9])


@pytest.mark.parametrize("offset", [3e-9, -4e-9])
def test_placement_puts_refd_on_fb(offset):
    first, delay = 0.5 * PERIOD, 1.4e-9
    refd = first + delay + np.arange(5) * PERIOD
    fb = refd + offset
    start, found = loopbench.placement(refd, fb, first, 2)
    assert found == pytest.approx(delay)
    shifted = refd + (start - first)
    assert np.min(np.abs(shifted[:, None] - fb[None, :]) % PERIOD) == pytest.approx(0, abs=1e-15)
    assert 0.25 * PERIOD <= start < 1.25 * PERIOD


def test_placement_needs_refd_edges():
    first = 0.5 * PERIOD
    refd = first + 1e-9 + np.array([0, 2]) * PERIOD
    with pytest.raises(ValueError):
        loopbench.placement(refd, refd + 1e-9, first, 2)


# settling runs

def record(errors, t_step=20e-12, first=0.3 * PERIOD, osc=0.8):
    count = errors.size
    t = np.arange(0, (count + 1) * PERIOD, t_step)
    refd = first + np.arange(count) * PERIOD
    return t, {
        "refd": square(t, refd, 7e-9),
        "fb": square(t, refd + errors, 1.25e-9),
        "vctrl": np.full_like(t, 0.9),
        "osc": np.full_like(t, osc),
    }, first


def step_errors(spe, overshoot=0.0, cycles=60):
    errors = np.full(cycles, spe)
    after = np.arange(cycles - loopbench.STEP_CYCLE)
    errors[loopbench.STEP_CYCLE:] = spe + loopbench.STEP * np.exp(-after / 4) * np.cos(after / 3) + overshoot * (after == 2)
    return errors


@pytest.mark.parametrize("spe", [12e-12, -25e-12])
def test_settling_figures_of_a_step(spe):
    t, values, first = record(step_errors(spe))
    failures = []
    figures, (times, errors) = loopbench.settling_figures(SETUP, t, values, first, failures)
    assert failures == []
    assert figures["step_ps"] == pytest.approx(1000, abs=1)
    assert figures["excursion_ps"] == pytest.approx(1000, abs=1)
    assert figures["step_spe_ps"] == pytest.approx(spe * 1e12, abs=1)
    assert figures["pre_step_phase_ps"] == pytest.approx(spe * 1e12, abs=1)
    assert times[0] == 0 and errors[0] == pytest.approx(spe + 1e-9, abs=1e-12)
    expected = np.flatnonzero(np.abs(step_errors(spe)[loopbench.STEP_CYCLE:]) > 100e-12)[-1] + 1
    assert figures["settle_us"] == pytest.approx(expected * PERIOD * 1e6, abs=1e-4)
    assert figures["f_end_mhz"] == pytest.approx(800)


def test_settling_figures_flag_a_growing_error():
    t, values, first = record(step_errors(10e-12, overshoot=0.8e-9))
    failures = []
    figures, _ = loopbench.settling_figures(SETUP, t, values, first, failures)
    assert figures["excursion_ps"] > 1200
    assert any("past" in failure for failure in failures)


def test_settling_figures_flag_a_run_that_never_settles():
    errors = step_errors(10e-12)
    errors[-1] = 400e-12
    t, values, first = record(errors)
    failures = []
    loopbench.settling_figures(SETUP, t, values, first, failures)
    assert any("settle" in failure for failure in failures)


@pytest.mark.parametrize("refd_rise, fb_rise", [(200e-12, 100e-12), (100e-12, 250e-12)])
def test_step_end_edges_and_phase_by_level(refd_rise, fb_rise):
    # linear edges: at level x the error is e + (x - 0.5) (fb rise - refd rise), and 10-90% is 0.8 of a rise
    error, first, cycles = 15e-12, 0.3 * PERIOD, 14
    t = np.arange(0, (cycles + 1) * PERIOD, 5e-12)
    refd = first + np.arange(cycles) * PERIOD
    values = {"refd": square(t, refd, 7e-9, rise=refd_rise), "fb": square(t, refd + error, 1.25e-9, rise=fb_rise)}
    figures = loopbench.end_edges(SETUP, t, values)
    assert figures["step_end_refd_rise_ps"] == pytest.approx(0.8 * refd_rise * 1e12, abs=0.05)
    assert figures["step_end_fb_rise_ps"] == pytest.approx(0.8 * fb_rise * 1e12, abs=0.05)
    for fraction in (30, 50, 70):
        expected = error + (fraction / 100 - 0.5) * (fb_rise - refd_rise)
        assert figures[f"step_end_phase_at_{fraction}pct_ps"] == pytest.approx(expected * 1e12, abs=0.05)


def test_step_end_reads_the_last_cycles():
    # the first cycles' slow REFD edges must not count
    t = np.arange(0, 15 * PERIOD, 5e-12)
    refd = 0.3 * PERIOD + np.arange(14) * PERIOD
    slow = square(t, refd[:4], 7e-9, rise=400e-12)
    fast = square(t, refd[4:], 7e-9, rise=100e-12)
    values = {"refd": np.maximum(slow, fast), "fb": square(t, refd, 1.25e-9)}
    figures = loopbench.end_edges(SETUP, t, values)
    assert figures["step_end_refd_rise_ps"] == pytest.approx(80, abs=0.05)


def test_step_end_needs_ten_cycles():
    t, values, _ = record(np.full(9, 10e-12))
    with pytest.raises(ValueError, match="9 whole rise edges"):
        loopbench.end_edges(SETUP, t, values)


def test_step_end_garbled_record_fails():
    t, values, _ = record(np.full(12, 10e-12))
    values["fb"][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        loopbench.end_edges(SETUP, t, values)


def test_lead_run_locks():
    errors = -2e-9 * np.exp(-np.arange(40) / 5) + 5e-12
    t, values, _ = record(errors)
    failures = []
    figures = loopbench.lead_figures_of(SETUP, t, values, failures)
    assert failures == []
    assert figures["lead_start_ps"] == pytest.approx(-1995, abs=1)
    assert figures["lead_lock_error_ps"] < 10


# transistor runs

def transistor_record(errors, refd_missing=(), fb_stop=None, t_step=10e-12):
    count = errors.size + loopbench.TRANSISTOR_ALIGN + 1
    t = np.arange(0, (count + 1) * PERIOD, t_step)
    refd = (np.arange(count) + 0.5) * PERIOD
    errors = np.concatenate([np.full(loopbench.TRANSISTOR_ALIGN, errors[0]), errors, errors[-1:]])
    fb = refd + errors
    clock = np.concatenate([edge - np.arange(16)[::-1] * PERIOD / 16 for edge in fb])
    if fb_stop is not None:
        fb, clock = fb[:fb_stop], clock[clock < fb[fb_stop - 1] + 1e-9]
    # pump current: a pulse of 20 uA for the error in each cycle
    current = np.zeros_like(t)
    for edge, error in zip(refd, errors):
        window = (t >= edge) & (t < edge + abs(error))
        current[window] = 20e-6 * np.sign(error)
    centers = refd[loopbench.TRANSISTOR_ALIGN:loopbench.TRANSISTOR_ALIGN + errors.size - loopbench.TRANSISTOR_ALIGN - 1]
    return (t, {
        "refd": square(t, np.delete(refd, list(refd_missing)), 7e-9),
        "fb": square(t, fb, 1.25e-9),
        "clk_out": square(t, clock, PERIOD / 32, rise=20e-12),
        "idd": np.full_like(t, -4e-3),
        "isense": current,
    }), centers


def transistor_pair(ahead_errors, behind_errors, **faults):
    ahead, centers_a = transistor_record(ahead_errors, **faults)
    behind, centers_b = transistor_record(behind_errors)
    failures = []
    figures = loopbench.transistor_figures(SETUP, ahead, behind, centers_a, centers_b, failures)
    return figures, failures


DECAY = np.exp(-np.arange(10) / 8)


def test_transistor_runs_in_lock():
    figures, failures = transistor_pair(50e-12 * DECAY, -50e-12 * DECAY)
    assert failures == []
    assert figures["transistor_count_errors"] == 0
    assert figures["transistor_sign_errors"] == 0
    assert figures["transistor_judged_cycles"] == 10
    assert figures["power_mw"] == pytest.approx(7.2, rel=1e-3)
    assert figures["transistor_ahead_first_ps"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("ahead_second, behind_second", [(40e-12, -30e-12), (-30e-12, 40e-12)])
def test_transistor_own_start_frequency_of_each_run(ahead_second, behind_second):
    # the second FB edge comes that much less 50 ps sooner or later than one period after the first
    ahead = 50e-12 * DECAY
    behind = -50e-12 * DECAY
    ahead[1], behind[1] = ahead_second, behind_second
    figures, failures = transistor_pair(ahead, behind)
    for name, first, second in (("ahead", 50e-12, ahead_second), ("behind", -50e-12, behind_second)):
        expected = (PERIOD / (PERIOD + second - first) - 1) * 1e6
        assert figures[f"transistor_{name}_own_start_frequency_error_ppm"] == pytest.approx(expected, abs=0.01)
    assert abs(figures["transistor_ahead_own_start_frequency_error_ppm"]
               - figures["transistor_behind_own_start_frequency_error_ppm"]) > 1000


def test_own_start_frequency_skips_edges_before_the_first_cycle():
    fb = np.array([2e-9, 30e-9, 30e-9 + PERIOD / 1.001, 30e-9 + 2 * PERIOD])
    assert loopbench.own_start_frequency_error(fb, 31e-9) == pytest.approx(1000, abs=0.01)
    with pytest.raises(ValueError, match="at least 2 needed"):
        loopbench.own_start_frequency_error(fb[:2], 31e-9)


def test_transistor_runs_swapped_sign():
    figures, _ = transistor_pair(-50e-12 * DECAY, 50e-12 * DECAY)
    assert figures["transistor_sign_errors"] == 0
    ahead, centers_a = transistor_record(50e-12 * DECAY)
    behind, centers_b = transistor_record(-50e-12 * DECAY)
    ahead[1]["isense"] = -ahead[1]["isense"]
    behind[1]["isense"] = -behind[1]["isense"]
    figures = loopbench.transistor_figures(SETUP, ahead, behind, centers_a, centers_b, [])
    assert figures["transistor_sign_errors"] == 10


def test_transistor_missing_refd_is_a_count_error():
    figures, _ = transistor_pair(50e-12 * DECAY, -50e-12 * DECAY, refd_missing=[loopbench.TRANSISTOR_ALIGN + 4])
    assert figures["transistor_count_errors"] == 1
    assert figures["transistor_judged_cycles"] == 9


def test_transistor_stopped_fb_fails():
    figures, failures = transistor_pair(50e-12 * DECAY, -50e-12 * DECAY, fb_stop=loopbench.TRANSISTOR_ALIGN + 3)
    assert figures["transistor_count_errors"] >= 8
    assert failures


def test_transistor_peak_error_of_each_run():
    figures, failures = transistor_pair(80e-12 * DECAY + 10e-12, -80e-12 * DECAY + 10e-12)
    assert failures == []
    assert figures["transistor_ahead_peak_ps"] == pytest.approx(90, abs=0.5)
    assert figures["transistor_behind_peak_ps"] == pytest.approx(70, abs=0.5)
    assert figures["transistor_midpoint_first_ps"] == pytest.approx(10, abs=0.5)
    figures, _ = transistor_pair(80e-12 * DECAY - 10e-12, -80e-12 * DECAY - 10e-12)
    assert figures["transistor_ahead_peak_ps"] == pytest.approx(70, abs=0.5)
    assert figures["transistor_behind_peak_ps"] == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("ahead, behind", [(110e-12, -80e-12), (80e-12, -110e-12)])
def test_transistor_run_past_lock_fails(ahead, behind):
    figures, failures = transistor_pair(ahead * DECAY, behind * DECAY)
    assert figures["transistor_count_errors"] == 0 and figures["transistor_sign_errors"] == 0
    assert [failure for failure in failures if "peak" in failure and "110.0 ps" in failure]


def test_transistor_missing_edge_leaves_no_peak():
    figures, failures = transistor_pair(80e-12 * DECAY, -80e-12 * DECAY, refd_missing=[loopbench.TRANSISTOR_ALIGN + 4])
    assert "transistor_ahead_peak_ps" not in figures and "transistor_behind_peak_ps" in figures
    assert any("no peak error" in failure for failure in failures)


def test_transistor_start_inside_the_band_fails():
    figures, failures = transistor_pair(4e-12 * DECAY, -4e-12 * DECAY)
    assert figures["transistor_judged_cycles"] == 0
    assert failures


# calibration fits

def test_fit_oscillator_recovers_a_quadratic_law():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    law = lambda volts: 0.8e9 + 2.0e9 * (volts - 0.93) + 1.5e9 * (volts - 0.93) ** 2
    for volts in (0.79, 0.94, 1.09, 0.93):
        setup.runs[(2, round(volts, 6))] = {"frequency": law(volts), "current": 2.8e-3 + 4e-3 * (volts - 0.93)}
    setup.runs[(5, 0.94)] = {"frequency": 0.5e9, "current": 1e-3}
    fit, lock, residual = loopbench.fit_oscillator(setup, 2, 0.935)
    assert fit["osc_f0"] == pytest.approx(law(0.935) / 1e9)
    assert fit["osc_f2"] == pytest.approx(1.5)
    assert fit["osc_i0"] == pytest.approx(2.8e-3 + 4e-3 * 0.005)
    assert fit["osc_gi"] == pytest.approx(4e-3)
    assert lock == pytest.approx(0.93)
    assert residual < 1e-9


def test_fit_oscillator_skips_crowded_points():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    law = lambda volts: 0.8e9 + 2.0e9 * (volts - 0.93) + 1.5e9 * (volts - 0.93) ** 2
    for index, volts in enumerate((0.93, 0.930004, 0.929996, 0.92, 0.94, 0.95)):
        wobble = 2e5 * (-1) ** index if volts in (0.930004, 0.929996) else 0.0
        setup.runs[(2, round(volts, 6))] = {"frequency": law(volts) + wobble, "current": 2.8e-3}
    fit, lock, _ = loopbench.fit_oscillator(setup, 2, 0.93)
    assert fit["osc_f2"] == pytest.approx(1.5, rel=0.05)
    assert lock == pytest.approx(0.93, abs=1e-4)


def test_fit_oscillator_needs_three_points():
    setup = loopbench.Setup(folder=None, vdd=1.8, header="", netlist="")
    setup.runs[(2, 0.9)] = {"frequency": 0.8e9, "current": 2e-3}
    setup.runs[(2, 1.0)] = {"frequency": 0.9e9, "current": 2e-3}
    with pytest.raises(ValueError):
        loopbench.fit_oscillator(setup, 2, 0.93)


def test_stand_in_timing():
    lock = {"fb_rise": 60e-12, "fb_fall": 90e-12, "buffer_delay": 150e-12, "divider_delay": 250e-12,
            "fb_width": 1.30e-9, "clock_period": 1.25e-9}
    timing = loopbench.stand_in_timing(lock)
    assert timing["fb_rise_time"] == pytest.approx(100e-12)
    assert timing["fb_fall_time"] == pytest.approx(150e-12)
    # FB's mid-rise 400 ps after the oscillator edge, its mid-fall one width later
    assert timing["fb_rise_delay"] + timing["fb_rise_time"] / 2 == pytest.approx(400e-12)
    assert (1.25e-9 + timing["fb_fall_delay"] + timing["fb_fall_time"] / 2
            - timing["fb_rise_delay"] - timing["fb_rise_time"] / 2) == pytest.approx(1.30e-9)


# DTC start

DTC_CELL = """.subckt dtc IN OUT VDD VSS
XMa mid IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMb OUT mid VDD
+ VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XCa mid VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8
XRa VDD tap VSS sky130_fd_pr__res_high_po_0p35 L=4
.ends dtc
.subckt other A B
XMc inner A B B sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends other
"""


def test_cell_nets_keep_only_the_cells_own_nets():
    assert loopbench.cell_nets(DTC_CELL, "dtc") == ["mid", "tap"]


def test_cell_nets_refuse_a_missing_cell_or_an_unknown_device():
    with pytest.raises(ValueError, match="no subcircuit"):
        loopbench.cell_nets(DTC_CELL, "pump")
    with pytest.raises(ValueError, match="no kit device"):
        loopbench.cell_nets(DTC_CELL.replace("sky130_fd_pr__cap_mim_m3_1", "capacitor"), "dtc")


def state_record(last=470e-9, delay=1.4e-9):
    t = np.linspace(0, last + PERIOD - 1e-9, 40001)
    phase = (t - loopbench.STATE_FIRST) % PERIOD
    ref = np.where(phase < PERIOD / 2, 1.8, 0.0)
    refd = np.where((phase > delay) & (phase < PERIOD / 2 + 1e-9), 1.8, 0.0)
    values = {"ref": ref, "refd": refd, "gate": t * 1e6, "held": 0.6 + 0 * t, "pfd.up": 0 * t, "pfd.dn": 0 * t,
              "pfd.upb": 1.8 + 0 * t, "pfd.u_in": 1.8 + 0 * t}
    return t, values, last


def ic_value(lines, net):
    return float(next(line for line in lines if f"({net})" in line).split("=")[1])


def test_dtc_snapshot_keeps_the_period_when_the_reference_starts_low():
    _, _, last = state = state_record()
    lines = loopbench.dtc_snapshot(state, 5e-9)
    assert ".ic v(xtop.xdtc.held)=0.6" in lines
    assert ic_value(lines, "xtop.xdtc.gate") == pytest.approx((last + PERIOD - 5e-9) * 1e6, rel=1e-4)
    assert ic_value(lines, "xtop.upb") == pytest.approx(1.8) and ic_value(lines, "xtop.xpfd.u_in") == pytest.approx(1.8)
    assert not any("refd" in line or "(ref)" in line for line in lines)


def test_dtc_snapshot_keeps_the_period_when_the_reference_starts_high():
    _, _, last = state = state_record()
    assert loopbench.starts_high(18e-9) and not loopbench.starts_high(5e-9)
    lines = loopbench.dtc_snapshot(state, 17.5e-9)
    assert ic_value(lines, "xtop.xdtc.gate") == pytest.approx((last + PERIOD - 17.5e-9) * 1e6, rel=1e-4)


def test_dtc_snapshot_waits_for_refd_and_the_pfd_when_the_rise_is_late():
    _, _, last = state = state_record()
    lines = loopbench.dtc_snapshot(state, 19.5e-9)
    # REFD rises 1.4 ns after the last REF rise, and the PFD needs its reset after that
    wanted = last + 1.4e-9 + loopbench.STATE_AFTER_RISE
    assert ic_value(lines, "xtop.xdtc.gate") == pytest.approx(wanted * 1e6, abs=2e-3)


def test_dtc_snapshot_refuses_a_pfd_left_on_or_a_short_record():
    t, values, last = state_record()
    with pytest.raises(ValueError, match="pfd.up is not low"):
        loopbench.dtc_snapshot((t, {**values, "pfd.up": 1.8 + 0 * t}, last), 5e-9)
    with pytest.raises(ValueError, match="refd is not low"):
        loopbench.dtc_snapshot((t, {**values, "refd": 1.8 + 0 * t}, last), 5e-9)
    with pytest.raises(ValueError, match="no state"):
        loopbench.dtc_snapshot((t[:20000], {name: v[:20000] for name, v in values.items()}, last), 5e-9)


def test_a_running_reference_starts_high_and_falls_half_a_period_before_its_first_rise():
    text = loopbench.reference_source(18e-9, running=True)(60e-9)
    points = text.split("pwl(")[1].rstrip(")").split()
    assert points[:6] == ["0", "{vdd}", f"{8e-9 - 100e-12:.12g}", "{vdd}", f"{8e-9:.12g}", "0"]
    assert loopbench.reference_source(5e-9, running=True)(60e-9).split("pwl(")[1].startswith("0 0 ")


def test_settling_fold_moves_the_first_rise_by_whole_clock_cycles():
    clock = 1 / loopbench.F_TARGET
    first, count = loopbench.settling_fold(20.5e-9)
    assert loopbench.SETTLING_FIRST_LOW <= first <= loopbench.SETTLING_FIRST_HIGH
    assert ((20.5e-9 - first) / clock) % loopbench.N == pytest.approx(count % loopbench.N)
    assert count == 13 and first == pytest.approx(20.5e-9 - 13 * clock)
    assert loopbench.settling_fold(5e-9) == (pytest.approx(5e-9), 0)
    later, count = loopbench.settling_fold(9e-9)
    assert count == 4 and later == pytest.approx(9e-9 - 4 * clock)


def test_reference_source_refuses_a_stop_that_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        loopbench.reference_source(5e-9)(float("nan"))


def test_preset_correction_moves_preset_and_start_by_the_pilot_frequency():
    # a ring 1000 ppm fast, an early edge out of reset, REFD of cycle 0 placed on the 20.5 ns edge
    period = PERIOD / 1.001
    fb = np.array([0.4e-9, 20.5e-9, 20.5e-9 + period])
    timing = {"transistor": (19.1e-9, 1.4e-9, fb)}
    correction, shift = loopbench.preset_correction(timing, 2.8 * loopbench.F_TARGET)
    assert correction == pytest.approx(-0.001 / 2.8, rel=1e-6)
    assert shift == pytest.approx(20.5e-9 * 0.001, rel=1e-6)
    start, delay, later = timing["transistor"]
    assert start == pytest.approx(19.1e-9 + 20.5e-12, abs=1e-16) and delay == 1.4e-9
    assert np.array_equal(later, fb[1:])


def test_preset_correction_needs_an_fb_edge_after_the_aligned_one():
    timing = {"transistor": (19.1e-9, 1.4e-9, np.array([0.4e-9, 20.5e-9]))}
    with pytest.raises(ValueError, match="1 FB edges"):
        loopbench.preset_correction(timing, 2.8 * loopbench.F_TARGET)
    with pytest.raises(ValueError, match="0 FB edges"):
        loopbench.preset_correction({"transistor": (19.1e-9, 1.4e-9, np.array([]))}, 2.8 * loopbench.F_TARGET)


def test_placement_without_fold_keeps_the_pilot_edge():
    first, delay = 19e-9, 1.4e-9
    refd = first + delay + np.arange(2) * PERIOD
    start, found = loopbench.placement(refd, refd + 0.3e-9, first, 0, fold=False)
    assert start == pytest.approx(first + 0.3e-9) and found == pytest.approx(delay)
    earlier = refd - PERIOD
    start, _ = loopbench.placement(earlier, earlier - 0.3e-9, first - PERIOD, 1, fold=False)
    assert start == pytest.approx(first - PERIOD - 0.3e-9)
    folded, _ = loopbench.placement(earlier, earlier - 0.3e-9, first - PERIOD, 1)
    assert folded == pytest.approx(first - 0.3e-9)


def test_state_delay_and_the_transistor_pilot_span():
    state = state_record(delay=1.4e-9)
    assert loopbench.state_delay(state) == pytest.approx(1.4e-9, abs=0.03e-9)
    calibrated = loopbench.Calibration((0.7, 0.8, 0.9), 7, 10, 0, [], [], 0.9, 0.9, 2.2e9, 17e-6, 3e-3,
                                       fb_first=20.5e-9, dtc=state)
    first, stop = loopbench.transistor_pilot_span(calibrated)
    assert first == pytest.approx(19.1e-9, abs=0.03e-9) and loopbench.starts_high(first)
    assert stop == pytest.approx(20.5e-9 + PERIOD + loopbench.PILOT_TAIL, abs=1e-15)
    t, values, last = state
    with pytest.raises(ValueError, match="0 REFD rises"):
        loopbench.state_delay((t, {**values, "refd": 0 * t}, last))


def test_start_frequency_ratio():
    assert loopbench.start_frequency_ratio(np.array([1e-9, 1e-9 + PERIOD / 1.002])) == pytest.approx(1.002)
    with pytest.raises(ValueError):
        loopbench.start_frequency_ratio(np.array([1e-9]))


def loop_figures_with(monkeypatch, ahead_errors, behind_errors, settling_fb=None):
    records = {"transistor_ahead": transistor_record(ahead_errors), "transistor_behind": transistor_record(behind_errors)}
    centers = records["transistor_ahead"][1]
    # the synthetic records place both runs' REFD alike, so their windows need no offset
    monkeypatch.setattr(loopbench, "TRANSISTOR_OFFSET", 0.0)
    monkeypatch.setattr(loopbench, "read_loop", lambda setup, name, transistors: records[name][0] if transistors else (0, 0))
    monkeypatch.setattr(loopbench, "settling_figures",
                        lambda setup, t, values, first, failures: ({"step_lock_error_ps": 3.0, "step_spe_ps": -1.0}, ()))
    monkeypatch.setattr(loopbench, "lead_figures_of",
                        lambda setup, t, values, failures: {"lead_lock_error_ps": 5.0, "lead_spe_ps": 2.0})
    fb = np.arange(4) * PERIOD
    start = centers[0] - loopbench.TRANSISTOR_ALIGN * PERIOD
    timing = {"settling": (5e-9, 1e-9, fb if settling_fb is None else settling_fb), "transistor": (start, 0.0, fb)}
    return loopbench.loop_figures(SETUP, timing).figures


def test_loop_figures_withhold_the_sign_of_a_pair_with_few_judged_cycles(monkeypatch, capsys):
    short = 50e-12 * np.exp(-np.arange(10) / 1.5)
    figures = loop_figures_with(monkeypatch, short, -short)
    assert "transistor_sign_errors" not in figures
    assert figures["transistor_count_errors"] == 0 and figures["transistor_judged_cycles"] == 4
    assert figures["lock_error_ps"] == 5.0 and figures["spe_ps"] == -1.0
    assert "withheld" in capsys.readouterr().err
    figures = loop_figures_with(monkeypatch, 50e-12 * DECAY, -50e-12 * DECAY)
    assert figures["transistor_sign_errors"] == 0 and figures["transistor_judged_cycles"] == 10


def test_loop_figures_start_frequency_of_each_pilot(monkeypatch):
    # the stand-in's FB rises where its mask lifts, before the pilot's first REF edge
    settling = np.array([6e-9, 21.25e-9, 21.25e-9 + PERIOD / 1.0005])
    figures = loop_figures_with(monkeypatch, 50e-12 * DECAY, -50e-12 * DECAY, settling)
    assert figures["settling_start_frequency_error_ppm"] == pytest.approx(500, abs=0.01)
    assert figures["transistor_start_frequency_error_ppm"] == pytest.approx(0, abs=1e-6)
    with pytest.raises(ValueError):
        loop_figures_with(monkeypatch, 50e-12 * DECAY, -50e-12 * DECAY, settling[:2])
