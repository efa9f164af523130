"""Bandwidth and margin from a measured response, on loops with known answers."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from nbc_model import figures, response  # noqa: E402

REF_HZ = 100e6


def second_order(zeta, natural_hz):
    """kp and ki of the sampled loop that approximates A(s) = (2 zeta wn s + wn^2) / s^2."""
    wn = 2 * math.pi * natural_hz
    period = 1 / REF_HZ
    return 2 * zeta * wn * period, (wn * period) ** 2


def test_second_order_loop_matches_the_textbook():
    zeta, natural = 0.8, 100e3
    kp, ki = second_order(zeta, natural)
    wn = 2 * math.pi * natural
    three_db = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * math.pi)
    crossing = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(2 * zeta * crossing / wn))
    assert response.bandwidth_hz(kp, ki, 0, REF_HZ) == pytest.approx(three_db, rel=0.01)
    assert response.phase_margin_deg(kp, ki, 0, REF_HZ) == pytest.approx(margin, abs=0.5)


def test_latency_costs_margin():
    kp, ki = 0.04, 0.0009
    assert response.phase_margin_deg(kp, ki, 2, REF_HZ) < response.phase_margin_deg(kp, ki, 0, REF_HZ) - 3


def test_fit_recovers_a_known_loop_from_noisy_tones():
    kp, ki, delay = 0.045, 0.0011, 2
    bins = response.tone_bins(REF_HZ)
    frequency = bins * REF_HZ / response.RECORD
    truth = response.closed_loop(frequency, kp, ki, delay, REF_HZ)
    rng = np.random.default_rng(7)
    measured = truth + 0.01 * (rng.standard_normal(truth.size) + 1j * rng.standard_normal(truth.size))
    fit = response.fit_loop(frequency, measured, REF_HZ)
    assert fit["delay"] == pytest.approx(delay, abs=0.5)
    assert fit["kp"] == pytest.approx(kp, rel=0.05)
    assert fit["ki"] == pytest.approx(ki, rel=0.1)
    assert response.bandwidth_hz(fit["kp"], fit["ki"], fit["delay"], REF_HZ) == pytest.approx(
        response.bandwidth_hz(kp, ki, delay, REF_HZ), rel=0.03)
    assert response.phase_margin_deg(fit["kp"], fit["ki"], fit["delay"], REF_HZ) == pytest.approx(
        response.phase_margin_deg(kp, ki, delay, REF_HZ), abs=2)


def test_measured_response_of_a_filtered_record():
    """A record passed through a known loop gives that loop's response at every tone."""
    kp, ki, delay = 0.05, 0.0015, 2
    offsets = response.modulation(1.0, REF_HZ)
    spectrum = np.fft.rfft(offsets[response.SETTLE:])
    bins = response.tone_bins(REF_HZ)
    frequency = np.arange(spectrum.size) * REF_HZ / response.RECORD
    loop = np.concatenate([[1.0], response.closed_loop(frequency[1:], kp, ki, delay, REF_HZ)])
    output = np.fft.irfft(spectrum * loop, response.RECORD)
    measured = response.measured_response(offsets[response.SETTLE:], output, bins)
    expected = response.closed_loop(bins * REF_HZ / response.RECORD, kp, ki, delay, REF_HZ)
    assert np.allclose(measured, expected, rtol=1e-9, atol=1e-12)


def test_every_tone_has_the_set_amplitude():
    offsets = response.modulation(3e-12, REF_HZ)[response.SETTLE:]
    spectrum = np.fft.rfft(offsets) * 2 / response.RECORD
    bins = response.tone_bins(REF_HZ)
    assert np.allclose(np.abs(spectrum[bins]), 3e-12, rtol=1e-9)
    assert np.max(np.abs(offsets)) < 3e-12 * len(bins)


@pytest.mark.parametrize("values, worst", [([0.8, 1.25], 1.25), ([1.25, 0.8], 1.25),
                                           ([0.65, 1.2], 0.65), ([1.2, 0.65], 0.65)])
def test_worst_bandwidth_in_both_orders(values, worst):
    assert figures.worst_bandwidth([{"bw_mhz": v} for v in values]) == worst


@pytest.mark.parametrize("values", [[62.0, 55.0], [55.0, 62.0]])
def test_worst_margin_in_both_orders(values):
    assert figures.worst_margin([{"pm_deg": v} for v in values]) == 55.0


def test_residual_jitter_of_white_noise_leaves_out_the_tones():
    rng = np.random.default_rng(5)
    sigma = 2e-12
    record = rng.standard_normal(response.RECORD) * sigma
    bins = response.tone_bins(REF_HZ)
    tones = response.modulation(50e-12, REF_HZ)[response.SETTLE:]
    in_band = sigma * math.sqrt((50e6 - 100e3) / 50e6)
    assert response.residual_jitter_s(record + tones, bins, REF_HZ) == pytest.approx(in_band, rel=0.03)


def test_joint_fit_shares_the_latency():
    bins = response.tone_bins(REF_HZ)
    frequency = bins * REF_HZ / response.RECORD
    loops = [(0.03, 0.0005), (0.06, 0.0011)]
    rng = np.random.default_rng(11)
    responses = []
    for kp, ki in loops:
        truth = response.closed_loop(frequency, kp, ki, 1.5, REF_HZ)
        responses.append((frequency, truth + 0.005 * rng.standard_normal(truth.size)))
    delay, fits = response.fit_loops(responses, REF_HZ)
    assert delay == pytest.approx(1.5, abs=0.2)
    for (kp, ki), fit in zip(loops, fits):
        assert fit["delay"] == delay
        assert fit["kp"] == pytest.approx(kp, rel=0.05)


def probe_row(kp, ki, delay, noise=0.0):
    bins = response.tone_bins(REF_HZ)
    frequency = bins * REF_HZ / response.RECORD
    measured = response.closed_loop(frequency, kp, ki, delay, REF_HZ) + noise * np.exp(1j * frequency / 1e5)
    return {"frequency_hz": frequency.tolist(), "response_re": measured.real.tolist(),
            "response_im": measured.imag.tolist()}


def test_latency_probe_and_fits_with_that_latency():
    probe = figures.latency(probe_row(0.045, 0.00065, 3.0), REF_HZ)
    assert probe["delay"] == pytest.approx(3.0, abs=0.02)
    rows = [dict(probe_row(kp, 0.015 * kp, 3.0), trim_c=-40.0, run_c=105.0) for kp in (0.03, 0.06)]
    fits = figures.loop_fits(rows, REF_HZ, probe["delay"])
    assert fits[1]["bw_mhz"] > fits[0]["bw_mhz"]
    assert fits[0]["pm_deg"] == pytest.approx(response.phase_margin_deg(0.03, 0.00045, 3.0, REF_HZ), abs=0.5)


def test_latency_probe_that_is_no_loop_fails():
    with pytest.raises(figures.FigureError):
        figures.latency(probe_row(0.045, 0.00065, 3.0, noise=0.3), REF_HZ)
    with pytest.raises(figures.FigureError):
        figures.latency({}, REF_HZ)
