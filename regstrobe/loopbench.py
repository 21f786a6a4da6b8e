"""Closed loop at one corner in the two-run form: shared calibration, settling runs and transistor runs.

The band, trim and presets are those that calibration would pick, found from this corner's own
ring and pump runs. The settling runs keep bias, DTC, PFD, pump, filter and regulator as
transistors, with the ring, output buffer and divider as stand-ins fitted to this corner's runs
of those blocks. The transistor runs have every block as transistors for ten reference cycles,
started in lock. The four runs go as parallel single-thread ngspice processes.
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import calibration, measure, ngspice, waves
from .decks import bits, levels

ROOT = Path(__file__).resolve().parent.parent

N = 16
F_REF = calibration.F_REF
T_REF = 1 / F_REF
F_TARGET = N * F_REF
DTC_LOAD_CODE = 0

# settling runs
STEP = 1e-9
FB_LEAD = 2e-9
# the static phase error is read at the step run's end, where the filter's tail still leaves
# about 1.6 ps at 2.5 us (3 to 5 ps at 2.0 us), so this length is not cut
SETTLE = 2.5e-6
# the lead run shows lock from 2 ns and holds it, and its static phase error is not read. The model
# brings a 2 ns lead within 100 ps in 0.7 to 0.9 us at 15 to 20 uA, and ten cycles later its peak
# is about 50 to 65 ps
LEAD_SETTLE = 1.3e-6
# the DTC starts settled from its state run, so one cycle of lead-in and four before the step do
SETTLING_ALIGN = 1
STEP_CYCLE = 5
SETTLING_MAX_STEP = 1e-9

# transistor runs
TRANSISTOR_OFFSET = 75e-12
TRANSISTOR_ALIGN = 0
TRANSISTOR_CYCLES = 10
# a run started in lock stays within the lock rows' 100 ps
PEAK_LIMIT = 100e-12
# the FB edge after the last cycle closes its count
TRANSISTOR_TAIL = 2e-9
MAX_STEP = 25e-12
JUDGE_BAND = 10e-12
JUDGED_MIN = 6
START_EDGES = 2
END_CYCLES = 10
EDGE_LEVELS = (0.1, 0.9)
PHASE_LEVELS = (0.3, 0.5, 0.7)
CHARGE_OPTIONS = "chgtol=1e-16 trtol=3"
# KLU takes about three quarters of the default solver's CPU in the closed-loop runs and moves the
# loop's rows by 0.42 ps at most (see the note on the loop bench's solver)
LOOP_SOLVER = "klu"

# DTC state run: the reference runs long enough for the DTC's reference loop to settle, and each
# closed-loop run starts with the DTC's nets where that run left them
STATE_FIRST = T_REF / 2
STATE_CYCLES = 24
STATE_STEP = 200e-12
STATE_AFTER_FALL = 3e-9
STATE_AFTER_RISE = 0.8e-9
PFD_OUTPUTS = ("up", "upb", "dn", "dnb")
PILOT_FIRST = T_REF / 2 - STATE_AFTER_FALL
# the transistor pilot starts as its pair does, REFD on the divider's first FB, and ends just past
# the next FB edge, which gives the frequency
PILOT_TAIL = 2e-9
# the settling runs' first rise, lead run included, falls where the reference has been low for
# less than half a period, moved there by starting the stand-in divider's count later
SETTLING_FIRST_LOW = 2e-9
SETTLING_FIRST_HIGH = T_REF / 2 - STATE_AFTER_FALL - FB_LEAD

# calibration runs
RING_SETTLE = 15e-9
RING_WINDOW = 20e-9
LOCK_RUN = 55e-9
LOCK_STEP = 10e-12
FREQUENCY_TOLERANCE = 2e-5
KVCO_SPAN = 10e-3
FIT_SPACING = 2e-3
KICK = "pulse(0 2m 0 20p 20p 100p 1)"
HANDOVER = 1e-9
CLOCK_LOAD = 200e-15
TOLERANCE = 100e-12
WORKERS = 4

# wire loads of the top, repeated where a block runs alone
WIRE_OSC = 10e-15
WIRE_CLOCK = 30e-15
WIRE_FB = 12e-15

TOP_PORTS = ("refd", "vctrl", "vreg", "osc")
STAND_IN_CELLS = ("xring", "xbuf", "xdiv")
STAND_IN_NETS = ("osc", "clk_out", "fb")
NODE = re.compile(r"^([a-z_][\w.]*) = ([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)
RELEASE = 0.2e-9
# the stand-in's FB mask lifts a little before the first REF edge, because an event on the
# same time point as the source's breakpoint collapses the time step
UNMASK = 1e-9
SENSE = "cp_out"


class LoopFailure(RuntimeError):
    """The loop bench ran but failed a check; result holds the figures it made."""

    def __init__(self, reasons, result):
        super().__init__("; ".join(reasons))
        self.reasons = reasons
        self.result = result


@dataclass
class Setup:
    folder: Path
    vdd: float
    header: str
    netlist: str
    stand_ins: str = str(ROOT / "behavioural/oscillator.spice")
    runs: dict = field(default_factory=dict)
    times: dict = field(default_factory=dict)


@dataclass
class Calibration:
    vcal: tuple
    band: int
    trim: int
    range_bit: int
    counts: list
    frequencies: list
    vreg: float
    vctrl: float
    kvco_hz_per_v: float
    icp_a: float
    ring_current_a: float
    start_current_a: float = 0.0
    regulator_offset_v: float = 0.0
    stand_in: dict = field(default_factory=dict)
    stand_in_vctrl: float = 0.0
    fb_first: float = 0.0
    nodesets: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    dtc: tuple = ()


@dataclass
class LoopResult:
    figures: dict
    step: tuple


def divider_pins(n=N):
    divide, extension = ([0, 0, 0, 0], 1) if n == 16 else (bits(n - 8, 3) + [0], 0)
    return levels(divide) + " " + levels([extension])


# decks

def subckt_ports(text, name):
    """Port list of a subcircuit in a netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.I | re.M)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return [port for port in found.group(1).split() if "=" not in port]


def bench_top(top_text, cells_text):
    """The project's top with the pump's output brought out through its own port, for the sense
    source, and the nets the bench presets or reads brought out as ports. Built from the top's
    text so the two never drift apart."""
    joined = re.sub(r"\n\+", " ", top_text)
    lines = joined.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+regstrobe\s", line, re.I)]
    if len(header) != 1:
        raise ValueError("the top holds no single .subckt regstrobe")
    nets = set(" ".join(line for line in lines if line[:1].lower() in "xcrv").lower().split())
    for port in TOP_PORTS:
        if port not in nets:
            raise ValueError(f"the top has no net {port}")
    output = subckt_ports(cells_text, "chargepump").index("VOUT") if "VOUT" in subckt_ports(cells_text, "chargepump") else None
    if output is None:
        raise ValueError("the pump has no VOUT port")
    pumps = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower().startswith("x")
             and line.split()[-1].lower() == "chargepump"]
    if len(pumps) != 1:
        raise ValueError("the top holds no single chargepump instance")
    tokens = lines[pumps[0]].split()
    tokens[1 + output] = SENSE
    lines[pumps[0]] = " ".join(tokens)
    lines[header[0]] = re.sub(r"regstrobe", "regstrobe_bench", lines[header[0]], count=1, flags=re.I) \
        + " " + " ".join(TOP_PORTS + (SENSE,))
    ends = [index for index, line in enumerate(lines) if re.match(r"\.ends\b", line, re.I)]
    lines[ends[-1]] = ".ends regstrobe_bench"
    return "\n".join(lines) + "\n"


