#!/usr/bin/env python3
"""DCO frequency after a step of the fine code, and the excess phase of toggles across the fine DAC's
carries, against runs held at the codes."""
import argparse
import bisect
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import model_dco  # noqa: E402
import model_fine_step  # noqa: E402
import spice  # noqa: E402

STEP_AT = 2e-9
AFTER = 10e-9
WINDOW = 1e-9
# code lines as the logic drives them
EDGE = 50e-12
LINE_OHMS = 200
STEPS_PER_CYCLE = 50
HEADROOM = 1.05
# early and late windows after the step, for the profile in codes
PROFILE = ((2e-9, 4e-9), (8e-9, 10e-9))
DESIGN_STEPS = ((120, 128), (128, 120))


class MeasurementError(ValueError):
    pass


def read_waves(path):
    """Time, ring and latch line from a wrdata file with one time column."""
    times, ring, latch = [], [], []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "+-.0123456789":
            continue
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: expected three columns, got {len(fields)}")
        try:
            moment, ring_level, latch_level = (float(field) for field in fields)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        times.append(moment)
        ring.append(ring_level)
        latch.append(latch_level)
    if len(times) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    return times, ring, latch


def window_frequency(times, values, start, stop):
    """Mean frequency over the whole cycles between the first and last rising crossing in the window."""
    if not stop > start:
        raise MeasurementError("empty window")
    try:
        edges = [t for t in dco.rising_crossings(times, values) if start <= t <= stop]
    except dco.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    if len(edges) < 2:
        raise MeasurementError(f"{len(edges)} rising crossings from {start:.3e} to {stop:.3e} s, need 2")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def window_mean(times, values, start, stop):
    kept = [v for t, v in zip(times, values) if start <= t <= stop]
    if not kept:
        raise MeasurementError(f"no samples from {start:.3e} to {stop:.3e} s")
    return sum(kept) / len(kept)


def step_error(stepped, final, initial, start, stop):
    """Frequency of the stepped run less that of the run held at the new code, over the window,
    as a fraction of the step (held new code less held old code).

    Positive means the ring has not yet come all the way, negative that it went past.
    Each run is (times, values) of the differential ring output.
    """
    f_step = window_frequency(*stepped, start, stop)
    f_final = window_frequency(*final, start, stop)
    f_initial = window_frequency(*initial, start, stop)
    if f_final == f_initial:
        raise MeasurementError("the held runs give the same frequency, so the step has no size")
    return (f_final - f_step) / (f_final - f_initial)


def deck(corner, band, start, end, estimate, wave, temp=None):
    """Bias and DCO at one band, fine code start until STEP_AT, then end, run AFTER + WINDOW on."""
    stop = STEP_AT + AFTER + WINDOW / 2 + 2 / estimate
    return code_deck(corner, band, [(0.0, start), (STEP_AT, end)], stop, estimate, wave, temp,
                     f"DCO fine step {start} to {end}")


