import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_post", ROOT / "benches" / "ring_post.py")
ring_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_post)


def clock(f_clock=800e6, rise_tie=10e-12, fall_tie=30e-12, f_ripple=10e6, stop=460e-9, step=2e-12):
    """Square wave with TIE of peak rise_tie on its rising edges and fall_tie on its falling ones.

    The TIE is a cosine from the start of the last four ripple periods, so it has no linear
    part there and its peak-to-peak is exactly twice the amplitude.
    """
    period = 1 / f_clock
    count = int(stop / period) - 1
    n = np.arange(1, count)
    start = stop - 4 / f_ripple
    rises = n * period + rise_tie * np.cos(2 * np.pi * f_ripple * (n * period - start))
    falls = (n + 0.5) * period + fall_tie * np.cos(2 * np.pi * f_ripple * ((n + 0.5) * period - start))
    ramp = 20e-12
    times = np.column_stack([rises - ramp, rises + ramp, falls - ramp, falls + ramp]).ravel()
    values = np.tile([0.0, 1.8, 1.8, 0.0], n.size)
    t = np.arange(0, stop, step)
    return t, np.interp(t, times, values, left=0.0, right=0.0)


def write_bands(path, f_low, f_mid, f_high, header=True):
    lines = [" band f_low f_mid f_high"] if header else []
    for band, row in enumerate(zip(f_low, f_mid, f_high)):
        lines.append(f" {band:.7e} " + " ".join(f"{value:.7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def bands():
    f_low = 600e6 * 0.96 ** np.arange(16)
    return f_low, 1.4 * f_low, 1.8 * f_low


# cover

def test_cover_picks_lowest_low_and_highest_high():
    assert ring_post.cover([500e6, 450e6, 480e6], [900e6, 800e6, 950e6]) == (450e6, 950e6)
    assert ring_post.cover([480e6, 450e6, 500e6], [950e6, 800e6, 900e6]) == (450e6, 950e6)


# overlap

def test_overlap_of_ordered_pair():
    percent = ring_post.overlaps([100.0, 90.0], [200.0, 180.0])
    assert percent == pytest.approx([100 * 80 / 140])


def test_gap_is_negative():
    percent = ring_post.overlaps([100.0, 80.0], [120.0, 95.0])
    assert percent == pytest.approx([-100 * 5 / 97.5])


def test_slower_code_running_faster_is_negative():
    percent = ring_post.overlaps([90.0, 100.0], [180.0, 200.0])
    assert percent == pytest.approx([-100 * 80 / 140])


def test_equal_neighbours_are_negative():
    assert ring_post.overlaps([100.0, 100.0], [200.0, 200.0])[0] < 0


def test_least_overlap_found_in_either_pair():
    narrow_first = ring_post.overlaps([100.0, 95.0, 50.0], [130.0, 105.0, 104.0])
    narrow_last = ring_post.overlaps([100.0, 70.0, 60.0], [130.0, 125.0, 80.0])
    assert np.argmin(narrow_first) == 0
    assert np.argmin(narrow_last) == 1
    assert np.min(narrow_first) == pytest.approx(100 * 5 / 102.5)
    assert np.min(narrow_last) == pytest.approx(100 * 10 / 75)


def test_band_that_does_not_rise_fails():
    with pytest.raises(ValueError):
        ring_post.overlaps([100.0, 90.0], [200.0, 90.0])


def test_unequal_limit_lists_fail():
    with pytest.raises(ValueError):
        ring_post.overlaps([100.0, 90.0, 80.0], [200.0, 180.0])


# ripple tie

def test_tie_of_rising_edges_known_amplitude():
    t, v = clock(rise_tie=10e-12, fall_tie=30e-12)
    tie, frequency = ring_post.ripple_tie(t, v)
    assert tie == pytest.approx(20e-12, rel=0.02)
    assert frequency == pytest.approx(800e6, rel=1e-4)


def test_tie_scales_with_amplitude():
    t, v = clock(rise_tie=5e-12, fall_tie=30e-12)
    tie, _ = ring_post.ripple_tie(t, v)
    assert tie == pytest.approx(10e-12, rel=0.02)


def test_tie_uses_only_the_last_four_ripple_periods():
    t, v = clock(rise_tie=10e-12, fall_tie=10e-12)

    # a large phase step early in the record lies outside the window
    v = np.where(t < 50e-9, np.roll(v, 200), v)
    tie, _ = ring_post.ripple_tie(t, v)
    assert tie == pytest.approx(20e-12, rel=0.02)


def test_short_record_fails():
    t, v = clock(stop=300e-9)
    with pytest.raises(ValueError):
        ring_post.ripple_tie(t, v)


def test_flat_record_fails():
    t = np.arange(0, 460e-9, 5e-12)
    with pytest.raises(ValueError):
        ring_post.ripple_tie(t, np.zeros_like(t))


# files

def test_band_file_read_with_and_without_header(tmp_path):
    f_low, f_mid, f_high = bands()
    for header in (True, False):
        path = tmp_path / f"bands_{header}.txt"
        write_bands(path, f_low, f_mid, f_high, header)
        read = ring_post.read_bands(path)
        assert np.allclose(read[0], f_low, rtol=1e-6)
        assert np.allclose(read[2], f_high, rtol=1e-6)


@pytest.mark.parametrize("damage", ["short", "text", "nan", "column", "negative", "order"])
def test_garbled_band_file_fails(tmp_path, damage):
    f_low, f_mid, f_high = bands()
    path = tmp_path / "ring_bands.txt"
    write_bands(path, f_low, f_mid, f_high)
    lines = path.read_text().splitlines()
    if damage == "short":
        lines = lines[:-1]
    elif damage == "text":
        lines[5] = lines[5].replace("e+08", "x+08", 1)
    elif damage == "nan":
        lines[5] = " 4.0 nan 1e9 2e9"
    elif damage == "column":
        lines[5] = " 4.0 1e9 2e9"
    elif damage == "negative":
        lines[16] = " 15.0 -1.0e9 1e9 2e9"
    elif damage == "order":
        lines[1], lines[2] = lines[2], lines[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        ring_post.read_bands(path)


def test_missing_band_file_fails(tmp_path):
    with pytest.raises(OSError):
        ring_post.read_bands(tmp_path / "ring_bands.txt")


def test_main_prints_the_figures(tmp_path, capsys):
    f_low, f_mid, f_high = bands()
    write_bands(tmp_path / "ring_bands.txt", f_low, f_mid, f_high)
    t, v = clock(rise_tie=10e-12, fall_tie=30e-12, step=5e-12)
    rows = ["time v(clk_out) v(osc)"] + [f"{a:.9e} {b:.6e} {b / 2:.6e}" for a, b in zip(t, v)]
    (tmp_path / "ring_ripple.txt").write_text("\n".join(rows) + "\n")

    ring_post.main(["ring_post.py", str(tmp_path)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)

    assert figures["cover_low_mhz"] == pytest.approx(600 * 0.96**15, rel=1e-4)
    assert figures["cover_high_mhz"] == pytest.approx(1080, rel=1e-4)
    top, bottom = 1.8 * 0.96, 1.0
    assert figures["overlap_min_pct"] == pytest.approx(100 * (top - bottom) / ((top + bottom) / 2), abs=0.01)
    assert figures["supply_tie_pp_ps"] == pytest.approx(20, rel=0.02)
    assert figures["ripple_clock_mhz"] == pytest.approx(800, rel=1e-4)
    assert not math.isnan(figures["ring_tie_pp_ps"])


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        ring_post.main(["ring_post.py"])
