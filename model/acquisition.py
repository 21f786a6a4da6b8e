import heapq
import json
import math
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import linalg, signal

F_REF = 50e6
BANDS = 16
# the loop filter's switch is specified at 1 kohm or less, so the slowest case is taken
SWITCH_OHM = 1e3
# the PFD samples UP and DN this long after REFD and FB
SAMPLE_DELAY = 1e-9
# a 0 to 127 jump is up to 3 ns (design review, m12), taken as the DTC's full range
DTC_STEP = 3e-9 / 127
SUBINTERVAL = 2e-9
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)
GAUSS_NODES, GAUSS_WEIGHTS = (GAUSS_NODES + 1) / 2, GAUSS_WEIGHTS / 2


@dataclass(frozen=True)
class PlantParameters:
    """One corner's loop around the logic: the model bench's measurements of that corner, the
    bias block's start time and the constants above."""

    corner: str
    vdd: float
    vcal_v: tuple
    band_frequency_hz: tuple
    icp_unit_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    regulator_numerator: tuple
    regulator_denominator: tuple
    pump_delay_s: float
    divider_delay_s: float
    on_time_s: float
    start_s: float
    f_ref_hz: float = F_REF
    switch_ohm: float = SWITCH_OHM
    dtc_step_s: float = DTC_STEP
    sample_delay_s: float = SAMPLE_DELAY

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner must be a name, got {self.corner!r}")
        for item in fields(self):
            if item.name in ("corner", "vcal_v", "band_frequency_hz", "regulator_numerator", "regulator_denominator"):
                continue
            number(item.name, getattr(self, item.name), positive=True)
        vcal = tuple(number("vcal_v", value, positive=True) for value in sequence("vcal_v", self.vcal_v, 3))
        if not vcal[0] < vcal[1] < vcal[2] < self.vdd:
            raise ValueError(f"calibration voltages {vcal} do not rise below VDD")
        bands = sequence("band_frequency_hz", self.band_frequency_hz, BANDS)
        curves = []
        for band, points in enumerate(bands):
            points = tuple(number(f"band {band}", value, positive=True) for value in sequence(f"band {band}", points, 3))
            if not points[0] < points[1] < points[2]:
                raise ValueError(f"band {band}: frequency does not rise with the calibration voltage {points}")
            curves.append(points)
        numerator = tuple(number("regulator_numerator", value) for value in sequence("regulator_numerator", self.regulator_numerator))
        denominator = tuple(number("regulator_denominator", value) for value in sequence("regulator_denominator", self.regulator_denominator))
        if not denominator or denominator[-1] == 0 or np.any(np.real(np.roots(denominator)) >= 0):
            raise ValueError("the regulator's denominator is not that of a stable transfer")
        object.__setattr__(self, "vcal_v", vcal)
        object.__setattr__(self, "band_frequency_hz", tuple(curves))
        object.__setattr__(self, "regulator_numerator", numerator)
        object.__setattr__(self, "regulator_denominator", denominator)

    @classmethod
    def from_dict(cls, values):
        """From a mapping of the names above; a missing or unknown name raises."""
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING}
        given = set(values) - {"generated", "picks"}
        missing, unknown = sorted(required - given), sorted(given - names)
        if missing or unknown:
            raise KeyError(f"plant parameters missing {missing}, unknown {unknown}")
        return cls(**{name: values[name] for name in given})

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            values = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise ValueError(f"{path} is not JSON: {problem}") from None
        if not isinstance(values, dict):
            raise ValueError(f"{path} does not hold a mapping")
        return cls.from_dict(values)

    def as_dict(self):
        return {item.name: getattr(self, item.name) for item in fields(self)}


def number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return float(value)


def sequence(name, value, length=None):
    if isinstance(value, (str, bytes, dict)) or not hasattr(value, "__len__"):
        raise TypeError(f"{name} must be a list, got {value!r}")
    if length is not None and len(value) != length:
        raise ValueError(f"{name} holds {len(value)} entries, {length} expected")
    return tuple(value)


