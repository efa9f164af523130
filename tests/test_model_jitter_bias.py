"""Bias lines in the jitter estimate: known spectra through a known loop, modes, and the file."""
import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model import ParameterError, figures, jitter, load_parameters, noise  # noqa: E402
from nbc_model.__main__ import derive, jitter_lines  # noqa: E402
from nbc_model.example import parameters  # noqa: E402
from nbc_model.params import BiasNoise, Noise, parse_parameters  # noqa: E402

REF_HZ = 100e6
DCO_HZ = 3.2e9
# A proportional loop without latency: 1 / (1 + A) is a high pass whose corner is near
# kp fref / (2 pi), here 1 MHz.
CORNER_HZ = 1e6
LOOP = {"kp": 2 * math.pi * CORNER_HZ / REF_HZ, "ki": 0.0, "delay": 0}
LOW, HIGH = jitter.BAND_HZ
OFFSETS = np.logspace(4, 8, 81).tolist()


def bias(total, paths=None, groups=None, offsets=OFFSETS):
    return BiasNoise(3, 128, DCO_HZ, list(offsets), list(total), paths or {"latch": list(total)}, groups or {})


def white_answer(density, dco_hz=DCO_HZ):
    # S_x = D^2 / (2 pi f F)^2 f^2 / (f^2 + fc^2) integrated over the band
    spread = (math.atan(HIGH / CORNER_HZ) - math.atan(LOW / CORNER_HZ)) / CORNER_HZ
    return density / (2 * math.pi * dco_hz) * math.sqrt(spread)


def falling_answer(density_at, at, dco_hz=DCO_HZ):
    # D(f) = D0 f0 / f, so S_f falls as 1/f^2 and the phase noise as 1/f^4
    fc = CORNER_HZ
    spread = ((1 / LOW - 1 / HIGH) - (math.atan(HIGH / fc) - math.atan(LOW / fc)) / fc) / fc ** 2
    return density_at * at / (2 * math.pi * dco_hz) * math.sqrt(spread)


# integration through the loop

def test_white_frequency_noise_through_a_known_loop():
    found = jitter.bias_paths(LOOP, bias([300.0] * len(OFFSETS)), REF_HZ, DCO_HZ)["latch"]
    assert found == pytest.approx(white_answer(300.0), rel=0.03)
    doubled = jitter.bias_paths(LOOP, bias([600.0] * len(OFFSETS)), REF_HZ, DCO_HZ)["latch"]
    assert doubled == pytest.approx(white_answer(600.0), rel=0.03)


def test_falling_frequency_noise_through_a_known_loop():
    density = [300.0 * 1e6 / f for f in OFFSETS]
    found = jitter.bias_paths(LOOP, bias(density), REF_HZ, DCO_HZ)["latch"]
    assert found == pytest.approx(falling_answer(300.0, 1e6), rel=0.03)
    # the same rms spread flat over the band reads far lower, which is the point of the spectrum
    assert found > 1.5 * white_answer(300.0)


def test_bias_part_of_the_estimate_is_the_coherent_sum():
    latch, tail = [400.0] * len(OFFSETS), [100.0] * len(OFFSETS)
    together = bias([500.0] * len(OFFSETS), {"latch": latch, "tail": tail}, {"dac": [50.0] * len(OFFSETS)})
    sources = Noise([1e4, 1e8], [-200.0, -240.0], None, -250.0, together)
    parts = jitter.estimate(LOOP, sources, REF_HZ, DCO_HZ, 30e-12, 2e6)
    paths = jitter.bias_paths(LOOP, together, REF_HZ, DCO_HZ)
    assert "dac" not in parts
    assert parts["bias"] == pytest.approx(white_answer(500.0), rel=0.03)
    assert paths["latch"] == pytest.approx(0.8 * parts["bias"], rel=1e-9)
    assert paths["tail"] == pytest.approx(0.2 * parts["bias"], rel=1e-9)
    assert paths["dac"] == pytest.approx(0.1 * parts["bias"], rel=1e-9)
    assert parts["total"] == pytest.approx(math.sqrt(sum(v * v for k, v in parts.items() if k != "total")))


