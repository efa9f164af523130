"""Figures of the command from a set of case results with known answers, without a simulator."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model import response  # noqa: E402
from nbc_model.__main__ import derive  # noqa: E402
from nbc_model.example import parameters  # noqa: E402
from nbc_model.params import parse_parameters  # noqa: E402

REF_HZ = 100e6


def loop_row(kp, ki, delay, **extra):
    bins = response.tone_bins(REF_HZ)
    frequency = bins * REF_HZ / response.RECORD
    measured = response.closed_loop(frequency, kp, ki, delay, REF_HZ)
    return {"frequency_hz": frequency.tolist(), "response_re": measured.real.tolist(),
            "response_im": measured.imag.tolist(), **extra}


def lock_row(lock_us, temp_c, mode, cal_fail=0, fail_step=0):
    return {"lock_us": lock_us, "temp_c": temp_c, "mode": mode, "cal_fail": cal_fail, "fail_step": fail_step}


def results():
    pairs = [(t, r) for t in (-40.0, 27.0, 105.0) for r in (-40.0, 27.0, 105.0)]
    gains = {-40.0: 0.035, 27.0: 0.045, 105.0: 0.06}
    return {
        "lock": [lock_row(13.7, -40.0, 1), lock_row(10.8, 27.0, 0)],
        "latency_probe": loop_row(0.045, 0.00065, 3.0),
        "response": [loop_row(gains[r], 0.0145 * gains[r], 3.0, trim_c=t, run_c=r, jitter_simulated_ps=3.0)
                     for t, r in pairs],
        "ramp": [{"band_changes": 0, "lock_drops": 0, "slips": 0}] * 4,
        "reference_loss": [{"lol_delay_us": 0.11, "relock_us": 1.2, "lock_beside_lol": 0}] * 4,
        "range": [{"expected_band_fail": 1, "right": True}] * 12,
    }


def test_derive_gives_every_figure(tmp_path):
    params = parse_parameters(parameters())
    values, notes = derive(params, results(), tmp_path)
    fast = response.bandwidth_hz(0.06, 0.0145 * 0.06, 3.0, REF_HZ) / 1e6
    slow = response.bandwidth_hz(0.035, 0.0145 * 0.035, 3.0, REF_HZ) / 1e6
    assert values["bw_mhz"] == pytest.approx(fast if abs(fast - 1) > abs(slow - 1) else slow, rel=1e-3)
    assert values["pm_deg"] == pytest.approx(min(response.phase_margin_deg(k, 0.0145 * k, 3.0, REF_HZ)
                                                 for k in (0.035, 0.045, 0.06)), abs=0.1)
    assert notes["latency_probe"]["delay"] == pytest.approx(3.0, abs=0.01)
    assert values["lock_time_us"] == 13.7
    assert values["ramp_lock_drops"] == 0
    assert values["lol_delay_us"] == 0.11
    assert values["range_fail_flagged"] == 1
    assert 1.0 < values["jitter_ps"] < 12.0
    assert (tmp_path / "phase_noise_tt.png").is_file()


def test_derive_without_noise_gives_no_jitter(tmp_path):
    tree = parameters()
    del tree["noise"]
    values, _ = derive(parse_parameters(tree), results(), tmp_path)
    assert "jitter_ps" not in values
    assert "bw_mhz" in values


def test_lock_time_is_the_worst_start_and_an_unlocked_start_counts_as_the_limit(tmp_path):
    params = parse_parameters(parameters())
    found = results()
    found["lock"] += [lock_row(12.1, 105.0, 1), lock_row(None, 105.0, 0, cal_fail=1, fail_step=2),
                      lock_row(11.0, 105.0, 0)]
    values, notes = derive(params, found, tmp_path)
    assert values["lock_time_us"] == 40.0
    worst = notes["lock_worst_us"]
    assert worst["105 C mode 0"] == {"worst_us": 40.0, "starts": 2, "unlocked": 1, "cal_fail": 1, "fail_steps": [2]}
    assert worst["105 C mode 1"]["worst_us"] == 12.1
    assert worst["-40 C mode 1"]["worst_us"] == 13.7


def test_a_figure_that_cannot_be_made_leaves_the_others(tmp_path):
    found = results()
    found["reference_loss"] = [{"error": "no lock before the stops"}]
    del found["latency_probe"]
    values, notes = derive(parse_parameters(parameters()), found, tmp_path)
    assert values["lock_time_us"] == 13.7
    assert values["range_fail_flagged"] == 1
    assert "lol_delay_us" not in values and "bw_mhz" not in values
    assert notes["figure_errors"] == {"response": "no latency probe was measured",
                                      "reference_loss": "no lock before the stops"}


def test_a_loop_without_lock_for_the_probe_names_it(tmp_path):
    found = results()
    del found["latency_probe"]
    found["response"] = [{"trim_c": 27.0, "run_c": None, "error": "no lock for the latency probe"}]
    values, notes = derive(parse_parameters(parameters()), found, tmp_path)
    assert "bw_mhz" not in values and "jitter_ps" not in values
    assert notes["figure_errors"]["response"] == "no lock for the latency probe"
