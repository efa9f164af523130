#!/usr/bin/env python3
"""Kick bench: fine code toggles across the DAC's carries at 63/64 and 191/192, bias and DCO on
transistors, at the corner's band of 3.2 GHz.

kick_64_pct, kick_192_pct: the excess ring phase of four toggles every reference period, a
toggle's share of the phase one code moves the ring in a reference period (bench/dco_step.py).
The model bench measures the 127/128 carry, whose response goes into the model.
"""
import argparse
import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import dco_step  # noqa: E402
import model  # noqa: E402
import model_dco  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 3.2e9
CARRIES = tuple(carry for carry in dco_step.CARRIES if carry != dco_step.FIT_CARRY)
WORKERS = 2


class BenchError(RuntimeError):
    pass


def holding_band(ends, target=TARGET_HZ):
    """Of the bands whose fine range (f at 0, f at 255) holds target, the one whose range centre
    lies nearest, as the model bench chooses; None where none holds it."""
    holding = [(abs(math.log(target / math.sqrt(low * high))), band)
               for band, (low, high) in ends.items() if low <= target <= high]
    return min(holding)[1] if holding else None


def choose_band(corner, workdir, target=TARGET_HZ):
    """The band of the target from the ends of the bands around the calibrated estimate.

    The search widens by one band on a side while the best band found lies on that side's edge,
    or toward the target while no band holds it, so it ends on the band that all 32 bands' ends
    would give.
    """
    guess = min(range(model_dco.BANDS), key=lambda band: abs(math.log(target / model_dco.estimate(
        band, model_dco.FINE_CENTRE))))
    ends, decks = {}, []
    low, high = max(guess - 1, 0), min(guess + 1, model_dco.BANDS - 1)
    while True:
        wanted = [band for band in range(low, high + 1) if band not in ends]
        if wanted:
            points = [(band, fine, model_dco.estimate(band, fine)) for band in wanted
                      for fine in (0, model_dco.FINE_MAX)]
            found, deck = model_dco.run_points(corner, points, workdir, f"edges_near{len(decks)}")
            decks.append(deck)
            for index, band in enumerate(wanted):
                ends[band] = (found[2 * index], found[2 * index + 1])
        band = holding_band(ends, target)
        if band is None:
            # bands run slower as their number rises
            if all(high_hz < target for _, high_hz in ends.values()) and low > 0:
                low -= 1
            elif all(low_hz > target for low_hz, _ in ends.values()) and high < model_dco.BANDS - 1:
                high += 1
            else:
                break
        elif band == low and low > 0:
            low -= 1
        elif band == high and high < model_dco.BANDS - 1:
            high += 1
        else:
            break
    if band is None:
        raise BenchError(f"none of bands {low} to {high} holds {target / 1e9:.1f} GHz within its fine range "
                         "(" + ", ".join(f"{b}: {lo / 1e9:.3f}-{hi / 1e9:.3f}" for b, (lo, hi) in sorted(ends.items()))
                         + " GHz)")
    return band, ends, decks


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    corner = args.corner
    workdir = Path(args.workdir or ROOT / "runs" / "kickbench" / corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    model.log(f"corner {corner}, run folder {workdir}")

    try:
        model_dco.calibrate(corner, workdir / "dco")
        band, ends, decks = choose_band(corner, workdir / "dco")
    except (BenchError, model_dco.MeasurementError, spice.SimulationError) as error:
        model.log(f"the band of {TARGET_HZ / 1e9:.1f} GHz was not found: {model.failure_reason(error)}")
        return 1
    model.log(f"band {band} for {TARGET_HZ / 1e9:.1f} GHz, of bands " + ", ".join(
        f"{b}:{lo / 1e9:.3f}-{hi / 1e9:.3f}" for b, (lo, hi) in sorted(ends.items())) + " GHz, runs " + ", ".join(decks))

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(dco_step.toggle_carry, corner, band, low, model_dco.estimate(band, high),
                            workdir / "kick") for low, high in CARRIES]
        try:
            toggles = [job.result() for job in jobs]
        except (dco_step.MeasurementError, model_dco.MeasurementError, spice.SimulationError) as error:
            model.log(f"code kick failed: {model.failure_reason(error)}")
            return 1
    for entry in toggles:
        low, high = entry["codes"]
        model.log(f"code kick {low}/{high} at band {band}: {entry['excess_cycles']:+.4f} DCO cycles "
                  f"({entry['excess_ps']:+.1f} ps) a toggle, {entry['pct']:+.1f} % of one code's "
                  f"{entry['step_hz'] / 1e6:.3f} MHz over a reference period, runs " + ", ".join(entry["runs"]))
    model.log(f"CPU of the corner: {model.cpu_seconds() / 60:.2f} minutes, {(time.time() - started) / 60:.2f} "
              "minutes")
    model.log_costs()
    for entry in toggles:
        print(f"kick_{entry['codes'][1]}_pct = {entry['pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