class RingCurve:
    """Frequency against VREG for one band: the quadratic through the three calibration points,
    zero below its root under VCAL low, where the ring stops, and held at its peak if it bends over."""

    def __init__(self, volts, frequencies):
        self.a, self.b, self.c = np.polyfit(volts, frequencies, 2)
        roots = [root.real for root in np.roots([self.a, self.b, self.c])
                 if abs(root.imag) < 1e-9 and 0 < root.real < volts[0]]
        if not roots:
            raise ValueError(f"the curve through {frequencies} has no stop voltage between 0 and {volts[0]:.3f} V")
        self.stop_v = max(roots)
        self.peak_v = -self.b / (2 * self.a) if self.a < 0 else math.inf
        if self.peak_v <= volts[-1]:
            raise ValueError(f"the curve through {frequencies} bends over inside the calibration window")
        self.peak_hz = self(self.peak_v) if math.isfinite(self.peak_v) else math.inf

    def __call__(self, volts):
        v = np.minimum(volts, self.peak_v)
        f = (self.a * v + self.b) * v + self.c
        return np.where(np.asarray(volts) > self.stop_v, f, 0.0)


def regulator_state_space(numerator, denominator):
    """VREG over VCTRL as (A, B, C, D) in modal form, scaled to unity at DC so that the ring curve,
    swept against VREG, reads against VCTRL at rest."""
    numerator, denominator = np.asarray(numerator, float), np.asarray(denominator, float)
    dc = numerator[-1] / denominator[-1]
    if dc <= 0:
        raise ValueError(f"the regulator's DC gain is {dc:g}")
    if len(denominator) == 1:
        return np.zeros((0, 0)), np.zeros(0), np.zeros(0), 1.0
    residues, poles, direct = signal.residue(numerator / dc, denominator)
    blocks, inputs, outputs = [], [], []
    for residue, pole in zip(residues, poles):
        if abs(pole.imag) < 1e-9 * abs(pole):
            blocks.append([[pole.real]])
            inputs.append([1.0])
            outputs.append([residue.real])
        elif pole.imag > 0:
            blocks.append([[pole.real, -pole.imag], [pole.imag, pole.real]])
            inputs.append([1.0, 0.0])
            outputs.append([2 * residue.real, -2 * residue.imag])
    return (linalg.block_diag(*[np.array(block) for block in blocks]), np.concatenate(inputs),
            np.concatenate(outputs), float(direct[0].real) if len(direct) else 0.0)


class Modes:
    """x' = A x + w, propagated exactly in the eigenbasis of A."""

    def __init__(self, a, output):
        self.rates, self.vectors = np.linalg.eig(a)
        self.inverse = np.linalg.inv(self.vectors)
        self.output = output @ self.vectors
        self.slow = np.abs(self.rates) < 1e4
        self.reciprocal = np.where(self.slow, 0, 1 / np.where(self.slow, 1, self.rates))

    def weights(self, t):
        """e^(rate t) and (e^(rate t) - 1) / rate at each time of t, a row each."""
        t = np.asarray(t, dtype=float).reshape(-1, 1)
        exponent = t * self.rates
        grow = np.exp(exponent)
        integral = (grow - 1) * self.reciprocal
        if self.slow.any():
            # the charge-holding mode has a rate of about zero, where the quotient loses its digits
            slow = exponent[:, self.slow]
            integral[:, self.slow] = t * (1 + slow / 2 + slow ** 2 / 6)
        return grow, integral


