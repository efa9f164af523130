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

def synthetic_run(path, deltas, capture=1.5e-9, toggle=True):
    """Words as wrdata would write them: word k held from its capture in cycle k on."""
    vdd = 1.2
    step = 0.5e-9
    stop = tdc.cycle_start(len(deltas) + 1)
    lines = []
    for index in range(round(stop / step) + 1):
        time = index * step
        word = word_of(0) + [0, 0]
        for k, delta in enumerate(deltas, 1):
            if time >= tdc.cycle_start(k) + capture:
                word = word_of(ideal_count(delta)) + [1 if delta > 0 else 0, word[-1]]
            if time >= tdc.cycle_start(k) + tdc.PERIOD / 2:
                word[-1] = k % 2 if toggle else 0
        lines.append(" ".join(f"{time:.6e} {vdd * bit:.4f}" for bit in word))
    path.write_text("\n".join(lines) + "\n")


DELTAS_READ = [0.3e-9, -0.2e-9, 0.9e-9, -0.05e-9]


def test_words_read_each_cycle(tmp_path):
    synthetic_run(tmp_path / "run.words", DELTAS_READ)
    time, values = tdc.read_wrdata(tmp_path / "run.words", tdc.TAPS + 2)
    found = tdc.words(time, values, len(DELTAS_READ), 1.2)
    assert [f["count"] for f in found] == [ideal_count(d) for d in DELTAS_READ]
    assert [f["sign"] for f in found] == [1, 0, 1, 0]
    assert all(f["settled"] for f in found)
    assert tdc.toggle_misses([f["toggle"] for f in found]) == 0


def test_word_captured_late_is_unsettled(tmp_path):
    # captured 4 ns into the cycle, so 2 ns before the falling edge it still shows the old word
    synthetic_run(tmp_path / "run.words", DELTAS_READ, capture=4e-9)
    time, values = tdc.read_wrdata(tmp_path / "run.words", tdc.TAPS + 2)
    found = tdc.words(time, values, len(DELTAS_READ), 1.2)
    assert [f["count"] for f in found] == [ideal_count(d) for d in DELTAS_READ]
    assert not any(f["settled"] for f in found)


def test_stuck_toggle_is_caught(tmp_path):
    synthetic_run(tmp_path / "run.words", DELTAS_READ, toggle=False)
    time, values = tdc.read_wrdata(tmp_path / "run.words", tdc.TAPS + 2)
    found = tdc.words(time, values, len(DELTAS_READ), 1.2)
    assert tdc.toggle_misses([f["toggle"] for f in found]) == len(DELTAS_READ) - 1


def test_words_need_sign_and_toggle_columns(tmp_path):
    synthetic_run(tmp_path / "run.words", DELTAS_READ)
    time, values = tdc.read_wrdata(tmp_path / "run.words", tdc.TAPS + 2)
    with pytest.raises(MeasurementError):
        tdc.words(time, [v[:-1] for v in values], len(DELTAS_READ), 1.2)


def test_toggle_misses_rejects_garbage():
    with pytest.raises(MeasurementError):
        tdc.toggle_misses([1])
    with pytest.raises(MeasurementError):
        tdc.toggle_misses([0, 1, 2])
    assert tdc.toggle_misses([0, 1, 1, 0, 0]) == 2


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


# decoded error and transfer

def quantiser(phase, late=0.0):
    """Decoded error of an ideal TDC whose thresholds sit `late` steps late."""
    shifted = phase - late
    count = min(tdc.TAPS, math.floor(abs(shifted)))
    return tdc.decoded(count, 1 if shifted > 0 else 0)


PHASES = list(tdc.TRANSFER_QUARTERS)


def test_decoded_known_values():
    assert tdc.decoded(0, 1) == 0.5
    assert tdc.decoded(0, 0) == -0.5
    assert tdc.decoded(3, 0) == -3.5
    assert tdc.decoded(12, 1) == 12.5


def test_decoded_rejects_garbage():
    with pytest.raises(MeasurementError):
        tdc.decoded(3, 2)
    with pytest.raises(MeasurementError):
        tdc.decoded(-1, 1)
    with pytest.raises(MeasurementError):
        tdc.decoded(49, 0)


def test_transfer_of_ideal_quantiser_has_no_offset():
    errors = [quantiser(p) for p in PHASES]
    windows, zero = tdc.transfer_offsets(PHASES, errors)
    assert len(windows) == len(PHASES) - 3
    assert max(abs(o) for _, o in windows) < 1e-9
    assert abs(zero[0]) <= 0.125 + 1e-9
    assert tdc.wrong_signs(PHASES, errors) == 0


@pytest.mark.parametrize("late", [0.3, -0.3])
def test_transfer_offset_has_the_sign_of_the_shift(late):
    errors = [quantiser(p, late) for p in PHASES]
    windows, zero = tdc.transfer_offsets(PHASES, errors)
    # thresholds late read low: offset about -late, in quarter steps
    assert zero[1] == pytest.approx(-late, abs=0.1)
    assert all(o * late < 0 for _, o in windows)