def test_frequency_noise_reads_larger_at_a_lower_dco():
    spectrum = bias([300.0] * len(OFFSETS))
    high = jitter.bias_paths(LOOP, spectrum, REF_HZ, 3.2e9)["latch"]
    low = jitter.bias_paths(LOOP, spectrum, REF_HZ, 2.8e9)["latch"]
    assert low == pytest.approx(high * 3.2 / 2.8, rel=1e-9)


def test_a_spectrum_short_of_the_band_fails():
    short = [f for f in OFFSETS if f <= 2e7]
    with pytest.raises(ValueError, match="not the band"):
        jitter.bias_paths(LOOP, bias([300.0] * len(short), offsets=short), REF_HZ, DCO_HZ)


def test_bias_density_interpolates_in_log_log():
    found = noise.bias_density([1e5, 1e6], [1000.0, 100.0], [1e5, 10 ** 5.5, 1e6, 1e7])
    assert found == pytest.approx([1000.0, 100 * math.sqrt(10) * 1.0, 100.0, 10.0], rel=1e-9)


# the worse mode

@pytest.mark.parametrize("totals, worst", [((8.0, 9.5), 1), ((9.5, 8.0), 0), ((9.0, 9.0), 0)])
def test_the_worse_mode_is_taken(totals, worst):
    modes = {mode: {"ps": {"total": total}} for mode, total in enumerate(totals)}
    assert figures.worst_mode(modes) == worst
    assert figures.worst_mode(dict(reversed(list(modes.items())))) == worst


def with_bias(tree, density=300.0):
    tree = copy.deepcopy(tree)
    del tree["noise"]["dac_current_noise_codes_rms"]
    tree["noise"]["bias"] = {"band": 3, "fine": 128, "dco_hz": 3.25e9, "offsets_hz": OFFSETS,
                             "hz_per_rthz": [density] * len(OFFSETS),
                             "paths": {"latch": [0.8 * density] * len(OFFSETS), "tail": [0.3 * density] * len(OFFSETS)},
                             "groups": {"dac": [0.1 * density] * len(OFFSETS)}}
    return tree


def test_both_modes_are_estimated_and_the_lower_dco_is_worse():
    params = parse_parameters(with_bias(parameters(), density=2000.0))
    estimate = figures.jitter_estimate(params, LOOP)
    modes = estimate["modes"]
    assert sorted(modes) == [0, 1]
    assert modes[0]["dco_hz"] == 2.8e9 and modes[1]["dco_hz"] == 3.2e9
    assert modes[0]["ps"]["bias"] == pytest.approx(modes[1]["ps"]["bias"] * 3.2 / 2.8, rel=1e-9)
    assert modes[1]["ps"]["bias"] == pytest.approx(white_answer(2000.0) * 1e12, rel=0.03)
    assert estimate["worst_mode"] == 0
    assert estimate["ps"]["total"] == max(m["ps"]["total"] for m in modes.values())
    lines = jitter_lines(params, estimate)
    assert "mode 0" in lines[0] and "band 3 fine 128" in lines[0]
    assert any("jitter by source in mode 1 at 3.2 GHz" in line and "input tails" in line for line in lines)


def test_the_jitter_figure_is_the_worse_mode_through_the_probed_loop(tmp_path):
    from test_model_figures import loop_row, results
    params = parse_parameters(with_bias(parameters(), density=2000.0))
    found = results()
    found["latency_probe"] = loop_row(0.03, 0.0004, 3.0)
    values, notes = derive(params, found, tmp_path)
    estimate = notes["jitter"]
    assert estimate["loop"]["kp"] == pytest.approx(0.03, rel=0.01)
    assert estimate["loop"]["ki"] == pytest.approx(0.0004, rel=0.02)
    assert values["jitter_ps"] == pytest.approx(max(m["ps"]["total"] for m in estimate["modes"].values()))
    assert values["jitter_ps"] == estimate["modes"][estimate["worst_mode"]]["ps"]["total"]