def write_top(setup):
    path = Path(setup.folder) / "bench_top.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(bench_top((ROOT / "spice/regstrobe.spice").read_text(), Path(setup.netlist).read_text()))
    return path


def top(band, trim, range_bit, cp_en="hi", cal_en="0", select=(0, 0), resetb="hi"):
    """Instance of the bench's top, control pins on the rails or on named nodes."""
    pins = ["ref", "clk_out", "fb", "phase_ok", levels(bits(0, 7)), levels(bits(DTC_LOAD_CODE, 4)),
            levels(bits(band, 4)), levels(bits(trim, 5)), levels([range_bit]), divider_pins(),
            resetb, cp_en, cal_en, levels(select), "hi hi vdd 0", " ".join(TOP_PORTS), SENSE]
    return "xtop " + " ".join(pins) + " regstrobe_bench"


def deck(setup, title, body, analysis, save=(), write=(), options="", stand_ins=None, top_path=None):
    """A deck of the project's cells, one ngspice thread. With stand-in parameters the fitted
    ring, output buffer and divider come first, and ngspice keeps a subcircuit's first definition."""
    includes = [setup.stand_ins] * (stand_ins is not None) + [setup.netlist] + [str(top_path)] * (top_path is not None)
    control = [".control", "set num_threads=1", "run"]
    if write:
        control.append(f"wrdata {write[0]} " + " ".join(write[1:]))
    return "\n".join([
        title,
        f".include {setup.header}",
        *parameters(stand_ins or {}),
        *(f".include {path}" for path in includes),
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        *body,
        ".options method=trap " + options,
        *([".save " + " ".join(save)] if save else []),
        analysis,
        *control,
        ".endc",
        ".end",
        "",
    ])


def parameters(fit):
    return [f".param {name}={value:.9g}" for name, value in fit.items()]


def simulate(setup, name, text):
    usage = {}
    log = ngspice.run(text, setup.folder, name, usage)
    setup.times[name] = usage
    return log


# calibration

def calibration_voltages(setup):
    body = ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
            "vctrl vctrl 0 0.9",
            ".meas tran vcall find v(xlf.vcall) at=1n",
            ".meas tran vcalm find v(vcalm) at=1n",
            ".meas tran vcalh find v(xlf.vcalh) at=1n"]
    log = simulate(setup, "vcal", deck(setup, "calibration voltages", body, ".tran 10p 1n"))
    found = ngspice.printed(log, ["vcall", "vcalm", "vcalh"])
    return found["vcall"], found["vcalm"], found["vcalh"]


def ring_run(setup, band, vreg, lock=False):
    """Ring, output buffer and divider with their loads, VREG held by a source. The ring is
    started by a short kick from its own operating point, as in the transistor runs.

    Returns a dict of frequency, running current and current at the operating point, and with
    lock the buffer and divider delays and FB's pulse width and edge times."""
    key = (band, round(vreg, 6))
    if key in setup.runs and (not lock or "fb_width" in setup.runs[key]):
        return setup.runs[key]
    name = f"ring_b{band}_{vreg * 1e6:.0f}uv" + "_lock" * lock
    stop = LOCK_RUN if lock else RING_SETTLE + RING_WINDOW
    body = [f"xring vreg {levels(bits(band, 4))} osc 0 ring", "xbuf osc vreg clk_out vdd 0 outbuf",
            f"cwosc osc 0 {WIRE_OSC:.4g}", f"cload clk_out 0 {CLOCK_LOAD + WIRE_CLOCK:.4g}",
            f"xdiv clk_out {divider_pins()} fb resetb vdd 0 divider", f"cwfb fb 0 {WIRE_FB:.4g}",
            "xpfd 0 fb up upb dn dnb phase_ok vdd 0 pfd",
            f"vreg vreg 0 {vreg:.6f}", f"ikick 0 osc {KICK}",
            # the divider is held in reset through the operating point, which otherwise fails
            # gmin and source stepping at ff_1v89_105
            f"vresetb resetb 0 pwl(0 0 {RELEASE:.3g} 0 {RELEASE + 50e-12:.3g} {{vdd}})",
            ".meas tran istart find i(vreg) at=0",
            f".meas tran iring avg i(vreg) from={RING_SETTLE:.4g} to={stop:.4g}"]
    step = LOCK_STEP if lock else MAX_STEP
    log = simulate(setup, name, deck(setup, f"ring band {band} at {vreg:.4f} V", body,
                                     f".tran 10p {stop:.4g} 0 {step:.3g}",
                                     save=("v(osc)", "v(clk_out)", "v(fb)", "i(vreg)"),
                                     write=(f"{name}.txt", "v(osc)", "v(clk_out)", "v(fb)")))
    t, values = waves.read_wrdata(setup.folder / f"{name}.txt", ["osc", "clk_out", "fb"])
    clock = measure.crossings(t, values["clk_out"], setup.vdd / 2)
    clock = clock[clock > RING_SETTLE]
    if clock.size < 4:
        raise ngspice.SimulationError(f"{name}: the ring gave {clock.size} edges in the window")
    currents = ngspice.printed(log, ["iring", "istart"])
    result = {"frequency": measure.frequency(clock), "current": -currents["iring"], "start_current": -currents["istart"]}
    if lock:
        result.update(block_delays(t, values, vreg, setup.vdd))
    setup.runs[key] = result
    return result


