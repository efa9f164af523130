"""DCO, dividers, PFD and TDC of the loop, advanced one reference cycle at a time."""
import math

import numpy as np

from .dco import Dco
from .noise import NoiseSources
from .tdc import Tdc

FS = 1e-15
MAX_FB_TOGGLES = 7
NEWTON_STEPS = 3
NEWTON_DONE_S = 1e-17


def units_switched_on(old, new):
    """DAC units that a change of the fine code from old to new switches on.

    Bit b switches 2^b units, so the count is the sum over the bits that turn on. 127 to 128
    switches on 128 units and 128 to 127 switches on 127.
    """
    return ~old & new & 0xFF


class Plant:
    """The analog side of the loop as the logic sees it.

    Time is in seconds and the DCO phase Φ in DCO cycles. Between rising reference edges the DCO
    runs at f(band, fine, T) plus its noise, so Φ is piecewise linear. A feedback edge falls where
    Φ(t - τ) = jN, with τ the divider delay, and the PFD pairs edges as a tri-state PFD does: the
    earlier edge starts the chain and the later one captures it. cycle() is called a quarter
    period after each rising reference edge, once the logic's outputs for that cycle have settled.

    A code change at t_k adds decaying modes to the frequency, a_i exp(-(t - t_k) / τ_i), so Φ
    gains a_i τ_i (1 - exp(-(t - t_k) / τ_i)) over the cycle and its edges are found by Newton
    steps from the straight line. Two sets of modes can be given, and they add:

    - code_kick: every change of the fine code, also one that comes with a band change, adds
      U times the kick's modes, with U = units_switched_on(old, new). The kick comes from DAC
      segments switching on, whatever the band does.
    - step_response: a change by Δc within a band adds |Δc| times the modes of its direction.
      It is measured as one code's whole step, kick included, so a file that carries both must
      give here the step less the kick at its codes, or that kick is counted twice.

    The feedback clock (fb_clk) follows the same phase, with its toggles spaced evenly at the
    mean frequency over the next period, and the calibration read measures the two DCO periods
    before the edge on the same phase.
    """

    def __init__(self, params, seed=1, noise=True, temp_c=None):
        self.params = params
        self.dco = Dco(params)
        self.tdc = Tdc(params)
        self.taps = params.tdc_taps
        self.eighths = params.dither_eighths
        self.offset_steps = params.tdc_offset_steps
        self.delay = params.divider_delay_s
        self.temp = params.temp_c if temp_c is None else temp_c
        self.step = self.tdc.step(self.temp)
        self.noise = None
        if noise and params.noise is not None:
            self.noise = NoiseSources(params.noise, params.ref_hz, seed)
        self.ref_offsets = None  # per-cycle reference phase in s, for modulation
        self.ref_offset_index = 0
        self.fb_scale = 1.0  # scale of the fb_clk frequency alone, to force a search error
        self.divide = 32

        # step response modes first, then the kick's, one amplitude list per cause
        response, kick = params.step_response, params.code_kick
        rise, fall, rise_taus, fall_taus = [], [], [], []
        if response is not None:
            rise, fall = list(response.rise_hz), list(response.fall_hz)
            rise_taus, fall_taus = list(response.rise_tau_s), list(response.fall_tau_s)
        kick_hz = list(kick.hz) if kick is not None else []
        self.taus = rise_taus + fall_taus + (list(kick.tau_s) if kick is not None else [])
        self.rise_hz = rise + [0.0] * (len(fall) + len(kick_hz))
        self.fall_hz = [0.0] * len(rise) + fall + [0.0] * len(kick_hz)
        self.kick_hz = [0.0] * (len(rise) + len(fall)) + kick_hz
        self.has_step, self.has_kick = response is not None, kick is not None
        self._cached = (None, None)
        self._table = self._gains = None
        self.reset_state()

    def reset_state(self):
        self.seg_t = 0.0
        self.seg_phase = 0.0
        self.seg_freq = 3.0e9
        self.psi = 0.0
        self.psi_t = 0.0
        self.psi_freq = 3.0e9
        self.psi_modes = [0.0] * len(self.taus)
        self.next_fb = 1
        self.next_toggle = 1
        self.window_end = None
        self.pfd_up = False
        self.pfd_dn = False
        self.pfd_start = 0.0
        self.toggle = 0
        self.therm = 0
        self.sign = 0
        self.prev_cal = 0
        self.seq = 0
        self.captures = 0
        self.last_error_s = 0.0
        self.last_count = 0
        self.modes = [0.0] * len(self.taus)
        self.slack = 0.0
        self.last_code = None

    def _state(self, segment, t):
        """DCO phase and frequency at t on a segment (start, phase, static frequency, mode
        amplitudes)."""
        start, phase, freq, modes = segment
        dt = t - start
        phase += freq * dt
        for a, tau in zip(modes, self.taus):
            decay = math.exp(-dt / tau)
            phase += a * tau * (1.0 - decay)
            freq += a * decay
        return phase, freq

    def _phase(self, segment, t):
        return self._state(segment, t)[0]

    def _frequency(self, segment, t):
        return self._state(segment, t)[1]

    def _crossing(self, segment, target, guess):
        """Time at which a segment's phase reaches target, from the straight line's guess."""
        t = guess
        for _ in range(NEWTON_STEPS):
            phase, freq = self._state(segment, t)
            step = (phase - target) / freq
            t -= step
            if abs(step) < NEWTON_DONE_S:
                break
        return t

    def set_temperature(self, temp):
        self.temp = temp
        self.step = self.tdc.step(temp)

    def set_divide(self, divide):
        """Change N; the edge counts restart from the present phase."""
        if divide != self.divide:
            self.divide = divide
            self.next_fb = math.floor(self.seg_phase / divide) + 1
            self.next_toggle = math.floor(2 * self.psi / divide) + 1

    def _edge(self, target, t_edge, phase, old_freq, freq, old, new, beyond):
        """Time of the DCO phase target, on the cycle before t_edge or the one after it.

        The modes move an edge after t_edge by at most self.slack from the straight line, so an
        edge whose straight line lies further than that past `beyond` is given by the line: the
        PFD only compares it with times up to `beyond`, and the Newton steps are saved.
        """
        if target <= phase:
            return self._crossing(old, target, t_edge - (phase - target) / old_freq)
        guess = t_edge + (target - phase) / freq
        if guess - self.slack > beyond:
            return guess
        return self._crossing(new, target, guess)

    def cycle(self, t_edge, period, band, fine, dither, cal, ref_present=True):
        """Advance to the rising reference edge at t_edge and return what the TDC and the feedback
        clock give the logic: (therm, control, first toggle delay in fs, half period in fs).

        band, fine and cal are the logic's outputs after that edge, dither the one that delayed
        it. Without a reference edge (stopped reference) no capture is made.
        """
        # DCO phase at the edge, and the frequency until the next one
        old_freq = self.seg_freq
        phase = self.seg_phase + old_freq * (t_edge - self.seg_t)
        dynamic = bool(self.taus)
        if dynamic:
            old = (self.seg_t, self.seg_phase, old_freq, self.modes)
            phase = self._phase(old, t_edge)
            modes = [a * math.exp(-(t_edge - self.seg_t) / tau) for a, tau in zip(self.modes, self.taus)]
            if self.last_code is not None and fine != self.last_code[1]:
                last_band, last_fine = self.last_code
                if self.has_step and band == last_band:
                    size = fine - last_fine
                    added = self.rise_hz if size > 0 else self.fall_hz
                    modes = [a + abs(size) * k for a, k in zip(modes, added)]
                if self.has_kick:
                    units = units_switched_on(last_fine, fine)
                    if units:
                        modes = [a + units * k for a, k in zip(modes, self.kick_hz)]
            self.last_code = (band, fine)
        dco = self.dco
        if self._cached != (band, dco.version) or dco.table_stale(self.temp):
            self._table = dco.table(band, self.temp)
            self._gains = None
            self._cached = (band, dco.version)
        freq = self._table[fine]
        ref_noise = 0.0
        if self.noise is not None:
            ring, dac, ref_noise = self.noise.draw()
            if dac:
                if self._gains is None:
                    self._gains = np.gradient(np.asarray(self._table)).tolist()
                freq += dac * self._gains[fine]
            freq += ring
        self.seg_t, self.seg_phase, self.seg_freq = t_edge, phase, freq
        if dynamic:
            self.modes = modes
            new = (t_edge, phase, freq, modes)
            self.slack = sum(abs(a) * tau for a, tau in zip(modes, self.taus)) / freq

        divide = self.divide
        delay = self.delay
        step = self.step
        half = 0.5 * period
        window_start = self.window_end if self.window_end is not None else t_edge - half
        window_end = t_edge + half
        self.window_end = window_end

        # phase error of the nearest feedback edge, for the traces
        if dynamic:
            at_feedback, frequency = self._state(old, t_edge - delay)
            ratio = at_feedback / divide
            self.last_error_s = -(ratio - round(ratio)) * divide / frequency
        else:
            ratio = (phase - old_freq * delay) / divide
            self.last_error_s = -(ratio - round(ratio)) * divide / old_freq

        # reference edge as the PFD sees it
        ref_time = None
        if ref_present:
            offset = ref_noise
            if self.ref_offsets is not None:
                offset += self.ref_offsets[self.ref_offset_index]
                self.ref_offset_index += 1
            ref_time = t_edge + offset + (dither / self.eighths - self.offset_steps) * step

        captures = 0
        count = self.last_count
        sign = self.sign
        taps = self.taps
        next_fb = self.next_fb
        if self.prev_cal and ref_present:
            # one I period (two DCO periods), the reference side delayed by the dither
            periods = t_edge - self._crossing(old, phase - 2.0, t_edge - 2.0 / old_freq) if dynamic else 2.0 / old_freq
            interval = periods - (dither / self.eighths - self.offset_steps) * step
            count, sign = min(int(interval / step), taps), 1
            captures = 1
            self.pfd_up = self.pfd_dn = False
            while True:
                target = next_fb * divide
                edge = self._edge(target, t_edge, phase, old_freq, freq, old, new, window_end - delay) if dynamic else (
                    t_edge - (phase - target) / old_freq if target <= phase
                    else t_edge + (target - phase) / freq)
                edge += delay
                if edge > window_end:
                    break
                next_fb += 1
        else:
            up, down, start = self.pfd_up, self.pfd_dn, self.pfd_start
            ref_pending = ref_time is not None and ref_time > window_start
            beyond = (max(window_end, ref_time) if ref_pending else window_end) - delay
            edge_target = None
            while True:
                # an edge is found once, also when a reference edge comes before it
                target = next_fb * divide
                if target != edge_target:
                    edge_target = target
                    edge = self._edge(target, t_edge, phase, old_freq, freq, old, new, beyond) if dynamic else (
                        t_edge - (phase - target) / old_freq if target <= phase
                        else t_edge + (target - phase) / freq)
                    edge += delay
                if ref_pending and ref_time <= edge:
                    # reference edge
                    ref_pending = False
                    if down:
                        count, sign = min(int((ref_time - start) / step), taps), 0
                        captures += 1
                        down = False
                    elif not up:
                        up, start = True, ref_time
                    continue
                if edge > window_end:
                    break
                # feedback edge
                next_fb += 1
                if up:
                    count, sign = min(int((edge - start) / step), taps), 1
                    captures += 1
                    up = False
                elif not down:
                    down, start = True, edge
            self.pfd_up, self.pfd_dn, self.pfd_start = up, down, start
        self.next_fb = next_fb
        self.prev_cal = cal
        if captures:
            self.captures += captures
            if captures & 1:
                self.toggle ^= 1
            self.therm = (1 << count) - 1
            self.sign = sign
            self.last_count = count

        # feedback clock toggles over the next period, from the start of this tick
        tick = t_edge + 0.5 * half
        last = tick + period
        psi_freq = freq * self.fb_scale
        if dynamic:
            # The top spaces a period's toggles evenly, so they run at the mean frequency up to
            # the period's end. Its phase there is exact, and no toggle is lost or gained.
            psi = self._phase((self.psi_t, self.psi, self.psi_freq, self.psi_modes), t_edge)
            self.psi_modes = [a * self.fb_scale for a in modes]
            end = last - delay
            mean = (self._phase((t_edge, psi, psi_freq, self.psi_modes), end) - psi) / (end - t_edge)
        else:
            psi = self.psi + self.psi_freq * (t_edge - self.psi_t)
            mean = psi_freq
        self.psi, self.psi_t, self.psi_freq = psi, t_edge, psi_freq
        half_cycle = 0.5 * divide
        toggles = 0
        first = 0.0
        next_toggle = self.next_toggle
        while toggles < MAX_FB_TOGGLES:
            when = t_edge + (next_toggle * half_cycle - psi) / mean + delay
            if when > last:
                break
            if toggles == 0:
                first = max(when - tick, 0.0)
            toggles += 1
            next_toggle += 1
        self.next_toggle = next_toggle
        self.seq ^= 1
        control = ((self.therm >> 32) | (self.sign << 16) | (self.toggle << 17)
                   | (toggles << 18) | (self.seq << 21))
        return (self.therm & 0xFFFFFFFF, control, int(first / FS + 0.5),
                int(half_cycle / mean / FS + 0.5))
