#!/usr/bin/env python3
"""PFD and TDC bench: step, span, transfer near zero, calibration read, dither race and supply current."""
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
SETTLED = 0.3
HELD = 0.98


class MeasurementError(ValueError):
    pass


# deck

NOMINAL_STEP = {"tt": 33e-12, "slow": 47.5e-12, "fast": 24e-12}
REF_EDGE = 200e-12


def _pwl(edges, vdd, edge=EDGE):
    """PWL text for a list of (rise time, fall time) pulses with `edge` transitions."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)


def _steps(name, node, changes, vdd, resistance="1k"):
    """A logic level from a source that switches at the given (time, bit) changes."""
    points = [(0.0, vdd * changes[0][1])]
    for time, bit in changes[1:]:
        points += [(time, points[-1][1]), (time + EDGE, vdd * bit)]
    text = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)
    return [f"V{name} {name}_source 0 PWL({text})", f"R{name} {name}_source {node} {resistance}"]


def cycle_start(k):
    return FIRST + k * PERIOD


def deck(corner, deltas, dither=0, cal=(), tap_hz=None, temp=None, trtol=1, raw=False):
    """Deck text: one reference cycle a delta, fb offset by delta (fb late for delta > 0).

    Cycle 0 has no edges and the PFD starts from its reset state, so cycle k + 1 carries
    deltas[k]. `cal` lists the measured cycles (counted from 1) with cal high. It is raised just
    after the rising reference edge, as the logic does, so the first of them mixes a normal and a
    calibration edge. `tap_hz` drives the I tap from a 50 ohm source through a kit buffer. With
    `raw` the words are written at the simulator's own time points instead of the 0.5 ns grid.
    """
    vdd = spice.corner(corner)["vdd"]
    cycles = [None] + list(deltas)
    ref_edges, fb_edges = [], []
    for k, delta in enumerate(cycles[1:], 1):
        start = cycle_start(k)
        ref_edges.append((start, start + PERIOD / 2))
        fb_edges.append((start + delta, start + delta + PERIOD / 2))
    stop = cycle_start(len(cycles))
    taps = " ".join(f"t{k}" for k in range(TAPS))
    codes = [dither] * len(cycles) if isinstance(dither, int) else [0] + list(dither)
    if len(codes) != len(cycles) or not all(0 <= c < 8 for c in codes):
        raise ValueError("one dither code from 0 to 7 for each delta")
    if any(not 1 <= k <= len(deltas) for k in cal):
        raise ValueError("calibration cycles must be measured cycles")
    if cal and not tap_hz:
        raise ValueError("calibration cycles need the I tap running")
    lines = [
        "* nbc_pfd and nbc_tdc bench",
        spice.header(corner, temp),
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
        "* the toggle's retiming clock gets its own buffer, so ref and fb see equal loads at the PFD",
        "Xretimebuffer ref_retime ref_in vdd_bench 0 sg13g2_buf_2",
        "* clock input of the logic on fb_clk",
        "XCfbclk fb_clk 0 cparasitic C=5f",
        "",
    ]
    if tap_hz:
        half = 0.5 / tap_hz
        lines += ["* I tap: 50 ohm source with 50 ps edges through a kit buffer, as the divider's tap",
                  f"Vtap tap_source 0 PULSE(0 {{vdd}} 1.3n {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
                  f"{(half - EDGE) * 1e12:.4f}p {2 * half * 1e12:.4f}p)",
                  "Rtap tap_source tap_in 50",
                  "Xtapbuffer tap_i tap_in vdd_bench 0 sg13g2_buf_2"]
    else:
        lines += ["Vtap tap_source 0 0", "Rtap tap_source tap_i 1k"]
    changes = [(0.0, 0)]
    for k in range(1, len(cycles)):
        changes.append((cycle_start(k) + 0.3e-9, 1 if k in cal else 0))
    lines += ["* cal from the logic, changed just after a rising reference edge"]
    lines += _steps("cal", "cal", changes, vdd)
    lines += ["* dither code, changed just after the falling reference edge before the cycle it applies to"]
    for bit in range(3):
        changes = [(0.0, (codes[0] >> bit) & 1)]
        for k in range(1, len(cycles)):
            changes.append((cycle_start(k) - PERIOD / 2 + 0.15e-9, (codes[k] >> bit) & 1))
        lines += _steps(f"dith{bit}", f"dith{bit}", changes, vdd)
    lines += [
        "",
        "Xpfd vdd_pfd 0 ref fb tap_i cal dith0 dith1 dith2 up dn fb_clk nbc_pfd",
        f"Xtdc vdd_tdc 0 ref_retime up dn {taps} sign toggle nbc_tdc",
        "",
        f".options method=trap klu trtol={trtol:g}",
        "* the PFD flops and their delayed reset have more than one stable state",
        ".ic v(up)=0 v(dn)=0 v(xpfd.reset_n)={vdd}",
        "",
        ".control",
        f"tran 0.5n {stop * 1e9:.3f}n",
    ]
    # every measurement sits in the control block; a .meas card would make batch mode run twice
    window = (cycle_start(1), stop)
    lines += [
        f"meas tran ipfd avg i(Vpfd) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
        f"meas tran itdc avg i(Vtdc) from={window[0] * 1e9:.3f}n to={window[1] * 1e9:.3f}n",
    ]
    half = vdd / 2
    # crossing times of the start edge at every tap in the first measured cycle
    for k in range(TAPS):
        lines.append(f"meas tran tap{k} when v(xtdc.s{k})={half:g} td={(cycle_start(1) - 1.2e-9) * 1e9:.3f}n cross=1")
    # port edges, and up and dn, in every cycle
    for k in range(1, len(cycles)):
        after = (cycle_start(k) - 1.5e-9) * 1e9
        for name, node in (("ref", "ref"), ("fb", "fb"), ("up", "up"), ("dn", "dn"), ("cap", "xtdc.capclk")):
            lines.append(f"meas tran {name}{k} when v({node})={half:g} td={after:.3f}n rise=1")
        # the first taps, for the capture margin near zero
        for tap in range(3):
            lines.append(f"meas tran pass{k}t{tap} when v(xtdc.s{tap})={half:g} td={after:.3f}n cross=1")
    for k in cal:
        after = cycle_start(k) * 1e9
        lines.append(f"meas tran cala{k} when v(xpfd.cal_a)={half:g} td={after:.3f}n rise=1")
        lines.append(f"meas tran calb{k} when v(xpfd.cal_b)={half:g} td={after:.3f}n rise=1")
        for edge in range(1, 6):
            lines.append(f"meas tran tap{k}x{edge} when v(tap_i)={half:g} td={after:.3f}n rise={edge}")
    # capture clock pulse in the first measured cycle
    after = (cycle_start(1) - 1.2e-9) * 1e9
    lines.append(f"meas tran capture_pulse trig v(xtdc.capclk) val={half:g} td={after:.3f}n rise=1 "
                 f"targ v(xtdc.capclk) val={half:g} td={after:.3f}n fall=1")
    vectors = " ".join(f"v(t{k})" for k in range(TAPS)) + " v(sign) v(toggle)"
    lines += [f"linearize {vectors}"] if not raw else []
    lines += [
        f"wrdata words.txt {vectors}",
        "rusage all",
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


def resolve(levels, vdd):
    """Logic values at vdd/2, as the logic's input register takes them, and how many levels lay
    between 20% and 80% of vdd. A capture flop that took its tap in the middle of the transition
    holds such a level until the next capture."""
    found, marginal = [], 0
    for level in levels:
        if not -0.1 * vdd <= level <= 1.1 * vdd:
            raise MeasurementError(f"level {level:.3f} V outside the supply at vdd {vdd} V")
        found.append(1 if level > vdd / 2 else 0)
        marginal += 0.2 * vdd < level < 0.8 * vdd
    return found, marginal


def last_change(time, values, start, stop, level, columns):
    """Time of the last crossing of `level` by any of the first `columns` columns within
    (start, stop], interpolated between points, or None where none crosses there."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasurementError("need at least two points with one row of values each")
    if not start < stop:
        raise MeasurementError("the window must end after it starts")
    if any(len(row) < columns for row in values):
        raise MeasurementError(f"a row has fewer than {columns} columns")
    last = None
    for i in range(1, len(time)):
        before, after = time[i - 1], time[i]
        if after <= before:
            raise MeasurementError(f"time does not rise at point {i}")
        if after <= start or before >= stop:
            continue
        for a, b in zip(values[i - 1][:columns], values[i][:columns]):
            if (a - level) * (b - level) < 0 or (b == level and a != level):
                at = before + (level - a) / (b - a) * (after - before)
                if start < at <= stop and (last is None or at > last):
                    last = at
    return last


