"""The model bench's bias lines: gains from moved runs, .noise outputs read back, and the decks."""
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_noise  # noqa: E402

FREQUENCY = np.logspace(4, 8, 81)


def ring_table(frequency, latch, tail, cycles=30, points=100):
    times = np.arange(cycles * points) / (frequency * points)
    return {"time": times, "ring": np.sin(2 * np.pi * frequency * times + 0.3),
            "ib_latch": np.full(times.size, latch) + 0.01 * np.sin(4 * np.pi * frequency * times),
            "ib_tail": np.full(times.size, tail)}


def test_line_move_reads_frequency_and_mean_voltage():
    frequency, volts = model_noise.line_move(ring_table(3.2e9, 1.18, 1.30))
    assert frequency == pytest.approx(3.2e9, rel=1e-5)
    assert volts == pytest.approx({"latch": 1.18, "tail": 1.30}, abs=1e-4)
    with pytest.raises(model_noise.MeasurementError, match="ring cycles"):
        model_noise.line_move(ring_table(3.2e9, 1.18, 1.30, cycles=15))


def moves(latch_gain, tail_gain, cross=0.0):
    """Runs of known gains (Hz/V): the code moves the latch line by -20 mV and the tail by a
    `cross` share of that; the current moves the tail line by +24 mV."""
    def run(latch, tail):
        return 3.2e9 + latch_gain * latch + tail_gain * tail, {"latch": 1.18 + latch, "tail": 1.30 + tail}
    return {"code_down": run(0.01, -0.01 * cross), "code_up": run(-0.01, 0.01 * cross),
            "tail_down": run(0.0, -0.012), "tail_up": run(0.0, 0.012)}


@pytest.mark.parametrize("latch_gain, tail_gain", [(-2.19e9, 1.58e9), (1.58e9, -2.19e9)])
def test_line_gains_keep_their_signs(latch_gain, tail_gain):
    found = model_noise.line_gains(moves(latch_gain, tail_gain))
    assert found["latch"] == pytest.approx(latch_gain, rel=1e-9)
    assert found["tail"] == pytest.approx(tail_gain, rel=1e-9)


def test_line_gains_allow_for_a_small_move_of_the_other_line():
    found = model_noise.line_gains(moves(-2.19e9, 1.58e9, cross=0.05))
    assert found == pytest.approx({"latch": -2.19e9, "tail": 1.58e9}, rel=1e-9)


def test_line_gains_fail_where_a_run_moves_the_wrong_line():
    with pytest.raises(model_noise.MeasurementError, match="mainly"):
        model_noise.line_gains(moves(-2.19e9, 1.58e9, cross=0.5))
    still = moves(0.0, 1.58e9)
    with pytest.raises(model_noise.MeasurementError, match="does not move the ring"):
        model_noise.line_gains(still)


# .noise outputs

def write_spectrum(path, density):
    path.write_text("".join(f" {f:.6e}  {d:.6e}\n" for f, d in zip(FREQUENCY, density)))


