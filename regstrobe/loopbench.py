"""Closed loop on transistors at one corner, from preset codes and a phase step.

The band and trim are those that calibration would pick, found from this corner's own ring and
pump runs. VCTRL is preset close to its lock value, the pump is held off for a few reference
cycles while the DTC and the ring settle, and the reference is placed so that REFD leads FB by
1 ns at the first comparison with the pump on.
"""

import argparse
import math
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
PRESET_CYCLES = 6
SETTLE = 2.5e-6
DTC_LOAD_CODE = 0
PUMP_REFERENCE_TRIM = 13
RING_SETTLE = 20e-9
RING_WINDOW = 20e-9
PRESET_TOLERANCE = 0.001
MAX_STEP = 25e-12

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
    kick: bool = True
    start: str = ""
    resample: bool = False
    runs: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)

    def written(self):
        return ["linearize"] if self.resample else []


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def top(setup, band, trim, range_bit, cp_en="0", cal_en="0", select=(0, 0), n=N):
    """Instance of the whole IP, with its control pins on the rails or on named nodes."""
    level = {0: "0", 1: "hi"}
    if n == 16:
        divide, extension = [0, 0, 0, 0], 1
    else:
        divide, extension = bits(n - 8, 3) + [0], 0
    pins = ["ref", "clk_out", "fb", "phase_ok"]
    pins += [level[b] for b in bits(0, 7)]
    pins += [level[b] for b in bits(DTC_LOAD_CODE, 4)]
    pins += [level[b] for b in bits(band, 4)]
    pins += [level[b] for b in bits(trim, 5)] + [level[range_bit]]
    pins += [level[b] for b in divide] + [level[extension], "hi"]
    pins += [cp_en, cal_en, level[select[0]], level[select[1]], "hi", "hi", "vdd", "0"]
    return "xtop " + " ".join(pins) + " regstrobe"


def deck(setup, title, body, analysis):
    return "\n".join([
        title,
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {ROOT / 'spice/regstrobe.spice'}",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        "cload clk_out 0 200f",
        *body,
        ".options method=trap",
        analysis,
        ".end",
        "",
    ])


def presets(setup, vctrl):
    nodes = [f"v({VCTRL})={vctrl:.6f}", f"v({FILTER_MID})={vctrl:.6f}", f"v({VREG})={vctrl:.6f}"]
    if setup.kick:
        nodes.append(f"v({RING_KICK})=0")
    return ".ic " + " ".join(nodes)