def count_ones(word):
    """Count of ones of a thermometer word t0 first, and the number of bubbles in it."""
    if len(word) != TAPS:
        raise MeasurementError(f"word of {len(word)} bits, expected {TAPS}")
    count = sum(word)
    bubbles = sum(1 for k in range(count) if word[k] == 0)
    return count, bubbles


def words(time, values, cycles, vdd):
    """One dict a measured cycle: count, bubbles, sign and toggle read late in the cycle, whether
    the word (with its sign) read 2 ns before the falling reference edge was already the same, and
    the number of marginal levels (see resolve).
    """
    results = []
    for k in range(1, cycles + 1):
        early, _ = resolve(sample(time, values, cycle_start(k) + SETTLED * PERIOD), vdd)
        late, marginal = resolve(sample(time, values, cycle_start(k) + HELD * PERIOD), vdd)
        if len(late) != TAPS + 2:
            raise MeasurementError(f"{len(late)} columns, expected {TAPS + 2} (taps, sign, toggle)")
        count, bubbles = count_ones(late[:TAPS])
        results.append({"count": count, "bubbles": bubbles, "sign": late[TAPS], "toggle": late[TAPS + 1],
                        "settled": early[:TAPS + 1] == late[:TAPS + 1], "marginal": marginal})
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


