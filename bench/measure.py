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


# lock and correction, judged on what the logic uses

def _series(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D series")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    if length is not None and values.size != length:
        raise MeasurementError(f"{name} has {values.size} cycles, expected {length}")
    return values


def decoded_errors(counts, signs, dither, taps=48):
    """The logic's phase error e = s(n + 1/2) + d/8 in TDC steps, one per cycle.

    counts are thermometer counts 0..taps, signs 1 where the reference came first (feedback
    late) and 0 otherwise, dither the code 0..7 that delayed that cycle's reference edge by
    d/8 of a step. The TDC reads the delayed edge, so the dither is added back.
    """
    counts = _series("counts", counts)
    signs = _series("signs", signs, counts.size)
    dither = _series("dither", dither, counts.size)
    if np.any(counts < 0) or np.any(counts > taps) or np.any(counts != np.round(counts)):
        raise MeasurementError(f"a TDC count lies outside 0 to {taps}")
    if not np.all(np.isin(signs, (0, 1))):
        raise MeasurementError("a TDC sign is neither 0 nor 1")
    if np.any(dither < 0) or np.any(dither > 7) or np.any(dither != np.round(dither)):
        raise MeasurementError("a dither code lies outside 0 to 7")
    return np.where(signs == 1, 1.0, -1.0) * (counts + 0.5) + dither / 8


def fitted_slope(values):
    """Least-squares slope of a series against its cycle index."""
    values = _series("values", values)
    if values.size < 2:
        raise MeasurementError("a slope needs two or more cycles")
    return float(np.polyfit(np.arange(values.size, dtype=float), values, 1)[0])


def lock_verdict(decoded, phase, codes, lock_code, held, window=2.0, phase_window=3.0, code_window=0.5):
    """Lock over the last `held` cycles, judged as the logic sees the loop.

    decoded is the logic's error in TDC steps (dither added back), phase the feedback less
    reference phase at the PFD inputs in TDC steps, codes the filter's fine code and lock_code
    the code at which the DCO meets the target. Locked needs every held decoded error within
    window, every held phase within phase_window (one step more, for the TDC's offset), the
    fitted phase moving by less than one step over the held cycles, and the mean code within
    code_window of lock_code. Returns the figures and the verdict of each check.
    """
    decoded = _series("decoded", decoded)
    phase = _series("phase", phase, decoded.size)
    codes = _series("codes", codes, decoded.size)
    if not np.isfinite(lock_code):
        raise MeasurementError("lock code is not a number")
    if held < 2 or decoded.size < held:
        raise MeasurementError(f"{decoded.size} cycles do not hold {held} judged cycles")
    decoded, phase, codes = decoded[-held:], phase[-held:], codes[-held:]
    slope = fitted_slope(phase)
    figures = {"decoded_max": float(np.max(np.abs(decoded))), "decoded_mean": float(np.mean(decoded)),
               "phase_max": float(np.max(np.abs(phase))), "phase_mean": float(np.mean(phase)),
               "slope": slope, "mean_code": float(np.mean(codes)),
               "code_error": float(np.mean(codes) - lock_code)}
    checks = {"decoded": figures["decoded_max"] <= window,
              "phase": figures["phase_max"] <= phase_window,
              "slope": abs(slope) * (held - 1) < 1.0,
              "code": abs(figures["code_error"]) <= code_window}
    figures["checks"] = checks
    figures["locked"] = all(checks.values())
    return figures


def correction_verdict(phase, decoded, codes, before):
    """Per cycle, whether the TDC sign and the filter's code answer the phase at the PFD.

    phase is the feedback less reference phase at the PFD inputs (any unit, positive for a late
    feedback), decoded the logic's error, codes the filter's own fine code after each cycle's
    update, and before its value before the first judged cycle. A late feedback asks for a
    faster DCO, so a code above before. The filter's output is c0 + Kp e + I, so its
    cycle-to-cycle move carries Kp times the quantisation of e and is no measure of the
    correction's sign.
    """
    phase = _series("phase", phase)
    decoded = _series("decoded", decoded, phase.size)
    codes = _series("codes", codes, phase.size)
    if not np.isfinite(before):
        raise MeasurementError("the code before the run is not a number")
    if np.any(phase == 0):
        raise MeasurementError("a zero phase has no sign to follow")
    sign = [bool(np.sign(d) == np.sign(p)) for d, p in zip(decoded, phase)]
    moved = codes - before
    code = [bool(m * p > 0) for m, p in zip(moved, phase)]
    return {"sign": sign, "code": code, "moves": moved.tolist(), "increments": np.diff(np.concatenate([[before], codes])).tolist(),
            "right": all(sign) and all(code)}


def response_error_pct(model, bench):
    """Model against bench on the same per-cycle response: rms difference over rms response, in %."""
    bench = _series("bench trace", bench)
    model = _series("model trace", model, bench.size)
    if bench.size < 2:
        raise MeasurementError("a response needs two or more cycles")
    scale = float(np.sqrt(np.mean(bench ** 2)))
    if scale == 0:
        raise MeasurementError("the bench response is zero on every cycle")
    return 100 * float(np.sqrt(np.mean((model - bench) ** 2))) / scale


def worst(figures):
    """Largest of named figures, as (name, value); every figure must be a number."""
    if not figures:
        raise MeasurementError("no figures to pick from")
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise MeasurementError(f"figure {name} is not a number")
    name = max(figures, key=lambda key: figures[key])
    return name, float(figures[name])
