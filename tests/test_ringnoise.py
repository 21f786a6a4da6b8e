import numpy as np
import pytest

from regstrobe import ngspice, ringnoise
from regstrobe.loopbench import Setup

PERIOD = 1.25e-9
QMAX = 1e-12
CHARGE = 0.02 * QMAX

RING = """.subckt ring VREG B0 B1 B2 B3 OSC VSS
XN1 n1 OSC VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=90 nf=1 $ stage
XP1 n1 OSC VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=180 nf=1
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=90 nf=1
XP2 n2 n1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=180 nf=1
XN3 OSC n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=90 nf=1
XP3 OSC n2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=180
+ nf=1
XS0A b0a g0 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=8 nf=1
XC0A OSC b0a sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 m=1
.ends ring
"""


def record(gammas, phases, settle_first=True):
    """Edges of an unkicked and a kicked ring, one kick every third cycle at the given phases."""
    reference = 10e-9 + PERIOD * np.arange(60)
    centres = 10e-9 + PERIOD * (3 * np.arange(len(gammas)) + 2 + np.asarray(phases))
    kicked = reference.copy()
    for centre, gamma in zip(centres, gammas):
        shift = -gamma * CHARGE / QMAX * PERIOD / (2 * np.pi)
        later = reference > centre
        kicked[later] += shift
        # the first edge after a kick has not settled yet
        if settle_first:
            first = np.flatnonzero(later)[0]
            kicked[first] += 0.7 * shift
    return reference, kicked, centres


def test_isf_of_a_known_record():
    gammas = [0.5, -1.2, 0.8, 0.0, -0.3]
    phases = [0.1, 0.35, 0.6, 0.8, 0.95]
    reference, kicked, centres = record(gammas, phases)
    found_phases, sensitivity = ringnoise.isf_samples(reference, kicked, centres, CHARGE, PERIOD)
    # each kick lands later in the cycle by the advance of the kicks before it
    advance = np.cumsum([0] + gammas[:-1]) * CHARGE / QMAX / (2 * np.pi)
    assert found_phases == pytest.approx(np.array(phases) + advance, abs=1e-9)
    assert sensitivity * QMAX == pytest.approx(gammas, abs=1e-6)


def test_isf_sign_and_scale():
    # an advance (earlier edges) is positive, and twice the charge for the same shift halves it
    reference, kicked, centres = record([0.5, 0.5], [0.2, 0.7])
    _, sensitivity = ringnoise.isf_samples(reference, kicked, centres, CHARGE, PERIOD)
    assert sensitivity * QMAX == pytest.approx([0.5, 0.5], rel=1e-6)
    _, halved = ringnoise.isf_samples(reference, kicked, centres, 2 * CHARGE, PERIOD)
    assert halved * QMAX == pytest.approx([0.25, 0.25], rel=1e-6)


def test_kick_charge_and_centroid():
    amplitude = 1e-3
    rise, width = ringnoise.KICK_RISE, ringnoise.KICK_WIDTH
    t = np.array([0, rise, rise + width, 2 * rise + width])
    current = np.array([0, amplitude, amplitude, 0])
    fine = np.linspace(0, t[-1], 20001)
    shape = np.interp(fine, t, current)
    charge = np.trapezoid(shape, fine)
    assert charge == pytest.approx(amplitude * (rise + width), rel=1e-6)
    centroid = np.trapezoid(shape * fine, fine) / charge
    centres = ringnoise.kick_centres([1e-9, 2e-9, 3e-9], 4e-9, 4)
    assert centres - [1e-9, 2e-9, 3e-9, 5e-9] == pytest.approx([centroid] * 4, rel=1e-6)


def test_slipped_cycle_and_early_reading_fail():
    reference, kicked, centres = record([0.5, 0.5], [0.2, 0.7])
    with pytest.raises(ValueError):
        ringnoise.isf_samples(reference, np.delete(kicked, 7), centres, CHARGE, PERIOD)
    crowded = np.array([centres[0], centres[0] + 0.4 * PERIOD])
    with pytest.raises(ValueError):
        ringnoise.isf_samples(reference, kicked, crowded, CHARGE, PERIOD)
    with pytest.raises(ValueError):
        ringnoise.isf_samples(reference, kicked, centres, -CHARGE, PERIOD)
    garbled = kicked.copy()
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        ringnoise.isf_samples(reference, garbled, centres, CHARGE, PERIOD)


