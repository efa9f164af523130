"""Known-answer tests of the I/Q skew measurement."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import quadrature  # noqa: E402
from measure import MeasurementError  # noqa: E402

VDD = 1.2
RING = 1 / 3.2e9
I_PERIOD = 2 * RING
STOP = 40 * I_PERIOD
STEP = 0.25e-12


def clock(period, first, stop=STOP, edge=25e-12, shifts=None):
    """CMOS clock rising through VDD/2 at first + k*period (+ shifts[k]), high for half a period."""
    corners_t, corners_v = [0.0], [0.0]
    k = 0
    while True:
        start = first + k * period + (shifts[k] if shifts is not None and k < len(shifts) else 0.0)
        if start - edge / 2 >= stop:
            break
        for at, level in ((start - edge / 2, 0.0), (start + edge / 2, VDD),
                          (start + period / 2 - edge / 2, VDD), (start + period / 2 + edge / 2, 0.0)):
            if at > corners_t[-1]:
                corners_t.append(at)
                corners_v.append(level)
        k += 1
    time = np.arange(0.0, stop, STEP)
    return time, np.interp(time, corners_t, corners_v)


def run(skew=0.0, i_period=I_PERIOD, q_shifts=None):
    """A ring at 3.2 GHz, I at i_period and Q a quarter I period plus skew after it."""
    time, clk_i = clock(i_period, 50e-12)
    _, clk_q = clock(i_period, 50e-12 + i_period / 4 + skew, shifts=q_shifts)
    ring = 0.3 * np.sin(2 * np.pi * (time - 20e-12) / RING)
    return time, ring, clk_i, clk_q


def test_known_skew_both_signs():
    for skew in (3e-12, -4.5e-12):
        found = quadrature.quadrature_skew(*run(skew), VDD / 2, 4, 20)
        assert found["skew_s"] == pytest.approx(skew, abs=0.02e-12)
        assert found["i_period_s"] == pytest.approx(I_PERIOD, rel=1e-4)
        assert found["ring_period_s"] == pytest.approx(RING, rel=1e-4)
        assert found["skews_s"].size == 20


def test_swapped_i_and_q_flip_the_sign():
    time, ring, clk_i, clk_q = run(3e-12)
    found = quadrature.quadrature_skew(time, ring, clk_q, clk_i, VDD / 2, 4, 20)
    # Q ahead of I by a quarter and 3 ps reads as half a period and 3 ps early
    assert found["skew_s"] == pytest.approx(-I_PERIOD / 2 - 3e-12, abs=0.02e-12)


def test_quarter_is_of_the_i_period():
    # a quarter of the ring period in place of the I period would read 78 ps off
    found = quadrature.quadrature_skew(*run(1e-12), VDD / 2, 2, 10)
    assert abs(found["skew_s"] - 1e-12) < 0.05e-12


def test_outputs_at_the_wrong_rate_fail():
    # I and Q at the ring rate or at a quarter of it are no division by two
    for period in (RING, 4 * RING):
        with pytest.raises(MeasurementError, match="times two ring periods"):
            quadrature.quadrature_skew(*run(0.0, i_period=period), VDD / 2, 2, 6)


def test_a_slipped_q_edge_fails():
    shifts = [0.0] * 12 + [0.3 * I_PERIOD] * 40
    with pytest.raises(MeasurementError, match="Q period"):
        quadrature.quadrature_skew(*run(0.0, q_shifts=shifts), VDD / 2, 4, 20)


def test_settling_is_counted_in_i_cycles():
    # Q 12 ps late for the first six I cycles, then 2 ps late
    shifts = [10e-12] * 6
    time, ring, clk_i, clk_q = run(2e-12, q_shifts=shifts)
    settled = quadrature.quadrature_skew(time, ring, clk_i, clk_q, VDD / 2, 6, 20)
    assert settled["skew_s"] == pytest.approx(2e-12, abs=0.02e-12)
    early = quadrature.quadrature_skew(time, ring, clk_i, clk_q, VDD / 2, 4, 20)
    assert early["skew_s"] == pytest.approx(2e-12 + 2 * 10e-12 / 20, abs=0.02e-12)


def test_too_short_a_run_fails():
    with pytest.raises(MeasurementError, match="I rising edges"):
        quadrature.quadrature_skew(*run(), VDD / 2, 30, 20)


def test_stopped_q_fails():
    time, ring, clk_i, clk_q = run()
    with pytest.raises(MeasurementError):
        quadrature.quadrature_skew(time, ring, clk_i, np.zeros_like(clk_q), VDD / 2, 4, 20)


def test_not_a_number_fails():
    time, ring, clk_i, clk_q = run()
    clk_q[1000] = np.nan
    with pytest.raises(MeasurementError):
        quadrature.quadrature_skew(time, ring, clk_i, clk_q, VDD / 2, 4, 20)


def test_ring_frequency_after_a_count():
    time, ring, _, _ = run()
    assert quadrature.ring_frequency(time, ring, 4) == pytest.approx(3.2e9, rel=1e-4)
    with pytest.raises(MeasurementError, match="ring cycles"):
        quadrature.ring_frequency(time[:4000], ring[:4000], 4)


def write(path, text):
    path.write_text(text)
    return path


def test_read_run(tmp_path):
    time, ring, clk_i, clk_q = run(3e-12)
    rows = "\n".join(f"{t:.6e} {2.2 + r / 2:.6e} {2.2 - r / 2:.6e} {i:.6e} {q:.6e}"
                     for t, r, i, q in zip(time, ring, clk_i, clk_q))
    path = write(tmp_path / "skew.txt", "time v(dco_p) v(dco_n) v(i_cmos) v(q_cmos)\n" + rows + "\n")
    found = quadrature.quadrature_skew(*quadrature.read_run(path, "v(dco_p)", "v(dco_n)", "v(i_cmos)", "v(q_cmos)"),
                                       VDD / 2, 4, 20)
    assert found["skew_s"] == pytest.approx(3e-12, abs=0.05e-12)


def test_missing_or_garbled_file_fails(tmp_path):
    names = ("v(dco_p)", "v(dco_n)", "v(i_cmos)", "v(q_cmos)")
    with pytest.raises(MeasurementError):
        quadrature.read_run(tmp_path / "none.txt", *names)
    header = "time v(dco_p) v(dco_n) v(i_cmos) v(q_cmos)\n"
    with pytest.raises(MeasurementError, match="no column"):
        quadrature.read_run(write(tmp_path / "a.txt", "time v(dco_p) v(dco_n) v(i_cmos)\n0 1 1 0\n1e-12 1 1 0\n"),
                            *names)
    with pytest.raises(MeasurementError):
        quadrature.read_run(write(tmp_path / "b.txt", header + "0 1 1 0 0\n1e-12 1 1 x 0\n"), *names)
    with pytest.raises(MeasurementError):
        quadrature.read_run(write(tmp_path / "c.txt", header + "0 1 1 0 0\n1e-12 1 1 0\n"), *names)
    with pytest.raises(MeasurementError):
        quadrature.read_run(write(tmp_path / "d.txt", ""), *names)
