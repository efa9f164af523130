"""Jitter integral, noise synthesis and the model's other figures on known inputs."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model import figures, jitter, noise  # noqa: E402
from nbc_model.params import Noise  # noqa: E402

LOOP = {"kp": 0.045, "ki": 0.0011, "delay": 2}


def test_integral_of_a_flat_spectrum():
    f = np.logspace(4, 8, 3000)
    psd = np.full(f.size, 1e-30)
    assert jitter.integrate_rms(f, psd) == pytest.approx(math.sqrt(1e-30 * (50e6 - 100e3)), rel=1e-3)


def test_integral_of_a_falling_spectrum():
    f = np.logspace(5, math.log10(50e6), 20000)
    psd = 1e-20 / f ** 2
    exact = math.sqrt(1e-20 * (1 / 100e3 - 1 / 50e6))
    assert jitter.integrate_rms(f, psd) == pytest.approx(exact, rel=1e-3)


def test_integral_needs_the_band():
    with pytest.raises(ValueError):
        jitter.integrate_rms([1e3, 2e3], [1.0, 1.0])


def test_tdc_part_scales_with_the_step_and_sums_in_quadrature():
    quiet = Noise([1e4, 1e8], [-200.0, -240.0], 0.0, -250.0)
    one = jitter.estimate(LOOP, quiet, 100e6, 3.2e9, 30e-12, 2e6)
    two = jitter.estimate(LOOP, quiet, 100e6, 3.2e9, 60e-12, 2e6)
    assert two["tdc"] == pytest.approx(2 * one["tdc"], rel=1e-9)
    parts = [v for k, v in one.items() if k != "total"]
    assert one["total"] == pytest.approx(math.sqrt(sum(v * v for v in parts)), rel=1e-12)
    # white TDC noise of step^2/6 over the Nyquist band, low-passed by about a 1 MHz loop
    assert 0.1 * 30e-12 / math.sqrt(6) < one["tdc"] < 0.5 * 30e-12 / math.sqrt(6)


def test_ring_noise_is_suppressed_inside_the_loop():
    ring = Noise([1e4, 1e8], [-60.0, -140.0], 0.0, -250.0)
    f = np.array([1e4, 1e7])
    psds = jitter.source_psds(f, LOOP, ring, 100e6, 3.2e9, 30e-12, 2e6)
    free = noise.dbc_to_phase_psd(noise.ring_level(ring.dco_offsets_hz, ring.dco_dbc_hz, f)) / (2 * math.pi * 3.2e9) ** 2
    assert psds["ring"][0] < 0.01 * free[0]
    assert psds["ring"][1] == pytest.approx(free[1], rel=0.3)


def test_plot_is_written(tmp_path):
    ring = Noise([1e4, 1e6, 1e8], [-55.0, -98.0, -138.0], 0.05, -150.0)
    path = tmp_path / "pn.png"
    jitter.plot_phase_noise(path, LOOP, ring, 100e6, 3.2e9, 33e-12, 2.4e6)
    assert path.stat().st_size > 10000


def test_shaped_sequence_has_the_integrated_power():
    rng = np.random.default_rng(3)
    level = 1e-6
    sequence = noise.shaped_sequence(rng, lambda f: np.full(f.size, level), 100e6, 1 << 16)
    assert np.var(sequence) == pytest.approx(level * 50e6, rel=0.03)
    low = noise.shaped_sequence(rng, lambda f: np.where(f < 10e6, level, 0.0), 100e6, 1 << 16)
    assert np.var(low) == pytest.approx(level * 10e6, rel=0.05)


def test_ring_level_interpolates_and_extrapolates():
    level = noise.ring_level([1e5, 1e6], [-80.0, -100.0], [1e5, 3.16227766e5, 1e7])
    assert level == pytest.approx([-80.0, -90.0, -120.0], abs=1e-6)


@pytest.mark.parametrize("rows, worst", [([{"lock_us": 13.0}, {"lock_us": 15.5}], 15.5),
                                         ([{"lock_us": 15.5}, {"lock_us": 13.0}], 15.5),
                                         ([{"lock_us": 13.0}, {"lock_us": None}], 40.0)])
def test_lock_time_takes_the_worst_and_counts_no_lock_as_the_limit(rows, worst):
    assert figures.lock_time_us(rows, 40.0) == worst


def test_ramp_figures_count_slips_as_drops():
    rows = [{"band_changes": 0, "lock_drops": 0, "slips": 0}] * 3 + [{"band_changes": 1, "lock_drops": 0, "slips": 2}]
    assert figures.ramp_figures(rows) == (1, 2)
    with pytest.raises(figures.FigureError):
        figures.ramp_figures(rows[:3])


def test_range_flag_needs_every_check_right():
    right = [{"expected_band_fail": 1, "right": True}] * 12
    assert figures.range_flagged(right) == 1
    assert figures.range_flagged(right[:11] + [{"expected_band_fail": 0, "right": False}]) == 0
    with pytest.raises(figures.FigureError):
        figures.range_flagged(right[:10])


def test_reference_loss_without_lol_counts_as_the_stop():
    rows = [{"lol_delay_us": 0.2, "relock_us": 2.0, "lock_beside_lol": 0},
            {"lol_delay_us": None, "relock_us": 1.0, "lock_beside_lol": 0}]
    assert figures.reference_loss_figures(rows, 3.0) == (3.0, 2.0, 0)


def test_noise_repeats_with_its_seed():
    ring = Noise([1e4, 1e6, 1e8], [-55.0, -98.0, -138.0], 0.05, -150.0)
    first = noise.NoiseSources(ring, 100e6, seed=1)
    again = noise.NoiseSources(ring, 100e6, seed=1)
    other = noise.NoiseSources(ring, 100e6, seed=2)
    a = [first.draw() for _ in range(100)]
    assert a == [again.draw() for _ in range(100)]
    assert a != [other.draw() for _ in range(100)]
    # reference edge jitter of a -150 dBc/Hz floor at 100 MHz is about 0.5 ps rms
    spread = np.std([x[2] for x in a])
    assert 0.3e-12 < spread < 0.8e-12
