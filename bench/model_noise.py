"""Ring phase noise and the bias lines' frequency noise at one corner, an estimate from sensitivities
and device noise.

ngspice's devices are silent in a transient, so the phase noise is built from two simulations.
Small charge kicks into the ring output at phases spread over the cycle give its impulse
sensitivity h(phase), the timing shift per coulomb, against a run without kicks. .noise with
every ring node held at its voltage at a point of the cycle gives the short-circuit noise
current into the output at that point. With T the period, the phase of the ring moves as
d(phi)/dt = (2 pi / T) h i(t), so for noise current of density S (A^2/Hz, one-sided):

    white:   S_phi(f) = (2 pi / T)^2 mean(h^2 S_white) / (2 pi f)^2
    flicker: S_phi(f) = (2 pi / T)^2 mean(h sqrt(S_flicker(f)))^2 / (2 pi f)^2

and L(f) = S_phi(f) / 2. The six ring nodes are alike, so the sum over them is six times the
output's share, and their noise is taken as uncorrelated.

The bias reaches the ring through two lines: the latch line (ib_latch, which the bias and the
fine DAC's sink both drive) and the input-tail line (ib_tail). Each line's frequency gain k (Hz/V)
comes from ring transients that move it both ways, the latch line by the fine code and the tail
line by a current injected into it. .noise with the ring held at one point of its cycle then gives
each line's voltage noise v(f) and, through a source that sums k v of both lines, their frequency
noise together, S_f(f) in Hz/sqrt(Hz). A source that reaches both lines is correlated in the sum,
and its sign follows from the gains. The ring's own node noise already holds what the lines inject
into the stages, so the two overlap and the sum reads high.
"""
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import model_dco  # noqa: E402
import model_soa  # noqa: E402
import spice  # noqa: E402

KICKS = 20
KICK_SPACING = 2
START_CYCLES = 6
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 5e-12
ISF_STEPS_PER_CYCLE = 100
BIAS_POINTS = 12
OFFSETS = [1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7]
WHITE_HZ = 1e9
BAND_LOW, BAND_HIGH = 1e5, 5e7
CODE_STEP = 8
# .noise needs an input source with an AC value; this one reaches nothing
NOISE_INPUT = "Vinput noise_input 0 DC 0 AC 1\nRinput noise_input 0 1k\n"
RING_NODES = 6
BIAS_LINES = {"latch": "ib_latch", "tail": "ib_tail"}
BIAS_OFFSETS = (1e5, 3e5, 1e6, 1e7)
BIAS_LOW, BIAS_HIGH = 1e4, 1e8
BIAS_PER_DECADE = 20
BIAS_SCALE = 1e9
# the DAC's own devices, whose share of the sum is printed as a path of its own
DAC_PREFIX = "xdco.xdac."
LEADING_DEVICES = 5
TAIL_STEP_A = 3e-6
# each move as (fine code offset, current into the input-tail line)
SENSE_MOVES = {"code_down": (-CODE_STEP, 0.0), "code_up": (CODE_STEP, 0.0),
               "tail_down": (0, -TAIL_STEP_A), "tail_up": (0, TAIL_STEP_A)}
SENSE_PAIRS = (("code_down", "code_up"), ("tail_down", "tail_up"))
SENSE_STEPS_PER_CYCLE = 50
# At slow the gains from cycles 10 to 20 after the kick came within 0.3 % of those from 40 to 55.
SENSE_SKIP_CYCLES = 10
SENSE_CYCLES = 10


class MeasurementError(ValueError):
    pass


# ring nodes from the netlist

def ring_nodes(text):
    """The six ring nets of nbc_dco (stage outputs), output stage first, as nbc_dco names them."""
    cells = model_soa.read_subcircuits(text)
    if "nbc_dco" not in cells or "nbc_dco_stage" not in cells:
        raise MeasurementError("no nbc_dco or nbc_dco_stage in the cells")
    ports = cells["nbc_dco_stage"][0]
    try:
        out_p, out_n = ports.index("outp"), ports.index("outn")
    except ValueError:
        raise MeasurementError("nbc_dco_stage has no outp and outn ports") from None
    nodes = []
    for words in cells["nbc_dco"][1]:
        names = [w.lower() for w in words[1:] if "=" not in w]
        if names and names[-1] == "nbc_dco_stage":
            nodes += [names[out_p], names[out_n]]
    if len(nodes) != RING_NODES or "outp" not in nodes:
        raise MeasurementError(f"expected three stages driving outp among them, found nets {nodes}")
    return nodes


