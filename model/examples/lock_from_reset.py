#!/usr/bin/env python3
"""Lock from reset on the model's packaged parameters: python3 lock_from_reset.py tt --plot lock.png"""
import argparse
import sys

from nbc_model import plots
from nbc_model.params import ParameterError, load_parameters, resolve
from nbc_model.simulation import SimulationError, run_cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="tt, slow or fast for the packaged parameters, or a parameter file")
    parser.add_argument("--workdir", default="lock_from_reset", help="folder for the build and results")
    parser.add_argument("--plot", default="lock_from_reset.png", help="PNG of band, fine code and error")
    parser.add_argument("--mode", type=int, default=1, choices=(0, 1), help="0: 2.8 GHz (N=28), 1: 3.2 GHz (N=32)")
    args = parser.parse_args(argv)

    try:
        params = load_parameters(args.params)
    except ParameterError as error:
        print(f"lock_from_reset: {error}", file=sys.stderr)
        return 2

    # one traced lock, from the register writes after reset to 100 cycles past lock
    try:
        results = run_cases(resolve(args.params), args.workdir, cases="lock_trace", mode=args.mode)
    except (SimulationError, OSError) as error:
        print(f"lock_from_reset: {error}", file=sys.stderr)
        return 1
    trace = results.get("lock_trace")
    if trace is None:
        print(f"lock_from_reset: the case failed: {results.get('errors')}", file=sys.stderr)
        return 1

    target_ghz = (32 if args.mode else 28) * params.ref_hz / 1e9
    title = f"Lock from reset, {params.corner} {params.temp_c:g} C, {target_ghz:.1f} GHz, model with RTL"
    first_lock = plots.plot_lock_transient(args.plot, trace, trace["span_steps"], title)
    if not trace["locked"] or first_lock is None:
        print(f"lock_from_reset: no lock (logic state {trace['state']}), plot in {args.plot}", file=sys.stderr)
        return 1
    print(f"locked {first_lock:.2f} us after the start write, band {trace['band'][-1]}, "
          f"fine {trace['fine'][-1]}; plot in {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