class Network:
    """C1, R, C2, the calibration switch and the regulator; states C1's node, VCTRL and the
    regulator's own, with VREG as output."""

    def __init__(self, p):
        reg_a, reg_b, reg_c, reg_d = regulator_state_space(p.regulator_numerator, p.regulator_denominator)
        order = reg_a.shape[0]
        self.size = 2 + order
        a = np.zeros((self.size, self.size))
        g = 1 / p.r_ohm
        a[0, 0], a[0, 1] = -g / p.c1_f, g / p.c1_f
        a[1, 0], a[1, 1] = g / p.c2_f, -g / p.c2_f
        a[2:, 2:] = reg_a
        a[2:, 1] = reg_b
        output = np.zeros(self.size)
        output[1], output[2:] = reg_d, reg_c

        # the switch pulls both C1's node and VCTRL
        self.pump = np.zeros(self.size)
        self.pump[1] = 1 / p.c2_f
        self.switch = np.zeros(self.size)
        self.switch[0], self.switch[1] = 1 / (p.switch_ohm * p.c1_f), 1 / (p.switch_ohm * p.c2_f)
        self.a = a
        self.modes = {False: Modes(a, output), True: Modes(a - np.diag(self.switch), output)}
        self.vdd = p.vdd

    def rest(self, volts):
        """Every node at one voltage, the regulator settled to it."""
        x = np.full(self.size, float(volts))
        if self.size > 2:
            x[2:] = -np.linalg.solve(self.a[2:, 2:], self.a[2:, 1]) * volts
        return x

    def interval(self, x, calibrating, vcal, current):
        modes = self.modes[calibrating]
        drive = self.pump * current + (self.switch * vcal if calibrating else 0.0)
        return modes, modes.inverse @ x, modes.inverse @ drive

    def vreg(self, span, t):
        modes, start, drive = span
        grow, integral = modes.weights(t)
        return np.real((grow * start + integral * drive) @ modes.output)

    def state(self, span, t):
        modes, start, drive = span
        grow, integral = modes.weights(t)
        x = np.real(modes.vectors @ (grow[0] * start + integral[0] * drive))
        # the pump can't drive VCTRL past the rails
        x[:2] = np.clip(x[:2], 0.0, self.vdd)
        return x


class PFD:
    """Tri-state detector: an edge sets its side, both set start a reset that clears both after
    the on-time. PHASE_OK is high while UP was low at its sample after REFD and DN low at its
    sample after FB."""

    def __init__(self, on_time):
        self.on_time = on_time
        self.up = self.dn = False
        self.resetting = False
        self.up_ok = self.dn_ok = True

    def edge(self, side, now):
        """Set a side; returns the reset time when both are now set."""
        if side == "refd":
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn and not self.resetting:
            self.resetting = True
            return now + self.on_time
        return None

    def reset(self):
        self.up = self.dn = self.resetting = False

    def sample(self, side):
        if side == "refd":
            self.up_ok = not self.up
        else:
            self.dn_ok = not self.dn
        return self.phase_ok

    @property
    def phase_ok(self):
        return self.up_ok and self.dn_ok


@dataclass
class Controls:
    bias_en: int = 0
    ldo_en: int = 0
    div_resetb: int = 0
    div_p: int = 0
    div_e: int = 1
    cal_en: int = 0
    cal_s0: int = 0
    cal_s1: int = 0
    band: int = 0
    trim: int = 0
    icp_range: int = 0
    cp_en: int = 0
    dtc_code: int = 0


def divide_ratio(p, e):
    """N of the divider's P and E pins; a code the divider does not use raises."""
    if e == 1 and p == 0:
        return 16
    if e == 0 and 3 <= p <= 7:
        return p + 8
    raise ValueError(f"divider code P = {p}, E = {e} is not one of N = 11 to 16")


def vcal_index(s0, s1):
    if s0 and not s1:
        return 0
    if s1 and not s0:
        return 2
    return 1


@dataclass
class Period:
    start: float
    reference: bool
    fb: list
    phase_ok: list


