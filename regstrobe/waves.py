from pathlib import Path

import numpy as np


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Read an ngspice wrdata file into (t, {name: values}).

    Both layouts are accepted: an x, y column pair per vector (the default)
    and a single leading x column (set wr_singlescale). The layout follows
    from the number of columns and of names. A header line written with
    set wr_vecnames is skipped.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate vector names: {names}")

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")

    # header line
    skip = 0
    with path.open() as stream:
        for line in stream:
            tokens = line.split()
            if not tokens:
                skip += 1
                continue
            if not any(_is_number(token) for token in tokens):
                skip += 1
            break
        else:
            raise ValueError(f"wrdata file is empty: {path}")

    try:
        data = np.loadtxt(path, skiprows=skip, comments=None, ndmin=2, dtype=float)
    except ValueError as error:
        raise ValueError(f"malformed wrdata file {path}: {error}") from None
    if data.size == 0:
        raise ValueError(f"wrdata file holds no data: {path}")

    # column layout
    columns = data.shape[1]
    count = len(names)
    if columns == 2 * count:
        scales = data[:, 0::2]
        values = data[:, 1::2]
        if not np.array_equal(scales, np.repeat(scales[:, :1], count, axis=1)):
            raise ValueError(f"x columns differ between vectors in {path}")
    elif columns == count + 1:
        values = data[:, 1:]
    else:
        raise ValueError(
            f"{path} has {columns} columns, expected {2 * count} or {count + 1} "
            f"for {count} vectors"
        )

    if not np.all(np.isfinite(data)):
        raise ValueError(f"non-finite value (NaN or inf) in {path}")
    # ngspice repeats a time point at a breakpoint, and with XSPICE events it may print another
    # value there after the event settles: keep the last row of each time
    repeated = np.flatnonzero(data[1:, 0] == data[:-1, 0])
    data, values = np.delete(data, repeated, axis=0), np.delete(values, repeated, axis=0)
    t = data[:, 0]
    if t.size < 2:
        raise ValueError(f"{path} holds fewer than two samples")
    if np.any(np.diff(t) <= 0):
        index = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"time does not increase in {path} after t = {t[index]:g}")

    return t, {name: values[:, column].copy() for column, name in enumerate(names)}
