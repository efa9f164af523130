"""Waveform measurements for the loop benches: edges, counts, phase error, codes, power."""
import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the given names plus 'time'. A missing file,
    a missing column or a non-numeric row raises MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = lines[0].split()
    wanted = ["time"] + list(names)
    index = {}
    for name in wanted:
        matches = [i for i, column in enumerate(header) if column.lower() == name.lower()]
        if not matches:
            raise MeasurementError(f"{path} has no column {name} (has {' '.join(header)})")
        index[name] = matches[0]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} has fewer than two samples")
    data = np.array(rows)
    return {name: data[:, column] for name, column in index.items()}


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation, for edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _check(time, value)
    above = value >= level
    if edge == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[where], time[where + 1]
    v0, v1 = value[where], value[where + 1]
    span = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) * (t1 - t0) / span


def mean_period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a period needs at least two edges")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def count_in(edges, start, stop):
    """Edges in [start, stop)."""
    if stop <= start:
        raise MeasurementError("window must have stop after start")
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def phase_errors(reference, feedback, period):
    """Feedback edge less reference edge, for each reference edge with a feedback edge within half a period.

    Positive means the feedback is late (the DCO is slow). Returns (reference times, errors).
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size == 0 or reference.size == 0:
        raise MeasurementError("no edges to compare")
    times, errors = [], []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    return np.array(times), np.array(errors)


def bus_value(time, bits, at, threshold):
    """Integer value of a bus (bits[0] is the LSB) sampled at the given times."""
    if not bits:
        raise MeasurementError("empty bus")
    total = np.zeros(len(np.atleast_1d(at)), dtype=int)
    for weight, bit in enumerate(bits):
        time_checked, bit = _check(time, bit)
        sampled = np.interp(np.atleast_1d(at), time_checked, bit)
        total += (sampled > threshold).astype(int) << weight
    return total


def settle_index(errors, tolerance):
    """Index of the first sample after which every |error| stays within tolerance, or None."""
    errors = np.abs(np.asarray(errors, dtype=float))
    if errors.size == 0:
        raise MeasurementError("no errors to judge")
    outside = np.nonzero(errors > tolerance)[0]
    if outside.size == 0:
        return 0
    last = int(outside[-1]) + 1
    return last if last < errors.size else None


def held_lock(errors, tolerance, cycles):
    """True when the last `cycles` errors all lie within tolerance."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        return False
    return bool(np.all(np.abs(errors[-cycles:]) <= tolerance))


def correction_right(errors, codes, preset, dead_band=0):
    """Per cycle, whether the fine code moved from the preset the way the phase error asks.

    A late feedback (positive error) asks for a faster DCO, so a code above the preset.
    dead_band excuses cycles whose code lies within that many codes of the preset.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if errors.shape != codes.shape or errors.size == 0:
        raise MeasurementError("errors and codes must be equal and not empty")
    if np.any(errors == 0):
        raise MeasurementError("a zero phase error has no sign to follow")
    moved = codes - preset
    return [bool(abs(m) <= dead_band or math.copysign(1, m) == math.copysign(1, e))
            for e, m in zip(errors, moved)]


def mean_power(time, currents_and_volts, start, stop):
    """Average power drawn from supplies between start and stop.

    currents_and_volts holds (current into the source's positive node, as ngspice reports
    i(V), and the supply voltage). ngspice gives a sourcing supply a negative current.
    """
    if stop <= start:
        raise MeasurementError("window must have stop after start")
    total = 0.0
    for current, volts in currents_and_volts:
        t, i = _check(time, current)
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError("fewer than two samples in the power window")
        average = np.trapezoid(i[inside], t[inside]) / (t[inside][-1] - t[inside][0])
        total += -average * volts
    return total