def block_delays(t, values, vreg, vdd):
    """Output buffer and divider delays and FB's pulse and edges, from a lock run."""
    osc = measure.crossings(t, values["osc"], vreg / 2)
    clock = measure.crossings(t, values["clk_out"], vdd / 2)
    fb = measure.crossings(t, values["fb"], vdd / 2)
    fb_fall = measure.crossings(t, values["fb"], vdd / 2, edge="fall")
    fb = fb[fb > RING_SETTLE]
    if fb.size < 2:
        raise ngspice.SimulationError(f"the divider gave {fb.size} FB edges after the ring settled")
    period = float(np.median(np.diff(clock[clock > RING_SETTLE])))
    clock_before = [clock[clock < edge][-1] for edge in fb]
    osc_before = [osc[osc < edge][-1] for edge in clock_before]
    falls = [fb_fall[fb_fall > edge][0] for edge in fb if np.any(fb_fall > edge)]
    rise = measure.crossings(t, values["fb"], 0.8 * vdd)
    start = measure.crossings(t, values["fb"], 0.2 * vdd)
    fall_low = measure.crossings(t, values["fb"], 0.2 * vdd, edge="fall")
    fall_high = measure.crossings(t, values["fb"], 0.8 * vdd, edge="fall")
    rises = [rise[rise > edge][0] - start[start < edge][-1] for edge in fb]
    fallings = [fall_low[fall_low > edge][0] - fall_high[fall_high < edge][-1] for edge in falls]
    return {
        "clock_period": period,
        "buffer_delay": float(np.mean(np.array(clock_before) - np.array(osc_before))),
        "divider_delay": float(np.mean(fb - np.array(clock_before))),
        "fb_width": float(np.mean(np.array(falls) - fb[:len(falls)])),
        "fb_rise": float(np.mean(rises)),
        "fb_fall": float(np.mean(fallings)),
        "fb_period": float(np.mean(np.diff(fb))) if fb.size > 1 else float("nan"),
        "fb_first": float(fb[0]),
    }


def ring_runs(setup, points):
    """Several ring runs as parallel single-thread processes."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(ring_run, setup, *point) for point in points]:
            future.result()


def ring_frequency(setup, band, vreg):
    return ring_run(setup, band, vreg)["frequency"]


def pump_current(setup, trim, range_bit, vout):
    """UP and DN current of the pump at the chosen code, the output held at the preset VCTRL."""
    found = {}
    for name, pins in (("up", "hi 0 0 hi"), ("dn", "0 hi hi 0")):
        body = [
            "xbias hi ibcp ibldo ibdtc vdd 0 bias",
            "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
            f"xcp {pins} {levels(bits(trim, 5))} {levels([range_bit])} hi ibcp vcalm vout vdd 0 chargepump",
            f"vout vout 0 {vout:.6f}",
            f"vctrl vctrl 0 {vout:.6f}",
            ".meas tran icp avg i(vout) from=0.5u to=1u",
        ]
        log = simulate(setup, f"pump_{name}", deck(setup, f"pump {name} current", body, ".tran 10n 1u"))
        found[name] = abs(ngspice.printed(log, ["icp"])["icp"])
    return found["up"], found["dn"]


def operating_point(setup, name, body, stand_ins=None, top_path=None):
    """Node voltages of a deck's operating point, by name, branch and device nodes left out."""
    text = deck(setup, name, body, "", stand_ins=stand_ins, top_path=top_path).replace(
        "run\n", "op\nprint all\n")
    log = simulate(setup, name, text)
    nodes = {match[1].lower(): float(match[2]) for match in NODE.finditer(log)}
    if not nodes:
        raise ngspice.SimulationError(f"{name}: the operating point printed no node")
    return nodes


def regulator_offset(setup, calibration, vctrl):
    """VREG less VCTRL in the bench's top with VCTRL held, the stand-in ring drawing its running
    current, and the top's nodes at that point. The regulator alone on its bench gives another
    offset (see the note on the regulator offset in the top)."""
    body = loop_body(calibration, lambda stop: "vsrc refsrc 0 0", 0, False, True, vctrl)
    body = [line for line in body if not line.startswith(".ic")] + [f"vfix vctrl 0 {vctrl:.6f}"]
    nodes = operating_point(setup, "top_op", body, calibration.stand_in, write_top(setup))
    return nodes["vreg"] - nodes["vctrl"], nodes


def ring_operating_point(setup, band, vreg):
    """Operating point of the transistor ring, buffer and divider, the divider held in reset."""
    body = [f"xring vreg {levels(bits(band, 4))} osc 0 ring", "xbuf osc vreg clk_out vdd 0 outbuf",
            f"cwosc osc 0 {WIRE_OSC:.4g}", f"cload clk_out 0 {CLOCK_LOAD + WIRE_CLOCK:.4g}",
            f"xdiv clk_out {divider_pins()} fb 0 vdd 0 divider", f"cwfb fb 0 {WIRE_FB:.4g}",
            "xpfd 0 fb up upb dn dnb phase_ok vdd 0 pfd", f"vreg vreg 0 {vreg:.6f}"]
    return operating_point(setup, "ring_op", body)


