import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
cocotb = pytest.importorskip("cocotb")

from nbc_model import cases  # noqa: E402


class Drifting:
    """A DCO whose centre code slows by `slope` Hz a kelvin."""

    def __init__(self, slope):
        self.slope = slope

    def frequency(self, band, code, temp):
        return 3.2e9 + (code - 128) * 2e6 + self.slope * temp


def test_a_slowing_dco_drives_the_code_up_on_a_warming_ramp():
    assert cases.ramp_side(Drifting(-1e6), 8, -40.0, 105.0) == 1.0
    assert cases.ramp_side(Drifting(-1e6), 8, 105.0, -40.0) == -1.0


def test_a_quickening_dco_drives_the_code_down_on_a_warming_ramp():
    assert cases.ramp_side(Drifting(+1e6), 8, -40.0, 105.0) == -1.0
    assert cases.ramp_side(Drifting(+1e6), 8, 105.0, -40.0) == 1.0


def test_a_drift_beyond_the_fine_range_still_gives_a_side():
    # 40 % over the ramp, far beyond a 25 % fine range
    assert cases.ramp_side(Drifting(-8.8e6), 8, -40.0, 105.0) == 1.0
