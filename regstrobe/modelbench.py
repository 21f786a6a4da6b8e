"""Block measurements for the phase-domain model at one corner, and the model's figures."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

import model
from model import corners as plant
from model import noise as loopnoise

from . import calibration, locktime, measure, ngspice, pathnoise, waves
from .decks import bits, deck, levels, read_raw

F_REF = calibration.F_REF
DIVIDES = range(11, 17)
BANDS = range(16)
GAIN_STEP = 0.01
RING_SETTLE = 10e-9
RING_WINDOW = 12e-9
RING_MAX_STEP = 25e-12
CLOCK_LOAD = 210e-15
WIRE_VREG = 40e-15
WIRE_VCTRL = 25e-15
BIAS_RESISTOR = 10e6
NOISE_BAND = (100e3, 10e6)
REFERENCE_BLOCKS = ("dtc", "pfd", "divider")
EDGE = 80e-12
SOURCE_OHMS = 200
STOP_DELAYS = 56e-9
# the wires and the resistor's own capacitance bend the impedance above some 30 MHz, far past the loop
FILTER_BAND = (3e4, 3e7)
# cycles after the settling run's step for the DTC's reference loop to settle again
DTC_SETTLE_CYCLES = 25
DTC_SETTLED_CYCLES = 10
DTC_SETTLED_SPREAD = 10e-12
DTC_PATH_TOLERANCE = 25e-12
# the DTC bench's settings, which the reference loop needs to repeat within a picosecond a cycle
DTC_MAX_STEP = 200e-12
DTC_TRTOL = 0.1


def noise_groups(vectors):
    """Sum the per-device output noise of a noise1 plot by the top-level instance (xbias, xcp, ...).

    Device totals only: ngspice names the parts of a device's noise by extending the device's
    own name with an underscore (resistors) or a dot (BSIM4 devices).
    """
    names = {name for name in vectors if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}

    def is_part(name):
        return any(name[:position] in names for position, character in enumerate(name)
                   if character in "_." and position > len("onoise_"))

    totals = [name for name in names if not is_part(name)]
    if not totals:
        raise ValueError("the noise run kept no device contributions")
    groups = {}
    for name in totals:
        path = name[len("onoise_"):].split(".")
        instance = next((part for part in path[1:] if part.startswith("x")), path[0])
        groups[instance] = groups.get(instance, 0) + np.real(vectors[name])
    total = np.real(vectors["onoise_spectrum"])
    if not np.allclose(sum(groups.values()), total, rtol=1e-3, atol=0):
        raise ValueError("device noise contributions do not add up to the total")
    return groups


def fit_filter(frequency_hz, impedance):
    """R, C1 and C2 from the impedance seen at VCTRL, by least squares on log magnitude and phase."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency_hz.size < 6 or frequency_hz.size != impedance.size:
        raise ValueError("the filter impedance needs at least six frequencies")
    if not (np.imag(impedance[0]) < 0 and np.imag(impedance[-1]) < 0):
        raise ValueError("the filter impedance is not capacitive at both ends")
    low = -1 / (np.imag(impedance[0]) * 2 * np.pi * frequency_hz[0])
    high = -1 / (np.imag(impedance[-1]) * 2 * np.pi * frequency_hz[-1])
    if low <= high:
        raise ValueError("the filter's capacitance is not larger at low frequency than at high")
    mid = np.abs(np.real(impedance)).max()

    def residual(x):
        r, c1, c2 = np.exp(x)
        ratio = model.filter_impedance(frequency_hz, r, c1, c2) / impedance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    found = optimize.least_squares(residual, np.log([mid, low - high, high]), method="lm")
    r, c1, c2 = np.exp(found.x)
    error = float(np.max(np.abs(np.exp(residual(found.x)[:frequency_hz.size]) - 1)))
    return float(r), float(c1), float(c2), error


def lock_voltage(volts, frequencies, target):
    """VREG where a band's cubic fit of frequency reaches the target, inside the swept range."""
    curve = np.polyfit(volts, frequencies, min(3, len(volts) - 1))
    roots = [root.real for root in np.roots(curve - np.r_[np.zeros(len(curve) - 1), target])
             if abs(root.imag) < 1e-9 and volts[0] - 0.05 <= root.real <= volts[-1] + 0.05]
    if not roots:
        raise ValueError(f"the band does not reach {target / 1e6:.1f} MHz between {volts[0]:.3f} and {volts[-1]:.3f} V")
    return float(min(roots, key=lambda root: abs(root - np.mean(volts))))


def band_pick(curve, n):
    """Trim, range, trim-window counts and lock estimate of one band at N, by the calibration law
    on the lower count of each trim window."""
    counts = [calibration.fb_count(f, n, calibration.TRIM_CYCLES) for f in curve["frequency_hz"]]
    _, slope = calibration.predicted_lock(counts)
    trim, range_bit = calibration.trim_code(slope)
    vlock = lock_voltage(curve["volts"], curve["frequency_hz"], n * F_REF)
    return {"trim": trim, "range": range_bit, "counts": counts, "vreg_estimate": vlock}


def other_picks(curves, picked):
    """Every band that band search can end at for each N when a window reads either count, less
    the lower-count pick, each with its own trim and range: {"{n}b{band}": entry}."""
    others = {}
    for n in sorted(picked):
        def periods_mid(band):
            return curves[band]["frequency_hz"][1] / (n * F_REF) * calibration.SEARCH_CYCLES

        bands = calibration.band_search_readings(periods_mid)
        if picked[n]["band"] not in bands:
            raise ValueError(f"N = {n}: band {picked[n]['band']} is picked, while the search readings give {bands}")
        for band in bands:
            if band != picked[n]["band"]:
                others[f"{n}b{band}"] = {"n": n, "band": band, **band_pick(curves[band], n)}
    return others


