import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import divider  # noqa: E402

VDD = 1.2
PERIOD = 1 / 3.0e9


def table(counter=(28, 32), cycles=80):
    """A run as the bench writes it: ring, I, Q, the TSPC clock and the counter's output."""
    time = np.arange(0, cycles * PERIOD, PERIOD / 200)
    ring = 0.3 * np.sin(2 * np.pi * time / PERIOD - 0.05)

    def square(ratio, delay):
        return np.where(np.mod(time / PERIOD - delay, ratio) < ratio / 2, VDD, 0.0)

    output = np.zeros_like(time)
    rise = 12.4
    for ratio in counter + (counter[-1],):
        output[(time >= rise * PERIOD) & (time < (rise + 12) * PERIOD)] = VDD
        rise += ratio
    return {"time": time, "v(dco_p)": 2.3 + ring, "v(dco_n)": 2.3 - ring, "v(i_cmos)": square(2, 0.2),
            "v(q_cmos)": square(2, 0.7), "v(fb4)": square(4, 0.4), "v(fb)": output}


def test_run_known_answer():
    result = divider.judge_run(table(), VDD, "divider")
    assert result["ok"]
    assert result["f_ghz"] == pytest.approx(3.0, rel=1e-3)
    assert set(result["outputs"]) == {"i", "q", "fb", "tspc"}


def test_run_fails_on_a_counter_left_in_one_mode():
    for counter in ((28, 28), (32, 32), (32, 28)):
        result = divider.judge_run(table(counter), VDD, "divider")
        assert not result["ok"] and not result["outputs"]["tspc"][0]
        assert result["outputs"]["i"][0]


def test_div4_block_does_not_judge_the_counter():
    result = divider.judge_run(table((28, 28)), VDD, "div4")
    assert result["ok"] and "tspc" not in result["outputs"]


def test_short_run_is_told_apart():
    result = divider.judge_run(table(cycles=60), VDD, "divider")
    assert result["short"] < divider.plan_cycles("divider")


def test_near_point_runs_only_beside_a_failing_far_point():
    first = divider.distinct([divider.point_for(t, "tt") for t in (2.0, 3.1, 4.4)])
    assert [p["target_ghz"] for p in first] == [2.0, 3.1, 4.4]
    assert divider.near_points("tt", first, [{"ok": True}] * 3)[0] == []
    near, _ = divider.near_points("tt", first, [{"ok": False}, {"ok": True}, {"ok": True}])
    assert [p["target_ghz"] for p in near] == [2.3]
    near, _ = divider.near_points("tt", first, [{"ok": True}, {"ok": True}, {"ok": False}])
    assert [p["target_ghz"] for p in near] == [3.9]
    assert divider.near_points("tt", first, [{"ok": False}, {"ok": False}, {"ok": False}])[0] == []


def test_points_beyond_reach_take_the_end_codes():
    top = divider.point_for(4.4, "slow")
    assert (top["band"], top["fine"], top["end"]) == (0, 255, "top")
    bottom = divider.point_for(2.0, "fast")
    assert (bottom["band"], bottom["fine"], bottom["end"]) == (31, 0, "bottom")
    assert divider.point_for(3.1, "tt")["end"] is None
