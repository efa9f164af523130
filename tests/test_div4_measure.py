import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import div4  # noqa: E402

VDD = 1.2


def square(time, period, delay, duty=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < duty, VDD, 0.0)


def bench_waves(ring_ghz=3.2, skew_ps=0.0, q_lead=False, fb_ratio=4, delay_fb_ps=300.0):
    """Synthetic run: a ring sine, CML I and Q, and CMOS outputs with known timing."""
    time = np.arange(0, 20e-9, 0.5e-12)
    ring_period = 1 / (ring_ghz * 1e9)
    i_period = 2 * ring_period
    ring = 0.2 * np.sin(2 * np.pi * time / ring_period)
    i_delay = 40e-12
    q_delay = i_delay + i_period / 4 + skew_ps * 1e-12
    if q_lead:
        q_delay = i_delay - i_period / 4 + skew_ps * 1e-12
    i_cml = 0.15 * np.sign(np.sin(2 * np.pi * (time - i_delay) / i_period) + 1e-9)
    q_cml = 0.15 * np.sign(np.sin(2 * np.pi * (time - q_delay) / i_period) + 1e-9)
    fb_delay = i_delay + (delay_fb_ps * 1e-12 - i_delay)
    return {
        "time": time,
        "ring_p": 2.3 + ring, "ring_n": 2.3 - ring,
        "i_p": 2.35 + i_cml, "i_n": 2.35 - i_cml,
        "q_p": 2.35 + q_cml, "q_n": 2.35 - q_cml,
        "m2_p": time * 0 + 2.5, "m2_n": time * 0 + 2.2,
        "clk_i": square(time, i_period, i_delay + 20e-12),
        "clk_q": square(time, i_period, q_delay + 20e-12),
        "fb": square(time, fb_ratio * ring_period, fb_delay),
    }


def test_crossings_interpolate():
    time = np.linspace(0, 4e-9, 4001)
    value = np.sin(2 * np.pi * time / 1e-9)
    rising = div4.crossings(time, value, 0.0)
    falling = div4.crossings(time, value, 0.0, rising=False)
    assert rising[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert falling[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)


def test_divide_by_four_passes():
    result = div4.analyse(bench_waves(), VDD, 2e-9)
    assert result["ok"]
    assert result["f_ring_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert result["f_i_ghz"] == pytest.approx(1.6, rel=1e-3)
    assert result["f_fb_ghz"] == pytest.approx(0.8, rel=1e-3)


def test_wrong_ratio_fails():
    # feedback at DCO/2 or DCO/8 is not a divide by four
    assert not div4.analyse(bench_waves(fb_ratio=2), VDD, 2e-9)["ok_fb"]
    assert not div4.analyse(bench_waves(fb_ratio=8), VDD, 2e-9)["ok_fb"]


def test_skew_known_value_and_sign():
    late = div4.analyse(bench_waves(skew_ps=5.0), VDD, 2e-9)
    early = div4.analyse(bench_waves(skew_ps=-5.0), VDD, 2e-9)
    assert late["skew_ps"] == pytest.approx(5.0, abs=0.5)
    assert early["skew_ps"] == pytest.approx(-5.0, abs=0.5)


def test_swapped_quadrature_shows():
    # Q leading I by a quarter reads as half a period late
    result = div4.analyse(bench_waves(q_lead=True), VDD, 2e-9)
    assert result["skew_ps"] == pytest.approx(312.5, abs=2)


def test_delay_to_fb():
    result = div4.analyse(bench_waves(delay_fb_ps=300.0), VDD, 2e-9)
    assert result["delay_ring_i_ps"] == pytest.approx(40.0, abs=1)
    assert result["delay_fb_ps"] == pytest.approx(300.0, abs=1)


def test_worst_keeps_sign_in_both_orders():
    assert div4.worst([1.0, -3.0, 2.0]) == -3.0
    assert div4.worst([2.0, -3.0, 1.0]) == -3.0
    assert div4.worst([-1.0, 3.0]) == 3.0
    assert div4.worst([3.0, -1.0]) == 3.0


def test_missing_signal_fails():
    waves = bench_waves()
    del waves["clk_q"]
    with pytest.raises(div4.MeasureError):
        div4.analyse(waves, VDD, 2e-9)


def test_stopped_output_is_not_division():
    waves = bench_waves()
    waves["fb"] = waves["fb"] * 0
    assert not div4.analyse(waves, VDD, 2e-9)["ok"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(div4.MeasureError):
        div4.read_waves(tmp_path / "none.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 1\n1e-12 x\n2e-12 1\n")
    with pytest.raises(div4.MeasureError):
        div4.read_waves(path)
    path.write_text("time v(a)\n0 1\n1e-12\n2e-12 1\n")
    with pytest.raises(div4.MeasureError):
        div4.read_waves(path)
    path.write_text("v(a) v(b)\n0 1\n1 2\n2 3\n")
    with pytest.raises(div4.MeasureError):
        div4.read_waves(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 1\n1e-12 2\n2e-12 3\n")
    waves = div4.read_waves(path)
    assert list(waves) == ["time", "v(a)"]
    assert waves["v(a)"][2] == 3.0


def test_range_in_both_orders():
    points = [(2.0, False), (2.4, True), (3.0, True), (3.8, True), (4.4, False), (5.0, True)]
    assert div4.division_range(points, 3.0) == (2.4, 3.8)
    assert div4.division_range(points[::-1], 3.0) == (2.4, 3.8)


def test_range_fails_at_the_centre():
    with pytest.raises(div4.MeasureError):
        div4.division_range([(2.8, True), (3.0, False), (3.2, True)], 3.0)
    with pytest.raises(div4.MeasureError):
        div4.division_range([], 3.0)