def cell_nets(cells_text, name):
    """Nets of a subcircuit's own devices, ports left out, in lower case."""
    joined = re.sub(r"\n\+", " ", cells_text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", joined, re.I | re.M | re.S)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    ports = {port.lower() for port in found.group(1).split() if "=" not in port}
    nets = {}
    for line in found.group(2).splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        kit = [index for index, token in enumerate(tokens) if token.lower().startswith("sky130_fd_pr__")]
        if not kit:
            raise ValueError(f"{name}: device {tokens[0]} is no kit device")
        nets.update(dict.fromkeys(token.lower() for token in tokens[1:kit[0]]))
    inner = [net for net in nets if net not in ports and net not in ("0", "gnd")]
    if not inner:
        raise ValueError(f"{name} has no nets of its own")
    return inner


def dtc_state(setup):
    """The DTC, its bias, the PFD and the top's wire loads on REFD with the reference running at
    code 0 for STATE_CYCLES cycles, FB a copy of REFD so the PFD resets as in lock. Returns
    (t, {net: volts}, last REF rise); the DTC's own nets go by name, the PFD's as pfd.NAME."""
    cells = Path(setup.netlist).read_text()
    dtc, pfd = cell_nets(cells, "dtc"), cell_nets(cells, "pfd") + list(PFD_OUTPUTS)
    loads = [line for line in (ROOT / "spice/regstrobe.spice").read_text().splitlines()
             if line.lower().startswith("cw_") and line.split()[1].lower() in ("refd", "ibdtc")]
    last = STATE_FIRST + (STATE_CYCLES - 1) * T_REF
    stop = last + T_REF - 1e-9
    body = [reference_source(STATE_FIRST)(last + T_REF / 2), "rref refsrc ref 200",
            "xbias hi ibcp ibldo ibdtc vdd 0 bias",
            f"xdtc ref refd {levels(bits(0, 7))} {levels(bits(DTC_LOAD_CODE, 4))} ibdtc vdd 0 dtc",
            "xpfd refd fb up upb dn dnb phase_ok vdd 0 pfd", "bfb fb 0 v = v(refd)",
            *(line.replace("VSS", "0") for line in loads)]
    save = ["v(ref)", "v(refd)", *(f"v(xdtc.{net})" for net in dtc),
            *(f"v({net})" if net in PFD_OUTPUTS else f"v(xpfd.{net})" for net in pfd)]
    text = deck(setup, "dtc state", body, f".tran 10p {stop:.9g} 0 {STATE_STEP:.3g}", save=save,
                write=("dtc_state.txt", *save))
    simulate(setup, "dtc_state", text)
    t, values = waves.read_wrdata(setup.folder / "dtc_state.txt", ["ref", "refd", *dtc, *(f"pfd.{net}" for net in pfd)])
    return t, values, last


def state_delay(state):
    """REF to REFD delay of the DTC state run's last cycle."""
    t, values, last = state
    rises = measure.crossings(t, values["refd"], 0.5 * values["ref"].max())
    delay = rises[(rises > last) & (rises < last + T_REF / 2)]
    if delay.size != 1:
        raise ValueError(f"the DTC state run has {delay.size} REFD rises after its last REF rise")
    return float(delay[0] - last)


def starts_high(first):
    """Whether a run whose reference first rises at first starts with it high: the reference ran
    before the run, and its last rise before the run is less than half a period before it."""
    return first > T_REF / 2 + 0.2e-9


def dtc_snapshot(state, first):
    """.ic lines that start the top's DTC and PFD where the state run stood for a run whose
    reference first rises at first, so the DTC sees one period from its last rise in the state run
    to that rise. A run that starts with the reference low starts where REFD is low and the DTC
    quiet; one that starts high starts after REFD and FB have risen and the PFD has reset, and when
    that is later than the period allows, the DTC's first period is long by the difference."""
    t, values, last = state
    high = starts_high(first)
    level = 0.5 * values["ref"].max()
    if high:
        at = last + max(T_REF - first, state_delay(state) + STATE_AFTER_RISE)
    else:
        at = last + max(T_REF - first, T_REF / 2 + STATE_AFTER_FALL)
    if not t[0] < at < t[-1]:
        raise ValueError(f"the DTC state run holds no state for a first rise at {first:g} s")
    for name, wanted in (("ref", high), ("refd", high), ("pfd.up", False), ("pfd.dn", False)):
        if (np.interp(at, t, values[name]) > level) != wanted:
            raise ValueError(f"{name} is not {'high' if wanted else 'low'} at {at:g} s in the DTC state run")
    lines = []
    for net, volts in values.items():
        if net in ("ref", "refd"):
            continue
        name = net[4:] if net.startswith("pfd.") else net
        place = f"xtop.{name}" if name in PFD_OUTPUTS else f"xtop.xpfd.{name}" if net.startswith("pfd.") else f"xtop.xdtc.{net}"
        lines.append(f".ic v({place})={np.interp(at, t, volts):.6g}")
    return lines


def starting_guess(top_nodes, ring_nodes):
    """Node set for the transistor top's operating point: the top's nodes with the stand-ins, and
    the ring, buffer and divider nodes from their own operating point. Without it the solver
    fails gmin and source stepping and falls back to a pseudo-transient that runs the ring."""
    guess = {}
    driven = {"hi", "vdd", "refsrc", "hold", "ref", "vctrl", "cp_out", "resetb"}
    for name, volts in top_nodes.items():
        if name in driven or name in STAND_IN_NETS or name.startswith(tuple(f"xtop.{cell}." for cell in STAND_IN_CELLS)):
            continue
        guess[name] = volts
    for name, volts in ring_nodes.items():
        if name.startswith(tuple(f"{cell}." for cell in STAND_IN_CELLS)):
            guess["xtop." + name] = volts
        elif name in STAND_IN_NETS:
            guess[name] = volts
    return guess


def lock_voltage(setup, band, first, gain):
    """Secant steps to the VREG of F_TARGET."""
    volts = first
    previous = None
    for _ in range(8):
        frequency = ring_frequency(setup, band, volts)
        if abs(frequency / F_TARGET - 1) < FREQUENCY_TOLERANCE:
            return volts
        if previous is not None and previous[0] != volts:
            gain = (frequency - previous[1]) / (volts - previous[0])
        previous = (volts, frequency)
        volts += (F_TARGET - frequency) / gain
    raise ValueError(f"band {band}: no VREG within {FREQUENCY_TOLERANCE:g} of {F_TARGET / 1e6:g} MHz after eight runs")


def fit_oscillator(setup, band, vreg):
    """Stand-in laws about the lock voltage: frequency as a quadratic and the ring's supply current
    as a line through the runs nearest VREG, then the VREG at which the fitted law gives F_TARGET."""
    # the secant leaves runs microvolts apart near the lock voltage, which would make the curvature
    # noise, so the fit takes the nearest runs that lie at least FIT_SPACING from each other
    chosen = []
    for volts in sorted((volts for key_band, volts in setup.runs if key_band == band), key=lambda volts: abs(volts - vreg)):
        if len(chosen) < 4 and all(abs(volts - other) >= FIT_SPACING for other in chosen):
            chosen.append(volts)
    points = np.array(chosen)
    if len(points) < 3:
        raise ValueError(f"band {band} has {len(points)} ring runs, three needed for the fit")
    runs = [setup.runs[(band, round(volts, 6))] for volts in points]
    frequencies = np.array([run["frequency"] for run in runs])
    currents = np.array([run["current"] for run in runs])
    curve = np.polyfit(points - vreg, frequencies / 1e9, 2)
    line = np.polyfit(points - vreg, currents, 1)
    roots = [root.real for root in np.roots(curve - [0, 0, F_TARGET / 1e9]) if abs(root.imag) < 1e-12]
    if not roots:
        raise ValueError(f"the fitted law of band {band} never reaches {F_TARGET / 1e6:g} MHz")
    lock = vreg + min(roots, key=abs)
    residual = np.max(np.abs(np.polyval(curve, points - vreg) * 1e9 / frequencies - 1))
    fit = {"osc_f0": curve[2], "osc_f1": curve[1], "osc_f2": curve[0], "osc_v0": vreg,
           "osc_i0": line[1], "osc_gi": line[0], "div_n": N}
    return fit, lock, residual


def stand_in_timing(lock):
    """Divider stand-in timing from the transistor lock run. The XSPICE divider fires on the ideal
    oscillator's edge, and the bridge's ramp is linear from rail to rail, so its 20 to 80% time
    is 0.6 of t_rise and its mid point lies half a ramp after the event."""
    rise, fall = lock["fb_rise"] / 0.6, lock["fb_fall"] / 0.6
    delay = lock["buffer_delay"] + lock["divider_delay"] - rise / 2
    extra = lock["fb_width"] - lock["clock_period"] + rise / 2 - fall / 2
    return {"fb_rise_time": rise, "fb_fall_time": fall, "fb_rise_delay": delay, "fb_fall_delay": delay + extra}


def stand_in_check(setup, fit, lock_volts):
    """The stand-in ring, buffer and divider alone at the fitted lock voltage: FB period, width and
    edges, and the ring's current, for comparison with the transistor lock run."""
    name = "stand_in_check"
    body = ["xring vreg 0 0 0 0 osc 0 ring", "xbuf osc vreg clk_out vdd 0 outbuf",
            f"xdiv clk_out {divider_pins()} fb hi vdd 0 divider", f"cwfb fb 0 {WIRE_FB:.4g}",
            f"vreg vreg 0 {lock_volts:.6f}",
            ".meas tran iring avg i(vreg) from=10n to=100n"]
    log = simulate(setup, name, deck(setup, "stand-in check", body, f".tran 10p 110n 0 {LOCK_STEP:.3g}",
                                     save=("v(fb)", "i(vreg)"), write=(f"{name}.txt", "v(fb)"), stand_ins=fit))
    t, values = waves.read_wrdata(setup.folder / f"{name}.txt", ["fb"])
    fb = measure.crossings(t, values["fb"], setup.vdd / 2)
    falls = measure.crossings(t, values["fb"], setup.vdd / 2, edge="fall")
    high = measure.crossings(t, values["fb"], 0.8 * setup.vdd)
    low = measure.crossings(t, values["fb"], 0.2 * setup.vdd)
    if fb.size < 3:
        raise ngspice.SimulationError(f"the stand-in divider gave {fb.size} FB edges")
    return {
        "fb_period": float(np.mean(np.diff(fb))),
        "fb_width": float(np.mean(falls[falls > fb[0]][:fb.size - 1] - fb[:fb.size - 1])),
        "fb_rise": float(np.mean([high[high > edge][0] - low[low < edge][-1] for edge in fb[:-1]])),
        "current": -ngspice.printed(log, ["iring"])["iring"],
    }


def shared_calibration(setup):
    """Calibration voltages, band search and trim at N = 16 as the logic does them, from this
    corner's ring and pump runs; the presets, the measured gains and the stand-in fit."""
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=1) as pool:
        state = pool.submit(dtc_state, setup)
        result = _calibrate(setup, started)
        result.dtc = state.result()
    return result


