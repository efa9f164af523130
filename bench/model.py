#!/usr/bin/env python3
"""Model bench: the blocks measured on transistors at one corner, then the loop model on them.

fine_spare_pct: the loop locks with the fine code centred (128) at some temperature T0. At any
other temperature T1 the code must move the DCO by f(128, T0) - f(128, T1). The reach toward that
direction is the largest move from f(128, T1) that fine 0 or fine 255 gives at T1, and the spare
is reach / |needed move| - 1, in percent. The figure is the worst over T0 and T1 in -40, 27 and
105 C and over the bands that 2.8 and 3.2 GHz use.

kick_128_pct: the excess ring phase of four toggles between fine 127 and 128 at the band of
3.2 GHz (bench/dco_step.py), a toggle's share of the phase one code moves the ring in a reference
period. Its fitted response per DAC unit switched on goes to the model as dco.code_kick. The kick
bench measures the other major carries.

The ring phase noise and the bias lines' frequency noise at the slow corner are estimates from the
ring's impulse sensitivity, the lines' measured gains and .noise, because ngspice's devices are
silent in a transient.
"""
import argparse
import concurrent.futures
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import dco_step  # noqa: E402
import model_dco  # noqa: E402
import model_noise  # noqa: E402
import model_soa  # noqa: E402
import model_tdc  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

REF_HZ = 1.0e8
TARGETS = {0: 2.8e9, 1: 3.2e9}
SPAN_HZ = 2.8e9
WORKERS = 2
EDGE_DECKS = 4
DITHER_EIGHTHS = 8
MODEL_FIGURES = ["bw_mhz", "pm_deg", "lock_time_us", "ramp_band_changes", "ramp_lock_drops",
                 "lol_delay_us", "range_fail_flagged"]
MODEL_TIMEOUT = 3600


class BenchError(RuntimeError):
    pass


def log(message):
    """A comment line for each line of the message, so that nothing in it reads as a figure."""
    for line in str(message).splitlines() or [""]:
        print(f"# {line}", flush=True)


def corner_temp(corner):
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spice.corner(corner)["temp"])


def failure_reason(error):
    """One line for a failed measurement, naming a missing operating point where ngspice found none."""
    text = str(error)
    line = text.splitlines()[0] if text else type(error).__name__
    match = re.search(r"ngspice failed on (\S+)\.spice", text)
    if match:
        log_path = Path(match.group(1) + ".log")
        found = log_path.read_text(errors="replace") if log_path.is_file() else ""
        if re.search(r"operating point could not be simulated|Transient op failed", found):
            line += " (no operating point; see the run's log)"
    return line


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# block measurements

def estimated(band, fine):
    return (band, fine, model_dco.estimate(band, fine))


