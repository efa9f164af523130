import json
import math
import sys
import re
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model  # noqa: E402
import model_dco  # noqa: E402
import model_soa  # noqa: E402

WIDTH = 0.08
RATIO = 0.95


def ladder(top=4.6e9, width=WIDTH, ratio=RATIO):
    """32 bands centred on a geometric ladder, each +-width around its centre."""
    centres = [top * ratio ** band for band in range(32)]
    return [(c * (1 - width), c * (1 + width)) for c in centres]


def ladder_overlap(width=WIDTH, ratio=RATIO):
    return 100 * ((1 + width) - (1 - width) / ratio) / (2 * width)


# band coverage

def test_coverage_of_a_ladder():
    edges = ladder()
    low, high = model_dco.coverage(edges)
    assert low == pytest.approx(edges[31][0])
    assert high == pytest.approx(edges[0][1])


def test_coverage_stops_at_a_gap():
    # with 3% bands on a 5% ladder only neighbours overlap, so one sliver makes a gap
    edges = ladder(width=0.03)
    # band 4 shrinks to a sliver, so bands 0 to 3 no longer join the rest
    centre = math.sqrt(edges[4][0] * edges[4][1])
    edges[4] = (centre * 0.999, centre * 1.001)
    low, high = model_dco.coverage(edges)
    assert high == pytest.approx(edges[5][1])
    assert low == pytest.approx(edges[31][0])


def test_coverage_takes_the_piece_holding_three_gigahertz():
    edges = ladder()
    assert model_dco.coverage(edges, point=edges[3][1] * 0.99)[1] == pytest.approx(edges[0][1])
    edges = ladder(width=0.03)
    edges[20] = (edges[20][0], edges[20][0] * 1.0001)
    low, _ = model_dco.coverage(edges)
    assert low == pytest.approx(edges[19][0])


@pytest.mark.parametrize("top", [2.3e9, 20e9])
def test_no_band_at_three_gigahertz_gives_the_nearest_piece(top):
    # a ring too slow or too fast: the coverage read is the piece nearest 3 GHz, and it misses
    edges = ladder(top=top, width=0.03)
    edges[20] = (edges[20][0], edges[20][0] * 1.0001)
    low, high = model_dco.coverage(edges)
    if top > 3e9:
        assert (low, high) == (pytest.approx(edges[31][0]), pytest.approx(edges[21][1]))
        assert low > 3e9
    else:
        assert (low, high) == (pytest.approx(edges[19][0]), pytest.approx(edges[0][1]))
        assert high < 3e9


# band overlap

def test_overlap_of_a_ladder():
    percent, band_a, band_b = model_dco.least_overlap(ladder())
    assert percent == pytest.approx(ladder_overlap(), rel=1e-9)
    # the narrower range is the lower band's; a wider one would read about 5% lower
    assert 69 < percent < 70.5


def test_overlap_of_half_the_narrower_range():
    # +-5% bands on a 5% ladder share 5% of the upper centre, half the lower band's 10%
    assert model_dco.least_overlap(ladder(width=0.05))[0] == pytest.approx(50.0)


@pytest.mark.parametrize("first, second", [(3, 25), (25, 3)])
def test_least_overlap_picks_the_worst_pair_in_either_order(first, second):
    edges = ladder()
    for band, shrink in ((first, 0.97), (second, 0.985)):
        low, high = edges[band]
        edges[band] = (low, low + (high - low) * shrink)
    # the upper end of band b faces band b - 1's lower end, so a shorter band b overlaps less
    found = model_dco.least_overlap(edges)
    assert (found[1], found[2]) == (first - 1, first)


def test_a_gap_reads_as_negative_overlap():
    edges = ladder()
    edges[7] = (edges[6][0] * 0.5, edges[6][0] * 0.98)
    assert model_dco.least_overlap(edges)[0] < 0


@pytest.mark.parametrize("edit", ["short", "nan", "text", "inverted", "triple"])
def test_garbled_edges_fail(edit):
    edges = ladder()
    if edit == "short":
        edges = edges[:31]
    elif edit == "nan":
        edges[5] = (float("nan"), 3e9)
    elif edit == "text":
        edges[5] = ("3e9", 3.2e9)
    elif edit == "inverted":
        edges[5] = (edges[5][1], edges[5][0])
    else:
        edges[5] = (1e9, 2e9, 3e9)
    with pytest.raises(model_dco.MeasurementError):
        model_dco.least_overlap(edges)
    with pytest.raises(model_dco.MeasurementError):
        model_dco.coverage(edges)


