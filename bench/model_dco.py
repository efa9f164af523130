"""DCO frequencies for the model bench: many code points in one ngspice run, and the tuning figures.

Each point is its own transient started from a kick, so no point inherits the slow settling of
the bias after a code step. The points of one deck run one after another in the control block,
which saves the parse and model load of a deck each.
"""
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import spice  # noqa: E402

BANDS = 32
FINE_MAX = 255
FINE_CENTRE = 128
DETAIL_TEMPS = (-40, 27, 105)
DETAIL_CODES = (0, FINE_CENTRE, FINE_MAX)
STEPS_PER_CYCLE = 50
# From the 1 mA kick the ring is within 0.15% of its settled period by its fourth cycle at tt
# and slow. After a 0.1 mA kick its third and fourth cycles were still 0.7% to 1.6% off.
SKIP_CYCLES = 3
MEASURED_CYCLES = 1
# Where the kick's own crossing is not seen, the first one comes about 0.65 of a period after it
# (slow, fine 255). The half cycle added to the run then keeps the last cycle 3.6 periods in,
# where it was 0.12% from settled at slow, against 0.23% at 2.6 periods. A ring 15% slower than
# its estimate still shows a whole cycle that starts SKIP_CYCLES - SKIP_TOLERANCE periods in.
RUN_CYCLES = 1.15 * (SKIP_CYCLES + MEASURED_CYCLES) + 0.5
SKIP_TOLERANCE = 0.4
# the estimate runs a few percent low, so the step is set for a ring 5% faster than it
ESTIMATE_HEADROOM = 1.05
LEAST_STEPS_PER_CYCLE = 45
RETRY_LENGTH = 2.0
COVERAGE_POINT = 3.0e9


class MeasurementError(ValueError):
    pass


# (run, CPU seconds of its ngspice process, accepted time steps) for every ngspice run of the bench
COSTS = []


def run_cpu(log):
    """CPU seconds of one run from the line that spice.run appends to its log."""
    found = re.findall(r"^CPU time of the run \(seconds\) = ([0-9.]+)\s*$", log, re.MULTILINE)
    if not found:
        raise MeasurementError("the run's log has no CPU time line")
    return float(found[-1])


def run(deck, workdir, name):
    """spice.run with the run's CPU time recorded in COSTS; returns the log."""
    if "rusage" not in deck:
        deck = re.sub(r"^\.endc", "rusage all\n.endc", deck, count=1, flags=re.MULTILINE)
    log = spice.run(deck, workdir, name)
    steps = sum(int(x) for x in re.findall(r"^Accepted timepoints\s*=\s*(\d+)", log, re.MULTILINE))
    COSTS.append((f"{Path(workdir) / name}.spice", run_cpu(log), steps))
    return log


# Newton misses some operating points at the slow corner, and more where the bias is off its
# design, and a shunt from every node to ground lets it converge. Where a run finds no operating
# point it runs again with each shunt in turn. 1 Gohm leaks 2 nA at 2 V and adds 4 fA/sqrt(Hz),
# orders below the ring's currents and noise; which of the three converges differs by deck.
SHUNTS = (1e9, 1e10, 1e12)


def no_operating_point(workdir, name):
    """True where the log of the run name in workdir says ngspice found no operating point."""
    path = Path(workdir) / f"{name}.log"
    text = path.read_text(errors="replace") if path.is_file() else ""
    return bool(re.search(r"operating point could not be simulated|Transient op failed", text))


def with_shunt(deck, ohms):
    """The deck with rshunt=ohms on its first .options line, or on a new one before .control."""
    if re.search(r"rshunt", deck):
        raise ValueError("the deck has a shunt already")
    deck, count = re.subn(r"^(\.options .*)$", rf"\1 rshunt={ohms:g}", deck, count=1, flags=re.MULTILINE)
    if count == 0:
        deck, count = re.subn(r"^\.control$", f".options rshunt={ohms:g}\n.control", deck, count=1,
                              flags=re.MULTILINE)
    if count == 0:
        raise ValueError("the deck has neither an .options line nor a control block")
    return deck


def run_shunted(deck, workdir, name, shunts=None):
    """run, and where ngspice finds no operating point, the deck again as NAME_shunt with each of
    SHUNTS in turn until one runs; returns the log, the name of the run that gave it and its shunt
    in ohms (None without one).

    Where shunts are given the deck runs with each of them in turn at once, without a first run
    that has none.
    """
    if shunts is None:
        try:
            return run(deck, workdir, name), name, None
        except spice.SimulationError:
            if not no_operating_point(workdir, name):
                raise
        shunts = SHUNTS
    for ohms in shunts:
        again = f"{name}_shunt"
        try:
            log = run(with_shunt(deck, ohms), workdir, again)
        except spice.SimulationError:
            if ohms == shunts[-1] or not no_operating_point(workdir, again):
                raise
            continue
        print(f"# {Path(workdir) / name}.spice found no operating point; it ran with a {ohms:g} ohm shunt "
              f"at every node, run {Path(workdir) / again}.spice", flush=True)
        return log, again, ohms
    raise AssertionError("unreachable")


