"""DCO frequency f(band, code, T) from the measured table."""
import numpy as np

from .params import BANDS, CODES

TEMP_RESOLUTION_C = 0.02


def _lagrange3(xs, ys, x):
    """Quadratic through three points, evaluated at x (a number or an array)."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


class Dco:
    """Tuning of the ring over band, fine code and temperature.

    Bands with temperature detail are quadratic in code through fine 0, 128 and 255 and quadratic
    in temperature through the three measured temperatures. Every other band spans its measured
    edges at the corner's temperature with the code shape of the nearest detailed band, and
    moves with that band's relative drift at the same code. scale multiplies every frequency,
    which shifts the table against the target.
    """

    def __init__(self, params):
        self.params = params
        self.corner_temp = params.temp_c
        self.scale = 1.0
        self._codes = np.arange(CODES, dtype=float)
        self._tables = {}
        self._table_temp = None
        self.version = 0

    def _detail_curve(self, detail, temp):
        at_codes = [_lagrange3(detail.temps_c, [row[k] for row in detail.hz], temp) for k in range(3)]
        return _lagrange3(detail.codes, at_codes, self._codes)

    def _nearest_detail(self, band):
        return min(self.params.detail.values(), key=lambda d: (abs(d.band - band), d.band))

    def curve(self, band, temp):
        """Frequencies of all 256 codes of one band at one temperature, unscaled (numpy array)."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
        if band in self.params.detail:
            return self._detail_curve(self.params.detail[band], temp)
        nearest = self._nearest_detail(band)
        reference = self._detail_curve(nearest, self.corner_temp)
        shape = (reference - reference[0]) / (reference[-1] - reference[0])
        low, high = self.params.edges_hz[band]
        at_corner = low + (high - low) * shape
        return at_corner * self._detail_curve(nearest, temp) / reference

    def table(self, band, temp):
        """Scaled frequencies of one band as a list, cached while the temperature stays within
        TEMP_RESOLUTION_C (0.02 C moves the ring by about 4 ppm, a few thousandths of a code)."""
        if self._table_temp is None or abs(temp - self._table_temp) > TEMP_RESOLUTION_C:
            self._tables = {}
            self._table_temp = temp
            self.version += 1
        table = self._tables.get(band)
        if table is None:
            table = (self.curve(band, self._table_temp) * self.scale).tolist()
            self._tables[band] = table
        return table

    def table_stale(self, temp):
        return self._table_temp is None or abs(temp - self._table_temp) > TEMP_RESOLUTION_C

    def set_scale(self, scale):
        self.scale = scale
        self._tables = {}
        self.version += 1

    def frequency(self, band, code, temp):
        return self.table(band, temp)[code]

    def gain(self, band, code, temp):
        """Fine gain df/dcode in Hz per code."""
        table = self.table(band, temp)
        low, high = max(code - 1, 0), min(code + 1, CODES - 1)
        return (table[high] - table[low]) / (high - low)

    def reach(self, temp):
        """Lowest and highest frequency over every band and code."""
        low = min(self.curve(b, temp)[0] for b in range(BANDS)) * self.scale
        high = max(self.curve(b, temp)[-1] for b in range(BANDS)) * self.scale
        return low, high

    def code_for(self, band, target_hz, temp):
        """Fractional fine code that gives target_hz in a band, or None beyond its range."""
        table = np.asarray(self.table(band, temp))
        if not table[0] <= target_hz <= table[-1]:
            return None
        return float(np.interp(target_hz, table, self._codes))

    def nearest_band(self, target_hz, temp, code=128):
        """Band whose given code lies nearest the target."""
        return min(range(BANDS), key=lambda b: abs(self.curve(b, temp)[code] * self.scale - target_hz))

    def band_step_codes(self, band, target_hz, temp):
        """Codes between the target in one band and in the next slower band (band + 1)."""
        here = self.code_for(band, target_hz, temp)
        other = band + 1 if band + 1 < BANDS else band - 1
        there = self.code_for(other, target_hz, temp)
        if here is None or there is None:
            raise ValueError(f"target {target_hz:.4g} Hz is not inside bands {band} and {other}")
        return abs(there - here)

    def scale_for_code(self, band, code, target_hz, temp):
        """Table scale that puts the target at a fractional code of a band."""
        curve = self.curve(band, temp)
        return target_hz / float(np.interp(code, self._codes, curve))