def submit_edges(pool, corner, workdir):
    """Runs of f(fine 0) and f(fine 255) of every band at the corner's temperature."""
    points = [estimated(band, fine) for band in range(model_dco.BANDS) for fine in (0, model_dco.FINE_MAX)]
    size = -(-len(points) // EDGE_DECKS)
    return [pool.submit(model_dco.run_points, corner, points[k:k + size], workdir / "dco", f"edges{k // size}")
            for k in range(0, len(points), size)]


def collect_edges(jobs):
    found, decks = [], []
    for job in jobs:
        frequencies, deck = job.result()
        found += frequencies
        decks.append(deck)
    if len(found) != 2 * model_dco.BANDS:
        raise BenchError(f"{len(found)} band edges measured, expected {2 * model_dco.BANDS}")
    return [(found[2 * band], found[2 * band + 1]) for band in range(model_dco.BANDS)], decks


def submit_detail(pool, corner, workdir, bands, temp):
    """Runs of fine 0, 128 and 255 of the given bands at -40, 27 and 105 C.

    At the corner's own temperature fine 0 and 255 are the band edges already measured.
    """
    jobs = {}
    for t in model_dco.DETAIL_TEMPS:
        codes = [model_dco.FINE_CENTRE] if t == temp else list(model_dco.DETAIL_CODES)
        points = [estimated(band, code) for band in bands for code in codes]
        jobs[t] = (points, pool.submit(model_dco.run_points, corner, points, workdir / "dco",
                                       f"detail_{t:g}c", temp=None if t == temp else t))
    return jobs


def collect_detail(jobs, bands, edges, temp):
    found, decks = {}, []
    for t, (points, job) in jobs.items():
        frequencies, deck = job.result()
        decks.append(deck)
        for (band, code, _), frequency in zip(points, frequencies):
            found[(t, band, code)] = frequency
    for band in bands:
        if temp in model_dco.DETAIL_TEMPS:
            found[(temp, band, 0)], found[(temp, band, model_dco.FINE_MAX)] = edges[band]
    detail = [{"band": band, "temps_c": list(model_dco.DETAIL_TEMPS), "codes": list(model_dco.DETAIL_CODES),
               "hz": [[found[(t, band, code)] for code in model_dco.DETAIL_CODES] for t in model_dco.DETAIL_TEMPS]}
              for band in bands]
    return detail, decks


def submit_tdc(pool, corner, workdir, temp):
    """The step at -40, 27 and 105 C, with the corner's own run also checking the TDC's devices."""
    jobs = {temp: pool.submit(model_tdc.step, corner, workdir / "tdc", None, True),
            "offset": pool.submit(model_tdc.offset_run, corner, workdir / "tdc")}
    for t in model_dco.DETAIL_TEMPS:
        if t != temp:
            jobs[t] = pool.submit(model_tdc.step, corner, workdir / "tdc", t, False)
    return jobs


def collect_tdc(jobs, temp):
    """The TDC's parameters, and the worst device of its PFD and TDC in the corner's runs."""
    found = {t: job.result() for t, job in jobs.items()}
    step, step_soa = found[temp]
    deltas, errors, offset_soa, deck = found.pop("offset")
    offset = model_tdc.zero_offset(deltas, errors, step)
    step_deck = str(Path(deck).parent / "step_corner.spice")
    candidates = [(step_soa[0], step_deck), (offset_soa[0], deck)]
    (margin, path, model, pair, peak), where = min(candidates, key=lambda entry: entry[0][0])
    log(f"device voltages in the PFD and TDC: worst {path} ({model} {pair} {peak:.3f} V), "
        f"margin {margin * 1e3:.0f} mV, run {where}")
    by_temp = {f"{t:g}": value[0] for t, value in found.items() if t in model_dco.DETAIL_TEMPS}
    params = {"step_s": step, "step_by_temp_s": by_temp, "taps": tdc.TAPS, "span_s": tdc.TAPS * step,
              "offset_steps": offset, "dither_eighths": DITHER_EIGHTHS}
    return params, (margin, path, model, pair, peak, "in the TDC runs", where)


def submit_kick(pool, corner, workdir, band):
    """Toggles across the fine DAC's largest carry at the band of 3.2 GHz, with the fit."""
    low, high = dco_step.FIT_CARRY
    return [pool.submit(dco_step.toggle_carry, corner, band, low, model_dco.estimate(band, high), workdir / "kick",
                        fit=True)]


def collect_kick(jobs, band, temp):
    """The model's dco.code_kick, and the figures kick_N_pct named by the upper code of each carry."""
    toggles = [job.result() for job in jobs]
    for entry in toggles:
        low, high = entry["codes"]
        log(f"code kick {low}/{high} at band {band}: {entry['excess_cycles']:+.4f} DCO cycles "
            f"({entry['excess_ps']:+.1f} ps) a toggle, {entry['pct']:+.1f} % of one code's "
            f"{entry['step_hz'] / 1e6:.3f} MHz over a reference period, runs " + ", ".join(entry["runs"]))
        if "fit" in entry:
            fit = entry["fit"]
            log("code kick response per unit switched on: " + ", ".join(
                f"{a / 1e6:+.3f} MHz over {tau * 1e9:.3f} ns" for a, tau in zip(fit["hz"], fit["tau_s"]))
                + f", {fit['cycles_per_unit']:.5f} cycles a unit, fit rms {fit['rms_hz'] / 1e6:.1f} MHz a period")
    kick = dco_step.kick_params(band, temp, toggles)
    figures = {f"kick_{entry['codes'][1]}_pct": entry["pct"] for entry in toggles}
    return kick, figures


def submit_soa(pool, corner, workdir):
    return {case: pool.submit(model_soa.soa_case, corner, *case, workdir / "soa") for case in model_soa.SOA_CASES}


def collect_soa(jobs):
    worst = None
    for (band, fine), job in jobs.items():
        result, deck = job.result()
        margin, path, model, pair, peak = result[0]
        log(f"device voltages at band {band} fine {fine}: worst {path} ({model} {pair} {peak:.3f} V), "
            f"margin {margin * 1e3:.0f} mV, run {deck}")
        if worst is None or margin < worst[0]:
            worst = (margin, path, model, pair, peak, f"at band {band} fine {fine}", deck)
    return worst


PARTS = {"calibration": "calibration", "edges": "band edges", "detail": "fine detail",
         "step": "TDC step", "offset": "TDC offset", "operating_point": "operating point",
         "soa": "device voltages", "divider": "divider delay", "isf": "noise",
         "node_noise": "noise", "sense": "bias lines", "bias": "bias lines", "kick": "code kick"}


def cost_parts(costs):
    """CPU seconds and accepted time steps of the ngspice runs by part of the bench, in order of
    first appearance."""
    parts = {}
    for deck, seconds, steps in costs:
        stem = Path(deck).stem
        part = next((name for prefix, name in PARTS.items() if stem.startswith(prefix)), None)
        if part is None:
            raise BenchError(f"run {deck} belongs to no part")
        total = parts.setdefault(part, [0.0, 0])
        total[0] += seconds
        total[1] += steps
    return {part: tuple(total) for part, total in parts.items()}


def log_costs():
    # CPU time grows with the machine's load, so the steps are given as well
    parts = cost_parts(model_dco.COSTS)
    log("ngspice CPU by part: " + ", ".join(f"{part} {seconds:.0f} s ({steps} steps)"
                                            for part, (seconds, steps) in parts.items())
        + f", {sum(seconds for seconds, _ in parts.values()) / 60:.2f} CPU-minutes in {len(model_dco.COSTS)} runs, "
        f"load {os.getloadavg()[0]:.1f}")


def run_model(params_path, workdir):
    """Run the loop model; its figures, or a reason it gave none."""
    package = ROOT / "model" / "nbc_model"
    if not (package / "__main__.py").is_file():
        raise BenchError(f"the model is not there ({package / '__main__.py'} missing), so it was not run")
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT / "model"),
                                                                    os.environ.get("PYTHONPATH")])))
    command = [sys.executable, "-m", "nbc_model", str(params_path), "--workdir", str(workdir)]
    log(f"model: {' '.join(command)}")
    try:
        result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {MODEL_TIMEOUT} s") from None
    # the model makes its folder itself, so one that failed early has none
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / "model.log").write_text(result.stdout + result.stderr)
    for line in result.stderr.splitlines():
        if line.startswith("nbc_model: jitter"):
            log(line.removeprefix("nbc_model: "))
    if result.returncode == 0:
        return result.stdout, {}
    # figures that the loop could not make (no lock, say) are a result; a failed case is not
    unmade = {}
    for line in result.stderr.splitlines():
        match = re.match(r"^nbc_model: no (\w+) figures: (.*)$", line)
        if match:
            unmade[match.group(1)] = match.group(2)
    if not unmade or "nbc_model: case " in result.stderr:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise BenchError(f"the model exited {result.returncode}:\n{tail}")
    for line in result.stderr.splitlines():
        if line.startswith("nbc_model: lock from reset at"):
            log(line.removeprefix("nbc_model: "))
    return result.stdout, unmade