def _calibrate(setup, started):
    vcal = calibration_voltages(setup)
    vcall, vcalm, vcalh = vcal

    def count_mid(band):
        return calibration.fb_count(ring_frequency(setup, band, vcalm), N, calibration.SEARCH_CYCLES)

    band, _ = calibration.band_search(count_mid)
    ring_runs(setup, [(band, volts) for volts in vcal])
    frequencies = [ring_frequency(setup, band, volts) for volts in vcal]
    counts = [calibration.fb_count(frequency, N, calibration.TRIM_CYCLES) for frequency in frequencies]
    ratio, slope = calibration.predicted_lock(counts)
    trim, range_bit = calibration.trim_code(slope)

    vreg = lock_voltage(setup, band, ratio * vcalm, np.gradient(frequencies, vcal)[1])
    ring_runs(setup, [(band, vreg - KVCO_SPAN), (band, vreg + KVCO_SPAN), (band, vreg, True)])
    kvco = (ring_frequency(setup, band, vreg + KVCO_SPAN) - ring_frequency(setup, band, vreg - KVCO_SPAN)) / (2 * KVCO_SPAN)
    lock = ring_run(setup, band, vreg, lock=True)
    law, law_lock, residual = fit_oscillator(setup, band, vreg)
    stand_in = {**law, **stand_in_timing(lock), "div_i_count": 0}
    check = stand_in_check(setup, stand_in, law_lock)

    result = Calibration(vcal, band, trim, range_bit, counts, frequencies, vreg, vreg, kvco, 0.0,
                         lock["current"], lock["start_current"], 0.0, stand_in, law_lock)
    offset, top_nodes = regulator_offset(setup, result, law_lock)
    result.nodesets = starting_guess(top_nodes, ring_operating_point(setup, band, vreg))
    result.regulator_offset_v = offset
    result.vctrl = vctrl = vreg - offset
    result.stand_in_vctrl = law_lock - offset
    result.fb_first = lock["fb_first"]
    icp_up, icp_dn = pump_current(setup, trim, range_bit, vctrl)
    result.icp_a = icp_up
    result.figures = {
        "vcall_v": vcall, "vcalm_v": vcalm, "vcalh_v": vcalh,
        "band": band, "trim": trim, "range": range_bit, "count_low": counts[0], "count_high": counts[2],
        "f_low_mhz": frequencies[0] / 1e6, "f_mid_mhz": frequencies[1] / 1e6, "f_high_mhz": frequencies[2] / 1e6,
        "vreg_lock_v": vreg, "vctrl_preset_v": vctrl, "regulator_offset_mv": offset * 1e3,
        "kvco_norm_at_lock_per_v": kvco / F_TARGET, "icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6,
        "ring_current_ma": lock["current"] * 1e3, "ring_start_current_ma": lock["start_current"] * 1e3,
        "lock_run_frequency_mhz": lock["frequency"] / 1e6,
        "buffer_delay_ps": lock["buffer_delay"] * 1e12, "divider_delay_ps": lock["divider_delay"] * 1e12,
        "fb_width_ps": lock["fb_width"] * 1e12, "clock_period_ps": lock["clock_period"] * 1e12,
        "fb_rise_ps": lock["fb_rise"] * 1e12, "fb_fall_ps": lock["fb_fall"] * 1e12,
        "stand_in_law_residual_pct": residual * 100,
        "stand_in_lock_offset_mv": (law_lock - vreg) * 1e3,
        "stand_in_fb_period_error_ps": (check["fb_period"] - N / F_TARGET) * 1e12,
        "stand_in_fb_width_error_ps": (check["fb_width"] - lock["fb_width"]) * 1e12,
        "stand_in_fb_rise_error_ps": (check["fb_rise"] - lock["fb_rise"]) * 1e12,
        "stand_in_current_error_pct": (check["current"] / lock["current"] - 1) * 100,
        "calibration_cpu_s": sum(usage["cpu"] for usage in setup.times.values()),
        "calibration_wall_s": time.monotonic() - started,
    }
    return result


# closed-loop runs

def reference_source(start, shifts=(), running=False):
    """REF as a piecewise-linear source from start, each (cycle, shift) moving that cycle and every
    later one by shift. The edges are 100 ps, as in the earlier pulse source. A running reference
    that starts_high starts high and falls half a period before start."""
    return lambda stop: _ref_pwl(start, shifts, stop, running and starts_high(start))


def _ref_pwl(start, shifts, stop, high=False):
    if not (np.isfinite(start) and np.isfinite(stop) and all(np.isfinite(shift) for _, shift in shifts)):
        raise ValueError(f"reference source from {start:g} to {stop:g} s is not finite")
    fall = start - T_REF / 2
    points = [f"0 {{vdd}} {fall - 100e-12:.12g} {{vdd}} {fall:.12g} 0"] if high else ["0 0"]
    cycle = 0
    while True:
        edge = start + cycle * T_REF + sum(shift for first, shift in shifts if cycle >= first)
        if edge > stop:
            break
        points += [f"{edge:.12g} 0", f"{edge + 100e-12:.12g} {{vdd}}",
                   f"{edge + T_REF / 2 - 100e-12:.12g} {{vdd}}", f"{edge + T_REF / 2:.12g} 0"]
        cycle += 1
    return "vsrc refsrc 0 pwl(" + " ".join(points) + ")"


