"""Fit of the DCO's fine-code step run on synthetic rings with known modes."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_fine_step as fine_step  # noqa: E402

LOW, HIGH = 3.199e9, 3.203e9
# time constants on the fit's grid: 0.237, 1.334 and 25.1 ns
FAST, MIDDLE, SLOW = (float(fine_step.TAU_GRID[k]) for k in (5, 15, 32))
RISE = [(-8e6, FAST), (2e6, MIDDLE), (0.4e6, SLOW)]
FALL = [(-8e6, FAST), (10e6, MIDDLE), (-0.5e6, SLOW)]


def mode_phase(modes, t):
    return sum(a * tau * -np.expm1(-t / tau) for a, tau in modes)


def ring(rise=RISE, fall=FALL, low=LOW, high=HIGH, dt=2e-12):
    """A ring at low, stepping to high with the rise modes at STEP_UP and back with the fall modes."""
    up, down = fine_step.STEP_UP, fine_step.STEP_DOWN
    t = np.arange(0, fine_step.STEP_STOP + dt / 2, dt)
    phase = low * t
    after_up = np.clip(t - up, 0, None)
    after_down = np.clip(t - down, 0, None)
    phase += (high - low) * (after_up - after_down) + mode_phase(rise, after_up) + mode_phase(fall, after_down)
    return t, np.sin(2 * math.pi * phase)


def integral(modes):
    return sum(a * tau for a, tau in modes)


def test_known_modes_come_back():
    t, v = ring()
    found = fine_step.step_response(t, v)
    low, high = found["settled_hz"]
    assert low == pytest.approx(LOW, abs=20e3)
    assert high == pytest.approx(HIGH, abs=20e3)
    for way, modes in (("rise", RISE), ("fall", FALL)):
        fitted = list(zip(found[way]["hz"], found[way]["tau_s"]))
        assert integral(fitted) == pytest.approx(integral(modes), rel=0.03)
        assert found[way]["tau_s"] == pytest.approx([FAST, MIDDLE, SLOW], rel=1e-6)
        assert found[way]["hz"] == pytest.approx([a for a, _ in modes], rel=0.01)


def test_halved_modes_read_half():
    half = [(a / 2, tau) for a, tau in FALL]
    t, v = ring(fall=half)
    found = fine_step.step_response(t, v)
    fitted = list(zip(found["fall"]["hz"], found["fall"]["tau_s"]))
    assert integral(fitted) == pytest.approx(integral(half), rel=0.03)


def test_a_step_that_falls_fails():
    t, v = ring(high=LOW - 2e6)
    with pytest.raises(fine_step.StepError, match="step up"):
        fine_step.step_response(t, v)


def test_a_ring_that_stops_fails():
    t, v = ring()
    v[t > 0.6 * fine_step.STEP_STOP] = 0.3
    with pytest.raises(fine_step.StepError, match="did not run"):
        fine_step.step_response(t, v)


def test_no_waveform_fails():
    with pytest.raises(fine_step.StepError):
        fine_step.step_response([0.0, 1e-9], [0.0, 1.0])


def test_model_response_names_the_codes():
    t, v = ring()
    step = {"band": 10, "codes": [132, 133], **fine_step.step_response(t, v)}
    response = fine_step.model_response(step)
    assert response["codes"] == [132, 133] and response["band"] == 10
    assert set(response["rise"]) == {"hz", "tau_s"} and len(response["fall"]["hz"]) == fine_step.MODES


def test_deck_steps_only_the_bits_that_change():
    lines = fine_step.code_lines("fine", 127).splitlines()
    stepped = [line for line in lines if "PWL" in line]
    # 127 to 128 flips all eight bits
    assert len(stepped) == 8
    lines = fine_step.code_lines("fine", 132).splitlines()
    stepped = [line for line in lines if "PWL" in line]
    assert len(stepped) == 1 and stepped[0].startswith("Vfine0 fine0_pad 0 PWL(0 0 ")
    assert "Vfine2 fine2 0 {vdd}" in lines and "Vfine7 fine7 0 {vdd}" in lines and "Vfine1 fine1 0 0" in lines
