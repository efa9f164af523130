"""Estimate of integrated jitter by noise source, shaped by the measured loop."""
import math

import numpy as np

from .noise import BAND_HZ, bias_density, dbc_to_phase_psd, ring_level
from .response import open_loop

SOURCES = ("ring", "tdc", "sigma_delta", "bias", "dac", "reference")


def integrate_rms(frequency_hz, psd, band_hz=BAND_HZ):
    """sqrt of the integral of a one-sided PSD over the band (trapezoid in linear frequency)."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (frequency_hz >= band_hz[0]) & (frequency_hz <= band_hz[1])
    if inside.sum() < 2:
        raise ValueError("the PSD has fewer than two points inside the band")
    return math.sqrt(np.trapezoid(psd[inside], frequency_hz[inside]))


def error_transfer(frequency_hz, loop, ref_hz):
    """|1 / (1 + A)|^2, the share of the DCO's own phase noise that the loop leaves."""
    a = open_loop(np.asarray(frequency_hz, dtype=float), loop["kp"], loop["ki"], loop["delay"], ref_hz)
    return np.abs(1 / (1 + a)) ** 2


def frequency_to_time(frequency_hz, hz_per_rthz, dco_hz):
    """Time-jitter PSD (s^2/Hz) of a DCO at dco_hz from its frequency noise (Hz/sqrt(Hz)):
    S_phi = S_f / f^2, and time is phase over 2 pi dco_hz."""
    f = np.asarray(frequency_hz, dtype=float)
    return np.asarray(hz_per_rthz, dtype=float) ** 2 / (2 * math.pi * f * dco_hz) ** 2


def source_psds(frequency_hz, loop, noise, ref_hz, dco_hz, step_s, gain_hz_per_code):
    """One-sided time-jitter PSD (s^2/Hz) of each source at the output.

    ring: free-running ring L(f), high-passed by the loop. tdc: quantisation with dither,
    white with variance step^2/6, low-passed. sigma_delta: first-order sigma-delta on the fine
    code, whose error is white in phase (K T / f_dco)^2 / 12, high-passed. bias: the bias lines'
    frequency noise, all paths together, as phase noise S_f / f^2, high-passed. dac: in older
    parameter files, white code noise of the DAC and bias, integrated by the DCO, high-passed.
    reference: the reference floor, low-passed.

    The ring and bias spectra are frequency noise in Hz measured at one band, and are taken as
    they are at the dco_hz given.
    """
    f = np.asarray(frequency_hz, dtype=float)
    a = open_loop(f, loop["kp"], loop["ki"], loop["delay"], ref_hz)
    low_pass = np.abs(a / (1 + a)) ** 2
    high_pass = error_transfer(f, loop, ref_hz)
    nyquist = ref_hz / 2
    to_time = 1.0 / (2 * math.pi * dco_hz) ** 2
    period = 1.0 / ref_hz
    code_time = gain_hz_per_code * period / dco_hz
    psds = {
        "tdc": np.full(f.size, step_s ** 2 / 6 / nyquist) * low_pass,
        "sigma_delta": np.full(f.size, code_time ** 2 / 12 / nyquist) * high_pass,
    }
    if noise is not None:
        ring = dbc_to_phase_psd(ring_level(noise.dco_offsets_hz, noise.dco_dbc_hz, f)) * to_time
        psds["ring"] = ring * high_pass
        if noise.bias is not None:
            density = bias_density(noise.bias.offsets_hz, noise.bias.hz_per_rthz, f)
            psds["bias"] = frequency_to_time(f, density, dco_hz) * high_pass
        else:
            walk = np.abs(1 - np.exp(-2j * np.pi * f / ref_hz)) ** 2
            psds["dac"] = code_time ** 2 * noise.dac_codes_rms ** 2 / nyquist / walk * high_pass
        reference = dbc_to_phase_psd(noise.reference_dbc_hz) / (2 * math.pi * ref_hz) ** 2
        psds["reference"] = np.full(f.size, reference) * low_pass
    return psds


def band_grid(points=4000):
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), points)


def covers_band(offsets_hz):
    if min(offsets_hz) > BAND_HZ[0] * 1.0001 or max(offsets_hz) < BAND_HZ[1] * 0.9999:
        raise ValueError(f"the bias spectrum spans {min(offsets_hz):g} to {max(offsets_hz):g} Hz, "
                         f"not the band {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")


def estimate(loop, noise, ref_hz, dco_hz, step_s, gain_hz_per_code, points=4000):
    """rms jitter in s of each source and their root sum square, over 100 kHz to 50 MHz."""
    if noise is not None and noise.bias is not None:
        covers_band(noise.bias.offsets_hz)
    f = band_grid(points)
    psds = source_psds(f, loop, noise, ref_hz, dco_hz, step_s, gain_hz_per_code)
    parts = {name: integrate_rms(f, psd) for name, psd in psds.items()}
    parts["total"] = math.sqrt(sum(v * v for v in parts.values()))
    return parts


def bias_paths(loop, bias, ref_hz, dco_hz, points=4000):
    """rms jitter in s of each bias path alone and of each group of devices, through the same
    loop; these overlap with each other and with the bias source, so they are not added."""
    covers_band(bias.offsets_hz)
    f = band_grid(points)
    high_pass = error_transfer(f, loop, ref_hz)
    found = {}
    for name, spectrum in [*bias.paths.items(), *bias.groups.items()]:
        density = bias_density(bias.offsets_hz, spectrum, f)
        found[name] = integrate_rms(f, frequency_to_time(f, density, dco_hz) * high_pass)
    return found


def plot_phase_noise(path, loop, noise, ref_hz, dco_hz, step_s, gain_hz_per_code, title=""):
    """PNG of L(f) at the I clock (half the DCO) by source, and their sum."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(4, math.log10(ref_hz / 2), 600)
    psds = source_psds(f, loop, noise, ref_hz, dco_hz, step_s, gain_hz_per_code)
    carrier = dco_hz / 2
    figure, axes = plt.subplots(figsize=(7, 4.5))
    total = np.zeros(f.size)
    for name in SOURCES:
        if name in psds:
            total += psds[name]
            axes.semilogx(f, 10 * np.log10((2 * math.pi * carrier) ** 2 * psds[name] / 2), label=name)
    axes.semilogx(f, 10 * np.log10((2 * math.pi * carrier) ** 2 * total / 2), "k", linewidth=2, label="total")
    axes.axvspan(BAND_HZ[0], BAND_HZ[1], color="0.93", zorder=0)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {carrier / 1e9:.2f} GHz (dBc/Hz)")
    axes.set_title(title or "Phase noise by source (model estimate)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
