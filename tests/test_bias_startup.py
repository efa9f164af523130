import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco  # noqa: E402
import dco_startup  # noqa: E402

TAU = 1e-6
START = 0.5e-6


def charge(time, final=100e-6, start=START, tau=TAU):
    return np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def grid(stop=30e-6, step=2e-9):
    return np.arange(0, stop, step)


# half and settling times

def test_exponential_start_gives_known_times():
    time = grid()
    half, settle, final = dco_startup.startup_times(time, charge(time))
    assert final == pytest.approx(100e-6, rel=1e-6)
    assert half == pytest.approx(START + TAU * math.log(2), abs=5e-9)
    assert settle == pytest.approx(START + TAU * math.log(100), abs=5e-9)


def test_slower_line_gives_longer_times():
    time = grid()
    fast = dco_startup.startup_times(time, charge(time))
    slow = dco_startup.startup_times(time, charge(time, tau=2 * TAU))
    assert slow[0] - START == pytest.approx(2 * (fast[0] - START), rel=1e-3)
    assert slow[1] - START == pytest.approx(2 * (fast[1] - START), rel=1e-3)


def test_overshoot_settles_from_above():
    time = grid()
    current = charge(time, tau=0.2 * TAU) + np.where(time > 2e-6, 10e-6 * np.exp(-(time - 2e-6) / TAU), 0.0)
    _, settle, _ = dco_startup.startup_times(time, current)
    # 10 % above final at 2 us, back inside 1 % after ln(10) time constants
    assert settle == pytest.approx(2e-6 + TAU * math.log(10), abs=5e-9)


def test_late_dip_counts_from_below():
    time = grid()
    current = charge(time, tau=0.2e-6)
    current = np.where((time > 3e-6) & (time < 3.2e-6), 97e-6, current)
    _, settle, _ = dco_startup.startup_times(time, current)
    assert settle == pytest.approx(3.2e-6, abs=5e-9)


def test_dead_output_fails():
    time = grid()
    with pytest.raises(dco.MeasurementError, match="not positive"):
        dco_startup.startup_times(time, -charge(time))


def test_output_up_from_the_first_sample_fails():
    time = grid()
    with pytest.raises(dco.MeasurementError):
        dco_startup.startup_times(time, np.full_like(time, 100e-6))


def test_unequal_lengths_fail():
    with pytest.raises(dco.MeasurementError):
        dco_startup.startup_times(grid(), charge(grid())[:-1])


# worst of the outputs

@pytest.mark.parametrize("order", [("ib_tail", "ib_latch"), ("ib_latch", "ib_tail")])
def test_latest_output_is_picked_in_either_order(order):
    time = grid()
    waves = {"time": time, "ib_tail": charge(time, tau=1.5 * TAU), "ib_latch": charge(time, start=2e-6, tau=0.3 * TAU)}
    times, slowest = dco_startup.summarize(waves, order)
    assert slowest == "ib_tail"
    assert times["t1pct_us"] == times["ib_tail_t1pct_us"]
    # the latch line starts later but is quicker: it sets the half time, the tail the settling time
    assert times["t50_us"] == times["ib_latch_t50_us"]
    assert times["ib_latch_t50_us"] == pytest.approx(2e-6 + 0.3 * TAU * math.log(2), abs=5e-9)


# release of the fast charge

def test_release_time_is_the_last_fall():
    time = grid(10e-6)
    supply = np.full_like(time, 2.5)
    control = np.where((time > 0.2e-6) & (time < 1e-6), 2.5, 0.0)
    control = np.where((time > 2e-6) & (time < 3e-6), 2.5, control)
    assert dco_startup.release_time(time, control, supply) == pytest.approx(3e-6, abs=3e-9)