def test_band_for_a_target():
    edges = ladder()
    band = model_dco.band_for(3.2e9, edges)
    centre = math.sqrt(edges[band][0] * edges[band][1])
    others = [math.sqrt(lo * hi) for b, (lo, hi) in enumerate(edges) if b != band and lo <= 3.2e9 <= hi]
    assert others and all(abs(math.log(3.2e9 / c)) > abs(math.log(3.2e9 / centre)) for c in others)
    with pytest.raises(model_dco.MeasurementError):
        model_dco.band_for(9e9, edges)


@pytest.mark.parametrize("target, band", [(0.5e9, 31), (9.0e9, 0)])
def test_nearest_band_of_a_target_out_of_reach(target, band):
    assert model_dco.nearest_band(target, ladder()) == (band, False)
    assert model_dco.nearest_band(3.2e9, ladder()) == (model_dco.band_for(3.2e9, ladder()), True)


# fine spare

def detail_entry(band=8, rows=None):
    # centre drifts up 1% a step of temperature; reach is 0.10 GHz down and 0.05 GHz up
    rows = rows or [[2.90e9, 3.00e9, 3.05e9], [2.93e9, 3.03e9, 3.08e9], [2.96e9, 3.06e9, 3.11e9]]
    return {"band": band, "temps_c": [-40, 27, 105], "codes": [0, 128, 255], "hz": rows}


def test_fine_spare_known_answer():
    spare, band, t0, t1 = model_dco.fine_spare([detail_entry()])
    # centred at 105 C, then cooled to -40 C: 0.06 GHz up needed, 0.05 GHz of reach up
    assert spare == pytest.approx(100 * (0.05 / 0.06 - 1), rel=1e-6)
    assert (band, t0, t1) == (8, 105, -40)


def test_fine_spare_uses_the_reach_toward_the_drift():
    # the short side is now the lower one: 0.05 GHz down, 0.10 GHz up
    rows = [[2.95e9, 3.00e9, 3.10e9], [2.98e9, 3.03e9, 3.13e9], [3.01e9, 3.06e9, 3.16e9]]
    spare, _, t0, t1 = model_dco.fine_spare([detail_entry(rows=rows)])
    # centred cold, then heated: 0.06 GHz down needed
    assert spare == pytest.approx(100 * (0.05 / 0.06 - 1), rel=1e-6)
    assert (t0, t1) == (-40, 105)