def model_figures(text, wanted, unmade=None):
    """The wanted figures from the model's 'name = number' lines; any garbled fails, and any missing
    fails unless the model named figure groups that it could not make (unmade)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"model figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if value != value:
                raise BenchError(f"model figure {match.group(1)} is not a number")
            found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing and not unmade:
        raise BenchError(f"the model printed no {', '.join(missing)}")
    return found


def centre_gain(detail, band, temp):
    """Fine gain (Hz a code) at the centre code of a band at the corner's temperature, the mean of
    the slopes below and above it in the fine detail run."""
    for entry in detail:
        if entry["band"] == band and temp in entry["temps_c"]:
            low, centre, high = entry["hz"][entry["temps_c"].index(temp)]
            first, middle, last = entry["codes"]
            return ((centre - low) / (middle - first) + (high - centre) / (last - middle)) / 2
    return None


def bias_lines(bias, summary, detail_gain=None):
    """Log lines of the bias lines' gains, their frequency noise by path and the leading devices."""
    moves = summary["line_moves"]
    gains = bias["gains_hz_per_v"]

    def change(low, high, line):
        volts = moves[high]["volts"][line] - moves[low]["volts"][line]
        return volts * 1e3, (moves[high]["hz"] - moves[low]["hz"]) / 1e6

    code_mv, code_mhz = change("code_down", "code_up", "latch")
    tail_mv, tail_mhz = change("tail_down", "tail_up", "tail")
    fine = f"{summary['fine_hz_per_code'] / 1e6:.3f} MHz a code over fine {bias['fine']} ±{model_noise.CODE_STEP}"
    if detail_gain:
        fine += f" (fine detail {detail_gain / 1e6:.3f} MHz a code over 0 to 255)"
    lines = [f"bias line gains at band {bias['band']} fine {bias['fine']} ({bias['dco_hz'] / 1e9:.4f} GHz): latch line "
             f"{gains['latch'] / 1e9:+.3f} GHz/V ({code_mv:+.2f} mV, {code_mhz:+.2f} MHz for fine "
             f"±{model_noise.CODE_STEP}), input tails {gains['tail'] / 1e9:+.3f} GHz/V ({tail_mv:+.2f} mV, "
             f"{tail_mhz:+.2f} MHz for ±{model_noise.TAIL_STEP_A * 1e6:g} uA); {fine}"]
    names = {"latch": "latch line", "tail": "input tails", "sum": "both, added coherently",
             "dac": "DAC devices within them"}
    spectra = summary["bias_hz_per_rthz"]
    offsets = ", ".join(f"{f / 1e6:g}" for f in summary["bias_offsets_hz"])
    lines.append(f"bias lines as frequency noise (Hz/sqrt(Hz)) at {offsets} MHz, .noise with the ring held, "
                 "schematic: " + "; ".join(f"{names.get(name, name)} " + ", ".join(f"{d:.1f}" for d in spectra[name])
                                          for name in ("latch", "tail", "sum", "dac") if name in spectra))
    for at, found in summary["leading_devices"].items():
        lines.append(f"bias lines' leading devices at {float(at) / 1e6:g} MHz (Hz/sqrt(Hz)): "
                     + ", ".join(f"{device} {density:.1f}" for device, density in found))
    return lines