def loop_body(calibration, source, stop, transistors, pilot, vctrl=None, release=RELEASE, first=None):
    """The top with the reference, loads, sense source and presets. In a pilot the pump's output
    goes into a source at the preset, so the run shows where FB falls without the loop acting.
    With first, the reference's first rise, the DTC starts from its state run."""
    if vctrl is None:
        vctrl = calibration.vctrl if transistors else calibration.stand_in_vctrl
    body = [source(stop), "rref refsrc ref 200", f"cload clk_out 0 {CLOCK_LOAD:.4g}",
            top(calibration.band, calibration.trim, calibration.range_bit, resetb="resetb"),
            f"vresetb resetb 0 pwl(0 0 {release:.9g} 0 {release + 50e-12:.9g} {{vdd}})"]
    if pilot:
        body += [f"vsense {SENSE} hold 0", f"vhold hold 0 {vctrl:.6f}"]
    else:
        body += [f"vsense {SENSE} vctrl 0"]
    if transistors:
        # The ring starts from its operating point with a kick, and the source on VREG carries the
        # difference between its running and its operating-point current until it runs, so the
        # regulator's slow nodes start where they stand in lock. The divider leaves reset as the
        # ring starts, so FB and the PFD start idle. The stand-in divider instead keeps counting
        # and masks FB until the first reference edge.
        start = calibration.ring_current_a - calibration.start_current_a
        body += [f"ikick 0 osc {KICK}", f"istart vreg 0 pwl(0 {start:.6g} {HANDOVER:.3g} 0)"]
        body += [f".nodeset v({name})={volts:.6g}" for name, volts in calibration.nodesets.items()
                 if first is None or not name.startswith("xtop.xdtc.")]
    if first is not None:
        body += dtc_snapshot(calibration.dtc, first)
    # the sense source is 0 V, and an initial condition on one side alone leaves the
    # operating point unsolved in the kit's compatibility mode
    body.append(f".ic v(vctrl)={vctrl:.6f}" + ("" if pilot else f" v({SENSE})={vctrl:.6f}"))
    return body


def loop_deck(setup, calibration, name, source, stop, transistors, pilot, top_path, release=RELEASE, first=None):
    if transistors:
        save = ["v(refd)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)", "i(vsense)"]
        analysis, options, stand_ins = f".tran 10p {stop:.9g} 0 {MAX_STEP:.3g}", f"{LOOP_SOLVER} {CHARGE_OPTIONS}", None
    else:
        save = ["v(refd)", "v(fb)", "v(vctrl)", "v(osc)"]
        analysis, options, stand_ins = f".tran 10p {stop:.9g} 0 {SETTLING_MAX_STEP:.3g}", LOOP_SOLVER, calibration.stand_in
    body = loop_body(calibration, source, stop, transistors, pilot, release=release, first=first)
    return deck(setup, f"{name}, closed loop", body, analysis, save=save, write=(f"{name}.txt", *save),
                options=options, stand_ins=stand_ins, top_path=top_path)


def read_loop(setup, name, transistors):
    names = ["refd", "fb", "clk_out", "vctrl", "idd", "isense"] if transistors else ["refd", "fb", "vctrl", "osc"]
    return waves.read_wrdata(setup.folder / f"{name}.txt", names)


def placement(refd, fb, first, align, period=T_REF, fold=True):
    """REF start that puts the REFD edge of cycle align on its FB edge, from a pilot run whose REF
    started at first. Returns (start, delay) with delay the REF to REFD time. With fold the start
    is moved by whole periods to lie between a quarter and one and a quarter periods."""
    ref = first + np.arange(align + 1) * period
    edges = measure.cycle_edges(ref + period / 4, period, refd)
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"the pilot run misses a REFD edge in its first {align + 1} cycles")
    delay = float(edges[align] - ref[align])
    later = fb[np.abs(fb - edges[align]) < period / 2]
    if later.size != 1:
        raise ValueError(f"the pilot run has {later.size} FB edges near REFD edge {align}")
    start = first + later[0] - edges[align]
    if fold:
        start = (start - 0.25 * period) % period + 0.25 * period
    return start, delay


def run_parallel(setup, jobs):
    """Run (name, text) decks as parallel single-thread processes."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(simulate, setup, name, text) for name, text in jobs]
        return [future.result() for future in futures]


def run_loop(setup, calibration):
    """Both settling runs and both transistor runs, after one pilot of each kind."""
    top_path = write_top(setup)
    first = PILOT_FIRST
    pilot_first, pilot_stop = transistor_pilot_span(calibration)
    run_parallel(setup, [
        ("settling_pilot", loop_deck(setup, calibration, "settling_pilot", reference_source(first),
                                     first + (SETTLING_ALIGN + 1.5) * T_REF, False, True, top_path, first - UNMASK,
                                     first)),
        ("transistor_pilot", loop_deck(setup, calibration, "transistor_pilot",
                                       reference_source(pilot_first, running=True), pilot_stop, True, True, top_path,
                                       first=pilot_first)),
    ])
    timing = pilot_timing(setup, pilot_first)
    pilot_miss = timing["transistor"][0] - pilot_first

    correction, shift = preset_correction(timing, calibration.kvco_hz_per_v)
    transistors = replace(calibration, vctrl=calibration.vctrl + correction)
    start, delay, fb = timing["settling"]
    start, count = settling_fold(start)
    timing["settling"] = (start, delay, fb)
    settling = replace(calibration, stand_in={**calibration.stand_in, "div_i_count": count})

    run_parallel(setup, [(name, loop_deck(setup, transistors if transistor else settling, name, reference_source(first, shifts, running=True),
                                          stop, transistor, False, top_path, release, first))
                         for name, (first, shifts, stop, transistor, release) in loop_runs(timing).items()])
    try:
        result = loop_figures(setup, timing)
    except LoopFailure as failure:
        failure.result.figures.update(transistor_preset_correction_mv=correction * 1e3,
                                      transistor_placement_shift_ps=shift * 1e12,
                                      transistor_pilot_fb_after_refd_ps=pilot_miss * 1e12, settling_divider_count=count)
        raise
    result.figures.update(transistor_preset_correction_mv=correction * 1e3, transistor_placement_shift_ps=shift * 1e12,
                          transistor_pilot_fb_after_refd_ps=pilot_miss * 1e12, settling_divider_count=count)
    return result


def transistor_pilot_span(calibration):
    """First REF rise and stop of the transistor pilot. The pilot starts as its pair will, with the
    reference running and REFD on the divider's first FB edge as the lock run gave it, so the DTC
    sees the same long first period in both and its first delays cancel out of the placement."""
    delay = state_delay(calibration.dtc)
    first = calibration.fb_first - delay - TRANSISTOR_ALIGN * T_REF
    return first, first + delay + (TRANSISTOR_ALIGN + 1) * T_REF + PILOT_TAIL


def pilot_timing(setup, transistor_first):
    """REF start, REF to REFD delay and FB edges of each pilot run. The transistor start is not
    folded, so that it stays on the FB edge it was placed on."""
    timing = {}
    for name, transistors, align, first in (("settling", False, SETTLING_ALIGN, PILOT_FIRST),
                                            ("transistor", True, TRANSISTOR_ALIGN, transistor_first)):
        t, values = read_loop(setup, f"{name}_pilot", transistors)
        refd = measure.crossings(t, values["refd"], setup.vdd / 2)
        fb = measure.crossings(t, values["fb"], setup.vdd / 2)
        timing[name] = placement(refd, fb, first, align, fold=not transistors) + (fb,)
    return timing


def preset_correction(timing, kvco):
    """The ring runs' VREG for 800 MHz is good to a few hundred ppm in the whole deck, so the
    transistor preset is moved by the pilot's own FB period after the aligned edge, and the
    reference start by the time that the aligned edge moves when the ring runs at F_TARGET from its
    start. Returns (change of VCTRL, change of start); the timing is updated in place and keeps the
    FB edges from the aligned one on."""
    start, delay, fb = timing["transistor"]
    aligned = int(np.argmin(np.abs(fb - (start + delay + TRANSISTOR_ALIGN * T_REF)))) if fb.size else 0
    later = fb[aligned:]
    if later.size < 2:
        raise ValueError(f"the transistor pilot gave {later.size} FB edges from its aligned one, two needed "
                         "for its frequency")
    ratio = start_frequency_ratio(later)
    shift = later[0] * (ratio - 1)
    timing["transistor"] = (start + shift, delay, later)
    return (F_TARGET - ratio * F_TARGET) / kvco, shift


def start_frequency_ratio(fb):
    """Frequency of FB edges over the target's."""
    return T_REF / float(np.mean(np.diff(measure._increasing(fb, "FB edges", 2))))