def test_fine_spare_of_a_wide_range():
    rows = [[2.80e9, 3.00e9, 3.20e9], [2.83e9, 3.03e9, 3.23e9], [2.86e9, 3.06e9, 3.26e9]]
    # 0.2 GHz of reach against 0.06 GHz of drift
    assert model_dco.fine_spare([detail_entry(rows=rows)])[0] == pytest.approx(100 * (0.2 / 0.06 - 1), rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_fine_spare_picks_the_worse_band_in_either_order(order):
    good = detail_entry(band=8, rows=[[2.80e9, 3.00e9, 3.20e9], [2.83e9, 3.03e9, 3.23e9],
                                      [2.86e9, 3.06e9, 3.26e9]])
    bad = detail_entry(band=14)
    entries = [good, bad] if order == 0 else [bad, good]
    assert model_dco.fine_spare(entries)[1] == 14


@pytest.mark.parametrize("edit", ["missing", "codes", "nan", "rows", "empty"])
def test_garbled_detail_fails(edit):
    entry = detail_entry()
    if edit == "missing":
        del entry["hz"]
    elif edit == "codes":
        entry["codes"] = [0, 255, 128]
    elif edit == "nan":
        entry["hz"][1][2] = float("nan")
    elif edit == "rows":
        entry["hz"] = entry["hz"][:2]
    entries = [] if edit == "empty" else [entry]
    with pytest.raises(model_dco.MeasurementError):
        model_dco.fine_spare(entries)


# ring frequency from a waveform

def started_sine(frequency, cycles, points_per_cycle=50):
    step = 1 / (frequency * points_per_cycle)
    times = [k * step for k in range(int(cycles * points_per_cycle))]
    # an amplitude that grows from the kick, as the ring does
    return times, [0.3 * (1 - math.exp(-t * frequency)) * math.sin(2 * math.pi * frequency * t) for t in times]


def test_point_frequency_of_a_known_sine():
    assert model_dco.point_frequency(*started_sine(3.2e9, 7)) == pytest.approx(3.2e9, rel=2e-4)
    assert model_dco.point_frequency(*started_sine(1.6e9, 7)) == pytest.approx(1.6e9, rel=2e-4)


def test_point_frequency_needs_its_cycles():
    # crossings at 1, 2 and 3 periods leave a last cycle that starts 2 periods after the kick
    with pytest.raises(model_dco.MeasurementError, match="crossings"):
        model_dco.point_frequency(*started_sine(3.2e9, 3.5))
    assert model_dco.point_frequency(*started_sine(3.2e9, 4.5)) == pytest.approx(3.2e9, rel=2e-4)


def test_the_skip_counts_in_time_whether_or_not_the_kick_crossing_is_seen():
    times, values = started_sine(3.2e9, 4.5)
    # a sine that starts just below zero shows the kick's crossing as well
    below = [v - 1e-6 if k == 0 else v for k, v in enumerate(values)]
    assert len(model_dco.dco.rising_crossings(times, below)) == len(model_dco.dco.rising_crossings(times, values)) + 1
    assert model_dco.point_frequency(times, below) == pytest.approx(3.2e9, rel=2e-4)
    with pytest.raises(model_dco.MeasurementError):
        model_dco.point_frequency(*started_sine(3.2e9, 3.5), skip=3, cycles=1)


@pytest.mark.parametrize("periods, start, passes", [(4.6, 0.65, True), (4.6, 0.05, True), (3.9, 0.65, True),
                                                    (3.9, 0.95, False)])
def test_a_late_first_crossing_still_leaves_the_skip(periods, start, passes):
    # rising crossings at start + k periods; a ring slower than its estimate shows fewer periods
    frequency = 3.0e9
    step = 1 / (frequency * 50)
    times = [k * step for k in range(int(periods * 50))]
    values = [math.sin(2 * math.pi * (frequency * t - start)) for t in times]
    if passes:
        assert model_dco.point_frequency(times, values) == pytest.approx(frequency, rel=2e-4)
    else:
        with pytest.raises(model_dco.MeasurementError, match="crossings"):
            model_dco.point_frequency(times, values)


def test_a_ring_that_does_not_start_fails():
    times = [k * 1e-12 for k in range(2000)]
    with pytest.raises(model_dco.MeasurementError):
        model_dco.point_frequency(times, [1e-4 * math.sin(k / 10) for k in range(2000)])


def test_code_levels():
    levels = model_dco.code_levels(5, 130, 1.2)
    assert [levels[f"band{k}"] for k in range(5)] == [1.2, 0, 1.2, 0, 0]
    assert [levels[f"fine{k}"] for k in range(8)] == [0, 1.2, 0, 0, 0, 0, 0, 1.2]
    with pytest.raises(ValueError):
        model_dco.code_levels(32, 0, 1.2)


# device voltages

TOP = "Xa in out vdd 0 pair\nXq vcc b1 e1 0 npn13G2 Nx=1\n"
CELLS = """.subckt pair in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 out in vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
Xinner out mid vss half
.ends
.subckt half a y vss
XM3 y a vss vss sg13_lv_nmos w=1u l=0.13u $ inner
.ends
"""


def flat():
    return model_soa.devices(model_soa.read_subcircuits(CELLS), TOP)


def test_devices_are_flattened_with_their_nets():
    found = {path: (model, nets) for path, model, nets in flat()}
    assert found["xa.xm1"] == ("sg13_lv_nmos", ["out", "in", "0", "0"])
    assert found["xa.xm2"] == ("sg13_lv_pmos", ["out", "in", "vdd", "vdd"])
    assert found["xa.xinner.xm3"] == ("sg13_lv_nmos", ["xa.mid", "out", "0", "0"])
    assert found["xq"] == ("npn13g2", ["vcc", "b1", "e1", "0"])


def waves(**levels):
    """Constant nets, except that in and out swing in opposite phase over three points."""
    base = {"vdd": 1.2, "xa.mid": 0.3, "vcc": 2.5, "b1": 1.8, "e1": 1.0}
    base.update({k: v for k, v in levels.items() if k not in ("in", "out")})
    found = {net: np.full(3, value) for net, value in base.items()}
    found["in"] = np.array([0.0, levels.get("in", 1.2), 0.0])
    found["out"] = np.array([1.2, 0.0, 1.2])
    return found


def test_margins_known_answer():
    result = model_soa.margins(flat(), waves())
    # the HBT sees 2.5 - 1.0 = 1.5 V against 1.6 V; the inverter pair 1.2 V against 1.32 V
    assert (result[0][1], result[0][3]) == ("xq", "ce")
    assert result[0][0] == pytest.approx(0.1)
    by_path = {r[1]: r for r in result}
    assert by_path["xa.xm1"][0] == pytest.approx(0.12)
    assert by_path["xa.xm2"][0] == pytest.approx(0.12)
    # drain 0 to 1.2 V against a gate at 0.3 V
    assert by_path["xa.xinner.xm3"][0] == pytest.approx(1.32 - 1.2)


@pytest.mark.parametrize("levels, device, margin", [
    ({"in": -0.8}, "xa.xm2", 1.32 - 2.0),
    ({"xa.mid": 2.0}, "xa.xinner.xm3", 1.32 - 2.0),
    ({"e1": 0.5}, "xq", 1.6 - 2.0)])
def test_margins_pick_the_worst_device_wherever_it_is(levels, device, margin):
    for order in (flat(), list(reversed(flat()))):
        worst = model_soa.margins(order, waves(**levels))[0]
        assert worst[1] == device
        assert worst[0] == pytest.approx(margin)


def test_hbt_reads_collector_above_emitter():
    # emitter above collector is not collector-emitter stress; an absolute value would read 1.3 V
    result = model_soa.margins(flat(), waves(vcc=0.2, e1=1.5, b1=1.0))
    hbt = next(r for r in result if r[1] == "xq")
    assert hbt[4] == pytest.approx(-1.3)


def test_missing_or_bad_waveform_fails():
    data = waves()
    del data["xa.mid"]
    with pytest.raises(model_soa.MeasurementError):
        model_soa.margins(flat(), data)
    data = waves()
    data["in"] = np.array([0.1, float("nan"), 0.2])
    with pytest.raises(model_soa.MeasurementError):
        model_soa.margins(flat(), data)
    with pytest.raises(model_soa.MeasurementError):
        model_soa.margins([], waves())


def test_read_table(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("time v(a) v(xb.c)\n0 0.1 0.2\n1e-12 0.3 0.4\n2e-12 0.5 0.6\n")
    table = model_soa.read_table(path)
    assert list(table["xb.c"]) == [0.2, 0.4, 0.6]
    path.write_text("time v(a)\n0 0.1\n1e-12 x\n2e-12 0.5\n")
    with pytest.raises(model_soa.MeasurementError):
        model_soa.read_table(path)
    path.write_text("time v(a)\n0 0.1 0.3\n1e-12 0.2 0.3\n2e-12 0.5 0.1\n")
    with pytest.raises(model_soa.MeasurementError):
        model_soa.read_table(path)
    with pytest.raises(model_soa.MeasurementError):
        model_soa.read_table(tmp_path / "none.txt")


# divider delay

def test_stage_lag_known_delay():
    inputs = [k * 100e-12 for k in range(20)]
    outputs = [k * 200e-12 + 37e-12 for k in range(10)]
    lag, count = model_soa.stage_lag(inputs, outputs)
    assert lag == pytest.approx(37e-12)
    assert count == 10


def test_stage_lag_needs_an_input_first():
    with pytest.raises(model_soa.MeasurementError):
        model_soa.stage_lag([1e-9], [0.5e-9])


def divider_table(feedback_edges=(), vdd=1.2, f=3.2e9, ring_to_i=40e-12, i_to_clock=150e-12, start_high=False):
    """Ring, I, TSPC clock and feedback of a known divider, 24 ring cycles long; the feedback
    toggles at each of feedback_edges with 20 ps ramps."""
    times = np.linspace(0, 24 / f, 24 * 400 + 1)
    ring = np.sin(2 * np.pi * f * times)
    i_wave = np.sin(2 * np.pi * f / 2 * (times - ring_to_i))
    clock = vdd / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * f / 4 * (times - ring_to_i - i_to_clock))))
    level = vdd if start_high else 0.0
    corners_t, corners_v = [0.0], [level]
    for at in feedback_edges:
        corners_t += [at - 10e-12, at + 10e-12]
        corners_v += [level, vdd - level]
        level = vdd - level
    corners_t.append(times[-1])
    corners_v.append(level)
    return {"time": times, "dco_p": ring / 2, "dco_n": -ring / 2, "xdiv.i": i_wave / 2, "xdiv.in": -i_wave / 2,
            "fb4": clock, "fb": np.interp(times, corners_t, corners_v)}


