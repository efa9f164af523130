"""Ring phase noise and code noise at one corner, an estimate from sensitivities and device noise.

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

The fine code noise is the noise of the latch bias line (ib_latch, which the DAC and the bias
both drive) over 100 kHz to 50 MHz with the ring held at every fourth of those points, its power
averaged over them, divided by that line's move for one code. The ring's own node noise already
holds what this line injects into the stages, so the two overlap and the sum reads high.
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
# The held ring barely reaches the latch line: at slow its noise power was the same at all 12
# points to 4 parts in a million (runs/model/slow_before), so every fourth point serves.
LATCH_EVERY = 4
OFFSETS = [1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2e7, 5e7]
WHITE_HZ = 1e9
BAND_LOW, BAND_HIGH = 1e5, 5e7
PATH_OFFSETS = (1e5, 3e5, 1e6)
CODE_STEP = 8
# .noise needs an input source with an AC value; this one reaches nothing
NOISE_INPUT = "Vinput noise_input 0 DC 0 AC 1\nRinput noise_input 0 1k\n"
RING_NODES = 6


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


def noise_deck(corner, band, fine, bias_points, nodes, data, indices=None):
    """.noise with the six ring nodes held at each bias point in turn, of the current held at
    outp, and at every LATCH_EVERY-th point of the latch bias line.

    The current held at outp is brought out as a voltage by a CCVS, so onoise reads A/sqrt(Hz).
    Holding the ring keeps its balanced operating point, where the stages would amplify, out of
    the latch line's noise.
    The default solver is kept, because KLU breaks .noise.
    """
    vdd, _ = model_dco.supplies(corner)
    codes = "\n".join(f"V{name} {name} 0 DC {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items())
    holds = "\n".join(f"Vhold{k} {top_name(n)} 0 DC 0" for k, n in enumerate(nodes))
    control = []
    for index, levels in zip(indices or range(len(bias_points)), bias_points):
        control += [f"alter Vhold{k} dc = {level:.6f}" for k, level in enumerate(levels)]
        control += [f"noise v(sense) Vinput dec 10 {BAND_LOW / 2:g} {WHITE_HZ * 2:g}",
                    "setplot noise1", f"wrdata {data}_{index}.txt onoise_spectrum", "destroy all"]
        if index % LATCH_EVERY == 0:
            control += [f"noise v(ib_latch) Vinput dec 20 {BAND_LOW / 2:g} {BAND_HIGH * 2:g}",
                        "setplot noise1", f"wrdata {data}_latch_{index}.txt onoise_spectrum", "destroy all"]
    return f"""* ring node noise at points of the cycle, {corner}, band {band}, fine {fine}
{spice.header(corner)}
{spice.cells(['nbc_bias', 'nbc_dco'])}

Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
{codes}

{model_dco.ring_lines(False)}

