"""The plant's DCO after a fine-code step follows the measured decaying modes, with known answers."""
import copy
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model.example import parameters  # noqa: E402
from nbc_model.params import ParameterError, parse_parameters  # noqa: E402
from nbc_model.plant import Plant  # noqa: E402

# up: a 2 MHz overshoot of 1.5 ns; down: a 5 MHz rise of 1 ns and a 0.5 MHz undershoot of 20 ns
RESPONSE = {"band": 9, "codes": [128, 129],
            "rise": {"hz": [2e6], "tau_s": [1.5e-9]},
            "fall": {"hz": [5e6, -0.5e6], "tau_s": [1e-9, 20e-9]}}
PERIOD = 10e-9


def plant_with(response=RESPONSE):
    tree = {k: v for k, v in parameters().items() if k != "noise"}
    if response is not None:
        tree["dco"]["step_response"] = copy.deepcopy(response)
    return Plant(parse_parameters(tree), noise=False)


def phases(plant, codes):
    """DCO phase at each reference edge with the given fine code after it."""
    plant.seg_t, plant.seg_phase, plant.seg_freq = 0.0, 0.0, plant.dco.frequency(9, codes[0], 27.0)
    found = []
    for k, code in enumerate(codes):
        plant.cycle((k + 1) * PERIOD, PERIOD, 9, code, 0, 0)
        found.append(plant.seg_phase)
    return found


def mode_phase(modes, start, end):
    """Phase in cycles that decaying modes (hz, tau) started at 0 add between start and end."""
    return sum(a * tau * (math.exp(-start / tau) - math.exp(-end / tau)) for a, tau in modes)


def test_without_a_response_the_phase_is_the_table():
    plant = plant_with(None)
    codes = [128, 128, 129, 129, 128, 128]
    found = phases(plant, codes)
    table = plant.dco.table(9, 27.0)
    expected, total = [], 0.0
    for k, code in enumerate(codes):
        total += table[codes[k - 1] if k else codes[0]] * PERIOD
        expected.append(total)
    assert found == pytest.approx(expected, rel=1e-13)


def test_a_step_up_and_back_adds_the_modes_of_each_direction():
    static = phases(plant_with(None), [128, 128, 129, 129, 129, 128, 128, 128])
    dynamic = phases(plant_with(), [128, 128, 129, 129, 129, 128, 128, 128])
    # the code steps up at the edge at 3T and back down at 6T
    rise = [(2e6, 1.5e-9)]
    fall = [(5e6, 1e-9), (-0.5e6, 20e-9)]
    for k in range(8):
        t = (k + 1) * PERIOD
        extra = 0.0
        if t > 3 * PERIOD:
            extra += mode_phase(rise, 0.0, t - 3 * PERIOD)
        if t > 6 * PERIOD:
            extra += mode_phase(fall, 0.0, t - 6 * PERIOD)
        assert dynamic[k] - static[k] == pytest.approx(extra, rel=1e-9, abs=1e-12)
    # the cycle after the step up gains 2 MHz x 1.5 ns, the one after the step down
    # 5 MHz x 1 ns less 0.5 MHz x 20 ns x (1 - exp(-0.5))
    assert dynamic[3] - static[3] == pytest.approx(0.003, rel=0.002)
    assert (dynamic[6] - static[6]) - (dynamic[5] - static[5]) == pytest.approx(0.005 - 0.003935, rel=0.002)


def test_a_step_of_two_codes_doubles_the_modes():
    one = [b - a for a, b in zip(phases(plant_with(None), [128, 129, 129]), phases(plant_with(), [128, 129, 129]))]
    two = [b - a for a, b in zip(phases(plant_with(None), [128, 130, 130]), phases(plant_with(), [128, 130, 130]))]
    assert two[2] == pytest.approx(2 * one[2], rel=1e-9)
    assert two[2] > 0


def test_a_band_change_adds_no_modes():
    plant = plant_with()
    plant.seg_t, plant.seg_phase, plant.seg_freq = 0.0, 0.0, 3.2e9
    plant.cycle(PERIOD, PERIOD, 9, 128, 0, 0)
    plant.cycle(2 * PERIOD, PERIOD, 10, 129, 0, 0)
    assert plant.modes == [0.0, 0.0, 0.0]


def test_feedback_edge_lands_where_the_phase_crosses():
    plant = plant_with()
    phases(plant, [128, 129])
    segment = (plant.seg_t, plant.seg_phase, plant.seg_freq, plant.modes)
    target = plant.seg_phase + 17.3
    guess = plant.seg_t + 17.3 / plant.seg_freq
    when = plant._crossing(segment, target, guess)
    assert plant._phase(segment, when) == pytest.approx(target, abs=1e-9)
    # the modes run the DCO fast just after the step, so the edge comes before the straight line's
    assert when < guess - 1e-13


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.pop("rise"), "rise"),
    (lambda r: r["fall"].update(tau_s=[-1e-9, 20e-9]), "tau_s"),
    (lambda r: r["fall"].update(hz=[5e6]), "one of each"),
    (lambda r: r["rise"].update(hz=["fast"]), "hz"),
    (lambda r: r.update(codes=[129, 128]), "codes"),
    (lambda r: r.update(band=40), "band"),
    (lambda r: r["rise"].update(tau_s=[2e-6]), "tau_s"),
])
def test_garbled_response_fails_with_its_field(edit, message):
    tree = {k: v for k, v in parameters().items() if k != "noise"}
    response = copy.deepcopy(RESPONSE)
    edit(response)
    tree["dco"]["step_response"] = response
    with pytest.raises(ParameterError, match=message):
        parse_parameters(tree)