# TSPC clock edges sit at 190 ps plus every 1/f
CLOCK_EDGE = 190e-12 + 14 / 3.2e9


def test_divider_lags_known_answer():
    lags = model_soa.divider_lags(divider_table([CLOCK_EDGE + 60e-12]), 1.2)
    assert lags == pytest.approx([40e-12, 150e-12, 60e-12], abs=0.5e-12)


def test_divider_lags_leave_out_the_falling_feedback_edge():
    table = divider_table([CLOCK_EDGE + 60e-12, CLOCK_EDGE + 6 / 3.2e9 + 110e-12])
    assert model_soa.divider_lags(table, 1.2)[2] == pytest.approx(60e-12, abs=0.5e-12)


def test_divider_lags_need_a_rising_feedback_edge():
    with pytest.raises(model_soa.MeasurementError, match="rising feedback"):
        model_soa.divider_lags(divider_table(), 1.2)
    with pytest.raises(model_soa.MeasurementError, match="rising feedback"):
        model_soa.divider_lags(divider_table([CLOCK_EDGE + 60e-12], start_high=True), 1.2)


def test_crossings_both_ways():
    times = np.linspace(0, 1e-9, 1001)
    values = np.sin(2 * np.pi * 2e9 * times + 0.1)
    found = model_soa.crossings(times, values)
    assert len(found) == 4
    assert found[1] - found[0] == pytest.approx(0.25e-9, rel=1e-3)