def block_figures(edges, detail, tdc_params, worst, unreached=None, temp=None):
    """The block figures that the measurements given allow; a missing measurement leaves its out.

    A target that no band holds (unreached, mode to Hz) makes the fine spare the negative reach
    of its nearest band at the corner's temperature, where that is worse than the drift's."""
    figures = {}
    if edges:
        low, high = model_dco.coverage(edges)
        overlap, band_a, band_b = model_dco.least_overlap(edges)
        log(f"least overlap between bands {band_a} and {band_b}")
        figures.update({"band_low_ghz": low / 1e9, "band_high_ghz": high / 1e9, "band_overlap_pct": overlap})
    if detail:
        spare, band, t0, t1 = model_dco.fine_spare(detail)
        log(f"least fine spare in band {band}, centred at {t0:g} C and run at {t1:g} C")
        for target in (unreached or {}).values():
            for entry in detail:
                short = model_dco.reach_spare(entry, target, temp)
                if short < spare:
                    spare = short
                    log(f"band {entry['band']} centred at {temp:g} C reaches {target / 1e9:.1f} GHz with "
                        f"{short:.1f} % to spare")
        figures["fine_spare_pct"] = spare
    if tdc_params:
        figures["tdc_span_periods"] = tdc_params["span_s"] * SPAN_HZ
    if worst:
        margin, path, model, pair, peak, where, deck = worst
        log(f"worst device {path} ({model}, {pair} {peak:.3f} V) {where}, run {deck}")
        figures["voltage_margin_mv"] = margin * 1e3
    return figures