def decoded(count, sign):
    """Decoded error e = s(n + 1/2) in steps, positive when the reference came first."""
    if sign not in (0, 1):
        raise MeasurementError(f"sign {sign!r} is not a bit")
    if not 0 <= count <= TAPS:
        raise MeasurementError(f"count {count} outside 0 to {TAPS}")
    return (count + 0.5) if sign else -(count + 0.5)


def transfer_offsets(phases, errors):
    """Offsets of a transfer taken in quarter steps, in steps.

    `phases` are the true phases and `errors` the decoded errors, both in steps. The offset of
    a window is the mean of (error - phase) over four neighbouring points. An ideal quantiser
    gives zero in every window, and one whose thresholds sit x steps late gives about -x.
    Returns the offsets of every window in order of phase, and the window nearest zero phase.
    """
    if len(phases) != len(errors):
        raise MeasurementError("phases and errors differ in length")
    if len(phases) < 4:
        raise MeasurementError("at least four points, one step, are needed")
    points = sorted(zip(phases, errors))
    for phase, error in points:
        if not (math.isfinite(phase) and math.isfinite(error)):
            raise MeasurementError("phase or error is not a number")
    spacing = [b[0] - a[0] for a, b in zip(points, points[1:])]
    if min(spacing) < 0.15 or max(spacing) > 0.35:
        raise MeasurementError(f"points are {min(spacing):.3f} to {max(spacing):.3f} steps apart, "
                               "expected quarter steps")
    windows = []
    for k in range(len(points) - 3):
        group = points[k:k + 4]
        centre = sum(phase for phase, _ in group) / 4
        windows.append((centre, sum(error - phase for phase, error in group) / 4))
    zero = min(windows, key=lambda window: abs(window[0]))
    return windows, zero


def wrong_signs(phases, errors, dead=0.5):
    """Points beyond `dead` steps from zero whose decoded error has the wrong sign."""
    if len(phases) != len(errors):
        raise MeasurementError("phases and errors differ in length")
    return sum(1 for phase, error in zip(phases, errors) if abs(phase) > dead and phase * error <= 0)


def toggle_misses(toggles):
    """Cycles whose toggle did not flip against the cycle before."""
    if len(toggles) < 2:
        raise MeasurementError("at least two toggles are needed")
    if any(t not in (0, 1) for t in toggles):
        raise MeasurementError("toggle is not a bit")
    return sum(1 for a, b in zip(toggles, toggles[1:]) if a == b)