# the model's figures

def test_model_figures_are_read():
    text = "# log\nbw_mhz = 1.02\npm_deg = 61\nother = 3\n"
    assert model.model_figures(text, ["bw_mhz", "pm_deg"]) == {"bw_mhz": 1.02, "pm_deg": 61.0}


@pytest.mark.parametrize("text", ["bw_mhz = 1.02\n", "bw_mhz = 1.02\npm_deg = sixty\n",
                                  "bw_mhz = 1.02\npm_deg = nan\n", ""])
def test_missing_or_garbled_model_figures_fail(text):
    with pytest.raises(model.BenchError):
        model.model_figures(text, ["bw_mhz", "pm_deg"])


def _model_exit(monkeypatch, tmp_path, code, stdout, stderr):
    import subprocess

    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], code, stdout, stderr)

    monkeypatch.setattr(model.subprocess, "run", fake)
    return model.run_model(tmp_path / "params.json", tmp_path)


def test_model_without_lock_gives_its_other_figures(monkeypatch, tmp_path):
    text, unmade = _model_exit(monkeypatch, tmp_path, 1, "lock_time_us = 40\nramp_lock_drops = 4\n",
                               "nbc_model: no response figures: no lock in the latency probe\n")
    assert unmade == {"response": "no lock in the latency probe"}
    found = model.model_figures(text, ["bw_mhz", "lock_time_us", "ramp_lock_drops"], unmade)
    assert found == {"lock_time_us": 40.0, "ramp_lock_drops": 4.0}


@pytest.mark.parametrize("stderr", ["", "nbc_model: case ramp failed:\nTraceback\n",
                                    "nbc_model: no response figures: none\nnbc_model: case lock failed:\nboom\n"])
def test_model_that_failed_a_case_fails(monkeypatch, tmp_path, stderr):
    with pytest.raises(model.BenchError):
        _model_exit(monkeypatch, tmp_path, 1, "lock_time_us = 40\n", stderr)


