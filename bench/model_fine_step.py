"""The DCO's answer to a one-code step of the fine code, up and back down, and its fit."""
from pathlib import Path

import numpy as np

import dco
import measure
import spice

# The ring settles from its kick, then the code steps up and back down. After a step up at fast
# the ring still drifted by a tenth of a code between 16 and 67 ns, so the step up is held 40 ns
# and the higher code's settled value is fitted with the modes rather than read at the end.
STEP_UP = 10e-9
STEP_DOWN = 50e-9
STEP_STOP = 80e-9
STEPS_PER_DCO_CYCLE = 50
STEP_EDGE = 50e-12
# the logic's pads drive the fine bus through 200 ohm in the whole deck
STEP_SOURCE_OHMS = 200
SETTLED_SPAN = 3e-9
MODES = 3
TAU_GRID = np.geomspace(0.1e-9, 100e-9, 41)
TAU_SPREAD = 2.0


class StepError(ValueError):
    pass


def step_deck(header, includes, band, low, mode, bias, vdd):
    """The DCO with its loads as in the loop bench's DCO points, the fine code stepping from low
    to low + 1 at STEP_UP and back at STEP_DOWN."""
    guess = dco.estimate(band, low)
    step = 1 / (guess * STEPS_PER_DCO_CYCLE)
    bias_ic = " ".join(f"v(xbias.{node})={value:.5f}" for node, value in bias.items())
    bands = "\n".join(f"Vband{k} band{k} 0 {{{'vdd' if band >> k & 1 else '0'}}}" for k in range(5))
    fine = " ".join(f"fine{k}" for k in range(8))
    return f"""* DCO step of the fine code from {low} to {low + 1} and back at band {band}
{header}
{includes}
.options method=trap klu
Vvcc vcc 0 {{vcc}}
Vvdd vdd 0 {{vdd}}
{bands}
{code_lines("fine", low)}
Vdiv8 div8 0 {vdd if mode else 0:g}
Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
Xdco vcc vdd 0 ib_tail ib_latch ib_fine {" ".join(f"band{k}" for k in range(5))} {fine} dco_p dco_n nbc_dco
XCroute_p dco_p 0 cparasitic C=15f
XCroute_n dco_n 0 cparasitic C=15f
Xdiv vcc vdd 0 ib_cml ib_conv dco_p dco_n i_cmos q_cmos fb4 tap_i nbc_div4
Xtspc vdd 0 fb4 div8 fb nbc_tspc78
Xdrv_i vdd 0 i_cmos clk_i nbc_drv
Xdrv_q vdd 0 q_cmos clk_q nbc_drv
Cload_i clk_i 0 150f
Cload_q clk_q 0 150f
XCfb fb 0 cparasitic C=10f
Ikick 0 dco_p PWL(0 0 10p 100u 30p 100u 40p 0)
.ic {bias_ic}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {STEP_STOP:.4e} 0 {step:.4e}
rusage all
wrdata step.txt v(dco_p)-v(dco_n)
.endc
.end
"""


def run_step(header, includes, workdir, band, low, mode, bias, vdd):
    """Runs the step deck; returns the fitted response and the run's statistics."""
    workdir = Path(workdir)
    text = spice.run(step_deck(header, includes, band, low, mode, bias, vdd), workdir, "step")
    data = measure.read_wrdata(workdir / "step.txt", ["v(dco_p)-v(dco_n)"])
    response = step_response(data["time"], data["v(dco_p)-v(dco_n)"])
    return {"band": band, "codes": [low, low + 1], **response}, spice.run_statistics(text)


def model_response(step):
    """The model's dco.step_response from a fitted step."""
    return {"band": step["band"], "codes": step["codes"],
            "rise": {"hz": step["rise"]["hz"], "tau_s": step["rise"]["tau_s"]},
            "fall": {"hz": step["fall"]["hz"], "tau_s": step["fall"]["tau_s"]}}


def code_lines(fine, low, vdd_name="vdd"):
    """Sources of the fine bus: the bits that differ between low and low + 1 step up and back."""
    high = low + 1
    lines = []
    for bit in range(8):
        before = f"{{{vdd_name}}}" if low >> bit & 1 else "0"
        after = f"{{{vdd_name}}}" if high >> bit & 1 else "0"
        if before == after:
            lines.append(f"V{fine}{bit} {fine}{bit} 0 {before}")
            continue
        up, down = STEP_UP, STEP_DOWN
        lines.append(f"V{fine}{bit} {fine}{bit}_pad 0 PWL(0 {before} {up:.4g} {before} {up + STEP_EDGE:.4g} {after} "
                     f"{down:.4g} {after} {down + STEP_EDGE:.4g} {before})")
        lines.append(f"R{fine}{bit} {fine}{bit}_pad {fine}{bit} {STEP_SOURCE_OHMS}")
    return "\n".join(lines)


