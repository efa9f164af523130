"""Known answers for the waveform measurements of the CMOS testbenches."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import cmos  # noqa: E402

VDD = 1.2


def square(times, period, high_from, high_for, edge=20e-12):
    """Trapezoid clock: high for high_for of each period, starting at high_from."""
    values = []
    for t in times:
        phase = (t - high_from) % period
        if phase < edge:
            values.append(VDD * phase / edge)
        elif phase < high_for:
            values.append(VDD)
        elif phase < high_for + edge:
            values.append(VDD * (1 - (phase - high_for) / edge))
        else:
            values.append(0.0)
    return values


def grid(stop, step=2e-12):
    return [i * step for i in range(int(stop / step))]


def divided(ratio, clock_period=1.25e-9, high_clocks=4, stop=80e-9):
    times = grid(stop)
    clock = square(times, clock_period, 0.0, clock_period / 2)
    out = square(times, ratio * clock_period, 0.1e-9, high_clocks * clock_period)
    low, high = 0.3 * VDD, 0.7 * VDD
    clock_rising, _ = cmos.edges(times, clock, low, high)
    out_rising, out_falling = cmos.edges(times, out, low, high)
    return clock_rising, out_rising, out_falling


# ratios

@pytest.mark.parametrize("ratio", [7, 8])
def test_division_ratio_known(ratio):
    clock_rising, out_rising, _ = divided(ratio)
    counts = cmos.division_counts(clock_rising, out_rising)
    assert len(counts) >= 6
    assert all(count == ratio for count in counts)
    assert cmos.divides(counts, ratio, 5)
    assert not cmos.divides(counts, 15 - ratio, 5)


def test_half_ratio_fails():
    clock_rising, out_rising, _ = divided(4, high_clocks=2)
    counts = cmos.division_counts(clock_rising, out_rising)
    assert set(counts) == {4}
    assert not cmos.divides(counts, 8, 5)


def test_one_wrong_period_fails_in_either_place():
    assert not cmos.divides([8, 8, 8, 8, 8, 7], 8, 5)
    assert not cmos.divides([8, 7, 8, 8, 8, 8], 8, 5)
    assert cmos.divides([3, 8, 8, 8, 8, 8], 8, 5)


def test_too_few_periods_fail():
    assert not cmos.divides([8, 8, 8], 8, 5)
    with pytest.raises(cmos.MeasureError):
        cmos.divides([8, 8], 8, 0)
    with pytest.raises(cmos.MeasureError):
        cmos.division_counts([1e-9, 2e-9], [1.5e-9])


# edges

def test_rising_and_falling_edges_are_not_swapped():
    times = grid(10e-9)
    # high from 1 ns for 3 ns, then again from 6 ns
    values = square(times, 5e-9, 1e-9, 3e-9)
    rising, falling = cmos.edges(times, values, 0.3 * VDD, 0.7 * VDD)
    assert rising[0] == pytest.approx(1e-9 + 10e-12, abs=2e-12)
    assert falling[0] == pytest.approx(4e-9 + 10e-12, abs=2e-12)
    assert rising[1] == pytest.approx(6e-9 + 10e-12, abs=2e-12)


def test_full_glitch_counts_and_ringing_does_not():
    times = grid(4e-9)
    values = [0.0] * len(times)
    for i, t in enumerate(times):
        if 1e-9 <= t < 1.1e-9:
            values[i] = VDD
        elif 2e-9 <= t < 2.1e-9:
            values[i] = 0.6 * VDD
    rising, falling = cmos.edges(times, values, 0.3 * VDD, 0.7 * VDD)
    assert len(rising) == 1 and len(falling) == 1
    assert rising[0] == pytest.approx(0.999e-9, abs=2e-12)


def test_edges_refuse_bad_columns():
    with pytest.raises(cmos.MeasureError):
        cmos.edges([0.0, 1.0], [0.0], 0.3, 0.7)
    with pytest.raises(cmos.MeasureError):
        cmos.edges([0.0, 1.0], [0.0, 1.0], 0.7, 0.3)


# waveform files

def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_columns(tmp_path):
    path = write(tmp_path / "wave.txt",
                 "time v(clk) v(out)\n0 0 1.2\n1e-12 0.5 1.1\n1e-12 0.6 1.0\n2e-12 1.2 0\n")
    table = cmos.load_table(path, ["v(clk)", "v(out)"])
    assert table["time"] == [0.0, 1e-12, 2e-12]
    assert table["v(clk)"] == [0.0, 0.6, 1.2]
    assert table["v(out)"] == [1.2, 1.0, 0.0]


def test_table_missing_file(tmp_path):
    with pytest.raises(cmos.MeasureError):
        cmos.load_table(tmp_path / "absent.txt", ["v(clk)"])


@pytest.mark.parametrize("text", [
    "",
    "time v(clk)\n",
    "time v(clk)\n0 0\n1e-12 zero\n2e-12 1\n",
    "time v(clk)\n0 0\n1e-12\n2e-12 1\n",
    "time v(out)\n0 0\n1e-12 1\n2e-12 1\n",
    "time v(clk)\n0 0\n2e-12 1\n1e-12 1\n",
])
def test_table_garbled(tmp_path, text):
    path = write(tmp_path / "wave.txt", text)
    with pytest.raises(cmos.MeasureError):
        cmos.load_table(path, ["v(clk)"])


# excursions

def test_excursions_find_dips_away_from_edges():
    times = grid(10e-9)
    values = square(times, 5e-9, 1e-9, 3e-9)
    for i, t in enumerate(times):
        if 2.5e-9 <= t < 2.52e-9:
            values[i] = 1.0
        elif 7.5e-9 <= t < 7.52e-9:
            values[i] = 0.9
        elif 5.0e-9 <= t < 5.02e-9:
            values[i] = 0.15
    low_peak, high_dip = cmos.rail_excursions(times, values, 0.6, 150e-12)
    assert high_dip == pytest.approx(0.9)
    assert low_peak == pytest.approx(0.15)


def test_excursions_need_both_levels():
    times = grid(1e-9)
    with pytest.raises(cmos.MeasureError):
        cmos.rail_excursions(times, [VDD] * len(times), 0.6, 150e-12)


# device voltages

CELLS = """.subckt pair vdd vss in out
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN out in mid vss sg13_lv_nmos w=1u l=0.13u
XMS mid in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""
TOP = "Xone sup 0 drive load pair"