def test_block_figures_from_known_inputs():
    edges = ladder()
    tdc = {"span_s": 48 * 30e-12}
    worst = (-0.05, "xdiv.xm1", "sg13_lv_nmos", "ds", 1.37, "at band 0 fine 255", "deck")
    figures = model.block_figures(edges, [detail_entry()], tdc, worst)
    assert figures["tdc_span_periods"] == pytest.approx(48 * 30e-12 * 2.8e9)
    assert figures["voltage_margin_mv"] == pytest.approx(-50)
    assert figures["band_high_ghz"] == pytest.approx(edges[0][1] / 1e9)
    json.dumps(figures)


def test_saved_chunks_are_joined(tmp_path):
    nets = [f"n{k}" for k in range(model_soa.SAVE_CHUNK + 5)]
    lines = model_soa.save_lines(nets, "nodes")
    assert len(lines) == 2 and lines[1].split()[1] == "nodes_1.txt"
    for index, chunk in enumerate((nets[:model_soa.SAVE_CHUNK], nets[model_soa.SAVE_CHUNK:])):
        header = "time " + " ".join(f"v({n})" for n in chunk)
        rows = [f"{t * 1e-12:g} " + " ".join(f"{0.1 * t:g}" for _ in chunk) for t in range(3)]
        (tmp_path / f"nodes_{index}.txt").write_text("\n".join([header] + rows) + "\n")
    table = model_soa.read_saved(tmp_path, "nodes", nets)
    assert list(table[nets[-1]]) == pytest.approx([0.0, 0.1, 0.2])
    (tmp_path / "nodes_1.txt").write_text("time v(x)\n0 1\n2e-12 1\n4e-12 1\n")
    with pytest.raises(model_soa.MeasurementError):
        model_soa.read_saved(tmp_path, "nodes", nets)


def test_includes_are_followed(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a b\nXM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "inner.spice"}"\n.include inner.spice\n')
    text = model_soa.expand_includes(tmp_path / "cells.spice")
    assert text.count(".subckt inner") == 2
    (tmp_path / "cells.spice").write_text('.include "missing.spice"\n')
    with pytest.raises(model_soa.MeasurementError):
        model_soa.expand_includes(tmp_path / "cells.spice")


def test_points_short_of_cycles_run_again_longer(monkeypatch, tmp_path):
    calls = []

    def fake_deck(corner, points, workdir, name, temp, divider, length, shunts):
        calls.append(([p[0] for p in points], length))
        if length == 1.0:
            return [(3.0e9, None), (None, ("retry", "too few crossings")), (4.0e9, ("retry", "too few steps"))], None
        return [(2.5e9, None), (4.1e9, None)], None

    monkeypatch.setattr(model_dco, "run_deck", fake_deck)
    points = [(1, 0, 3.0e9), (2, 0, 3.0e9), (3, 0, 3.0e9)]
    found, decks = model_dco.run_points("tt", points, tmp_path, "edges")
    assert found == [3.0e9, 2.5e9, 4.1e9]
    assert calls == [([1, 2, 3], 1.0), ([2, 3], model_dco.RETRY_LENGTH)]
    # the retry of a fast ring takes the frequency it showed as its estimate
    assert points[2][2] == 4.0e9 and points[1][2] == 3.0e9
    assert "edges_again" in decks


def test_a_point_failing_twice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_dco, "run_deck", lambda *args: ([(None, ("retry", "too few crossings"))], None))
    with pytest.raises(model_dco.MeasurementError):
        model_dco.run_points("tt", [(1, 0, 3.0e9)], tmp_path, "edges")
    monkeypatch.setattr(model_dco, "run_deck", lambda *args: ([(None, ("fail", "no oscillation"))], None))
    with pytest.raises(model_dco.MeasurementError):
        model_dco.run_points("tt", [(1, 0, 3.0e9)], tmp_path, "edges")


def test_calibration_scales_every_estimate(monkeypatch, tmp_path):
    guess = model_dco.dco.estimate(*model_dco.CALIBRATION_POINT)
    monkeypatch.setattr(model_dco, "run_deck", lambda *args: ([(0.8 * guess, None)], None))
    monkeypatch.setattr(model_dco, "_scale", [1.0])
    assert model_dco.calibrate("slow", tmp_path) == pytest.approx(0.8)
    assert model_dco.estimate(3, 0) == pytest.approx(0.8 * model_dco.dco.estimate(3, 0))
    monkeypatch.setattr(model_dco, "run_deck", lambda *args: ([(None, ("fail", "no oscillation"))], None))
    with pytest.raises(model_dco.MeasurementError):
        model_dco.calibrate("slow", tmp_path)


