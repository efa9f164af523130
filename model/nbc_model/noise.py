"""Seeded noise generators of the loop model, one reference cycle a sample."""
import math

import numpy as np

BLOCK = 1 << 16
BAND_HZ = (100e3, 50e6)


def dbc_to_phase_psd(dbc_hz):
    """One-sided phase PSD in rad^2/Hz from a single-sideband level in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(dbc_hz, dtype=float) / 10.0)


def ring_level(offsets_hz, dbc_hz, frequency_hz):
    """Free-running ring L(f) in dBc/Hz, log-log interpolated and extrapolated with the end slopes."""
    logf = np.log10(np.asarray(offsets_hz, dtype=float))
    level = np.asarray(dbc_hz, dtype=float)
    x = np.log10(np.maximum(np.asarray(frequency_hz, dtype=float), 1e-3))
    inside = np.interp(x, logf, level)
    low_slope = (level[1] - level[0]) / (logf[1] - logf[0])
    high_slope = (level[-1] - level[-2]) / (logf[-1] - logf[-2])
    below = level[0] + low_slope * (x - logf[0])
    above = level[-1] + high_slope * (x - logf[-1])
    return np.where(x < logf[0], below, np.where(x > logf[-1], above, inside))


def bias_density(offsets_hz, hz_per_rthz, frequency_hz):
    """A bias spectrum (Hz/sqrt(Hz)) at the frequencies, log-log interpolated and extrapolated
    with the end slopes as ring_level does. A density of zero stays zero between its points."""
    level = np.log10(np.maximum(np.asarray(hz_per_rthz, dtype=float), 1e-30))
    found = 10 ** ring_level(offsets_hz, level, frequency_hz)
    return np.where(found <= 1e-29, 0.0, found)


def bias_rms_hz(bias, band_hz=BAND_HZ, points=4000):
    """rms (Hz) of the bias lines' frequency noise, all paths together, over the band."""
    f = np.logspace(math.log10(band_hz[0]), math.log10(band_hz[1]), points)
    return math.sqrt(np.trapezoid(bias_density(bias.offsets_hz, bias.hz_per_rthz, f) ** 2, f))


def shaped_sequence(rng, psd_one_sided, sample_hz, count):
    """Gaussian sequence whose one-sided PSD (a function of frequency) matches, by FFT synthesis."""
    frequencies = np.fft.rfftfreq(count, 1.0 / sample_hz)
    density = np.zeros_like(frequencies)
    density[1:] = psd_one_sided(frequencies[1:])
    amplitude = np.sqrt(density * sample_hz * count / 4.0)
    spectrum = amplitude * (rng.standard_normal(frequencies.size) + 1j * rng.standard_normal(frequencies.size))
    spectrum[0] = 0.0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2.0)
    return np.fft.irfft(spectrum, count)


class NoiseSources:
    """Per-cycle ring frequency noise, bias noise and reference edge noise.

    Every source draws from its own generator, spawned from one seed, in blocks of 65536
    cycles. The ring's frequency noise is synthesised from L(f) of the free-running ring
    (S_f = 2 L(f) f^2), so offsets below about 1.5 kHz are left out of each block.

    The bias lines enter as white frequency noise with their rms over 100 kHz to 50 MHz spread
    over the Nyquist band, added to the ring's (older parameter files give white code noise
    instead). Their spectrum itself, which holds most of its power below 1 MHz, made the
    response case's bandwidth read 0.84 to 1.14 MHz over three seeds at slow, against 1.10 to
    1.11 MHz with the white noise, so the spectrum goes to the jitter estimate alone.
    """

    def __init__(self, noise, ref_hz, seed):
        self.noise = noise
        self.ref_hz = ref_hz
        seeds = np.random.SeedSequence(seed).spawn(3)
        self._rng_ring, self._rng_dac, self._rng_ref = (np.random.default_rng(s) for s in seeds)
        self._ring, self._dac, self._ref = [], [], []
        self._index = BLOCK

    def _refill(self):
        noise = self.noise

        def frequency_psd(f):
            return dbc_to_phase_psd(ring_level(noise.dco_offsets_hz, noise.dco_dbc_hz, f)) * f * f

        self._ring = shaped_sequence(self._rng_ring, frequency_psd, self.ref_hz, BLOCK)
        if noise.bias is not None:
            band = BAND_HZ[1] - BAND_HZ[0]
            sigma = bias_rms_hz(noise.bias) * math.sqrt(self.ref_hz / 2 / band)
            self._ring = self._ring + self._rng_dac.standard_normal(BLOCK) * sigma
            self._dac = [0.0] * BLOCK
        else:
            self._dac = (self._rng_dac.standard_normal(BLOCK) * noise.dac_codes_rms).tolist()
        self._ring = self._ring.tolist()
        sigma_ref = math.sqrt(dbc_to_phase_psd(noise.reference_dbc_hz) * self.ref_hz / 2.0) / (2 * math.pi * self.ref_hz)
        self._ref = (self._rng_ref.standard_normal(BLOCK) * sigma_ref).tolist()
        self._index = 0

    def draw(self):
        """(ring frequency offset in Hz with the bias lines', DAC noise in codes, reference edge
        offset in s) of one cycle."""
        if self._index >= BLOCK:
            self._refill()
        k = self._index
        self._index = k + 1
        return self._ring[k], self._dac[k], self._ref[k]
