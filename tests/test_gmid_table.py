import csv
import math

import numpy as np
import pytest

from benches import gmid_table

THERMAL_VOLTAGE = 0.025852
SLOPE = 1.4
HEADER = "v-sweep vgs @m.xn1.m[id] @m.xn1.m[gm] @m.xn1.m[gds] @m.xn1.m[cgg]"


def write_sweep(path, vgs, current, gm, gds, cgg):
    lines = [HEADER]
    for row in zip(vgs, vgs, current, gm, gds, cgg):
        lines.append(" ".join("%.10e" % value for value in row))
    path.write_text("\n".join(lines) + "\n")


def exponential_device(vgs):
    current = 1e-12 * np.exp(vgs / (SLOPE * THERMAL_VOLTAGE))
    gm = current / (SLOPE * THERMAL_VOLTAGE)
    return current, gm, current / 20.0, np.full_like(vgs, 2e-15)


def square_law_device(vgs, threshold=0.45, beta=4e-4):
    overdrive = np.maximum(vgs - threshold, 1e-3)
    current = 0.5 * beta * overdrive**2
    gm = beta * overdrive
    return current, gm, 0.05 * current, np.full_like(vgs, 3e-15)


def write_all(folder, device_model):
    vgs = np.linspace(0.0, 1.8, 361)
    for device, lengths in gmid_table.DEVICES.items():
        for length_um in lengths:
            path = folder / gmid_table.sweep_name(device, length_um)
            write_sweep(path, vgs, *device_model(vgs))


def test_exponential_gm_id_and_normalisation(tmp_path):
    vgs = np.linspace(0.0, 0.4, 81)
    path = tmp_path / "sweep.dat"
    write_sweep(path, vgs, *exponential_device(vgs))

    table = gmid_table.tabulate(gmid_table.read_sweep(path))
    expected = 1.0 / (SLOPE * THERMAL_VOLTAGE)
    assert table["gm_id_per_v"] == pytest.approx(np.full(81, expected), rel=1e-6)
    assert table["gm_gds"] == pytest.approx(np.full(81, 20.0 * expected), rel=1e-6)

    current = 1e-12 * np.exp(vgs / (SLOPE * THERMAL_VOLTAGE))
    assert table["id_per_um_a"] == pytest.approx(current / 2.0, rel=1e-6)

    gm = current * expected
    assert table["ft_hz"] == pytest.approx(gm / (2 * math.pi * 2e-15), rel=1e-6)


def test_pmos_signs_are_folded(tmp_path):
    vgs = np.linspace(0.0, 0.4, 81)
    current, gm, gds, cgg = exponential_device(vgs)
    path = tmp_path / "sweep.dat"
    write_sweep(path, vgs, -current, gm, gds, cgg)
    table = gmid_table.tabulate(gmid_table.read_sweep(path))
    assert table["gm_id_per_v"][40] == pytest.approx(1.0 / (SLOPE * THERMAL_VOLTAGE), rel=1e-6)


def test_square_law_threshold_estimate():
    vgs = np.linspace(0.6, 1.8, 241)
    current, gm, _, _ = square_law_device(vgs, threshold=0.5)
    # gm/ID = 2 / (VGS - VT), so gm/ID = 10 at VT + 0.2
    assert gmid_table.vgs_at_gm_id(vgs, gm / current, 10.0) == pytest.approx(0.7, abs=1e-3)


def test_threshold_ignores_rising_side_near_zero():
    vgs = np.linspace(0.0, 1.0, 101)
    gm_id = np.interp(vgs, [0.0, 0.2, 1.0], [5.0, 30.0, 2.0])
    # rising through 10 near 0.04 V, falling through 10 at 0.2 + 20/28 * 0.8
    expected = 0.2 + (30.0 - 10.0) / 28.0 * 0.8
    assert gmid_table.vgs_at_gm_id(vgs, gm_id, 10.0) == pytest.approx(expected, abs=1e-6)


def test_threshold_never_reached():
    vgs = np.linspace(0.0, 1.0, 11)
    with pytest.raises(gmid_table.TableError):
        gmid_table.vgs_at_gm_id(vgs, np.full(11, 25.0), 10.0)


def test_tables_and_figures(tmp_path, monkeypatch, capsys):
    sweep_dir = tmp_path / "run"
    sweep_dir.mkdir()
    write_all(sweep_dir, lambda vgs: square_law_device(vgs, threshold=0.45))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(sweep_dir))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27")

    assert gmid_table.main() == 0

    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert figures["nfet_01v8_lvt_l0p35_vgs_gmid10_v"] == pytest.approx(0.65, abs=2e-3)
    # ID = beta/2 * 0.2^2 = 8 uA over 2 um
    assert figures["pfet_01v8_l2_id_gmid10_a_per_um"] == pytest.approx(4e-6, rel=0.02)

    with open(tmp_path / "build/gmid/tt_1v80_27/nfet_01v8.csv") as handle:
        rows = list(csv.reader(handle))
    assert tuple(rows[0]) == gmid_table.COLUMNS
    assert len(rows) == 1 + 4 * 361
    assert {row[0] for row in rows[1:]} == {"0.15", "0.5", "1", "2"}
    row = rows[1 + 361 + 300]
    assert float(row[0]) == 0.5
    assert float(row[1]) == pytest.approx(1.5)
    assert float(row[3]) == pytest.approx(2.0 / (1.5 - 0.45), rel=1e-4)


def test_missing_sweep_fails(tmp_path, monkeypatch, capsys):
    sweep_dir = tmp_path / "run"
    sweep_dir.mkdir()
    write_all(sweep_dir, square_law_device)
    (sweep_dir / gmid_table.sweep_name("pfet_01v8_lvt", 1.0)).unlink()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(sweep_dir))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27")
    assert gmid_table.main() != 0
    assert "missing" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gmid_table.main() != 0


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("e-0", "x-0", 1),
        lambda text: "\n".join(text.splitlines()[:5]),
        lambda text: text.replace(HEADER, "v-sweep vgs id gm"),
        lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()),
        lambda text: text.replace("1.0000000000e-15", "nan", 1),
        lambda text: "",
    ],
)
def test_garbled_sweep_fails(tmp_path, damage):
    vgs = np.linspace(0.0, 0.4, 41)
    path = tmp_path / "sweep.dat"
    current, gm, gds, _ = exponential_device(vgs)
    write_sweep(path, vgs, current, gm, gds, np.full_like(vgs, 1e-15))
    path.write_text(damage(path.read_text()))
    with pytest.raises(gmid_table.TableError):
        gmid_table.read_sweep(path)


def test_descending_sweep_fails(tmp_path):
    vgs = np.linspace(0.4, 0.0, 41)
    path = tmp_path / "sweep.dat"
    write_sweep(path, vgs, *exponential_device(vgs))
    with pytest.raises(gmid_table.TableError):
        gmid_table.read_sweep(path)