def top_name(net):
    """A net of nbc_dco as the bench deck sees it: ports as themselves, others under xdco."""
    return net if net in ("outp", "outn") else f"xdco.{net}"


# decks

def isf_deck(corner, band, fine, frequency, stop, kicks, data, nodes):
    """The ring from a kick, with a charge kick into outp at each of the given times."""
    vdd, _ = model_dco.supplies(corner)
    step = 1 / (frequency * ISF_STEPS_PER_CYCLE)
    codes = "\n".join(f"V{name} {name} 0 {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items())
    current = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for at in kicks:
        points += [f"{at:.6e} 0", f"{at + 1e-13:.6e} {current:.4g}",
                   f"{at + KICK_WIDTH:.6e} {current:.4g}", f"{at + KICK_WIDTH + 1e-13:.6e} 0"]
    return f"""* ring impulse sensitivity, {corner}, band {band}, fine {fine}, {len(kicks)} kicks
{spice.header(corner)}
{spice.cells(['nbc_bias', 'nbc_dco'])}

Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
{codes}

{model_dco.ring_lines(False)}

* start kick, then the charge kicks
Ikick 0 outp PWL(0 0 10p 100u 30p 100u 40p 0)
Iisf 0 outp PWL({' '.join(points)})

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g}
let ring = v(outp)-v(outn)
wrdata {data} ring {' '.join(f'v({top_name(n)})' for n in nodes)}
.endc
.end
"""


def kick_times(edges, period):
    """Kick k lands k/KICKS of a cycle after a rising crossing, KICK_SPACING cycles after the last."""
    needed = START_CYCLES + KICK_SPACING * KICKS + 2
    if len(edges) < needed:
        raise MeasurementError(f"{len(edges)} ring cycles in the reference run, need {needed}")
    return [edges[START_CYCLES + k * KICK_SPACING] + (k / KICKS) * period for k in range(KICKS)]


def held_ring(corner, band, fine, holds):
    """Bias and DCO at one code with the ring's nodes held by the sources in holds (deck lines)."""
    vdd, _ = model_dco.supplies(corner)
    codes = "\n".join(f"V{name} {name} 0 DC {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items())
    return f"""{spice.header(corner)}
{spice.cells(['nbc_bias', 'nbc_dco'])}

Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
{codes}

{model_dco.ring_lines(False)}

* the ring held at a point of its cycle
{holds}"""


def noise_deck(corner, band, fine, bias_points, nodes, data, indices=None):
    """.noise with the six ring nodes held at each bias point in turn, of the current held at
    outp.

    The current held at outp is brought out as a voltage by a CCVS, so onoise reads A/sqrt(Hz).
    The default solver is kept, because KLU breaks .noise.
    """
    holds = "\n".join(f"Vhold{k} {top_name(n)} 0 DC 0" for k, n in enumerate(nodes))
    control = []
    for index, levels in zip(indices or range(len(bias_points)), bias_points):
        control += [f"alter Vhold{k} dc = {level:.6f}" for k, level in enumerate(levels)]
        control += [f"noise v(sense) Vinput dec 10 {BAND_LOW / 2:g} {WHITE_HZ * 2:g}",
                    "setplot noise1", f"wrdata {data}_{index}.txt onoise_spectrum", "destroy all"]
    return f"""* ring node noise at points of the cycle, {corner}, band {band}, fine {fine}
{held_ring(corner, band, fine, holds)}
* the output's current, sensed
Hsense sense 0 Vhold0 1
Rsense sense 0 1G
{NOISE_INPUT}
.control
{chr(10).join(control)}
.endc
.end
"""


def missing_points(workdir, data, indices):
    """The indices whose spectra a run did not write whole."""
    missing = []
    for index in indices:
        try:
            read_spectrum(Path(workdir) / f"{data}_{index}.txt")
        except (OSError, ValueError):
            missing.append(index)
    return missing


def held_levels(reference, nodes, cycle, fractions):
    """The ring nodes' voltages at the given fractions of one cycle (start, stop) of a run."""
    start, stop = cycle
    times = [start + p * (stop - start) for p in fractions]
    return [[float(np.interp(t, reference["time"], reference[top_name(n)])) for n in nodes] for t in times]


def held_noise(corner, band, fine, reference, nodes, cycle, workdir, data="node_noise"):
    """.noise of the ring held at BIAS_POINTS points of one cycle (start, stop of the reference
    run); returns the points as fractions of the cycle.

    Where ngspice finds no operating point for a held point, that point is run once more a
    quarter of the point spacing later in the cycle, in a deck of its own with a shunt at every
    node, each of model_dco.SHUNTS in turn while points are left without one, and the estimate
    then rests on the moved point. A point that fails with every shunt fails the estimate. At
    1 Gohm a shunt's noise current (4 fA/sqrt(Hz)) is over two orders below the ring's own.

    The first point runs alone. Where it finds no operating point, every point moves and runs with
    the shunts at once: at slow with the bias replica drawn in rppd 11 of the 12 points found none,
    and each such point costs ngspice about 45 CPU-seconds of gmin, source and transient stepping.
    Every point still without one after a shunt fails the estimate, as do all but the first
    failing in their own deck.
    """
    points = [(k + 0.5) / BIAS_POINTS for k in range(BIAS_POINTS)]

    def levels(fractions):
        return held_levels(reference, nodes, cycle, fractions)

    indices = list(range(BIAS_POINTS))
    for index in indices:
        (Path(workdir) / f"{data}_{index}.txt").unlink(missing_ok=True)
    missing = []
    for name, part in ((data, indices[:1]), (f"{data}_rest", indices[1:])):
        try:
            model_dco.run(noise_deck(corner, band, fine, levels([points[i] for i in part]), nodes, data, part),
                          workdir, name)
        except spice.SimulationError:
            failed = missing_points(workdir, data, part)
            if not failed or (len(part) > 1 and len(failed) == len(part)):
                raise
            if part == indices[:1]:
                missing = list(indices)
                break
            missing = failed
    if missing:
        for index in missing:
            points[index] += 0.25 / BIAS_POINTS
        print(f"# held ring without an operating point at point(s) {', '.join(map(str, missing))} of "
              f"{BIAS_POINTS}; moved a quarter spacing later", flush=True)
        for step, ohms in enumerate(model_dco.SHUNTS):
            name = f"{data}_moved" + (f"{step + 1}" if step else "")
            try:
                model_dco.run(model_dco.with_shunt(noise_deck(corner, band, fine, levels([points[i] for i in missing]),
                                                              nodes, data, missing), ohms), workdir, name)
            except spice.SimulationError:
                missing = missing_points(workdir, data, missing)
                if (not missing or len(missing) == BIAS_POINTS or ohms == model_dco.SHUNTS[-1]
                        or not model_dco.no_operating_point(workdir, name)):
                    raise
                continue
            print(f"# point(s) {', '.join(map(str, missing))} ran with a {ohms:g} ohm shunt at every node, "
                  f"run {Path(workdir) / name}.spice", flush=True)
            break
    missing = missing_points(workdir, data, indices)
    if missing:
        raise MeasurementError(f"no noise spectrum at point(s) {missing} in {workdir}")
    return points


def sensitivity_deck(corner, band, fine, frequency, stop, data):
    """The ring with each bias line moved both ways, one transient a move: the fine code by
    CODE_STEP codes either side (the latch line) and TAIL_STEP_A injected into and drawn from
    the input-tail line."""
    vdd, _ = model_dco.supplies(corner)
    step = 1 / (frequency * SENSE_STEPS_PER_CYCLE)
    codes = "\n".join(f"V{name} {name} 0 DC {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items())
    control = ["set wr_singlescale", "set wr_vecnames"]
    for name, (offset, current) in SENSE_MOVES.items():
        moved = model_dco.code_levels(band, fine + offset, vdd)
        control += [f"alter V{line} dc = {level:g}" for line, level in moved.items()]
        control += [f"alter Iinject dc = {current:g}",
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    "let ring = v(outp)-v(outn)",
                    f"wrdata {data}_{name}.txt ring " + " ".join(f"v({net})" for net in BIAS_LINES.values()),
                    "destroy all"]
    return f"""* ring frequency against the bias lines, {corner}, band {band}, fine {fine}
{spice.header(corner)}
{spice.cells(['nbc_bias', 'nbc_dco'])}

Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
{codes}

{model_dco.ring_lines(False)}

* start kick; current into the input-tail line
Ikick 0 outp PWL(0 0 10p 100u 30p 100u 40p 0)
Iinject 0 ib_tail DC 0

.options method=trap klu
.control
{chr(10).join(control)}
.endc
.end
"""


def bias_deck(corner, band, fine, levels, nodes, gains, data):
    """.noise of each bias line alone and of their frequency effect summed (gains in Hz/V), with
    the ring held at one point of its cycle (levels).

    The summing sources take the gains in GHz/V, so that their output stays near the circuit's
    own voltages. The sum's run lists every device's share.
    """
    holds = "\n".join(f"Vhold{k} {top_name(n)} 0 DC {level:.6f}" for k, (n, level) in enumerate(zip(nodes, levels)))
    sweep = f"dec {BIAS_PER_DECADE} {BIAS_LOW:g} {BIAS_HIGH:g}"
    control = []
    for name, net in BIAS_LINES.items():
        control += [f"noise v({net}) Vinput {sweep}", "setplot noise1",
                    f"wrdata {data}_{name}.txt onoise_spectrum", "destroy all"]
    control += ["set wr_singlescale", "set wr_vecnames",
                f"noise v(bias_sum) Vinput {sweep} 1", "setplot noise1",
                f"wrdata {data}_sum.txt all", "destroy all"]
    return f"""* bias lines' noise as frequency noise, {corner}, band {band}, fine {fine}
{held_ring(corner, band, fine, holds)}
{NOISE_INPUT}
* frequency effect of the two lines in GHz
Elatch bias_latch 0 {BIAS_LINES['latch']} 0 {gains['latch'] / BIAS_SCALE:.6g}
Etail bias_sum bias_latch {BIAS_LINES['tail']} 0 {gains['tail'] / BIAS_SCALE:.6g}
Rsum bias_sum 0 1G

.control
{chr(10).join(control)}
.endc
.end
"""


# analysis

def kick_shifts(times_ref, ref, times_kicked, kicked, kicks, period):
    """Timing shift (s, positive for later crossings) that each kick left, from matched crossings.

    The shift of kick k is the change of (kicked - reference) crossing time from the last
    crossing before it to the second crossing after it, so the slow drift common to both runs
    drops out. The first crossing after a kick late in the cycle comes before the ring has
    recovered its swing, and at slow it read up to a third short of the settled shift, where the
    second came within 2% of the third. The next kick must land after that second crossing.
    """
    edges_ref = np.array(dco.rising_crossings(list(times_ref), list(ref)))
    edges_kicked = np.array(dco.rising_crossings(list(times_kicked), list(kicked)))
    count = min(len(edges_ref), len(edges_kicked))
    if count < 4 or abs(len(edges_ref) - len(edges_kicked)) > 1:
        raise MeasurementError(f"{len(edges_ref)} and {len(edges_kicked)} crossings do not match")
    edges_ref, edges_kicked = edges_ref[:count], edges_kicked[:count]
    lag = edges_kicked - edges_ref
    if np.max(np.abs(lag)) > 0.25 * period:
        raise MeasurementError("the kicked run slipped by more than a quarter cycle")
    shifts, phases = [], []
    for k, at in enumerate(kicks):
        before = np.nonzero(edges_ref < at)[0]
        after = np.nonzero(edges_ref > at)[0]
        if not before.size or after.size < 2:
            raise MeasurementError(f"too few crossings around kick {k}")
        end = after[1]
        if k + 1 < len(kicks) and max(edges_ref[end], edges_kicked[end]) >= kicks[k + 1]:
            raise MeasurementError(f"kick {k + 1} lands before the second crossing after kick {k}")
        shifts.append(lag[end] - lag[before[-1]])
        phases.append(((at - edges_ref[before[-1]]) / period) % 1.0)
    return np.array(phases), np.array(shifts)


def periodic_interp(phases, values, at):
    """Values of a function of phase (0 to 1, periodic) at `at`, by linear interpolation."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(at, x, y)


def phase_noise(sensitivity, white, flicker, period, offsets, nodes=RING_NODES):
    """L(f) in dBc/Hz at the offsets.

    sensitivity: h (s/C) at each bias point; white: one-sided white current PSD (A^2/Hz) at
    each point; flicker: for each offset, the flicker PSD (A^2/Hz) at each point.
    """
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if h.size == 0 or h.shape != white.shape:
        raise MeasurementError("sensitivity and noise points differ")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(white)) and np.all(white >= 0)):
        raise MeasurementError("sensitivity or noise is not a finite, non-negative number")
    scale = (2 * math.pi / period) ** 2 * nodes
    found = []
    for f, density in zip(offsets, flicker):
        density = np.asarray(density, dtype=float)
        if density.shape != h.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
            raise MeasurementError(f"flicker noise at {f:g} Hz is not one finite value a point")
        rate = scale * (np.mean(h ** 2 * white) + np.mean(h * np.sqrt(density)) ** 2)
        if not rate > 0:
            raise MeasurementError(f"no phase noise at {f:g} Hz: no sensitivity or no noise")
        found.append(10 * math.log10(rate / (2 * math.pi * f) ** 2 / 2))
    return found


def read_spectrum(path):
    """Frequency and density from a wrdata file of onoise_spectrum."""
    try:
        frequency, density = dco.read_columns(path)
    except OSError as error:
        raise MeasurementError(f"no noise spectrum {path}: {error.strerror}") from None
    except dco.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    if any(f <= 0 for f in frequency) or any(not math.isfinite(d) or d < 0 for d in density):
        raise MeasurementError(f"{path}: bad frequency or density")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasurementError(f"{path}: the frequency does not rise")
    return np.array(frequency), np.array(density)


def vector_names(header):
    """Vector names of a wrdata header line. Some resistor noise sources have spaces in their
    names, so a word that starts no vector belongs to the name before it."""
    names = []
    for word in header.split():
        if word.startswith(("onoise_", "inoise_")) or word == "frequency" or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    return names


def device_of(vector):
    """The instance path of a device's noise total: onoise_n.xbias.xrfb.nr1 is xbias.xrfb."""
    parts = vector.removeprefix("onoise_").split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[0]


def read_contributions(path):
    """Frequency, output density and each device's density from a wrdata file of a noise run
    with its summary, written with wr_singlescale and wr_vecnames.

    A device's total is the vector whose name starts those of its sources. The totals' powers
    must add up to the output's.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no noise contributions {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = vector_names(lines[0])
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "frequency":
        raise MeasurementError(f"{path}: rows do not match the {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise MeasurementError(f"{path}: a value is not a finite, non-negative number")
    columns = dict(zip(names, data.T))
    if "onoise_spectrum" not in columns:
        raise MeasurementError(f"{path} has no onoise_spectrum")
    frequency, total = columns["frequency"], columns["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: the frequency does not rise")
    sources = [n for n in columns if n.startswith("onoise_") and n != "onoise_spectrum"]
    starts = [n for n in sources if any(other.startswith(n + "_") for other in sources)]
    totals = [n for n in starts if not any(n.startswith(other + "_") for other in starts)]
    power = {}
    for name in totals:
        device = device_of(name)
        power[device] = power.get(device, 0.0) + columns[name] ** 2
    added = sum(power.values()) if power else np.zeros(total.size)
    if not np.allclose(np.sqrt(added), total, rtol=0.01, atol=0.0):
        raise MeasurementError(f"{path}: the devices' noise does not add up to the output's")
    return frequency, total, {device: np.sqrt(value) for device, value in power.items()}


def line_move(table, skip=SENSE_SKIP_CYCLES, cycles=SENSE_CYCLES):
    """Ring frequency and each bias line's mean voltage over `cycles` cycles, `skip` cycles
    after the kick."""
    times = table["time"]
    edges = dco.rising_crossings(list(times), list(table["ring"]))
    if len(edges) < skip + cycles + 1:
        raise MeasurementError(f"{len(edges)} ring cycles, need {skip + cycles + 1}")
    start, stop = edges[skip], edges[skip + cycles]
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few time points in the measured cycles")
    volts = {}
    for name, net in BIAS_LINES.items():
        if net not in table:
            raise MeasurementError(f"no {net} in the ring run")
        volts[name] = float(np.trapezoid(table[net][inside], times[inside]) / (times[inside][-1] - times[inside][0]))
    return cycles / (stop - start), volts


def line_gains(moves):
    """Frequency gain (Hz/V) of each bias line from the runs that move them, each (frequency,
    line volts) by move name. The two pairs of moves give two equations in the two gains, so a
    move that also shifts the other line a little is allowed for."""
    lines = list(BIAS_LINES)
    rows, changes = [], []
    for low, high in SENSE_PAIRS:
        (f_low, v_low), (f_high, v_high) = moves[low], moves[high]
        rows.append([v_high[line] - v_low[line] for line in lines])
        changes.append(f_high - f_low)
    matrix = np.array(rows)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(changes)):
        raise MeasurementError("a line move or frequency is not a number")
    # each pair must move its own line, and mostly that one
    for k, line in enumerate(lines):
        if not abs(matrix[k, k]) > 10 * abs(matrix[k, 1 - k]):
            raise MeasurementError(f"the {SENSE_PAIRS[k][1]} run does not move mainly the {line} line")
    gains = np.linalg.solve(matrix, np.array(changes))
    if not all(math.isfinite(g) and g != 0 for g in gains):
        raise MeasurementError("a bias line does not move the ring")
    return dict(zip(lines, (float(g) for g in gains)))


def bias_spectra(lines, summed, gains, offsets=BIAS_OFFSETS):
    """Frequency noise (Hz/sqrt(Hz)) of each bias line alone, of both summed and of the DAC's
    devices within the sum, from the lines' runs (name to (frequency, V/sqrt(Hz))) and the sum's
    contributions (frequency, GHz/sqrt(Hz), devices).

    The sum must lie between the difference and the sum of the lines alone, or the gains and the
    summing sources disagree.
    """
    frequency, total, devices = summed
    paths = {}
    for name in BIAS_LINES:
        f, density = lines[name]
        if f.shape != frequency.shape or not np.allclose(f, frequency, rtol=1e-6):
            raise MeasurementError(f"the {name} line's run and the sum's differ in frequency")
        paths[name] = abs(gains[name]) * density
    together = total * BIAS_SCALE
    low = np.abs(paths["latch"] - paths["tail"])
    high = paths["latch"] + paths["tail"]
    if np.any(together < 0.99 * low) or np.any(together > 1.01 * high):
        raise MeasurementError("the summed frequency noise lies outside what the two lines allow")
    if frequency[0] > min(offsets) or frequency[-1] < max(offsets):
        raise MeasurementError("the noise runs do not cover the printed offsets")
    dac = [density for device, density in devices.items() if device.startswith(DAC_PREFIX)]
    if not dac:
        raise MeasurementError(f"no device under {DAC_PREFIX} in the sum's contributions")
    groups = {"dac": np.sqrt(sum(d ** 2 for d in dac)) * BIAS_SCALE}

    def leading(at):
        k = int(np.argmin(np.abs(np.log(frequency / at))))
        ranked = sorted(devices, key=lambda device: -devices[device][k])[:LEADING_DEVICES]
        return [(device, float(devices[device][k] * BIAS_SCALE)) for device in ranked]

    return {"offsets_hz": frequency.tolist(), "hz_per_rthz": together.tolist(),
            "paths": {name: density.tolist() for name, density in paths.items()},
            "groups": {name: density.tolist() for name, density in groups.items()}}, \
        {at: leading(at) for at in (offsets[0], offsets[2])}


def at_offsets(spectrum, offsets=BIAS_OFFSETS):
    """A spectrum (offsets_hz and densities) read at the offsets, by log-log interpolation."""
    frequency = np.log(np.asarray(spectrum["offsets_hz"], dtype=float))
    found = {}
    for name, density in [("sum", spectrum["hz_per_rthz"]), *spectrum["paths"].items(), *spectrum["groups"].items()]:
        found[name] = np.exp(np.interp(np.log(offsets), frequency, np.log(np.asarray(density, dtype=float)))).tolist()
    return found


# runs

def estimate(corner, band, workdir, frequency_hint=None):
    """The noise section of the model's parameters, at the band's centre code."""
    workdir = Path(workdir)
    spice.prepare(workdir)
    fine = model_dco.FINE_CENTRE
    nodes = ring_nodes(model_soa.cells_text())
    frequency = frequency_hint or model_dco.estimate(band, fine)

    # the run without kicks first; its crossings place the kicks at known phases
    stop = (START_CYCLES + KICK_SPACING * KICKS + 4) * 1.1 / frequency
    model_dco.run(isf_deck(corner, band, fine, frequency, stop, [], "isf_reference.txt", nodes),
                  workdir, "isf_reference")
    reference = model_soa.read_table(workdir / "isf_reference.txt")
    edges = np.array(dco.rising_crossings(list(reference["time"]), list(reference["ring"])))
    if len(edges) < START_CYCLES + 4:
        raise MeasurementError(f"the ring made {len(edges)} cycles in {workdir / 'isf_reference.spice'}")
    period = float(np.mean(np.diff(edges[START_CYCLES:])))
    kicks = kick_times(edges, period)
    model_dco.run(isf_deck(corner, band, fine, frequency, stop, kicks, "isf_kicked.txt", nodes),
                  workdir, "isf_kicked")
    kicked = model_soa.read_table(workdir / "isf_kicked.txt")
    phases, shifts = kick_shifts(reference["time"], reference["ring"], kicked["time"], kicked["ring"], kicks, period)
    sensitivity = shifts / KICK_CHARGE

    # bias points over the last whole cycle of the reference run
    points = held_noise(corner, band, fine, reference, nodes, (edges[-2], edges[-1]), workdir)
    white, flicker = [], [[] for _ in OFFSETS]
    for index in range(BIAS_POINTS):
        f, density = read_spectrum(workdir / f"node_noise_{index}.txt")
        psd = density ** 2
        floor = float(np.interp(WHITE_HZ, f, psd))
        white.append(floor)
        for j, offset in enumerate(OFFSETS):
            flicker[j].append(max(0.0, float(np.interp(offset, f, psd)) - floor))
    h_points = periodic_interp(phases, sensitivity, points)
    dbc = phase_noise(h_points, white, flicker, period, OFFSETS)

    # bias lines: their gains from the ring, then their noise with the ring held at the first point
    for name in SENSE_MOVES:
        (workdir / f"sense_{name}.txt").unlink(missing_ok=True)
    for name in (*BIAS_LINES, "sum"):
        (workdir / f"bias_{name}.txt").unlink(missing_ok=True)
    stop = (SENSE_SKIP_CYCLES + SENSE_CYCLES + 3) * 1.1 / frequency
    model_dco.run(sensitivity_deck(corner, band, fine, frequency, stop, "sense"), workdir, "sense")
    moves = {name: line_move(model_soa.read_table(workdir / f"sense_{name}.txt")) for name in SENSE_MOVES}
    gains = line_gains(moves)
    levels = held_levels(reference, nodes, (edges[-2], edges[-1]), points[:1])[0]
    model_dco.run(bias_deck(corner, band, fine, levels, nodes, gains, "bias"), workdir, "bias")
    lines = {name: read_spectrum(workdir / f"bias_{name}.txt") for name in BIAS_LINES}
    bias, leading = bias_spectra(lines, read_contributions(workdir / "bias_sum.txt"), gains)
    bias = {"band": band, "fine": fine, "dco_hz": 1 / period, "gains_hz_per_v": gains, **bias}

    gamma = (2 * math.pi / period) * sensitivity
    summary = {"period_s": period, "isf_phases": phases.tolist(), "isf_s_per_c": sensitivity.tolist(),
               "gamma_rms_per_c": float(np.sqrt(np.mean(gamma ** 2))), "gamma_dc_per_c": float(np.mean(gamma)),
               "white_a2_hz": white, "bias_point": points[0],
               "line_moves": {name: {"hz": hz, "volts": volts} for name, (hz, volts) in moves.items()},
               "fine_hz_per_code": (moves["code_up"][0] - moves["code_down"][0]) / (2 * CODE_STEP),
               "bias_offsets_hz": list(BIAS_OFFSETS), "bias_hz_per_rthz": at_offsets(bias),
               "leading_devices": {f"{at:g}": found for at, found in leading.items()}}
    return {"dco_dbc_hz": {"offsets_hz": OFFSETS, "dbc_hz": dbc}, "bias": bias,
            "reference_floor_dbc_hz": -150}, summary
