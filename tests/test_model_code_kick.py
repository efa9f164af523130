"""The plant's DCO after a change of the fine code gains the kick of the DAC units switched on."""
import copy
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model.example import parameters  # noqa: E402
from nbc_model.figures import kick_toggles  # noqa: E402
from nbc_model.params import ParameterError, parse_parameters  # noqa: E402
from nbc_model.plant import Plant, units_switched_on  # noqa: E402

# 4.5 MHz a unit for 1 ns and 0.8125 MHz a unit for 8 ns: 0.011 DCO cycles a unit
KICK = {"band": 10, "temp_c": 27,
        "modes": {"hz": [4.5e6, 0.8125e6], "tau_s": [1e-9, 8e-9]},
        "toggles": [{"codes": [127, 128], "excess_cycles": 0.67, "pct": -4.0},
                    {"codes": [131, 132], "excess_cycles": 0.042, "pct": 8.0}]}
PER_UNIT = 4.5e6 * 1e-9 + 0.8125e6 * 8e-9
MODES = [(4.5e6, 1e-9), (0.8125e6, 8e-9)]
STEP_RESPONSE = {"band": 9, "codes": [128, 129],
                 "rise": {"hz": [2e6], "tau_s": [1.5e-9]},
                 "fall": {"hz": [5e6, -0.5e6], "tau_s": [1e-9, 20e-9]}}
PERIOD = 10e-9


def tree_with(kick=KICK, response=None):
    tree = {k: v for k, v in parameters().items() if k != "noise"}
    if kick is not None:
        tree["dco"]["code_kick"] = copy.deepcopy(kick)
    if response is not None:
        tree["dco"]["step_response"] = copy.deepcopy(response)
    return tree


def plant_with(kick=KICK, response=None):
    return Plant(parse_parameters(tree_with(kick, response)), noise=False)


def run(plant, codes, bands=None, cal=0):
    """DCO phase at each reference edge, with the given band and fine code after it."""
    bands = bands or [9] * len(codes)
    start = plant.dco.frequency(bands[0], codes[0], 27.0)
    plant.seg_t = plant.psi_t = 0.0
    plant.seg_phase = plant.psi = 0.0
    plant.seg_freq = plant.psi_freq = start
    found = []
    for k, (band, code) in enumerate(zip(bands, codes)):
        plant.cycle((k + 1) * PERIOD, PERIOD, band, code, 0, cal)
        found.append(plant.seg_phase)
    return found


def excess(codes, bands=None, **kwargs):
    """Phase at each edge beyond the table's own, in DCO cycles."""
    return [b - a for a, b in zip(run(plant_with(None), codes, bands), run(plant_with(**kwargs), codes, bands))]


def mode_phase(modes, start, end):
    return sum(a * tau * (math.exp(-start / tau) - math.exp(-end / tau)) for a, tau in modes)


# units switched on

@pytest.mark.parametrize("old, new, units", [
    (63, 64, 64), (64, 63, 63),
    (127, 128, 128), (128, 127, 127),
    (191, 192, 64), (192, 191, 63),
    (131, 132, 4), (132, 131, 3),
    (125, 126, 2), (126, 125, 1),
    (120, 128, 128), (128, 120, 120),
    (0, 255, 255), (255, 0, 0), (200, 200, 0),
])
def test_units_switched_on(old, new, units):
    assert units_switched_on(old, new) == units


# the kick in the plant

def test_a_toggle_at_the_carry_adds_the_units_times_the_modes():
    codes = [127, 128, 127] + [127] * 20
    found = excess(codes)
    # up at the edge at 2T (128 units), back down at 3T (127 units)
    for k in range(len(codes)):
        t = (k + 1) * PERIOD
        expected = 0.0
        if t > 2 * PERIOD:
            expected += 128 * mode_phase(MODES, 0.0, t - 2 * PERIOD)
        if t > 3 * PERIOD:
            expected += 127 * mode_phase(MODES, 0.0, t - 3 * PERIOD)
        assert found[k] == pytest.approx(expected, rel=1e-9, abs=1e-12)
    # once settled, the toggle up and back has run the ring 255 kicks of a unit ahead
    assert found[-1] == pytest.approx(255 * PER_UNIT, rel=1e-6)
    assert found[-1] == pytest.approx(2.805, rel=1e-3)


def test_a_minor_toggle_kicks_by_its_own_units():
    found = excess([131, 132, 131] + [131] * 20)
    assert found[-1] == pytest.approx((4 + 3) * PER_UNIT, rel=1e-6)


def test_a_code_held_adds_nothing():
    assert excess([128] * 6) == pytest.approx([0.0] * 6, abs=1e-12)


def test_a_band_change_with_a_fine_change_kicks_and_one_without_does_not():
    with_fine = excess([127, 128] + [128] * 20, bands=[9, 10] + [10] * 20)
    assert with_fine[-1] == pytest.approx(128 * PER_UNIT, rel=1e-6)
    band_only = excess([128] * 22, bands=[9, 10] + [10] * 20)
    assert band_only[-1] == pytest.approx(0.0, abs=1e-12)


