import numpy as np
import pytest

from benches import coldstart_post as post

VDD = 1.8
STEP = 0.1e-9
CLOCK_HZ = 700e6
N = 16
VREG = 0.95

# the decks' sequences: LDO_EN rises, band 8 settings, EN cleared, end of the run
POWER_UP = {"enables": (180e-9,), "bands": (780e-9,), "clear": None, "end": 3040e-9}
RESTART = {"enables": (180e-9, 2540e-9), "bands": (180e-9, 3140e-9), "clear": 1880e-9, "end": 3960e-9}


def square(t, hz, start, stop):
    """Logic square wave at hz between start and stop, low elsewhere."""
    phase = (t - start) * hz
    running = (t >= start) & (t < stop)
    return np.where(running & (phase % 1 < 0.5), VDD, 0.0)


def level(t, rises, falls=()):
    v = np.zeros_like(t)
    for rise in rises:
        v = np.where(t >= rise, VDD, v)
    for fall in falls:
        v = np.where(t >= fall, 0.0, v)
    return v


def run(sequence=POWER_UP, ring=400e-9, scale=1.0):
    """Waves of a run whose ring starts the given time after the judged LDO_EN, at a scale of its
    settled frequency for the first 1.5 us; a restart's first start runs settled from 400 ns."""
    t = np.arange(0, sequence["end"], STEP)
    enables, bands, clear, end = sequence["enables"], sequence["bands"], sequence["clear"], sequence["end"]
    if clear is None:
        spans = [(enables[0] + ring, end, scale)]
        ldo = level(t, enables)
        b3 = level(t, bands)
    else:
        spans = [(enables[0] + 400e-9, clear, 1.0), (enables[1] + ring, end, scale)]
        ldo = np.maximum(level(t, enables[:1], [clear]), level(t, enables[1:]))
        b3 = np.maximum(level(t, bands[:1], [clear]), level(t, bands[1:]))
    clock, fb, vreg = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for start, stop, factor in spans:
        middle = min(start + 1.5e-6, stop) if factor != 1.0 else start
        clock += square(t, factor * CLOCK_HZ, start, middle) + square(t, CLOCK_HZ, middle, stop)
        fb += square(t, CLOCK_HZ / N, start, stop)
        vreg += np.where((t >= start) & (t < stop), VREG, 0.0)
    waves = {"v(fb)": fb, "v(clk_out)": clock, "v(vreg)": vreg, "v(vctrl)": np.full_like(t, VREG),
             "v(ldo_en)": ldo, "v(b3)": b3}
    return t, waves


@pytest.mark.parametrize("sequence, window", [(POWER_UP, 0.76), (RESTART, 0.76)])
def test_settled_run_counts_the_band(sequence, window):
    values = post.figures(*run(sequence), VDD)
    # 32 cycles of 20 ns at 700 MHz / 16
    assert values["settled_count"] == 28
    assert values["settled_mhz"] == pytest.approx(700, rel=1e-3)
    assert values["count"] == 28
    assert values["count_error"] == 0
    assert abs(values["frequency_error_pct"]) < 0.1
    # an ideal step reads up to half the mean's span late
    assert values["start_us"] == pytest.approx(0.405, abs=1e-3)
    assert values["start_seen"] == 1
    assert values["window_after_enable_us"] == pytest.approx(window, abs=1e-3)


def test_ring_off_through_the_first_window():
    values = post.figures(*run(ring=1.42e-6), VDD)
    assert values["count"] == 0
    assert values["count_error"] == 28
    assert values["frequency_error_pct"] == pytest.approx(-100)
    assert values["vreg_error_mv"] == pytest.approx(-VREG * 1e3)
    assert values["start_us"] == pytest.approx(1.425, abs=1e-3)


def test_ring_late_in_the_first_window():
    # FB from 1.18 us, 0.40 us of the window at 22.9 ns a period, so 18 of its 28 edges
    values = post.figures(*run(ring=1.0e-6), VDD)
    assert values["count"] == 18
    assert values["count_error"] == 10


