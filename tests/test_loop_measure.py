"""Known-answer tests of the loop bench measurements."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402


def square(period, stop, delay=0.0, edge=20e-12, vdd=1.2):
    """Clock rising through vdd/2 at delay + k*period, high for half a period."""
    corners_t, corners_v = [0.0], [0.0]
    start = delay
    while start < stop:
        for at, level in ((start - edge / 2, 0.0), (start + edge / 2, vdd),
                          (start + period / 2 - edge / 2, vdd), (start + period / 2 + edge / 2, 0.0)):
            if at > corners_t[-1]:
                corners_t.append(at)
                corners_v.append(level)
        start += period
    time = np.arange(0.0, stop, 1e-12)
    return time, np.interp(time, corners_t, corners_v)


def test_rising_edges_of_known_clock():
    time, value = square(312.5e-12, 5e-9, delay=100e-12)
    rises = measure.crossings(time, value, 0.6, "rise")
    assert rises[0] == pytest.approx(100e-12, abs=2e-12)
    assert measure.mean_period(rises) == pytest.approx(312.5e-12, rel=1e-3)


def test_falling_edges_are_not_rising_edges():
    time, value = square(1e-9, 5e-9, delay=0.2e-9)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert falls[0] - 0.2e-9 == pytest.approx(0.5e-9, abs=3e-12)
    assert np.all(np.abs(falls[:3] - rises[:3] - 0.5e-9) < 3e-12)


def test_period_catches_factor_two():
    time, value = square(0.5e-9, 10e-9)
    assert measure.mean_period(measure.crossings(time, value, 0.6)) == pytest.approx(0.5e-9, rel=1e-3)
    assert measure.mean_period(measure.crossings(time, value, 0.6)) != pytest.approx(1e-9, rel=0.1)


def test_count_in_window():
    edges = np.arange(10) * 10e-9
    assert measure.count_in(edges, 0, 100e-9) == 10
    assert measure.count_in(edges, 5e-9, 45e-9) == 4
    with pytest.raises(MeasurementError):
        measure.count_in(edges, 5e-9, 5e-9)


def test_phase_error_sign_and_value():
    reference = np.arange(5) * 10e-9
    late = reference + 30e-12
    early = reference - 50e-12
    _, errors = measure.phase_errors(reference, late, 10e-9)
    assert list(errors) == pytest.approx([30e-12] * 5, abs=1e-15)
    _, errors = measure.phase_errors(reference, early, 10e-9)
    assert list(errors) == pytest.approx([-50e-12] * 5, abs=1e-15)


def test_phase_error_skips_far_edges():
    times, errors = measure.phase_errors([0.0, 10e-9], [6e-9], 10e-9)
    assert list(times) == [10e-9] and errors[0] == pytest.approx(-4e-9)


def test_bus_value_weights():
    time = np.array([0.0, 1e-9, 2e-9])
    bits = [np.array([1.2, 1.2, 0.0]), np.array([0.0, 1.2, 1.2]), np.array([0.0, 0.0, 1.2])]
    assert list(measure.bus_value(time, bits, [0.0, 1e-9, 2e-9], 0.6)) == [1, 3, 6]


def test_settle_and_lock():
    errors = [300e-12, -200e-12, 100e-12, 20e-12, -10e-12, 15e-12]
    assert measure.settle_index(errors, 50e-12) == 3
    assert measure.held_lock(errors, 50e-12, 3)
    assert not measure.held_lock(errors, 50e-12, 4)
    assert measure.settle_index([1.0, 0.0, 2.0], 0.5) is None
    with pytest.raises(MeasurementError):
        measure.settle_index([], 1.0)


def test_correction_sign():
    assert measure.correction_right([30e-12, -30e-12], [140, 120], 130) == [True, True]
    assert measure.correction_right([30e-12, -30e-12], [120, 140], 130) == [False, False]
    assert measure.correction_right([30e-12], [131], 130, dead_band=1) == [True]
    with pytest.raises(MeasurementError):
        measure.correction_right([0.0], [131], 130)
    with pytest.raises(MeasurementError):
        measure.correction_right([1.0, 2.0], [131], 130)


def test_power_of_two_supplies():
    time = np.linspace(0, 10e-9, 101)
    vdd_current = np.full_like(time, -2e-3)
    vcc_current = np.where(time < 5e-9, -4e-3, -6e-3)
    power = measure.mean_power(time, [(vdd_current, 1.2), (vcc_current, 2.5)], 0, 10e-9)
    assert power == pytest.approx(2e-3 * 1.2 + 5e-3 * 2.5, rel=1e-2)
    with pytest.raises(MeasurementError):
        measure.mean_power(time, [(vdd_current, 1.2)], 20e-9, 30e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 1.2 0\n")
    data = measure.read_wrdata(good, ["v(a)", "v(b)"])
    assert data["v(a)"][1] == 1.2 and data["time"][1] == 1e-9
    with pytest.raises(MeasurementError):
        measure.read_wrdata(good, ["v(c)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0\n1e-9 nope\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled, ["v(a)"])
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt", ["v(a)"])


def test_bad_waveforms_fail():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, float("nan")], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([1, 0], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")
    with pytest.raises(MeasurementError):
        measure.mean_period([1e-9])