def calibration_period(tap_rises, cal_a, cal_b):
    """The I period that one calibration read spans: the tap edges that set cal_a and cal_b.

    Each flop is set by the last rising tap edge before its own output rises, and the two
    edges must be neighbours.
    """
    rises = sorted(tap_rises)
    if not cal_a < cal_b:
        raise MeasurementError("cal_b rose before cal_a")

    def edge_before(time):
        earlier = [t for t in rises if t < time]
        if not earlier:
            raise MeasurementError("no tap edge before the calibration flop")
        return earlier[-1]

    first, second = edge_before(cal_a), edge_before(cal_b)
    if rises.index(second) != rises.index(first) + 1:
        raise MeasurementError("the calibration edges are not neighbouring tap edges")
    return second - first


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasurementError("no values")
    return max(values, key=abs)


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

def sweep(corner, workdir, deltas, dither=0, name=None, cal=(), tap_hz=None, temp=None, reuse=False, raw=False):
    """One transient over `deltas`. Returns the words of every cycle, the log measures and the
    run statistics. With `reuse`, a finished run of exactly the same deck is read again."""
    name = name or f"tdc_{corner}"
    workdir = Path(workdir)
    spice.prepare(workdir)
    text = deck(corner, deltas, dither, cal=cal, tap_hz=tap_hz, temp=temp, raw=raw)
    paths = [workdir / f"{name}.{ext}" for ext in ("spice", "log", "words")]
    if reuse and all(p.is_file() for p in paths) and paths[0].read_text() == text:
        log = paths[1].read_text(errors="replace")
    else:
        data = workdir / "words.txt"
        if data.exists():
            data.unlink()
        log = spice.run(text, workdir, name)
        data.rename(paths[2])
        # keep the CPU line that the runner adds, so that a reused run reports it too
        paths[1].write_text(log)
    time, values = read_wrdata(workdir / f"{name}.words", TAPS + 2)
    vdd = spice.corner(corner)["vdd"]
    found = words(time, values, len(deltas), vdd)
    result = {key: [f[key] for f in found] for key in ("count", "bubbles", "sign", "toggle", "settled", "marginal")}
    result = {"counts": result["count"], "bubbles": result["bubbles"], "signs": result["sign"],
              "toggles": result["toggle"], "settled": result["settled"], "marginal": result["marginal"]}
    result["measures"] = spice.measures(log)
    if "CPU time of the run" not in log:
        # a run made before the runner reported its CPU time; ngspice's own analysis time stands in
        match = re.search(r"^Total analysis time \(seconds\)\s*=\s*([0-9.]+)", log, re.MULTILINE)
        log += f"\nCPU time of the run (seconds) = {match.group(1) if match else 0}\n"
    result["statistics"] = spice.run_statistics(log)
    return result


def port_deltas(measures, cycles):
    """fb minus ref at the PFD ports (s) for measured cycles 1 to `cycles`."""
    try:
        return [measures[f"fb{k}"] - measures[f"ref{k}"] for k in range(1, cycles + 1)]
    except KeyError as error:
        raise MeasurementError(f"no port edge {error.args[0]}") from None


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
        rises = [result["measures"][f"up{k}"] - result["measures"][f"ref{k}"] for k in range(1, len(deltas) + 1)]
    except KeyError as error:
        raise MeasurementError(f"no rising edge of up for {error.args[0]}") from None
    return [r - rises[0] for r in rises]


STEP_DELTAS = [0.153e-9, -0.301e-9, 0.457e-9, -0.604e-9, 0.752e-9, -0.903e-9]
QUICK_DELTAS = [0.457e-9, -0.604e-9]


def chain_step(measures):
    """Mean stage delay (s) of the start edge along the 48 taps in the first measured cycle.

    Every tap is taken with the same aperture, so the count rises by one for each stage the
    edge passes, and this is the TDC step.
    """
    delays = stage_delays(measures)
    return sum(delays) / len(delays)


