"""python3 -m nbc_model PARAMS.json --workdir DIR: runs the model with the RTL and prints its figures."""
import argparse
import hashlib
import json
import sys
import time
from pathlib import Path

from . import cases, figures, jitter, plots
from .params import ParameterError, load_parameters, resolve
from .simulation import SimulationError, model_sources, run_cases

ORDER = ("jitter_ps", "bw_mhz", "pm_deg", "lock_time_us", "ramp_band_changes", "ramp_lock_drops",
         "lol_delay_us", "relock_us", "lock_beside_lol", "range_fail_flagged")


def derive(params, results, workdir):
    """Figures and the notes behind them from the cases' results. A figure that can't be made
    is left out, with its reason in notes["figure_errors"], so the others are still given."""
    values, notes = {}, {"figure_errors": {}}
    for group in ("lock", "response", "ramp", "reference_loss", "range"):
        if group in results:
            try:
                DERIVE[group](params, results, workdir, values, notes)
            except figures.FigureError as error:
                notes["figure_errors"][group] = str(error)
    if params.code_kick is not None:
        notes["code_kick"] = figures.kick_toggles(params.code_kick)
    return values, notes


def derive_lock(params, results, workdir, values, notes):
    period_us = 1e6 / params.ref_hz
    values["lock_time_us"] = figures.lock_time_us(results["lock"], cases.LOCK_LIMIT_CYCLES * period_us)
    notes["unlocked_cases"] = [r for r in results["lock"] if r["lock_us"] is None]
    notes["lock_worst_us"] = figures.lock_worst_by_start(results["lock"], cases.LOCK_LIMIT_CYCLES * period_us)


def derive_response(params, results, workdir, values, notes):
    if "latency_probe" not in results:
        why = [row["error"] for row in results["response"] if row.get("error")]
        raise figures.FigureError(why[0] if why else "no latency probe was measured")
    probe = figures.latency(results["latency_probe"], params.ref_hz)
    notes["latency_probe"] = probe
    fits = figures.loop_fits(results["response"], params.ref_hz, probe["delay"])
    notes["fits"] = fits
    values["bw_mhz"] = figures.worst_bandwidth(fits)
    values["pm_deg"] = figures.worst_margin(fits)
    notes["jitter_simulated_ps"] = figures.simulated_jitter_ps(results["response"], params.temp_c)
    estimate = figures.jitter_estimate(params, probe)
    if estimate is not None:
        notes["jitter"] = estimate
        values["jitter_ps"] = estimate["ps"]["total"]
        jitter.plot_phase_noise(Path(workdir) / f"phase_noise_{params.corner}.png", estimate["loop"],
                                params.noise, params.ref_hz, estimate["dco_hz"], estimate["step_s"],
                                estimate["gain_hz_per_code"],
                                title=f"Phase noise by source at {params.corner}, mode {estimate['worst_mode']} "
                                      "(model estimate)")


def derive_ramp(params, results, workdir, values, notes):
    values["ramp_band_changes"], values["ramp_lock_drops"] = figures.ramp_figures(results["ramp"])


def derive_reference_loss(params, results, workdir, values, notes):
    period_us = 1e6 / params.ref_hz
    delay, relock, both = figures.reference_loss_figures(results["reference_loss"], cases.STOP_CYCLES * period_us)
    values["lol_delay_us"], values["relock_us"], values["lock_beside_lol"] = delay, relock, both


def derive_range(params, results, workdir, values, notes):
    values["range_fail_flagged"] = figures.range_flagged(results["range"])


DERIVE = {"lock": derive_lock, "response": derive_response, "ramp": derive_ramp,
          "reference_loss": derive_reference_loss, "range": derive_range}


PATH_NAMES = {"latch": "latch line", "tail": "input tails", "dac": "DAC devices within the latch line"}


def jitter_lines(params, estimate):
    """The jitter estimate by source in each mode, and the bias lines by path."""
    bias = params.noise.bias
    if bias is not None:
        what = (f"the bias lines' .noise spectrum at band {bias.band} fine {bias.fine} "
                f"({bias.dco_hz / 1e9:.3f} GHz, frequency noise held in Hz for both modes)")
    else:
        what = "the DAC's white code noise"
    lines = [f"jitter_ps is an estimate from the ring's ISF and .noise, the TDC step, the sigma-delta, {what} and "
             f"the reference floor, shaped by the measured loop; it is the worse mode, mode {estimate['worst_mode']}"]
    for mode, found in estimate["modes"].items():
        parts = found["ps"]
        line = (f"jitter by source in mode {mode} at {found['dco_hz'] / 1e9:.1f} GHz (ps): "
                + ", ".join(f"{name} {parts[name]:.2f}" for name in jitter.SOURCES if name in parts)
                + f", total {parts['total']:.2f}; sigma-delta at the fine gain of "
                f"{found['gain_hz_per_code'] / 1e6:.3f} MHz a code of band {found['band']}")
        if found["bias_paths_ps"]:
            line += "; bias by path, each alone: " + ", ".join(
                f"{PATH_NAMES.get(name, name)} {value:.2f}" for name, value in found["bias_paths_ps"].items())
        lines.append(line)
    return lines


