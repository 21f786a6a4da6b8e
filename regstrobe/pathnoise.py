"""Time noise of the reference path's edges (DTC, PFD, divider), from .noise at their switching points."""

from dataclasses import dataclass, field

import numpy as np
from scipy import constants, special

from . import ngspice
from .decks import bits, deck, levels, read_raw

NOISE_POINTS = "dec 5 1e3 1e10"
CAPACITANCE_HZ = 1e6
TRIP_SWEEP = (0.3, 1.5, 0.005)
GATE_SWEEP = (0.3, 1.4, 0.005)
WIRE_REFD = 8e-15
WIRE_FB = 12e-15
WIRE_PUMP_INPUT = 4e-15
BAND_HZ = (10e3, 25e6)
LEAK_OHMS = 1e10

# switching points, each an instance of the block with its inputs after the edge: the node that
# switches is held at mid-rail, and the nodes named with it are forced to the levels they have then.
# Dynamic nodes and keeper gates are forced too, because a dc solution would leave them anywhere.
# The DTC's logic nodes share the ramp's two instances and a third.
DTC_POINTS = [
    ("dtc", "in_b falls", "in_b", "xcomp"),
    ("dtc", "OUT rises", "OUT", "xramp"),
    ("dtc", "run rises", "run", "xdtclogic"),
    ("dtc", "fire_b falls", "fire_b", "xdtclogic"),
]
PFD_POINTS = [
    ("pfd", "input falls", ("u_in", "d_in"), {"rst": "lo"}),
    ("pfd", "clock rises", ("u_ck", "d_ck"), {"u_in": "lo", "d_in": "lo", "rst": "lo"}),
    ("pfd", "y falls", ("u_y", "d_y"), {"u_ck": "hi", "d_ck": "hi", "u_x": "hi", "d_x": "hi", "u_a": "lo",
                                        "d_a": "lo", "rst": "lo"}),
    ("pfd", "t falls", ("u_t", "d_t"), {"u_y": "lo", "d_y": "lo", "rst": "lo"}),
    ("pfd", "output rises", ("UP", "DN"), {"u_t": "lo", "d_t": "lo", "rst": "lo"}),
    ("pfd", "x falls at reset", ("u_x", "d_x"), {"u_ck": "hi", "d_ck": "hi", "rst": "hi"}),
    ("pfd", "y rises at reset", ("u_y", "d_y"), {"u_x": "lo", "d_x": "lo", "u_ck": "hi", "d_ck": "hi", "u_a": "hi",
                                                 "d_a": "hi", "rst": "hi"}),
    ("pfd", "t rises at reset", ("u_t", "d_t"), {"u_y": "hi", "d_y": "hi", "rst": "hi"}),
    ("pfd", "output falls at reset", ("UP", "DN"), {"u_t": "hi", "d_t": "hi", "rst": "hi"}),
]
DIVIDER_POINTS = [
    ("divider", "c0_se falls", "c0_se", {"x0b_y": "hi", "c0_e": "lo"}),
    ("divider", "c0_e rises", "c0_e", {"c0_se": "lo"}),
    ("divider", "fbn falls", "fbn", {"c0_e": "hi"}),
    ("divider", "FB rises", "FB", {"fbn": "lo"}),
]
LOADED = {"dtc": "OUT", "pfd": "UP", "divider": "FB"}
PORTS = {"dtc": {"OUT": "out"}, "pfd": {"UP": "up", "DN": "dn"}, "divider": {"FB": "fb"}}


@dataclass
class Edge:
    """One edge's time noise: density(offsets) is its one-sided density in s^2/Hz, sampled once a
    reference period."""

    block: str
    name: str
    density: object
    details: dict = field(default_factory=dict)


def _table(frequency_hz, density, name):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(np.real(density), dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.size < 4 or density.shape != frequency_hz.shape:
        raise ValueError(f"{name}: at least four frequencies, each with a density, are needed")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(density))):
        raise ValueError(f"{name}: the noise table holds NaN or inf")
    if frequency_hz[0] <= 0 or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError(f"{name}: frequencies must be positive and increasing")
    if np.any(density < 0):
        raise ValueError(f"{name}: a noise density is negative")
    return frequency_hz, density