@pytest.mark.parametrize("scale", [0.5, 0.9])
def test_slow_ring_reads_as_a_frequency_error(scale):
    values = post.figures(*run(scale=scale), VDD)
    assert values["frequency_error_pct"] == pytest.approx(100 * (scale - 1), abs=0.5)


def test_restart_that_never_settles():
    values = post.figures(*run(RESTART, ring=1.5e-6), VDD)
    assert values["count"] == 0
    assert values["start_seen"] == 0
    # not settled by the run's end, so the start reads as the span to the end
    assert values["start_us"] == pytest.approx((RESTART["end"] - RESTART["enables"][1]) * 1e6, abs=1e-3)


def test_ring_ripple_on_vreg_is_averaged():
    t, waves = run()
    ripple = 0.015 * np.sin(2 * np.pi * 1e9 * t)
    waves["v(vreg)"] = np.where(waves["v(vreg)"] > 0, waves["v(vreg)"] + ripple, 0.0)
    assert post.figures(t, waves, VDD)["start_us"] == pytest.approx(0.4, abs=0.02)


def test_slow_approach_is_not_averaged_away():
    t, waves = run()
    # 50 mV short at the ring's start, decaying with 100 ns, within 10 mV after 161 ns
    start = POWER_UP["enables"][0] + 400e-9
    tail = np.where(t >= start, -0.05 * np.exp(-(t - start) / 100e-9), 0.0)
    waves["v(vreg)"] = np.where(waves["v(vreg)"] > 0, waves["v(vreg)"] + tail, 0.0)
    assert post.figures(t, waves, VDD)["start_us"] == pytest.approx(0.4 + 0.161, abs=0.003)


def test_running_mean_of_a_step():
    t = np.linspace(0, 100e-9, 1001)
    grid, mean = post.running_mean(t, np.where(t >= 50e-9, 1.0, 0.0), 10e-9, 0.1e-9)
    assert np.interp(44e-9, grid, mean) == pytest.approx(0.0)
    assert np.interp(50e-9, grid, mean) == pytest.approx(0.5, abs=0.02)
    assert np.interp(56e-9, grid, mean) == pytest.approx(1.0)


def test_settle_time_needs_the_hold():
    t = np.arange(0, 1e-6, 1e-9)
    v = np.where(t < 0.3e-6, 0.0, 1.0)
    v = np.where((t > 0.32e-6) & (t < 0.35e-6), 0.5, v)
    assert post.settle_time(t, v, 1.0, 0.01, 100e-9, 0, 1e-6) == pytest.approx(0.35e-6, abs=1e-9)
    assert post.settle_time(t, np.zeros_like(t), 1.0, 0.01, 100e-9, 0, 1e-6) is None


def test_band_before_enable_fails():
    t, waves = run()
    waves["v(b3)"] = level(t, [100e-9])
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


def test_restart_out_of_order_fails():
    t, waves = run(RESTART)
    waves["v(b3)"] = np.maximum(level(t, [180e-9], [1880e-9]), level(t, [2400e-9]))
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


def test_missing_restart_fails():
    t, waves = run(RESTART)
    waves["v(ldo_en)"] = level(t, [180e-9], [1880e-9])
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


@pytest.mark.parametrize("sequence, cut", [(POWER_UP, 2.9e-6), (RESTART, 3.8e-6)])
def test_run_cut_short_fails(sequence, cut):
    t, waves = run(sequence)
    keep = t < cut
    with pytest.raises(ValueError):
        post.figures(t[keep], {name: v[keep] for name, v in waves.items()}, VDD)


def test_ring_stopped_in_the_settled_window_fails():
    t, waves = run()
    settled = (t > 2.3e-6) & (t < 3.0e-6)
    waves["v(fb)"] = np.where(settled, 0.0, waves["v(fb)"])
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(FileNotFoundError):
        post.main(["coldstart"])
    (tmp_path / "restart.txt").write_text("time v(fb)\n0 0\n1e-9 oops\n")
    with pytest.raises(ValueError):
        post.main(["restart"])
    with pytest.raises(SystemExit):
        post.main(["nothing"])
