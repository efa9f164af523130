import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import tdc  # noqa: E402
from tdc import MeasurementError  # noqa: E402

STEP = 27e-12
OFFSET = 15e-12


def ideal_count(delta, step=STEP, offset=OFFSET):
    return max(0, min(tdc.TAPS, math.floor((abs(delta) - offset) / step) + 1))


def word_of(count):
    return [1] * count + [0] * (tdc.TAPS - count)


DELTAS = [-1e-9 + k * 0.05e-9 + 0.007e-9 for k in range(41)]


# counting

def test_count_ones_known_word():
    assert tdc.count_ones(word_of(17)) == (17, 0)


def test_count_ones_reports_bubble():
    word = word_of(10)
    word[4] = 0
    assert tdc.count_ones(word) == (9, 1)


def test_count_ones_rejects_short_word():
    with pytest.raises(MeasurementError):
        tdc.count_ones([1] * 47)


def test_bits_rejects_mid_rail_level():
    with pytest.raises(MeasurementError):
        tdc.bits([1.2, 0.6, 0.0], 1.2)


# step fit

def test_fit_step_known_answer():
    counts = [ideal_count(d) for d in DELTAS]
    step, offset = tdc.fit_step(DELTAS, counts)
    assert step == pytest.approx(STEP, rel=0.03)
    assert abs(offset) < STEP


def test_fit_step_catches_factor_two():
    counts = [ideal_count(d, step=2 * STEP) for d in DELTAS]
    step, _ = tdc.fit_step(DELTAS, counts)
    assert step == pytest.approx(2 * STEP, rel=0.03)
    assert abs(step - STEP) > 0.5 * STEP


def test_fit_step_ignores_saturated_points():
    counts = [ideal_count(d, step=15e-12) for d in DELTAS]
    assert max(counts) == tdc.TAPS
    step, _ = tdc.fit_step(DELTAS, counts)
    assert step == pytest.approx(15e-12, rel=0.05)


def test_fit_step_rejects_falling_count():
    counts = [max(1, 40 - ideal_count(d)) for d in DELTAS]
    with pytest.raises(MeasurementError):
        tdc.fit_step(DELTAS, counts)


def test_fit_step_rejects_too_few_points():
    with pytest.raises(MeasurementError):
        tdc.fit_step([0.1e-9, 0.2e-9], [3, 7])
    with pytest.raises(MeasurementError):
        tdc.fit_step(DELTAS, [0] * len(DELTAS))
    with pytest.raises(MeasurementError):
        tdc.fit_step(DELTAS, [1, 2])


def test_linearity_of_ideal_quantiser_is_half_step():
    counts = [ideal_count(d) for d in DELTAS]
    step, offset = tdc.fit_step(DELTAS, counts)
    assert tdc.linearity(DELTAS, counts, step, offset) < 0.6


@pytest.mark.parametrize("where", [3, -3])
def test_linearity_finds_the_worst_point_in_either_order(where):
    deltas = [k * 20e-12 + 3e-12 for k in range(1, 40)]
    counts = [ideal_count(d) for d in deltas]
    counts[where] += 3
    step, offset = tdc.fit_step(deltas, counts)
    assert tdc.linearity(deltas, counts, step, offset) > 1.2


# sign

def test_sign_of_ideal_detector_is_right():
    signs = [1 if d > 0 else 0 for d in DELTAS]
    assert tdc.check_sign(DELTAS, signs) == 0


def test_swapped_ref_and_fb_is_caught():
    signs = [0 if d > 0 else 1 for d in DELTAS]
    assert tdc.check_sign(DELTAS, signs) == len(DELTAS)


def test_sign_rejects_garbage():
    with pytest.raises(MeasurementError):
        tdc.check_sign([1e-10], [0.5])
    with pytest.raises(MeasurementError):
        tdc.check_sign([1e-10, 2e-10], [1])


# reading a run

