import numpy as np


def _finite(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.size < minimum:
        raise ValueError(f"{name} holds {values.size} entries, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} contains NaN or inf")
    return values


def _increasing(values, name, minimum=1):
    values = _finite(values, name, minimum)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} does not increase")
    return values


def _waveform(t, v):
    t = _increasing(t, "time", 2)
    v = _finite(v, "waveform", 2)
    if v.size != t.size:
        raise ValueError(f"time has {t.size} samples, waveform {v.size}")
    return t, v


def _count(cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles}")
    return int(cycles)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples.

    A sample equal to level counts as above it, so a waveform that touches
    the level gives one rise and one fall at the same time.
    """
    t, v = _waveform(t, v)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def transitions(t, v, low, high, edge="rise"):
    """Start time and duration of every whole edge between two levels.

    A rise runs from the last upward crossing of low to the upward crossing of
    high after it, a fall from high down to low. A second crossing of the far
    level without a new start (ringing) is not counted again.
    """
    t, v = _waveform(t, v)
    if not (np.isfinite(low) and np.isfinite(high)) or low >= high:
        raise ValueError(f"levels must be finite with low under high, got {low} and {high}")
    if edge == "rise":
        starts, ends = crossings(t, v, low), crossings(t, v, high)
    elif edge == "fall":
        starts, ends = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    begun, taken = [], []
    previous = -np.inf
    for end in ends:
        before = starts[starts <= end]
        if before.size and before[-1] > previous:
            begun.append(before[-1])
            taken.append(end - before[-1])
        previous = end
    return np.array(begun), np.array(taken)


def transition_mean(t, v, low, high, edge="rise", count=10):
    """Mean duration of the last count whole edges between two levels."""
    count = _count(count)
    _, durations = transitions(t, v, low, high, edge)
    if durations.size < count:
        raise ValueError(f"{durations.size} whole {edge} edges found, {count} needed")
    return float(np.mean(durations[-count:]))


def frequency(edges):
    """Mean frequency, the least-squares slope of edge index against time."""
    edges = _increasing(edges, "edges", 2)
    index = np.arange(edges.size)
    centered = edges - edges.mean()
    return float(np.dot(centered, index - index.mean()) / np.dot(centered, centered))


def phase_errors(ref_edges, fb_edges):
    """FB minus REF edge time for each REF edge with an FB edge within half a period.

    Returns (times, errors) with the REF edge times used. Positive means FB is late.
    """
    ref = _increasing(ref_edges, "reference edges", 2)
    fb = _increasing(fb_edges, "feedback edges", 1)
    period = float(np.median(np.diff(ref)))

    # nearest feedback edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) < np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    paired = np.abs(errors) < period / 2
    if 2 * np.count_nonzero(paired) < ref.size:
        raise ValueError(
            f"only {np.count_nonzero(paired)} of {ref.size} reference edges have a feedback edge"
        )
    return ref[paired], errors[paired]


def _last(errors, cycles):
    errors = _finite(errors, "errors")
    cycles = _count(cycles)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} errors given, {cycles} asked for")
    return errors[-cycles:]


def lock_error(errors, cycles=10):
    """Peak magnitude of the last cycles errors."""
    return float(np.max(np.abs(_last(errors, cycles))))


def peak_error(errors):
    """Largest magnitude of a run's errors; a missing cycle (NaN) raises."""
    return float(np.max(np.abs(_finite(errors, "errors"))))


def static_phase_error(errors, cycles=10):
    """Signed mean of the last cycles errors."""
    return float(np.mean(_last(errors, cycles)))


def average_power(t, current, volts, start, stop):
    """Mean of current times volts over [start, stop], current positive into the circuit.

    For an ngspice voltage source pass -i(vsource).
    """
    t, current = _waveform(t, current)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    if not np.all(np.isfinite(volts)):
        raise ValueError("volts contains NaN or inf")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}] lies outside [{t[0]:g}, {t[-1]:g}]")

    power = current * volts
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]))
    return float(np.trapezoid(samples, grid) / (stop - start))


def tie(edges, period=None):
    """Time-interval error of each edge against the best-fit ideal clock, positive when late.

    Without a period the ideal clock is the least-squares line through index
    and time. With a period only its offset is fitted.
    """
    index = np.arange(np.size(edges))
    if period is None:
        edges = _increasing(edges, "edges", 3)
        slope, offset = np.polyfit(index, edges, 1)
        return edges - (offset + slope * index)
    edges = _increasing(edges, "edges", 2)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    residual = edges - period * index
    return residual - residual.mean()


def tie_pp(edges, period=None):
    """Peak-to-peak time-interval error."""
    errors = tie(edges, period)
    return float(errors.max() - errors.min())