def lock_plot(args, params, workdir):
    """One traced lock from reset, drawn to args.lock_plot; 1 when it fails or never locks."""
    try:
        results = run_cases(args.params, workdir, rtl_dir=args.rtl, cases="lock_trace", seed=args.seed,
                            simulator=args.simulator, mode=args.mode)
    except (SimulationError, OSError) as error:
        print(f"nbc_model: {error}", file=sys.stderr)
        return 1
    if results.get("errors") or "lock_trace" not in results:
        for name, text in results.get("errors", {}).items():
            print(f"nbc_model: case {name} failed:\n{text}", file=sys.stderr)
        return 1
    trace = results["lock_trace"]
    target = (32 if args.mode else 28) * params.ref_hz / 1e9
    title = (f"Lock from reset, {params.corner} {params.temp_c:g} C, mode {args.mode} "
             f"({target:.1f} GHz), model with RTL")
    try:
        first_lock = plots.plot_lock_transient(args.lock_plot, trace, trace["span_steps"], title)
    except (ValueError, OSError) as error:
        print(f"nbc_model: {error}", file=sys.stderr)
        return 1
    if not trace["locked"] or first_lock is None:
        print(f"nbc_model: no lock within {cases.LOCK_LIMIT_CYCLES} cycles (state "
              f"{trace['state']}); plot written to {args.lock_plot}", file=sys.stderr)
        return 1
    print(f"lock_from_start_us = {first_lock:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nbc_model", description=__doc__)
    parser.add_argument("params", help="parameter file (JSON), or tt, slow or fast for the packaged one")
    parser.add_argument("--workdir", required=True, help="folder for the build, logs and results")
    parser.add_argument("--cases", default="all", help=f"all, or a comma list of {', '.join(cases.CASES)}")
    parser.add_argument("--rtl", help="folder with nbc_logic.sv (default: rtl/ of this repository)")
    parser.add_argument("--seed", type=int, default=1, help="seed of every noise generator (default 1)")
    parser.add_argument("--simulator", default="verilator", choices=("verilator", "icarus"),
                        help="verilator (default, about 20 times faster on this logic) or icarus")
    parser.add_argument("--lock-plot", metavar="PATH",
                        help="instead of the cases, run one lock from reset with tracing and draw it to this PNG")
    parser.add_argument("--mode", type=int, default=1, choices=(0, 1),
                        help="mode of the --lock-plot run (0: N=28, 1: N=32, default 1)")
    args = parser.parse_args(argv)
    if args.lock_plot and args.cases != "all":
        print("nbc_model: --lock-plot runs its own case and takes no --cases", file=sys.stderr)
        return 2

    names = list(cases.CASES) if args.cases == "all" else args.cases.split(",")
    unknown = [name for name in names if name not in cases.CASES]
    if unknown:
        print(f"nbc_model: unknown cases {', '.join(unknown)}; known: {', '.join(cases.CASES)}", file=sys.stderr)
        return 2
    try:
        params = load_parameters(args.params)
    except ParameterError as error:
        print(f"nbc_model: {error}", file=sys.stderr)
        return 2
    args.params = str(resolve(args.params))

    workdir = Path(args.workdir)
    started = time.time()
    try:
        digest = hashlib.sha256()
        for source in model_sources(args.rtl):
            digest.update(Path(source).read_bytes())
    except (SimulationError, OSError) as error:
        print(f"nbc_model: {error}", file=sys.stderr)
        return 1
    if args.lock_plot:
        return lock_plot(args, params, workdir)
    try:
        results = run_cases(args.params, workdir, rtl_dir=args.rtl, cases=args.cases, seed=args.seed,
                            simulator=args.simulator)
    except (SimulationError, OSError) as error:
        print(f"nbc_model: {error}", file=sys.stderr)
        return 1

    failed = dict(results.get("errors", {}))
    values, notes = derive(params, results, workdir)

    summary = {"corner": params.corner, "block_runs": params.runs, "sources_sha256": digest.hexdigest(),
               "simulator": args.simulator, "seed": args.seed, "figures": values, "notes": notes,
               "cpu_s": results.get("cpu_s"), "cycles": results.get("cycles"),
               "wall_s": time.time() - started}
    (workdir / "figures.json").write_text(json.dumps(summary, indent=1, default=str))
    for name in ORDER:
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    if "jitter_ps" in values:
        for line in jitter_lines(params, notes["jitter"]):
            print(f"nbc_model: {line}", file=sys.stderr)
    for start, group in notes.get("lock_worst_us", {}).items():
        line = f"nbc_model: lock from reset at {start}: worst {group['worst_us']:.2f} us over {group['starts']} starts"
        if group["unlocked"]:
            line += (f", {group['unlocked']} without lock ({group['cal_fail']} with cal_fail, fail_step "
                     + ", ".join(str(step) for step in group["fail_steps"]) + ")")
        print(line, file=sys.stderr)
    for name, text in notes["figure_errors"].items():
        print(f"nbc_model: no {name} figures: {text}", file=sys.stderr)
    for name, text in failed.items():
        print(f"nbc_model: case {name} failed:\n{text}", file=sys.stderr)
    return 1 if failed or notes["figure_errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