# supplies and codes

def supplies(corner):
    """(vdd, vcc) in volts: signoff's values at its own corner, else the locked corner's."""
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ.get("SIGNOFF_VCC", spice.corner(corner)["vcc"]))
        return vdd, vcc
    found = spice.corner(corner)
    return float(found["vdd"]), float(found["vcc"])


def code_levels(band, fine, vdd):
    """Voltage of every code line for one point."""
    if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
        raise ValueError(f"band {band} or fine {fine} out of range")
    levels = {f"band{k}": vdd if band >> k & 1 else 0.0 for k in range(5)}
    levels.update({f"fine{k}": vdd if fine >> k & 1 else 0.0 for k in range(8)})
    return levels


# deck

def ring_lines(divider):
    bands = " ".join(f"band{k}" for k in range(5))
    fines = " ".join(f"fine{k}" for k in range(8))
    return f"""Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
Xdco vcc vdd 0 ib_tail ib_latch ib_fine {bands} {fines} outp outn nbc_dco
{dco.load_lines(divider)}"""


def time_step(estimate):
    """Time step for a ring of the estimated frequency: STEPS_PER_CYCLE a cycle at 5% above it."""
    return 1 / (STEPS_PER_CYCLE * ESTIMATE_HEADROOM * estimate)


def points_deck(corner, points, temp=None, divider=False, name="points", length=1.0):
    """One deck that runs a transient for each (band, fine, frequency estimate) in turn,
    `length` times RUN_CYCLES estimated cycles long.

    Point i writes the differential ring output to NAME_point{i}.txt.
    """
    if not points:
        raise ValueError("no points")
    vdd, _ = supplies(corner)
    control = []
    for index, (band, fine, estimate) in enumerate(points):
        for line, level in code_levels(band, fine, vdd).items():
            control.append(f"alter V{line} dc = {level:g}")
        period = 1 / estimate
        step = time_step(estimate)
        control += [f"tran {step:.4g} {length * RUN_CYCLES * period:.4g} 0 {step:.4g}",
                    f"wrdata {name}_point{index}.txt v(outp)-v(outn)",
                    "destroy all"]
    sources = "\n".join(f"V{line} {line} 0 DC 0" for line in code_levels(0, 0, vdd))
    blocks = ["nbc_bias", "nbc_dco", "nbc_div4"] if divider else ["nbc_bias", "nbc_dco"]
    return f"""* DCO points {name}, {corner}{'' if temp is None else f', {temp} C'}
{spice.header(corner, temp)}
{spice.cells(blocks)}

* supplies
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}

* codes, set for each point below
{sources}

{ring_lines(divider)}

* a 20 fC kick, near a whole swing, breaks the symmetric start
Ikick 0 outp PWL(0 0 10p 1m 30p 1m 40p 0)

.options method=trap klu
.control
{chr(10).join(control)}
.endc
.end
"""


def point_frequency(times, values, skip=SKIP_CYCLES, cycles=MEASURED_CYCLES):
    """Frequency from the last `cycles` whole cycles, which must start at least `skip` of those
    periods after the kick.

    The rising crossing of the kick itself is seen only where the ring sat a little below zero,
    so the skip is counted in time rather than in crossings.
    """
    swing = max(values) - min(values) if values else 0.0
    if not swing >= dco.MIN_SWING:
        raise MeasurementError(f"swing {swing:.3g} V, the ring does not oscillate")
    edges = dco.rising_crossings(times, values)
    if len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} rising crossings, need {cycles + 1}")
    period = (edges[-1] - edges[-1 - cycles]) / cycles
    if not period > 0:
        raise MeasurementError("crossings out of order")
    if edges[-1 - cycles] - times[0] < (skip - SKIP_TOLERANCE) * period:
        raise MeasurementError(f"too few rising crossings: the last {cycles} cycles start "
                               f"{(edges[-1 - cycles] - times[0]) / period:.2f} periods after the kick, need {skip}")
    return 1 / period


