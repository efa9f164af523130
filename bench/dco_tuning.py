#!/usr/bin/env python3
"""Tuning curves at one corner, and the band and fine code for 2.8 and 3.2 GHz."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402

BANDS = (0, 8, 16, 24, 31)
FINES = (0, 128, 255)
TARGETS = (2.8e9, 3.2e9)


def run(job):
    corner, band, fine, temp = job
    return job, dco.frequency(corner, band, fine, temp, details=True)


def sweep(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(run, jobs))


def band_for(target, grid, corner, temp):
    """Band whose centre code is nearest the target, by interpolating 1/f over band."""
    centre = sorted((band, grid[(corner, band, 128, temp)]["f"]) for band in BANDS)
    best = None
    for (b0, f0), (b1, f1) in zip(centre, centre[1:]):
        if min(f0, f1) <= target <= max(f0, f1):
            x = (1 / target - 1 / f0) / (1 / f1 - 1 / f0)
            best = round(b0 + x * (b1 - b0))
    if best is None:
        raise dco.MeasurementError(f"{target / 1e9} GHz is outside the centre codes of the grid")
    return best


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--plot", default=str(dco.ROOT / "doc" / "plots" / "dco_tuning_tt.png"))
    args = parser.parse_args()
    corner, temp = args.corner, args.temp

    jobs = [(corner, b, f, temp) for b in BANDS for f in FINES]
    grid = sweep(jobs, args.workers)
    print("band fine f_ghz icc_ma seconds deck")
    for job in jobs:
        r = grid[job]
        print(f"{job[1]:4d} {job[2]:4d} {r['f'] / 1e9:.4f} {r['icc'] * 1e3:.3f} {r['seconds']:.1f} {r['deck']}")

    # the binary bank is not even, so try the bands either side of the interpolated one and
    # keep the one that puts the target nearest the centre code
    guess = {t: band_for(t, grid, corner, temp) for t in TARGETS}
    near = sorted({b for g in guess.values() for b in (g - 1, g, g + 1) if 0 <= b <= 31})
    extra = [(corner, b, f, temp) for b in near for f in FINES]
    grid.update(sweep([j for j in extra if j not in grid], args.workers))
    checks = []
    for target, centre_band in guess.items():
        options = []
        for band in (centre_band - 1, centre_band, centre_band + 1):
            if not 0 <= band <= 31:
                continue
            points = [(f, grid[(corner, band, f, temp)]["f"]) for f in FINES]
            for (c0, f0), (c1, f1) in zip(points, points[1:]):
                if f0 <= target <= f1:
                    code = round(c0 + (target - f0) / (f1 - f0) * (c1 - c0))
                    options.append((abs(code - 128), band, code))
        if not options:
            raise dco.MeasurementError(f"no band near {centre_band} reaches {target / 1e9} GHz")
        _, band, code = min(options)
        checks.append((target, (corner, band, code, temp)))
    found = sweep([job for _, job in checks], args.workers)
    print("target_ghz band fine f_ghz band_fine0_ghz band_fine255_ghz deck")
    for target, job in checks:
        r = found[job]
        low = grid[(corner, job[1], 0, temp)]["f"]
        high = grid[(corner, job[1], 255, temp)]["f"]
        print(f"{target / 1e9:.1f} {job[1]} {job[2]} {r['f'] / 1e9:.4f} {low / 1e9:.4f} {high / 1e9:.4f} {r['deck']}")

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
        for band in sorted({j[1] for j in grid}):
            codes = [f for f in FINES if (corner, band, f, temp) in grid]
            axes.plot(codes, [grid[(corner, band, f, temp)]["f"] / 1e9 for f in codes], "o-", label=f"band {band}")
        for target in TARGETS:
            axes.axhline(target / 1e9, color="grey", lw=0.5)
        axes.set_xlabel("fine code")
        axes.set_ylabel("f (GHz)")
        axes.set_title(f"DCO tuning, {corner}, schematic", fontsize=9)
        axes.legend(fontsize=6, ncol=2)
        figure.tight_layout()
        figure.savefig(args.plot)
        print(f"plot = {args.plot}")


if __name__ == "__main__":
    main()
