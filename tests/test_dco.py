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


# temperature figures

import dco_temp  # noqa: E402


def table_from(rows):
    """rows: {temp: (f0, f128, f255)} in GHz."""
    return {(fine, t): value * 1e9 for t, values in rows.items() for fine, value in zip((0, 128, 255), values)}


def test_drift_of_a_known_table():
    table = table_from({-40: (3.0, 3.30, 3.6), 27: (3.0, 3.25, 3.6), 105: (3.0, 3.20, 3.6)})
    assert dco_temp.drift_pct(table, 128) == pytest.approx(0.10 / 3.25 * 100)
    assert dco_temp.drift_pct(table, 0) == pytest.approx(0.0)


def test_gain_change_picks_the_spread_in_either_order():
    rising = table_from({-40: (3.0, 3.3, 3.5), 27: (3.0, 3.3, 3.6), 105: (3.0, 3.3, 3.7)})
    falling = table_from({-40: (3.0, 3.3, 3.7), 27: (3.0, 3.3, 3.6), 105: (3.0, 3.3, 3.5)})
    assert dco_temp.gain_change_pct(rising) == pytest.approx(0.2 / 1.2 * 100)
    assert dco_temp.gain_change_pct(falling) == pytest.approx(0.2 / 1.2 * 100)


def test_gain_change_fails_on_a_reversed_fine_range():
    table = table_from({-40: (3.6, 3.3, 3.0), 27: (3.0, 3.3, 3.6), 105: (3.0, 3.3, 3.6)})
    with pytest.raises(dco.MeasurementError):
        dco_temp.gain_change_pct(table)


def test_spare_of_a_known_drift():
    # the ring slows by 0.1 GHz from -40 to 105 C; a lock at -40 C needs +0.1 GHz at 105 C,
    # where the reach up is 0.3 GHz, so the spare is 200 %
    table = table_from({-40: (3.1, 3.40, 3.7), 27: (3.05, 3.35, 3.65), 105: (3.0, 3.30, 3.6)})
    spare, start, end = dco_temp.spare_pct(table)
    assert spare == pytest.approx(200.0)
    assert (start, end) == (-40, 105)


def test_spare_uses_the_side_that_the_move_needs():
    # the reach down is short at -40 C: a lock at 105 C must move down there
    table = table_from({-40: (3.35, 3.40, 3.9), 27: (3.0, 3.35, 3.7), 105: (3.0, 3.30, 3.6)})
    spare, start, end = dco_temp.spare_pct(table)
    assert (start, end) == (105, -40)
    assert spare == pytest.approx((0.05 / 0.10 - 1) * 100)
    mirrored = table_from({105: (3.35, 3.40, 3.9), 27: (3.0, 3.35, 3.7), -40: (3.0, 3.30, 3.6)})
    spare, start, end = dco_temp.spare_pct(mirrored)
    assert (start, end) == (-40, 105)
    assert spare == pytest.approx(-50.0)


def test_spare_fails_without_reach():
    table = table_from({-40: (3.4, 3.40, 3.4), 27: (3.0, 3.35, 3.7), 105: (3.0, 3.30, 3.6)})
    with pytest.raises(dco.MeasurementError):
        dco_temp.spare_pct(table)


def test_missing_temperature_fails():
    table = table_from({-40: (3.0, 3.3, 3.6), 27: (3.0, 3.3, 3.6)})
    with pytest.raises(KeyError):
        dco_temp.spare_pct(table)


# time step

def test_time_step_is_a_fiftieth_of_the_period():
    step, stop, skip = dco.timing(4e9)
    assert step == pytest.approx(0.25e-9 / 50)
    assert skip == pytest.approx(dco.SKIP_CYCLES * 0.25e-9)
    assert stop > skip + dco.MEASURED_CYCLES * 0.25e-9


def test_estimate_orders_bands_codes_and_corners():
    assert dco.estimate(0, 128) > dco.estimate(31, 128)
    assert dco.estimate(8, 255) > dco.estimate(8, 0)
    assert dco.estimate(8, 128, "fast") > dco.estimate(8, 128, "tt") > dco.estimate(8, 128, "slow")
    assert 3.0e9 < dco.estimate(8, 128) < 3.8e9


# divider load

def test_divider_ports_read_from_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nbc_div4 vcc vdd vss ib_cml ib_conv inp inn clk_i clk_q fb tap_i\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert dco.divider_ports()[-1] == "tap_i"
    assert "tap_i" in dco.load_lines(True)
    netlist.write_text(".subckt nbc_div4 vcc vdd vss ib_cml ib_conv inp inn clk_i clk_q fb\n.ends\n")
    assert "tap_i" not in dco.load_lines(True)


def test_divider_missing_from_the_netlist_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nbc_dco vcc\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(dco.MeasurementError):
        dco.divider_ports()


import dco_startup  # noqa: E402


def test_settled_outputs_pass():
    dco_startup.check_settled({"ib_latch_ua": 90.0, "ib_latch_early_ua": 90.5,
                               "ib_fine_ua": 6.4, "ib_fine_early_ua": 6.38}, ("ib_latch", "ib_fine"))


@pytest.mark.parametrize("early", [85.0, 95.0])
def test_unsettled_output_fails_from_either_side(early):
    with pytest.raises(dco.MeasurementError, match="ib_latch"):
        dco_startup.check_settled({"ib_latch_ua": 90.0, "ib_latch_early_ua": early}, ("ib_latch",))


def test_dead_output_fails():
    with pytest.raises(dco.MeasurementError):
        dco_startup.check_settled({"ib_fine_ua": 0.0, "ib_fine_early_ua": 0.0}, ("ib_fine",))


def test_missing_settling_figure_fails():
    with pytest.raises(dco.MeasurementError, match="ib_fine_early_ua"):
        dco_startup.check_settled({"ib_fine_ua": 6.4}, ("ib_fine",))
