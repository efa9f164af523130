import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco_step  # noqa: E402

STEP_AT = 2e-9
TAU = 4e-9
START, STOP = STEP_AT + 9.5e-9, STEP_AT + 10.5e-9


def ring(before, after, tau=TAU, remaining=1.0, stop=13e-9, points_per_cycle=50):
    """A sine whose frequency moves from before to after at STEP_AT, as
    after + remaining * (before - after) * exp(-t / tau) after it."""
    step = 1 / (max(before, after) * points_per_cycle)
    times, values = [], []
    for i in range(int(stop / step)):
        t = i * step
        phase = before * t
        if t > STEP_AT:
            late = t - STEP_AT
            phase = (before * STEP_AT + after * late
                     + remaining * (before - after) * tau * (1 - math.exp(-late / tau)))
        times.append(t)
        values.append(0.3 * math.sin(2 * math.pi * phase))
    return times, values


def expected_fraction(tau=TAU):
    """Mean of exp(-t/tau) over the window, the part of the step still to come."""
    a, b = START - STEP_AT, STOP - STEP_AT
    return tau / (b - a) * (math.exp(-a / tau) - math.exp(-b / tau))


def test_known_settling_step_up():
    held_low, held_high = ring(3.200e9, 3.200e9), ring(3.225e9, 3.225e9)
    error = dco_step.step_error(ring(3.200e9, 3.225e9), held_high, held_low, START, STOP)
    assert expected_fraction() == pytest.approx(0.0823, abs=0.001)
    assert error == pytest.approx(expected_fraction(), abs=0.003)


def test_known_settling_step_down_has_the_same_sign():
    held_low, held_high = ring(3.200e9, 3.200e9), ring(3.225e9, 3.225e9)
    error = dco_step.step_error(ring(3.225e9, 3.200e9), held_low, held_high, START, STOP)
    assert error == pytest.approx(expected_fraction(), abs=0.003)


def test_slower_settling_reads_larger():
    held_low, held_high = ring(3.200e9, 3.200e9), ring(3.225e9, 3.225e9)
    error = dco_step.step_error(ring(3.200e9, 3.225e9, tau=8e-9), held_high, held_low, START, STOP)
    assert error == pytest.approx(expected_fraction(8e-9), abs=0.003)
    assert error > 2 * expected_fraction()


def test_overshoot_reads_negative():
    held_low, held_high = ring(3.200e9, 3.200e9), ring(3.225e9, 3.225e9)
    error = dco_step.step_error(ring(3.200e9, 3.225e9, remaining=-2.0), held_high, held_low, START, STOP)
    assert error == pytest.approx(-2 * expected_fraction(), abs=0.005)


def test_window_frequency_of_a_sine():
    times, values = ring(3.2e9, 3.2e9)
    assert dco_step.window_frequency(times, values, 5e-9, 8e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_flat_run_fails():
    times = [i * 1e-12 for i in range(13000)]
    with pytest.raises(dco_step.MeasurementError):
        dco_step.window_frequency(times, [0.0] * len(times), START, STOP)


def test_empty_run_fails():
    with pytest.raises(dco_step.MeasurementError):
        dco_step.step_error(([], []), ring(3.2e9, 3.2e9), ring(3.1e9, 3.1e9), START, STOP)


def test_equal_held_runs_fail():
    held = ring(3.2e9, 3.2e9)
    with pytest.raises(dco_step.MeasurementError):
        dco_step.step_error(ring(3.2e9, 3.2e9), held, held, START, STOP)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        dco_step.read_waves(tmp_path / "none.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(dco_step.MeasurementError):
        dco_step.read_waves(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0.9\n1e-12 0.2\n2e-12 0.3 0.9\n3e-12 0.4 0.9\n")
    with pytest.raises(dco_step.MeasurementError):
        dco_step.read_waves(garbled)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1 0.9\n1e-12 0.2 x9\n2e-12 0.3 0.9\n3e-12 0.4 0.9\n")
    with pytest.raises(dco_step.MeasurementError):
        dco_step.read_waves(bad)