def test_the_step_response_and_the_kick_add():
    codes = [128, 129, 129] + [129] * 20
    both = excess(codes, kick=KICK, response=STEP_RESPONSE)
    kick = excess(codes)
    step = excess(codes, kick=None, response=STEP_RESPONSE)
    assert both[-1] == pytest.approx(kick[-1] + step[-1], rel=1e-9)
    assert kick[-1] == pytest.approx(1 * PER_UNIT, rel=1e-6)
    assert step[-1] == pytest.approx(2e6 * 1.5e-9, rel=1e-6)


def test_the_feedback_clock_follows_the_kicked_phase():
    plant = plant_with()
    run(plant, [127, 128] * 30)
    assert plant.psi == pytest.approx(plant.seg_phase, abs=1e-9)
    assert plant.psi - run(plant_with(None), [127, 128] * 30)[-1] > 30


def test_the_calibration_read_sees_the_kicked_period():
    # 128 units of 2.5 MHz for 100 ns run the ring 9 % fast over the read at the edge after the kick
    amplitude, tau = 2.5e6, 100e-9
    plant = plant_with({**KICK, "modes": {"hz": [amplitude], "tau_s": [tau]}})
    run(plant, [127, 128, 128], cal=1)
    settled = plant.dco.frequency(9, 128, 27.0)

    def cycles_before(width):
        # the ring's cycles over the width before the edge at 3T, the kick started at 2T
        return settled * width + 128 * amplitude * tau * (math.exp(-(PERIOD - width) / tau) - math.exp(-PERIOD / tau))

    low, high = 0.0, 1e-9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if cycles_before(middle) < 2 else (low, middle)
    steps = low / plant.step
    assert 0.1 < steps % 1 < 0.9
    assert plant.last_count == int(steps)
    static = plant_with(None)
    run(static, [127, 128, 128], cal=1)
    assert static.last_count > plant.last_count


def test_the_toggles_are_compared_with_the_modes():
    found = kick_toggles(parse_parameters(tree_with()).code_kick)
    assert found["excess_cycles_per_unit"] == pytest.approx(PER_UNIT)
    first, second = found["toggles"]
    assert first["units"] == 127.5 and second["units"] == 3.5
    assert first["model_excess_cycles"] == pytest.approx(127.5 * 0.0110, rel=1e-3)
    assert first["excess_cycles"] == 0.67


# the parameter file

def test_the_kick_is_optional():
    assert parse_parameters(tree_with(None)).code_kick is None
    kick = parse_parameters(tree_with()).code_kick
    assert kick.band == 10 and kick.temp_c == 27.0 and kick.tau_s == [1e-9, 8e-9]


@pytest.mark.parametrize("edit, message", [
    (lambda k: k.clear() or k.update(hz=[1e6]), "band"),
    (lambda k: k.update(band=32), "band"),
    (lambda k: k.pop("temp_c"), "missing dco.code_kick.temp_c"),
    (lambda k: k.update(temp_c="warm"), "temp_c must be a number"),
    (lambda k: k.pop("modes"), "missing dco.code_kick.modes"),
    (lambda k: k["modes"].update(hz=[4.5e6]), "one of each"),
    (lambda k: k["modes"].update(tau_s=[1e-9, -8e-9]), "tau_s"),
    (lambda k: k["modes"].update(hz=[4.5e6, "0.8M"]), "modes.hz"),
    (lambda k: k["modes"].update(hz=[4.5e9 / 1e3, 0.8125e9]), "not a fraction"),
    (lambda k: k.pop("toggles"), "toggles must list"),
    (lambda k: k["toggles"].append("127/128"), r"toggles\[2\] must be an object"),
    (lambda k: k["toggles"][0].update(codes=[128, 128]), "two different fine codes"),
    (lambda k: k["toggles"][0].update(codes=[127, 256]), "two different fine codes"),
    (lambda k: k["toggles"][1].pop("excess_cycles"), r"missing dco.code_kick.toggles\[1\].excess_cycles"),
    (lambda k: k["toggles"][0].update(pct=None), "pct must be a number"),
])
def test_a_garbled_kick_fails_with_its_field(edit, message):
    kick = copy.deepcopy(KICK)
    edit(kick)
    with pytest.raises(ParameterError, match=message):
        parse_parameters(tree_with(kick))


def test_a_kick_that_is_no_object_fails():
    tree = tree_with(None)
    tree["dco"]["code_kick"] = [4.5e6, 1e-9]
    with pytest.raises(ParameterError, match="dco.code_kick must be an object"):
        parse_parameters(tree)


def test_lock_runs_at_the_corner_and_both_ends_of_the_range():
    pytest.importorskip("cocotb")
    from nbc_model import cases
    tree = tree_with(None)
    assert cases.lock_temperatures(parse_parameters(tree)) == [-40.0, 27.0, 105.0]
    tree["temp_c"] = 105
    assert cases.lock_temperatures(parse_parameters(tree)) == [-40.0, 105.0]
