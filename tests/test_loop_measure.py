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


# lock and correction judged on what the logic uses

DITHER = [0, 4, 2, 6, 1, 5, 3, 7]


def tdc_read(phase):
    """Count, sign and dither of an ideal TDC reading each phase (in steps) after its dither."""
    dither = np.array([DITHER[k % 8] for k in range(len(phase))])
    delayed = np.asarray(phase) - dither / 8
    return np.floor(np.abs(delayed)), (delayed >= 0).astype(int), dither


def decoded(phase):
    return measure.decoded_errors(*tdc_read(phase))


def test_decoded_error_adds_the_dither_back():
    assert list(measure.decoded_errors([3, 3, 0], [1, 0, 0], [0, 4, 7])) == [3.5, -3.0, 0.375]
    phase = np.linspace(-2.9, 2.9, 40)
    assert np.max(np.abs(decoded(phase) - phase)) <= 0.5 + 1e-9


def test_decoded_error_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.decoded_errors([49], [1], [0])
    with pytest.raises(MeasurementError):
        measure.decoded_errors([3], [2], [0])
    with pytest.raises(MeasurementError):
        measure.decoded_errors([3], [1], [8])
    with pytest.raises(MeasurementError):
        measure.decoded_errors([3, 4], [1], [0])
    with pytest.raises(MeasurementError):
        measure.decoded_errors([float("nan")], [1], [0])


def locked_phase(offset=0.0, cycles=30):
    """Phase of a dithered loop at rest: a small wander about the offset, in steps."""
    return offset + 0.2 * np.sin(np.arange(cycles) * 0.9)


def test_locked_dithered_trace_passes():
    phase = locked_phase()
    verdict = measure.lock_verdict(decoded(phase), phase, np.full(30, 131.4) + 0.05, 131.4, 20)
    assert verdict["locked"] and all(verdict["checks"].values())
    assert abs(verdict["slope"]) < 0.05


def test_phase_ramp_of_1000_ppm_fails_on_its_slope():
    # 10 ps a cycle against a 48.6 ps step, centred so every cycle stays inside the window
    step = 48.6e-12
    phase = (np.arange(20) - 9.5) * 10e-12 / step
    verdict = measure.lock_verdict(decoded(phase), phase, np.full(20, 127.1), 127.1, 20)
    assert verdict["checks"]["phase"]
    assert not verdict["checks"]["slope"] and not verdict["locked"]
    assert verdict["slope"] == pytest.approx(10e-12 / step, rel=1e-6)
    falling = measure.lock_verdict(decoded(-phase), -phase, np.full(20, 127.1), 127.1, 20)
    assert not falling["checks"]["slope"] and falling["slope"] < 0


def test_one_step_off_passes_and_beyond_the_window_fails():
    phase = locked_phase(1.0)
    assert measure.lock_verdict(decoded(phase), phase, np.full(30, 126.0), 126.0, 20)["locked"]
    phase = locked_phase(-1.0)
    assert measure.lock_verdict(decoded(phase), phase, np.full(30, 126.0), 126.0, 20)["locked"]
    phase = locked_phase(2.6)
    verdict = measure.lock_verdict(decoded(phase), phase, np.full(30, 126.0), 126.0, 20)
    assert not verdict["checks"]["decoded"] and not verdict["locked"]


def test_mean_code_one_code_off_fails():
    phase = locked_phase()
    verdict = measure.lock_verdict(decoded(phase), phase, np.full(30, 127.3), 126.3, 20)
    assert verdict["code_error"] == pytest.approx(1.0)
    assert not verdict["checks"]["code"] and not verdict["locked"]
    verdict = measure.lock_verdict(decoded(phase), phase, np.full(30, 125.3), 126.3, 20)
    assert not verdict["checks"]["code"]


def test_lock_verdict_garbled_fails():
    phase = locked_phase()
    with pytest.raises(MeasurementError):
        measure.lock_verdict(decoded(phase), phase, np.full(30, 126.0), 126.0, 40)
    with pytest.raises(MeasurementError):
        measure.lock_verdict(decoded(phase), phase[:-1], np.full(30, 126.0), 126.0, 20)
    bad = phase.copy()
    bad[25] = float("nan")
    with pytest.raises(MeasurementError):
        measure.lock_verdict(decoded(phase), bad, np.full(30, 126.0), 126.0, 20)
    with pytest.raises(MeasurementError):
        measure.lock_verdict(decoded(phase), phase, np.full(30, 126.0), float("nan"), 20)


def test_correction_with_a_fractional_preset_on_either_side_of_the_bus_code():
    # feedback early: the DCO is fast and the code must fall below the value it started from
    phase = np.array([-2.1, -2.3, -2.4, -2.6])
    below = measure.correction_verdict(phase, decoded(phase), [125.80, 125.66, 125.72, 125.58], 125.91)
    assert below["right"] and below["moves"][0] == pytest.approx(-0.11)
    above = measure.correction_verdict(phase, decoded(phase), [126.20, 126.05, 126.12, 125.98], 126.30)
    assert above["right"]
    # the same codes read against a start under them are wrong
    wrong = measure.correction_verdict(phase, decoded(phase), [126.20, 126.05, 126.12, 125.98], 125.91)
    assert not wrong["right"] and wrong["code"] == [False, False, False, False]
    late = measure.correction_verdict(-phase, decoded(-phase), [126.0, 126.2, 126.1, 126.3], 125.91)
    assert late["right"]


def test_correction_follows_the_phase_not_the_increment():
    phase = np.array([2.2, 2.4, 2.5])
    verdict = measure.correction_verdict(phase, decoded(phase), [131.9, 131.7, 131.8], 131.41)
    assert verdict["right"] and verdict["increments"][1] < 0


def test_correction_sign_of_the_tdc():
    phase = np.array([2.2, 2.4, 2.5])
    flipped = -decoded(phase)
    verdict = measure.correction_verdict(phase, flipped, [131.9, 132.0, 132.1], 131.41)
    assert verdict["sign"] == [False, False, False] and not verdict["right"]
    assert verdict["code"] == [True, True, True]


def test_correction_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.correction_verdict([0.0, 1.0], [0.5, 1.5], [126.0, 126.1], 125.9)
    with pytest.raises(MeasurementError):
        measure.correction_verdict([1.0, 1.0], [0.5], [126.0, 126.1], 125.9)
    with pytest.raises(MeasurementError):
        measure.correction_verdict([1.0], [1.5], [126.0], float("nan"))


def test_response_error_of_model_against_bench():
    bench = np.array([7.0, 5.0, 3.0, 1.5, 0.5, -0.2])
    assert measure.response_error_pct(bench, bench) == 0
    assert measure.response_error_pct(2 * bench, bench) == pytest.approx(100.0)
    assert measure.response_error_pct(0.5 * bench, bench) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        measure.response_error_pct(bench[:-1], bench)
    with pytest.raises(MeasurementError):
        measure.response_error_pct(bench, np.zeros(6))
    with pytest.raises(MeasurementError):
        measure.response_error_pct([float("nan")] * 6, bench)


def test_worst_in_both_orders():
    assert measure.worst({"settling": 12.0, "transistor": 7.5}) == ("settling", 12.0)
    assert measure.worst({"settling": 7.5, "transistor": 12.0}) == ("transistor", 12.0)
    with pytest.raises(MeasurementError):
        measure.worst({"settling": 7.5, "transistor": None})
    with pytest.raises(MeasurementError):
        measure.worst({})