def check_counts(deltas, counts, step, tolerance=1.5):
    """Fails unless every count lies within `tolerance` of |delta| / step."""
    if len(deltas) != len(counts):
        raise MeasurementError("deltas and counts differ in length")
    for delta, count in zip(deltas, counts):
        if abs(count - abs(delta) / step) > tolerance:
            raise MeasurementError(f"count {count} at {delta * 1e12:.1f} ps is off a step of {step * 1e12:.2f} ps")


def tdc_step(corner, workdir, temp=None):
    """TDC step (s) at a corner from one short transistor run of two cycles, one of each sign.

    The step is the mean stage delay along the chain, and the two counts and signs must agree
    with it.
    """
    name = f"tdc_step_{corner}" + (f"_{temp:g}c" if temp is not None else "")
    result = sweep(corner, Path(workdir), QUICK_DELTAS, name=name, temp=temp)
    deltas = port_deltas(result["measures"], len(QUICK_DELTAS))
    if check_sign(deltas, result["signs"]):
        raise MeasurementError(f"wrong sign in the step run at {corner}")
    step = chain_step(result["measures"])
    check_counts(deltas, result["counts"], step)
    return step


def nominal_step(corner):
    """The design step of a corner, or of the corner that a crossing starts from."""
    base, _ = spice.CROSSINGS.get(corner, (corner, None))
    return NOMINAL_STEP[base]


def near_zero(corner, step=None):
    """Deltas at -3/8, -1/8, 1/8 and 3/8 of the step, the window around zero."""
    step = step or nominal_step(corner)
    return [f * step for f in (-0.375, -0.125, 0.125, 0.375)]


def characterise(corner, workdir):
    """Step, span, zero offset and the health of the word from one run of four cycles.

    The step is the mean stage delay, and the zero offset comes from the window of four points
    around zero (see transfer_offsets).
    """
    deltas = near_zero(corner)
    result = sweep(corner, workdir, deltas)
    actual = port_deltas(result["measures"], len(deltas))
    step = chain_step(result["measures"])
    phases = [d / step for d in actual]
    errors = [decoded(c, s) for c, s in zip(result["counts"], result["signs"])]
    _, (_, offset) = transfer_offsets(phases, errors)
    delays = stage_delays(result["measures"])
    figures = {
        "step_ps": step * 1e12,
        "span_ps": TAPS * step * 1e12,
        "span_periods": TAPS * step / DCO_PERIOD,
        "offset_steps": offset,
        "bubbles": sum(result["bubbles"]),
        "marginal_bits": sum(result["marginal"]),
        "unsettled_words": result["settled"].count(False),
        "toggle_misses": toggle_misses(result["toggles"]),
        "stage_min_ps": min(delays) * 1e12,
        "stage_max_ps": max(delays) * 1e12,
        "ipfd_ua": -result["measures"]["ipfd"] * 1e6,
        "itdc_ua": -result["measures"]["itdc"] * 1e6,
        "capture_pulse_ps": result["measures"]["capture_pulse"] * 1e12,
        "ms_per_step": result["statistics"]["ms_per_step"],
        "cpu_s": result["statistics"]["seconds"],
    }
    return figures, actual, result


TRANSFER_QUARTERS = [(k + 0.5) / 4 for k in range(-12, 12)]


def transfer(corner, workdir, step=None, reuse=False):
    """Decoded error over -3 to +3 steps in quarter steps, from one run.

    Six cycles across the chain come first and give the step that turns the port deltas into
    phases. Returns the figures and the points.
    """
    nominal = step or nominal_step(corner)
    deltas = STEP_DELTAS + [q * nominal for q in TRANSFER_QUARTERS]
    result = sweep(corner, workdir, deltas, name=f"tdc_transfer_{corner}", reuse=reuse)
    actual = port_deltas(result["measures"], len(deltas))
    wide = range(len(STEP_DELTAS))
    step, _ = fit_step([actual[k] for k in wide], [result["counts"][k] for k in wide])
    points = range(len(STEP_DELTAS), len(deltas))
    phases = [actual[k] / step for k in points]
    errors = [decoded(result["counts"][k], result["signs"][k]) for k in points]
    windows, zero = transfer_offsets(phases, errors)
    figures = {
        "step_ps": step * 1e12,
        "zero_offset_steps": zero[1],
        "worst_offset_steps": worst([offset for _, offset in windows]),
        "wrong_signs": wrong_signs(phases, errors),
        "marginal_bits": sum(result["marginal"]),
        "unsettled_words": result["settled"].count(False),
        "toggle_misses": toggle_misses(result["toggles"]),
        "ms_per_step": result["statistics"]["ms_per_step"],
        "cpu_s": result["statistics"]["seconds"],
    }
    return figures, list(zip(phases, errors)), windows


