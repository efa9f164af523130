#!/usr/bin/env python3
"""Frequency at fine minimum, centre and maximum of one band over temperature."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402

FINES = (0, 128, 255)
TEMPS = (-40, 27, 105)


def run(job):
    return job, dco.frequency(*job, details=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    jobs = [(args.corner, args.band, f, t) for t in TEMPS for f in FINES]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        found = dict(pool.map(run, jobs))
    print("temp_c fine f_ghz icc_ma deck")
    for job in jobs:
        r = found[job]
        print(f"{job[3]:6d} {job[2]:4d} {r['f'] / 1e9:.4f} {r['icc'] * 1e3:.3f} {r['deck']}")
    for f in FINES:
        values = [found[(args.corner, args.band, f, t)]["f"] for t in TEMPS]
        centre = found[(args.corner, args.band, f, 27)]["f"]
        print(f"drift_pct_fine{f} = {(max(values) - min(values)) / centre * 100:.2f}")
    for t in TEMPS:
        low = found[(args.corner, args.band, 0, t)]["f"]
        high = found[(args.corner, args.band, 255, t)]["f"]
        centre = found[(args.corner, args.band, 128, t)]["f"]
        print(f"fine_range_pct_t{t} = {(high - low) / centre * 100:.2f}")


if __name__ == "__main__":
    main()
