"""Figures of the model from the raw results of the cases."""
import math

import numpy as np

from . import jitter, response
from .dco import Dco
from .plant import units_switched_on
from .tdc import Tdc

BANDWIDTH_CENTRE_MHZ = 1.0


class FigureError(RuntimeError):
    pass


def lock_time_us(rows, limit_us):
    """Worst lock time; a case without lock counts as the run's limit."""
    if not rows:
        raise FigureError("no lock cases")
    times = [limit_us if r["lock_us"] is None else r["lock_us"] for r in rows]
    return max(times)


def lock_worst_by_start(rows, limit_us):
    """Per temperature and mode: the worst lock time (a case without lock counts as the limit),
    the starts without lock, and how the logic ended them."""
    groups = {}
    for row in rows:
        key = f"{row['temp_c']:g} C mode {row['mode']}"
        group = groups.setdefault(key, {"worst_us": 0.0, "starts": 0, "unlocked": 0, "cal_fail": 0, "fail_steps": []})
        group["starts"] += 1
        group["worst_us"] = max(group["worst_us"], limit_us if row["lock_us"] is None else row["lock_us"])
        if row["lock_us"] is None:
            group["unlocked"] += 1
            group["cal_fail"] += row["cal_fail"]
            if row["cal_fail"] and row["fail_step"] not in group["fail_steps"]:
                group["fail_steps"].append(row["fail_step"])
    return groups


def kick_toggles(kick):
    """The measured toggles beside the excess that the kick's modes give a toggle, the mean of
    its two directions."""
    per_unit = kick.excess_cycles_per_unit()
    rows = []
    for toggle in kick.toggles:
        low, high = toggle["codes"]
        units = (units_switched_on(low, high) + units_switched_on(high, low)) / 2
        rows.append({**toggle, "units": units, "model_excess_cycles": units * per_unit})
    return {"excess_cycles_per_unit": per_unit, "band": kick.band, "temp_c": kick.temp_c, "toggles": rows}


LATENCY_RESIDUAL_LIMIT = 0.02


def latency(probe, ref_hz):
    """Loop latency in cycles from the quiet probe, fitted with kp and ki; raises when the probe
    does not look like the sampled PI loop."""
    if not probe or "response_re" not in probe:
        raise FigureError("no latency probe was measured")
    measured = np.array(probe["response_re"]) + 1j * np.array(probe["response_im"])
    fit = response.fit_loop(probe["frequency_hz"], measured, ref_hz)
    if fit["residual"] > LATENCY_RESIDUAL_LIMIT:
        raise FigureError(f"the latency probe fits the sampled PI loop with a residual of {fit['residual']:.3f}")
    return fit


def loop_fits(rows, ref_hz, delay):
    """Fitted loop and its bandwidth and margin for every trim and run temperature pair, with the
    latency given."""
    responses = []
    for row in rows:
        if row.get("run_c") is None:
            raise FigureError(f"response at trim {row.get('trim_c')} C: {row.get('error', 'not measured')}")
        responses.append((row["frequency_hz"], np.array(row["response_re"]) + 1j * np.array(row["response_im"])))
    if not responses:
        raise FigureError("no response was measured")
    _, fitted = response.fit_loops(responses, ref_hz, delay=delay)
    fits = []
    for row, fit in zip(rows, fitted):
        margin = response.phase_margin_deg(fit["kp"], fit["ki"], fit["delay"], ref_hz)
        fits.append({"trim_c": row["trim_c"], "run_c": row["run_c"], **fit,
                     "bw_mhz": response.bandwidth_hz(fit["kp"], fit["ki"], fit["delay"], ref_hz) / 1e6,
                     "pm_deg": -180.0 if margin is None else margin,
                     "peaking_db": response.peaking_db(fit["kp"], fit["ki"], fit["delay"], ref_hz)})
    return fits


