"""Cycle model of nbc_logic's tracking path and trim arithmetic, with known-answer tests."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

FINE_MAX = 16383
SHIFT = 13
KP_NUMERATOR = 184477


def bit_reverse(value):
    return int(f"{value:03b}"[::-1], 2)


def decode(count, sign, dither_applied):
    """Error in eighths of a step: s(8n + 4) plus the dither that delayed the reference."""
    if not 0 <= count <= 48 or sign not in (0, 1) or not 0 <= dither_applied <= 7:
        raise ValueError(f"bad TDC word: count {count}, sign {sign}, dither {dither_applied}")
    magnitude = 8 * count + 4
    return (magnitude if sign else -magnitude) + dither_applied


def counted_gain(mode, trim_tdc, count_low, count_high):
    """G (4.12) from the two preset counts: N T (c192 - c64) / 32."""
    rise = count_high - count_low
    product = trim_tdc * rise if mode else (trim_tdc * rise * 7) >> 3
    return min(max(product, 1), 65535)


def preset_code(count_low, count_high):
    """Fine code (8.6) where the count of 128 cycles reaches 128, as the logic rounds it."""
    rise = count_high - count_low
    if rise <= 0:
        raise ValueError("counts do not rise with the code")
    step = ((abs(128 - count_low)) << 13) // rise
    return 4096 - step if count_low > 128 else 4096 + step


def trim_gain(start, middle, end):
    """G (4.12) from the words of the eight ramps: sum(start + end - 2 middle) / 2, rounded."""
    total = sum(s + e - 2 * m for s, m, e in zip(start, middle, end))
    return (total + 1) >> 1


class TrackingModel:
    """nbc_logic from loop closure as the cosim wrapper starts it (state SETTLE, gear on).

    falling() is one falling reference edge (dither), rising() one rising edge with the word
    taken at the falling edge before it. That edge registers the decoded word, and the filter,
    gear and lock run on the word registered one edge earlier.
    """

    def __init__(self, fine_preset=128 * 64, gain_preset=819, kp=0, ki=0):
        self.kp, self.ki = logic.gains(gain_preset, kp, ki)
        self.integrator = fine_preset << SHIFT
        self.code = fine_preset
        self.fine = fine_preset >> 6
        self.residue = 0
        self.gear = 100
        self.calm = 8
        self.dither_count = 0
        self.dither = 0
        self.dither_applied = 0
        self.clean = 0
        self.locked = False
        self.boost = False
        self.error = 0
        self.registered = (0, False, False)

    def falling(self):
        self.dither_applied = self.dither
        self.dither = bit_reverse(self.dither_count)
        self.dither_count = (self.dither_count + 1) % 8

    def rising(self, count, sign, new=True):
        decoded = decode(count, sign, self.dither_applied)
        error, saturated, running = self.registered
        self.registered = (decoded, count == 48, bool(new))
        boost = self.gear > 0 or (running and saturated) or self.calm < 8
        clean = running and not saturated and -16 <= error <= 16
        lock_now = not self.locked and self.gear == 0 and self.clean >= 64

        code = self.code
        if running:
            step = self.ki * error * (16 if boost else 1)
            self.integrator = min(max(self.integrator + step, 0), ((FINE_MAX + 1) << SHIFT) - 1)
            proportional = self.kp * error * (4 if boost else 1)
            total = self.integrator + (proportional << 6) + (1 << (SHIFT - 1))
            code = min(max(total >> SHIFT, 0), FINE_MAX)
            self.code = code

        level = code + self.residue
        self.fine = 255 if level >> 14 else (level >> 6) & 0xFF
        self.residue = level & 0x3F

        if self.gear:
            self.gear -= 1
        if running and saturated:
            self.calm = 0
        elif running and self.calm < 8:
            self.calm += 1
        if clean:
            self.clean = min(self.clean + 1, 127)
        elif running:
            self.clean = 0
        if lock_now:
            self.locked = True
        self.boost = boost
        self.error = decoded
        return self.fine


# known answers


def test_decode_in_eighths():
    assert decode(20, 1, 3) == 167
    assert decode(0, 0, 0) == -4
    assert decode(0, 1, 0) == 4
    assert decode(48, 1, 7) == 395
    assert decode(48, 0, 7) == -381
    with pytest.raises(ValueError):
        decode(49, 1, 0)
    with pytest.raises(ValueError):
        decode(3, 2, 0)
    with pytest.raises(ValueError):
        decode(3, 1, 8)


def test_dither_adds_back_the_code_of_the_measured_edge():
    # the code set on falling edge j delays rising edge j + 1, whose word is read at rising
    # edge j + 2, after falling edge j + 1 has already set the next code
    model = TrackingModel()
    shown, applied = [], []
    for _ in range(10):
        model.falling()
        shown.append(model.dither)
        applied.append(model.dither_applied)
        model.rising(0, 1)
    assert shown[:8] == [0, 4, 2, 6, 1, 5, 3, 7]
    assert applied[1:] == shown[:-1]
    # with a constant phase of 2.3 steps, every read decodes to within 1/8 step of 8 x 2.3 on average
    model = TrackingModel()
    errors = []
    for _ in range(16):
        model.falling()
        code = model.dither_applied
        count = int(2.3 - code / 8)
        errors.append(model.rising(count, 1) and model.error)
    assert sum(errors) / 16 == pytest.approx(8 * 2.3, abs=1)


def test_gains_from_trim_gain():
    assert logic.gains(819) == (225, 211)
    # Kp = 2 pi 0.007 / G in 2.10, Ki = Kp 2 pi 0.00233 in 0.16
    for g in (0.1, 0.2, 0.35):
        kp, ki = logic.gains(round(g * 4096))
        assert kp / 1024 == pytest.approx(2 * 3.14159265 * 0.007 / g, rel=0.01)
        assert ki / 65536 == pytest.approx(kp / 1024 * 2 * 3.14159265 * 0.7e6 / 3 / 1e8, rel=0.01)
    assert logic.gains(1) == (4095, 3843)
    assert logic.gains(819, kp=300, ki=250) == (300, 250)


def test_trim_words():
    assert logic.trim_words(0.198, 10.4) == (811, 83)
    assert logic.trim_words(0.3, 13.0) == (1229, 104)
    for bad in (0, -0.1, True, "0.2"):
        with pytest.raises(ValueError):
            logic.trim_words(bad, 10.0)
    with pytest.raises(ValueError):
        logic.trim_words(20.0, 10.0)


def test_preset_and_counted_gain():
    # 120 counts at fine 64 and 130 at fine 192: 128 is reached at 64 + 128 * 8 / 10 = 166.4
    assert preset_code(120, 130) / 64 == pytest.approx(166.4, abs=1 / 64)
    assert preset_code(131, 141) / 64 == pytest.approx(64 - 128 * 3 / 10, abs=1 / 64)
    with pytest.raises(ValueError):
        preset_code(130, 130)
    # G = N T dc / 16384 steps: 32 x 10.4 x 10 / 16384 = 0.203
    assert counted_gain(1, 83, 120, 130) / 4096 == pytest.approx(32 * 83 / 8 * 10 / 16384, rel=0.002)
    assert counted_gain(0, 83, 120, 130) / 4096 == pytest.approx(28 * 83 / 8 * 10 / 16384, rel=0.01)


def test_trim_gain_of_known_ramps():
    # G = 0.2: each half ramp moves 8 x 8 x 0.2 = 12.8 steps, 102.4 eighths; a code offset of
    # the held code adds the same drift to both halves and cancels
    g, drift = 0.2, 0.9
    start = [40] * 8
    middle = [round(40 - 512 * g - 8 * drift)] * 8
    end = [round(m + 512 * g - 8 * drift) for m in middle]
    assert trim_gain(start, middle, end) == pytest.approx(g * 4096, abs=8)
    assert trim_gain([0] * 8, [-103] * 8, [0] * 8) == 824


def test_first_step_matches_hand_sum():
    model = TrackingModel(fine_preset=8192, gain_preset=819)
    model.falling()
    model.rising(20, 1)
    assert model.code == 8192
    # e = +20.5 steps with gear, one edge later: 4 x 225 x 164 x 2^-13 + 16 x 211 x 164 x 2^-19
    # = 18.02 + 1.06 codes
    model.falling()
    model.rising(0, 1, new=False)
    assert model.boost
    assert model.code / 64 - 128 == pytest.approx(4 * 225 * 164 / 8192 + 16 * 211 * 164 / 2**19, abs=1 / 64)
    assert model.fine == model.code >> 6


def test_gear_lasts_100_cycles_then_lock_after_64_clean():
    model = TrackingModel()
    boosts, locks = [], []
    for _ in range(200):
        model.falling()
        model.rising(0, 1 if model.dither_applied < 4 else 0)
        boosts.append(model.boost)
        locks.append(model.locked)
    assert boosts == [True] * 100 + [False] * 100
    assert locks.index(True) == 100
    # a saturated word restarts both the calm count and the clean count, one edge later
    model.falling()
    model.rising(48, 1)
    model.falling()
    model.rising(0, 1)
    assert model.boost and model.clean == 0


def test_missing_word_repeats_the_code():
    model = TrackingModel()
    codes = []
    for count, sign, new in [(5, 1, True), (30, 0, False), (0, 0, True)]:
        model.falling()
        model.rising(count, sign, new)
        codes.append(model.code)
    # the first word moves the code at the second edge, the missing one holds it at the third
    assert codes[0] == 8192 and codes[1] > 8192 and codes[2] == codes[1]
