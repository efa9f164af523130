"""Division counted in ring periods, and the unbroken range of correct division."""
import numpy as np

import measure

# An output period may differ from its ratio by at most this many ring periods. A count off by
# one ring period, the smallest miscount, is four times this.
TOLERANCE = 0.25
# every judged period must swing below and above these fractions of the supply
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8


class MeasurementError(ValueError):
    pass


def ring_edges(time, differential):
    """Rising zero crossings of the ring's differential output."""
    try:
        edges = measure.crossings(time, differential, 0.0, "rise")
    except measure.MeasurementError as error:
        raise MeasurementError(f"ring: {error}") from None
    if edges.size < 4:
        raise MeasurementError(f"the ring crosses zero rising {edges.size} times, too few to count by")
    return edges


def ring_phase(ring, times):
    """Ring periods since the first ring edge at each time, by interpolation between ring edges."""
    ring = np.asarray(ring, dtype=float)
    times = np.asarray(times, dtype=float)
    if ring.size < 2 or np.any(np.diff(ring) <= 0):
        raise MeasurementError("ring edges must be two or more, in increasing order")
    if np.any(times < ring[0]) or np.any(times > ring[-1]):
        raise MeasurementError("a time lies outside the ring edges")
    return np.interp(times, ring, np.arange(ring.size, dtype=float))


def ring_ghz(ring, start):
    """Mean ring frequency over the ring edges from index start on."""
    ring = np.asarray(ring, dtype=float)
    if ring.size - start < 2:
        raise MeasurementError(f"{ring.size} ring edges hold no period after edge {start}")
    return 1e-9 / measure.mean_period(ring[start:])


def output_counts(time, value, vdd, ring, start):
    """Rising edges of a CMOS output in ring periods from the first ring edge, kept from ring
    period start to the last ring edge, and whether each period between them swings to CMOS levels.
    """
    try:
        edges = measure.crossings(time, value, vdd / 2, "rise")
    except measure.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    edges = edges[(edges >= ring[0]) & (edges <= ring[-1])]
    phases = ring_phase(ring, edges)
    keep = phases >= start
    edges, phases = edges[keep], phases[keep]
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    full = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = value[(time >= begin) & (time <= end)]
        full.append(bool(inside.size and inside.min() <= LOW_LEVEL * vdd and inside.max() >= HIGH_LEVEL * vdd))
    return phases, full


def judge(phases, full, ratios, start, stop, tolerance=TOLERANCE):
    """Verdict on one output from its edge phases (ring periods) inside the window start to stop.

    ratios is one number, which every period must meet, or a sequence, which the periods must
    meet in turn with none left over. The first edge must come within one period of the window's
    start and the last within one period of its end, so an output that starts late or stops
    fails. Returns (ok, worst, reason): worst is the largest miss of a period from its ratio in
    ring periods, with its sign.
    """
    phases = np.asarray(phases, dtype=float)
    if stop <= start:
        raise MeasurementError("the window ends before it starts")
    if np.any(~np.isfinite(phases)) or np.any(np.diff(phases) <= 0):
        raise MeasurementError("edge phases must be finite and increasing")
    if len(full) != max(phases.size - 1, 0):
        raise MeasurementError(f"{len(full)} swing verdicts for {max(phases.size - 1, 0)} periods")
    steady = np.ndim(ratios) == 0
    wanted = None if steady else [float(r) for r in ratios]
    if phases.size < 2:
        return False, None, f"{phases.size} rising edges, no whole period"
    counts = np.diff(phases)
    if steady:
        expected = np.full(counts.size, float(ratios))
    else:
        if counts.size != len(wanted):
            return False, None, f"{counts.size} periods ({_listed(counts)}), expected {len(wanted)} ({_listed(wanted)})"
        expected = np.array(wanted)
    misses = counts - expected
    worst = float(misses[np.argmax(np.abs(misses))])
    if abs(worst) > tolerance:
        return False, worst, f"periods of {_listed(counts)} ring periods, expected {_listed(expected)}"
    if phases[0] - start > expected[0] + tolerance:
        return False, worst, f"first rising edge {phases[0] - start:.2f} ring periods into the window"
    if stop - phases[-1] > expected[-1] + tolerance:
        return False, worst, f"no rising edge in the last {stop - phases[-1]:.2f} ring periods"
    if not all(full):
        return False, worst, (f"period {full.index(False) + 1} does not swing from {LOW_LEVEL:g} to "
                              f"{HIGH_LEVEL:g} of the supply")
    return True, worst, ""


def _listed(values):
    values = list(values)
    shown = ", ".join(f"{v:.2f}" for v in values[:6])
    return shown + (", ..." if len(values) > 6 else "")


def division_range(points, inside):
    """Lowest and highest frequency of the unbroken run of correct points around inside.

    points are (frequency, ok) pairs in any order. The run grows from the point nearest to
    inside, which must divide correctly, and a failing point ends it on that side.
    """
    points = list(points)
    if not points:
        raise MeasurementError("no points")
    for frequency, ok in points:
        if not np.isfinite(frequency) or frequency <= 0 or not isinstance(ok, (bool, np.bool_)):
            raise MeasurementError(f"bad point ({frequency!r}, {ok!r})")
    points.sort(key=lambda point: point[0])
    frequencies = [f for f, _ in points]
    if len(set(frequencies)) != len(frequencies):
        raise MeasurementError("two points share a frequency")
    centre = int(np.argmin([abs(f - inside) for f in frequencies]))
    if not points[centre][1]:
        raise MeasurementError(f"division fails at {frequencies[centre]:.3f} GHz, the point nearest {inside:g} GHz")
    low = high = centre
    while low > 0 and points[low - 1][1]:
        low -= 1
    while high < len(points) - 1 and points[high + 1][1]:
        high += 1
    return frequencies[low], frequencies[high]


def mean_power(time, current, volts, start, stop):
    """Mean power in W that a block draws from a supply of volts between start and stop, from the
    current that flows into it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be arrays of equal length, at least two")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("current must be finite and time increasing")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
    return volts * charge / (stop - start)