def test_transfer_offset_of_one_step_is_caught():
    # a TDC reading one count too many, as at +7 ps in the first cut, offsets by a whole step
    errors = [quantiser(p, -1.0) for p in PHASES]
    _, zero = tdc.transfer_offsets(PHASES, errors)
    assert zero[1] == pytest.approx(1.0, abs=0.15)
    assert abs(zero[1]) > 0.5


def test_transfer_of_a_doubled_step_is_caught():
    # counts in half steps read twice the phase, so the windows away from zero run off
    errors = [quantiser(2 * p) for p in PHASES]
    windows, _ = tdc.transfer_offsets(PHASES, errors)
    assert abs(tdc.worst([o for _, o in windows])) > 2


@pytest.mark.parametrize("where", [2, -3])
def test_worst_window_found_in_either_order(where):
    errors = [quantiser(p) for p in PHASES]
    errors[where] += 3
    windows, _ = tdc.transfer_offsets(PHASES, errors)
    assert tdc.worst([o for _, o in windows]) == pytest.approx(0.75)
    windows, _ = tdc.transfer_offsets(list(reversed(PHASES)), list(reversed(errors)))
    assert tdc.worst([o for _, o in windows]) == pytest.approx(0.75)


def test_worst_keeps_sign_in_either_order():
    assert tdc.worst([0.1, -0.4, 0.3]) == -0.4
    assert tdc.worst([0.3, -0.4, 0.1][::-1]) == -0.4
    assert tdc.worst([0.5, -0.2]) == 0.5
    assert tdc.worst([-0.2, 0.5]) == 0.5
    with pytest.raises(MeasurementError):
        tdc.worst([])


def test_swapped_sign_is_caught_beyond_half_a_step():
    errors = [-quantiser(p) for p in PHASES]
    assert tdc.wrong_signs(PHASES, errors) == sum(1 for p in PHASES if abs(p) > 0.5)


def test_sign_near_zero_is_not_judged():
    assert tdc.wrong_signs([0.125, -0.375, 0.625], [-0.5, 0.5, 0.5]) == 0
    assert tdc.wrong_signs([0.125, -0.375, 0.625], [-0.5, 0.5, -0.5]) == 1


def test_transfer_rejects_garbage():
    errors = [quantiser(p) for p in PHASES]
    with pytest.raises(MeasurementError):
        tdc.transfer_offsets(PHASES, errors[:-1])
    with pytest.raises(MeasurementError):
        tdc.transfer_offsets(PHASES[:3], errors[:3])
    with pytest.raises(MeasurementError):
        tdc.transfer_offsets([p * 2 for p in PHASES], errors)
    bad = list(errors)
    bad[4] = float("nan")
    with pytest.raises(MeasurementError):
        tdc.transfer_offsets(PHASES, bad)
    with pytest.raises(MeasurementError):
        tdc.wrong_signs(PHASES, errors[:-2])


def test_port_deltas_need_every_edge():
    measures = {"ref1": 15e-9, "fb1": 15.2e-9, "ref2": 25e-9, "fb2": 24.9e-9}
    deltas = tdc.port_deltas(measures, 2)
    assert deltas[0] == pytest.approx(0.2e-9)
    assert deltas[1] == pytest.approx(-0.1e-9)
    del measures["fb2"]
    with pytest.raises(MeasurementError):
        tdc.port_deltas(measures, 2)


# calibration

PERIOD_I = 1 / 1.4e9


def test_calibration_period_known_answer():
    rises = [15.3e-9 + k * PERIOD_I for k in range(5)]
    # cal_a set by the second tap edge, cal_b by the third, each 120 ps after its edge
    period = tdc.calibration_period(rises, rises[1] + 120e-12, rises[2] + 120e-12)
    assert period == pytest.approx(PERIOD_I, rel=1e-9)


def test_calibration_period_of_skipped_edge_fails():
    rises = [15.3e-9 + k * PERIOD_I for k in range(5)]
    with pytest.raises(MeasurementError):
        tdc.calibration_period(rises, rises[1] + 120e-12, rises[3] + 120e-12)


def test_calibration_period_rejects_garbage():
    rises = [15.3e-9 + k * PERIOD_I for k in range(5)]
    with pytest.raises(MeasurementError):
        tdc.calibration_period(rises, rises[2] + 120e-12, rises[1] + 120e-12)
    with pytest.raises(MeasurementError):
        tdc.calibration_period(rises, rises[0] - 10e-12, rises[1] + 120e-12)


# dither race

def race_measures(shift_c, codes, held=(0.0, 25e-12)):
    measures = {}
    for k, code in enumerate(codes, 1):
        base = 15e-9 + k * tdc.PERIOD
        measures[f"edgea{k}"] = base + held[0]
        measures[f"edgeb{k}"] = base + held[1]
        measures[f"edgec{k}"] = base + (held[1] if code else held[0]) + shift_c(k)
        measures[f"code{k}"] = 1.2 if code else 0.0
    return measures


def test_race_of_clean_toggle_is_zero():
    measures = race_measures(lambda k: 0.0, [0, 1, 0, 1])
    assert max(abs(e) for e in tdc.race_errors(measures, 4, 1.2)) < 1e-15


