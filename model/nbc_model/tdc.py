"""TDC quantiser with the measured step, span, offset and dither."""


class Tdc:
    """Count n and sign of an interval between the (dithered) reference edge and the feedback edge.

    The chain is started by the earlier edge and captured by the later one, so n = floor(|y|)
    with y the interval in steps, held at the number of taps. The sign is 1 when the reference
    came first (feedback late). The dither delays the reference edge by code/8 of a stage, and
    the measured offset moves the decision point.
    """

    def __init__(self, params):
        self.taps = params.tdc_taps
        self.offset_steps = params.tdc_offset_steps
        self.eighths = params.dither_eighths
        points = sorted(params.tdc_step_by_temp_s.items())
        self._points = points
        self._corner = (params.temp_c, params.tdc_step_s)

    def step(self, temp):
        """Stage delay at a temperature: quadratic through three or more measured points, else
        linear through two, else the corner's step."""
        points = self._points
        if len(points) >= 3:
            # the three points nearest the temperature
            chosen = sorted(sorted(points, key=lambda p: abs(p[0] - temp))[:3])
            (t0, s0), (t1, s1), (t2, s2) = chosen
            return (s0 * (temp - t1) * (temp - t2) / ((t0 - t1) * (t0 - t2))
                    + s1 * (temp - t0) * (temp - t2) / ((t1 - t0) * (t1 - t2))
                    + s2 * (temp - t0) * (temp - t1) / ((t2 - t0) * (t2 - t1)))
        if len(points) == 2:
            (t0, s0), (t1, s1) = points
            return s0 + (s1 - s0) * (temp - t0) / (t1 - t0)
        if len(points) == 1:
            return points[0][1]
        return self._corner[1]

    def quantise(self, late_s, dither, step):
        """(n, sign) for a feedback edge late_s after the undithered reference edge."""
        y = late_s / step - dither / self.eighths + self.offset_steps
        if y >= 0:
            return min(int(y), self.taps), 1
        return min(int(-y), self.taps), 0

    @staticmethod
    def decode(count, sign, dither, eighths=8):
        """Error in steps as the logic decodes it, e = s(n + 1/2) + d/8."""
        return (count + 0.5) * (1 if sign else -1) + dither / eighths