def settling_fold(start):
    """(first rise, count) that keep the settling runs' alignment with the stand-in divider's count
    started that many oscillator cycles later, the first rise inside the settling window."""
    clock = 1 / F_TARGET
    for count in range(N):
        first = (start - count * clock - SETTLING_FIRST_LOW) % T_REF + SETTLING_FIRST_LOW
        if first <= SETTLING_FIRST_HIGH:
            return first, count
    raise ValueError(f"no divider count puts the settling runs' first rise between {SETTLING_FIRST_LOW:g} "
                     f"and {SETTLING_FIRST_HIGH:g} s")


def loop_runs(timing):
    settling_start = timing["settling"][0]
    transistor_start, transistor_delay, _ = timing["transistor"]
    transistor_stop = transistor_start + transistor_delay + (TRANSISTOR_ALIGN + TRANSISTOR_CYCLES) * T_REF + TRANSISTOR_TAIL
    return {
        "settling_step": (settling_start, [(STEP_CYCLE, -STEP)], settling_start + STEP_CYCLE * T_REF + SETTLE, False,
                          settling_start - UNMASK),
        "settling_lead": (settling_start + FB_LEAD, [], settling_start + SETTLING_ALIGN * T_REF + LEAD_SETTLE, False,
                          settling_start - UNMASK),
        "transistor_ahead": (transistor_start - TRANSISTOR_OFFSET, [], transistor_stop, True, RELEASE),
        "transistor_behind": (transistor_start + TRANSISTOR_OFFSET, [], transistor_stop, True, RELEASE),
    }


def loop_figures(setup, timing):
    """Figures of the four runs from their records."""
    settling_start, settling_delay, settling_fb = timing["settling"]
    transistor_start, transistor_delay, transistor_fb = timing["transistor"]
    figures, failures = {}, []
    step, step_record = settling_figures(setup, *read_loop(setup, "settling_step", False),
                                         settling_start + settling_delay, failures)
    lead_figures = lead_figures_of(setup, *read_loop(setup, "settling_lead", False), failures)
    figures.update(step)
    figures.update(lead_figures)
    figures["lock_error_ps"] = max(step["step_lock_error_ps"], lead_figures["lead_lock_error_ps"])
    # the filter's zero leaves a tail of about 0.57 us, so only the step run, started in lock and
    # 2.5 us past a 1 ns step, is settled to a picosecond or two at its end; the lead run still
    # falls by about 0.2 ps a cycle there
    figures["spe_ps"] = step["step_spe_ps"]

    centers = transistor_start + transistor_delay + np.arange(TRANSISTOR_ALIGN, TRANSISTOR_ALIGN + TRANSISTOR_CYCLES) * T_REF
    ahead = read_loop(setup, "transistor_ahead", True)
    behind = read_loop(setup, "transistor_behind", True)
    pair = []
    figures.update(transistor_figures(setup, ahead, behind, centers - TRANSISTOR_OFFSET, centers + TRANSISTOR_OFFSET, pair))
    if pair:
        # a pair that judges too few cycles says nothing of the sign, so that figure is withheld and
        # its row fails; the count and the settling runs' figures stand
        del figures["transistor_sign_errors"]
        print("transistor_sign_errors withheld: " + "; ".join(pair), file=sys.stderr)
    # the stand-in's FB can rise where its mask lifts, before the pilot's first REF edge
    for name, edges in (("settling", settling_fb[settling_fb > PILOT_FIRST]), ("transistor", transistor_fb)):
        figures[f"{name}_start_frequency_error_ppm"] = (start_frequency_ratio(edges) - 1) * 1e6

    for name in ("settling_pilot", "transistor_pilot", "settling_step", "settling_lead", "transistor_ahead", "transistor_behind"):
        if name in setup.times:
            figures[f"{name}_cpu_s"] = setup.times[name]["cpu"]
            figures[f"{name}_wall_s"] = setup.times[name]["wall"]
    result = LoopResult(figures, step_record)
    if failures:
        raise LoopFailure(failures, result)
    return result


