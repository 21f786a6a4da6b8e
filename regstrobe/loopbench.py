"""Closed loop at one corner, from preset codes and a phase step, in two runs.

The whole transistor deck takes far over 30 minutes a corner for a settled step, so two runs
serve in its place. The settling run keeps bias, DTC, PFD, pump, filter and regulator as
transistors, with the ring, output buffer and divider as stand-ins fitted to this corner's own
ring runs. The transistor run has every block as transistors for ten reference cycles, started
at the settled VCTRL with REFD a little ahead of FB, and shows the count and the sign of the
correction. The band and trim are those that calibration would pick, found from this corner's
ring and pump runs.
"""

import argparse
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import calibration, measure, ngspice, waves

ROOT = Path(__file__).resolve().parent.parent

N = 16
F_REF = calibration.F_REF
T_REF = 1 / F_REF
F_TARGET = N * F_REF
STEP = 1e-9
TRANSISTOR_STEP = 50e-12
SETTLING_PRESET_CYCLES = 6
TRANSISTOR_PRESET_CYCLES = 3
TRANSISTOR_CYCLES = 10
SETTLE = 2.5e-6
DTC_LOAD_CODE = 0
PUMP_REFERENCE_TRIM = 13
RING_SETTLE = 15e-9
RING_WINDOW = 20e-9
PRESET_TOLERANCE = 0.001
MAX_STEP = 25e-12
SETTLING_MAX_STEP = 1e-9
PLACEMENT_TOLERANCE = 30e-12
TRANSISTOR_MINUTES = 15
DIVIDER_INPUT = 10e-15

# nodes preset at the start of each run
VCTRL = "xtop.vctrl"
FILTER_MID = "xtop.xlf.vc1"
VREG = "xtop.vreg"
RING_KICK = "xtop.xring.n1"


@dataclass
class Setup:
    folder: Path
    vdd: float
    header: str
    netlist: str
    stand_ins: str = str(ROOT / "behavioural/oscillator.spice")
    start: str = ""
    runs: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(values):
    return " ".join("hi" if value else "0" for value in values)


def top(band, trim, range_bit, cp_en="0", cal_en="0", select=(0, 0), n=N):
    """Instance of the whole IP, with its control pins on the rails or on named nodes."""
    divide, extension = ([0, 0, 0, 0], 1) if n == 16 else (bits(n - 8, 3) + [0], 0)
    pins = ["ref", "clk_out", "fb", "phase_ok", levels(bits(0, 7)), levels(bits(DTC_LOAD_CODE, 4)),
            levels(bits(band, 4)), levels(bits(trim, 5)), levels([range_bit]), levels(divide),
            levels([extension]), "hi", cp_en, cal_en, levels(select), "hi hi vdd 0"]
    return "xtop " + " ".join(pins) + " regstrobe"


def deck(setup, title, body, analysis, stand_ins=None):
    """A deck of the project's cells. With stand-in parameters, the fitted ring, output buffer and
    divider come first, and ngspice keeps a subcircuit's first definition."""
    includes = [setup.stand_ins] * (stand_ins is not None) + [setup.netlist]
    return "\n".join([
        title,
        f".include {setup.header}",
        *parameters(stand_ins or {}),
        *(f".include {path}" for path in includes),
        f".include {ROOT / 'spice/regstrobe.spice'}",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        *body,
        ".options method=trap",
        analysis,
        ".end",
        "",
    ])


def presets(vctrl, kick=True):
    nodes = [f"v({VCTRL})={vctrl:.6f}", f"v({FILTER_MID})={vctrl:.6f}", f"v({VREG})={vctrl:.6f}"]
    return ".ic " + " ".join(nodes + [f"v({RING_KICK})=0"] * kick)