def voltages(peak_mid, peak_sup, spike_at=None):
    """Waves of one pair instance: mid dips to peak_mid while out sits high, then the supply rises to peak_sup."""
    times = [k * 1e-12 for k in range(10)]
    table = {"time": times, "sup": [1.2] * 10, "drive": [0.0] * 10,
             "load": [1.2] * 10, "xone.mid": [0.0] * 10}
    table["xone.mid"][4] = peak_mid
    table["sup"][6] = peak_sup
    if spike_at is not None:
        table["load"][spike_at] = 2.0
    return table


def test_devices_and_their_nets():
    found, nets = cmos.block_devices(CELLS, TOP)
    assert [path for path, _, _ in found] == ["xone.xmp", "xone.xmn", "xone.xms"]
    assert found[1][2] == ["load", "drive", "xone.mid", "0"]
    assert nets == ["drive", "load", "sup", "xone.mid"]


def test_devices_need_an_instance():
    with pytest.raises(cmos.MeasureError):
        cmos.block_devices(CELLS, "")


def test_margin_of_an_inner_node_below_vss():
    found, _ = cmos.block_devices(CELLS, TOP)
    worst = cmos.device_margins(found, voltages(-0.2, 1.2), 0.0)
    margin, path, _, pair, peak = worst[0]
    # out at 1.2 V over mid at -0.2 V, drain to source of the upper nmos
    assert (path, pair) == ("xone.xmn", "ds")
    assert peak == pytest.approx(1.4)
    assert margin == pytest.approx(-0.08)


@pytest.mark.parametrize("mid, sup, device", [(-0.15, 1.25, "xone.xmn"), (-0.02, 1.45, "xone.xmp")])
def test_worst_device_in_either_order(mid, sup, device):
    found, _ = cmos.block_devices(CELLS, TOP)
    for order in (found, found[::-1]):
        worst = cmos.device_margins(order, voltages(mid, sup), 0.0)
        assert worst[0][1] == device
        assert worst[0][0] <= worst[-1][0]


def test_margins_leave_out_the_start():
    found, _ = cmos.block_devices(CELLS, TOP)
    table = voltages(0.0, 1.2, spike_at=1)
    assert cmos.device_margins(found, table, 0.0)[0][4] == pytest.approx(2.0)
    assert cmos.device_margins(found, table, 2e-12)[0][4] == pytest.approx(1.2)


def test_margins_refuse_missing_or_broken_waves():
    found, _ = cmos.block_devices(CELLS, TOP)
    table = voltages(0.0, 1.2)
    with pytest.raises(cmos.MeasureError):
        cmos.device_margins(found, table, 8.5e-12)
    missing = dict(table)
    del missing["xone.mid"]
    with pytest.raises(cmos.MeasureError):
        cmos.device_margins(found, missing, 0.0)
    broken = dict(table, load=[float("nan")] * 10)
    with pytest.raises(cmos.MeasureError):
        cmos.device_margins(found, broken, 0.0)
    untimed = {key: value for key, value in table.items() if key != "time"}
    with pytest.raises(cmos.MeasureError):
        cmos.device_margins(found, untimed, 0.0)


def test_saves_go_before_the_end_of_control(tmp_path):
    netlist = write(tmp_path / "pair.spice", CELLS)
    deck = f"* deck\n{TOP}\nXother a 0 b c other\n.control\nrun\n.endc\n.end\n"
    text, found, nets = cmos.with_device_saves(deck, netlist, "pair", "deck_nets")
    lines = text.splitlines()
    save = lines.index("wrdata deck_nets_0.txt v(drive) v(load) v(sup) v(xone.mid)")
    assert lines[save + 1] == ".endc"
    assert len(found) == 3
    with pytest.raises(cmos.MeasureError):
        cmos.with_device_saves(deck.replace(".endc\n", ""), netlist, "pair", "deck_nets")


def test_saved_waves_are_read_back(tmp_path):
    found, nets = cmos.block_devices(CELLS, TOP)
    table = voltages(-0.2, 1.2)
    rows = ["time " + " ".join(f"v({net})" for net in nets)]
    rows += [" ".join(str(table[key][k]) for key in ["time"] + nets) for k in range(10)]
    write(tmp_path / "deck_nets_0.txt", "\n".join(rows) + "\n")
    worst = cmos.worst_of(tmp_path, "deck_nets", found, nets, 0.0)
    assert worst[0][4] == pytest.approx(1.4)
    write(tmp_path / "deck_nets_0.txt", rows[0] + "\n0 1 2\n")
    with pytest.raises(cmos.MeasureError):
        cmos.worst_of(tmp_path, "deck_nets", found, nets, 0.0)
    with pytest.raises(cmos.MeasureError):
        cmos.worst_of(tmp_path, "absent", found, nets, 0.0)
