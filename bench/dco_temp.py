#!/usr/bin/env python3
"""Drift, fine gain and fine spare of the bands used by 2.8 and 3.2 GHz, over -40, 27 and 105 C."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402

FINES = (0, 128, 255)
TEMPS = (-40, 27, 105)
ENDS = (-40, 105)


def run(job):
    return job, dco.frequency(*job, details=True)


def drift_pct(table, fine):
    """Spread of the frequency at one code over the temperatures, in % of the 27 C value."""
    values = [table[(fine, t)] for t in TEMPS]
    return (max(values) - min(values)) / table[(fine, 27)] * 100


def gain_change_pct(table):
    """Half the spread of the fine gain (fine 0 to 255) over temperature, in % of its mean."""
    gains = [table[(255, t)] - table[(0, t)] for t in TEMPS]
    if min(gains) <= 0:
        raise dco.MeasurementError("fine gain is not positive at every temperature")
    return (max(gains) - min(gains)) / (max(gains) + min(gains)) * 100


def spare_pct(table):
    """Least fine reach beyond the move needed to hold a lock made at code 128, in %.

    A lock at temperature T0 holds f(128, T0). At the end temperature T1 the code must move
    to reach that frequency again, and the reach from f(128, T1) to the end of the fine range
    in that direction must be larger than the move by the spare.
    """
    worst = None
    for start in TEMPS:
        target = table[(128, start)]
        for end in ENDS:
            if end == start:
                continue
            centre = table[(128, end)]
            move = target - centre
            reach = table[(255, end)] - centre if move > 0 else centre - table[(0, end)]
            if reach <= 0:
                raise dco.MeasurementError(f"no fine reach at {end} C")
            spare = float("inf") if move == 0 else (reach / abs(move) - 1) * 100
            if worst is None or spare < worst[0]:
                worst = (spare, start, end)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, action="append", required=True)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args()
    jobs = [(args.corner, band, f, t) for band in args.band for t in TEMPS for f in FINES]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        found = dict(pool.map(run, jobs))
    print("band temp_c fine f_ghz cpu_s deck")
    for job in jobs:
        r = found[job]
        print(f"{job[1]:4d} {job[3]:6d} {job[2]:4d} {r['f'] / 1e9:.4f} {r['cpu_seconds']:.1f} {r['deck']}")
    for band in args.band:
        table = {(f, t): found[(args.corner, band, f, t)]["f"] for t in TEMPS for f in FINES}
        for f in FINES:
            print(f"band{band}_drift_pct_fine{f} = {drift_pct(table, f):.2f}")
        for t in TEMPS:
            span = (table[(255, t)] - table[(0, t)]) / table[(128, t)] * 100
            print(f"band{band}_fine_range_pct_t{t} = {span:.2f}")
        print(f"band{band}_fine_gain_change_pct = {gain_change_pct(table):.2f}")
        spare, start, end = spare_pct(table)
        print(f"band{band}_fine_spare_pct = {spare:.0f} (lock at {start} C, end at {end} C)")


if __name__ == "__main__":
    main()
