"""Phase noise of the free-running ring from its impulse sensitivity function.

The method is the linear time-variant phase noise theory of Hajimiri and Lee, as given in the
usual textbooks. ngspice has no periodic noise analysis and its devices are silent in transient,
so every figure here is an estimate built from simulated sensitivities and device noise.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, ngspice, waves

NODES = ("n1", "n2", "osc")
KICKS_PER_NODE = 16
SPACING_CYCLES = 2
KICK_FRACTION = 0.02
KICK_RISE = 5e-12
KICK_WIDTH = 10e-12
FIRST_KICK = 14e-9
PERIOD_START = 8e-9
PERIOD_EDGES = 4
MAX_STEP = 2.5e-12
WIRE_OSC = 10e-15
CLOCK_LOAD = 230e-15
NOISE_POINTS = "dec 2 1e3 1e9"
FLICKER_FIT = (1e3, 1e8)
RAILS = {"vss": "0", "vreg": "vreg"}
SETTLED = 0.75


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: str


@dataclass
class Share:
    """One source group's part of S_phi: white / f^2 + flicker / f^(2 + exponent)."""
    white: float
    flicker: float
    exponent: float

    def __call__(self, offsets):
        offsets = _offsets(offsets)
        return self.white / offsets**2 + self.flicker / offsets ** (2 + self.exponent)


@dataclass
class RingNoise:
    frequency_hz: float
    qmax: float
    isf: dict
    shares: dict
    band: int = 0
    vreg: float = 0.0
    kick_charge: float = 0.0
    details: dict = field(default_factory=dict)

    @property
    def isf_rms(self):
        return float(np.sqrt(np.mean([_cycle_mean(phases, gamma**2) for phases, gamma in self.isf.values()])))

    @property
    def isf_dc(self):
        return float(np.mean([_cycle_mean(phases, gamma) for phases, gamma in self.isf.values()]))

    def node_isf(self, node):
        phases, gamma = self.isf[node]
        return float(np.sqrt(_cycle_mean(phases, gamma**2))), float(_cycle_mean(phases, gamma))

    def s_phi(self, offsets):
        """Single-sided output phase noise of the free-running ring, rad^2/Hz."""
        return sum(share(offsets) for share in self.shares.values())

    def white(self, offsets):
        offsets = _offsets(offsets)
        return sum(share.white for share in self.shares.values()) / offsets**2

    def flicker(self, offsets):
        offsets = _offsets(offsets)
        return sum(share.flicker / offsets ** (2 + share.exponent) for share in self.shares.values())

    def flicker_corner_hz(self, low=1e2, high=1e10):
        """Offset at which the flicker part equals the white part."""
        offsets = np.logspace(np.log10(low), np.log10(high), 2001)
        ratio = np.log(self.flicker(offsets) / self.white(offsets))
        crossing = np.flatnonzero((ratio[:-1] > 0) & (ratio[1:] <= 0))
        if crossing.size != 1:
            raise ValueError(f"no single flicker corner between {low:g} and {high:g} Hz")
        index = crossing[0]
        fraction = ratio[index] / (ratio[index] - ratio[index + 1])
        return float(np.exp(np.log(offsets[index]) + fraction * np.log(offsets[index + 1] / offsets[index])))


def _offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise ValueError("offsets must be positive and finite")
    return offsets


def _times(values, name, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name}: at least {minimum} times needed")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must be finite and increasing")
    return values