def loop_extremes(bandwidths, margins):
    """Least and greatest bandwidth and least phase margin over {(n, band): value}, each with the
    N and band where it falls."""
    figures = {}
    for name, values, pick, scale in (("bandwidth_min_mhz", bandwidths, min, 1e-6),
                                      ("bandwidth_max_mhz", bandwidths, max, 1e-6),
                                      ("phase_margin_min_deg", margins, min, 1)):
        if any(not np.isfinite(value) for value in values.values()):
            raise ValueError(f"{name}: a loop gave no finite value")
        (n, band), value = worst(values, pick)
        prefix = name.rsplit("_", 1)[0]
        figures.update({name: value * scale, f"{prefix}_n": n, f"{prefix}_band": band})
    return figures


def band_groups(points):
    """Runs of neighbouring (band, VREG) points of one band, each point with its index:
    [(band, [(index, volts), ...]), ...] in the order given."""
    groups = []
    for index, (band, volts) in enumerate(points):
        if groups and groups[-1][0] == band:
            groups[-1][1].append((index, volts))
        else:
            groups.append((band, [(index, volts)]))
    return groups


def worst(values, pick):
    """Worst entry of {key: value} by min or max, with its key."""
    if not values:
        raise ValueError("no values to pick the worst from")
    key = pick(values, key=values.get)
    return key, values[key]


def pump_shared(vctrl):
    return ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
            f"vctrl vctrl 0 {vctrl:.6f}"]


def pump_instance(side, key, entry, ac=False):
    """One pump at a pick's code with one side on, its output held at the pick's lock voltage."""
    code = f"{levels(bits(entry['trim'], 5))} {levels([entry['range']])}"
    pins = "hi 0 0 hi" if side == "up" else "0 hi hi 0"
    return [f"xcp{side}{key} {pins} {code} hi ibcp vcalm out{side}{key} vdd 0 chargepump",
            f"vs{side}{key} out{side}{key} set{side}{key} 0",
            f"vset{side}{key} set{side}{key} 0 {entry['vreg']:.6f}" + " ac 1" * ac,
            f"h{side}{key} sense{side}{key} 0 vs{side}{key} 1"]