def test_white_and_flicker_against_hand_figures():
    # sensitivity h0 cos(2 pi x) + d, white noise s0 (1 + sin(2 pi x)), flicker of constant density
    # k / f over the whole cycle, sampled at uneven phases
    phases = np.sort(np.concatenate([np.linspace(0, 1, 40, endpoint=False), [0.013, 0.517]]))
    h0, d, s0, k = 1e12, 2e11, 1e-22, 1e-14
    sensitivity = h0 * np.cos(2 * np.pi * phases) + d
    white = s0 * (1 + np.sin(2 * np.pi * phases))
    frequency = np.logspace(3, 9, 13)
    flicker = np.outer(np.ones(phases.size), k / frequency)
    shares = ringnoise.group_shares(frequency, {
        "nmos thermal": [(phases, sensitivity, white, np.zeros_like(flicker))],
        "nmos flicker": [(phases, sensitivity, np.zeros(phases.size), flicker)],
    })
    # the sine averages out against (h0 cos + d)^2
    hand_white = (h0**2 / 2 + d**2) * s0 / (2 * np.pi) ** 2
    assert shares["nmos thermal"].white == pytest.approx(hand_white, rel=0.01)
    assert shares["nmos flicker"].flicker == pytest.approx(d**2 * k / (2 * np.pi) ** 2, rel=0.02)
    assert shares["nmos flicker"].exponent == pytest.approx(1.0, abs=1e-6)
    noise = ringnoise.RingNoise(800e6, QMAX, {}, shares)
    assert noise.s_phi([1e6])[0] == pytest.approx(hand_white / 1e12 + d**2 * k / (2 * np.pi) ** 2 / 1e18, rel=0.02)
    assert noise.flicker_corner_hz() == pytest.approx(d**2 * k / (2 * np.pi) ** 2 / hand_white, rel=0.03)


def test_two_devices_add_in_power():
    phases = np.linspace(0, 1, 16, endpoint=False)
    sensitivity = np.full(16, 1e12)
    frequency = np.logspace(3, 9, 13)
    member = (phases, sensitivity, np.full(16, 1e-22), np.zeros((16, 13)))
    one = ringnoise.group_shares(frequency, {"pmos thermal": [member]})["pmos thermal"]
    two = ringnoise.group_shares(frequency, {"pmos thermal": [member, member]})["pmos thermal"]
    assert one.white == pytest.approx(1e2 / (2 * np.pi) ** 2, rel=1e-9)
    assert two.white == pytest.approx(2 * one.white, rel=1e-9)


def test_loop_jitter_of_white_noise():
    # a loop far below the band leaves the free-running ring: variance a (1/f1 - 1/f2)
    a = 10.0
    noise = ringnoise.RingNoise(800e6, QMAX, {}, {"nmos thermal": ringnoise.Share(a, 0.0, 1.0)})
    jitter = ringnoise.loop_jitter(noise, bandwidth_hz=1.0, start=1e4, stop=2.5e7)
    assert jitter == pytest.approx(np.sqrt(a * (1 / 1e4 - 1 / 2.5e7)) / (2 * np.pi * 800e6), rel=0.01)
    assert ringnoise.loop_jitter(noise, bandwidth_hz=2e6) < jitter / 2


def test_ring_devices_and_probed_ring():
    devices = ringnoise.ring_devices(RING)
    assert [(d.name, d.kind, d.drain, d.gate) for d in devices] == [
        ("xn1", "nmos", "n1", "osc"), ("xp1", "pmos", "n1", "osc"), ("xn2", "nmos", "n2", "n1"),
        ("xp2", "pmos", "n2", "n1"), ("xn3", "nmos", "osc", "n2"), ("xp3", "pmos", "osc", "n2")]
    assert devices[5].parameters == "L=0.35 W=180 nf=1"
    probed, ports = ringnoise.probed_ring(RING)
    assert probed.splitlines()[0].split()[1:] == ["ring_probed", *ports, "n1", "n2"]
    with pytest.raises(ValueError):
        ringnoise.ring_devices(RING.replace("XP2 n2", "XP2 n9"))
    with pytest.raises(ValueError):
        ringnoise.probed_ring(RING.replace(".subckt ring", ".subckt oscillator"))


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_device_noise_from_a_raw_file(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise.m.xc0.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xc0.msky130_fd_pr__nfet_01v8_lvt.1overf", "onoise.m.xc0.msky130_fd_pr__nfet_01v8_lvt.id"]
    rows = []
    for frequency in (1e3, 1e6, 1e9):
        slow, white = np.sqrt(1e-18 / frequency), 1e-11
        rows.append([frequency, 0, np.hypot(slow, white), slow, white])
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(names, rows))
    frequency, white, flicker = ringnoise.copy_noise(ringnoise.read_ascii_raw(path), 1)
    assert white == pytest.approx([1e-22], rel=1e-6)
    assert flicker[0] == pytest.approx(1e-18 / frequency, rel=1e-9)
    with pytest.raises(ValueError):
        ringnoise.copy_noise(ringnoise.read_ascii_raw(path), 2)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ringnoise.read_ascii_raw(tmp_path / "absent.raw")
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[1e3, 1e-9], [1e4, 1e-9]]).replace("1.000000000000000e-09", "x", 1))
    with pytest.raises(ValueError):
        ringnoise.read_ascii_raw(path)
    path.write_text(raw_text(["frequency", "onoise_spectrum"], [[1e3, 1e-9], [1e4, 1e-9]]).rsplit("\n", 2)[0])
    with pytest.raises(ValueError):
        ringnoise.read_ascii_raw(path)


def test_a_run_that_prints_nothing_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name, *rest: "no figures here\n")
    setup = Setup(tmp_path, 1.8, str(tmp_path / "header.spice"), str(netlist))
    with pytest.raises(ngspice.SimulationError):
        ringnoise.phase_noise(setup, 7, 0.93)