def test_release_follows_the_supply_on_a_ramp():
    time = grid(100e-6, 10e-9)
    supply = np.minimum(time / 80e-6, 1.0) * 2.4
    control = np.where(time < 50e-6, supply, 0.0)
    # on from 0.5 V of supply at 16.7 us, off at 50 us where the supply is only 1.5 V
    assert dco_startup.release_time(time, control, supply) == pytest.approx(50e-6, abs=20e-9)


def test_release_still_on_fails():
    time = grid(10e-6)
    with pytest.raises(dco.MeasurementError, match="still on"):
        dco_startup.release_time(time, np.where(time > 1e-6, 2.5, 0.0), np.full_like(time, 2.5))


def test_release_never_on_fails():
    time = grid(10e-6)
    supply = np.minimum(time / 1e-6, 1.0) * 2.5
    with pytest.raises(dco.MeasurementError, match="never"):
        dco_startup.release_time(time, np.zeros_like(time), supply)


def test_release_on_only_below_the_least_supply_fails():
    time = grid(10e-6)
    supply = np.minimum(time / 1e-6, 1.0) * 2.5
    control = np.where(time < 0.1e-6, supply, 0.0)
    with pytest.raises(dco.MeasurementError, match="never"):
        dco_startup.release_time(time, control, supply)


def test_release_step_is_the_largest_distance_after_the_start():
    time = grid(10e-6)
    current = np.full_like(time, 100e-6)
    current[time < 1e-6] = 0.0
    current[(time > 4e-6) & (time < 4.1e-6)] = 99.5e-6
    current[(time > 6e-6) & (time < 6.1e-6)] = 100.3e-6
    assert dco_startup.deviation_after(time, current, 3e-6) == pytest.approx(0.005)
    assert dco_startup.deviation_after(time, current, 5e-6) == pytest.approx(0.003)


def test_release_step_without_samples_fails():
    time = grid(10e-6)
    with pytest.raises(dco.MeasurementError):
        dco_startup.deviation_after(time, np.full_like(time, 1e-4), 20e-6)


# waveform file

def write(path, text):
    path.write_text(text)
    return path


def test_waves_read_by_name(tmp_path):
    path = write(tmp_path / "w.txt", "time i(vtail) v(xbias.fc)\n0 0 2.5\n1e-6 1e-5 2.5\n2e-6 2e-5 0\n")
    waves = dco_startup.read_waves(path, ["ib_tail", "fc"])
    assert list(waves["fc"]) == [2.5, 2.5, 0.0]
    assert waves["ib_tail"][2] == 2e-5


def test_missing_waves_fail(tmp_path):
    with pytest.raises(dco.MeasurementError, match="no waveform"):
        dco_startup.read_waves(tmp_path / "none.txt", ["ib_tail"])


@pytest.mark.parametrize("text", [
    "time a\n0 0\n1e-6 x\n2e-6 1\n",
    "time a\n0 0\n1e-6 1 2\n2e-6 1\n",
    "time a\n0 0\n2e-6 1\n1e-6 1\n",
    "a b\n0 0\n1 1\n2 2\n",
    "time a\n0 0\n1e-6 nan\n2e-6 1\n",
])
def test_garbled_waves_fail(tmp_path, text):
    with pytest.raises(dco.MeasurementError):
        dco_startup.read_waves(write(tmp_path / "w.txt", text), ["a"])


def test_wrong_column_count_fails(tmp_path):
    path = write(tmp_path / "w.txt", "time a b\n0 0 0\n1 1 1\n2 2 2\n")
    with pytest.raises(dco.MeasurementError, match="columns"):
        dco_startup.read_waves(path, ["a"])


def test_deck_ties_the_early_check_to_the_ramp(monkeypatch):
    monkeypatch.setattr(dco_startup.spice, "header", lambda corner, temp=None: "* header\n")
    text = dco_startup.deck("tt", ramp=10e-6)
    assert "meas tran ib_latch_early_ua find ib_latch_scaled at=1.2e-05" in text
    assert ".tran 2n 6e-05 uic" in text