class Bench:
    def __init__(self, setup, temperature):
        self.setup = setup
        self.temperature = temperature
        self.folder = Path(setup.folder)
        self.figures = {}
        self.record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature_c": temperature, "vdd": setup.vdd}
        self.started = time.monotonic()

    def run(self, name, text):
        return ngspice.run(text, self.folder, f"model_{name}")

    def report(self, values):
        self.figures.update(values)
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
        sys.stdout.flush()

    # calibration voltages
    def vcal(self):
        body = ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter", "vctrl vctrl 0 0.9"]
        control = ["op", "let vcall = v(xlf.vcall)", "let vcalm = v(vcalm)", "let vcalh = v(xlf.vcalh)",
                   "print vcall vcalm vcalh"]
        found = ngspice.printed(self.run("vcal", deck(self.setup, "calibration voltages", body, control)),
                                ["vcall", "vcalm", "vcalh"])
        return found["vcall"], found["vcalm"], found["vcalh"]

    # rings, one deck a band
    # Many rings in one transient run slower here than one ring at a time, because every ring's
    # edges hold the shared time step down. Each band's supply points run one after the other in
    # one deck, which loads the header and sets up the devices once and gives the same waveforms
    # as a deck for each point.
    def rings(self, name, points):
        """Frequency and supply current of each (band, VREG) pair, every ring with its output buffer."""
        stop = RING_SETTLE + RING_WINDOW
        results = []
        for band, group in band_groups(points):
            runs = [f"{name}{index}_b{band}" for index, _ in group]
            body = [f"xring vreg {levels(bits(band, 4))} osc 0 ring", "xbuf osc vreg clk vdd 0 outbuf",
                    f"cload clk 0 {CLOCK_LOAD:.4g}", f"vreg vreg 0 {group[0][1]:.6f}", ".ic v(xring.n1)=0",
                    ".save v(clk) i(vreg)"]
            control = []
            for run, (_, volts) in zip(runs, group):
                control += [f"alter vreg dc = {volts:.6f}", f"tran 10p {stop:.4g} 0 {RING_MAX_STEP:.3g}",
                            f"meas tran iring_{run} avg i(vreg) from={RING_SETTLE:.4g} to={stop:.4g}",
                            f"wrdata model_{run}.txt v(clk)"]
            volts = ", ".join(f"{volts:.4f}" for _, volts in group)
            log = self.run(runs[0], deck(self.setup, f"ring band {band} at {volts} V", body, control))
            currents = ngspice.printed(log, [f"iring_{run}" for run in runs])
            for run in runs:
                t, values = waves.read_wrdata(self.folder / f"model_{run}.txt", ["clk"])
                edges = measure.crossings(t, values["clk"], self.setup.vdd / 2)
                edges = edges[edges > RING_SETTLE]
                if edges.size < 4:
                    raise ngspice.SimulationError(f"{run}: the ring gave {edges.size} edges in the window")
                results.append((measure.frequency(edges), -currents[f"iring_{run}"]))
        return results

    def sweep(self, vcal):
        points = [(band, float(v)) for band in BANDS for v in vcal]
        results = self.rings("ring_sweep", points)
        curves = {}
        for (band, v), (frequency, current) in zip(points, results):
            curves.setdefault(band, {"volts": [], "frequency_hz": [], "current_a": []})
            curves[band]["volts"].append(v)
            curves[band]["frequency_hz"].append(frequency)
            curves[band]["current_a"].append(current)
        return curves

    def picks(self, vcal, curves):
        """Band, trim and range that calibration picks for each N, from the swept counts."""
        picked = {}
        for n in DIVIDES:
            def count_mid(band):
                return calibration.fb_count(curves[band]["frequency_hz"][1], n, calibration.SEARCH_CYCLES)

            band, _ = calibration.band_search(count_mid)
            picked[n] = {"band": band, **band_pick(curves[band], n)}
        return picked

    def lock_points(self, picked, name="ring_lock"):
        """Ring gain and current at each pick's lock point, from a ring either side of the estimate.
        picked is keyed by N, or by any label where each entry holds its own "n"."""
        points = []
        for key in sorted(picked):
            v = picked[key]["vreg_estimate"]
            points += [(picked[key]["band"], v - GAIN_STEP), (picked[key]["band"], v + GAIN_STEP)]
        results = self.rings(name, points)
        for index, key in enumerate(sorted(picked)):
            entry = picked[key]
            n = entry.get("n", key)
            (f_low, i_low), (f_high, i_high) = results[2 * index:2 * index + 2]
            gain = (f_high - f_low) / (2 * GAIN_STEP)
            if gain <= 0:
                raise ValueError(f"N = {n}, band {entry['band']}: the ring's frequency does not rise with VREG")
            v = entry["vreg_estimate"] + (n * F_REF - (f_low + f_high) / 2) / gain
            conductance = (i_high - i_low) / (2 * GAIN_STEP)
            entry.update(vreg=v, kvco_hz_per_v=gain, ring_conductance_s=conductance,
                         ring_current_a=(i_low + i_high) / 2 + conductance * (v - entry["vreg_estimate"]))

    def pump_currents(self, picked, vctrl, name="pump"):
        """Pump current at each pick's code, UP alone and DN alone, VOUT at that pick's lock voltage,
        the calibration voltages made with VCTRL at vctrl."""
        body, control = pump_shared(vctrl), ["op"]
        for key in sorted(picked):
            for side in ("up", "dn"):
                body += pump_instance(side, key, picked[key])
                control += [f"let icp_{side}{key} = i(vs{side}{key})", f"print icp_{side}{key}"]
        log = self.run(name, deck(self.setup, "pump current at the picked codes", body, control))
        found = ngspice.printed(log, [f"icp_{side}{key}" for key in sorted(picked) for side in ("up", "dn")])
        for key in sorted(picked):
            up, dn = found[f"icp_up{key}"], -found[f"icp_dn{key}"]
            if up <= 0 or dn <= 0:
                raise ValueError(f"pick {key}: pump currents {up:.3g} and {dn:.3g} A have the wrong sign")
            picked[key].update(icp_up_a=up, icp_dn_a=dn, icp_a=(up + dn) / 2)

    def pumps(self, picked):
        """Pump current at each N's code; then the output current noise at N = 16 with each side on."""
        self.pump_currents(picked, picked[16]["vreg"])

        # each noise run adds two plots, so the second run's densities are in noise3
        body = (pump_shared(picked[16]["vreg"]) + pump_instance("up", 16, picked[16], True)
                + pump_instance("dn", 16, picked[16], True))
        control = []
        for side, plot in (("up", "noise1"), ("dn", "noise3")):
            control += [f"noise v(sense{side}16) vset{side}16 dec 10 1e3 1e8 1", f"setplot {plot}",
                        f"write model_pump_noise_{side}.raw"]
        self.run("pump_noise", deck(self.setup, "pump output noise at the N = 16 code", body, control))
        noise = {}
        for side in ("up", "dn"):
            vectors = read_raw(self.folder / f"model_pump_noise_{side}.raw")
            groups = noise_groups(vectors)
            bias = sum(value for key, value in groups.items() if key in ("xbias", "xlf"))
            pump = sum(value for key, value in groups.items() if key not in ("xbias", "xlf"))
            noise[side] = {"frequency_hz": np.real(vectors["frequency"]), "pump": pump, "bias": bias}
        return noise

    def regulators(self, picked, name="regulator", with_noise=True):
        """Regulator transfer at each pick's lock point, and with noise its output noise at N = 16,
        with the ring's load."""
        body, control = [], []
        for n in sorted(picked):
            v, current, conductance = picked[n]["vreg"], picked[n]["ring_current_a"], picked[n]["ring_conductance_s"]
            # the ring as its averaged load: the measured current at lock and its slope against VREG
            body += [f"xbias{n} hi ibcp{n} ibldo{n} ibdtc{n} vdd 0 bias", f"xldo{n} vctrl{n} vreg{n} ibldo{n} hi vdd 0 ldo",
                     f"vctrl{n} vctrl{n} 0 {v:.6f} ac 1", f"cw{n} vreg{n} 0 {WIRE_VREG:.3g}",
                     f"rring{n} vreg{n} 0 {1 / conductance:.6g} noisy=0",
                     f"iring{n} vreg{n} 0 {current - conductance * v:.6g}"]
        control += ["op"] + [f"let offset{n} = v(vreg{n}) - v(vctrl{n})" for n in sorted(picked)]
        control += ["print " + " ".join(f"offset{n}" for n in sorted(picked))]
        control += ["ac dec 20 1e3 1e9", f"write model_{name}_ac.raw " + " ".join(f"v(vreg{n})" for n in sorted(picked))]
        title = "regulator transfer with the ring's load"
        if with_noise:
            control += ["noise v(vreg16) vctrl16 dec 20 1e3 1e8 1", "setplot noise1", "write model_regulator_noise.raw"]
            title = "regulator transfer and noise with the ring's load"
        log = self.run(name, deck(self.setup, title, body, control))
        offsets = ngspice.printed(log, [f"offset{n}" for n in sorted(picked)])
        vectors = read_raw(self.folder / f"model_{name}_ac.raw")
        frequency = np.real(vectors["frequency"])
        for n in sorted(picked):
            picked[n]["regulator_offset_v"] = offsets[f"offset{n}"]
            picked[n]["regulator"] = model.Regulator(frequency, vectors[f"v(vreg{n})"])
        if not with_noise:
            return None
        noise = read_raw(self.folder / "model_regulator_noise.raw")
        groups = noise_groups(noise)
        bias = sum(value for key, value in groups.items() if key.startswith("xbias"))
        return {"frequency_hz": np.real(noise["frequency"]), "total": np.real(noise["onoise_spectrum"]),
                "bias": bias, "regulator": np.real(noise["onoise_spectrum"]) - bias}

    def filter(self, picked):
        """Impedance at VCTRL with the pump, regulator and wire load as built, fitted to R, C1 and C2."""
        p = picked[16]
        code = f"{levels(bits(p['trim'], 5))} {levels([p['range']])}"
        body = ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
                f"xcp 0 hi 0 hi {code} hi ibcp vcalm vctrl vdd 0 chargepump",
                "xldo vctrl vreg ibldo hi vdd 0 ldo", f"cwc vctrl 0 {WIRE_VCTRL:.3g}", f"cwr vreg 0 {WIRE_VREG:.3g}",
                f"rring vreg 0 {1 / p['ring_conductance_s']:.6g}",
                f"iring vreg 0 {p['ring_current_a'] - p['ring_conductance_s'] * p['vreg']:.6g}",
                f"rhold vctrl hold {BIAS_RESISTOR:.4g}", f"vhold hold 0 {p['vreg']:.6f}", "iac 0 vctrl dc 0 ac 1"]
        control = [f"ac dec 10 {FILTER_BAND[0]:.3g} {FILTER_BAND[1]:.3g}", "write model_filter_ac.raw v(vctrl)"]
        self.run("filter", deck(self.setup, "impedance at vctrl", body, control))
        vectors = read_raw(self.folder / "model_filter_ac.raw")
        frequency = np.real(vectors["frequency"])
        impedance = 1 / (1 / vectors["v(vctrl)"] - 1 / BIAS_RESISTOR)
        return (*fit_filter(frequency, impedance), frequency, impedance)

    def delays(self, picked):
        """Divider delay from CLK to FB, the PFD and pump delay from an edge to the current, and
        the pump's on-time at lock, with REFD and FB edges through a source resistance."""
        p = picked[16]
        code = f"{levels(bits(p['trim'], 5))} {levels([p['range']])}"
        period = 1 / (16 * F_REF)
        clock = f"pulse(0 {{vdd}} 2n {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.4g} {period:.4g})"
        pwl_ref = [(10e-9, 1), (20e-9, 0), (32e-9, 1), (42e-9, 0), (50e-9, 1), (60e-9, 0)]
        pwl_fb = [(12e-9, 1), (12e-9 + period, 0), (30e-9, 1), (30e-9 + period, 0), (50e-9, 1), (50e-9 + period, 0)]

        def pwl(edges):
            points = ["0 0"]
            for at, level in edges:
                points += [f"{at:.6g} {0 if level else '{vdd}'}", f"{at + EDGE:.6g} {'{vdd}' if level else 0}"]
            return "pwl(" + " ".join(points) + ")"

        body = [f"vclk clks 0 {clock}", f"rclk clks clk {SOURCE_OHMS}", f"cclk clk 0 {CLOCK_LOAD - 10e-15:.3g}",
                "vreset resetb 0 pwl(0 0 1n 0 1.1n {vdd})", "xdiv clk 0 0 0 0 hi fbdiv resetb vdd 0 divider",
                "xbias hi ibcp ibldo ibdtc vdd 0 bias", "xlf vctrl 0 0 0 vcalm ibldo vdd 0 loopfilter",
                f"vctrl vctrl 0 {p['vreg']:.6f}",
                f"vref refs 0 {pwl(pwl_ref)}", f"rref refs refd {SOURCE_OHMS}",
                f"vfb fbs 0 {pwl(pwl_fb)}", f"rfb fbs fb {SOURCE_OHMS}",
                "xpfd refd fb up upb dn dnb ok vdd 0 pfd",
                f"xcp up upb dn dnb {code} hi ibcp vcalm out vdd 0 chargepump",
                "vs out set 0", f"vset set 0 {p['vreg']:.6f}"]
        body += [".save v(clk) v(fbdiv) v(refd) v(fb) v(up) v(dn) i(vs)", f".tran 10p {STOP_DELAYS:.3g} 0 {RING_MAX_STEP:.3g}"]
        text = deck(self.setup, "pfd, pump and divider delays", body,
                    ["run", "wrdata model_delays.txt v(clk) v(fbdiv) v(refd) v(fb) v(up) v(dn) i(vs)"])
        self.run("delays", text)
        t, values = waves.read_wrdata(self.folder / "model_delays.txt", ["clk", "fbdiv", "refd", "fb", "up", "dn", "i"])
        half = self.setup.vdd / 2
        clock_edges = measure.crossings(t, values["clk"], half)
        divided = measure.crossings(t, values["fbdiv"], half)
        divided = divided[divided > 3e-9]
        if divided.size < 2:
            raise ValueError("the divider gave fewer than two FB edges")
        divider = float(np.mean([edge - clock_edges[clock_edges < edge][-1] for edge in divided]))

        current = values["i"]
        on = measure.crossings(t, current, p["icp_up_a"] / 2, "rise")
        off = measure.crossings(t, current, p["icp_up_a"] / 2, "fall")
        dn_on = measure.crossings(t, current, -p["icp_dn_a"] / 2, "fall")
        dn_off = measure.crossings(t, current, -p["icp_dn_a"] / 2, "rise")

        def first(edges, after, before):
            found = edges[(edges > after) & (edges < before)]
            if found.size == 0:
                raise ValueError(f"no pump current edge between {after * 1e9:.1f} and {before * 1e9:.1f} ns")
            return found[0]

        refd = measure.crossings(t, values["refd"], half)
        fb = measure.crossings(t, values["fb"], half)
        lags = [first(on, refd[0], 20e-9) - refd[0], first(off, fb[0], 20e-9) - fb[0],
                first(dn_on, fb[1], 40e-9) - fb[1], first(dn_off, refd[1], 40e-9) - refd[1]]
        up_rise, up_fall = measure.crossings(t, values["up"], half), measure.crossings(t, values["up"], half, "fall")
        dn_rise, dn_fall = measure.crossings(t, values["dn"], half), measure.crossings(t, values["dn"], half, "fall")
        on_time = np.mean([first(up_fall, 50e-9, 60e-9) - first(up_rise, 49e-9, 60e-9),
                           first(dn_fall, 50e-9, 60e-9) - first(dn_rise, 49e-9, 60e-9)])
        return {"divider_delay_s": divider, "pump_delay_s": float(np.mean(lags)), "pump_lags_s": lags,
                "on_time_s": float(on_time)}

    def reference_path(self, start, step_cycle, step_s, initial=(), cycles=None):
        """REF to REFD delay of every reference cycle, the DTC at the loop's codes with the bias, REF
        as the settling run drives it, the PFD as its load. initial holds the .ic lines of the
        DTC's nets, as instance xdtc, that the settling run starts from."""
        from . import loopbench

        if cycles is None:
            cycles = step_cycle + DTC_SETTLE_CYCLES
        period = 1 / F_REF
        stop = start + (cycles - 0.5) * period
        body = ["xbias hi ibcp ibldo ibdtc vdd 0 bias", "cwcp ibcp 0 15f", "cwldo ibldo 0 25f",
                f"xdtc ref refd {levels(bits(0, 7))} {levels(bits(loopbench.DTC_LOAD_CODE, 4))} ibdtc vdd 0 dtc",
                "xpfd refd 0 up upb dn dnb ok vdd 0 pfd",
                loopbench.reference_source(start, [(step_cycle, -step_s)])(stop), "rref refsrc ref 200",
                *initial, f".options trtol={DTC_TRTOL}", ".save v(refd)", f".tran 10p {stop:.9g} 0 {DTC_MAX_STEP:.3g}"]
        self.run("reference_path", deck(self.setup, "dtc delay through the settling run's step", body,
                                        ["run", "wrdata model_reference_path.txt v(refd)"]))
        t, values = waves.read_wrdata(self.folder / "model_reference_path.txt", ["refd"])
        index = np.arange(cycles)
        # the source's edges take 100 ps, so each is read at its middle
        ref = start + index * period - step_s * (index >= step_cycle) + 50e-12
        refd = measure.crossings(t, values["refd"], self.setup.vdd / 2)
        return settled_delays(path_delays(ref, refd, period))