CAL_HZ = 1.4143e9
CAL_CYCLES = 7


def calibration(corner, workdir, tap_hz=CAL_HZ, reuse=False):
    """TDC reads in calibration mode against the I period taken from the tap waveform.

    One normal cycle gives the step (the mean stage delay), one cycle switches the path, then
    CAL_CYCLES reads follow. The tap runs about 1% above 1.4 GHz, so its phase against the
    reference moves by about a seventh of a period each cycle and the reads cover the period.
    """
    deltas = QUICK_DELTAS[:1] + [0.3e-9] * (CAL_CYCLES + 1)
    cal = list(range(2, len(deltas) + 1))
    name = f"tdc_cal_{corner}"
    result = sweep(corner, workdir, deltas, name=name, cal=cal, tap_hz=tap_hz, raw=True, reuse=reuse)
    measures = result["measures"]
    time, values = read_wrdata(Path(workdir) / f"{name}.words", TAPS + 2)
    half = spice.corner(corner)["vdd"] / 2
    step = chain_step(measures)
    check_counts(port_deltas(measures, 1), result["counts"][:1], step)
    reads = []
    for k in cal[1:]:
        try:
            rises = [measures[f"tap{k}x{edge}"] for edge in range(1, 6)]
            period = calibration_period(rises, measures[f"cala{k}"], measures[f"calb{k}"])
            interval = measures[f"dn{k}"] - measures[f"up{k}"]
            capture = measures[f"cap{k}"]
        except KeyError as error:
            raise MeasurementError(f"no calibration edge {error.args[0]} in cycle {k}") from None
        count, sign = result["counts"][k - 1], result["signs"][k - 1]
        # taps and sign against the falling edge of the reference source
        fall = cycle_start(k) + PERIOD / 2
        changed = last_change(time, values, cycle_start(k), fall, half, TAPS + 1)
        reads.append({"period_ps": period * 1e12, "pfd_interval_ps": interval * 1e12, "count": count,
                      "sign": sign, "error_steps": decoded(count, sign) - period / step,
                      "capture_margin_ns": (fall - capture) * 1e9,
                      "settle_margin_ns": (fall - changed) * 1e9 if changed is not None else math.nan,
                      "after_capture_ns": (changed - capture) * 1e9 if changed is not None else math.nan})
    # a read that leaves the word as it was shows no settling, so those that changed it give the
    # delay after the capture clock, and the latest capture clock the worst margin with it
    changed = [r for r in reads if not math.isnan(r["settle_margin_ns"])]
    if not changed:
        raise MeasurementError("no calibration read changed the word, so none shows its settling")
    after_capture = max(r["after_capture_ns"] for r in changed)
    figures = {
        "step_ps": step * 1e12,
        "i_period_ps": sum(r["period_ps"] for r in reads) / len(reads),
        "count_min": min(r["count"] for r in reads),
        "count_max": max(r["count"] for r in reads),
        "worst_read_error_steps": worst([r["error_steps"] for r in reads]),
        "worst_interval_error_ps": worst([r["pfd_interval_ps"] - r["period_ps"] for r in reads]),
        "capture_margin_ns": min(r["capture_margin_ns"] for r in reads),
        "settle_after_capture_ns": after_capture,
        "settle_margin_ns": min(r["settle_margin_ns"] for r in changed),
        "settle_margin_estimate_ns": min(r["capture_margin_ns"] for r in reads) - after_capture,
        "marginal_bits": sum(result["marginal"][1:]),
        "unsettled_words": result["settled"].count(False),
        "toggle_misses": toggle_misses(result["toggles"]),
        "cpu_s": result["statistics"]["seconds"],
    }
    return figures, reads