* the ring held at a point of its cycle; the output's current is sensed
{holds}
Hsense sense 0 Vhold0 1
Rsense sense 0 1G
{NOISE_INPUT}
.control
{chr(10).join(control)}
.endc
.end
"""


def missing_points(workdir, data, indices):
    """The indices whose spectra (and latch spectra, every LATCH_EVERY-th) a run did not write whole."""
    missing = []
    for index in indices:
        names = [f"{data}_{index}.txt"] + ([f"{data}_latch_{index}.txt"] if index % LATCH_EVERY == 0 else [])
        try:
            for name in names:
                read_spectrum(Path(workdir) / name)
        except (OSError, ValueError):
            missing.append(index)
    return missing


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
    start, stop = cycle
    points = [(k + 0.5) / BIAS_POINTS for k in range(BIAS_POINTS)]

    def levels(fractions):
        times = [start + p * (stop - start) for p in fractions]
        return [[float(np.interp(t, reference["time"], reference[top_name(n)])) for n in nodes] for t in times]

    indices = list(range(BIAS_POINTS))
    for index in indices:
        for name in (f"{data}_{index}.txt", f"{data}_latch_{index}.txt"):
            (Path(workdir) / name).unlink(missing_ok=True)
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


def latch_deck(corner, band, fine):
    """The latch bias line's move for CODE_STEP codes."""
    vdd, _ = model_dco.supplies(corner)
    codes = "\n".join(f"V{name} {name} 0 DC {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items())
    moved = model_dco.code_levels(band, fine + CODE_STEP, vdd)
    alters = "\n".join(f"alter V{name} dc = {level:g}" for name, level in moved.items())
    return f"""* latch bias line against the fine code, {corner}, band {band}, fine {fine}
{spice.header(corner)}
{spice.cells(['nbc_bias', 'nbc_dco'])}

Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
{codes}

{model_dco.ring_lines(False)}
{NOISE_INPUT}
.control
op
let latch_at_code = v(ib_latch)
print latch_at_code
{alters}
op
let latch_moved = v(ib_latch)
print latch_moved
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
    frequency, density = dco.read_columns(path)
    if any(f <= 0 for f in frequency) or any(not math.isfinite(d) or d < 0 for d in density):
        raise MeasurementError(f"{path}: bad frequency or density")
    return np.array(frequency), np.array(density)


def rms_in_band(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """RMS of a density (unit/sqrt(Hz)) integrated from low to high."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 3 or frequency[0] > low or frequency[-1] < high:
        raise MeasurementError("the noise run does not cover the band with enough points")
    f = np.concatenate([[low], frequency[inside], [high]])
    d = np.interp(f, frequency, density)
    return float(math.sqrt(np.trapezoid(d ** 2, f)))


def frequency_noise(frequency, density, volts_per_code, hz_per_code, offsets=PATH_OFFSETS):
    """Frequency noise (Hz/sqrt(Hz)) that a bias line's voltage density puts on the DCO at each
    offset, through its move per code and the fine gain."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if not volts_per_code > 0 or not hz_per_code > 0:
        raise MeasurementError("the line's move and the fine gain must be positive")
    if frequency.size < 2 or min(offsets) < frequency[0] or max(offsets) > frequency[-1]:
        raise MeasurementError("the noise run does not cover the offsets")
    return [float(np.interp(f, frequency, density)) / volts_per_code * hz_per_code for f in offsets]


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

    log = model_dco.run(latch_deck(corner, band, fine), workdir, "latch_step")
    figures = spice.measures(log)
    try:
        at_code, moved = figures["latch_at_code"], figures["latch_moved"]
    except KeyError as error:
        raise MeasurementError(f"no {error.args[0]} in {workdir / 'latch_step.log'}") from None
    per_code = abs(moved - at_code) / CODE_STEP
    if not per_code > 0:
        raise MeasurementError("the latch bias line does not move with the fine code")
    # the line's noise power averaged over the cycle
    powers, spectra = [], []
    for index in range(0, BIAS_POINTS, LATCH_EVERY):
        f, density = read_spectrum(workdir / f"node_noise_latch_{index}.txt")
        powers.append(rms_in_band(f, density) ** 2)
        spectra.append(np.interp(PATH_OFFSETS, f, density))
    codes_rms = math.sqrt(sum(powers) / len(powers)) / per_code
    latch_density = np.sqrt(np.mean(np.square(spectra), axis=0))

    gamma = (2 * math.pi / period) * sensitivity
    summary = {"period_s": period, "isf_phases": phases.tolist(), "isf_s_per_c": sensitivity.tolist(),
               "gamma_rms_per_c": float(np.sqrt(np.mean(gamma ** 2))), "gamma_dc_per_c": float(np.mean(gamma)),
               "white_a2_hz": white, "latch_volts_per_code": per_code,
               "latch_offsets_hz": list(PATH_OFFSETS), "latch_v_per_rthz": latch_density.tolist()}
    return {"dco_dbc_hz": {"offsets_hz": OFFSETS, "dbc_hz": dbc},
            "dac_current_noise_codes_rms": codes_rms, "reference_floor_dbc_hz": -150}, summary