def path_delays(ref_edges, refd_edges, period):
    """Delay from each REF edge to the first REFD edge after it, which must come within half a
    period; the DTC's longest delay is under a fifth of one."""
    ref = measure._increasing(ref_edges, "reference edges", 1)
    refd = measure._increasing(refd_edges, "REFD edges", 1)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    found = np.searchsorted(refd, ref, side="right")
    if found[-1] >= refd.size:
        raise ValueError(f"no REFD edge after the REF edge at {ref[found >= refd.size][0] * 1e9:.2f} ns")
    delays = refd[found] - ref
    if np.any(delays >= period / 2):
        raise ValueError(f"REF edge at {ref[np.argmax(delays >= period / 2)] * 1e9:.2f} ns has no REFD edge "
                         "within half a period")
    return delays


def settled_delays(delays, cycles=DTC_SETTLED_CYCLES, spread=DTC_SETTLED_SPREAD):
    """The delay record if its last cycles stay within spread, so that its last value can stand
    for every later cycle."""
    delays = measure._finite(delays, "delays", cycles)
    tail = delays[-cycles:]
    if tail.max() - tail.min() > spread:
        raise ValueError(f"the REF to REFD delay still moves by {(tail.max() - tail.min()) * 1e12:.1f} ps "
                         f"over the last {cycles} cycles of its run")
    return delays