def simulate(setup, name, text, minutes=60):
    """Run a deck and keep the CPU time that ngspice spent on it."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(text, setup.folder, name, minutes)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return log


def calibration_voltages(setup):
    body = ["vref ref 0 0", top(setup, 0, 0, 0), presets(setup, 0.9),
            ".meas tran vcall find v(xtop.xlf.vcall) at=1n",
            ".meas tran vcalm find v(xtop.vcalm) at=1n",
            ".meas tran vcalh find v(xtop.xlf.vcalh) at=1n"]
    log = simulate(setup, "vcal", deck(setup, "calibration voltages", body, f".tran 10p 1n{setup.start}"))
    found = ngspice.printed(log, ["vcall", "vcalm", "vcalh"])
    return found["vcall"], found["vcalm"], found["vcalh"]


def ring_frequency(setup, band, vctrl):
    """Output frequency in a band with VCTRL held on the filter, pump and calibration switch off."""
    key = (band, round(vctrl, 6))
    if key in setup.runs:
        return setup.runs[key]
    name = f"ring_b{band}_{len(setup.runs)}"
    stop = RING_SETTLE + RING_WINDOW
    body = ["vref ref 0 0", top(setup, band, 0, 0), presets(setup, vctrl),
            ".control", "run", *setup.written(), f"wrdata {name}.txt v(clk_out)", ".endc"]
    simulate(setup, name, deck(setup, f"ring band {band} at {vctrl:.4f} V", body, f".tran 10p {stop:.4g} 0 {MAX_STEP:.3g}{setup.start}"))
    t, values = waves.read_wrdata(setup.folder / f"{name}.txt", ["clk_out"])
    edges = measure.crossings(t, values["clk_out"], setup.vdd / 2)
    edges = edges[edges > RING_SETTLE]
    if edges.size < 4:
        raise ngspice.SimulationError(f"{name}: the ring gave {edges.size} edges in the window")
    setup.runs[key] = measure.frequency(edges)
    return setup.runs[key]


def pump_unit(setup, vout):
    """Unit current of the pump at this corner: UP held on at the reference trim code."""
    levels = {"up": "hi", "upb": "0", "dn": "0", "dnb": "hi"}
    trim = bits(PUMP_REFERENCE_TRIM, 5)
    body = [
        "xbias hi ibcp ibldo ibdtc vdd 0 bias",
        "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
        "xcp " + " ".join(levels.values()) + " " + " ".join("hi" if b else "0" for b in trim)
        + " 0 hi ibcp vcalm vout vdd 0 chargepump",
        f"vout vout 0 {vout:.6f}",
        f"vctrl vctrl 0 {vout:.6f}",
        ".meas tran icp find i(vout) at=1n",
    ]
    log = simulate(setup, "pump", deck(setup, "pump unit current", body, f".tran 10p 1n{setup.start}"))
    current = ngspice.printed(log, ["icp"])["icp"]
    return current / calibration.pump_units(PUMP_REFERENCE_TRIM, 0)


def calibrate(setup, vcal):
    """Band search and trim as the logic does them, then the preset for VCTRL."""
    vcall, vcalm, vcalh = vcal

    def count_mid(band):
        return calibration.fb_count(ring_frequency(setup, band, vcalm), N, calibration.SEARCH_CYCLES)

    band, _ = calibration.band_search(count_mid)
    frequencies = [ring_frequency(setup, band, volts) for volts in vcal]
    counts = [calibration.fb_count(f, N, calibration.TRIM_CYCLES) for f in frequencies]
    ratio, slope = calibration.predicted_lock(counts)
    trim, range_bit = calibration.trim_code(slope)

    # preset: secant steps from the three-count estimate
    volts = ratio * vcalm
    gain = np.gradient(frequencies, vcal)[1]
    for _ in range(3):
        error = F_TARGET - ring_frequency(setup, band, volts)
        step = error / gain
        volts += step
        if abs(step) < PRESET_TOLERANCE * volts:
            break
    return band, trim, range_bit, frequencies, counts, volts, gain


def place_reference(setup, band, trim, range_bit, vctrl):
    """Run the first cycles with the pump off and find the reference delay that gives the step."""
    stop = (PRESET_CYCLES + 2) * T_REF
    first = 0.5 * T_REF
    body = [f"vsrc refsrc 0 pulse(0 {{vdd}} {first:.6g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
            "rref refsrc ref 200", top(setup, band, trim, range_bit), presets(setup, vctrl),
            ".control", "run", *setup.written(), "wrdata preset.txt v(ref) v(xtop.refd) v(fb)", ".endc"]
    simulate(setup, "preset", deck(setup, "pump held off", body, f".tran 10p {stop:.6g} 0 {MAX_STEP:.3g}{setup.start}"))
    t, values = waves.read_wrdata(setup.folder / "preset.txt", ["ref", "refd", "fb"])
    ref = measure.crossings(t, values["ref"], setup.vdd / 2)
    refd = measure.crossings(t, values["refd"], setup.vdd / 2)
    fb = measure.crossings(t, values["fb"], setup.vdd / 2)
    delay = float(np.median((refd[-3:] - ref[-3:])))
    reference_start, enable, target = reference_timing(first, fb, delay)
    return reference_start, enable, delay, target


def reference_timing(first, fb, delay, step=STEP, preset_cycles=PRESET_CYCLES, period=T_REF):
    """Start of the reference and of the pump, so that REFD leads the first FB edge after the pump
    is enabled by the step. The FB edges are those of a run with the pump held off."""
    enable = preset_cycles * period
    later = fb[fb > enable + period / 2]
    if later.size == 0:
        raise ValueError("no FB edge after the preset cycles")
    target = later[0]
    edge = target - step - delay
    return first + (edge - first) % period, edge - period / 2, target


def closed_loop(setup, band, trim, range_bit, vctrl, reference_start, enable):
    stop = enable + T_REF + SETTLE
    body = [f"vsrc refsrc 0 pulse(0 {{vdd}} {reference_start:.9g} 100p 100p {T_REF / 2 - 100e-12:.6g} {T_REF:.6g})",
            "rref refsrc ref 200",
            f"vcpen cp_en 0 pwl(0 0 {enable:.9g} 0 {enable + 100e-12:.9g} {{vdd}})",
            top(setup, band, trim, range_bit, cp_en="cp_en"), presets(setup, vctrl),
            ".control", "run", *setup.written(), "wrdata loop.txt v(xtop.refd) v(fb) v(clk_out) i(vdd) v(xtop.vctrl)", ".endc"]
    simulate(setup, "loop", deck(setup, "closed loop", body, f".tran 10p {stop:.9g} 0 {MAX_STEP:.3g}{setup.start}"))
    t, values = waves.read_wrdata(setup.folder / "loop.txt", ["refd", "fb", "clk_out", "idd", "vctrl"])
    return t, values, enable


def figures(setup, t, values, enable):
    level = setup.vdd / 2
    refd = measure.crossings(t, values["refd"], level)
    fb = measure.crossings(t, values["fb"], level)
    refd = refd[refd > enable]
    times, errors = measure.phase_errors(refd, fb)
    window = (times[-10] - T_REF / 2, times[-1] + T_REF / 2)
    window = (max(window[0], t[0]), min(window[1], t[-1]))
    clock = measure.crossings(t, values["clk_out"], level)
    tail = clock[(clock >= times[-10]) & (clock <= times[-1])]
    return {
        "step_ps": errors[0] * 1e12,
        "lock_error_ps": measure.lock_error(errors) * 1e12,
        "spe_ps": measure.static_phase_error(errors) * 1e12,
        "settle_us": (measure.settling_time(times, errors, 100e-12) - enable) * 1e6,
        "power_mw": measure.average_power(t, -values["idd"], setup.vdd, *window) * 1e3,
        "ref_spur_dbc": measure.spur_dbc(tail, F_REF),
        "vctrl_lock_v": float(np.interp(times[-1], t, values["vctrl"])),
        "cycles": len(errors),
    }


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def signoff_setup():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return Setup(folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def behavioural_setup(folder, transistors):
    """Stand-in blocks at typical, with the named blocks swapped for their transistors."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header.write_text(f".lib {models} tt\n.param vdd=1.8\n.temp 27\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    netlist = folder / "cells.spice"
    # ngspice keeps the first definition of a subcircuit, so the transistor blocks come first
    files = [ROOT / f"spice/{block}.spice" for block in transistors] + [ROOT / "behavioural/blocks.spice"]
    netlist.write_text("".join(f".include {path}\n" for path in files))
    digital = "ring" not in transistors
    # event-driven stand-ins repeat time points, so their runs are resampled before they are written
    return Setup(folder, 1.8, str(header), str(netlist), kick=not digital, start=" uic" if digital else "",
                 resample=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", action="store_true", help="stand-in blocks, a design aid outside sign-off")
    parser.add_argument("--transistors", default="", help="with --behavioural: blocks taken as transistors, comma separated")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/loop-behavioural")
    args = parser.parse_args(argv)
    chosen = [block for block in args.transistors.split(",") if block]
    setup = behavioural_setup(args.folder, chosen) if args.behavioural else signoff_setup()

    vcal = calibration_voltages(setup)
    report({"vcall_v": vcal[0], "vcalm_v": vcal[1], "vcalh_v": vcal[2]})
    band, trim, range_bit, frequencies, counts, vctrl, gain = calibrate(setup, vcal)
    unit = pump_unit(setup, vctrl)
    report({"band": band, "trim": trim, "range": range_bit, "count_low": counts[0], "count_high": counts[2],
            "f_low_mhz": frequencies[0] / 1e6, "f_mid_mhz": frequencies[1] / 1e6, "f_high_mhz": frequencies[2] / 1e6,
            "kvco_norm_per_v": gain / F_TARGET, "unit_ua": unit * 1e6,
            "icp_ua": unit * calibration.pump_units(trim, range_bit) * 1e6, "vctrl_preset_v": vctrl})

    reference_start, enable, delay, _ = place_reference(setup, band, trim, range_bit, vctrl)
    report({"dtc_delay_ns": delay * 1e9})
    t, values, enable = closed_loop(setup, band, trim, range_bit, vctrl, reference_start, enable)
    result = figures(setup, t, values, enable)
    result["preset_error_pct"] = (vctrl - result["vctrl_lock_v"]) / result["vctrl_lock_v"] * 100
    result["loop_seconds"] = setup.cpu["loop"]
    result["calibration_seconds"] = sum(seconds for name, seconds in setup.cpu.items() if name != "loop")
    report(result)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"loop bench stopped: {problem}", file=sys.stderr)
        sys.exit(1)