def write_contributions(path, devices, extra=""):
    """A wrdata file of a noise run with its summary: each device's total and two sources, one of
    them with spaces in its name, as ngspice names those of the kit's resistors."""
    names, columns = ["frequency", "frequency", "inoise_spectrum"], [FREQUENCY, FREQUENCY, FREQUENCY * 0]
    total = np.zeros(FREQUENCY.size)
    for name, density in devices.items():
        names += [f"onoise_{name}", f"onoise_{name}_body 1/f noise", f"onoise_{name}_body thermal noise"]
        columns += [density, density / math.sqrt(2), density / math.sqrt(2)]
        total += density ** 2
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    rows = [" ".join(f"{c[k]:.9e}" for c in columns) for k in range(FREQUENCY.size)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n" + extra)


DEVICES = {"n.xbias.xrfb.nr1": 4e-7 * np.sqrt(1e5 / FREQUENCY),
           "q.xdco.xdac.xmref.qnpn": np.full(FREQUENCY.size, 5e-8),
           "n.xdco.xdac.xms0.nsg13_lv_nmos": np.full(FREQUENCY.size, 2e-8),
           "rsum": np.full(FREQUENCY.size, 1e-9)}


def test_contributions_group_by_device(tmp_path):
    path = tmp_path / "bias_sum.txt"
    write_contributions(path, DEVICES)
    frequency, total, devices = model_noise.read_contributions(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert sorted(devices) == ["rsum", "xbias.xrfb", "xdco.xdac.xmref", "xdco.xdac.xms0"]
    assert devices["xbias.xrfb"] == pytest.approx(DEVICES["n.xbias.xrfb.nr1"], rel=1e-6)
    assert total == pytest.approx(np.sqrt(sum(d ** 2 for d in DEVICES.values())), rel=1e-6)


def test_missing_noise_outputs_fail(tmp_path):
    with pytest.raises(model_noise.MeasurementError, match="no noise contributions"):
        model_noise.read_contributions(tmp_path / "bias_sum.txt")
    with pytest.raises(model_noise.MeasurementError, match="no noise spectrum"):
        model_noise.read_spectrum(tmp_path / "bias_latch.txt")


def test_garbled_noise_outputs_fail(tmp_path):
    path = tmp_path / "bias_sum.txt"
    write_contributions(path, DEVICES, extra="1e9 " + " ".join(["nan-ish"] * 14) + "\n")
    with pytest.raises(model_noise.MeasurementError):
        model_noise.read_contributions(path)
    write_contributions(path, DEVICES)
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(model_noise.MeasurementError):
        model_noise.read_contributions(path)
    spectrum = tmp_path / "bias_latch.txt"
    write_spectrum(spectrum, np.full(FREQUENCY.size, 1e-7))
    spectrum.write_text(spectrum.read_text() + "1.1e8 n/a\n")
    with pytest.raises(model_noise.MeasurementError):
        model_noise.read_spectrum(spectrum)


def test_contributions_that_miss_the_output_fail(tmp_path):
    path = tmp_path / "bias_sum.txt"
    write_contributions(path, DEVICES)
    lines = path.read_text().splitlines()
    names = model_noise.vector_names(lines[0])
    # the filter resistor's total and sources gone, the rest no longer adds up to the output
    drop = [k for k, name in enumerate(names) if name.startswith("onoise_n.xbias.xrfb.nr1")]
    assert len(drop) == 3
    rows = [" ".join(v for k, v in enumerate(line.split()) if k not in drop) for line in lines[1:]]
    path.write_text(" ".join(n for k, n in enumerate(names) if k not in drop) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(model_noise.MeasurementError, match="add up"):
        model_noise.read_contributions(path)


def summed(latch, tail, gains, sign=1.0):
    """The sum's contributions for lines whose noise comes from one source that reaches both
    (in GHz/sqrt(Hz))."""
    together = np.abs(gains["latch"] * latch + sign * gains["tail"] * tail) / model_noise.BIAS_SCALE
    return FREQUENCY, together, {"xbias.xrfb": together * 0.9, "xdco.xdac.xmref": together * math.sqrt(0.19)}


@pytest.mark.parametrize("gains", [{"latch": -2.2e9, "tail": 1.6e9}, {"latch": 1.6e9, "tail": -2.2e9}])
def test_bias_spectra_in_hz(gains):
    latch, tail = 3e-7 * np.sqrt(1e5 / FREQUENCY), 1.3e-7 * np.sqrt(1e5 / FREQUENCY)
    lines = {"latch": (FREQUENCY, latch), "tail": (FREQUENCY, tail)}
    spectrum, leading = model_noise.bias_spectra(lines, summed(latch, tail, gains), gains)
    k = list(FREQUENCY).index(1e5) if 1e5 in FREQUENCY else int(np.argmin(abs(FREQUENCY - 1e5)))
    assert spectrum["paths"]["latch"][k] == pytest.approx(abs(gains["latch"]) * 3e-7, rel=1e-6)
    assert spectrum["paths"]["tail"][k] == pytest.approx(abs(gains["tail"]) * 1.3e-7, rel=1e-6)
    assert spectrum["hz_per_rthz"][k] == pytest.approx(abs(gains["latch"] * 3e-7 + gains["tail"] * 1.3e-7), rel=1e-6)
    assert spectrum["groups"]["dac"][k] == pytest.approx(math.sqrt(0.19) * spectrum["hz_per_rthz"][k], rel=1e-6)
    assert leading[1e5][0][0] == "xbias.xrfb"
    printed = model_noise.at_offsets(spectrum)
    assert printed["latch"][0] == pytest.approx(abs(gains["latch"]) * 3e-7, rel=1e-3)
    assert printed["latch"][2] == pytest.approx(abs(gains["latch"]) * 3e-7 / math.sqrt(10), rel=1e-3)


def test_bias_spectra_fail_where_the_sum_cannot_come_from_the_lines():
    gains = {"latch": -2.2e9, "tail": 1.6e9}
    latch, tail = np.full(FREQUENCY.size, 3e-7), np.full(FREQUENCY.size, 1.3e-7)
    lines = {"latch": (FREQUENCY, latch), "tail": (FREQUENCY, tail)}
    frequency, together, devices = summed(latch, tail, gains)
    with pytest.raises(model_noise.MeasurementError, match="outside"):
        model_noise.bias_spectra(lines, (frequency, 2 * together, devices), gains)
    with pytest.raises(model_noise.MeasurementError, match="differ in frequency"):
        model_noise.bias_spectra({"latch": (FREQUENCY * 1.1, latch), "tail": lines["tail"]},
                                 (frequency, together, devices), gains)


# decks

@pytest.fixture
def stub_kit(monkeypatch):
    monkeypatch.setattr(model_noise.spice, "header", lambda *args: "* header\n")
    monkeypatch.setattr(model_noise.spice, "cells", lambda blocks: "* cells")
    monkeypatch.setattr(model_noise.model_dco, "supplies", lambda corner: (1.2, 2.5))


def test_sensitivity_deck_moves_each_line_both_ways(stub_kit):
    deck = model_noise.sensitivity_deck("slow", 3, 128, 3.2e9, 10e-9, "sense")
    assert re.findall(r"alter Iinject dc = (\S+)", deck) == ["0", "0", "-3e-06", "3e-06"]
    written = re.findall(r"wrdata (sense_\w+)\.txt ring v\(ib_latch\) v\(ib_tail\)", deck)
    assert written == ["sense_code_down", "sense_code_up", "sense_tail_down", "sense_tail_up"]
    codes = []
    for block in deck.split("tran ")[:4]:
        levels = dict(re.findall(r"alter Vfine(\d) dc = (\S+)", block))
        codes.append(sum(1 << int(bit) for bit, level in levels.items() if float(level) > 0.6))
    assert codes == [120, 136, 128, 128]
    assert "Iinject 0 ib_tail DC 0" in deck


def test_bias_deck_sums_the_lines_with_their_gains(stub_kit):
    nodes = ["outp", "outn", "b_p", "b_n", "a_n", "a_p"]
    deck = model_noise.bias_deck("slow", 3, 128, [2.1] * 6, nodes, {"latch": -2.19e9, "tail": 1.58e9}, "bias")
    assert "Elatch bias_latch 0 ib_latch 0 -2.19" in deck
    assert "Etail bias_sum bias_latch ib_tail 0 1.58" in deck
    assert re.findall(r"noise v\((\w+)\) Vinput dec 20 10000 1e\+08( 1)?", deck) == [
        ("ib_latch", ""), ("ib_tail", ""), ("bias_sum", " 1")]
    assert "Vhold2 xdco.b_p 0 DC 2.100000" in deck
    assert "klu" not in deck.lower()


def test_bench_log_gives_each_path_at_the_offsets():
    import model
    bias = {"band": 3, "fine": 128, "dco_hz": 3.236e9, "gains_hz_per_v": {"latch": -2.194e9, "tail": 1.576e9}}
    summary = {"line_moves": {"code_down": {"hz": 3.211e9, "volts": {"latch": 1.1918, "tail": 1.3064}},
                              "code_up": {"hz": 3.255e9, "volts": {"latch": 1.1718, "tail": 1.3063}},
                              "tail_down": {"hz": 3.214e9, "volts": {"latch": 1.1817, "tail": 1.2941}},
                              "tail_up": {"hz": 3.252e9, "volts": {"latch": 1.1817, "tail": 1.3186}}},
               "fine_hz_per_code": 2.75e6, "bias_offsets_hz": [1e5, 3e5, 1e6, 1e7],
               "bias_hz_per_rthz": {"sum": [749.0, 312.5, 145.1, 86.5], "latch": [677.3, 288.9, 137.7, 81.7],
                                    "tail": [214.0, 88.1, 39.6, 28.5], "dac": [65.9, 61.8, 58.0, 31.7]},
               "leading_devices": {"100000": [["xbias.xrfb", 481.7]], "1e+06": [["xbias.xmns2", 66.2]]}}
    lines = model.bias_lines(bias, summary, 2.672e6)
    assert "latch line -2.194 GHz/V (-20.00 mV, +44.00 MHz for fine ±8)" in lines[0]
    assert "fine detail 2.672 MHz a code" in lines[0]
    assert ("latch line 677.3, 288.9, 137.7, 81.7; input tails 214.0, 88.1, 39.6, 28.5; "
            "both, added coherently 749.0, 312.5, 145.1, 86.5") in lines[1]
    assert lines[2].startswith("bias lines' leading devices at 0.1 MHz") and "xbias.xrfb 481.7" in lines[2]