def loop_path_moves(refd_edges, period, step_s, step_cycle):
    """REF to REFD delay of each cycle of a settling run less that of its first, from REFD's edges
    alone. Every REF period is period except the one that ends at the step, short by step_s; the
    step is found as the one REFD period near that, and the first cycle is step_cycle before it."""
    refd = measure._increasing(refd_edges, "REFD edges", 2)
    periods = np.diff(refd)
    if np.any(np.abs(periods - period) > period / 4):
        raise ValueError("a REFD period is more than a quarter period off, so an edge is missing or extra")
    short = np.flatnonzero(np.abs(periods - (period - step_s)) < abs(step_s) / 2)
    if short.size != 1:
        raise ValueError(f"{short.size} REFD periods look like the step's, one expected")
    first = short[0] + 1 - step_cycle
    if first < 0:
        raise ValueError(f"the run holds {short[0] + 1} REFD edges before its step, {step_cycle} expected")
    references = np.full(periods.size, period)
    references[short[0]] -= step_s
    delays = np.r_[0.0, np.cumsum(periods - references)]
    return delays[first:] - delays[first]


def path_difference(block_delays, loop_moves):
    """Largest difference between the DTC's delays from its own run and the moves a settling run's
    REFD shows, both counted from their first cycle, over the cycles that both hold."""
    block = measure._finite(block_delays, "block delays", 2)
    loop = measure._finite(loop_moves, "loop moves", 2)
    count = min(block.size, loop.size)
    return float(np.max(np.abs((block[:count] - block[0]) - loop[:count])))


def ring_noise(setup, band, vreg):
    """The ring's free-running phase noise, from the ring-noise runs; a missing module stops the bench."""
    try:
        from . import ringnoise
    except ImportError as problem:
        raise RuntimeError(f"regstrobe.ringnoise is not available ({problem}), so the ring's noise is not measured") from None
    return ringnoise.phase_noise(setup, band, vreg)


