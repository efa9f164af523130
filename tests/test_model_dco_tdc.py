"""DCO interpolation, TDC quantiser and the plant's PFD with known answers."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model.dco import Dco  # noqa: E402
from nbc_model.example import parameters  # noqa: E402
from nbc_model.params import parse_parameters  # noqa: E402
from nbc_model.plant import Plant  # noqa: E402
from nbc_model.tdc import Tdc  # noqa: E402


def quadratic_params():
    """Band 8 detailed with f = (3 GHz + 2 MHz c + 1 kHz c^2)(1 + 1e-4 (T - 27) - 1e-6 (T - 27)^2)."""
    tree = parameters()
    tree["noise"] = None
    del tree["noise"]

    def f(code, temp):
        return (3e9 + 2e6 * code + 1e3 * code * code) * (1 + 1e-4 * (temp - 27) - 1e-6 * (temp - 27) ** 2)

    tree["dco"]["detail"] = [{"band": 8, "temps_c": [-40, 27, 105], "codes": [0, 128, 255],
                              "hz": [[f(c, t) for c in (0, 128, 255)] for t in (-40, 27, 105)]}]
    tree["dco"]["edges_hz"][8] = [f(0, 27), f(255, 27)]
    return parse_parameters(tree), f


def test_detail_band_is_exact_on_a_quadratic():
    params, f = quadratic_params()
    dco = Dco(params)
    for code in (0, 37, 128, 200, 255):
        for temp in (-40.0, 0.0, 27.0, 66.0, 105.0):
            assert dco.curve(8, temp)[code] == pytest.approx(f(code, temp), rel=1e-12)


def test_band_without_detail_uses_its_edges_and_the_measured_drift():
    params, f = quadratic_params()
    dco = Dco(params)
    low, high = params.edges_hz[3]
    at_corner = dco.curve(3, 27.0)
    assert at_corner[0] == pytest.approx(low, rel=1e-12)
    assert at_corner[255] == pytest.approx(high, rel=1e-12)
    # shape of band 8 at 27 C, relative drift of band 8 at the same code
    shape = (f(128, 27) - f(0, 27)) / (f(255, 27) - f(0, 27))
    assert at_corner[128] == pytest.approx(low + shape * (high - low), rel=1e-12)
    hot = dco.curve(3, 105.0)
    assert hot[128] / at_corner[128] == pytest.approx(f(128, 105) / f(128, 27), rel=1e-12)


def test_scale_and_target_code():
    params = parse_parameters(parameters())
    dco = Dco(params)
    base = dco.frequency(9, 100, 27.0)
    dco.set_scale(2.0)
    assert dco.frequency(9, 100, 27.0) == pytest.approx(2 * base)
    dco.set_scale(1.0)
    scale = dco.scale_for_code(9, 140.25, 3.2e9, 27.0)
    dco.set_scale(scale)
    assert dco.code_for(9, 3.2e9, 27.0) == pytest.approx(140.25, abs=0.02)
    assert dco.gain(9, 140, 27.0) > 0


def test_higher_band_is_slower():
    dco = Dco(parse_parameters(parameters()))
    assert dco.frequency(10, 128, 27.0) < dco.frequency(9, 128, 27.0)


def tdc_params(**tdc):
    tree = parameters()
    tree["tdc"].update(tdc)
    return parse_parameters(tree)


def test_quantiser_sign_count_and_dither():
    tdc = Tdc(tdc_params())
    step = 30e-12
    assert tdc.quantise(3.5 * step, 0, step) == (3, 1)  # feedback late
    assert tdc.quantise(-3.5 * step, 0, step) == (3, 0)  # feedback early
    assert tdc.quantise(3.2 * step, 4, step) == (2, 1)  # reference delayed by half a step
    assert tdc.quantise(0.3 * step, 4, step) == (0, 0)
    assert tdc.quantise(100 * step, 0, step) == (48, 1)
    assert tdc.quantise(-100 * step, 7, step) == (48, 0)
    # a step twice as long halves the count
    assert tdc.quantise(20 * step, 0, 2 * step) == (10, 1)


def test_dithered_decode_is_linear():
    tdc = Tdc(tdc_params())
    step = 30e-12
    for phase in (-2.3, -0.6, -0.05, 0.0, 0.2, 0.5, 1.7, 5.49):
        decoded = [Tdc.decode(*tdc.quantise(phase * step, d, step), d) for d in range(8)]
        assert sum(decoded) / 8 == pytest.approx(phase, abs=1 / 16 + 1e-9)


def test_offset_moves_the_decision():
    tdc = Tdc(tdc_params(offset_steps=0.25))
    assert tdc.quantise(-0.2 * 30e-12, 0, 30e-12) == (0, 1)


def test_step_follows_temperature():
    tdc = Tdc(tdc_params())
    assert tdc.step(-40) == pytest.approx(28.5e-12)
    assert tdc.step(105) == pytest.approx(38.2e-12)
    assert tdc.step(27) < tdc.step(66) < tdc.step(105)


def locked_plant(late_s, divide=32):
    """Plant at exactly N times the reference, its feedback edge late_s after each reference edge."""
    params = parse_parameters({k: v for k, v in parameters().items() if k != "noise"})
    plant = Plant(params, noise=False)
    plant.set_divide(divide)
    target = divide * params.ref_hz
    plant.dco.set_scale(plant.dco.scale_for_code(9, 128, target, 27.0))
    frequency = plant.dco.frequency(9, 128, 27.0)
    plant.dco.set_scale(plant.dco.scale * target / frequency)
    period = 1 / params.ref_hz
    # phase at t = 0 such that the edge at k periods comes late_s after it
    plant.seg_freq = target
    plant.seg_phase = -(late_s - params.divider_delay_s) * target
    plant.next_fb = 1
    plant.window_end = -0.5 * period
    return plant, period


@pytest.mark.parametrize("late_ps, sign", [(100.0, 1), (-100.0, 0), (400.0, 1), (-400.0, 0)])
def test_plant_tdc_word_has_the_sign_of_the_edge_order(late_ps, sign):
    plant, period = locked_plant(late_ps * 1e-12)
    step = plant.step
    toggles = []
    for k in range(1, 6):
        therm, control, first, half = plant.cycle(k * period, period, 9, 128, 0, 0)
        assert (control >> 16) & 1 == sign
        count = bin(therm | ((control & 0xFFFF) << 32)).count("1")
        assert count == math.floor(abs(late_ps) * 1e-12 / step)
        toggles.append((control >> 17) & 1)
        assert abs(plant.last_error_s - late_ps * 1e-12) < 1e-15
    assert toggles == [1, 0, 1, 0, 1]


def test_plant_calibration_read_is_two_dco_periods():
    plant, period = locked_plant(50e-12)
    plant.cycle(period, period, 9, 128, 0, 1)
    therm, control, _, _ = plant.cycle(2 * period, period, 9, 128, 3, 0)
    step = plant.step
    interval = 2 / (32 * plant.params.ref_hz) - 3 / 8 * step
    assert bin(therm | ((control & 0xFFFF) << 32)).count("1") == math.floor(interval / step)
    assert (control >> 16) & 1 == 1


def test_plant_feedback_clock_runs_at_the_dco_over_n():
    plant, period = locked_plant(0.0, divide=28)
    total = 0
    for k in range(1, 111):
        therm, control, first, half = plant.cycle(k * period, period, 9, 128, 0, 0)
        if k > 10:
            total += (control >> 18) & 7
        assert half == round(28 / 2 / (28 * plant.params.ref_hz) * 1e15)
    assert total in (199, 200, 201)


@pytest.mark.parametrize("late_ps, dither", [(100.0, 5), (-100.0, 5), (10.0, 7), (-3.0, 2)])
def test_plant_capture_equals_the_quantiser(late_ps, dither):
    plant, period = locked_plant(late_ps * 1e-12)
    plant.cycle(period, period, 9, 128, dither, 0)
    therm, control, _, _ = plant.cycle(2 * period, period, 9, 128, dither, 0)
    count = bin(therm | ((control & 0xFFFF) << 32)).count("1")
    assert (count, (control >> 16) & 1) == plant.tdc.quantise(late_ps * 1e-12, dither, plant.step)
