import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
import pytest

from model import corners
from model.acquisition import Controls, PFD, Plant, PlantParameters, RingCurve, divide_ratio

VCAL = [0.8, 0.95, 1.1]


def band_points(band):
    # about 1.1 GHz at VCAL mid for band 0 down to 0.55 GHz for band 15, stopping at 0.55 V
    slope = 2.8e9 / (1 + band / 15)
    return [slope * (v - 0.55) * (1 + 0.1 * (v - 0.55)) for v in VCAL]


def values(**changes):
    base = {
        "corner": "test", "vdd": 1.8, "vcal_v": VCAL, "band_frequency_hz": [band_points(b) for b in range(16)],
        "icp_unit_a": 1e-6, "r_ohm": 5e3, "c1_f": 110e-12, "c2_f": 2.2e-12,
        "regulator_numerator": [1.0], "regulator_denominator": [1.0],
        "pump_delay_s": 350e-12, "divider_delay_s": 170e-12, "on_time_s": 280e-12, "start_s": 70e-9,
    }
    base.update(changes)
    return base


def parameters(**changes):
    return PlantParameters.from_dict(values(**changes))


def running(n=16, band=0, **changes):
    p = 0 if n == 16 else n - 8
    fields = dict(bias_en=1, ldo_en=1, div_resetb=1, div_p=p, div_e=int(n == 16), band=band)
    fields.update(changes)
    return Controls(**fields)


def test_constant_current_ramps_vctrl_at_i_over_c1_plus_c2():
    p = parameters()
    plant = Plant(p, vctrl=0.5)
    network = plant.network
    current, t = 10e-6, 2e-6
    x = network.state(network.interval(plant.x, False, 0.0, current), t)
    total = p.c1_f + p.c2_f
    # after the filter's own time constant both capacitors ramp together and R carries C1's share
    drop = p.r_ohm * current * p.c1_f / total
    assert x[1] == pytest.approx(0.5 + (current * t + p.c1_f * drop) / total, rel=1e-6)
    assert x[1] - x[0] == pytest.approx(drop, rel=1e-4)
    later = network.state(network.interval(plant.x, False, 0.0, current), 2 * t)
    assert (later[1] - x[1]) / t == pytest.approx(current / total, rel=1e-6)
    falling = network.state(network.interval(plant.x, False, 0.0, -current), t)
    assert falling[1] == pytest.approx(0.5 - (current * t + p.c1_f * drop) / total, rel=1e-6)


def test_switch_pulls_vctrl_to_the_chosen_vcal():
    p = parameters()
    plant = Plant(p, vctrl=0.0)
    for select, (s0, s1) in enumerate([(1, 0), (0, 0), (0, 1)]):
        plant.x = plant.network.rest(0.0)
        for _ in range(100):
            plant.period(running(cal_en=1, cal_s0=s0, cal_s1=s1))
        assert plant.vctrl == pytest.approx(VCAL[select], abs=1e-6)
    # C1 and C2 charge through 1 kohm each, a time constant of about 110 ns
    plant.x = plant.network.rest(0.0)
    plant.period(running(cal_en=1))
    assert 0.12 < plant.x[0] < 0.25


@pytest.mark.parametrize("n, band", [(16, 0), (11, 0), (16, 15), (11, 15)])
def test_fb_period_at_fixed_vctrl_is_n_over_the_curve(n, band):
    p = parameters()
    plant = Plant(p, vctrl=VCAL[1])
    edges = []
    for _ in range(40):
        edges += [rise for rise, _ in plant.period(running(n, band, cal_en=1)).fb]
    spacing = np.diff(edges[-10:])
    assert spacing == pytest.approx(n / band_points(band)[1], rel=1e-6)
    # each pulse is one ring period wide
    rise, fall = plant.period(running(n, band, cal_en=1)).fb[0]
    assert fall - rise == pytest.approx(1 / band_points(band)[1], rel=1e-6)


def test_ring_gives_no_fb_before_its_start_time():
    p = parameters(start_s=200e-9)
    plant = Plant(p, vctrl=VCAL[1])
    seen = [bool(plant.period(running(cal_en=1)).fb) for _ in range(30)]
    assert not any(seen[:10]) and all(seen[12:])


def test_ring_stops_below_its_stop_voltage():
    curve = RingCurve(VCAL, band_points(0))
    assert curve.stop_v == pytest.approx(0.55, abs=1e-6)
    assert curve(0.5) == 0 and curve(0.56) > 0
    plant = Plant(parameters(), vctrl=0.3)
    assert not any(plant.period(running()).fb for _ in range(30))