def settling_figures(setup, t, values, first_refd, failures):
    """Step run: the phase error before the step, then its largest departure from that after the
    step, the settling time to 100 ps, and the lock error and static phase error at the end."""
    level = setup.vdd / 2
    refd = measure.crossings(t, values["refd"], level)
    times, errors = measure.phase_errors(refd, measure.crossings(t, values["fb"], level))
    step_cycle = int(np.argmin(np.abs(times - (first_refd + STEP_CYCLE * T_REF - STEP))))
    before = errors[(times > first_refd + (SETTLING_ALIGN - 0.5) * T_REF) & (np.arange(times.size) < step_cycle)]
    if before.size < 3:
        raise ValueError(f"the step run holds {before.size} settled cycles before the step")
    settled = float(np.mean(before))
    after_times, after = times[step_cycle:] - times[step_cycle], errors[step_cycle:]
    figures = {
        "step_ps": (after[0] - settled) * 1e12,
        "pre_step_phase_ps": settled * 1e12,
        "pre_step_peak_ps": float(np.max(np.abs(before - settled))) * 1e12,
        "excursion_ps": float(np.max(np.abs(after - settled))) * 1e12,
        "step_lock_error_ps": measure.lock_error(after) * 1e12,
        "step_spe_ps": measure.static_phase_error(after) * 1e12,
        "vctrl_lock_v": float(np.interp(times[-1], t, values["vctrl"])),
        "f_end_mhz": float(np.interp(times[-1], t, values["osc"])) * 1e3,
    }
    figures.update(end_edges(setup, t, values))
    try:
        figures["settle_us"] = measure.settling_time(after_times, after, TOLERANCE) * 1e6
    except ValueError as problem:
        failures.append(f"step run: {problem}")
    # the step as REFD saw it carries the DTC's cycle-to-cycle spread, so a later cycle is judged
    # against the step cycle itself
    if figures["excursion_ps"] > max(figures["step_ps"], STEP * 1e12) + 0.5:
        failures.append(f"step run: the phase error went {figures['excursion_ps']:.1f} ps from its settled value, "
                        f"past the {figures['step_ps']:.1f} ps step")
    return figures, (after_times, after)


def end_edges(setup, t, values, cycles=END_CYCLES):
    """REFD's and FB's 10-90% rise and the phase error read at 30, 50 and 70% of VDD, over the
    run's last cycles. The phase error differs between levels when the two edges differ."""
    low, high = EDGE_LEVELS
    figures = {f"step_end_{name}_rise_ps": measure.transition_mean(t, values[name] / setup.vdd, low, high,
                                                                    "rise", cycles) * 1e12
               for name in ("refd", "fb")}
    for fraction in PHASE_LEVELS:
        level = fraction * setup.vdd
        _, errors = measure.phase_errors(measure.crossings(t, values["refd"], level),
                                         measure.crossings(t, values["fb"], level))
        figures[f"step_end_phase_at_{round(fraction * 100)}pct_ps"] = measure.static_phase_error(errors, cycles) * 1e12
    return figures


def own_start_frequency_error(fb, first_center):
    """Frequency error in ppm of a run's first FB edges, from its first cycle's window on."""
    fb = np.asarray(fb, dtype=float)
    return (start_frequency_ratio(fb[fb >= first_center - T_REF / 2][:START_EDGES]) - 1) * 1e6


def lead_figures_of(setup, t, values, failures):
    level = setup.vdd / 2
    times, errors = measure.phase_errors(measure.crossings(t, values["refd"], level),
                                         measure.crossings(t, values["fb"], level))
    figures = {
        "lead_start_ps": errors[0] * 1e12,
        "lead_lock_error_ps": measure.lock_error(errors) * 1e12,
        "lead_spe_ps": measure.static_phase_error(errors) * 1e12,
    }
    try:
        figures["lead_settle_us"] = (measure.settling_time(times, errors, TOLERANCE) - times[0]) * 1e6
    except ValueError as problem:
        failures.append(f"lead run: {problem}")
    return figures


def transistor_figures(setup, ahead, behind, centers_ahead, centers_behind, failures):
    """Count, sign and peak error over the ten cycles of the two transistor runs, with power and
    spur."""
    level = setup.vdd / 2
    records = []
    for (t, values), centers in ((ahead, centers_ahead), (behind, centers_behind)):
        edges = {name: measure.crossings(t, values[name], level) for name in ("refd", "fb", "clk_out")}
        errors, good = measure.reference_cycles(centers, T_REF, edges["refd"], edges["fb"], edges["clk_out"], N)
        charge = measure.window_charge(t, values["isense"], centers, T_REF)
        window = (centers[0] - T_REF / 2, centers[-1] + T_REF / 2)
        power = measure.average_power(t, -values["idd"], setup.vdd, *window)
        clock = edges["clk_out"][(edges["clk_out"] >= window[0]) & (edges["clk_out"] <= window[1])]
        spur = measure.spur_dbc(clock, F_REF) if clock.size > 3 else float("inf")
        records.append((errors, good, charge, power, spur, edges["fb"]))
    (errors_a, good_a, charge_a, power_a, spur_a, fb_a), (errors_b, good_b, charge_b, power_b, spur_b, fb_b) = records
    wrong, judged = measure.sign_judgement(np.where(good_a, errors_a, np.nan), charge_a,
                                           np.where(good_b, errors_b, np.nan), charge_b, JUDGE_BAND)
    figures = {
        "transistor_count_errors": int(np.count_nonzero(~good_a) + np.count_nonzero(~good_b)),
        "transistor_sign_errors": wrong,
        "transistor_judged_cycles": judged,
        "transistor_ahead_first_ps": float(errors_a[0]) * 1e12,
        "transistor_behind_first_ps": float(errors_b[0]) * 1e12,
        "transistor_midpoint_first_ps": float(errors_a[0] + errors_b[0]) / 2 * 1e12,
        "transistor_difference_last_ps": float(errors_a[-1] - errors_b[-1]) * 1e12,
        "power_mw": (power_a + power_b) / 2 * 1e3,
        "ref_spur_dbc": max(spur_a, spur_b),
    }
    if judged < JUDGED_MIN:
        failures.append(f"transistor runs: {judged} judged cycles, {JUDGED_MIN} needed")
    # the pilot's start frequency error stands for both runs, and each run's own is printed beside it
    for name, fb, centers in (("ahead", fb_a, centers_ahead), ("behind", fb_b, centers_behind)):
        try:
            figures[f"transistor_{name}_own_start_frequency_error_ppm"] = own_start_frequency_error(fb, centers[0])
        except ValueError as problem:
            failures.append(f"transistor {name} run: no start frequency, {problem}")
    for name, errors in (("ahead", errors_a), ("behind", errors_b)):
        try:
            peak = measure.peak_error(errors)
        except ValueError as problem:
            failures.append(f"transistor {name} run: no peak error, {problem}")
            continue
        figures[f"transistor_{name}_peak_ps"] = peak * 1e12
        if peak > PEAK_LIMIT:
            failures.append(f"transistor {name} run: peak phase error {peak * 1e12:.1f} ps, past the "
                            f"{PEAK_LIMIT * 1e12:.0f} ps of lock")
    return figures


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def signoff_setup():
    folder = Path(os.environ["SIGNOFF_DIR"])
    return Setup(folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--calibration-only", action="store_true", help="stop after the shared calibration")
    args = parser.parse_args(argv)
    setup = signoff_setup()
    started = time.monotonic()
    calibrated = shared_calibration(setup)
    report(calibrated.figures)
    if args.calibration_only:
        return 0
    try:
        result = run_loop(setup, calibrated)
    except LoopFailure as failure:
        report(failure.result.figures)
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    report(result.figures)
    report({"bench_wall_s": time.monotonic() - started})
    return 0