def simulate(setup, name, text, minutes=40):
    """Run a deck and keep the CPU time that ngspice spent on it."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(text, setup.folder, name, minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log


def calibration_voltages(setup):
    body = ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
            "vctrl vctrl 0 0.9",
            ".meas tran vcall find v(xlf.vcall) at=1n",
            ".meas tran vcalm find v(vcalm) at=1n",
            ".meas tran vcalh find v(xlf.vcalh) at=1n"]
    log = simulate(setup, "vcal", deck(setup, "calibration voltages", body, f".tran 10p 1n{setup.start}"))
    found = ngspice.printed(log, ["vcall", "vcalm", "vcalh"])
    return found["vcall"], found["vcalm"], found["vcalh"]


def ring_run(setup, band, vreg):
    """Frequency and supply current of the ring and output buffer in a band, VREG held by a source."""
    key = (band, round(vreg, 6))
    if key in setup.runs:
        return setup.runs[key]
    name = f"ring_b{band}_{len(setup.runs)}"
    stop = RING_SETTLE + RING_WINDOW
    body = [f"xring vreg {levels(bits(band, 4))} osc 0 ring", "xbuf osc vreg clk_out vdd 0 outbuf",
            f"cload clk_out 0 {200e-15 + DIVIDER_INPUT:.4g}", f"vreg vreg 0 {vreg:.6f}", ".ic v(xring.n1)=0",
            f".meas tran iring avg i(vreg) from={RING_SETTLE:.4g} to={stop:.4g}",
            ".control", "run", f"wrdata {name}.txt v(clk_out)", ".endc"]
    log = simulate(setup, name, deck(setup, f"ring band {band} at {vreg:.4f} V", body,
                                     f".tran 10p {stop:.4g} 0 {MAX_STEP:.3g}{setup.start}"))
    t, values = waves.read_wrdata(setup.folder / f"{name}.txt", ["clk_out"])
    edges = measure.crossings(t, values["clk_out"], setup.vdd / 2)
    edges = edges[edges > RING_SETTLE]
    if edges.size < 4:
        raise ngspice.SimulationError(f"{name}: the ring gave {edges.size} edges in the window")
    setup.runs[key] = (measure.frequency(edges), -ngspice.printed(log, ["iring"])["iring"])
    return setup.runs[key]


def ring_frequency(setup, band, vreg):
    return ring_run(setup, band, vreg)[0]


def pump_unit(setup, vout):
    """Unit current of the pump at this corner: UP held on at the reference trim code."""
    body = [
        "xbias hi ibcp ibldo ibdtc vdd 0 bias",
        "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
        f"xcp hi 0 0 hi {levels(bits(PUMP_REFERENCE_TRIM, 5))} 0 hi ibcp vcalm vout vdd 0 chargepump",
        f"vout vout 0 {vout:.6f}",
        f"vctrl vctrl 0 {vout:.6f}",
        ".meas tran icp find i(vout) at=1n",
    ]
    log = simulate(setup, "pump", deck(setup, "pump unit current", body, f".tran 10p 1n{setup.start}"))
    return ngspice.printed(log, ["icp"])["icp"] / calibration.pump_units(PUMP_REFERENCE_TRIM, 0)


def regulator_offset(setup, vctrl, load):
    """VREG less VCTRL with the ring's current drawn from VREG."""
    body = ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xldo vctrl vreg ibldo hi vdd 0 ldo",
            f"vctrl vctrl 0 {vctrl:.6f}", f"iload vreg 0 {load:.6g}",
            ".meas tran vreg find v(vreg) at=1n"]
    log = simulate(setup, "regulator", deck(setup, "regulator offset", body, f".tran 10p 1n{setup.start}"))
    return ngspice.printed(log, ["vreg"])["vreg"] - vctrl


def calibrate(setup, vcal):
    """Band search and trim as the logic does them, then the regulated voltage for 800 MHz."""
    vcall, vcalm, vcalh = vcal

    def count_mid(band):
        return calibration.fb_count(ring_frequency(setup, band, vcalm), N, calibration.SEARCH_CYCLES)

    band, _ = calibration.band_search(count_mid)
    frequencies = [ring_frequency(setup, band, volts) for volts in vcal]
    counts = [calibration.fb_count(f, N, calibration.TRIM_CYCLES) for f in frequencies]
    ratio, slope = calibration.predicted_lock(counts)
    trim, range_bit = calibration.trim_code(slope)

    # secant steps from the three-count estimate
    volts = ratio * vcalm
    gain = np.gradient(frequencies, vcal)[1]
    for _ in range(3):
        step = (F_TARGET - ring_frequency(setup, band, volts)) / gain
        volts += step
        if abs(step) < PRESET_TOLERANCE * volts:
            break
    return band, trim, range_bit, frequencies, counts, volts, gain


def fit_oscillator(setup, band, vreg):
    """Quadratic frequency law about the lock voltage and the ring's supply conductance."""
    points = sorted(volts for key_band, volts in setup.runs if key_band == band)
    points = sorted(points, key=lambda volts: abs(volts - vreg))[:4]
    if len(points) < 3:
        raise ValueError(f"band {band} has {len(points)} ring runs, three needed for the fit")
    frequencies = np.array([setup.runs[(band, round(volts, 6))][0] for volts in points])
    curve = np.polyfit(np.array(points) - vreg, frequencies / 1e9, 2)
    current = setup.runs[(band, round(min(points, key=lambda volts: abs(volts - vreg)), 6))][1]
    return {"osc_f0": curve[2], "osc_f1": curve[1], "osc_f2": curve[0], "osc_v0": vreg,
            "osc_g": current / vreg, "div_n": N}