def _window(frequency_hz, window_s):
    """|H|^2 of an integral over window_s, (sin(pi f T) / (pi f))^2."""
    return (window_s * np.sinc(frequency_hz * window_s)) ** 2


def sampled_density(offsets, frequency_hz, density, f_ref, window_s=0.0, name="edge"):
    """One-sided density at offsets below f_ref / 2 of a sequence that samples, once a reference
    period, a process of one-sided density `density` on frequency_hz, integrated over window_s first
    when window_s is given. Every alias is folded in. Past the table's last frequency the density
    is held there, and an unwindowed one falls as 1/f^2 from there."""
    frequency_hz, density = _table(frequency_hz, density, name)
    offsets = np.asarray(offsets, dtype=float)
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"{name}: the reference frequency must be positive, got {f_ref}")
    if not (np.isfinite(window_s) and 0 <= window_s < 1 / f_ref):
        raise ValueError(f"{name}: the window must lie within one reference period, got {window_s:g} s")
    if offsets.size == 0 or not np.all(np.isfinite(offsets)) or offsets.min() < frequency_hz[0] or offsets.max() > f_ref / 2 * (1 + 1e-9):
        raise ValueError(f"{name}: offsets must lie from {frequency_hz[0]:g} Hz to half the reference frequency")
    log_f, log_d = np.log(frequency_hz), np.log(density + 1e-300)
    last = frequency_hz[-1]

    def at(f):
        inside = np.exp(np.interp(np.log(f), log_f, log_d))
        return inside * _window(f, window_s) if window_s > 0 else inside

    count = int((last - f_ref / 2) // f_ref)
    m = np.arange(1, count + 1)[:, None]
    total = at(offsets) + (at(m * f_ref + offsets) + at(m * f_ref - offsets)).sum(axis=0)
    # the aliases past the table, each side an integral over frequency divided by f_ref: the
    # density held at its last value under a window, and falling as 1/f^2 without one
    edge = (count + 0.5) * f_ref
    if window_s > 0:
        a = np.pi * window_s
        tail = density[-1] * (np.sin(a * edge) ** 2 / edge + a * (np.pi / 2 - special.sici(2 * a * edge)[0])) / np.pi**2
    else:
        tail = density[-1] * last**2 / edge
    return total + 2 * tail / f_ref


def charged_edge(block, name, frequency_hz, current_density, current_a, capacitance_f, swing_v, f_ref):
    """A node that a current charges through swing_v to its switching level: the noise current at
    the switching point, integrated over the time the charge takes, over the current."""
    values = {"current": current_a, "capacitance": capacitance_f, "swing": swing_v}
    if not all(np.isfinite(value) for value in values.values()) or current_a == 0 or capacitance_f <= 0 or swing_v <= 0:
        raise ValueError(f"{block} {name}: bad switching point {values}")
    current = abs(current_a)
    window = capacitance_f * swing_v / current
    if window >= 1 / f_ref:
        raise ValueError(f"{block} {name}: the node takes {window * 1e9:.3g} ns to switch, over a reference period")
    frequency_hz, relative = _table(frequency_hz, np.real(current_density) / current**2, f"{block} {name}")
    return Edge(block, name, lambda offsets: sampled_density(offsets, frequency_hz, relative, f_ref, window, name),
                {"current_a": current, "capacitance_f": capacitance_f, "window_s": window})


def threshold_edge(block, name, frequency_hz, voltage_density, slope_v_per_s, f_ref):
    """A node whose own noise at its switching point moves the crossing by v / slope."""
    if not (np.isfinite(slope_v_per_s) and slope_v_per_s != 0):
        raise ValueError(f"{block} {name}: the slope must be finite and not zero, got {slope_v_per_s}")
    frequency_hz, timed = _table(frequency_hz, np.real(voltage_density) / slope_v_per_s**2, f"{block} {name}")
    return Edge(block, name, lambda offsets: sampled_density(offsets, frequency_hz, timed, f_ref, name=name),
                {"slope_v_per_s": abs(slope_v_per_s)})


def white_edge(block, name, sigma_s, f_ref):
    """An edge whose error is new every period, sigma_s rms."""
    if not (np.isfinite(sigma_s) and sigma_s >= 0):
        raise ValueError(f"{block} {name}: sigma must be finite and not negative, got {sigma_s}")

    def density(offsets):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size == 0 or not np.all(np.isfinite(offsets)) or offsets.min() <= 0 or offsets.max() > f_ref / 2 * (1 + 1e-9):
            raise ValueError(f"{name}: offsets must lie above zero and up to half the reference frequency")
        return np.full(offsets.shape, 2 * sigma_s**2 / f_ref)

    return Edge(block, name, density, {"sigma_s": sigma_s})


def band_sigma(edge, band=BAND_HZ, points=400):
    """RMS of an edge's time error over the band, seconds."""
    offsets = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    return float(np.sqrt(np.trapezoid(edge.density(offsets), offsets)))


def block_density(edges, block):
    chosen = [edge for edge in edges if edge.block == block]
    if not chosen:
        raise ValueError(f"no edge of the {block} was measured")
    return lambda offsets: sum(edge.density(offsets) for edge in chosen)


def gate_for_current(gate_v, current_a, target_a):
    """Gate voltage at which a swept current reaches the target; the sweep must rise through it.
    The current keeps its sign, because junction leakage at the bottom of a hot sweep flows the
    other way."""
    gate_v = np.asarray(gate_v, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    if gate_v.size < 2 or current_a.shape != gate_v.shape or not np.all(np.isfinite(current_a)):
        raise ValueError("the gate sweep is empty or not finite")
    if not (np.isfinite(target_a) and target_a > 0):
        raise ValueError(f"the target current must be positive, got {target_a}")
    if np.any(np.diff(gate_v) <= 0) or np.any(np.diff(current_a) < -1e-3 * target_a):
        raise ValueError("the swept current must not fall as the gate rises")
    if not current_a[0] < target_a < current_a[-1]:
        raise ValueError(f"the sweep reaches {current_a[0]:.3g} to {current_a[-1]:.3g} A, not {target_a:.3g} A")
    return float(np.interp(target_a, current_a, gate_v))


# decks

def _level(level, vdd):
    return {"hi": vdd, "lo": 0.0, "mid": vdd / 2}[level] if isinstance(level, str) else float(level)


def _net(instance, block, node):
    port = PORTS[block].get(node)
    return f"{instance}_{port}" if port else f"{instance}.{node}"


def _detector_load(instance, net, wire, refd):
    """The PFD that a REFD or FB edge drives, with the wire on that net. Its input stage is held
    at its level before the edge: with its input at mid-rail the PFD behind it has no single dc
    state, and at ff_1v89_105 every analysis's operating point then fell back on a transient of a
    minute or more."""
    inputs, stage = (f"{net} 0", "u_in") if refd else (f"0 {net}", "d_in")
    load = f"{instance}p"
    return [f"c{instance}w {net} 0 {wire:.3g}",
            f"{load} {inputs} {instance}_pu {instance}_pub {instance}_pd {instance}_pdb {instance}_pok vdd 0 pfd",
            f"v{load}in {load}.{stage} 0 {{vdd}}"]


def _instance(block, instance, pump_code, dtc_load, loaded):
    """The block with its inputs just after the edge; with loaded, its real neighbours' load on its
    output, which only a held output needs."""
    if block == "dtc":
        lines = [f"{instance} hi {instance}_out {levels(bits(0, 7))} {levels(bits(dtc_load, 4))} ibdtc vdd 0 dtc"]
        if loaded:
            lines += _detector_load(instance, f"{instance}_out", WIRE_REFD, refd=True)
        return lines
    if block == "pfd":
        lines = [f"{instance} hi hi {instance}_up {instance}_upb {instance}_dn {instance}_dnb {instance}_ok vdd 0 pfd"]
        if not loaded:
            return lines
        for net in ("up", "upb", "dn", "dnb"):
            lines.append(f"c{instance}{net} {instance}_{net} 0 {WIRE_PUMP_INPUT:.3g}")
        lines.append(f"{instance}c {instance}_up {instance}_upb {instance}_dn {instance}_dnb {pump_code} hi ibcp vcalm "
                     f"{instance}_vout vdd 0 chargepump")
        lines.append(f"v{instance}o {instance}_vout vctrl 0")
        return lines
    if block == "divider":
        lines = [f"{instance} hi 0 0 0 0 hi {instance}_fb hi vdd 0 divider"]
        if loaded:
            lines += _detector_load(instance, f"{instance}_fb", WIRE_FB, refd=False)
        return lines
    raise ValueError(f"unknown block {block}")


def bias_decks(vdd, dtc_load):
    """Body and control of the three runs that find the DTC's threshold and the gate that its
    reference loop settles to, by name: the reference and the sense capacitance, the ramp swept
    with the run switch on, and the gate swept with the sense node and a sense capacitor held at
    the middle of their swing."""
    middle = 2 * vdd / 3
    # alive held high: with the reference running the start-up preset is off, and in a dc solution
    # it would tie the gate to the sense node; the leak gives the preset's idle nets a dc level,
    # without which every sweep point at tt_1v80_27 needed gmin stepping
    bias = ["xbias hi ibcp ibldo ibdtc vdd 0 bias"]
    trip = [f"xtrip hi trip_out {levels(bits(0, 7))} {levels(bits(dtc_load, 4))} ibdtc vdd 0 dtc", "vtrip xtrip.ramp 0 0.9",
            "vtriprun xtrip.run 0 {vdd}", "vtripalive xtrip.alive 0 {vdd}"]
    gate = [f"xgate hi gate_out {levels(bits(0, 7))} {levels(bits(dtc_load, 4))} ibdtc vdd 0 dtc", f"vgate xgate.gate 0 {middle:.6f}",
            "vgaterun xgate.run 0 {vdd}", "vgatefire xgate.fire 0 0", "vgatealive xgate.alive 0 {vdd}",
            f"vgateramp xgate.ramp 0 {vdd / 2:.6f}", f"vsense xgate.sense 0 {middle:.6f}",
            f"vsc xgate.sc1 0 {middle:.6f} ac 1"]
    leak = [f".options rshunt={LEAK_OHMS:g}"]

    # each sweep has a deck with its own instance alone, because with both instances every sweep
    # point solves both and a sweep takes about three times as long; the gate lines carry no dc
    # current, so the other instance does not move a swept point. The reference deck keeps both
    # instances on IBDTC, because the sense capacitance reads 0.16% lower with one of them alone
    # (see the note on the model bench's time).
    return {
        "pathnoise_bias": ("dtc reference and sense capacitance", bias + trip + gate + leak,
                           ["op", "let reference = v(xgate.vref)", "print reference",
                            f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                            f"let sense_cap = abs(imag(i(vsc))) / (2 * pi * {CAPACITANCE_HZ:g})", "print sense_cap"]),
        "pathnoise_trip": ("dtc threshold", bias + trip + leak,
                           ["dc vtrip {:g} {:g} {:g}".format(*TRIP_SWEEP),
                            f"meas dc trip when v(xtrip.fire)={vdd / 2:.6f}"]),
        "pathnoise_gate": ("dtc reference gate", bias + gate + leak,
                           ["dc vgate {:g} {:g} {:g}".format(*GATE_SWEEP), "wrdata pathnoise_gate.txt i(vsense)"]),
    }


class Point:
    """One instance at its switching point: its deck lines, held sources and noise runs."""

    def __init__(self, name, block, vdd):
        self.name, self.block, self.vdd = name, block, vdd
        self.body, self.holds, self.runs = [], [], []
        self.needs_bias = block == "dtc"

    def hold(self, label, net, level, sensed=True):
        self.body.append(f"vh{label} {net} 0 {_level(level, self.vdd):.6f} ac 1")
        if sensed:
            self.body.append(f"hh{label} sh{label} 0 vh{label} 1")
        self.holds.append(label)

    def force(self, forced):
        for node, level in forced.items():
            self.body.append(f"vf{node.lower()} {_net(self.name, self.block, node)} 0 {_level(level, self.vdd):.6f}")

    def measure(self, label, name, kind="current", node=None):
        self.runs.append({"block": self.block, "name": name, "hold": label, "kind": kind, "node": node})

    def control(self):
        lines = ["op"]
        for label in self.holds:
            lines += [f"let current_{label} = i(vh{label})", f"print current_{label}"]
        lines.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
        for label in self.holds:
            lines += [f"let cap_{label} = abs(imag(i(vh{label}))) / (2 * pi * {CAPACITANCE_HZ:g})", f"print cap_{label}"]
        for run in self.runs:
            if run["kind"] == "voltage":
                lines += [f"let gain_{run['hold']} = abs(v({run['node']}))", f"print gain_{run['hold']}"]
        for index, run in enumerate(self.runs):
            output = f"v({run['node']})" if run["kind"] == "voltage" else f"v(sh{run['hold']})"
            run["raw"] = f"pathnoise_{self.name}_{index}.raw"
            lines += [f"noise {output} vh{run['hold']} {NOISE_POINTS}", f"setplot noise{2 * index + 1}",
                      f"write {run['raw']} onoise_spectrum"]
        return lines


def points(vdd, pump_code, dtc_load, trip_v, gate_v):
    """Every switching point, one instance each, so that each deck stays small: ngspice's
    subcircuit expansion grows faster than the count of instances."""
    found = []

    # the ramp at the threshold, the run switch on and the output not yet fired
    ramp = Point("xramp", "dtc", vdd)
    ramp.body += _instance("dtc", ramp.name, pump_code, dtc_load, True)
    ramp.force({"run": "hi", "fire": "lo", "fire_b": "lo", "gate": gate_v, "alive": "hi"})
    ramp.hold("ramp", "xramp.ramp", trip_v)
    ramp.hold("vcap", "xramp.vcap", "hi", sensed=False)
    ramp.measure("ramp", "ramp")

    # the threshold inverter with its input at its own trip
    comp = Point("xcomp", "dtc", vdd)
    comp.body += _instance("dtc", comp.name, pump_code, dtc_load, False)
    comp.force({"run": "hi", "alive": "hi"})
    comp.hold("comp", "xcomp.ramp", trip_v, sensed=False)
    comp.measure("comp", "threshold", "voltage", "xcomp.fire")

    logic = Point("xdtclogic", "dtc", vdd)
    logic.body += _instance("dtc", logic.name, pump_code, dtc_load, False)
    logic.force({"in_b": "lo", "fired": "lo", "fire": "hi", "alive": "hi"})
    found += [ramp, comp, logic]
    shared = {point.name: point for point in found}
    for _, name, node, instance in DTC_POINTS:
        label = f"{instance}_{node.lower()}"
        shared[instance].hold(label, _net(instance, "dtc", node), "mid")
        shared[instance].measure(label, name)

    for block, table in (("pfd", PFD_POINTS), ("divider", DIVIDER_POINTS)):
        for index, (_, name, held, forced) in enumerate(table):
            point = Point(f"x{block[:3]}{index}", block, vdd)
            nodes = (held,) if isinstance(held, str) else held
            loaded = LOADED[block] in nodes
            point.needs_bias = loaded and block == "pfd"
            point.body += _instance(block, point.name, pump_code, dtc_load, loaded)
            point.force(forced)
            for node in nodes:
                label = f"{point.name}_{node.lower()}"
                point.hold(label, _net(point.name, block, node), "mid")
                side = {"u": "UP side ", "d": "DN side "}.get(node[0].lower(), "") if block == "pfd" else ""
                point.measure(label, f"{side}{name}")
            found.append(point)
    for point in found:
        # a leak from every node gives the dynamic nodes that no source holds a dc level
        point.body.append(f".options rshunt={LEAK_OHMS:g}")
    return found


def measure(bench, lock, f_ref, dtc_load):
    """Every edge of the reference path at this corner: the DTC's threshold and reference gate
    first, then .noise at each switching point. lock holds the N = 16 picks."""
    setup, vdd = bench.setup, bench.setup.vdd
    logs = {name: bench.run(name, deck(setup, title, body, control))
            for name, (title, body, control) in bias_decks(vdd, dtc_load).items()}
    found = ngspice.printed(logs["pathnoise_bias"], ["reference", "sense_cap"]) | ngspice.printed(logs["pathnoise_trip"], ["trip"])
    sweep = np.loadtxt(bench.folder / "pathnoise_gate.txt", ndmin=2)
    if sweep.shape[1] < 2:
        raise ValueError("the gate sweep wrote no current")
    # the reference loop drains each sense capacitor from VDD to its reference once a period
    target = (vdd - found["reference"]) * found["sense_cap"] * f_ref
    gate = gate_for_current(sweep[:, 0], -sweep[:, 1], target)
    trip = found["trip"]

    code = f"{levels(bits(lock['trim'], 5))} {levels([lock['range']])}"
    # the DTC needs only its bias line, the pump its unit from the calibration voltage too
    bias = {"dtc": ["xbias hi ibcp ibldo ibdtc vdd 0 bias"],
            "pfd": ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
                    f"vctrl vctrl 0 {lock['vreg']:.6f}"]}
    runs, currents, caps, gains, spectra = [], {}, {}, {}, {}
    for point in points(vdd, code, dtc_load, trip, gate):
        control = point.control()
        log = bench.run(f"pathnoise_{point.name}", deck(setup, f"{point.block} switching point {point.name}",
                                                         (bias[point.block] if point.needs_bias else []) + point.body,
                                                         control))
        currents.update(ngspice.printed(log, [f"current_{label}" for label in point.holds]))
        caps.update(ngspice.printed(log, [f"cap_{label}" for label in point.holds]))
        gains.update(ngspice.printed(log, [f"gain_{run['hold']}" for run in point.runs if run["kind"] == "voltage"]))
        for run in point.runs:
            vectors = read_raw(bench.folder / run["raw"])
            spectra[run["hold"]] = (np.real(vectors["frequency"]), np.real(vectors["onoise_spectrum"]))
        runs += point.runs
    gain = gains["gain_comp"]

    ramp_current, ramp_cap = abs(currents["current_ramp"]), caps["cap_ramp"]
    if ramp_current <= 0 or ramp_cap <= 0:
        raise ValueError(f"the DTC's ramp draws {ramp_current:g} A into {ramp_cap:g} F at its threshold")
    slope = ramp_current / ramp_cap
    kelvin = bench.temperature + constants.zero_Celsius
    start = np.sqrt(constants.k * kelvin * (1 / ramp_cap + 1 / caps["cap_vcap"])) / slope
    # the ramp is taken from VDD, a little above the start of code 127, so its window is a bound
    edges = [charged_edge("dtc", "ramp", *spectra["ramp"], ramp_current, ramp_cap, vdd - trip, f_ref),
             threshold_edge("dtc", "threshold", *spectra["comp"], gain * slope, f_ref),
             white_edge("dtc", "ramp start", start, f_ref)]
    for run in runs:
        if run["hold"] in ("ramp", "comp"):
            continue
        edges.append(charged_edge(run["block"], run["name"], *spectra[run["hold"]], currents[f"current_{run['hold']}"],
                                  caps[f"cap_{run['hold']}"], vdd / 2, f_ref))
    figures = {"dtc_trip_v": trip, "dtc_gate_v": gate, "dtc_sense_cap_ff": found["sense_cap"] * 1e15,
               "dtc_ramp_current_ua": ramp_current * 1e6, "dtc_ramp_cap_ff": ramp_cap * 1e15,
               "dtc_ramp_slope_mv_per_ns": slope * 1e-6, "dtc_ramp_window_ns": edges[0].details["window_s"] * 1e9,
               "dtc_threshold_gain": gain}
    return edges, figures