def test_block_figures_leave_out_what_was_not_measured():
    figures = model.block_figures(ladder(), None, None, None)
    assert sorted(figures) == ["band_high_ghz", "band_low_ghz", "band_overlap_pct"]
    assert model.block_figures(None, None, None, None) == {}


def test_log_lines_never_read_as_figures(capsys):
    model.log("ngspice failed:\nMatrix reorder time = 0.01\nbw_mhz = 3")
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 3 and all(line.startswith("# ") for line in out)


# fine spare toward a target out of the band

@pytest.mark.parametrize("target, expected", [(2.60e9, 100 * (0.10 / 0.43 - 1)),
                                              (3.70e9, 100 * (0.05 / 0.67 - 1))])
def test_reach_spare_known_answer_both_sides(target, expected):
    # at 27 C the centre is 3.03 GHz, with 0.10 GHz of reach down and 0.05 GHz up
    assert model_dco.reach_spare(detail_entry(), target, 27) == pytest.approx(expected, rel=1e-6)
    assert expected < 0


def test_reach_spare_takes_the_corner_temperature():
    # at 105 C the centre is 3.06 GHz: 0.46 GHz down needed, 0.10 GHz reached
    assert model_dco.reach_spare(detail_entry(), 2.60e9, 105) == pytest.approx(100 * (0.10 / 0.46 - 1))


@pytest.mark.parametrize("edit", ["temp", "nan", "short"])
def test_reach_spare_of_garbled_detail_fails(edit):
    entry = detail_entry()
    temp = 27
    if edit == "temp":
        temp = 60
    elif edit == "nan":
        entry["hz"][1][0] = float("nan")
    else:
        entry["hz"][1] = entry["hz"][1][:2]
    with pytest.raises(model_dco.MeasurementError):
        model_dco.reach_spare(entry, 2.6e9, temp)


@pytest.mark.parametrize("order", [0, 1])
def test_block_figures_take_the_worse_of_drift_and_reach(order):
    entries = [detail_entry(band=8), detail_entry(band=9, rows=[[2.80e9, 3.00e9, 3.20e9],
                                                                 [2.83e9, 3.03e9, 3.23e9],
                                                                 [2.86e9, 3.06e9, 3.26e9]])]
    if order:
        entries.reverse()
    drift = model_dco.fine_spare(entries)[0]
    figures = model.block_figures(None, entries, None, None, {0: 2.60e9}, 27)
    # band 8 reaches 0.10 GHz of the 0.43 GHz needed, band 9 0.20 GHz
    assert figures["fine_spare_pct"] == pytest.approx(100 * (0.10 / 0.43 - 1))
    assert figures["fine_spare_pct"] < drift
    assert model.block_figures(None, entries, None, None, {}, 27)["fine_spare_pct"] == pytest.approx(drift)


def stub_shunt_runs(monkeypatch, converging):
    """ngspice stand-in: a run converges only with a shunt of `converging` ohms (None: without one);
    a run that does not writes the no-operating-point lines to its log and fails."""
    names = []

    def run(deck, workdir, name):
        names.append((name, deck))
        found = re.search(r"rshunt=(\S+)", deck)
        ohms = float(found.group(1)) if found else None
        if ohms != converging:
            (Path(workdir) / f"{name}.log").write_text("Error: The operating point could not be simulated "
                                                       "successfully.\n")
            raise model_dco.spice.SimulationError(f"ngspice failed on {name}.spice (exit 0) Timestep too small")
        return "log"

    monkeypatch.setattr(model_dco, "run", run)
    return names


DECK = "* deck\n.options method=trap klu\n.control\ntran 1p 2p\n.endc\n.end\n"


def test_a_deck_that_converges_runs_once(monkeypatch, tmp_path):
    names = stub_shunt_runs(monkeypatch, None)
    assert model_dco.run_shunted(DECK, tmp_path, "detail") == ("log", "detail", None)
    assert [name for name, _ in names] == ["detail"]