def log_interpolator(frequency_hz, density, name):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(np.real(density), dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError(f"{name} noise density is negative or not finite")
    log_f, log_d = np.log(frequency_hz), np.log(np.maximum(density, 1e-60))

    def at(offsets):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.min() < frequency_hz[0] or offsets.max() > frequency_hz[-1]:
            raise ValueError(f"{name} noise is known from {frequency_hz[0]:g} to {frequency_hz[-1]:g} Hz only")
        return np.exp(np.interp(np.log(offsets), log_f, log_d))

    return at


def reference_edges(bench, lock):
    """The DTC's, PFD's and divider's edge noise at the N = 16 lock point."""
    from . import loopbench

    return pathnoise.measure(bench, lock, F_REF, loopbench.DTC_LOAD_CODE)


def loop_parameters(picked, key, r, c1, c2, td):
    entry = picked[key]
    return model.LoopParameters(icp_a=entry["icp_a"], r_ohm=r, c1_f=c1, c2_f=c2, kvco_hz_per_v=entry["kvco_hz_per_v"],
                                n=entry.get("n", key), f_ref_hz=F_REF, td_s=td, regulator=entry["regulator"])


def measure_blocks(bench):
    """Every measurement the model needs at this corner; returns (picked, other picks, filter,
    delays, pump noise, regulator noise)."""
    vcal = bench.vcal()
    bench.report({"vcall_v": vcal[0], "vcalm_v": vcal[1], "vcalh_v": vcal[2]})
    curves = bench.sweep(vcal)
    picked = bench.picks(vcal, curves)
    bench.lock_points(picked)
    pump_noise = bench.pumps(picked)
    regulator_noise = bench.regulators(picked)

    # the bands that the search's other count readings give
    others = other_picks(curves, picked)
    if others:
        bench.lock_points(others, "ring_readings")
        bench.pump_currents(others, picked[16]["vreg"], "pump_readings")
        bench.regulators(others, "regulator_readings", with_noise=False)
    r, c1, c2, fit_error, frequency, impedance = bench.filter(picked)
    delays = bench.delays(picked)
    bench.record.update(vcal=vcal, curves={str(band): value for band, value in curves.items()},
                        filter={"r_ohm": r, "c1_f": c1, "c2_f": c2, "fit_error": fit_error,
                                "frequency_hz": frequency.tolist(), "real": impedance.real.tolist(),
                                "imag": impedance.imag.tolist()},
                        delays=delays)
    bench.report({"filter_r_kohm": r / 1e3, "filter_c1_pf": c1 * 1e12, "filter_c2_pf": c2 * 1e12,
                  "filter_fit_error_pct": fit_error * 100, "divider_delay_ps": delays["divider_delay_s"] * 1e12,
                  "pump_delay_ps": delays["pump_delay_s"] * 1e12, "pump_on_time_ps": delays["on_time_s"] * 1e12})
    return picked, others, (r, c1, c2), delays, pump_noise, regulator_noise


def pick_figures(prefix, n, entry, fc, margin):
    return {f"{prefix}_band": entry["band"], f"{prefix}_trim": entry["trim"], f"{prefix}_range": entry["range"],
            f"{prefix}_vreg_v": entry["vreg"], f"{prefix}_kvco_norm_per_v": entry["kvco_hz_per_v"] / (n * F_REF),
            f"{prefix}_icp_ua": entry["icp_a"] * 1e6, f"{prefix}_icp_up_ua": entry["icp_up_a"] * 1e6,
            f"{prefix}_icp_dn_ua": entry["icp_dn_a"] * 1e6,
            f"{prefix}_regulator_gain_at_bandwidth": float(abs(entry["regulator"](fc))),
            f"{prefix}_regulator_fit_error_pct": 100 * entry["regulator"].fit_error(),
            f"{prefix}_bandwidth_mhz": fc / 1e6, f"{prefix}_phase_margin_deg": margin}


def loop_figures(bench, picked, others, filter_values, delays):
    """Bandwidth and phase margin at every N's pick, and at every other band that calibration can
    pick; the extremes are taken over all of them."""
    r, c1, c2 = filter_values
    td = delays["pump_delay_s"] + delays["divider_delay_s"]
    bandwidths, margins, per_n = {}, {}, {}
    for n in DIVIDES:
        p = loop_parameters(picked, n, r, c1, c2, td)
        fc = model.unity_gain(p)
        bandwidths[n], margins[n] = fc, model.phase_margin(p, fc)
        per_n.update(pick_figures(f"n{n}", n, picked[n], fc, margins[n]))
    bench.report(per_n)

    every_bandwidth = {(n, picked[n]["band"]): value for n, value in bandwidths.items()}
    every_margin = {(n, picked[n]["band"]): value for n, value in margins.items()}
    per_pick, entries = {}, {str(n): [] for n in DIVIDES}
    for key in sorted(others, key=lambda key: (others[key]["n"], others[key]["band"])):
        entry = others[key]
        n, band = entry["n"], entry["band"]
        p = loop_parameters(others, key, r, c1, c2, td)
        fc = model.unity_gain(p)
        margin = model.phase_margin(p, fc)
        every_bandwidth[n, band], every_margin[n, band] = fc, margin
        per_pick.update(pick_figures(f"n{n}_b{band}", n, entry, fc, margin))
        entries[str(n)].append(p.as_dict() | {"band": band, "trim": entry["trim"], "range": entry["range"],
                                              "vreg": entry["vreg"], "bandwidth_hz": fc, "phase_margin_deg": margin})
    if per_pick:
        print("other picks below: bands that band search also ends at when a window reads the count above its FB periods")
        bench.report(per_pick)

    bench.report({**loop_extremes(every_bandwidth, every_margin), "loop_delay_ps": td * 1e12})
    bench.record["loops"] = {str(n): loop_parameters(picked, n, r, c1, c2, td).as_dict() | {
        "band": picked[n]["band"], "trim": picked[n]["trim"], "range": picked[n]["range"], "vreg": picked[n]["vreg"],
        "bandwidth_hz": bandwidths[n], "phase_margin_deg": margins[n]} for n in DIVIDES}
    bench.record["other_picks"] = entries
    return td


def noise_figures(bench, p, delays, pump_noise, regulator_noise, ring, edges):
    """Output phase noise and rms jitter of each source at one N, as a model estimate."""
    up, dn = pump_noise["up"], pump_noise["dn"]

    def pump_density(group):
        at_up = log_interpolator(up["frequency_hz"], up[group], f"pump {group} (UP)")
        at_dn = log_interpolator(dn["frequency_hz"], dn[group], f"pump {group} (DN)")
        return lambda offsets: at_up(offsets) + at_dn(offsets)

    sources = [
        model.Source("ring", "phase", ring.s_phi),
        model.Source("regulator", "vreg", log_interpolator(regulator_noise["frequency_hz"], regulator_noise["regulator"], "regulator")),
        model.Source("regulator_bias", "vreg", log_interpolator(regulator_noise["frequency_hz"], regulator_noise["bias"], "regulator bias")),
        loopnoise.pump("pump", pump_density("pump"), delays["on_time_s"], p),
        loopnoise.pump("bias", pump_density("bias"), delays["on_time_s"], p),
        loopnoise.resistor(p, bench.temperature),
        *(model.Source(block, "edge", pathnoise.block_density(edges, block)) for block in REFERENCE_BLOCKS),
    ]
    frequency = loopnoise.grid()
    spectra = {source.name: model.output_noise(frequency, source, p) for source in sources}
    shares = {name: model.jitter(frequency, density, p.f_out_hz) for name, density in spectra.items()}
    total = model.jitter(frequency, sum(spectra.values()), p.f_out_hz)
    print("random jitter below: a model estimate from device noise, 10 kHz to 25 MHz; the reference clock's "
          "own noise is left out")
    bench.report({"rj_ps": total * 1e12, **{f"rj_{name}_ps": value * 1e12 for name, value in shares.items()},
                  **{f"rj_{name}_share_pct": 100 * (value / total) ** 2 for name, value in shares.items()}})
    window = (regulator_noise["frequency_hz"] >= NOISE_BAND[0]) & (regulator_noise["frequency_hz"] <= NOISE_BAND[1])
    bench.report({"regulator_noise_nv": float(np.sqrt(regulator_noise["total"][window].max())) * 1e9})
    bench.record["noise"] = {"n": p.n, "frequency_hz": frequency.tolist(),
                             "spectra": {name: density.tolist() for name, density in spectra.items()},
                             "jitter_ps": {name: value * 1e12 for name, value in shares.items()}, "rj_ps": total * 1e12,
                             "note": "model estimate; the reference clock's own noise left out"}


def edge_figures(bench, edges, figures):
    """Each reference-path edge's time noise over the jitter band, before the loop filters it."""
    per_block = {block: float(np.sqrt(sum(pathnoise.band_sigma(edge) ** 2 for edge in edges if edge.block == block)))
                 for block in REFERENCE_BLOCKS}
    dtc = {f"dtc_{edge.name.replace(' ', '_')}_edge_ps": pathnoise.band_sigma(edge) * 1e12
           for edge in edges if edge.name in ("ramp", "threshold", "ramp start")}
    print("reference path edges below: time noise of each block's edges, 10 kHz to 25 MHz, from .noise at their "
          "switching points; the DTC ramp from VDD bounds every code; the DTC's reference loop (error amplifier, "
          "sense and hold capacitors) is not measured and not included")
    bench.report({**figures, **dtc, **{f"{block}_edge_ps": value * 1e12 for block, value in per_block.items()}})
    bench.record["reference_edges"] = [{"block": edge.block, "name": edge.name, "band_sigma_s": pathnoise.band_sigma(edge),
                                        **edge.details} for edge in edges]


def step_figures(bench, p, name="model", moves=(), step_cycle=1, start_error=0.0):
    times, errors = model.phase_step(p, reference_moves=moves, step_cycle=step_cycle, start_frequency_error=start_error)
    settle = measure.settling_time(times, errors, 100e-12)
    bench.report({f"{name}_settle_us": settle * 1e6, f"{name}_undershoot_ps": -errors.min() * 1e12})
    bench.record[f"{name}_step"] = {"n": p.n, "times_s": times.tolist(), "errors_s": errors.tolist(), "settle_s": settle,
                                    "reference_moves_s": list(map(float, moves)), "step_cycle": step_cycle,
                                    "start_frequency_error": start_error}
    return times, errors, settle


def reference_moves(bench, shared):
    """How far the DTC moves REFD at each REF edge of the settling run from the edge that the run
    starts locked on, from a run of the DTC alone started as the settling run starts it. The DTC
    starts settled with the reference periodic, so the run's own first rise is not needed."""
    from . import loopbench

    align, step_cycle = loopbench.SETTLING_ALIGN, loopbench.STEP_CYCLE
    first = loopbench.PILOT_FIRST
    initial = [line.replace("xtop.xdtc.", "xdtc.") for line in loopbench.dtc_snapshot(shared.dtc, first)]
    delays = bench.reference_path(first, step_cycle, loopbench.STEP, initial)
    bench.report({"dtc_locked_delay_ps": delays[align] * 1e12, "dtc_step_delay_ps": delays[step_cycle] * 1e12,
                  "dtc_settled_delay_ps": delays[-1] * 1e12,
                  "dtc_move_after_step_ps": (delays[-1] - delays[step_cycle]) * 1e12})
    bench.record["reference_path"] = {"delays_s": delays.tolist(), "locked_cycle": align, "step_cycle": step_cycle}
    return delays - delays[align]


def check_reference_path(bench, setup, moves):
    """The DTC's run against the REFD of the settling step run: the model's REFD must move as the
    loop's did, or the comparison of the two steps says nothing."""
    from . import loopbench

    t, values = loopbench.read_loop(setup, "settling_step", False)
    refd = measure.crossings(t, values["refd"], setup.vdd / 2)
    seen = loop_path_moves(refd, 1 / F_REF, loopbench.STEP, loopbench.STEP_CYCLE)
    difference = path_difference(moves, seen)
    bench.report({"dtc_path_difference_ps": difference * 1e12})
    bench.record["reference_path"]["settling_run_moves_s"] = seen.tolist()
    return difference


def write_record(bench, name):
    bench.record["figures"] = bench.figures
    path = bench.folder / name
    path.write_text(json.dumps(bench.record, indent=1, default=float))
    return path


def run_model(setup, temperature, record_name="model.json"):
    bench = Bench(setup, temperature)
    try:
        picked, others, filter_values, delays, pump_noise, regulator_noise = measure_blocks(bench)
        td = loop_figures(bench, picked, others, filter_values, delays)
        p16 = loop_parameters(picked, 16, *filter_values, td)
        step_figures(bench, p16)
        edges, figures = reference_edges(bench, picked[16])
        edge_figures(bench, edges, figures)
        ring = ring_noise(setup, picked[16]["band"], picked[16]["vreg"])
        noise_figures(bench, p16, delays, pump_noise, regulator_noise, ring, edges)
        # the ring's start comes from the coldstart bench through the corner's plant file
        start = plant.committed_start(bench.record["corner"])
        bench.report({"ring_start_us": start * 1e6})
        bench.report(locktime.figures(locktime.lock_times(plant.plant_values(bench.record, start), bench.folder / "locktime")))
    finally:
        bench.report({"model_bench_seconds": time.monotonic() - bench.started})
        write_record(bench, record_name)
    return bench, picked


def run_loop_bench(setup, temperature):
    """The loop bench: shared calibration, the transistor loop in a thread, and meanwhile the
    model's own measurements and phase step at the same picks and measured gains."""
    from concurrent.futures import ThreadPoolExecutor

    from . import loopbench

    bench = Bench(setup, temperature)
    shared = loopbench.shared_calibration(setup)
    bench.report(shared.figures)
    failure = None
    with ThreadPoolExecutor(max_workers=1) as pool:
        future = pool.submit(loopbench.run_loop, setup, shared)
        try:
            p = shared_model(bench, shared)
            step_figures(bench, p, "model_fixed_path")
            moves = reference_moves(bench, shared)
        finally:
            try:
                result = future.result()
            except loopbench.LoopFailure as problem:
                failure, result = problem, problem.result
    bench.report(result.figures)

    # the settling run's REF edges go through the DTC, whose delay still moves when the step comes,
    # and its oscillator starts off lock by its pilot's frequency error, so the model's step starts
    # the same way (cycle 0 of the run is the model's edge 1)
    start_error = result.figures["settling_start_frequency_error_ppm"] * 1e-6
    _, _, model_settle = step_figures(bench, p, "model", moves, loopbench.STEP_CYCLE + 1, start_error)
    path_error = check_reference_path(bench, setup, moves)
    times, errors = result.step
    error, transistor_settle = agreement(model_settle, times, errors)
    bench.record["transistor_step"] = {"n": 16, "times_s": list(map(float, times)), "errors_s": list(map(float, errors)),
                                       "settle_s": transistor_settle}
    figures = {"transistor_settle_us": transistor_settle * 1e6, "transistor_undershoot_ps": -float(np.min(errors)) * 1e12}
    # without the loop's own REFD the model's step is another step, so the figure is withheld and
    # its row fails for want of it, while the loop's other rows keep theirs
    if path_error <= DTC_PATH_TOLERANCE:
        figures["model_error_pct"] = error
    else:
        print(f"model_error_pct withheld: the DTC's own run moves REFD up to {path_error * 1e12:.1f} ps away from the "
              "settling run's REFD", file=sys.stderr)
    bench.report({**figures, "model_bench_seconds": time.monotonic() - bench.started})
    write_record(bench, "loop.json")
    if failure is not None:
        raise RuntimeError(f"loop bench failed: {failure}")
    return bench


def agreement(model_settle, times, errors):
    """Model error in percent of the transistors' settling time to 100 ps, and that time."""
    transistor_settle = measure.settling_time(times, errors, 100e-12)
    if transistor_settle <= 0 or not np.isfinite(model_settle) or model_settle <= 0:
        raise ValueError(f"settling times {model_settle:g} (model) and {transistor_settle:g} s (transistors) "
                         "cannot be compared")
    return 100 * abs(model_settle - transistor_settle) / transistor_settle, transistor_settle


def shared_model(bench, shared):
    """Model of the N = 16 loop from the shared calibration's picks and gains, with this bench's
    own regulator, filter and delay measurements."""
    picked = {16: {"band": shared.band, "trim": shared.trim, "range": shared.range_bit, "vreg_estimate": shared.vreg,
                   "icp_a": shared.icp_a, "icp_up_a": shared.icp_a, "icp_dn_a": shared.icp_a}}
    bench.lock_points(picked)
    picked[16].update(vreg=shared.vreg, kvco_hz_per_v=shared.kvco_hz_per_v)
    bench.regulators(picked)
    r, c1, c2, fit_error, _, _ = bench.filter(picked)
    delays = bench.delays(picked)
    td = delays["pump_delay_s"] + delays["divider_delay_s"]
    p = loop_parameters(picked, 16, r, c1, c2, td)
    bench.report({"model_filter_r_kohm": r / 1e3, "model_filter_c1_pf": c1 * 1e12, "model_filter_c2_pf": c2 * 1e12,
                  "model_loop_delay_ps": td * 1e12, "model_bandwidth_mhz": model.unity_gain(p) / 1e6,
                  "model_phase_margin_deg": model.phase_margin(p)})
    bench.record["loops"] = {"16": p.as_dict()}
    return p