def parameters(fit):
    return [f".param {name}={value:.9g}" for name, value in fit.items()]


def pulse(start):
    return f"vsrc refsrc 0 pulse(0 {{vdd}} {start:.9g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})"


def held_off(setup, name, band, trim, range_bit, vctrl, start, cycles, stand_ins=None):
    """Run with the pump held off and return the REFD and the FB edges."""
    stop = (cycles + 1.5) * T_REF
    body = [pulse(start), "rref refsrc ref 200", "cload clk_out 0 200f", top(band, trim, range_bit),
            presets(vctrl, kick=stand_ins is None),
            ".control", "run", f"wrdata {name}.txt v(xtop.refd) v(fb)", ".endc"]
    step = MAX_STEP if stand_ins is None else SETTLING_MAX_STEP
    simulate(setup, name, deck(setup, f"{name}, pump held off", body,
                               f".tran 10p {stop:.6g} 0 {step:.3g}{setup.start}", stand_ins))
    t, values = waves.read_wrdata(setup.folder / f"{name}.txt", ["refd", "fb"])
    return measure.crossings(t, values["refd"], setup.vdd / 2), measure.crossings(t, values["fb"], setup.vdd / 2)


def place_reference(setup, name, band, trim, range_bit, vctrl, step, preset_cycles, rounds, stand_ins=None):
    """Reference start and pump enable for the step. The PFD's pulses move VCTRL a little even with
    the pump off, so FB depends on where the reference lies: the placement is repeated from its own
    result until it stands still."""
    start = 0.5 * T_REF
    for round in range(rounds):
        refd, fb = held_off(setup, f"{name}_preset{round}", band, trim, range_bit, vctrl, start, preset_cycles + 1, stand_ins)
        placed, enable, _ = reference_timing(start, refd, fb, step, preset_cycles)
        moved = (placed - start + T_REF / 2) % T_REF - T_REF / 2
        start = placed
        if abs(moved) < PLACEMENT_TOLERANCE:
            break
    return start, enable


def reference_timing(first, refd, fb, step, preset_cycles, period=T_REF):
    """Start of the reference and of the pump for a run like the held-off one, with the reference
    shifted so that REFD leads the first FB edge after the preset cycles by the step."""
    later = fb[fb > (preset_cycles + 0.5) * period]
    if later.size == 0:
        raise ValueError("no FB edge after the preset cycles")
    target = later[0]
    before = refd[refd < target - step + period / 2]
    if before.size == 0:
        raise ValueError("no REFD edge before the compared FB edge")
    shift = target - step - before[-1]
    start = first + shift
    while start < 0.25 * period:
        start += period
    return start, target - step - period / 2, target


def closed(setup, name, band, trim, range_bit, vctrl, start, enable, stop, stand_ins=None):
    body = [pulse(start), "rref refsrc ref 200", "cload clk_out 0 200f",
            f"vcpen cp_en 0 pwl(0 0 {enable:.9g} 0 {enable + 100e-12:.9g} {{vdd}})",
            top(band, trim, range_bit, cp_en="cp_en"), presets(vctrl, kick=stand_ins is None),
            ".control", "run", f"wrdata {name}.txt v(xtop.refd) v(fb) v(clk_out) i(vdd) v(xtop.vctrl)", ".endc"]
    step = MAX_STEP if stand_ins is None else SETTLING_MAX_STEP
    minutes = TRANSISTOR_MINUTES if stand_ins is None else 40
    simulate(setup, name, deck(setup, f"{name}, closed loop", body, f".tran 10p {stop:.9g} 0 {step:.3g}{setup.start}", stand_ins), minutes)
    return waves.read_wrdata(setup.folder / f"{name}.txt", ["refd", "fb", "clk_out", "idd", "vctrl"])


def settling_run(setup, band, trim, range_bit, vctrl, fit):
    start, enable = place_reference(setup, "settling", band, trim, range_bit, vctrl, STEP, SETTLING_PRESET_CYCLES, 3, fit)
    t, values = closed(setup, "settling", band, trim, range_bit, vctrl, start, enable, enable + T_REF + SETTLE, fit)
    return settling_figures(setup, t, values, enable)