@pytest.mark.parametrize("ohms", model_dco.SHUNTS)
def test_a_deck_without_operating_point_takes_each_shunt_in_turn(monkeypatch, tmp_path, ohms):
    names = stub_shunt_runs(monkeypatch, ohms)
    assert model_dco.run_shunted(DECK, tmp_path, "detail") == ("log", "detail_shunt", ohms)
    tried = [float(re.search(r"rshunt=(\S+)", deck).group(1)) for _, deck in names[1:]]
    assert tried == list(model_dco.SHUNTS[:model_dco.SHUNTS.index(ohms) + 1])
    assert ".options method=trap klu rshunt=" in names[-1][1]


def test_a_deck_without_operating_point_at_every_shunt_fails(monkeypatch, tmp_path):
    names = stub_shunt_runs(monkeypatch, 1.0)
    with pytest.raises(model_dco.spice.SimulationError):
        model_dco.run_shunted(DECK, tmp_path, "detail")
    assert len(names) == 1 + len(model_dco.SHUNTS)


def test_given_shunts_run_at_once_without_a_run_that_has_none(monkeypatch, tmp_path):
    names = stub_shunt_runs(monkeypatch, 1e12)
    assert model_dco.run_shunted(DECK, tmp_path, "detail", (1e10, 1e12)) == ("log", "detail_shunt", 1e12)
    assert [float(re.search(r"rshunt=(\S+)", deck).group(1)) for _, deck in names] == [1e10, 1e12]
    with pytest.raises(model_dco.spice.SimulationError):
        model_dco.run_shunted(DECK, tmp_path, "detail", (1e9, 1e10))


def test_the_longer_deck_starts_from_the_shunt_that_the_first_needed(monkeypatch, tmp_path):
    names = stub_shunt_runs(monkeypatch, 1e10)
    stubbed = model_dco.run

    def run(deck, workdir, name):
        log = stubbed(deck, workdir, name)
        (Path(workdir) / f"{name.removesuffix('_shunt')}_point0.txt").write_text("")
        return log

    # the first deck's point shows too few crossings, the longer deck's a ring at 3 GHz
    cycles = iter([2, 40])

    def read_columns(path):
        times = [k * 1e-12 for k in range(next(cycles) * 333)]
        return times, [math.sin(2 * math.pi * 3e9 * x) for x in times]

    monkeypatch.setattr(model_dco, "run", run)
    monkeypatch.setattr(model_dco, "points_deck", lambda *args: DECK)
    monkeypatch.setattr(model_dco.dco, "read_columns", read_columns)
    found, _ = model_dco.run_points("tt", [(1, 0, 3.0e9)], tmp_path, "detail")
    assert found[0] == pytest.approx(3e9, rel=1e-3)
    shunts = [(name, float(m.group(1)) if (m := re.search(r"rshunt=(\S+)", deck)) else None) for name, deck in names]
    assert shunts == [("detail", None), ("detail_shunt", 1e9), ("detail_shunt", 1e10), ("detail_again_shunt", 1e10)]


def test_another_failure_is_not_retried_with_a_shunt(monkeypatch, tmp_path):
    names = []

    def run(deck, workdir, name):
        names.append(name)
        (Path(workdir) / f"{name}.log").write_text("Error: no such vector v(outp)\n")
        raise model_dco.spice.SimulationError("ngspice failed")

    monkeypatch.setattr(model_dco, "run", run)
    with pytest.raises(model_dco.spice.SimulationError):
        model_dco.run_shunted(DECK, tmp_path, "detail")
    assert names == ["detail"]


def test_a_shunt_goes_on_the_options_line_or_before_the_control_block():
    assert ".options method=trap klu rshunt=1e+10\n" in model_dco.with_shunt(DECK, 1e10)
    bare = DECK.replace(".options method=trap klu\n", "")
    assert ".options rshunt=1e+09\n.control" in model_dco.with_shunt(bare, 1e9)
    with pytest.raises(ValueError):
        model_dco.with_shunt(model_dco.with_shunt(DECK, 1e9), 1e10)
    with pytest.raises(ValueError):
        model_dco.with_shunt("* no options, no control\n.end\n", 1e9)