def spur_dbc(edges, f_spur):
    """Phase-modulation spur at f_spur relative to the carrier, in dBc.

    The sinusoidal TIE component is fitted over the whole f_spur periods
    from the start of the record, jointly with the ideal clock line. A clean
    record gives -inf.
    """
    edges = _increasing(edges, "edges", 3)
    if not np.isfinite(f_spur) or f_spur <= 0:
        raise ValueError(f"spur frequency must be positive, got {f_spur}")
    f_clock = frequency(edges)
    if f_spur >= f_clock / 2:
        raise ValueError(f"spur at {f_spur:g} Hz lies above half the clock, {f_clock / 2:g} Hz")

    # whole spur periods
    periods = np.floor((edges[-1] - edges[0]) * f_spur)
    if periods < 2:
        raise ValueError(f"record holds {periods:.0f} periods of {f_spur:g} Hz, two needed")
    edges = edges[edges - edges[0] < periods / f_spur]

    # joint fit of clock line and spur
    elapsed = edges - edges[0]
    angle = 2 * np.pi * f_spur * elapsed
    basis = np.column_stack([np.ones_like(elapsed), np.arange(edges.size), np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, elapsed, rcond=None)
    amplitude = np.hypot(coefficients[2], coefficients[3])

    # narrow-band phase modulation
    beta = 2 * np.pi * f_clock * amplitude
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(beta / 2))


def settling_time(times, errors, tolerance):
    """First time from which every later |error| stays within tolerance."""
    times = _increasing(times, "times", 1)
    errors = _finite(errors, "errors", 1)
    if errors.size != times.size:
        raise ValueError(f"{times.size} times but {errors.size} errors")
    if not np.isfinite(tolerance) or tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        raise ValueError(f"error never settles within {tolerance:g}")
    return float(times[outside[-1] + 1])


def best_fit_inl(values):
    """INL in LSB against the least-squares line through code and value.

    Returns (inl, lsb) with lsb the fitted slope.
    """
    values = _finite(values, "values", 3)
    codes = np.arange(values.size)
    lsb, offset = np.polyfit(codes, values, 1)
    span = np.ptp(values)
    if span == 0 or abs(lsb) * (values.size - 1) <= 1e-9 * span:
        raise ValueError("values have no slope")
    return (values - (offset + lsb * codes)) / lsb, float(lsb)


def steps(values):
    """Differences between neighbouring codes."""
    return np.diff(_finite(values, "values", 2))


def cycle_edges(centers, period, edges):
    """The edge of each cycle window [center - period/2, center + period/2).

    A window that holds no edge or more than one gives NaN.
    """
    centers = _increasing(centers, "cycle centers", 1)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be one-dimensional and finite")
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, got {period}")
    found = np.full(centers.size, np.nan)
    for index, center in enumerate(centers):
        inside = edges[(edges >= center - period / 2) & (edges < center + period / 2)]
        if inside.size == 1:
            found[index] = inside[0]
    return found


def reference_cycles(centers, period, refd, fb, clock, n):
    """Phase error and count of each reference cycle of a closed-loop record.

    Cycle i runs from its FB edge to the next one; the window after the last centre supplies
    that next FB edge. Returns (errors, good): FB minus REFD for each cycle (NaN where an edge
    is missing or doubled), and whether the cycle has both edges and exactly n clock edges.
    """
    centers = _increasing(centers, "cycle centers", 1)
    clock = np.asarray(clock, dtype=float)
    windows = np.append(centers, centers[-1] + period)
    reference = cycle_edges(windows, period, refd)[:-1]
    feedback = cycle_edges(windows, period, fb)
    counts = np.array([np.count_nonzero((clock > start) & (clock <= stop))
                       if np.isfinite(start) and np.isfinite(stop) else -1
                       for start, stop in zip(feedback[:-1], feedback[1:])])
    errors = feedback[:-1] - reference
    good = np.isfinite(errors) & (counts == n)
    return errors, good


def window_charge(t, current, centers, period):
    """Charge of current over each cycle window [center - period/2, center + period/2)."""
    t, current = _waveform(t, current)
    centers = _increasing(centers, "cycle centers", 1)
    if centers[0] - period / 2 < t[0] or centers[-1] + period / 2 > t[-1]:
        raise ValueError("cycle windows lie outside the record")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)))
    return np.interp(centers + period / 2, t, cumulative) - np.interp(centers - period / 2, t, cumulative)


def sign_judgement(errors_a, charge_a, errors_b, charge_b, band):
    """Cycles in which the difference of net charge into the filter between two runs does not
    share the sign of the difference of their phase errors (FB late is positive, and needs
    charge in). Cycles whose error difference is under band, or which miss an edge in either
    run, are not judged. Returns (wrong, judged)."""
    errors_a, errors_b = np.asarray(errors_a, float), np.asarray(errors_b, float)
    charge_a, charge_b = np.asarray(charge_a, float), np.asarray(charge_b, float)
    if not errors_a.shape == errors_b.shape == charge_a.shape == charge_b.shape:
        raise ValueError("the two runs hold different numbers of cycles")
    difference = errors_a - errors_b
    judged = np.isfinite(difference) & (np.abs(np.nan_to_num(difference)) >= band)
    wrong = judged & (np.sign(charge_a - charge_b) != np.sign(np.nan_to_num(difference)))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))