def rising_crossings(times, values):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size != values.size or times.size < 3:
        raise StepError("the step run has no waveform")
    below = values < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    left, right = values[index], values[index + 1]
    return times[index] - left * (times[index + 1] - times[index]) / (right - left)


def _decay_means(starts, ends, tau):
    """Mean of exp(-t / tau) over each period [start, end]."""
    return tau * (np.exp(-starts / tau) - np.exp(-ends / tau)) / (ends - starts)


def _tau_sets(count, grid, spread=TAU_SPREAD):
    """Rising time constants from the grid, each at least `spread` times the one before."""
    if count == 0:
        yield ()
        return
    for first in range(len(grid)):
        for rest in _tau_sets(count - 1, grid[first + 1:], spread):
            if not rest or rest[0] >= spread * grid[first]:
                yield (grid[first],) + rest


def best_taus(column, target, modes, grid, fixed=()):
    """(residual, amplitudes, taus) of the least-squares fit with the fewest residual over every
    set of rising time constants from the grid, column(tau) giving each mode's basis column and
    fixed the columns fitted ahead of them; None when the grid holds no set."""
    best = None
    for taus in _tau_sets(modes, grid):
        basis = np.column_stack(list(fixed) + [column(tau) for tau in taus])
        solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
        residual = float(np.sum((basis @ solution - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution, taus)
    return best


def fit_decay(starts, ends, freqs, level=None, modes=MODES):
    """Decaying modes a_i exp(-t / tau_i) over a settled frequency, fitted to per-period means.

    The settled frequency is the given level, or fitted with the modes when level is None. The
    time constants are searched on a grid up to the length of the record, and the amplitudes
    solved by least squares at each set.
    """
    starts, ends, freqs = (np.asarray(x, dtype=float) for x in (starts, ends, freqs))
    if starts.size < 4 * (modes + 1):
        raise StepError(f"{starts.size} periods after the step, need {4 * (modes + 1)} or more")
    grid = TAU_GRID[TAU_GRID <= ends[-1]]
    target = freqs - (0.0 if level is None else level)

    def columns(tau):
        return _decay_means(starts, ends, tau)

    constant = [np.ones_like(starts)] if level is None else []
    best = best_taus(columns, target, modes, grid, constant)
    if best is None:
        raise StepError(f"no {modes} time constants fit a record of {ends[-1] * 1e9:.1f} ns")
    residual, solution, taus = best
    settled = float(solution[0]) if level is None else float(level)
    amplitudes = solution[1:] if level is None else solution
    return {"settled_hz": settled, "hz": [float(a) for a in amplitudes], "tau_s": [float(t) for t in taus],
            "rms_hz": float(np.sqrt(residual / freqs.size))}


def step_response(times, values, up=STEP_UP, down=STEP_DOWN, span=SETTLED_SPAN):
    """Settled frequencies at both codes and the decay after each step, from v(dco_p) - v(dco_n).

    The run starts from the operating point at the lower code, so that code's settled frequency
    is its mean over the span before the step up. The higher code's is fitted with the modes of
    the step up, and the step down decays to the lower code's, over what is left of those modes.
    """
    edges = rising_crossings(times, values)
    if edges.size < 20 or edges[-1] < np.max(times) - span / 2:
        raise StepError("the ring did not run to the end of the step run")
    starts, ends = edges[:-1], edges[1:]
    freqs = 1 / (ends - starts)
    before = (starts >= up - span) & (ends <= up)
    if np.count_nonzero(before) < 4:
        raise StepError(f"too few periods before the step up at {up * 1e9:.1f} ns")
    low = float(np.count_nonzero(before) / (ends[before][-1] - starts[before][0]))
    rise = (starts >= up) & (ends <= down)
    fall = starts >= down
    rise_fit = fit_decay(starts[rise] - up, ends[rise] - up, freqs[rise])
    # the modes of the step up still run after the step down, as they do in the model
    carried = sum(a * _decay_means(starts[fall] - up, ends[fall] - up, tau)
                  for a, tau in zip(rise_fit["hz"], rise_fit["tau_s"]))
    fall_fit = fit_decay(starts[fall] - down, ends[fall] - down, freqs[fall] - carried, level=low)
    high = rise_fit.pop("settled_hz")
    fall_fit.pop("settled_hz")
    if not high > low:
        raise StepError(f"the step up read {(high - low) / 1e6:+.3f} MHz")
    return {"settled_hz": [low, high], "rise": rise_fit, "fall": fall_fit}