def measure_blocks(pool, corner, workdir, temp, slow):
    """Every block measurement of the corner. Returns the parameters, figures and failures."""
    failures = []

    def attempt(what, function, *args):
        try:
            return function(*args)
        except Exception as error:  # a failed measurement is reported and fails the bench
            failures.append(f"{what}: {failure_reason(error)}")
            log(f"{what} failed: {failure_reason(error)}")
            return None

    edge_jobs = submit_edges(pool, corner, workdir)
    tdc_jobs = submit_tdc(pool, corner, workdir, temp)
    soa_jobs = submit_soa(pool, corner, workdir)
    measured = attempt("band edges", collect_edges, edge_jobs)
    bands = detail_jobs = divider_job = noise_job = kick_jobs = None
    unreached = {}
    if measured:
        edges, edge_decks = measured
        log("band edges (GHz, fine 0 to 255): " + ", ".join(
            f"{b}:{lo / 1e9:.3f}-{hi / 1e9:.3f}" for b, (lo, hi) in enumerate(edges)))
        log("band edge runs: " + ", ".join(edge_decks))
        nearest = attempt("bands of the targets", lambda: {mode: model_dco.nearest_band(target, edges)
                                                           for mode, target in TARGETS.items()})
        if nearest:
            bands = {mode: band for mode, (band, _) in nearest.items()}
            unreached = {mode: TARGETS[mode] for mode, (_, holds) in nearest.items() if not holds}
    if bands:
        log(f"bands used: {bands[0]} for 2.8 GHz, {bands[1]} for 3.2 GHz")
        for mode, target in unreached.items():
            log(f"no band holds {target / 1e9:.1f} GHz within its fine range; band {bands[mode]} ends nearest, "
                "and the fine spare is taken toward the target from its centre code")
        detail_jobs = submit_detail(pool, corner, workdir, sorted(set(bands.values())), temp)
        kick_jobs = submit_kick(pool, corner, workdir, bands[1])
    if bands and not unreached:
        divider_job = pool.submit(model_soa.divider_delay, corner, bands[1], model_dco.FINE_CENTRE, 1,
                                  workdir / "divider")
        if slow:
            low, high = edges[bands[1]]
            noise_job = pool.submit(model_noise.estimate, corner, bands[1], workdir / "noise", (low * high) ** 0.5)

    detail = tdc_params = worst = divider = noise = None
    if detail_jobs:
        found = attempt("fine detail", collect_detail, detail_jobs, sorted(set(bands.values())), edges, temp)
        if found:
            detail, detail_decks = found
            log("fine detail runs: " + ", ".join(detail_decks))
            for entry in detail:
                log(f"band {entry['band']} at fine 0, 128, 255 (GHz): " + "; ".join(
                    f"{t:g} C " + " ".join(f"{f / 1e9:.4f}" for f in row)
                    for t, row in zip(entry["temps_c"], entry["hz"])))
    tdc_params = tdc_worst = None
    found = attempt("TDC", collect_tdc, tdc_jobs, temp)
    if found:
        tdc_params, tdc_worst = found
        log(f"TDC step {tdc_params['step_s'] * 1e12:.2f} ps, offset {tdc_params['offset_steps']:.3f} steps, "
            "step by temperature " + ", ".join(f"{t} C {s * 1e12:.2f} ps" for t, s in tdc_params["step_by_temp_s"].items())
            + f", runs in {workdir / 'tdc'}")
    worst = attempt("device voltages", collect_soa, soa_jobs)
    if worst and tdc_worst:
        worst = min(worst, tdc_worst, key=lambda entry: entry[0])
    elif not tdc_worst:
        worst = None
    if divider_job:
        found = attempt("divider delay", divider_job.result)
        if found:
            delay, lags, deck = found
            divider = {"delay_s": delay}
            log(f"divider delay {delay * 1e12:.1f} ps (ring to I {lags[0] * 1e12:.1f}, I to TSPC clock "
                f"{lags[1] * 1e12:.1f}, TSPC {lags[2] * 1e12:.1f}), run {deck}")
    if noise_job:
        found = attempt("ring noise", noise_job.result)
        if found:
            noise, summary = found
            (workdir / "noise" / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
            log("ring phase noise, an estimate from the impulse sensitivity and .noise (devices are silent "
                "in a transient): " + ", ".join(f"{f / 1e6:g} MHz {d:.1f}" for f, d in
                                              zip(noise["dco_dbc_hz"]["offsets_hz"], noise["dco_dbc_hz"]["dbc_hz"]))
                + f" dBc/Hz; Gamma rms {summary['gamma_rms_per_c']:.4g}/C, dc {summary['gamma_dc_per_c']:.4g}/C; "
                f"runs in {workdir / 'noise'}")
            for line in bias_lines(noise["bias"], summary, detail and centre_gain(detail, bands[1], temp)):
                log(line)

    kick = None
    if kick_jobs:
        found = attempt("code kick", collect_kick, kick_jobs, bands[1], temp)
        if found:
            kick, kick_figures = found

    figures = attempt("block figures", block_figures, measured and edges, detail, tdc_params, worst,
                      unreached, temp) or {}
    params = None
    if len(figures) == 6 and divider and (noise or not slow) and kick and not unreached:
        params = {"corner": corner, "temp_c": temp, "runs": str(workdir), "ref_hz": REF_HZ,
                  "dco": {"edges_hz": [list(pair) for pair in edges], "detail": detail, "code_kick": kick},
                  "tdc": tdc_params, "divider": divider}
        if noise:
            params["noise"] = noise
    if kick:
        figures.update(kick_figures)
    missed = [f"no band holds {target / 1e9:.1f} GHz" for target in unreached.values()]
    return params, figures, failures, missed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    corner = args.corner
    workdir = Path(args.workdir or ROOT / "runs" / "modelbench" / corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    temp = corner_temp(corner)
    slow = corner == "slow"
    started = time.time()
    log(f"corner {corner} at {temp:g} C, run folder {workdir}")

    try:
        scale = model_dco.calibrate(corner, workdir / "dco")
    except (model_dco.MeasurementError, spice.SimulationError) as error:
        log(f"the ring could not be calibrated: {error}")
        return 1
    log(f"ring at band {model_dco.CALIBRATION_POINT[0]} fine {model_dco.CALIBRATION_POINT[1]} runs "
        f"{scale:.3f} times the typical estimate, run {workdir / 'dco' / 'calibration.spice'}")

    # the ring with its dividers and drivers, before any long run
    try:
        deck = model_soa.operating_point(corner, workdir / "soa")
    except spice.SimulationError as error:
        log(f"bias, DCO and dividers find no operating point at {corner}, so nothing else was measured "
            f"and the model was not run: {failure_reason(error)}")
        log_costs()
        return 1
    except model_soa.MeasurementError as error:
        log(f"the operating point of bias, DCO and dividers could not be run: {error}")
        log_costs()
        return 1
    log(f"bias, DCO and dividers have an operating point, run {deck}")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        params, figures, failures, missed = measure_blocks(pool, corner, workdir, temp, slow)
    block_cpu = cpu_seconds()
    log(f"block measurements: {block_cpu / 60:.2f} CPU-minutes, {(time.time() - started) / 60:.2f} minutes")
    log_costs()
    if figures:
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    if failures:
        log("the model was not run, because block measurements failed: " + "; ".join(failures))
        return 1
    if not params:
        # every run finished, so this is the design missing, not a failed simulation
        log("the model was not run, because " + "; ".join(missed) + " at this corner; its figures are "
            "not printed, so each of their rows fails here")
        return 0
    params_path = workdir / "params.json"
    params_path.write_text(json.dumps(params, indent=1) + "\n")
    log(f"model parameters in {params_path}")

    wanted = (["jitter_ps"] if slow else []) + MODEL_FIGURES
    try:
        text, unmade = run_model(params_path, workdir / "model")
        found = model_figures(text, wanted, unmade)
    except BenchError as error:
        log(f"model not run or not read: {error}")
        return 1
    finally:
        log(f"CPU of the corner: {cpu_seconds() / 60:.2f} minutes in all, "
            f"{(cpu_seconds() - block_cpu) / 60:.2f} of them in the model")
    for name in wanted:
        if name in found:
            print(f"{name} = {found[name]:g}")
    missing = [name for name in wanted if name not in found]
    if missing:
        # the loop ran and gave no such figures, so each of their rows fails here
        log(f"the model gave no {', '.join(missing)}: " + "; ".join(f"{group}: {why}" for group, why in unmade.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
