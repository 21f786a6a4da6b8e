import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_post", ROOT / "benches" / "ring_post.py")
ring_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_post)


def clock(f_clock=800e6, rise_tie=10e-12, fall_tie=30e-12, f_ripple=10e6, stop=460e-9, step=2e-12,
          phase=0.0, drift=None):
    """Square wave whose rising edges carry a TIE of peak rise_tie and falling edges fall_tie.

    The TIE is a cosine of the given phase from the start of the last four ripple periods, plus
    drift(time) on both edges, so with no drift its peak-to-peak is exactly twice the peak.
    """
    period = 1 / f_clock
    count = int(stop / period) - 1
    n = np.arange(1, count)
    start = stop - 4 / f_ripple

    def late(times, peak):
        shift = peak * np.cos(2 * np.pi * f_ripple * (times - start) + phase)
        return times + shift + (drift(times) if drift else 0)

    rises = late(n * period, rise_tie)
    falls = late((n + 0.5) * period, fall_tie)
    ramp = 20e-12
    times = np.column_stack([rises - ramp, rises + ramp, falls - ramp, falls + ramp]).ravel()
    values = np.tile([0.0, 1.8, 1.8, 0.0], n.size)
    t = np.arange(0, stop, step)
    return t, np.interp(t, times, values, left=0.0, right=0.0)


def settling(times):
    """Phase drift of a clock whose frequency settles 0.5% with a 1 us time constant.

    Over the window this is about 1.5 ns of TIE, of which 80 ps is not a straight line.
    """
    return -0.005 * 1e-6 * (1 - np.exp(-times / 1e-6))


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
    tie, frequency, trend = ring_post.ripple_tie_pp(t, v)
    assert tie == pytest.approx(20e-12, rel=0.02)
    assert frequency == pytest.approx(800e6, rel=1e-4)
    assert trend < 0.5e-12


def test_tie_scales_with_amplitude():
    t, v = clock(rise_tie=5e-12, fall_tie=30e-12)
    tie, _, _ = ring_post.ripple_tie_pp(t, v)
    assert tie == pytest.approx(10e-12, rel=0.02)


@pytest.mark.parametrize("phase", [0.0, 0.5, np.pi / 2, 2.0, np.pi])
def test_tie_at_every_ripple_phase(phase):
    # a sine over whole periods tilts a plain least-squares line by up to 15% of its peak
    t, v = clock(rise_tie=10e-12, fall_tie=10e-12, phase=phase)
    tie, _, _ = ring_post.ripple_tie_pp(t, v)
    assert tie == pytest.approx(20e-12, rel=0.03)


@pytest.mark.parametrize("phase", [0.0, 0.7, np.pi / 2])
def test_settling_drift_is_removed(phase):
    t, v = clock(rise_tie=10e-12, fall_tie=10e-12, phase=phase, drift=settling)
    tie, _, trend = ring_post.ripple_tie_pp(t, v)
    assert tie == pytest.approx(20e-12, rel=0.03)
    assert trend > 50e-12


def test_quadratic_drift_is_removed():
    t, v = clock(rise_tie=10e-12, fall_tie=10e-12, drift=lambda times: 300e-12 * (times / 460e-9) ** 2)
    tie, _, _ = ring_post.ripple_tie_pp(t, v)
    assert tie == pytest.approx(20e-12, rel=0.03)


def test_tie_is_positive_for_late_edges():
    t, v = clock(rise_tie=10e-12, fall_tie=10e-12, phase=0.7, drift=settling)
    edges, tie, _ = ring_post.ripple_tie(t, v)
    start = t[-1] - 4 / 10e6
    expected = 10e-12 * np.cos(2 * np.pi * 10e6 * (edges - start) + 0.7)
    assert np.max(np.abs(tie - expected)) < 1.5e-12


def test_tie_uses_only_the_last_four_ripple_periods():
    t, v = clock(rise_tie=10e-12, fall_tie=10e-12)

    # a large phase step early in the record lies outside the window
    v = np.where(t < 50e-9, np.roll(v, 200), v)
    tie, _, _ = ring_post.ripple_tie_pp(t, v)
    assert tie == pytest.approx(20e-12, rel=0.02)


def test_short_record_fails():
    t, v = clock(stop=300e-9)
    with pytest.raises(ValueError):
        ring_post.ripple_tie(t, v)


def test_flat_record_fails():
    t = np.arange(0, 460e-9, 5e-12)
    with pytest.raises(ValueError):
        ring_post.ripple_tie(t, np.zeros_like(t))