def run_points(corner, points, workdir, name, temp=None, divider=False):
    """Frequencies in Hz for the (band, fine, estimate) points, and the paths of the decks.

    A point whose ring started late or ran slow shows too few cycles, and one that ran much
    faster than its estimate too few steps a cycle; those points run once more in a second
    deck, longer and with the step set from the frequency the first run found. Where the first
    deck found its operating point only with a shunt, the second starts from that shunt.
    """
    workdir = Path(workdir)
    found, decks = {}, []
    retry = list(range(len(points)))
    shunts = None
    for attempt, length in enumerate((1.0, RETRY_LENGTH)):
        deck_name = name if attempt == 0 else f"{name}_again"
        subset = [points[k] for k in retry]
        results, ohms = run_deck(corner, subset, workdir, deck_name, temp, divider, length, shunts)
        if ohms is not None:
            shunts = SHUNTS[SHUNTS.index(ohms):]
        decks.append(str(workdir / f"{deck_name}.spice"))
        failed = []
        for k, (frequency, problem) in zip(retry, results):
            if problem is None:
                found[k] = frequency
            elif attempt == 0 and problem[0] == "retry":
                band, fine, estimate = points[k]
                points[k] = (band, fine, frequency or estimate)
                failed.append(k)
            else:
                raise MeasurementError(problem[1])
        if not failed:
            break
        retry = failed
    return [found[k] for k in range(len(points))], ", ".join(decks)


def run_deck(corner, points, workdir, name, temp, divider, length, shunts=None):
    """One deck of points: (frequency or None, None or (kind, reason)) for each point, and the
    shunt that the run took (None without one). shunts as for run_shunted."""
    spice.prepare(workdir)
    for old in workdir.glob(f"{name}_point*.txt"):
        old.unlink()
    _, ran, ohms = run_shunted(points_deck(corner, points, temp, divider, name, length), workdir, name, shunts)
    results = []
    for index, (band, fine, estimate) in enumerate(points):
        where = f"band {band} fine {fine} in {workdir / ran}.spice"
        path = workdir / f"{name}_point{index}.txt"
        if not path.is_file():
            raise MeasurementError(f"{path} missing; the run of {where} wrote nothing")
        times, values = dco.read_columns(path)
        try:
            frequency = point_frequency(times, values)
        except MeasurementError as error:
            kind = "retry" if "crossings" in str(error) else "fail"
            results.append((None, (kind, f"{where}: {error}")))
            continue
        except dco.MeasurementError as error:
            results.append((None, ("fail", f"{where}: {error}")))
            continue
        steps = 1 / (frequency * time_step(estimate))
        if steps < LEAST_STEPS_PER_CYCLE:
            results.append((frequency, ("retry", f"{where}: {frequency / 1e9:.3f} GHz against the estimate "
                                                 f"{estimate / 1e9:.3f} GHz gave {steps:.0f} steps a cycle")))
            continue
        results.append((frequency, None))
        path.rename(workdir / f"{name}_b{band}_f{fine}.txt")
    return results, ohms


# The rough tuning curve of dco.py is drawn at the typical corner. One long run at the middle
# of the range scales it to the corner, so every short run gets its length and step right.
CALIBRATION_POINT = (16, FINE_CENTRE)
CALIBRATION_LENGTH = 3.0
_scale = [1.0]


def estimate(band, fine):
    """Frequency estimate (Hz) at the corner, after calibrate()."""
    return dco.estimate(band, fine) * _scale[0]


def calibrate(corner, workdir, temp=None):
    """Scale the estimate to the ring's frequency at CALIBRATION_POINT; returns the scale."""
    band, fine = CALIBRATION_POINT
    guess = dco.estimate(band, fine)
    results, _ = run_deck(corner, [(band, fine, guess)], Path(workdir), "calibration", temp, False,
                          CALIBRATION_LENGTH)
    frequency, problem = results[0]
    if frequency is None:
        raise MeasurementError(problem[1])
    _scale[0] = frequency / guess
    return _scale[0]


# tuning figures

def check_edges(edges):
    """edges[b] = (f at fine 0, f at fine 255) in Hz for every band; raises on bad input."""
    if len(edges) != BANDS:
        raise MeasurementError(f"{len(edges)} bands, expected {BANDS}")
    for band, pair in enumerate(edges):
        if len(pair) != 2:
            raise MeasurementError(f"band {band}: {pair!r} is not a pair")
        low, high = pair
        for value in pair:
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise MeasurementError(f"band {band}: frequency {value!r} is not a positive number")
        if not high > low:
            raise MeasurementError(f"band {band}: fine 255 ({high:.4g} Hz) is not above fine 0 ({low:.4g} Hz)")


def coverage(edges, point=COVERAGE_POINT):
    """Ends (Hz) of the contiguous piece of the union of band ranges that contains `point`, or of
    the piece nearest to it where none does (a ring too fast or too slow at the corner)."""
    check_edges(edges)
    pieces = []
    for low, high in sorted(edges):
        if pieces and low <= pieces[-1][1]:
            pieces[-1][1] = max(pieces[-1][1], high)
        else:
            pieces.append([low, high])
    for low, high in pieces:
        if low <= point <= high:
            return low, high
    low, high = min(pieces, key=lambda piece: min(abs(math.log(point / end)) for end in piece))
    return low, high


