#!/usr/bin/env python3
"""DCO frequency after a step of the fine code, against runs held at the codes of the step."""
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import model_dco  # noqa: E402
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
    vdd, _ = model_dco.supplies(corner)
    step = 1 / (STEPS_PER_CYCLE * HEADROOM * estimate)
    stop = STEP_AT + AFTER + WINDOW / 2 + 2 / estimate
    lines = []
    for k in range(5):
        lines.append(f"Vband{k} band{k} 0 DC {vdd if band >> k & 1 else 0:g}")
    for k in range(8):
        before = vdd if start >> k & 1 else 0.0
        after = vdd if end >> k & 1 else 0.0
        lines.append(f"Vfine{k} drive{k} 0 PWL(0 {before:g} {STEP_AT:.4g} {before:g} "
                     f"{STEP_AT + EDGE:.4g} {after:g})")
        lines.append(f"Rfine{k} drive{k} fine{k} {LINE_OHMS}")
    return f"""* DCO fine step {start} to {end}, {corner}, band {band}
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--steps", default="120:128,128:120,127:128,128:127")
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args()
    steps = [tuple(int(c) for c in pair.split(":")) for pair in args.steps.split(",")]
    found = fine_steps(args.corner, args.band, args.workdir,
                       lambda code: dco.estimate(args.band, code, args.corner), steps)
    print(f"# fine LSB {found['hz_per_code'] / 1e6:.3f} MHz")
    for entry in found["steps"]:
        early, late = entry["profile_codes"]
        print(f"step {entry['start']:3d} to {entry['end']:3d}: error at 10 ns {entry['error_pct']:+.2f} % of the step, "
              f"off by {early:+.2f} codes 2 to 4 ns and {late:+.3f} codes 8 to 10 ns after, run {entry['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