def test_record_with_nan_fails():
    t, v = clock()
    v[len(v) - 5000] = np.nan
    with pytest.raises(ValueError):
        ring_post.ripple_tie(t, v)


# tie against the run without ripple

def wander(times):
    """Settling with a 3.6 MHz wobble of 4 ps, which a cubic leaves in the window."""
    return settling(times) + 4e-12 * np.sin(2 * np.pi * 3.6e6 * times)


def test_difference_known_amplitude():
    t, v = clock(rise_tie=10e-12, fall_tie=30e-12, phase=0.7, drift=wander, step=5e-12)
    t_quiet, v_quiet = clock(rise_tie=0.0, fall_tie=0.0, drift=wander, step=5e-12)
    edges, tie, _ = ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)
    assert np.ptp(tie) == pytest.approx(20e-12, rel=0.03)
    start = t[-1] - 4 / 10e6
    expected = 10e-12 * np.cos(2 * np.pi * 10e6 * (edges - start) + 0.7)
    assert np.max(np.abs(tie - expected)) < 1.5e-12

    # the wander alone would read as ripple without the run to compare
    alone, _, _ = ring_post.ripple_tie_pp(t, v)
    assert alone > 1.1 * np.ptp(tie)


def test_difference_scales_with_amplitude():
    t_quiet, v_quiet = clock(rise_tie=0.0, fall_tie=0.0, drift=wander, step=5e-12)
    t, v = clock(rise_tie=5e-12, fall_tie=0.0, drift=wander, step=5e-12)
    _, small, _ = ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)
    t, v = clock(rise_tie=10e-12, fall_tie=0.0, drift=wander, step=5e-12)
    _, large, _ = ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)
    assert np.ptp(large) / np.ptp(small) == pytest.approx(2, rel=0.03)


def test_difference_swapped_runs_change_sign():
    t, v = clock(rise_tie=10e-12, fall_tie=0.0, drift=wander, step=5e-12)
    t_quiet, v_quiet = clock(rise_tie=0.0, fall_tie=0.0, drift=wander, step=5e-12)
    edges, tie, _ = ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)
    swapped_edges, swapped, _ = ring_post.ripple_tie_difference(t_quiet, v_quiet, t, v)
    start = t[-1] - 4 / 10e6
    assert tie[0] == pytest.approx(10e-12 * np.cos(2 * np.pi * 10e6 * (edges[0] - start)), abs=1e-12)
    assert swapped[0] == pytest.approx(-tie[0], abs=1e-12)


def test_runs_that_do_not_end_together_fail():
    t, v = clock(rise_tie=10e-12, step=5e-12)
    t_quiet, v_quiet = clock(rise_tie=0.0, stop=470e-9, step=5e-12)
    with pytest.raises(ValueError):
        ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)


def test_runs_at_other_frequencies_fail():
    t, v = clock(rise_tie=10e-12, step=5e-12)
    t_quiet, v_quiet = clock(f_clock=810e6, rise_tie=0.0, step=5e-12)
    with pytest.raises(ValueError):
        ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)


def test_short_pair_fails():
    t, v = clock(rise_tie=10e-12, stop=300e-9, step=5e-12)
    t_quiet, v_quiet = clock(rise_tie=0.0, stop=300e-9, step=5e-12)
    with pytest.raises(ValueError):
        ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)


def test_pair_with_nan_fails():
    t, v = clock(rise_tie=10e-12, step=5e-12)
    t_quiet, v_quiet = clock(rise_tie=0.0, step=5e-12)
    v_quiet[len(v_quiet) - 3000] = np.nan
    with pytest.raises(ValueError):
        ring_post.ripple_tie_difference(t, v, t_quiet, v_quiet)


# supply ripple on a node

def rail(amplitude=0.5e-3, phase=0.0, stop=460e-9, mean=0.9, harmonic=0.0, early=0.0):
    """VREG-like record: mean, 10 MHz ripple of the given amplitude, 800 MHz switching and drift.

    Steps crowd near every ring edge as the simulator's do. The 20 MHz harmonic and a ripple of
    the early part before the window must not count.
    """
    coarse = np.arange(0, stop, 20e-12)
    fine = (np.arange(0, stop, 1.25e-9)[:, None] + np.linspace(0, 40e-12, 9)[None, :]).ravel()
    t = np.unique(np.concatenate([coarse, fine[fine < stop]]))
    start = stop - 4 / 10e6
    angle = 2 * np.pi * 10e6 * (t - start) + phase
    v = mean + amplitude * np.sin(angle) + harmonic * np.sin(2 * angle)
    ring = 2 * np.pi * 800e6 * t
    v += 20e-3 * np.sin(ring) + 6e-3 * np.sin(3 * ring) + 2e-3 * t / stop
    v += np.where(t < start, early * np.sin(angle), 0)
    return t, v