@pytest.mark.parametrize("cycle", [1, 4])
def test_race_worst_cycle_in_either_order(cycle):
    measures = race_measures(lambda k: 3e-12 if k == cycle else 0.5e-12, [0, 1, 0, 1])
    assert tdc.worst(tdc.race_errors(measures, 4, 1.2)) == pytest.approx(3e-12)


def test_race_against_the_wrong_code_is_caught():
    # code 7 compared with the code-0 copy would hide a shift of the whole dither range
    measures = race_measures(lambda k: 0.0, [0, 1, 0, 1])
    for k in (2, 4):
        measures[f"edgec{k}"] -= 25e-12
    assert abs(tdc.worst(tdc.race_errors(measures, 4, 1.2))) == pytest.approx(25e-12)


def test_race_rejects_mid_rail_code_and_missing_edge():
    measures = race_measures(lambda k: 0.0, [0, 1, 0, 1])
    measures["code3"] = 0.6
    with pytest.raises(MeasurementError):
        tdc.race_errors(measures, 4, 1.2)
    measures = race_measures(lambda k: 0.0, [0, 1, 0, 1])
    del measures["edgeb2"]
    with pytest.raises(MeasurementError):
        tdc.race_errors(measures, 4, 1.2)


# settling of the word

def test_last_change_known_answer_in_both_column_orders():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    early = [0.0, 1.2, 1.2, 1.2, 1.2]  # crosses 0.6 at 0.5
    late = [1.2, 1.2, 1.2, 0.0, 0.0]  # crosses 0.6 at 2.5, falling
    assert tdc.last_change(time, [[a, b] for a, b in zip(early, late)], 0.0, 4.0, 0.6, 2) == pytest.approx(2.5)
    assert tdc.last_change(time, [[b, a] for a, b in zip(early, late)], 0.0, 4.0, 0.6, 2) == pytest.approx(2.5)
    # off-centre crossing: 0.3 of the way
    assert tdc.last_change([0.0, 10.0], [[0.0], [2.0]], 0.0, 10.0, 0.6, 1) == pytest.approx(3.0)


def test_last_change_keeps_to_its_window_and_columns():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    rows = [[0.0, 0.0], [1.2, 0.0], [1.2, 0.0], [1.2, 1.2], [0.0, 1.2]]
    # column 0 crosses at 0.5 and 3.5, column 1 at 2.5
    assert tdc.last_change(time, rows, 0.0, 3.0, 0.6, 2) == pytest.approx(2.5)
    assert tdc.last_change(time, rows, 0.0, 4.0, 0.6, 2) == pytest.approx(3.5)
    assert tdc.last_change(time, rows, 0.0, 3.0, 0.6, 1) == pytest.approx(0.5)
    assert tdc.last_change(time, rows, 0.6, 2.4, 0.6, 2) is None


def test_last_change_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        tdc.last_change([0.0], [[0.0]], 0.0, 1.0, 0.6, 1)
    with pytest.raises(MeasurementError):
        tdc.last_change([0.0, 1.0], [[0.0, 0.0], [1.2]], 0.0, 1.0, 0.6, 2)
    with pytest.raises(MeasurementError):
        tdc.last_change([0.0, 1.0, 1.0], [[0.0], [1.2], [0.0]], 0.0, 2.0, 0.6, 1)
    with pytest.raises(MeasurementError):
        tdc.last_change([0.0, 1.0], [[0.0], [1.2]], 1.0, 1.0, 0.6, 1)


def test_raw_deck_keeps_the_simulator_points():
    assert "linearize" in tdc.deck("tt", [1e-10, -1e-10])
    assert "linearize" not in tdc.deck("tt", [1e-10, -1e-10], raw=True)


def test_deck_rejects_calibration_without_tap():
    with pytest.raises(ValueError):
        tdc.deck("tt", [1e-10, 2e-10], cal=[2])
    with pytest.raises(ValueError):
        tdc.deck("tt", [1e-10, 2e-10], cal=[3], tap_hz=1.4e9)


# step from the chain

def test_chain_step_is_the_mean_stage_delay():
    measures = {f"tap{k}": 1e-9 + k * 30e-12 + (2e-12 if k % 2 else 0.0) for k in range(tdc.TAPS)}
    assert tdc.chain_step(measures) == pytest.approx(30e-12, rel=0.01)


def test_chain_step_of_a_slow_chain_is_twice():
    measures = {f"tap{k}": 1e-9 + k * 60e-12 for k in range(tdc.TAPS)}
    assert tdc.chain_step(measures) == pytest.approx(60e-12)


def test_counts_must_agree_with_the_step():
    tdc.check_counts([0.457e-9, -0.604e-9], [15, 20], 30e-12)
    with pytest.raises(MeasurementError):
        tdc.check_counts([0.457e-9, -0.604e-9], [7, 10], 30e-12)
    with pytest.raises(MeasurementError):
        tdc.check_counts([0.457e-9, -0.604e-9], [30, 40], 30e-12)
    with pytest.raises(MeasurementError):
        tdc.check_counts([0.457e-9], [15, 20], 30e-12)
