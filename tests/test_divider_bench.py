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
    # nbc_div4 draws 4 mA from vcc and 0.5 mA from vdd, the latter with a ripple at the I rate
    ripple = 0.2e-3 * np.sin(np.pi * time / PERIOD)
    return {"time": time, "v(dco_p)": 2.3 + ring, "v(dco_n)": 2.3 - ring, "v(i_cmos)": square(2, 0.2),
            "v(q_cmos)": square(2, 0.7), "v(fb4)": square(4, 0.4), "v(fb)": output,
            "v(vcc)": np.full_like(time, 2.5), "v(vcc_div4)": 2.5 - 4e-3 * divider.SENSE_OHMS + 0 * time,
            "v(vdd)": np.full_like(time, VDD), "v(vdd_div4)": VDD - (0.5e-3 + ripple) * divider.SENSE_OHMS}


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


# power of nbc_div4

def test_power_known_answer():
    result = divider.judge_run(table(), VDD, "divider", vcc=2.5)
    assert result["power_mw"]["vcc"] == pytest.approx(10.0, rel=1e-3)
    assert result["power_mw"]["vdd"] == pytest.approx(0.6, rel=1e-2)


def test_power_needs_both_supplies():
    for column in divider.supply_columns():
        run = table()
        del run[column]
        with pytest.raises(divider.divider_measure.MeasurementError):
            divider.judge_run(run, VDD, "divider", vcc=2.5)


# codes from the estimate scaled by the frequency a point showed

def test_far_point_short_of_its_target_runs_again_at_the_fastest_code():
    points = divider.distinct([divider.point_for(t, "fast") for t in (2.0, 3.1, 4.4)])
    # fast-passives-slow: the ring ran at 0.73 of the fast estimate
    results = [{"f_ghz": 1.514, "ok": True}, {"f_ghz": 2.212, "ok": True}, {"f_ghz": 3.221, "ok": True}]
    again, lines = divider.retargets(points, results, "fast")
    chosen = dict(again)
    assert sorted(chosen) == [1, 2] and len(lines) == 2
    assert (chosen[2]["band"], chosen[2]["fine"], chosen[2]["end"]) == (0, 255, "top")
    assert chosen[1]["estimate"] == pytest.approx(3.1e9, rel=0.03)
    assert chosen[1]["band"] < points[1]["band"]


def test_points_beyond_their_targets_are_kept():
    points = divider.distinct([divider.point_for(t, "tt") for t in (2.0, 3.1, 4.4)])
    assert divider.retargets(points, [{"f_ghz": f} for f in (1.99, 3.09, 4.36)], "tt")[0] == []
    # a faster ring widens the sweep at the top and narrows it at the bottom
    again, _ = divider.retargets(points, [{"f_ghz": f} for f in (2.6, 3.12, 5.5)], "tt")
    assert [index for index, _ in again] == [0]
    # 1.3 times the estimate puts even the slowest code above 2.0 GHz
    assert (again[0][1]["band"], again[0][1]["fine"], again[0][1]["end"]) == (31, 0, "bottom")
    again, _ = divider.retargets(points, [{"f_ghz": f} for f in (1.5, 3.12, 4.0)], "tt")
    assert [index for index, _ in again] == [2]


def test_near_point_takes_the_scale_of_the_nearest_run():
    points = divider.distinct([divider.point_for(t, "slow") for t in (2.0, 3.1, 4.4)])
    # the middle ran 8 % fast and the far point 28 % fast: the middle lies nearer 3.9 GHz
    results = [{"ok": True, "f_ghz": 2.6}, {"ok": True, "f_ghz": 1.08 * points[1]["estimate"] / 1e9},
               {"ok": False, "f_ghz": 1.28 * points[2]["estimate"] / 1e9}]
    near, _ = divider.near_points("slow", points, results)
    assert near[0]["scale"] == pytest.approx(1.08)
    assert near[0]["estimate"] == pytest.approx(3.9e9, rel=0.02)


def test_measured_scale_picks_the_nearest_run_in_either_order():
    points = [{"estimate": 3.0e9, "scale": 1.0}, {"estimate": 4.0e9, "scale": 1.0}]
    for measured, expected in (((3.3, 5.2), 1.1), ((3.0, 4.2), 1.05)):
        results = [{"f_ghz": f} for f in measured]
        assert divider.measured_scale(points, results, 3.9) == pytest.approx(expected)
        assert divider.measured_scale(points[::-1], results[::-1], 3.9) == pytest.approx(expected)
    assert divider.measured_scale(points, [{"stopped": 1e-9}, {"stopped": 1e-9}], 3.9) == 1.0


def test_near_point_takes_the_scale_of_its_far_point():
    points = divider.distinct([divider.point_for(t, "slow") for t in (2.0, 3.1, 4.4)])
    assert points[2]["end"] == "top"
    failing = [{"ok": True, "f_ghz": 2.02}, {"ok": True, "f_ghz": 3.11}, {"ok": False, "f_ghz": 3.70}]
    near, lines = divider.near_points("slow", points, failing)
    assert near == [] and "no code of its own" in lines[0]
    failing[2]["f_ghz"] = 4.4
    near, _ = divider.near_points("slow", points, failing)
    assert near[0]["estimate"] == pytest.approx(3.9e9, rel=0.03)


def test_point_without_operating_point_runs_again_with_gmin(monkeypatch, tmp_path):
    points = [divider.point_for(target, "tt") for target in (2.0, 3.1)]
    calls = []

    def run_deck(corner, chosen, workdir, name, block, lengths=None, whole_pfd=False, method=None,
                 step_scale=1.0, gmin=None):
        calls.append((name, [p["target_ghz"] for p in chosen], gmin))
        if gmin:
            return [{"ok": True, "f_ghz": 3.1, "method": "gear"}]
        return [{"ok": True, "f_ghz": 2.0, "method": "gear"}, {"stopped": 0.0, "no_operating_point": True}]

    monkeypatch.setattr(divider, "run_deck", run_deck)
    results = divider.measure_points("tt", points, tmp_path, "div4", 1)
    assert [r["f_ghz"] for r in results] == [2.0, 3.1]
    assert calls[-1] == ("points_gmin1", [3.1], divider.OP_GMIN)
    assert len(calls) == 2


def test_point_without_operating_point_in_every_run_fails(monkeypatch, tmp_path):
    points = [divider.point_for(3.1, "tt")]

    def run_deck(corner, chosen, *args, **kwargs):
        return [{"stopped": 0.0, "no_operating_point": True} for _ in chosen]

    monkeypatch.setattr(divider, "run_deck", run_deck)
    with pytest.raises(divider.BenchError, match="stopped in every run"):
        divider.measure_points("tt", points, tmp_path, "div4", 1)


def test_deck_carries_gmin_only_when_asked(monkeypatch):
    monkeypatch.setattr(divider, "netlists", lambda: ("", ""))
    monkeypatch.setattr(divider, "top_lines", lambda ports, whole_pfd=False: "* blocks")
    point = divider.point_for(3.1, "tt")
    plain, _ = divider.deck("tt", [point], "x", "div4", [1.0])
    raised, _ = divider.deck("tt", [point], "x", "div4", [1.0], gmin=1e-11)
    assert ".options method=gear klu\n" in plain
    assert ".options method=gear klu gmin=1e-11\n" in raised
