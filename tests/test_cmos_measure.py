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
