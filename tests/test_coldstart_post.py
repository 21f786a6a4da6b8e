import numpy as np
import pytest

from benches import coldstart_post as post

VDD = 1.8
STEP = 0.1e-9
END = 5120e-9
ENABLES = (180e-9, 3700e-9)
CLEAR = 3040e-9
BANDS = (780e-9, 4300e-9)
CLOCK_HZ = 700e6
N = 16
VREG = 0.95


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


def run(cold_ring=400e-9, restart_ring=400e-9, cold_scale=1.0, restart_scale=1.0):
    """Waves of a run whose ring starts the given time after each LDO_EN, at a scale of its settled
    frequency up to the next enable."""
    t = np.arange(0, END, STEP)
    starts = [enable + delay for enable, delay in zip(ENABLES, (cold_ring, restart_ring))]
    stops = [CLEAR, END]
    clock = np.zeros_like(t)
    vreg = np.zeros_like(t)
    for start, stop, scale in zip(starts, stops, (cold_scale, restart_scale)):
        # the scaled frequency lasts 1.5 us from the start, then the ring runs settled
        middle = min(start + 1.5e-6, stop) if scale != 1.0 else start
        clock += square(t, scale * CLOCK_HZ, start, middle) + square(t, CLOCK_HZ, middle, stop)
        vreg += np.where((t >= start) & (t < stop), VREG, 0.0)
    fb = sum(square(t, CLOCK_HZ / N, start, stop) for start, stop in zip(starts, stops))
    ldo = level(t, [ENABLES[0]], [CLEAR])
    ldo = np.maximum(ldo, level(t, [ENABLES[1]]))
    b3 = np.maximum(level(t, [BANDS[0]], [CLEAR]), level(t, [BANDS[1]]))
    waves = {"v(fb)": fb, "v(clk_out)": clock, "v(vreg)": vreg, "v(vctrl)": np.full_like(t, VREG),
             "v(ldo_en)": ldo, "v(b3)": b3}
    return t, waves


def test_settled_run_counts_the_band():
    values = post.figures(*run(), VDD)
    # 32 cycles of 20 ns at 700 MHz / 16
    assert values["settled_count"] == 28
    assert values["settled_mhz"] == pytest.approx(700, rel=1e-3)
    assert values["count_error"] == 0
    assert values["cold_count"] == 28
    assert abs(values["cold_frequency_error_pct"]) < 0.1
    # an ideal step reads up to half the mean's span late
    assert values["cold_start_us"] == pytest.approx(0.405, abs=1e-3)
    assert values["restart_start_us"] == pytest.approx(0.405, abs=1e-3)
    assert values["cold_window_after_enable_us"] == pytest.approx(0.76, abs=1e-3)
    assert values["start_us"] == pytest.approx(0.405, abs=1e-3)


def test_ring_off_through_the_first_window():
    values = post.figures(*run(cold_ring=1.5e-6), VDD)
    assert values["cold_count"] == 0
    assert values["count_error"] == 28
    assert values["cold_frequency_error_pct"] == pytest.approx(-100)
    assert values["cold_vreg_error_mv"] == pytest.approx(-VREG * 1e3)
    assert values["start_us"] == pytest.approx(1.505, abs=1e-3)


@pytest.mark.parametrize("cold, restart", [(0.5, 0.9), (0.9, 0.5)])
def test_worst_of_the_two_starts(cold, restart):
    values = post.figures(*run(cold_scale=cold, restart_scale=restart), VDD)
    assert values["cold_frequency_error_pct"] == pytest.approx(100 * (cold - 1), abs=0.5)
    assert values["restart_frequency_error_pct"] == pytest.approx(100 * (restart - 1), abs=0.5)
    # the FB pulses run at the settled rate in this synthetic run, so only the clock moves
    assert values["count_error"] == 0


@pytest.mark.parametrize("cold, restart", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_start_is_the_later_of_the_two(cold, restart):
    values = post.figures(*run(cold_ring=cold, restart_ring=restart), VDD)
    assert values["start_us"] == pytest.approx(0.605, abs=1e-3)
    assert values["cold_start_us"] == pytest.approx(cold * 1e6 + 0.005, abs=1e-3)


def test_restart_without_fb_is_the_worst_count():
    values = post.figures(*run(restart_ring=1.4e-6), VDD)
    assert values["cold_count"] == 28
    assert values["restart_count"] == 0
    assert values["count_error"] == 28
    assert values["restart_start_seen"] == 0
    assert values["cold_start_seen"] == 1
    # not settled by the run's end, so the start reads as the span to the end
    assert values["restart_start_us"] == pytest.approx((END - ENABLES[1]) * 1e6, abs=1e-3)


def test_ring_ripple_on_vreg_is_averaged():
    t, waves = run()
    ripple = 0.015 * np.sin(2 * np.pi * 1e9 * t)
    waves["v(vreg)"] = np.where(waves["v(vreg)"] > 0, waves["v(vreg)"] + ripple, 0.0)
    values = post.figures(t, waves, VDD)
    assert values["cold_start_us"] == pytest.approx(0.4, abs=0.02)
    assert values["restart_start_us"] == pytest.approx(0.4, abs=0.02)


def test_slow_approach_is_not_averaged_away():
    t, waves = run()
    # 50 mV short at the ring's start, decaying with 100 ns, within 10 mV after 161 ns
    tail = np.zeros_like(t)
    for enable in ENABLES:
        start = enable + 400e-9
        tail += np.where(t >= start, -0.05 * np.exp(-(t - start) / 100e-9), 0.0)
    waves["v(vreg)"] = np.where(waves["v(vreg)"] > 0, waves["v(vreg)"] + tail, 0.0)
    values = post.figures(t, waves, VDD)
    assert values["cold_start_us"] == pytest.approx(0.4 + 0.161, abs=0.003)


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


def test_sequence_out_of_order_fails():
    t, waves = run()
    waves["v(b3)"] = level(t, [100e-9], [CLEAR])
    waves["v(b3)"] = np.maximum(waves["v(b3)"], level(t, [BANDS[1]]))
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


def test_missing_restart_fails():
    t, waves = run()
    waves["v(ldo_en)"] = level(t, [ENABLES[0]], [CLEAR])
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


def test_run_cut_short_fails():
    t, waves = run()
    keep = t < 5.0e-6
    with pytest.raises(ValueError):
        post.figures(t[keep], {name: v[keep] for name, v in waves.items()}, VDD)


def test_ring_stopped_in_the_settled_window_fails():
    t, waves = run()
    settled = (t > 2.3e-6) & (t < 3.04e-6)
    waves["v(fb)"] = np.where(settled, 0.0, waves["v(fb)"])
    with pytest.raises(ValueError):
        post.figures(t, waves, VDD)


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(FileNotFoundError):
        post.main()
    (tmp_path / "coldstart.txt").write_text("time v(fb)\n0 0\n1e-9 oops\n")
    with pytest.raises(ValueError):
        post.main()
