import numpy as np
import pytest

from regstrobe.waves import read_wrdata


def write(path, rows):
    path.write_text("".join(" " + " ".join(f"{x:.6e}" for x in row) + " \n" for row in rows))
    return path


def test_pairs(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    path = write(tmp_path / "pairs.txt", np.column_stack([t, t + 1, t, -t]))
    time, vectors = read_wrdata(path, ["v(out)", "i(vdd)"])
    assert np.allclose(time, t)
    assert np.allclose(vectors["v(out)"], t + 1)
    assert np.allclose(vectors["i(vdd)"], -t)


def test_single_scale(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    path = write(tmp_path / "single.txt", np.column_stack([t, t + 1, -t, 2 * t]))
    time, vectors = read_wrdata(path, ["a", "b", "c"])
    assert np.allclose(time, t)
    assert np.allclose(vectors["a"], t + 1)
    assert np.allclose(vectors["b"], -t)
    assert np.allclose(vectors["c"], 2 * t)


def test_one_vector_and_header(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(fb) \n 0.0 1.5 \n 1e-9 0.2 \n")
    time, vectors = read_wrdata(path, "v(fb)")
    assert np.allclose(time, [0.0, 1e-9])
    assert np.allclose(vectors["v(fb)"], [1.5, 0.2])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        " 0 1 0 2\n 1e-9 1 1e-9 2\n",
        " 0 1\n 1e-9 1 2\n",
        " 0 1\n 1e-9 x\n",
        " 0 1\n 1e-9 nan\n",
        " 0 1\n 2e-9 1\n 1e-9 1\n",
        " 0 1\n 0 1\n",
    ],
    ids=["empty", "blank", "column-count", "ragged", "non-number", "nan", "time-back", "time-flat"],
)
def test_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, ["a"])


def test_scales_differ(tmp_path):
    path = write(tmp_path / "skew.txt", [[0, 1, 0, 2], [1e-9, 1, 2e-9, 2]])
    with pytest.raises(ValueError):
        read_wrdata(path, ["a", "b"])


def test_repeated_final_point(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" 0 0.1\n 1e-9 1.7\n 2e-9 1.8\n 2e-9 1.8\n 2e-9 1.8\n")
    time, vectors = read_wrdata(path, ["a"])
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(vectors["a"], [0.1, 1.7, 1.8])


def test_same_time_keeps_the_settled_value(tmp_path):
    path = tmp_path / "event.txt"
    path.write_text(" 0 0.1\n 1e-9 1.7\n 1e-9 1.2\n 2e-9 1.0\n")
    time, vectors = read_wrdata(path, ["a"])
    assert np.allclose(time, [0, 1e-9, 2e-9])
    assert np.allclose(vectors["a"], [0.1, 1.2, 1.0])