def synthetic_run(path, deltas, late=0.0):
    """Retimed words as wrdata would write them: word k valid from its falling ref edge on."""
    vdd = 1.2
    step = 0.5e-9
    stop = tdc.FIRST + (len(deltas) + 1) * tdc.PERIOD
    lines = []
    for index in range(int(stop / step) + 1):
        time = index * step
        word = word_of(0) + [0]
        for k, delta in enumerate(deltas, 1):
            if time >= tdc.FIRST + k * tdc.PERIOD + tdc.PERIOD / 2 + late:
                word = word_of(ideal_count(delta)) + [1 if delta > 0 else 0]
        lines.append(" ".join(f"{time:.6e} {vdd * bit:.4f}" for bit in word))
    path.write_text("\n".join(lines) + "\n")


def test_words_read_each_cycle(tmp_path):
    deltas = [0.3e-9, -0.2e-9, 0.9e-9, -0.05e-9]
    synthetic_run(tmp_path / "run.words", deltas)
    time, values = tdc.read_wrdata(tmp_path / "run.words", tdc.TAPS + 1)
    found = tdc.words(time, values, len(deltas), 1.2)
    assert [f[0] for f in found] == [ideal_count(d) for d in deltas]
    assert [f[2] for f in found] == [1, 0, 1, 0]


def test_word_retimed_a_cycle_late_is_caught(tmp_path):
    deltas = [0.3e-9, -0.2e-9, 0.9e-9, -0.05e-9]
    synthetic_run(tmp_path / "run.words", deltas, late=tdc.PERIOD)
    time, values = tdc.read_wrdata(tmp_path / "run.words", tdc.TAPS + 1)
    found = tdc.words(time, values, len(deltas), 1.2)
    assert [f[0] for f in found] != [ideal_count(d) for d in deltas]


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        tdc.read_wrdata(tmp_path / "none.words", 49)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "bad.words"
    path.write_text("0 0 1e-9 1.2\n1e-9 nan 2e-9 1.2\n")
    with pytest.raises(MeasurementError):
        tdc.read_wrdata(path, 2)
    path.write_text("0 0 1e-9\n")
    with pytest.raises(MeasurementError):
        tdc.read_wrdata(path, 2)
    path.write_text("0 0 x 1.2\n")
    with pytest.raises(MeasurementError):
        tdc.read_wrdata(path, 2)
    path.write_text("")
    with pytest.raises(MeasurementError):
        tdc.read_wrdata(path, 2)


def test_sample_outside_run_fails():
    with pytest.raises(MeasurementError):
        tdc.sample([0.0, 1e-9], [[0.0], [1.2]], 2e-9)


def test_stage_delays_need_every_tap():
    measures = {f"tap{k}": 1e-9 + k * 30e-12 for k in range(tdc.TAPS)}
    delays = tdc.stage_delays(measures)
    assert len(delays) == tdc.TAPS - 1
    assert min(delays) == pytest.approx(30e-12)
    del measures["tap20"]
    with pytest.raises(MeasurementError):
        tdc.stage_delays(measures)


# dither line

def test_fit_line_known_slope():
    codes = list(range(8))
    shifts = [3.5e-12 * c + 0.2e-12 for c in codes]
    slope, intercept = tdc.fit_line(codes, shifts)
    assert slope == pytest.approx(3.5e-12, rel=1e-6)
    assert intercept == pytest.approx(0.2e-12, rel=1e-6)
    slope, _ = tdc.fit_line(codes, list(reversed(shifts)))
    assert slope == pytest.approx(-3.5e-12, rel=1e-6)


def test_fit_line_rejects_bad_input():
    with pytest.raises(MeasurementError):
        tdc.fit_line([1], [2e-12])
    with pytest.raises(MeasurementError):
        tdc.fit_line([1, 1, 1], [1e-12, 2e-12, 3e-12])
    with pytest.raises(MeasurementError):
        tdc.fit_line([1, 2, 3], [1e-12, 2e-12])


def test_deck_rejects_bad_dither_codes():
    with pytest.raises(ValueError):
        tdc.deck("tt", [1e-10, 2e-10], dither=[0, 8])
    with pytest.raises(ValueError):
        tdc.deck("tt", [1e-10, 2e-10], dither=[0])