class Plant:
    """The loop around the logic, one reference period at a time.

    Between events the pump current and the calibration switch are constant, so the filter and
    regulator are propagated exactly, and the ring's phase is the integral of its curve at VREG.
    Times are seconds from the plant's start, which is a REF rising edge.
    """

    def __init__(self, p, vctrl=0.0):
        self.p = p
        self.period_s = 1 / p.f_ref_hz
        self.network = Network(p)
        self.curves = [RingCurve(p.vcal_v, frequencies) for frequencies in p.band_frequency_hz]
        self.x = self.network.rest(vctrl)
        self.now = 0.0
        self.phase = 0.0
        self.next_fb = 16.0
        self.last_fb_phase = 0.0
        self.enabled_since = None
        self.controls = Controls()
        self.n = 16
        self.dtc_code = 0
        self.pfd = PFD(p.on_time_s)
        self.pump_up = self.pump_dn = False
        self.events = []
        self.sequence = 0
        self.refd_times, self.fb_times = [], []
        self.phase_ok = True
        self.force_ratio = None
        self.scale = 1.0

    # test controls
    def discharge(self):
        """VCTRL and C1 to ground, as a long leak with the pump off would leave them."""
        self.x = self.network.rest(0.0)

    @property
    def vctrl(self):
        return float(self.x[1])

    def ring_running(self):
        c = self.controls
        return bool(c.bias_en and c.ldo_en and self.enabled_since is not None
                    and self.now - self.enabled_since >= self.p.start_s - 1e-15)

    def frequency(self, vreg):
        if not self.ring_running():
            return np.zeros_like(np.asarray(vreg, dtype=float))
        if self.force_ratio is not None:
            return np.full_like(np.asarray(vreg, dtype=float), self.force_ratio * self.n * self.p.f_ref_hz)
        return self.scale * self.curves[self.controls.band](vreg)

    def push(self, time, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, value))

    def apply(self, controls):
        c = self.controls = controls
        if c.bias_en and c.ldo_en:
            if self.enabled_since is None:
                self.enabled_since = self.now
        else:
            self.enabled_since = None
        n = divide_ratio(c.div_p, c.div_e)
        if n != self.n:
            self.n = n
            self.next_fb = max(self.last_fb_phase + n, self.phase)
        if not c.div_resetb:
            self.next_fb = self.phase + self.n
            self.last_fb_phase = self.phase

    def current(self):
        if not self.controls.cp_en:
            return 0.0
        units = (8 + self.controls.trim) / (1 + self.controls.icp_range)
        return self.p.icp_unit_a * units * (int(self.pump_up) - int(self.pump_dn))

    def advance(self, until):
        """Propagate to until, or to the ring's next divider edge before it; returns that edge's
        time or None."""
        duration = until - self.now
        if duration <= 0:
            return None
        c = self.controls
        span = self.network.interval(self.x, bool(c.cal_en), self.p.vcal_v[vcal_index(c.cal_s0, c.cal_s1)], self.current())
        found = None
        if self.ring_running():
            count = max(1, math.ceil(duration / SUBINTERVAL))
            width = duration / count
            edges = np.arange(count + 1) * width
            widths = np.full(count, width)
            nodes = (edges[:-1, None] + width * GAUSS_NODES[None, :]).ravel()
            rates = self.frequency(self.network.vreg(span, nodes)).reshape(count, -1)
            steps = (rates @ GAUSS_WEIGHTS) * widths
            phases = self.phase + np.concatenate([[0.0], np.cumsum(steps)])
            if c.div_resetb and phases[-1] >= self.next_fb:
                index = int(np.searchsorted(phases, self.next_fb, side="left")) - 1
                found = self.crossing(span, edges[index], phases[index], self.next_fb, edges[index + 1])
                self.phase = self.next_fb
            else:
                self.phase = float(phases[-1])
            duration = found if found is not None else duration
        self.x = self.network.state(span, duration)
        self.now += duration
        if found is not None:
            self.last_fb_phase = self.next_fb
            self.next_fb += self.n
            return self.now
        if not c.div_resetb:
            self.next_fb = self.phase + self.n
            self.last_fb_phase = self.phase
        return None

    def crossing(self, span, start, phase, target, stop):
        """Time from the interval's start where the phase reaches target, between start and stop."""
        low, high = start, stop
        t = start + (stop - start) * 0.5
        for _ in range(60):
            nodes = start + (t - start) * GAUSS_NODES
            rates = self.frequency(self.network.vreg(span, nodes))
            miss = phase + (t - start) * float(rates @ GAUSS_WEIGHTS) - target
            if miss > 0:
                high = t
            else:
                low = t
            if abs(miss) < 1e-9:
                return t
            rate = float(self.frequency(self.network.vreg(span, t))[0])
            guess = t - miss / rate if rate > 0 else None
            t = guess if guess is not None and low < guess < high else (low + high) / 2
        raise RuntimeError("the ring's divider edge did not converge")

    def period(self, controls, reference=True):
        """One reference period from now: REF rises at its start when reference is set. Returns the
        FB pulses (rise, fall) and PHASE_OK's changes (time, level) that fall inside it."""
        start = self.now
        end = start + self.period_s
        self.apply(controls)
        if reference:
            self.push(start + self.dtc_code * self.p.dtc_step_s, "refd")
            self.push(start + self.period_s / 2, "latch", controls.dtc_code)
        pulses, levels = [], []
        while True:
            next_time = min(self.events[0][0] if self.events else math.inf, end)
            edge = self.advance(next_time)
            if edge is not None:
                self.push(edge + self.p.divider_delay_s, "fb", float(self.frequency(self.vreg_now())[0]))
                continue
            if not self.events or self.events[0][0] >= end:
                break
            time, _, kind, value = heapq.heappop(self.events)
            self.now = max(self.now, time)
            if kind in ("refd", "fb"):
                if kind == "refd":
                    self.refd_times.append(time)
                else:
                    self.fb_times.append(time)
                    pulses.append((time, time + 1 / value if value > 0 else time + 1e-9))
                reset = self.pfd.edge(kind, time)
                self.push(time + self.p.pump_delay_s, "pump", (kind, True))
                self.push(time + self.p.sample_delay_s, "sample", kind)
                if reset is not None:
                    self.push(reset, "reset")
            elif kind == "reset":
                self.pfd.reset()
                self.push(time + self.p.pump_delay_s, "pump", ("refd", False))
                self.push(time + self.p.pump_delay_s, "pump", ("fb", False))
            elif kind == "pump":
                side, level = value
                if side == "refd":
                    self.pump_up = level
                else:
                    self.pump_dn = level
            elif kind == "sample":
                level = self.pfd.sample(value)
                if level != self.phase_ok:
                    self.phase_ok = level
                    levels.append((time, level))
            elif kind == "latch":
                self.dtc_code = value
        self.now = end
        return Period(start, reference, pulses, levels)

    def vreg_now(self):
        c = self.controls
        span = self.network.interval(self.x, bool(c.cal_en), self.p.vcal_v[vcal_index(c.cal_s0, c.cal_s1)], self.current())
        return self.network.vreg(span, 0.0)

    def phase_errors(self):
        """FB less REFD for every REFD edge with an FB edge within half a period, as (REFD time, error)."""
        refd, fb = np.array(self.refd_times), np.array(self.fb_times)
        if refd.size == 0 or fb.size == 0:
            return np.zeros((0, 2))
        index = np.clip(np.searchsorted(fb, refd), 1, fb.size - 1) if fb.size > 1 else np.zeros(refd.size, int)
        before, after = fb[np.maximum(index - 1, 0)], fb[index]
        nearest = np.where(np.abs(before - refd) < np.abs(after - refd), before, after)
        keep = np.abs(nearest - refd) < self.period_s / 2
        return np.column_stack([refd[keep], (nearest - refd)[keep]])
