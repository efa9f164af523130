import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import divider_measure  # noqa: E402
import measure  # noqa: E402
from divider_measure import MeasurementError  # noqa: E402

VDD = 1.2
RING_GHZ = 3.2
STEP = 1e-12


def square(time, period, delay, duty=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < duty, VDD, 0.0)


def ring(time):
    """The ring's differential output, rising through zero just after every whole ring period."""
    return 0.3 * np.sin(2 * np.pi * time * RING_GHZ * 1e9 - 0.05)


def pulses(time, rises, widths):
    """High from each rise for its width, all in ring periods."""
    value = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        value[(time >= rise * PERIOD) & (time < (rise + width) * PERIOD)] = VDD
    return value


def counted(value, time, start=3, stop=60):
    edges = divider_measure.ring_edges(time, ring(time))
    phases, full = divider_measure.output_counts(time, value, VDD, edges, start)
    return phases, full, start, stop


TIME = np.arange(0, 62 / (RING_GHZ * 1e9), STEP)
PERIOD = 1 / (RING_GHZ * 1e9)


# known answers

def test_ring_frequency_and_phase():
    edges = divider_measure.ring_edges(TIME, ring(TIME))
    assert divider_measure.ring_ghz(edges, 3) == pytest.approx(RING_GHZ, rel=1e-4)
    assert divider_measure.ring_phase(edges, [edges[5], (edges[7] + edges[8]) / 2]) == pytest.approx([5, 7.5])


@pytest.mark.parametrize("ratio", [2, 4])
def test_divided_outputs_pass(ratio):
    phases, full, start, stop = counted(square(TIME, ratio * PERIOD, 0.3 * PERIOD), TIME)
    ok, worst, reason = divider_measure.judge(phases, full, ratio, start, stop)
    assert ok, reason
    assert abs(worst) < 0.01
    assert np.diff(phases) == pytest.approx(ratio, abs=0.01)


def test_counter_periods_in_turn():
    # rising edges 28 then 32 ring periods apart, as the bench's counter gives them
    time = np.arange(0, 72 * PERIOD, STEP)
    value = pulses(time, [8.4, 36.4, 68.4], [12, 16, 2])
    phases, full, _, stop = counted(value, time, start=0, stop=70)
    assert np.diff(phases) == pytest.approx([28, 32], abs=0.01)
    assert divider_measure.judge(phases, full, (28, 32), 0, stop)[0]
    ok, worst, _ = divider_measure.judge(phases, full, (32, 28), 0, stop)
    assert not ok and worst == pytest.approx(-4, abs=0.01)
    assert not divider_measure.judge(phases, full, (28,), 0, stop)[0]
    assert not divider_measure.judge(phases, full, (28, 32, 28), 0, stop)[0]


# factor of 2 and a miscount of one

@pytest.mark.parametrize("ratio, actual", [(2, 4), (2, 1), (4, 2), (4, 8)])
def test_factor_of_two_fails(ratio, actual):
    phases, full, start, stop = counted(square(TIME, actual * PERIOD, 0.3 * PERIOD), TIME)
    ok, worst, _ = divider_measure.judge(phases, full, ratio, start, stop)
    assert not ok
    assert worst == pytest.approx(actual - ratio, abs=0.01)


def test_one_ring_period_off_fails():
    value = square(TIME, 29 * PERIOD, 0.3 * PERIOD, duty=0.4)
    phases, full, _, _ = counted(value, TIME, start=0)
    ok, worst, _ = divider_measure.judge(phases, full, 28, 0, 60)
    assert not ok and worst == pytest.approx(1, abs=0.01)


def test_small_misses_pass():
    # edges a tenth of a ring period early and late in turn stay within the tolerance
    rises = [k * 2 + 0.3 + (0.1 if k % 2 else -0.1) for k in range(30)]
    phases, full, _, stop = counted(pulses(TIME, rises, [1] * 30), TIME, start=0)
    ok, worst, _ = divider_measure.judge(phases, full, 2, 0, stop)
    assert ok and abs(worst) == pytest.approx(0.2, abs=0.01)


# edges

WANDERING = pulses(TIME, np.arange(0.3, 60, 4), [1.5, 2.5] * 15)


def test_rising_edges_set_the_period():
    # a falling edge that wanders leaves the division right
    phases, full, start, stop = counted(WANDERING, TIME)
    assert divider_measure.judge(phases, full, 4, start, stop)[0]


def test_swapped_edge_fails():
    # the same output inverted: now the wandering edge rises, and the periods break
    phases, full, start, stop = counted(VDD - WANDERING, TIME)
    ok, worst, _ = divider_measure.judge(phases, full, 4, start, stop)
    assert not ok and abs(worst) == pytest.approx(1, abs=0.01)


def test_worst_keeps_its_sign_in_both_orders():
    # one period long by 0.6 and one short by 0.4 ring periods, in either order
    for first, second in [(0.6, -0.4), (-0.4, 0.6)]:
        rises = [0.3, 2.3 + first, 4.3 + first + second]
        rises += list(np.arange(rises[-1] + 2, 60, 2))
        phases, full, _, stop = counted(pulses(TIME, rises, [1] * len(rises)), TIME, start=0)
        ok, worst, _ = divider_measure.judge(phases, full, 2, 0, stop)
        assert not ok and worst == pytest.approx(0.6, abs=0.01)
    # and where the larger miss is a short period: -0.5 against +0.2 and +0.3
    for rises in ([0.3, 1.8, 4.0], [0.3, 2.5, 4.0]):
        rises = rises + list(np.arange(6.3, 60, 2))
        phases, full, _, stop = counted(pulses(TIME, rises, [0.8] * len(rises)), TIME, start=0)
        assert divider_measure.judge(phases, full, 2, 0, stop)[1] == pytest.approx(-0.5, abs=0.01)


