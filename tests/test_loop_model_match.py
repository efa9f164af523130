import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import loop  # noqa: E402
from nbc_model.dco import Dco  # noqa: E402
from nbc_model.params import parse_parameters  # noqa: E402

# 3.2 GHz lies at code 141.71 on the upper segment
FIT = {"band": 10, "codes": [64, 128, 192], "freqs": [3.1e9, 3.17e9, 3.31e9], "preset": 128 + 30 / 2.1875}
STEP = 18e-12


def words():
    gain = loop.gains(FIT, STEP)
    gain_word, tdc_word = logic.trim_words(gain["g_steps"], gain["tdc_steps_per_period"])
    kp, ki = logic.gains(gain_word)
    return {"preset": int(round(FIT["preset"] * 64)), "gain_word": gain_word, "tdc_word": tdc_word,
            "kp_word": kp, "ki_word": ki}


def test_model_dco_follows_the_curve_near_the_code():
    params = parse_parameters(loop.model_parameters(FIT, 1.5, STEP, 141.7, 27))
    table = Dco(params).table(FIT["band"], 27)
    for code in (139, 141, 145):
        assert table[code] == pytest.approx(loop.curve_frequency(FIT, code, 1.5), rel=1e-9)
    # a code of offset is one code of the upper segment's gain
    assert table[141] - loop.curve_frequency(FIT, 141) == pytest.approx(1.5 * 0.14e9 / 64, rel=1e-9)


def test_phase_step_starts_where_placed_and_settles(tmp_path):
    error = 0.75 / loop.curve_frequency(FIT, FIT["preset"])
    late = loop.model_step(tmp_path / "late", FIT, words(), 1, STEP, 1.0, error, 80, 27)
    early = loop.model_step(tmp_path / "early", FIT, words(), 1, STEP, 1.0, -error, 80, 27)
    assert late[0] == pytest.approx(error / STEP, abs=0.01)
    assert early[0] == pytest.approx(-error / STEP, abs=0.01)
    # the first cycle drifts by the frequency error alone, the same way for both
    drift = late[1] - late[0]
    assert -0.6 < drift < 0 and early[1] - early[0] == pytest.approx(drift, abs=0.02)
    # then the loop pulls each toward zero
    assert late[3] < late[1] - 1 and early[3] > early[1] + 1
    assert np.all(np.abs(late[-20:]) < 1.5) and np.all(np.abs(early[-20:]) < 1.5)


def test_survey_adds_the_bus_codes_around_the_preset(monkeypatch, tmp_path):
    # a DCO whose period grows 10 ps a band, 2 MHz a code, and 4 MHz between codes 141 and 142
    def point(header, netlist, workdir, band, fine, mode, bias, vdd, corner):
        hz = 1 / (1 / 3.2e9 + 10e-12 * (band - 10)) + 2e6 * (fine - 128) + (2e6 if fine >= 142 else 0.0)
        return hz, {"cpu_seconds": 1.0}

    monkeypatch.setattr(loop, "dco_point", point)
    fit = loop.dco_survey("", "", tmp_path, 3.2e9 + 2e6 * 13.5, 1, {}, 1.2)
    assert fit["band"] == 10
    # 141.5 on the 64 to 192 segment, whose mean slope takes in the extra 2 MHz
    assert fit["preset"] == pytest.approx(128 + 27e6 / (2e6 + 2e6 / 64), abs=1e-6)
    low = int(fit["preset"])
    assert fit["local_codes"] == [low, low + 1]
    near = loop.local_fit(fit)
    assert loop.fine_slope(near, fit["preset"]) == pytest.approx(4e6)
    assert loop.fine_slope(fit, fit["preset"]) == pytest.approx(2e6 + 2e6 / 64)


def test_local_fit_refuses_a_step_backwards():
    fit = dict(FIT, local_codes=[141, 142], local_freqs=[3.2e9, 3.199e9])
    with pytest.raises(loop.measure.MeasurementError):
        loop.local_fit(fit)


def test_sync_period_reads_the_cycles_before_the_loop_acts():
    ref = 25e-9 + 10e-9 * np.arange(14)
    period = 10.0004e-9
    fb = ref[0] - 60e-12 + period * np.arange(-2, 14)
    # the loop's first answer changes the period from the fourth edge on
    fb[6:] += 3e-12 * np.arange(1, 11)
    assert loop.sync_feedback_period(fb, ref, loop.SYNC_CYCLES) == pytest.approx(period, abs=1e-16)
    # feedback at twice the rate reads half the period
    double = ref[0] - 60e-12 + period / 2 * np.arange(-4, 28)
    assert loop.sync_feedback_period(double, ref, loop.SYNC_CYCLES) == pytest.approx(period / 2, abs=1e-16)


def test_sync_period_without_its_edges_fails():
    ref = 25e-9 + 10e-9 * np.arange(14)
    with pytest.raises(loop.measure.MeasurementError):
        loop.sync_feedback_period(np.array([ref[0]]), ref, loop.SYNC_CYCLES)
    with pytest.raises(loop.measure.MeasurementError):
        loop.sync_feedback_period(ref, ref[:2], loop.SYNC_CYCLES)
    with pytest.raises(loop.measure.MeasurementError):
        loop.sync_feedback_period(ref[[0, 2, 1, 3]], ref, loop.SYNC_CYCLES)


def test_model_dco_takes_the_step_response_when_given():
    response = {"band": FIT["band"], "codes": [141, 142], "rise": {"hz": [1e6], "tau_s": [2e-9]},
                "fall": {"hz": [3e6, -0.2e6], "tau_s": [1e-9, 25e-9]}}
    params = parse_parameters(loop.model_parameters(FIT, 0.0, STEP, 141.7, 27, response))
    assert params.step_response.fall_hz == [3e6, -0.2e6]
    assert params.step_response.rise_tau_s == [2e-9]
    assert parse_parameters(loop.model_parameters(FIT, 0.0, STEP, 141.7, 27)).step_response is None