def settling_figures(setup, t, values, enable):
    level = setup.vdd / 2
    refd = measure.crossings(t, values["refd"], level)
    times, errors = measure.phase_errors(refd[refd > enable], measure.crossings(t, values["fb"], level))
    return {
        "step_ps": errors[0] * 1e12,
        "lock_error_ps": measure.lock_error(errors) * 1e12,
        "spe_ps": measure.static_phase_error(errors) * 1e12,
        "settle_us": (measure.settling_time(times, errors, 100e-12) - enable) * 1e6,
        "vctrl_lock_v": float(np.interp(times[-1], t, values["vctrl"])),
        "cycles": len(errors),
    }


def transistor_run(setup, band, trim, range_bit, vctrl, phase):
    """Ten reference cycles on transistors alone from the settled VCTRL, REFD ahead of its lock phase."""
    start, enable = place_reference(setup, "transistor", band, trim, range_bit, vctrl, phase + TRANSISTOR_STEP,
                                    TRANSISTOR_PRESET_CYCLES, 1)
    stop = enable + (TRANSISTOR_CYCLES + 0.5) * T_REF
    t, values = closed(setup, "transistor", band, trim, range_bit, vctrl, start, enable, stop)
    return transistor_figures(setup, t, values, enable, phase)


def transistor_figures(setup, t, values, enable, phase):
    level = setup.vdd / 2
    refd = measure.crossings(t, values["refd"], level)
    fb = measure.crossings(t, values["fb"], level)
    clock = measure.crossings(t, values["clk_out"], level)
    times, errors = measure.phase_errors(refd[refd > enable], fb)
    fb = fb[fb > enable]
    counts = [np.count_nonzero((clock > start) & (clock <= stop)) for start, stop in zip(fb[:-1], fb[1:])]
    vctrl = np.interp([times[0], times[-1]], t, values["vctrl"])
    lead = errors[0] - phase
    return {
        "transistor_step_ps": lead * 1e12,
        "transistor_phase_change_ps": (errors[-1] - errors[0]) * 1e12,
        "transistor_vctrl_change_mv": (vctrl[1] - vctrl[0]) * 1e3,
        "transistor_correction_sign": float(np.sign(vctrl[1] - vctrl[0]) * np.sign(lead)),
        "transistor_count_min": min(counts),
        "transistor_count_max": max(counts),
        "power_mw": measure.average_power(t, -values["idd"], setup.vdd, times[0], times[-1]) * 1e3,
        "ref_spur_dbc": measure.spur_dbc(clock[(clock >= times[0]) & (clock <= times[-1])], F_REF),
    }


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def signoff_setup():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return Setup(folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--settling-only", action="store_true", help="leave out the transistor run")
    args = parser.parse_args(argv)
    setup = signoff_setup()

    vcal = calibration_voltages(setup)
    report({"vcall_v": vcal[0], "vcalm_v": vcal[1], "vcalh_v": vcal[2]})
    band, trim, range_bit, frequencies, counts, vreg, gain = calibrate(setup, vcal)
    ring_current = ring_run(setup, band, vreg)[1]
    offset = regulator_offset(setup, vreg, ring_current)
    vctrl = vreg - offset
    unit = pump_unit(setup, vctrl)
    report({"band": band, "trim": trim, "range": range_bit, "count_low": counts[0], "count_high": counts[2],
            "f_low_mhz": frequencies[0] / 1e6, "f_mid_mhz": frequencies[1] / 1e6, "f_high_mhz": frequencies[2] / 1e6,
            "kvco_norm_per_v": gain / F_TARGET, "ring_current_ma": ring_current * 1e3, "regulator_offset_mv": offset * 1e3,
            "unit_ua": unit * 1e6, "icp_ua": unit * calibration.pump_units(trim, range_bit) * 1e6, "vctrl_preset_v": vctrl})

    settled = settling_run(setup, band, trim, range_bit, vctrl, fit_oscillator(setup, band, vreg))
    settled["preset_error_pct"] = (vctrl - settled["vctrl_lock_v"]) / settled["vctrl_lock_v"] * 100
    report(settled)
    if not args.settling_only:
        # a failed transistor run is printed as such and listed among the open items, so that the
        # settling run's figures still reach their rows
        try:
            report(transistor_run(setup, band, trim, range_bit, settled["vctrl_lock_v"], settled["spe_ps"] * 1e-12))
            report({"transistor_run_ok": 1})
        except (ngspice.SimulationError, ValueError) as problem:
            print(f"transistor run stopped: {problem}", file=sys.stderr)
            report({"transistor_run_ok": 0})
    report({"calibration_seconds": sum(seconds for name, seconds in setup.cpu.items() if not name.startswith(("settling", "transistor"))),
            "settling_seconds": sum(seconds for name, seconds in setup.cpu.items() if name.startswith("settling")),
            "transistor_seconds": sum(seconds for name, seconds in setup.cpu.items() if name.startswith("transistor"))})