def _cycle_mean(phases, values):
    """Mean over the cycle of samples spread unevenly over phase, each weighted by half the gaps
    to its neighbours."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or values.shape[0] != phases.size:
        raise ValueError(f"{phases.size} phases for {values.shape[0]} samples")
    if np.any((phases < 0) | (phases >= 1)) or np.unique(phases).size != phases.size:
        raise ValueError("phases must be distinct and within one cycle")
    order = np.argsort(phases)
    gaps = np.diff(np.concatenate([phases[order], [phases[order][0] + 1]]))
    weights = np.empty_like(phases)
    weights[order] = 0.5 * (gaps + np.roll(gaps, 1))
    return np.tensordot(weights, values, axes=(0, 0))


# netlist

def _subcircuit(netlist, name):
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    return found.group(1).split(), found.group(2)


def probed_ring(netlist):
    """The ring subcircuit as netlisted, with its inner stage nodes brought out as ports."""
    ports, body = _subcircuit(netlist, "ring")
    inner = [node for node in NODES if node.upper() not in (port.upper() for port in ports)]
    if len(inner) != 2:
        raise ValueError(f"ring ports {ports} leave {inner} as inner stage nodes, two expected")
    return f".subckt ring_probed {' '.join(ports + inner)}\n{body}.ends ring_probed\n", ports


def ring_devices(netlist):
    """The inverter devices of the ring: drain and gate both on stage nodes."""
    _, body = _subcircuit(netlist, "ring")
    devices = []
    for line in body.splitlines():
        line = line.split("$")[0].strip()
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "fet" not in fields[5].lower():
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        if drain.lower() in NODES and gate.lower() in NODES:
            kind = "pmos" if "pfet" in model.lower() else "nmos"
            devices.append(Device(name.lower(), kind, drain.lower(), gate.lower(), source.lower(), bulk.lower(),
                                  model, " ".join(fields[6:])))
    if len(devices) != 2 * len(NODES) or {device.drain for device in devices} != set(NODES):
        raise ValueError(f"expected one nmos and one pmos driving each of {NODES}, found {[d.name for d in devices]}")
    return devices


# impulse sensitivity

def isf_deck(setup, band, vreg, probed, name="isf"):
    half = vreg / 2
    nodes = " ".join(node for node in NODES if node != "osc")
    spacing = f"{SPACING_CYCLES} * period + period / {3 * KICKS_PER_NODE}"
    kicks = [f"ik_{node} 0 {node} pulse(0 0 1 {KICK_RISE:.3g} {KICK_RISE:.3g} {KICK_WIDTH:.3g} 2)" for node in NODES]
    # values move between plots as control variables, because a vector stays in its own plot
    alters = []
    for index, node in enumerate(NODES):
        alters += [f"let delay = {FIRST_KICK:.6g} + {index} * spacing", f"set delay{index} = \"$&delay\"",
                   f"echo \"kick_delay_{index}_s = $&delay\""]
    kicked = [f"alter @ik_{node}[pulse] = [ 0 $amplitude $delay{index} {KICK_RISE:.3g} {KICK_RISE:.3g} "
              f"{KICK_WIDTH:.3g} $repeat ]" for index, node in enumerate(NODES)]
    pins = " ".join("hi" if (band >> bit) & 1 else "0" for bit in range(4))
    lines = [
        f"ring impulse sensitivity, band {band} at {vreg:.4f} V",
        f".include {setup.header}",
        f".include {setup.netlist}",
        probed,
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        f"vreg vreg 0 {vreg:.6f}",
        f"xring vreg {pins} osc 0 {nodes} ring_probed",
        f"cwosc osc 0 {WIRE_OSC:.4g}",
        "xbuf osc vreg clk_out vdd 0 outbuf",
        f"cload clk_out 0 {CLOCK_LOAD:.4g}",

        # divider clock input, a kit inverter of its first cell's gate widths
        "xdivn divload clk_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58",
        "xdivp divload clk_out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "cdivload divload 0 5f",
        *kicks,
        ".ic v(n1)=0",
        ".control",
        "set num_threads=1",
        "set numdgt = 12",
        "save v(n1) v(n2) v(osc) i(vreg)",

        # period and ring current up to the first kick
        f"tran 1p {FIRST_KICK:.6g} 0 {MAX_STEP:.3g}",
        f"meas tran first when v(osc)={half:.6f} rise=1 td={PERIOD_START:.3g}",
        f"meas tran last when v(osc)={half:.6f} rise={PERIOD_EDGES + 1} td={PERIOD_START:.3g}",
        f"let period = (last - first) / {PERIOD_EDGES}",
        "meas tran iring avg i(vreg) from=$&first to=$&last",
        "let qmax = -iring * period / 3",
        f"let charge = {KICK_FRACTION} * qmax",
        f"let amplitude = charge / {KICK_RISE + KICK_WIDTH:.6g}",
        f"let spacing = {spacing}",
        "let repeat = 3 * spacing",
        f"let stop = {FIRST_KICK:.6g} + {3 * KICKS_PER_NODE} * spacing + 0.5 * period",
        "echo \"period_s = $&period\"",
        "echo \"qmax_c = $&qmax\"",
        "echo \"kick_charge_c = $&charge\"",
        "echo \"kick_amplitude_a = $&amplitude\"",
        "echo \"kick_spacing_s = $&spacing\"",
        "echo \"kick_repeat_s = $&repeat\"",
        "echo \"run_stop_s = $&stop\"",
        *alters,
        "set amplitude = \"$&amplitude\"",
        "set repeat = \"$&repeat\"",
        "set stop = \"$&stop\"",

        # unkicked and kicked runs from the same start
        f"tran 1p $stop 0 {MAX_STEP:.3g}",
        f"wrdata {name}_reference.txt v(n1) v(n2) v(osc)",
        *kicked,
        f"tran 1p $stop 0 {MAX_STEP:.3g}",
        f"wrdata {name}_kicked.txt v(osc)",
        ".endc",
        ".options method=trap",
        ".end",
        "",
    ]
    return "\n".join(lines)


def kick_centres(delays, repeat, count):
    """Centroid of each trapezoidal kick, whose rise and fall are equal, taking the nodes in turn."""
    delays = np.asarray(delays, dtype=float)
    index = np.arange(count)
    return delays[index % delays.size] + repeat * (index // delays.size) + KICK_RISE + KICK_WIDTH / 2


def isf_samples(reference, kicked, centres, charge, period):
    """Phase of each kick after the last rising OSC edge, in cycles, and the phase it moved the ring
    by per unit of injected charge, rad/C. A kick that advances the ring is positive.

    Each kick's time shift is read at the last kicked edge before the next kick, against the same
    edge of the unkicked run, less the shift read before it."""
    reference = _times(reference, "reference edges", 4)
    kicked = _times(kicked, "kicked edges", 4)
    centres = _times(centres, "kick times", 1)
    if not (np.isfinite(charge) and charge > 0 and np.isfinite(period) and period > 0):
        raise ValueError(f"kick charge {charge} and period {period} must be positive")
    count = min(reference.size, kicked.size)
    if abs(count - max(reference.size, kicked.size)) > 1:
        raise ValueError(f"the runs gave {reference.size} and {kicked.size} edges; a kick slipped a cycle")
    delays = kicked[:count] - reference[:count]
    spacing = np.diff(centres).min() if centres.size > 1 else 2 * period
    limits = np.append(centres[1:], centres[-1] + spacing)

    def reading(before):
        index = np.flatnonzero(kicked[:count] < before)
        if index.size == 0:
            raise ValueError(f"no kicked edge before {before:g} s")
        return index[-1]

    phases, sensitivity = [], []
    previous = reading(centres[0])
    if abs(delays[previous]) > 1e-3 * period:
        raise ValueError("the kicked run left the unkicked one before the first kick")
    for centre, limit in zip(centres, limits):
        last = reading(limit)
        if kicked[last] - centre < SETTLED * period:
            raise ValueError(f"the kick at {centre:g} s is read {kicked[last] - centre:g} s after it, too soon")
        shift = delays[last] - delays[previous]
        if abs(shift) > 0.1 * period:
            raise ValueError(f"the kick at {centre:g} s moved the ring by {shift:g} s, out of the linear range")
        phases.append(((centre - kicked[reading(centre)]) / period) % 1.0)
        sensitivity.append(-2 * np.pi * shift / period / charge)
        previous = last
    return np.array(phases), np.array(sensitivity)


# device noise

def noise_deck(setup, devices, points, vreg, name="device_noise"):
    """Copies of the ring devices, each held at one bias point, whose drain noise currents are
    summed into one output through unity current-controlled sources."""
    lines = [f"vreg vreg 0 {vreg:.6f}", "vin in 0 dc 0 ac 1", "rin in 0 1k"]
    output = "0"
    for index, (device, gate, drain) in enumerate(points):
        rails = [RAILS.get(node) for node in (device.source, device.bulk)]
        if None in rails:
            raise ValueError(f"{device.name} has its source or bulk on {device.source}, {device.bulk}")
        lines += [f"vg{index} g{index} 0 {gate:.6f}", f"vd{index} dd{index} 0 {drain:.6f}",
                  f"vs{index} d{index} dd{index} 0",
                  f"xc{index} d{index} g{index} {rails[0]} {rails[1]} {device.model} {device.parameters}",
                  f"h{index} o{index} {output} vs{index} 1"]
        output = f"o{index}"
    lines += [".control", "set num_threads=1", f"noise v({output}) vin {NOISE_POINTS} 1", "setplot noise1",
              "set filetype=ascii", f"write {name}.raw", ".endc"]
    return "\n".join([f"ring device noise at {len(points)} bias points", f".include {setup.header}",
                      *lines, ".end", ""])


def read_ascii_raw(path):
    """Frequency and named vectors of an ngspice ascii raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file not found: {path}")
    text = path.read_text()
    head, found, values = text.partition("\nValues:")
    listed = re.split(r"^Variables:[ \t]*$", head, flags=re.M)
    if not found or len(listed) != 2:
        raise ValueError(f"{path} is not an ascii raw file")
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not (count and points):
        raise ValueError(f"{path} gives no variable or point count")
    count, points = int(count.group(1)), int(points.group(1))
    names = [line.split()[1] for line in listed[1].strip().splitlines() if len(line.split()) > 1]
    if len(names) != count:
        raise ValueError(f"{path} lists {len(names)} variables, its header says {count}")
    try:
        numbers = np.array(values.split(), dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if numbers.size != points * (count + 1):
        raise ValueError(f"{path} holds {numbers.size} numbers, {points * (count + 1)} expected")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise ValueError(f"non-finite value in {path}")
    return {name: table[:, index] for index, name in enumerate(names)}


def copy_noise(vectors, copies):
    """White and flicker drain noise of each device copy: white density (A^2/Hz) and the flicker
    density on the frequency grid (A^2/Hz)."""
    frequency = vectors.get("frequency")
    if frequency is None:
        raise ValueError("the noise run gave no frequency vector")
    white, flicker = [], []
    for index in range(copies):
        prefix = f"onoise.m.xc{index}."
        total = [name for name in vectors if name.startswith(prefix) and name.count(".") == 3]
        slow = [name for name in vectors if name.startswith(prefix) and name.endswith(".1overf")]
        if len(total) != 1 or len(slow) != 1:
            raise ValueError(f"the noise run gave no total and flicker vector for copy {index}")
        total, slow = vectors[total[0]] ** 2, vectors[slow[0]] ** 2
        white.append(total[-1] - slow[-1])
        flicker.append(slow)
    white = np.array(white)
    if np.any(white <= 0):
        raise ValueError("a device copy has no white drain noise")
    return frequency, white, np.array(flicker)


def group_shares(frequency, groups, fit=FLICKER_FIT):
    """Share of each source group. groups maps a name to a list of (phases, sensitivity rad/C,
    white A^2/Hz at each phase, flicker A^2/Hz at each phase and frequency), one for each device.

    White noise is cyclostationary and enters through the mean square of sensitivity times its
    modulation. Flicker enters through the cycle mean of that product, because the slow noise of one
    device is coherent over the cycle."""
    frequency = _times(frequency, "noise frequencies", 2)
    window = (frequency >= fit[0]) & (frequency <= fit[1])
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two noise frequencies between {fit[0]:g} and {fit[1]:g} Hz")
    shares = {}
    for name, members in groups.items():
        white, slow = 0.0, np.zeros(frequency.size)
        for phases, sensitivity, white_density, flicker_density in members:
            white_density = np.asarray(white_density, dtype=float)
            flicker_density = np.atleast_2d(np.asarray(flicker_density, dtype=float))
            if np.any(white_density < 0) or np.any(flicker_density < 0):
                raise ValueError(f"negative noise density in group {name}")
            white += _cycle_mean(phases, sensitivity**2 * white_density)
            slow += _cycle_mean(phases, sensitivity[:, None] * np.sqrt(flicker_density)) ** 2
        white /= (2 * np.pi) ** 2
        slow /= (2 * np.pi) ** 2
        if np.any(slow[window] <= 0):
            shares[name] = Share(white, 0.0, 1.0)
            continue
        slope, intercept = np.polyfit(np.log(frequency[window]), np.log(slow[window]), 1)
        shares[name] = Share(white, float(np.exp(intercept)), float(-slope))
    return shares


# measurement

def phase_noise(setup, band, vreg):
    netlist = Path(setup.netlist).read_text()
    probed, _ = probed_ring(netlist)
    devices = ring_devices(netlist)
    folder = Path(setup.folder)
    name = f"ringnoise_b{band}_{round(vreg * 1e4)}"

    log = ngspice.run(isf_deck(setup, band, vreg, probed, f"{name}_isf"), folder, f"{name}_isf")
    delays = [f"kick_delay_{index}_s" for index in range(len(NODES))]
    found = ngspice.printed(log, ["period_s", "qmax_c", "kick_charge_c", "kick_repeat_s", *delays])
    qmax, charge = found["qmax_c"], found["kick_charge_c"]
    if not (0 < found["period_s"] < 1e-8 and qmax > 0 and charge > 0):
        raise ngspice.SimulationError(f"{name}: period {found['period_s']}, qmax {qmax}, kick {charge} read from the run")
    t, reference = waves.read_wrdata(folder / f"{name}_isf_reference.txt", list(NODES))
    t_kicked, kicked = waves.read_wrdata(folder / f"{name}_isf_kicked.txt", ["osc"])
    edges = measure.crossings(t, reference["osc"], vreg / 2)
    period = 1 / measure.frequency(edges[edges > FIRST_KICK])
    centres = kick_centres([found[key] for key in delays], found["kick_repeat_s"], 3 * KICKS_PER_NODE)
    phases, sensitivity = isf_samples(edges, measure.crossings(t_kicked, kicked["osc"], vreg / 2),
                                      centres, charge, period)

    # bias points at the kick phases, read one settled cycle of the unkicked run
    anchor = edges[edges < t[-1] - 2 * period][-1]
    points, owners = [], []
    for position, node in enumerate(NODES):
        selected = np.arange(position, phases.size, len(NODES))
        for device in (device for device in devices if device.drain == node):
            for index in selected:
                moment = anchor + phases[index] * period
                points.append((device, float(np.interp(moment, t, reference[device.gate])),
                               float(np.interp(moment, t, reference[device.drain]))))
                owners.append((device, index))

    ngspice.run(noise_deck(setup, devices, points, vreg, f"{name}_noise"), folder, f"{name}_noise")
    frequency, white, flicker = copy_noise(read_ascii_raw(folder / f"{name}_noise.raw"), len(points))

    groups = {}
    for device in devices:
        rows = [row for row, (owner, _) in enumerate(owners) if owner is device]
        samples = np.array([owners[row][1] for row in rows])
        quiet = np.zeros((len(rows), frequency.size))
        groups.setdefault(f"{device.kind} thermal", []).append(
            (phases[samples], sensitivity[samples], white[rows], quiet))
        groups.setdefault(f"{device.kind} flicker", []).append(
            (phases[samples], sensitivity[samples], np.zeros(len(rows)), flicker[rows]))
    shares = group_shares(frequency, groups)

    isf = {node: (phases[position::len(NODES)], sensitivity[position::len(NODES)] * qmax)
           for position, node in enumerate(NODES)}
    return RingNoise(1 / period, qmax, isf, shares, band, vreg, charge,
                     {"kicks": phases.size, "bias_points": len(points)})


# loop

def loop_jitter(noise, bandwidth_hz=2e6, ratio=50, start=10e3, stop=25e6):
    """Rms jitter that a type-II loop of this bandwidth leaves of the ring's own noise, s. The loop
    has its zero and pole at the bandwidth over and times the square root of 1 + C1/C2, which puts
    the most phase at the bandwidth. The reference and every other source are left out."""
    spread = np.sqrt(1 + ratio)
    crossover = 2 * np.pi * bandwidth_hz
    zero, pole = crossover / spread, crossover * spread

    def open_loop(s):
        return (1 + s / zero) / (s**2 * (1 + s / pole))

    gain = 1 / abs(open_loop(1j * crossover))
    offsets = np.logspace(np.log10(start), np.log10(stop), 4001)
    rejection = np.abs(1 / (1 + gain * open_loop(2j * np.pi * offsets))) ** 2
    variance = np.trapezoid(noise.s_phi(offsets) * rejection, offsets)
    return float(np.sqrt(variance) / (2 * np.pi * noise.frequency_hz))
