#!/usr/bin/env python3
"""TDC and PFD bench: step, span, sign, linearity, dither step and supply current."""
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
TAPS = 48
PERIOD = 10e-9
EDGE = 50e-12
DCO_PERIOD = 1 / 2.8e9
FIRST = 5e-9
SAMPLE = 0.9


class MeasurementError(ValueError):
    pass


# deck

def _pwl(edges, vdd):
    """PWL text for a list of (rise time, fall time) pulses with EDGE transitions."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def deck(corner, deltas, dither=0, supply_window=None, tmax=None, trtol=1):
    """Deck text: one reference cycle a delta, fb offset by delta (fb late for delta > 0).

    Cycle 0 is a warm-up at zero delta, so cycle k + 1 carries deltas[k].
    """
    vdd = spice.corner(corner)["vdd"]
    cycles = [0.0] + list(deltas)
    ref_edges, fb_edges = [], []
    for k, delta in enumerate(cycles):
        start = FIRST + k * PERIOD
        ref_edges.append((start, start + PERIOD / 2))
        fb_edges.append((start + delta, start + delta + PERIOD / 2))
    stop = FIRST + len(cycles) * PERIOD
    taps = " ".join(f"t{k}" for k in range(TAPS))
    codes = [dither] * len(cycles) if isinstance(dither, int) else [0] + list(dither)
    if len(codes) != len(cycles) or not all(0 <= c < 8 for c in codes):
        raise ValueError("one dither code from 0 to 7 for each delta")
    lines = [
        "* nbc_pfd and nbc_tdc bench",
        spice.header(corner),
        f".include {spice.stdcells()}",
        spice.cells(["nbc_pfd", "nbc_tdc"]),
        "",
        "* supplies, split so that the bench buffers are not counted",
        "Vbench vdd_bench 0 {vdd}",
        "Vpfd vdd_pfd 0 {vdd}",
        "Vtdc vdd_tdc 0 {vdd}",
        "",
        "* ref and fb from 100 ohm sources with 50 ps edges, through equal kit buffers",
        f"Vref ref_source 0 PWL({_pwl(ref_edges, vdd)})",
        "Rref ref_source ref_in 100",
        "Xrefbuffer ref ref_in vdd_bench 0 sg13g2_buf_2",
        f"Vfb fb_source 0 PWL({_pwl(fb_edges, vdd)})",
        "Rfb fb_source fb_in 100",
        "Xfbbuffer fb fb_in vdd_bench 0 sg13g2_buf_2",
        "* the retiming clock gets its own buffer, so ref and fb see equal loads at the PFD",
        "Xretimebuffer ref_retime ref_in vdd_bench 0 sg13g2_buf_2",
        "",
        "* dither code, changed late in the cycle before the one it applies to",
    ]
    for bit in range(3):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for k in range(1, len(cycles)):
            change = FIRST + (k - 0.3) * PERIOD
            points += [(change, points[-1][1]), (change + EDGE, vdd * ((codes[k] >> bit) & 1))]
        text = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)
        lines += [f"Vdith{bit} dith{bit}_source 0 PWL({text})", f"Rdith{bit} dith{bit}_source dith{bit} 1k"]
    lines += [
        "",
        "Xpfd vdd_pfd 0 ref fb dith0 dith1 dith2 up dn nbc_pfd",
        f"Xtdc vdd_tdc 0 ref_retime up dn {taps} sign nbc_tdc",
        "",
        f".options method=trap klu trtol={trtol:g}",
        "",
        ".control",
        f"tran 0.5n {stop * 1e9:.3f}n" + (f" 0 {tmax * 1e12:g}p" if tmax else ""),
    ]
    # every measurement sits in the control block; a .meas card would make batch mode run twice
    window = supply_window or (FIRST + PERIOD, stop)
    lines += [
        f"meas tran ipfd avg i(Vpfd) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
        f"meas tran itdc avg i(Vtdc) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
    ]
    # crossing times of the start edge at every tap in the first measured cycle
    for k in range(TAPS):
        lines.append(f"meas tran tap{k} when v(xtdc.s{k})={vdd / 2:g} td={(FIRST + PERIOD - 1.2e-9) * 1e9:.3f}n cross=1")
    # rising edge of up in every cycle, for the dither shift
    for k in range(1, len(cycles)):
        lines.append(f"meas tran up{k} when v(up)={vdd / 2:g} td={(FIRST + k * PERIOD - 0.5e-9) * 1e9:.3f}n rise=1")
    # capture clock pulse in the first measured cycle
    after = (FIRST + PERIOD - 1.2e-9) * 1e9
    lines.append(f"meas tran capture_pulse trig v(xtdc.capclk) val={vdd / 2:g} td={after:.3f}n rise=1 "
                 f"targ v(xtdc.capclk) val={vdd / 2:g} td={after:.3f}n fall=1")
    vectors = " ".join(f"v(t{k})" for k in range(TAPS)) + " v(sign)"
    lines += [
        f"linearize {vectors}",
        f"wrdata words.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# reading the words

def read_wrdata(path, columns):
    """Time and values from a wrdata file of `columns` vectors (time, value pairs on each line)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    time, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            numbers = [float(x) for x in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
        if any(math.isnan(x) for x in numbers):
            raise MeasurementError(f"{path}:{number}: NaN")
        time.append(numbers[0])
        values.append(numbers[1::2])
    if len(time) < 2:
        raise MeasurementError(f"{path}: no data")
    return time, values


def sample(time, values, at):
    """Values of every column at time `at`, from the nearest earlier point (data is linearized)."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"sample time {at:g} outside the run ({time[0]:g} to {time[-1]:g})")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= at:
            lo = mid
        else:
            hi = mid
    index = hi if abs(time[hi] - at) < abs(time[lo] - at) else lo
    return values[index]


def bits(levels, vdd):
    """Logic values; a level between 20% and 80% of vdd is not a settled bit."""
    found = []
    for level in levels:
        if level > 0.8 * vdd:
            found.append(1)
        elif level < 0.2 * vdd:
            found.append(0)
        else:
            raise MeasurementError(f"level {level:.3f} V is not a settled bit at vdd {vdd} V")
    return found


def count_ones(word):
    """Count of ones of a thermometer word t0 first, and the number of bubbles in it."""
    if len(word) != TAPS:
        raise MeasurementError(f"word of {len(word)} bits, expected {TAPS}")
    count = sum(word)
    bubbles = sum(1 for k in range(count) if word[k] == 0)
    return count, bubbles


def words(time, values, cycles, vdd):
    """(count, bubbles, sign) for each measured cycle, read late in the cycle after retiming."""
    results = []
    for k in range(1, cycles + 1):
        at = FIRST + k * PERIOD + SAMPLE * PERIOD
        word = bits(sample(time, values, at), vdd)
        count, bubbles = count_ones(word[:TAPS])
        results.append((count, bubbles, word[TAPS]))
    return results


# figures

def fit_step(deltas, counts, full=TAPS):
    """Step (s) and offset (s) of count = (|delta| - offset) / step over the unsaturated points.

    Points at count 0 or at full scale carry no slope and are left out. At least three points
    with different counts are needed.
    """
    if len(deltas) != len(counts):
        raise MeasurementError("deltas and counts differ in length")
    points = [(abs(d), c) for d, c in zip(deltas, counts) if 0 < c < full]
    if len(points) < 3 or len({c for _, c in points}) < 3:
        raise MeasurementError(f"only {len(points)} unsaturated points to fit")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in points)
    slope = sxy / sxx
    if slope <= 0:
        raise MeasurementError(f"count falls with |delta| (slope {slope:g} per second)")
    step = 1 / slope
    offset = mean_x - mean_y * step
    return step, offset


def linearity(deltas, counts, step, offset, full=TAPS):
    """Largest deviation of the count from the fitted line, in steps, over the unsaturated points."""
    errors = [c - (abs(d) - offset) / step for d, c in zip(deltas, counts) if 0 < c < full]
    if not errors:
        raise MeasurementError("no unsaturated points")
    # a perfect quantiser floors, so its error runs from -1 to 0 around the line through the centres
    centre = (max(errors) + min(errors)) / 2
    return max(abs(e - centre) for e in errors)


def check_sign(deltas, signs, dead=0.0):
    """Number of cycles whose sign is not 1 for fb late (delta > 0) and 0 for fb early."""
    if len(deltas) != len(signs):
        raise MeasurementError("deltas and signs differ in length")
    wrong = 0
    for delta, sign in zip(deltas, signs):
        if abs(delta) <= dead:
            continue
        if sign not in (0, 1):
            raise MeasurementError(f"sign {sign!r} is not a bit")
        if sign != (1 if delta > 0 else 0):
            wrong += 1
    return wrong


def stage_delays(log_measures):
    """Delay of each chain stage (s) from the tap crossing times of one start edge."""
    try:
        times = [log_measures[f"tap{k}"] for k in range(TAPS)]
    except KeyError as error:
        raise MeasurementError(f"no crossing time for {error.args[0]}") from None
    delays = [b - a for a, b in zip(times, times[1:])]
    if min(delays) <= 0:
        raise MeasurementError("tap crossings out of order")
    return delays


# size

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def subcircuits(*paths):
    """Instance lines of every subcircuit in the given SPICE files, by lower-case name."""
    found, current = {}, None
    for path in paths:
        for line in Path(path).read_text().splitlines():
            words = re.split(r"\s[$;]", " " + line)[0].split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                found[current].append(words)
    return found


def transistor_count(name, cells):
    """MOS devices in subcircuit `name`, expanded through its hierarchy (m and ng not counted)."""
    if name not in cells:
        raise MeasurementError(f"no subcircuit {name}")
    total = 0
    for words in cells[name]:
        names = [w.lower() for w in words[1:] if "=" not in w]
        if not names:
            raise MeasurementError(f"instance without a model: {' '.join(words)}")
        model = names[-1]
        if model in MOS_MODELS:
            total += 1
        elif model in cells:
            total += transistor_count(model, cells)
        elif model != "cparasitic":
            raise MeasurementError(f"unknown subcircuit {model}")
    return total


# runs

def sweep(corner, workdir, deltas, dither=0, name=None, tmax=None):
    """One transient over `deltas`. Returns counts, bubbles, signs and the log measures."""
    name = name or f"tdc_{corner}"
    workdir = Path(workdir)
    spice.prepare(workdir)
    data = workdir / "words.txt"
    if data.exists():
        data.unlink()
    log = spice.run(deck(corner, deltas, dither, tmax=tmax), workdir, name)
    data.rename(workdir / f"{name}.words")
    time, values = read_wrdata(workdir / f"{name}.words", TAPS + 1)
    vdd = spice.corner(corner)["vdd"]
    found = words(time, values, len(deltas), vdd)
    return {"counts": [f[0] for f in found], "bubbles": [f[1] for f in found],
            "signs": [f[2] for f in found], "measures": spice.measures(log)}


def fit_line(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasurementError("need at least two points of equal length")
    n = len(xs)
    mean_x, mean_y = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasurementError("all points at one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


DITHER_CODES = [0, 1, 2, 3, 4, 5, 6, 7]


def dither_shift(corner, workdir):
    """Delay added to up by each dither code (s), with ref leading fb by 0.3 ns."""
    deltas = [0.3e-9] * len(DITHER_CODES)
    result = sweep(corner, Path(workdir), deltas, dither=DITHER_CODES, name=f"tdc_dither_{corner}")
    try:
        rises = [result["measures"][f"up{k}"] - (FIRST + k * PERIOD) for k in range(1, len(deltas) + 1)]
    except KeyError as error:
        raise MeasurementError(f"no rising edge of up for {error.args[0]}") from None
    return [r - rises[0] for r in rises]


STEP_DELTAS = [0.153e-9, -0.301e-9, 0.457e-9, -0.604e-9, 0.752e-9, -0.903e-9]


def tdc_step(corner, workdir):
    """TDC step (s) at a corner from one short transistor run of six cycles, both signs.

    Points at 0 or 48 are left out of the fit, so it holds down to a step of about 19 ps.
    """
    result = sweep(corner, Path(workdir), STEP_DELTAS, name=f"tdc_step_{corner}")
    if check_sign(STEP_DELTAS, result["signs"]):
        raise MeasurementError(f"wrong sign in the step run at {corner}")
    step, _ = fit_step(STEP_DELTAS, result["counts"])
    return step


def characterise(corner, workdir):
    deltas = [-1e-9 + k * 0.1e-9 + 0.007e-9 for k in range(21)]
    result = sweep(corner, workdir, deltas)
    step, offset = fit_step(deltas, result["counts"])
    delays = stage_delays(result["measures"])
    figures = {
        "step_ps": step * 1e12,
        "offset_ps": offset * 1e12,
        "inl_steps": linearity(deltas, result["counts"], step, offset),
        "span_ps": TAPS * step * 1e12,
        "span_periods": TAPS * step / DCO_PERIOD,
        "sign_errors": check_sign(deltas, result["signs"], dead=step),
        "bubbles": sum(result["bubbles"]),
        "stage_min_ps": min(delays) * 1e12,
        "stage_max_ps": max(delays) * 1e12,
        "stage_mean_ps": sum(delays) / len(delays) * 1e12,
        "ipfd_ua": -result["measures"]["ipfd"] * 1e6,
        "itdc_ua": -result["measures"]["itdc"] * 1e6,
        "capture_pulse_ps": result["measures"]["capture_pulse"] * 1e12,
    }
    return figures, deltas, result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=["tt", "slow", "fast"])
    parser.add_argument("--workdir", default=str(ROOT / "runs" / "tdc"))
    parser.add_argument("--step-only", action="store_true")
    parser.add_argument("--dither", action="store_true", help="dither shift only")
    parser.add_argument("--count", action="store_true", help="transistor count only")
    args = parser.parse_args()
    if args.count:
        cells = subcircuits(spice.stdcells(), ROOT / "build/netlist/nbc_pfd.spice",
                            ROOT / "build/netlist/nbc_tdc.spice")
        for block in ("nbc_pfd", "nbc_tdc"):
            print(f"{block}.transistors = {transistor_count(block, cells)}")
        return
    for corner in args.corner or ["tt", "slow", "fast"]:
        workdir = Path(args.workdir) / corner
        if args.dither:
            shifts = dither_shift(corner, workdir)
            lsb, _ = fit_line(DITHER_CODES, shifts)
            worst = max(abs(s - lsb * c) for s, c in zip(shifts, DITHER_CODES))
            print(f"{corner}.dither_lsb_ps = {lsb * 1e12:.3f}")
            print(f"{corner}.dither_worst_error_ps = {worst * 1e12:.3f}")
            print(f"{corner}.dither_shifts_ps = " + " ".join(f"{s * 1e12:.2f}" for s in shifts))
            continue
        if args.step_only:
            print(f"{corner}.step_ps = {tdc_step(corner, workdir) * 1e12:.2f}")
            continue
        figures, deltas, result = characterise(corner, workdir)
        for key, value in figures.items():
            print(f"{corner}.{key} = {value:.4g}")
        for delta, count, sign in zip(deltas, result["counts"], result["signs"]):
            print(f"  delta {delta * 1e12:8.1f} ps  count {count:2d}  sign {sign}")


if __name__ == "__main__":
    main()