def code_deck(corner, band, schedule, stop, estimate, wave, temp=None, title="DCO fine code"):
    """Bias and DCO at one band, the fine code following schedule, a list of (time, code) from 0.

    Every code line carries a breakpoint at each change of the schedule, whether or not its own
    level moves, so that runs with the same change times share their time grid.
    """
    vdd, _ = model_dco.supplies(corner)
    step = 1 / (STEPS_PER_CYCLE * HEADROOM * estimate)
    if not schedule or schedule[0][0] != 0:
        raise ValueError("the schedule must start at time 0")
    lines = []
    for k in range(5):
        lines.append(f"Vband{k} band{k} 0 DC {vdd if band >> k & 1 else 0:g}")
    for k in range(8):
        levels = [vdd if code >> k & 1 else 0.0 for _, code in schedule]
        points = [f"0 {levels[0]:g}"]
        for (moment, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points.append(f"{moment:.6g} {before:g} {moment + EDGE:.6g} {after:g}")
        lines.append(f"Vfine{k} drive{k} 0 PWL({' '.join(points)})")
        lines.append(f"Rfine{k} drive{k} fine{k} {LINE_OHMS}")
    return f"""* {title}, {corner}, band {band}
{spice.header(corner, temp)}
{spice.cells(['nbc_bias', 'nbc_dco'])}

* supplies
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}

* codes
{chr(10).join(lines)}

{model_dco.ring_lines(False)}

* a 20 fC kick breaks the symmetric start
Ikick 0 outp PWL(0 0 10p 1m 30p 1m 40p 0)

.options method=trap klu
.control
set wr_singlescale
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {wave} v(outp)-v(outn) v(ib_latch)
.endc
.end
"""


def run_code(corner, band, start, end, estimate, workdir, temp=None):
    name = f"finestep_{start}_{end}"
    model_dco.run(deck(corner, band, start, end, estimate, f"{name}.txt", temp), workdir, name)
    return read_waves(Path(workdir) / f"{name}.txt"), str(Path(workdir) / f"{name}.spice")


def fine_steps(corner, band, workdir, estimate, steps=DESIGN_STEPS, temp=None):
    """Each step's error at AFTER, in % of the step, with its profile in codes.

    estimate(code) gives the expected frequency in Hz. The held runs of every code in the steps
    run once each, then one run a step.
    """
    workdir = Path(workdir)
    codes = sorted({code for pair in steps for code in pair})
    held = {code: run_code(corner, band, code, code, estimate(code), workdir, temp)[0] for code in codes}
    low, high = min(codes), max(codes)
    f_low = window_frequency(*held[low][:2], STEP_AT + AFTER - WINDOW / 2, STEP_AT + AFTER + WINDOW / 2)
    f_high = window_frequency(*held[high][:2], STEP_AT + AFTER - WINDOW / 2, STEP_AT + AFTER + WINDOW / 2)
    if high == low or f_high == f_low:
        raise MeasurementError("the codes of the steps give no frequency span")
    hz_per_code = (f_high - f_low) / (high - low)
    results = []
    for start, end in steps:
        (times, ring, latch), run = run_code(corner, band, start, end, estimate(end), workdir, temp)
        final, initial = held[end], held[start]
        at = STEP_AT + AFTER
        error = step_error((times, ring), final[:2], initial[:2], at - WINDOW / 2, at + WINDOW / 2)
        profile = []
        for early, late in PROFILE:
            f_step = window_frequency(times, ring, STEP_AT + early, STEP_AT + late)
            f_final = window_frequency(*final[:2], STEP_AT + early, STEP_AT + late)
            profile.append((f_step - f_final) / hz_per_code)
        results.append({"start": start, "end": end, "error_pct": 100 * error, "profile_codes": profile,
                        "run": run})
    return {"hz_per_code": hz_per_code, "steps": results}


# toggles across the major carries of the fine DAC

TOGGLE_PERIOD = 10e-9
TOGGLES = 4
CARRIES = ((63, 64), (127, 128), (191, 192))
FIT_CARRY = (127, 128)
# the runs still match here, so phases are compared from this moment on
ALIGN = STEP_AT - 0.5e-9
# the one-code step is read from the held runs over this span after ALIGN
HIGH_SPAN = 10e-9
KICK_MODES = 2


def toggle_schedule(low, high, toggles=TOGGLES):
    """Code low from 0, then high and low in turn every TOGGLE_PERIOD from STEP_AT."""
    return [(0.0, low)] + [(STEP_AT + k * TOGGLE_PERIOD, low if k % 2 else high) for k in range(toggles)]


def toggle_end(toggles=TOGGLES):
    return STEP_AT + toggles * TOGGLE_PERIOD


def changes(schedule):
    """(time, old code, new code) of every change, timed at the middle of its edge."""
    return [(moment + EDGE / 2, before, after)
            for (_, before), (moment, after) in zip(schedule, schedule[1:]) if after != before]


def seconds_at(schedule, code, start, stop):
    """Time spent at code between start and stop, each code held from the middle of its edge."""
    bounds = [0.0] + [moment + EDGE / 2 for moment, _ in schedule[1:]] + [float("inf")]
    total = 0.0
    for (_, held), begin, end in zip(schedule, bounds, bounds[1:]):
        if held == code:
            total += max(0.0, min(end, stop) - max(begin, start))
    return total


def units_on(old, new):
    """DAC units that a change of the fine code from old to new switches on, 2^b for each bit b
    that turns on."""
    if not (0 <= old <= model_dco.FINE_MAX and 0 <= new <= model_dco.FINE_MAX):
        raise ValueError(f"fine code {old} or {new} out of range")
    return ~old & new & model_dco.FINE_MAX


def ring_phase(edges, moment):
    """Phase in cycles at moment, counted from the first rising crossing and interpolated."""
    if len(edges) < 2 or not edges[0] <= moment <= edges[-1]:
        raise MeasurementError(f"no rising crossings around {moment:.4e} s")
    index = bisect.bisect_right(edges, moment) - 1
    index = min(index, len(edges) - 2)
    return index + (moment - edges[index]) / (edges[index + 1] - edges[index])


def phase_moved(run, start, stop):
    """Cycles the ring of a run (times, values) moves from start to stop."""
    try:
        edges = dco.rising_crossings(*run)
    except dco.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    return ring_phase(edges, stop) - ring_phase(edges, start)


def one_code_step(low, high, start=ALIGN, stop=ALIGN + HIGH_SPAN):
    """Frequency step (Hz) from the runs held at the lower and the higher code."""
    step = (phase_moved(high, start, stop) - phase_moved(low, start, stop)) / (stop - start)
    if not step > 0:
        raise MeasurementError(f"the higher code runs {step / 1e6:+.3f} MHz from the lower")
    return step


def excess_per_toggle(toggling, held, step_hz, schedule, start=ALIGN, stop=None):
    """Cycles a toggle moves the ring beyond the held codes, from start to stop (the end of the
    last toggle's reference period), against the run held at the first code."""
    stop = toggle_end(len(schedule) - 1) if stop is None else stop
    count = len(changes(schedule))
    if count == 0:
        raise MeasurementError("the schedule changes no code")
    high = max(code for _, code in schedule)
    moved = phase_moved(toggling, start, stop) - phase_moved(held, start, stop)
    return (moved - step_hz * seconds_at(schedule, high, start, stop)) / count


def _period_means(starts, ends, origin, tau):
    """Mean over each period of exp(-(t - origin) / tau) from origin on, and 0 before it."""
    begin = np.maximum(starts, origin)
    inside = ends > origin
    mean = np.zeros_like(starts)
    mean[inside] = tau * (np.exp(-(begin[inside] - origin) / tau)
                          - np.exp(-(ends[inside] - origin) / tau)) / (ends[inside] - starts[inside])
    return mean


def kick_fit(toggling, held, step_hz, schedule, start=ALIGN, stop=None, modes=KICK_MODES):
    """Decaying modes a_i exp(-(t - t_k) / tau_i) of the excess frequency per unit switched on,
    summed over every code change k, from the per-period frequency of the toggling run less the
    held run's and the static step.

    The held run's own period at the same moment is taken out, so the ring's start-up drops out.
    """
    stop = toggle_end(len(schedule) - 1) if stop is None else stop
    found = []
    for times, values in (toggling, held):
        try:
            edges = np.asarray(dco.rising_crossings(times, values))
        except dco.MeasurementError as error:
            raise MeasurementError(str(error)) from None
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size < 8:
            raise MeasurementError(f"{edges.size} rising crossings from {start:.3e} to {stop:.3e} s")
        found.append(edges)
    starts, ends = found[0][:-1], found[0][1:]
    middles = (starts + ends) / 2
    held_middles = (found[1][:-1] + found[1][1:]) / 2
    held_hz = 1 / np.diff(found[1])
    high = max(code for _, code in schedule)
    static = np.array([seconds_at(schedule, high, s, e) for s, e in zip(starts, ends)]) / (ends - starts)
    excess = 1 / (ends - starts) - np.interp(middles, held_middles, held_hz) - step_hz * static
    events = [(moment, units_on(before, after)) for moment, before, after in changes(schedule)]
    if not events:
        raise MeasurementError("the schedule changes no code")
    if starts.size < 4 * modes:
        raise MeasurementError(f"{starts.size} periods, need {4 * modes} or more")
    grid = model_fine_step.TAU_GRID[model_fine_step.TAU_GRID <= stop - events[0][0]]

    def column(tau):
        return sum(units * _period_means(starts, ends, moment, tau) for moment, units in events)

    best = model_fine_step.best_taus(column, excess, modes, grid)
    if best is None:
        raise MeasurementError(f"no {modes} time constants fit a record of {(stop - start) * 1e9:.1f} ns")
    residual, solution, taus = best
    hz = [float(a) for a in solution]
    return {"hz": hz, "tau_s": [float(t) for t in taus], "rms_hz": float(np.sqrt(residual / excess.size)),
            "cycles_per_unit": float(sum(a * t for a, t in zip(hz, taus)))}


def run_schedule(corner, band, schedule, stop, estimate, workdir, name, temp=None):
    """Runs one code deck; returns ((times, ring), deck path)."""
    wave = Path(workdir) / f"{name}.txt"
    wave.unlink(missing_ok=True)
    model_dco.run(code_deck(corner, band, schedule, stop, estimate, wave.name, temp,
                            f"DCO fine codes {name}"), workdir, name)
    if not wave.is_file():
        raise MeasurementError(f"{wave} missing; the run wrote no waveform")
    times, ring, _ = read_waves(wave)
    return (times, ring), str(Path(workdir) / f"{name}.spice")


def toggle_carry(corner, band, low, estimate, workdir, temp=None, fit=False):
    """Excess phase a toggle between low and low + 1 every TOGGLE_PERIOD, TOGGLES times.

    Three runs from the same operating point and kick: held at low, held at low + 1 for the
    one-code step, and toggling. estimate is the expected frequency (Hz) at low + 1, which sets
    one time step for the three, so that they share their grid up to the first toggle.
    """
    high = low + 1
    workdir = Path(workdir)
    end = toggle_end()
    stop = end + 2 / estimate
    toggling = toggle_schedule(low, high)
    held_low, deck_low = run_schedule(corner, band, [(moment, low) for moment, _ in toggling], stop, estimate,
                                      workdir, f"kick_{low}_held", temp)
    held_high, deck_high = run_schedule(corner, band, [(moment, high) for moment, _ in toggling
                                                       if moment < ALIGN + HIGH_SPAN],
                                        ALIGN + HIGH_SPAN + 2 / estimate, estimate, workdir, f"kick_{high}_held", temp)
    run, deck = run_schedule(corner, band, toggling, stop, estimate, workdir, f"kick_{low}_{high}", temp)
    step_hz = one_code_step(held_low, held_high)
    cycles = excess_per_toggle(run, held_low, step_hz, toggling)
    low_hz = phase_moved(held_low, ALIGN, end) / (end - ALIGN)
    found = {"codes": [low, high], "excess_cycles": cycles, "excess_ps": 1e12 * cycles / low_hz,
             "pct": 100 * cycles / (step_hz * TOGGLE_PERIOD), "step_hz": step_hz, "low_hz": low_hz,
             "runs": [deck_low, deck_high, deck]}
    if fit:
        found["fit"] = kick_fit(run, held_low, step_hz, toggling)
    return found


def kick_params(band, temp, toggles):
    """The model's dco.code_kick: one mode a unit, at the fitted toggle's faster time constant."""
    fitted = [entry for entry in toggles if "fit" in entry]
    if len(fitted) != 1:
        raise MeasurementError(f"{len(fitted)} fitted toggles, expected one at {FIT_CARRY}")
    entry = fitted[0]
    taus = entry["fit"]["tau_s"]
    if not taus or not all(tau > 0 for tau in taus):
        raise MeasurementError(f"the fit at {entry['codes']} gives time constants {taus}, not all positive")
    low, high = entry["codes"]
    units = (units_on(low, high) + units_on(high, low)) / 2
    if units == 0:
        raise MeasurementError(f"the toggle at {entry['codes']} switches on no units")

    # A free fit of a kick of a few percent follows the ring's own settling and can come out with
    # the wrong sign, so we size the one mode by the measured excess instead.
    tau = min(taus)
    hz = entry["excess_cycles"] / (units * tau)
    return {"band": band, "temp_c": temp, "modes": {"hz": [hz], "tau_s": [tau]},
            "toggles": [{"codes": entry["codes"], "excess_cycles": entry["excess_cycles"], "pct": entry["pct"]}
                        for entry in toggles]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--steps", default="120:128,128:120,127:128,128:127")
    parser.add_argument("--toggle", metavar="LOW,...",
                        help="toggle each LOW and LOW + 1 every 10 ns instead, for example 63,127,191")
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args()

    def estimate(code):
        return dco.estimate(args.band, code, args.corner)

    if args.toggle:
        for low in (int(code) for code in args.toggle.split(",")):
            entry = toggle_carry(args.corner, args.band, low, estimate(low + 1), args.workdir,
                                 fit=(low, low + 1) == FIT_CARRY)
            print(f"toggle {low:3d}/{low + 1:3d}: {entry['excess_cycles']:+.4f} cycles, {entry['excess_ps']:+.1f} ps "
                  f"a toggle, {entry['pct']:+.1f} % of one code ({entry['step_hz'] / 1e6:.3f} MHz) over "
                  f"{TOGGLE_PERIOD * 1e9:g} ns, runs {', '.join(entry['runs'])}")
            if "fit" in entry:
                fit = entry["fit"]
                print("# response per unit switched on: " + ", ".join(
                    f"{a / 1e6:+.3f} MHz over {tau * 1e9:.3f} ns" for a, tau in zip(fit["hz"], fit["tau_s"]))
                    + f", {fit['cycles_per_unit']:.5f} cycles a unit, rms {fit['rms_hz'] / 1e6:.1f} MHz")
        return 0
    steps = [tuple(int(c) for c in pair.split(":")) for pair in args.steps.split(",")]
    found = fine_steps(args.corner, args.band, args.workdir, estimate, steps)
    print(f"# fine LSB {found['hz_per_code'] / 1e6:.3f} MHz")
    for entry in found["steps"]:
        early, late = entry["profile_codes"]
        print(f"step {entry['start']:3d} to {entry['end']:3d}: error at 10 ns {entry['error_pct']:+.2f} % of the step, "
              f"off by {early:+.2f} codes 2 to 4 ns and {late:+.3f} codes 8 to 10 ns after, run {entry['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