# the parameter file

def test_an_older_file_with_white_code_noise_still_runs():
    params = load_parameters(str(Path(__file__).resolve().parent / "cases" / "model_example.json"))
    assert params.noise.bias is None and params.noise.dac_codes_rms > 0
    estimate = figures.jitter_estimate(params, LOOP)
    assert "dac" in estimate["ps"] and "bias" not in estimate["ps"]
    assert estimate["bias_paths_ps"] == {}


def test_a_file_with_the_bias_spectrum_loads():
    params = parse_parameters(with_bias(parameters()))
    assert params.noise.dac_codes_rms is None
    assert params.noise.bias.paths["tail"][0] == pytest.approx(90.0)
    assert params.noise.bias.groups["dac"][0] == pytest.approx(30.0)


def test_rising_offsets_load_and_falling_ones_fail():
    tree = with_bias(parameters())
    parse_parameters(tree)
    section = tree["noise"]["bias"]
    section["offsets_hz"] = section["offsets_hz"][::-1]
    with pytest.raises(ParameterError, match="must rise"):
        parse_parameters(tree)


@pytest.mark.parametrize("garble, message", [
    (lambda b: b["hz_per_rthz"].__setitem__(5, "12.5"), "must be a number"),
    (lambda b: b["paths"]["tail"].pop(), "one density for each"),
    (lambda b: b["paths"].clear(), "paths must map"),
    (lambda b: b["hz_per_rthz"].__setitem__(0, -1.0), "negative"),
    (lambda b: b["groups"].__setitem__("dac", 3.0), "one density for each"),
    (lambda b: b.__setitem__("dco_hz", 3.25), "not a DCO frequency"),
    (lambda b: b.pop("offsets_hz"), "offsets_hz must list"),
])
def test_a_garbled_bias_section_fails(garble, message):
    tree = with_bias(parameters())
    garble(tree["noise"]["bias"])
    with pytest.raises(ParameterError, match=message):
        parse_parameters(tree)


def test_a_file_with_both_forms_or_neither_fails():
    tree = with_bias(parameters())
    tree["noise"]["dac_current_noise_codes_rms"] = 0.2
    with pytest.raises(ParameterError, match="twice"):
        parse_parameters(tree)
    del tree["noise"]["dac_current_noise_codes_rms"]
    del tree["noise"]["bias"]
    with pytest.raises(ParameterError, match="missing noise.bias"):
        parse_parameters(tree)


# the time-domain model's noise

@pytest.mark.parametrize("slope", [0.0, 1.0])
def test_the_loop_model_draws_the_bias_lines_as_white_frequency_noise_of_their_rms(slope):
    density = [300.0 * (1e6 / f) ** slope for f in OFFSETS]
    spectrum = bias(density)
    sources = Noise([1e4, 1e8], [-250.0, -290.0], None, -250.0, spectrum)
    draws = noise.NoiseSources(sources, REF_HZ, seed=4)
    found = np.array([draws.draw() for _ in range(noise.BLOCK)])
    assert np.all(found[:, 1] == 0.0)
    if slope:
        # 300 Hz/sqrt(Hz) at 1 MHz falling as 1/f: the rms over the band is 300 MHz sqrt(1/f1 - 1/f2)
        rms = 300.0 * 1e6 * math.sqrt(1 / LOW - 1 / HIGH)
    else:
        rms = 300.0 * math.sqrt(HIGH - LOW)
    assert noise.bias_rms_hz(spectrum) == pytest.approx(rms, rel=1e-3)
    assert np.std(found[:, 0]) == pytest.approx(rms * math.sqrt(50e6 / (HIGH - LOW)), rel=0.03)
    # white from cycle to cycle
    steps = found[1:, 0] * found[:-1, 0]
    assert abs(np.mean(steps)) < 0.05 * np.var(found[:, 0])
