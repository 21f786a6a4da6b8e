"""Deck text and raw files shared by the model bench, the loop bench and the reference-path noise."""

from pathlib import Path

import numpy as np


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def levels(values):
    return " ".join("hi" if value else "0" for value in values)


def deck(setup, title, body, control):
    """A deck of the project's cells; every run is single-threaded and driven from .control."""
    return "\n".join([
        title,
        f".include {setup.header}",
        f".include {setup.netlist}",
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        *body,
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "set sqrnoise",
        *control,
        ".endc",
        ".end",
        "",
    ])


def read_raw(path):
    """Vectors of an ngspice ascii raw file as {name: array}; complex where the file is."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file not found: {path}")
    lines = path.read_text().splitlines()
    try:
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1]
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":", 1)[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":", 1)[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ngspice ascii raw file") from None
    names = [lines[start + index].split("\t")[2] for index in range(count)]
    tokens = [token for line in lines[values_at:] for token in line.split()]
    complex_data = "complex" in flags
    numbers = []
    for position, token in enumerate(tokens):
        if position % (count + 1) == 0:
            continue
        if complex_data:
            real, imag = token.split(",")
            numbers.append(complex(float(real), float(imag)))
        else:
            numbers.append(float(token))
    if len(numbers) != count * points:
        raise ValueError(f"{path} holds {len(numbers)} values, {count * points} expected")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds NaN or inf")
    return {name: table[:, index] for index, name in enumerate(names)}