@pytest.mark.parametrize("phase", [0.0, 1.0, np.pi / 2, 2.5])
def test_ripple_known_amplitude(phase):
    t, v = rail(amplitude=0.5e-3, phase=phase)
    ripple, mean = ring_post.ripple_pp(t, v)
    assert ripple == pytest.approx(1.0e-3, rel=0.03)
    assert mean == pytest.approx(0.901, abs=1e-3)


def test_ripple_scales_with_amplitude():
    small, _ = ring_post.ripple_pp(*rail(amplitude=0.25e-3))
    large, _ = ring_post.ripple_pp(*rail(amplitude=0.5e-3))
    assert large / small == pytest.approx(2, rel=0.03)


def test_ripple_leaves_out_harmonic_and_earlier_record():
    t, v = rail(amplitude=0.5e-3, harmonic=2e-3, early=10e-3)
    ripple, _ = ring_post.ripple_pp(t, v)
    assert ripple == pytest.approx(1.0e-3, rel=0.03)


def test_short_ripple_record_fails():
    t, v = rail(stop=300e-9)
    with pytest.raises(ValueError):
        ring_post.ripple_pp(t, v)


def test_ripple_record_with_nan_fails():
    t, v = rail()
    v[len(v) - 100] = np.nan
    with pytest.raises(ValueError):
        ring_post.ripple_pp(t, v)


def test_unequal_ripple_record_fails():
    t, v = rail()
    with pytest.raises(ValueError):
        ring_post.ripple_pp(t, v[:-1])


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
    _, ring = clock(rise_tie=30e-12, fall_tie=10e-12, step=5e-12)
    _, quiet = clock(rise_tie=0.0, fall_tie=0.0, step=5e-12)
    quiet_rows = ["time v(clk_out) v(osc)"] + [f"{a:.9e} {b:.6e} {b / 2:.6e}" for a, b in zip(t, quiet)]
    (tmp_path / "ring_reference.txt").write_text("\n".join(quiet_rows) + "\n")
    vreg = 0.9 + 0.4e-3 * np.sin(2 * np.pi * 10e6 * t)
    vctrl = 0.9 + 0.1e-3 * np.cos(2 * np.pi * 10e6 * t)
    rows = ["time v(clk_out) v(osc) v(vreg) v(vctrl)"] + [
        f"{a:.9e} {b:.6e} {c / 2:.6e} {d:.9e} {e:.9e}" for a, b, c, d, e in zip(t, v, ring, vreg, vctrl)
    ]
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
    assert figures["ring_tie_pp_ps"] == pytest.approx(60, rel=0.02)
    assert figures["ripple_clock_mhz"] == pytest.approx(800, rel=1e-4)
    assert figures["tie_trend_pp_ps"] < 0.5
    assert figures["start_tie_pp_ps"] < 0.5
    assert figures["vreg_ripple_pp_mv"] == pytest.approx(0.8, rel=0.02)
    assert figures["vctrl_ripple_pp_mv"] == pytest.approx(0.2, rel=0.02)


def test_main_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        ring_post.main(["ring_post.py"])


def test_missing_ripple_file_fails(tmp_path):
    f_low, f_mid, f_high = bands()
    write_bands(tmp_path / "ring_bands.txt", f_low, f_mid, f_high)
    with pytest.raises(OSError):
        ring_post.main(["ring_post.py", str(tmp_path)])


def write_runs(path, reference_columns=3):
    f_low, f_mid, f_high = bands()
    write_bands(path / "ring_bands.txt", f_low, f_mid, f_high)
    t, v = clock(rise_tie=10e-12, step=5e-12)
    rows = ["time v(clk_out) v(osc) v(vreg) v(vctrl)"] + [f"{a:.9e} {b:.6e} {b:.6e} 0.9 0.9" for a, b in zip(t, v)]
    (path / "ring_ripple.txt").write_text("\n".join(rows) + "\n")
    _, quiet = clock(rise_tie=0.0, step=5e-12)
    rows = ["time v(clk_out) v(osc)"] + [" ".join([f"{a:.9e}"] + [f"{b:.6e}"] * (reference_columns - 1)) for a, b in zip(t, quiet)]
    (path / "ring_reference.txt").write_text("\n".join(rows) + "\n")