def worst_bandwidth(fits):
    """The bandwidth farthest from the 1 MHz centre."""
    return max((f["bw_mhz"] for f in fits), key=lambda b: abs(b - BANDWIDTH_CENTRE_MHZ))


def worst_margin(fits):
    return min(f["pm_deg"] for f in fits)


def ramp_figures(rows):
    if len(rows) != 4:
        raise FigureError(f"{len(rows)} ramps ran, not 4")
    band_changes = sum(r["band_changes"] for r in rows)
    drops = sum(r["lock_drops"] + r["slips"] for r in rows)
    return band_changes, drops


def reference_loss_figures(rows, stop_limit_us):
    if not rows or "error" in rows[0]:
        raise FigureError(rows[0]["error"] if rows else "no reference loss cases")
    delay = max(stop_limit_us if r["lol_delay_us"] is None else r["lol_delay_us"] for r in rows)
    relock = max(math.inf if r["relock_us"] is None else r["relock_us"] for r in rows)
    return delay, relock, sum(r["lock_beside_lol"] for r in rows)


def range_flagged(rows):
    checks = [r for r in rows if "expected_band_fail" in r]
    if len(checks) != 12:
        raise FigureError(f"{len(checks)} band_fail checks ran, not 12")
    return int(all(r["right"] for r in checks))


MODES = {0: 28, 1: 32}


def jitter_estimate(params, loop):
    """Jitter by source at the corner in each mode at its target, and the worse mode's.

    The loop (kp, ki, delay) is the latency probe's fit: the loop the logic sets at the corner's
    temperature, measured quiet with whole-step tones. The fits of the 0.1-step response runs
    carry the noise, and at slow the estimate from them read 20.5 to 21.7 ps over four runs. The probe
    runs in mode 1, and its loop is taken for mode 0 as well, since the logic trims its gain in
    each mode. The sources measured at one band (ring and bias lines) keep their frequency noise
    in Hz and are turned into time at each mode's own DCO frequency.
    """
    if params.noise is None:
        return None
    if not loop or not all(key in loop for key in ("kp", "ki", "delay")):
        raise FigureError("no loop for the jitter estimate")
    dco = Dco(params)
    step = Tdc(params).step(params.temp_c)
    modes = {}
    for mode, divide in MODES.items():
        target = divide * params.ref_hz
        band = dco.nearest_band(target, params.temp_c)
        code = dco.code_for(band, target, params.temp_c)
        if code is None:
            raise FigureError(f"the mode {mode} target lies outside its nearest band")
        gain = dco.gain(band, int(round(code)), params.temp_c)
        try:
            parts = jitter.estimate(loop, params.noise, params.ref_hz, target, step, gain)
            paths = ({} if params.noise.bias is None else
                     jitter.bias_paths(loop, params.noise.bias, params.ref_hz, target))
        except ValueError as error:
            raise FigureError(f"jitter estimate in mode {mode}: {error}") from None
        modes[mode] = {"dco_hz": target, "band": band, "gain_hz_per_code": gain,
                       "ps": {k: v * 1e12 for k, v in parts.items()},
                       "bias_paths_ps": {k: v * 1e12 for k, v in paths.items()}}
    worst = worst_mode(modes)
    return {"loop": loop, "step_s": step, "modes": modes, "worst_mode": worst, **modes[worst]}


def worst_mode(modes):
    """The mode whose total jitter is the larger; the lower mode number where they are equal."""
    if not modes:
        raise FigureError("no mode was estimated")
    return max(sorted(modes), key=lambda mode: modes[mode]["ps"]["total"])


def simulated_jitter_ps(rows, temp_c):
    """Jitter of the time-domain model itself over the same band, tones left out, where trim and run
    are at the corner's temperature (a check on the estimate, not the figure)."""
    home = [r for r in rows if r.get("trim_c") == temp_c and r.get("run_c") == temp_c]
    return home[0].get("jitter_simulated_ps") if home else None
