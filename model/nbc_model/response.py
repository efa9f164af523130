"""Loop response from reference phase modulation, and its fit to the sampled PI loop."""
import math

import numpy as np
from scipy.optimize import least_squares

TONES_HZ = (0.1e6, 0.2e6, 0.35e6, 0.5e6, 0.7e6, 1.0e6, 1.4e6, 2.0e6, 3.0e6, 5.0e6)
RECORD = 1 << 16
SETTLE = 2048
DELAY_RANGE = (0.5, 4.0)


def tone_bins(ref_hz, record=RECORD, tones_hz=TONES_HZ):
    """DFT bins nearest the tones, so that every tone is periodic in the record."""
    bins = sorted({max(1, round(f * record / ref_hz)) for f in tones_hz})
    return np.array(bins)


def modulation(amplitude_s, ref_hz, record=RECORD, settle=SETTLE, tones_hz=TONES_HZ):
    """Reference edge offsets (s) of settle + record cycles: every tone at the given amplitude,
    with Schroeder phases to keep the peak low."""
    bins = tone_bins(ref_hz, record, tones_hz)
    count = len(bins)
    phases = [math.pi * k * (k + 1) / count for k in range(count)]
    n = np.arange(settle + record)
    offsets = np.zeros(n.size)
    for b, phase in zip(bins, phases):
        offsets += amplitude_s * np.cos(2 * math.pi * b * n / record + phase)
    return offsets


def measured_response(reference_s, output_s, bins):
    """Complex response output/reference at the tone bins of one record."""
    reference = np.fft.rfft(np.asarray(reference_s, dtype=float))
    output = np.fft.rfft(np.asarray(output_s, dtype=float))
    return output[bins] / reference[bins]


def open_loop(frequency_hz, kp, ki, delay, ref_hz):
    """A(z) = z^-delay (kp / (1 - z^-1) + ki / (1 - z^-1)^2), the loop gain of the sampled PI loop
    with the DCO's integration, kp and ki in the loop's own units (G Kp and G Ki). A delay that is
    not a whole number of cycles is taken as exp(-j 2 pi f delay / fref)."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / ref_hz)
    integrator = 1.0 / (1.0 - z_inverse)
    return z_inverse ** delay * (kp * integrator + ki * integrator ** 2)


def closed_loop(frequency_hz, kp, ki, delay, ref_hz):
    a = open_loop(frequency_hz, kp, ki, delay, ref_hz)
    return a / (1.0 + a)


def fit_loops(responses, ref_hz, delay=None):
    """Least-squares fit of the sampled PI loop to measured closed-loop responses, each a
    (frequency_hz, response) pair: kp and ki for each, and one latency D in cycles for all of
    them, since the logic's latency is the same in every run. D is fitted (0.5 to 4) unless given.
    Returns (D, fits), each fit a dict(kp, ki, delay, residual) with the residual as the rms of its
    complex error."""
    data = [(np.asarray(f, dtype=float), np.asarray(h, dtype=complex)) for f, h in responses]
    count = len(data)
    free = delay is None

    def errors(x):
        latency = x[-1] if free else delay
        parts = []
        for k, (frequency, measured) in enumerate(data):
            difference = closed_loop(frequency, math.exp(x[2 * k]), math.exp(x[2 * k + 1]), latency, ref_hz) - measured
            parts += [difference.real, difference.imag]
        return np.concatenate(parts)

    lower = [-12.0, -20.0] * count + ([DELAY_RANGE[0]] if free else [])
    upper = [2.0, 2.0] * count + ([DELAY_RANGE[1]] if free else [])
    best = None
    for kp0, ki0 in ((0.05, 0.001), (0.01, 1e-4)):
        for delay0 in ((1.0, 2.0, 3.0) if free else (None,)):
            start = [math.log(kp0), math.log(ki0)] * count + ([delay0] if free else [])
            solution = least_squares(errors, start, bounds=(lower, upper))
            if best is None or solution.cost < best.cost:
                best = solution
    latency = float(best.x[-1]) if free else float(delay)
    fits = []
    for k, (frequency, measured) in enumerate(data):
        kp, ki = math.exp(best.x[2 * k]), math.exp(best.x[2 * k + 1])
        difference = closed_loop(frequency, kp, ki, latency, ref_hz) - measured
        fits.append({"kp": kp, "ki": ki, "delay": latency,
                     "residual": float(np.sqrt(np.mean(np.abs(difference) ** 2)))})
    return latency, fits


def fit_loop(frequency_hz, response, ref_hz):
    """fit_loops for one response; returns its fit."""
    return fit_loops([(frequency_hz, response)], ref_hz)[1][0]


def bandwidth_hz(kp, ki, delay, ref_hz):
    """Closed-loop -3 dB frequency: the first frequency above the peak where |H| falls below 1/sqrt 2."""
    grid = np.logspace(3, math.log10(ref_hz / 2), 20000)
    magnitude = np.abs(closed_loop(grid, kp, ki, delay, ref_hz))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the fitted loop has no -3 dB point below half the reference")
    k = peak + int(below[0])
    if k == 0:
        return float(grid[0])
    # interpolate in log frequency
    m0, m1 = magnitude[k - 1], magnitude[k]
    x = (m0 - 1 / math.sqrt(2)) / (m0 - m1)
    return float(10 ** (math.log10(grid[k - 1]) + x * (math.log10(grid[k]) - math.log10(grid[k - 1]))))


def phase_margin_deg(kp, ki, delay, ref_hz):
    """180 degrees plus the phase of A at its first unity-gain crossing (None without a crossing)."""
    grid = np.logspace(2, math.log10(ref_hz / 2), 40000)
    gain = np.abs(open_loop(grid, kp, ki, delay, ref_hz))
    crossing = np.nonzero(gain < 1.0)[0]
    if crossing.size == 0 or crossing[0] == 0:
        return None
    k = int(crossing[0])
    g0, g1 = math.log(gain[k - 1]), math.log(gain[k])
    x = g0 / (g0 - g1)
    frequency = math.exp(math.log(grid[k - 1]) + x * (math.log(grid[k]) - math.log(grid[k - 1])))
    phase = np.angle(open_loop(frequency, kp, ki, delay, ref_hz), deg=True)
    return float(180.0 + phase) if phase <= 0 else float(phase - 180.0)


def peaking_db(kp, ki, delay, ref_hz):
    grid = np.logspace(3, math.log10(ref_hz / 2), 20000)
    return float(20 * np.log10(np.max(np.abs(closed_loop(grid, kp, ki, delay, ref_hz)))))


def residual_jitter_s(output_s, bins, ref_hz, band_hz=(100e3, 50e6)):
    """rms of a record over a band with the tone bins and their neighbours left out, scaled back
    to the whole band: the loop's own jitter while it was being modulated."""
    output = np.asarray(output_s, dtype=float)
    count = output.size
    spectrum = np.abs(np.fft.rfft(output - output.mean())) ** 2 * 2 / count ** 2
    frequency = np.arange(spectrum.size) * ref_hz / count
    inside = (frequency >= band_hz[0]) & (frequency <= band_hz[1])
    kept = inside.copy()
    for b in bins:
        kept[max(b - 1, 0):b + 2] = False
    return math.sqrt(spectrum[kept].sum() * inside.sum() / kept.sum())