def test_pfd_pulses_for_ref_leading_and_fb_leading():
    on = 280e-12
    pfd = PFD(on)
    # REF leads by 1 ns: UP for 1 ns plus the on-time, DN for the on-time
    assert pfd.edge("refd", 0.0) is None and pfd.up and not pfd.dn
    assert pfd.edge("fb", 1e-9) == pytest.approx(1e-9 + on)
    assert pfd.sample("refd") is False
    pfd.reset()
    assert pfd.sample("fb") is False
    pfd = PFD(on)
    assert pfd.edge("fb", 0.0) is None and pfd.dn and not pfd.up
    assert pfd.edge("refd", 2e-9) == pytest.approx(2e-9 + on)
    # edges 0.5 ns apart: both sides clear before either sample 1 ns after its edge
    pfd = PFD(on)
    pfd.edge("refd", 0.0)
    pfd.edge("fb", 0.5e-9)
    pfd.reset()
    assert pfd.sample("refd") and pfd.sample("fb")


@pytest.mark.parametrize("code, fb_at, charge", [(0, 2e-9, 32e-15), (127, 1e-9, -32e-15)])
def test_pump_charge_follows_the_leading_edge(code, fb_at, charge):
    p = parameters(start_s=1e-15)
    plant = Plant(p, vctrl=VCAL[1])
    plant.force_ratio = 1.0
    plant.dtc_code = code
    plant.phase = plant.next_fb - (fb_at - p.divider_delay_s) * 16 * 50e6

    # REFD at 0 or 3 ns, FB 2 ns after or before it: 16 uA for 2 ns either way, the on-time cancelling
    before = p.c1_f * plant.x[0] + p.c2_f * plant.x[1]
    period = plant.period(running(cp_en=1, trim=8))
    after = p.c1_f * plant.x[0] + p.c2_f * plant.x[1]
    assert period.fb[0][0] == pytest.approx(fb_at, abs=1e-15)
    assert after - before == pytest.approx(charge, rel=1e-6)
    error = plant.phase_errors()[0, 1]
    assert error == pytest.approx(2e-9 if charge > 0 else -2e-9, abs=1e-15)
    # PHASE_OK falls at the sample 1 ns after the leading edge, which still sees its side high
    assert period.phase_ok[0][1] is False


def test_dtc_code_delays_refd_from_the_next_cycle():
    plant = Plant(parameters(), vctrl=VCAL[1])
    plant.period(running(cal_en=1, dtc_code=127))
    plant.period(running(cal_en=1, dtc_code=127))
    assert plant.refd_times[0] == 0.0
    assert plant.refd_times[1] - 20e-9 == pytest.approx(3e-9, rel=1e-9)


def test_divider_codes():
    assert [divide_ratio(n - 8, 0) for n in range(11, 16)] == list(range(11, 16))
    assert divide_ratio(0, 1) == 16
    for p, e in [(2, 0), (8, 0), (3, 1), (0, 0)]:
        with pytest.raises(ValueError):
            divide_ratio(p, e)


@pytest.mark.parametrize("change", [
    {"r_ohm": float("nan")},
    {"c1_f": "110p"},
    {"c2_f": -1e-12},
    {"vcal_v": [0.95, 0.8, 1.1]},
    {"band_frequency_hz": [band_points(b) for b in range(15)]},
    {"band_frequency_hz": [band_points(b)[::-1] for b in range(16)]},
    {"regulator_denominator": [1.0, -1.0]},
    {"start_s": True},
])
def test_garbled_parameters_raise(change):
    with pytest.raises((ValueError, TypeError)):
        parameters(**change)


def test_garbled_parameter_file_raises(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(values()))
    assert PlantParameters.load(good).corner == "test"
    missing = values()
    del missing["on_time_s"]
    (tmp_path / "missing.json").write_text(json.dumps(missing))
    (tmp_path / "unknown.json").write_text(json.dumps(values(spare=1)))
    (tmp_path / "cut.json").write_text(json.dumps(values())[:-20])
    for name in ("missing", "unknown"):
        with pytest.raises(KeyError):
            PlantParameters.load(tmp_path / f"{name}.json")
    with pytest.raises(ValueError):
        PlantParameters.load(tmp_path / "cut.json")
    with pytest.raises(FileNotFoundError):
        PlantParameters.load(tmp_path / "absent.json")


def record():
    loop = {"icp_a": 18e-6, "trim": 10, "range": 0,
            "regulator": {"numerator": [0.99], "denominator": [1e-9, 1.0]}}
    return {"corner": "tt_test", "vdd": 1.8, "vcal": VCAL,
            "curves": {str(b): {"frequency_hz": band_points(b)} for b in range(16)},
            "filter": {"r_ohm": 5e3, "c1_f": 110e-12, "c2_f": 2.2e-12},
            "delays": {"pump_delay_s": 350e-12, "divider_delay_s": 170e-12, "on_time_s": 280e-12},
            "loops": {"16": loop},
            "figures": {f"n{n}_{name}": value for n in range(11, 17)
                        for name, value in (("band", 17 - n), ("trim", n - 4), ("range", 0))}}


def start_log(tmp_path, start=0.42, seen=1, name="post.log"):
    path = tmp_path / name
    path.write_text("settled_count = 29\ncount_error = 0\nstart_seen = %d\nstart_us = %g\n"
                    "window_after_enable_us = 0.76\n" % (seen, start))
    return path


