"""Cycle model of nbc_logic, exact to the bit, with its own known-answer tests."""
from dataclasses import dataclass

import pytest

FINE_MAX = 16383
INTEGRATOR_SHIFT = 13


@dataclass
class Settings:
    mode: int = 1
    band_preset: int = 16
    fine_preset: int = 128 * 64
    int_preset: int = 0
    kp: int = 227
    ki: int = 213


class LogicModel:
    """State just after the synchronised reset is released; step() is one rising edge."""

    def __init__(self, settings=None):
        self.settings = settings or Settings()
        self.integrator = self.settings.int_preset << INTEGRATOR_SHIFT
        self.residue = 0
        self.fine = self.settings.fine_preset >> 6
        self.count = 0
        self.dither = 0
        self.dither_applied = 0
        self.calm = 8
        self.boost = False
        self.fine_code = None

    @staticmethod
    def error(count, sign, dither_applied):
        magnitude = 8 * count + 4
        return (magnitude if sign else -magnitude) + dither_applied

    def step(self, count, sign):
        if not 0 <= count <= 48 or sign not in (0, 1):
            raise ValueError(f"bad TDC word: count {count}, sign {sign}")
        s = self.settings
        saturated = count == 48
        error = self.error(count, sign, self.dither_applied)
        boost = saturated or self.calm < 8

        proportional = s.kp * error * (4 if boost else 1)
        step = s.ki * error * (16 if boost else 1)
        low = -(s.fine_preset << INTEGRATOR_SHIFT)
        high = ((FINE_MAX - s.fine_preset) << INTEGRATOR_SHIFT) + (1 << INTEGRATOR_SHIFT) - 1
        integrator = min(max(self.integrator + step, low), high)
        total = ((s.fine_preset << INTEGRATOR_SHIFT) + (proportional << 6) + integrator
                 + (1 << (INTEGRATOR_SHIFT - 1)))
        fine_code = min(max(total >> INTEGRATOR_SHIFT, 0), FINE_MAX)

        level_sum = fine_code + self.residue
        self.fine = 255 if level_sum >> 14 else (level_sum >> 6) & 0xFF
        self.residue = level_sum & 0x3F
        self.integrator = integrator
        self.fine_code = fine_code
        self.boost = boost

        self.calm = 0 if saturated else min(self.calm + 1, 8)
        self.dither_applied = self.dither
        self.dither = int(f"{self.count:03b}"[::-1], 2)
        self.count = (self.count + 1) % 8
        return self.fine


# known answers


def test_error_in_eighths():
    assert LogicModel.error(20, 1, 3) == 167
    assert LogicModel.error(0, 0, 0) == -4
    assert LogicModel.error(0, 1, 0) == 4
    assert LogicModel.error(48, 1, 7) == 395
    assert LogicModel.error(48, 0, 7) == -381


def test_first_step_matches_hand_sum():
    model = LogicModel()
    # e = +20.5 steps: 227 * 164 * 2^-13 + 213 * 164 * 2^-19 = 4.5444 + 0.0666 codes
    assert model.step(20, 1) == 132
    assert model.fine_code == 8487
    assert model.residue == 39
    assert not model.boost
    assert model.fine_code / 64 - 128 == pytest.approx((227 / 1024 + 213 / 65536) * 20.5, abs=1 / 64)


def test_sign_and_saturation_gains():
    up, down = LogicModel(), LogicModel()
    up.step(20, 1)
    down.step(20, 0)
    assert up.fine_code > 128 * 64 > down.fine_code

    saturated = LogicModel()
    saturated.step(48, 1)
    assert saturated.boost
    normal_p = 227 * 388 * 2**-13
    boosted = saturated.fine_code / 64 - 128
    assert boosted == pytest.approx(4 * normal_p + 16 * 213 * 388 * 2**-19, abs=1 / 64)


def test_gains_drop_after_eight_calm_cycles():
    model = LogicModel()
    model.step(48, 1)
    flags = []
    for _ in range(10):
        model.step(3, 0)
        flags.append(model.boost)
    assert flags == [True] * 8 + [False] * 2


def test_dither_is_bit_reversed_count_and_applied_one_cycle_late():
    model = LogicModel()
    shown, applied = [], []
    for _ in range(9):
        applied.append(model.dither_applied)
        model.step(0, 1)
        shown.append(model.dither)
    assert shown == [0, 4, 2, 6, 1, 5, 3, 7, 0]
    assert applied == [0, 0] + shown[:7]


def test_integrator_and_code_clamp():
    model = LogicModel(Settings(fine_preset=250 * 64))
    for _ in range(200):
        model.step(48, 1)
    assert model.fine_code == FINE_MAX
    assert model.fine == 255
    assert model.integrator == ((FINE_MAX - 250 * 64) << INTEGRATOR_SHIFT) + (1 << INTEGRATOR_SHIFT) - 1


def test_garbled_word_is_refused():
    model = LogicModel()
    with pytest.raises(ValueError):
        model.step(49, 1)
    with pytest.raises(ValueError):
        model.step(3, 2)