RACE_CYCLES = 8
RACE_FB = 0.3e-9


def race_deck(corner, cycles=RACE_CYCLES):
    """Receiver and PFD three times from one 50 ohm reference: dither code held at 0, held at 7,
    and toggled between 0 and 7 by a kit flip-flop on the falling edge of its own ref_clk."""
    vdd = spice.corner(corner)["vdd"]
    points = ["0 0"]
    for k in range(cycles + 1):
        rise = cycle_start(k)
        fall = rise + PERIOD / 2
        points += [f"{(rise - REF_EDGE / 2) * 1e12:.3f}p 0", f"{(rise + REF_EDGE / 2) * 1e12:.3f}p {vdd:g}",
                   f"{(fall - REF_EDGE / 2) * 1e12:.3f}p {vdd:g}", f"{(fall + REF_EDGE / 2) * 1e12:.3f}p 0"]
    fb_edges = [(cycle_start(k) + RACE_FB, cycle_start(k) + RACE_FB + PERIOD / 2) for k in range(cycles + 1)]
    lines = [
        "* dither code race: receiver and PFD with the code held and toggled",
        spice.header(corner),
        f".include {spice.stdcells()}",
        spice.cells(["nbc_refrx", "nbc_pfd"]),
        "",
        "Vdd vdd 0 {vdd}",
        "Vbench vdd_bench 0 {vdd}",
        "* reference pad from 50 ohm with 200 ps edges, one pad for the three receivers",
        f"Vref ref_source 0 PWL({' '.join(points)})",
        "Rref ref_source ref_pad 50",
        "Cpad ref_pad 0 1p",
        f"Vfb fb_source 0 PWL({_pwl(fb_edges, vdd)})",
        "Rfb fb_source fb_in 100",
        "Vtap tap_i 0 0",
        "Vcal cal 0 0",
        "Rlow low 0 1k",
        "Rhigh high vdd 1k",
    ]
    for copy, code in (("a", "low low low"), ("b", "high high high"), ("c", "code code code")):
        lines += [
            f"Xrx{copy} vdd 0 ref_pad ref_clk_{copy} nbc_refrx",
            f"XCclk{copy} ref_clk_{copy} 0 cparasitic C=20f $ clock input of the logic",
            f"Xclkn{copy} ref_clk_n{copy} ref_clk_{copy} vdd 0 sg13g2_inv_1 $ falling-edge clock of the dither register",
            f"Xfb{copy} fb_{copy} fb_in vdd_bench 0 sg13g2_buf_2",
            f"Xpfd{copy} vdd 0 ref_clk_{copy} fb_{copy} tap_i cal {code} up_{copy} dn_{copy} fb_clk_{copy} nbc_pfd",
        ]
    lines += [
        "* the logic's dither register: a kit flip-flop on the falling edge, toggling 0 and 7",
        "Xcode code code_n ref_clk_nc code_n vdd vdd 0 sg13g2_dfrbp_1",
        "Xcodea codea codea_n ref_clk_na codea_n vdd vdd 0 sg13g2_dfrbp_1 $ the same register load on each copy",
        "Xcodeb codeb codeb_n ref_clk_nb codeb_n vdd vdd 0 sg13g2_dfrbp_1",
        "XCcode code 0 cparasitic C=10f $ route to the dither cell",
        "",
        ".options method=trap klu trtol=1",
        ".control",
        f"tran 0.5n {cycle_start(cycles + 1) * 1e9:.3f}n",
    ]
    half = vdd / 2
    for k in range(1, cycles + 1):
        after = (cycle_start(k) - 1.0e-9) * 1e9
        for copy in "abc":
            lines.append(f"meas tran edge{copy}{k} when v(xpfd{copy}.refd)={half:g} td={after:.3f}n rise=1")
        lines.append(f"meas tran code{k} find v(code) when v(ref_clk_c)={half:g} td={after:.3f}n rise=1")
        lines.append(f"meas tran switch{k} when v(code)={half:g} td={after - 5:.3f}n cross=1")
        lines.append(f"meas tran fall{k} when v(ref_clk_c)={half:g} td={after - 5:.3f}n fall=1")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def race_errors(measures, cycles, vdd):
    """Shift of the dithered edge with the toggled code against the same code held (s), by cycle."""
    errors = []
    for k in range(1, cycles + 1):
        try:
            code = measures[f"code{k}"]
            edges = {copy: measures[f"edge{copy}{k}"] for copy in "abc"}
        except KeyError as error:
            raise MeasurementError(f"no edge {error.args[0]} in the race run") from None
        if code < 0.2 * vdd:
            errors.append(edges["c"] - edges["a"])
        elif code > 0.8 * vdd:
            errors.append(edges["c"] - edges["b"])
        else:
            raise MeasurementError(f"dither code at {code:.3f} V while the edge passes in cycle {k}")
    return errors


