import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco  # noqa: E402
import dco_soa  # noqa: E402


def sine(frequency, stop, points_per_cycle=50, amplitude=0.3, phase=0.0):
    step = 1 / (frequency * points_per_cycle)
    times = [i * step for i in range(int(stop / step))]
    return times, [amplitude * math.sin(2 * math.pi * frequency * t + phase) for t in times]


def test_period_of_a_known_sine():
    times, values = sine(3.2e9, 8e-9)
    period = dco.mean_period(times, values, skip=2e-9)
    assert period == pytest.approx(1 / 3.2e9, rel=1e-4)


def test_period_tells_two_frequencies_apart():
    slow = dco.mean_period(*sine(1.6e9, 12e-9), skip=1e-9)
    fast = dco.mean_period(*sine(3.2e9, 12e-9), skip=1e-9)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_rising_crossings_ignore_falling_edges():
    times = [0, 1, 2, 3, 4, 5]
    values = [-1, 1, -1, 1, -1, 1]
    assert dco.rising_crossings(times, values) == pytest.approx([0.5, 2.5, 4.5])


def test_period_skips_the_start_up():
    # a slow first part must not count
    times, values = sine(1e9, 5e-9)
    later_t, later_v = sine(2e9, 10e-9)
    times = times + [5e-9 + t + 1e-12 for t in later_t]
    values = values + later_v
    assert dco.mean_period(times, values, skip=6e-9, cycles=10) == pytest.approx(0.5e-9, rel=1e-3)


def test_flat_waveform_fails():
    times = [i * 1e-12 for i in range(5000)]
    with pytest.raises(dco.MeasurementError):
        dco.mean_period(times, [0.01 * (i % 2) for i in range(5000)])


def test_too_few_cycles_fail():
    times, values = sine(1e9, 3e-9)
    with pytest.raises(dco.MeasurementError):
        dco.mean_period(times, values, cycles=12)


def test_time_going_back_fails():
    with pytest.raises(dco.MeasurementError):
        dco.rising_crossings([0, 2, 1, 3], [-1, 1, -1, 1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        dco.read_columns(tmp_path / "wave.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(dco.MeasurementError):
        dco.read_columns(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1\n 1e-12 nan-ish\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_columns(path)
    path.write_text(" 0.0 0.1 0.2\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_columns(path)


def test_columns_read_back(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.000000e+00  -1.0\n 1.000000e-12  2.5\n")
    assert dco.read_columns(path) == ([0.0, 1e-12], [-1.0, 2.5])


# voltage margins

def test_lv_margin_picks_the_widest_pair_in_either_order():
    devices = [("m1", "sg13_lv_nmos", ["a", "b", "0", "0"]), ("m2", "sg13_lv_nmos", ["b", "a", "0", "0"])]
    waves = {"a": [0.2, 1.25], "b": [0.9, 0.1]}
    result = dco_soa.margins(devices, waves)
    assert [r[0] for r in result] == ["m1", "m2"] or [r[0] for r in result] == ["m2", "m1"]
    for path, model, margin, pair, peak in result:
        assert peak == pytest.approx(1.25)
        assert margin == pytest.approx(0.07)
    waves = {"a": [0.2, 0.3], "b": [1.3, 0.1]}
    first = dco_soa.margins(devices, waves)[0]
    assert first[4] == pytest.approx(1.3)


def test_worst_device_sorted_first_both_orders():
    devices = [("q1", "npn13g2", ["c1", "b", "e", "0"]), ("q2", "npn13g2", ["c2", "b", "e", "0"])]
    waves = {"c1": [2.0, 2.4], "c2": [2.0, 2.2], "b": [1.0, 1.0], "e": [0.8, 0.7]}
    assert dco_soa.margins(devices, waves)[0][0] == "q1"
    waves = {"c1": [2.0, 2.2], "c2": [2.0, 2.4], "b": [1.0, 1.0], "e": [0.8, 0.7]}
    result = dco_soa.margins(devices, waves)
    assert result[0][0] == "q2"
    assert result[0][2] == pytest.approx(1.6 - 1.7)


def test_vce_sign_is_collector_less_emitter():
    devices = [("q1", "npn13g2", ["c", "b", "e", "0"])]
    result = dco_soa.margins(devices, {"c": [0.5], "b": [0.0], "e": [2.0]})
    assert result[0][4] == pytest.approx(-1.5)


def test_missing_net_fails():
    devices = [("m1", "sg13_lv_nmos", ["a", "b", "0", "0"])]
    with pytest.raises(dco.MeasurementError):
        dco_soa.margins(devices, {"a": [0.1]})


def test_flattening_maps_ports_and_internal_nets():
    text = """.subckt inner p q
XM1 p g q q sg13_lv_nmos w=1u l=0.13u
.ends
.subckt outer a
Xi a mid inner
XQ1 a mid 0 0 npn13G2 Nx=1
.ends
"""
    found = dco_soa.devices(dco_soa.read_subcircuits(text), "Xo top outer\n")
    assert ("xo.xi.xm1", "sg13_lv_nmos", ["top", "xo.xi.g", "xo.mid", "xo.mid"]) in found
    assert ("xo.xq1", "npn13g2", ["top", "xo.mid", "0", "0"]) in found
