"""I/Q skew of a divide-by-two pair against the ring that clocks it, counted in I cycles."""
import numpy as np

import measure
from measure import MeasurementError

# every I and Q period in the window must be two ring periods within this share
PERIOD_TOLERANCE = 0.02


def quadrature_skew(time, ring, clk_i, clk_q, level, settle, cycles):
    """Mean of Q rising less I rising less a quarter I period over `cycles` I cycles, after
    `settle` I cycles counted from the first I rising edge.

    ring is the differential ring output (crossing zero), clk_i and clk_q the CMOS clocks
    (crossing `level`). Each I edge of the window is paired with the Q rising edge nearest to
    it, so a Q that is late gives a positive skew and a Q that leads I by a quarter cycle gives
    about minus half a period. Every I and Q period in the window must be two ring periods.
    Returns the mean skew, the skew of each cycle, and the mean I and ring periods (s).
    """
    if settle < 0 or cycles < 2:
        raise MeasurementError("the window needs a settle count of 0 or more and two cycles or more")
    i_edges = measure.crossings(time, clk_i, level, "rise")
    q_edges = measure.crossings(time, clk_q, level, "rise")
    ring_edges = measure.crossings(time, ring, 0.0, "rise")
    if i_edges.size < settle + cycles + 1:
        raise MeasurementError(f"{i_edges.size} I rising edges, need {settle + cycles + 1} "
                               f"for {settle} settling and {cycles} measured cycles")

    # the window: cycles whole I periods, and the ring and Q over the same span
    window = i_edges[settle:settle + cycles + 1]
    start, stop = window[0], window[-1]
    i_period = measure.mean_period(window)
    ring_inside = ring_edges[(ring_edges >= start - i_period) & (ring_edges <= stop + i_period)]
    ring_period = measure.mean_period(ring_inside)

    # division by two, edge by edge
    for name, edges in (("I", window), ("Q", q_edges[(q_edges >= start) & (q_edges <= stop)])):
        if edges.size < cycles:
            raise MeasurementError(f"{edges.size} {name} rising edges over {cycles} I cycles")
        ratio = np.diff(edges) / (2 * ring_period)
        if np.any(np.abs(ratio - 1) > PERIOD_TOLERANCE):
            worst = ratio[np.argmax(np.abs(ratio - 1))]
            raise MeasurementError(f"a {name} period is {worst:.3f} times two ring periods")

    # nearest Q edge to each I edge
    skews = []
    for edge in window[:-1]:
        nearest = q_edges[np.argmin(np.abs(q_edges - edge))]
        if abs(nearest - edge) > i_period / 2:
            raise MeasurementError(f"no Q edge within half a period of the I edge at {edge:.4e} s")
        skews.append(nearest - edge - i_period / 4)
    skews = np.array(skews)
    return {"skew_s": float(np.mean(skews)), "skews_s": skews,
            "i_period_s": i_period, "ring_period_s": ring_period}


def ring_frequency(time, ring, skip, least=3):
    """Frequency of a ring from its rising zero crossings after the first `skip` of them."""
    edges = measure.crossings(time, ring, 0.0, "rise")
    if edges.size < skip + least:
        raise MeasurementError(f"{edges.size} ring cycles, need {skip + least}")
    return 1 / measure.mean_period(edges[skip:])


def read_run(path, ring_p, ring_n, clk_i, clk_q):
    """time, differential ring, I and Q from an ngspice wrdata file with vector names."""
    data = measure.read_wrdata(path, [ring_p, ring_n, clk_i, clk_q])
    return data["time"], data[ring_p] - data[ring_n], data[clk_i], data[clk_q]