def dither_race(corner, workdir):
    workdir = Path(workdir)
    spice.prepare(workdir)
    log = spice.run(race_deck(corner), workdir, f"tdc_race_{corner}")
    measures = spice.measures(log)
    vdd = spice.corner(corner)["vdd"]
    errors = race_errors(measures, RACE_CYCLES, vdd)
    codes = [measures[f"code{k}"] > vdd / 2 for k in range(1, RACE_CYCLES + 1)]
    if toggle_misses([int(c) for c in codes]):
        raise MeasurementError("the dither code did not toggle every cycle")
    held = [measures[f"edgeb{k}"] - measures[f"edgea{k}"] for k in range(1, RACE_CYCLES + 1)]
    lag = [measures[f"switch{k}"] - measures[f"fall{k}"] for k in range(2, RACE_CYCLES + 1)]
    return {"worst_race_ps": worst(errors) * 1e12,
            "code7_shift_ps": sum(held) / len(held) * 1e12,
            "code_change_after_fall_ps": min(lag) * 1e12,
            "cpu_s": spice.run_statistics(log)["seconds"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=["tt", "slow", "fast", *spice.CROSSINGS])
    parser.add_argument("--workdir", default=str(ROOT / "runs" / "tdc"))
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--step-only", action="store_true")
    mode.add_argument("--dither", action="store_true", help="dither shift only")
    mode.add_argument("--transfer", action="store_true", help="decoded error over +-3 steps")
    mode.add_argument("--cal", action="store_true", help="calibration reads of the I period")
    mode.add_argument("--race", action="store_true", help="dither code toggled on the falling edge")
    mode.add_argument("--count", action="store_true", help="transistor count only")
    parser.add_argument("--reuse", action="store_true", help="read a finished transfer or calibration run of the same deck again")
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
            error = max(abs(s - lsb * c) for s, c in zip(shifts, DITHER_CODES))
            print(f"{corner}.dither_lsb_ps = {lsb * 1e12:.3f}")
            print(f"{corner}.dither_worst_error_ps = {error * 1e12:.3f}")
            print(f"{corner}.dither_shifts_ps = " + " ".join(f"{s * 1e12:.2f}" for s in shifts))
        elif args.step_only:
            print(f"{corner}.step_ps = {tdc_step(corner, workdir) * 1e12:.2f}")
        elif args.transfer:
            figures, points, windows = transfer(corner, workdir, reuse=args.reuse)
            for key, value in figures.items():
                print(f"{corner}.{key} = {value:.4g}")
            for phase, error in points:
                print(f"  phase {phase:7.3f}  decoded {error:6.1f}")
        elif args.cal:
            figures, reads = calibration(corner, workdir, reuse=args.reuse)
            for key, value in figures.items():
                print(f"{corner}.{key} = {value:.4g}")
            for read in reads:
                print("  " + "  ".join(f"{key} {value:.2f}" for key, value in read.items()))
        elif args.race:
            for key, value in dither_race(corner, workdir).items():
                print(f"{corner}.{key} = {value:.4g}")
        else:
            figures, deltas, result = characterise(corner, workdir)
            for key, value in figures.items():
                print(f"{corner}.{key} = {value:.4g}")
            for delta, count, sign in zip(deltas, result["counts"], result["signs"]):
                print(f"  delta {delta * 1e12:8.1f} ps  count {count:2d}  sign {sign}")


if __name__ == "__main__":
    main()