# outputs that stop, start late or do not swing

def test_output_that_stops_fails():
    value = square(TIME, 2 * PERIOD, 0.3 * PERIOD)
    value[TIME > 40 * PERIOD] = 0.0
    phases, full, start, stop = counted(value, TIME)
    ok, _, reason = divider_measure.judge(phases, full, 2, start, stop)
    assert not ok and "last" in reason


def test_output_that_starts_late_fails():
    value = square(TIME, 2 * PERIOD, 0.3 * PERIOD)
    value[TIME < 20 * PERIOD] = 0.0
    phases, full, start, stop = counted(value, TIME)
    ok, _, reason = divider_measure.judge(phases, full, 2, start, stop)
    assert not ok and "first" in reason


def test_output_without_edges_fails():
    phases, full, start, stop = counted(np.full_like(TIME, 0.6), TIME)
    ok, worst, _ = divider_measure.judge(phases, full, 2, start, stop)
    assert not ok and worst is None


def test_runt_swing_fails():
    value = 0.4 + square(TIME, 2 * PERIOD, 0.3 * PERIOD) / 3
    phases, full, start, stop = counted(value, TIME)
    ok, _, reason = divider_measure.judge(phases, full, 2, start, stop)
    assert not ok and "swing" in reason


# range

def test_range_around_inside_in_any_order():
    points = [(2.0, True), (2.35, True), (3.1, True), (3.9, True), (4.4, False)]
    assert divider_measure.division_range(points, 3.0) == (2.0, 3.9)
    assert divider_measure.division_range(points[::-1], 3.0) == (2.0, 3.9)
    points = [(2.0, False), (2.35, True), (3.1, True), (3.9, False), (4.4, True)]
    assert divider_measure.division_range(points, 3.0) == (2.35, 3.1)
    assert divider_measure.division_range(points[::-1], 3.0) == (2.35, 3.1)


def test_range_needs_the_inside_point():
    with pytest.raises(MeasurementError):
        divider_measure.division_range([(2.0, True), (3.1, False), (4.4, True)], 3.0)
    with pytest.raises(MeasurementError):
        divider_measure.division_range([], 3.0)


def test_garbled_points_fail():
    with pytest.raises(MeasurementError):
        divider_measure.division_range([(float("nan"), True), (3.1, True)], 3.0)
    with pytest.raises(MeasurementError):
        divider_measure.division_range([(3.1, "yes")], 3.0)
    with pytest.raises(MeasurementError):
        divider_measure.division_range([(3.1, True), (3.1, True)], 3.0)


# missing or garbled input

def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt", ["v(fb)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(dco_p) v(dco_n)\n0 2.3 2.3\n1e-12 2.3 nope\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(garbled, ["v(dco_p)", "v(dco_n)"])
    with pytest.raises(MeasurementError):
        divider_measure.ring_edges(TIME, np.full_like(TIME, np.nan))
    with pytest.raises(MeasurementError):
        divider_measure.ring_edges(TIME, np.zeros_like(TIME))
    edges = divider_measure.ring_edges(TIME, ring(TIME))
    with pytest.raises(MeasurementError):
        divider_measure.output_counts(TIME, np.full_like(TIME, np.nan), VDD, edges, 3)
    with pytest.raises(MeasurementError):
        divider_measure.judge([5.0, 3.0], [True], 2, 0, 10)
    with pytest.raises(MeasurementError):
        divider_measure.judge([1.0, 3.0], [], 2, 0, 10)
    with pytest.raises(MeasurementError):
        divider_measure.judge([1.0, 3.0], [True], 2, 10, 0)



# supply power

def test_power_of_a_supply_with_ripple():
    time = np.linspace(0, 10e-9, 2001)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / 1e-9)
    assert divider_measure.mean_power(time, current, 2.5, 1e-9, 9e-9) == pytest.approx(5e-3, rel=1e-4)
    # half a ripple period more moves the mean, so the window is really used
    assert divider_measure.mean_power(time, current, 2.5, 1e-9, 8.5e-9) > 5.05e-3
    assert divider_measure.mean_power(time, -current, 2.5, 1e-9, 9e-9) == pytest.approx(-5e-3, rel=1e-4)


def test_power_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.0, 1.0, 3.0])
    # 0.25 to 2.5 s: mean of the linear current, interpolated at both ends
    expected = (0.75 * (0.25 + 1) / 2 + 1.0 + 0.5 * (1 + 2) / 2) / 2.25
    assert divider_measure.mean_power(time, current, 1.0, 0.25, 2.5) == pytest.approx(expected)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_power_window_outside_the_run_fails(window):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        divider_measure.mean_power(time, np.full_like(time, -1e-3), 1.2, *window)


def test_power_garbled_current_fails():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -1e-3)
    current[40] = np.nan
    with pytest.raises(MeasurementError):
        divider_measure.mean_power(time, current, 1.2, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        divider_measure.mean_power(time, current[:50], 1.2, 1e-9, 4e-9)
    with pytest.raises(MeasurementError):
        divider_measure.mean_power(time[::-1], np.full_like(time, -1e-3), 1.2, 1e-9, 4e-9)