def test_generator_converts_a_record(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record()))
    logs = (start_log(tmp_path, 0.42, name="cold.log"), start_log(tmp_path, 0.47, name="restart.log"))
    written = corners.generate(path, logs, tmp_path)
    values = json.loads(written.read_text())
    assert written.name == "tt_test.json"
    assert values["icp_unit_a"] == pytest.approx(1e-6)
    assert values["start_s"] == pytest.approx(0.47e-6)
    assert corners.committed_start("tt_test", tmp_path) == pytest.approx(0.47e-6)
    assert values["generated"]["record"] == str(path)
    assert values["picks"]["11"] == {"band": 6, "trim": 7, "range": 0}
    assert PlantParameters.load(written).band_frequency_hz[3] == pytest.approx(band_points(3))
    halved = record()
    halved["loops"]["16"]["range"] = 1
    assert corners.plant_values(halved, 1e-7)["icp_unit_a"] == pytest.approx(2e-6)


@pytest.mark.parametrize("cold, restart", [(0.3, 0.9), (0.9, 0.3)])
def test_ring_start_is_the_later_of_the_two(tmp_path, cold, restart):
    logs = (start_log(tmp_path, cold, name="cold.log"), start_log(tmp_path, restart, name="restart.log"))
    assert corners.ring_start(*logs) == pytest.approx(0.9e-6)


def test_ring_start_refuses_a_bad_log(tmp_path):
    with pytest.raises(ValueError):
        corners.ring_start(start_log(tmp_path, seen=0))
    with pytest.raises(ValueError):
        corners.ring_start()
    cut = tmp_path / "cut.log"
    cut.write_text("count_error = 0\nstart_us = 0.4\n")
    with pytest.raises(ValueError):
        corners.ring_start(cut)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(start_log(tmp_path).read_text().replace("start_us = 0.42", "start_us = 0.4.2"))
    with pytest.raises(ValueError):
        corners.ring_start(garbled)
    with pytest.raises(FileNotFoundError):
        corners.ring_start(tmp_path / "absent.log")
    with pytest.raises(FileNotFoundError):
        corners.committed_start("absent_corner", tmp_path)


def test_generator_refuses_an_incomplete_record():
    broken = record()
    del broken["delays"]["on_time_s"]
    with pytest.raises(ValueError):
        corners.plant_values(broken, 1e-7)
    broken = record()
    broken["curves"]["15"]["frequency_hz"] = [1.0, math.nan, 2.0]
    with pytest.raises(ValueError):
        corners.plant_values(broken, 1e-7)


def test_small_step_follows_the_phase_domain_model():
    import model
    from model.regulator import Regulator
    from regstrobe import measure

    p = PlantParameters.load(Path(__file__).resolve().parents[1] / "model" / "corners" / "tt_1v80_27.json")
    band, trim, n = 5, 10, 16
    frequency = np.logspace(3, 9, 121)
    transfer = np.polyval(p.regulator_numerator, 2j * np.pi * frequency) / np.polyval(p.regulator_denominator, 2j * np.pi * frequency)
    regulator = Regulator(frequency, transfer / transfer[0].real)

    # start at the lock voltage with FB on REFD
    curve = RingCurve(p.vcal_v, p.band_frequency_hz[band])
    roots = np.roots([curve.a, curve.b, curve.c - n * p.f_ref_hz])
    vctrl = float(min(roots, key=lambda root: abs(root - p.vcal_v[1])).real)
    plant = Plant(PlantParameters.from_dict(p.as_dict() | {"start_s": 1e-15}), vctrl=vctrl)
    controls = running(n, band, cp_en=1, trim=trim)
    plant.phase = plant.next_fb - (20e-9 - p.divider_delay_s) * n * p.f_ref_hz
    plant.period(controls, reference=False)
    for _ in range(100):
        plant.period(controls)
    first = len(plant.refd_times) + 1
    controls.dtc_code = 42
    for _ in range(61):
        plant.period(controls)
    errors = plant.phase_errors()
    errors = errors[errors[:, 0] >= plant.refd_times[first] - 1e-12]
    step = 42 * p.dtc_step_s

    # the model's step moves REF earlier, the DTC moves REFD later: the same error with its sign turned
    gain = float((curve(vctrl + 1e-4) - curve(vctrl - 1e-4)) / 2e-4)
    loop = model.LoopParameters(icp_a=p.icp_unit_a * (8 + trim), r_ohm=p.r_ohm, c1_f=p.c1_f, c2_f=p.c2_f,
                                kvco_hz_per_v=gain, n=n, f_ref_hz=p.f_ref_hz,
                                td_s=p.pump_delay_s + p.divider_delay_s, regulator=regulator)
    times, expected = model.phase_step(loop, step, cycles=60)
    assert -errors[0, 1] == pytest.approx(step, abs=2e-12)
    assert np.max(np.abs(-errors[:60, 1] - expected)) < 15e-12
    assert measure.settling_time(errors[:60, 0] - errors[0, 0], -errors[:60, 1], 100e-12) == pytest.approx(
        measure.settling_time(times, expected, 100e-12), rel=0.1)