def test_missing_reference_file_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ring_reference.txt").unlink()
    with pytest.raises(OSError):
        ring_post.main(["ring_post.py", str(tmp_path)])


def test_garbled_reference_file_fails(tmp_path):
    write_runs(tmp_path, reference_columns=2)
    with pytest.raises(ValueError):
        ring_post.main(["ring_post.py", str(tmp_path)])


def test_runs_read_from_files(tmp_path, capsys):
    write_runs(tmp_path)
    ring_post.main(["ring_post.py", str(tmp_path)])
    assert "supply_tie_pp_ps = 20." in capsys.readouterr().out


def test_garbled_ripple_file_fails(tmp_path):
    f_low, f_mid, f_high = bands()
    write_bands(tmp_path / "ring_bands.txt", f_low, f_mid, f_high)
    t, v = clock(step=5e-12)
    rows = ["time v(clk_out) v(osc) v(vreg) v(vctrl)"] + [f"{a:.9e} {b:.6e} {b:.6e} 0.9" for a, b in zip(t, v)]
    (tmp_path / "ring_ripple.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        ring_post.main(["ring_post.py", str(tmp_path)])


# bank bench

def write_bank(path, f_low, f_high, bands=(7, 8), header=True):
    lines = [" band f_low f_high"] if header else []
    for band, low, high in zip(bands, f_low, f_high):
        lines.append(f" {band:.7e} {low:.7e} {high:.7e}")
    path.write_text("\n".join(lines) + "\n")


def bank_overlap(tmp_path, capsys, f_low, f_high):
    write_bank(tmp_path / "ring_bank.txt", f_low, f_high)
    ring_post.main(["ring_post.py", "bank", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["overlap_pct"]
    return float(printed["overlap_pct"])


def test_bank_overlap_known_answer(tmp_path, capsys):
    # bands 7 and 8 share 500 to 900 MHz, 57.14% of its middle
    assert bank_overlap(tmp_path, capsys, [500e6, 450e6], [1000e6, 900e6]) == pytest.approx(57.14, abs=0.01)


def test_bank_faster_upper_code_is_negative(tmp_path, capsys):
    # the same span with band 8 running faster than band 7, as with its bank drawn too small
    assert bank_overlap(tmp_path, capsys, [450e6, 500e6], [900e6, 1000e6]) == pytest.approx(-57.14, abs=0.01)


def test_bank_gap_is_negative(tmp_path, capsys):
    # band 8 tops out at 400 MHz below band 7's 500: a gap of 22.2% of 450 MHz
    assert bank_overlap(tmp_path, capsys, [500e6, 300e6], [900e6, 400e6]) == pytest.approx(-22.22, abs=0.01)


def test_bank_file_read_without_header(tmp_path):
    write_bank(tmp_path / "ring_bank.txt", [450e6, 420e6], [1065e6, 1005e6], header=False)
    f_low, f_high = ring_post.read_bank(tmp_path / "ring_bank.txt")
    assert list(f_low) == [450e6, 420e6]
    assert list(f_high) == [1065e6, 1005e6]


@pytest.mark.parametrize("damage", ["other bands", "one band", "garbled", "nan", "zero", "extra column"])
def test_garbled_bank_file_fails(tmp_path, damage):
    path = tmp_path / "ring_bank.txt"
    low, high = [450e6, 420e6], [1065e6, 1005e6]
    if damage == "other bands":
        write_bank(path, low, high, bands=(8, 7))
    elif damage == "one band":
        write_bank(path, low[:1], high[:1])
    elif damage == "garbled":
        write_bank(path, low, high)
        path.write_text(path.read_text().replace("1.0650000e+09", "1.06x"))
    elif damage == "nan":
        write_bank(path, [450e6, float("nan")], high)
    elif damage == "zero":
        write_bank(path, [450e6, 0.0], high)
    else:
        path.write_text(" 7 4.5e8 1.0e9 3\n 8 4.2e8 1.0e9 3\n")
    with pytest.raises(ValueError):
        ring_post.read_bank(path)


def test_missing_bank_file_fails(tmp_path):
    with pytest.raises(OSError):
        ring_post.main(["ring_post.py", "bank", str(tmp_path)])