def least_overlap(edges):
    """Least overlap of adjacent bands in percent of the narrower fine range, and its band pair.

    A gap between two bands reads as a negative overlap.
    """
    check_edges(edges)
    worst = None
    for band in range(BANDS - 1):
        (low_a, high_a), (low_b, high_b) = edges[band], edges[band + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        percent = 100 * shared / narrower
        if worst is None or percent < worst[0]:
            worst = (percent, band, band + 1)
    return worst


def band_for(target, edges):
    """The band a lock at `target` uses: of the bands whose fine range holds it, the one
    whose range centre lies nearest."""
    band, holds = nearest_band(target, edges)
    if not holds:
        raise MeasurementError(f"no band holds {target / 1e9:.3f} GHz within its fine range")
    return band


def nearest_band(target, edges):
    """(band, holds): the band of band_for where one holds `target`, else the band with the fine
    range end nearest to it."""
    check_edges(edges)
    holding = [(abs(math.log(target / math.sqrt(low * high))), band)
               for band, (low, high) in enumerate(edges) if low <= target <= high]
    if holding:
        return min(holding)[1], True
    nearest = min((min(abs(math.log(target / low)), abs(math.log(target / high))), band)
                  for band, (low, high) in enumerate(edges))
    return nearest[1], False


def reach_spare(entry, target, temp):
    """Spare in percent of a band's fine range toward a target that it does not hold at `temp`.

    Centred at code 128, the code must move the DCO to the target, while code 0 or 255 reaches
    only to the band's end, so the figure is negative: reach / |needed move| - 1.
    """
    try:
        row = entry["hz"][list(entry["temps_c"]).index(temp)]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"band {entry.get('band') if isinstance(entry, dict) else entry!r}: "
                               f"no row at {temp:g} C") from None
    if len(row) != len(DETAIL_CODES) or not all(
            isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in row):
        raise MeasurementError(f"band {entry['band']}: bad row {row!r}")
    centre = row[1]
    needed = target - centre
    if needed == 0:
        raise MeasurementError(f"band {entry['band']} is centred on {target / 1e9:.3f} GHz")
    direction = 1 if needed > 0 else -1
    reach = max(0.0, max(direction * (f - centre) for f in (row[0], row[2])))
    return 100 * (reach / abs(needed) - 1)


def fine_spare(detail):
    """Worst fine range to spare over the temperature drift of a centred lock, in percent.

    The loop locks at code 128 at a temperature T0, so the target is f(128, T0). At any other
    temperature T1 the code must move the DCO by f(128, T0) - f(128, T1). The reach toward that
    direction at T1 is the largest move from f(128, T1) that code 0 or code 255 gives that way.
    spare = reach / |needed move| - 1, in percent, and the worst over every (T0, T1) pair and
    every band given is returned with the case that sets it.

    detail: list of {"band": b, "temps_c": [...], "codes": [0, 128, 255],
                     "hz": [[f at each code] for each temperature]}
    """
    if not detail:
        raise MeasurementError("no bands for the fine spare")
    worst = None
    for entry in detail:
        try:
            band, temps, codes, table = entry["band"], entry["temps_c"], entry["codes"], entry["hz"]
        except (KeyError, TypeError) as error:
            raise MeasurementError(f"detail entry {entry!r} lacks {error}") from None
        if list(codes) != list(DETAIL_CODES):
            raise MeasurementError(f"band {band}: codes {codes}, expected {list(DETAIL_CODES)}")
        if len(temps) < 2 or len(table) != len(temps):
            raise MeasurementError(f"band {band}: {len(table)} rows for {len(temps)} temperatures")
        for row in table:
            if len(row) != len(DETAIL_CODES) or not all(
                    isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in row):
                raise MeasurementError(f"band {band}: bad row {row!r}")
        centre = {t: row[1] for t, row in zip(temps, table)}
        ends = {t: (row[0], row[2]) for t, row in zip(temps, table)}
        for t0 in temps:
            for t1 in temps:
                if t1 == t0:
                    continue
                needed = centre[t0] - centre[t1]
                if needed == 0:
                    continue
                direction = 1 if needed > 0 else -1
                reach = max(0.0, max(direction * (f - centre[t1]) for f in ends[t1]))
                spare = 100 * (reach / abs(needed) - 1)
                if worst is None or spare < worst[0]:
                    worst = (spare, band, t0, t1)
    if worst is None:
        raise MeasurementError("no temperature pair with a drift to cover")
    return worst
