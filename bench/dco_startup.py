#!/usr/bin/env python3
"""Bias start-up from a supply ramp from zero, nbc_bias with its loads in place."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spice  # noqa: E402

OUTPUTS = ("ib_tail", "ib_latch", "ib_fine", "ib_cml", "ib_conv")
SOURCES = {"ib_tail": "vtail", "ib_latch": "vlatch", "ib_fine": "vfine", "ib_cml": "vcml", "ib_conv": "vconv"}
RAMP = 1e-6
STOP = 60e-6
# every output must be within SETTLE of its final value by SETTLED_AFTER past the end of the ramp
SETTLED_AFTER = 2e-6
SETTLE = 0.01
# filtered line against its core line once the fast charge is off
LINES = {"pga": ("pga", "pgaf"), "pgb": ("pgb", "pgbf"), "nsub": ("nsub", "nsubf")}
WAVES = "waves.txt"


def settled_at(ramp=RAMP):
    return ramp + SETTLED_AFTER


def stop_time(ramp=RAMP):
    return max(STOP, ramp + 50e-6)


def measures(stop, early):
    """Control-block lines that measure the start-up figures after the run.

    par() works only in .meas cards, so each scaled figure is a vector made by let first.
    A .meas card beside a control run would make ngspice in batch mode run the transient twice.
    """
    lines = [f"let {name}_scaled = i({source}) * 1e6" for name, source in SOURCES.items()]
    lines += ["let icc_scaled = -i(vcc) * 1e3"]
    lines += [f"let {name}_offset = (v(xbias.{core}) - v(xbias.{filtered})) * 1e3"
              for name, (core, filtered) in LINES.items()]
    for name in SOURCES:
        lines.append(f"meas tran {name}_ua find {name}_scaled at={stop}")
    for name in ("ib_latch", "ib_fine"):
        lines.append(f"meas tran {name}_early_ua find {name}_scaled at={early}")
    lines += ["meas tran t_tail when i(vtail)=5e-05 rise=1",
              f"meas tran icc_ma find icc_scaled at={stop}",
              f"meas tran fc_v find v(xbias.fc) at={stop}"]
    lines += [f"meas tran {name}_offset_mv find {name}_offset at={stop}" for name in LINES]
    return "\n".join(lines)


def deck(corner, temp=None, ramp=RAMP):
    stop = stop_time(ramp)
    early = settled_at(ramp)
    currents = " ".join(f"i({source})" for source in SOURCES.values())
    return f"""* nbc_bias start-up from zero supplies, {corner}
{spice.header(corner, temp)}
.include {dco.NETLIST / 'nbc_bias.spice'}
.include {dco.NETLIST / 'nbc_dco.spice'}

* supplies ramp from zero
Vcc vcc 0 PWL(0 0 {ramp} {{vcc}})
Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})

Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
* the DCO's references and fine DAC as loads, fine code 0
Xref vcc vdd 0 rtail rlatch sink nbc_dco_ref
Xdac vdd 0 dac_in sink 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd nbc_dco_dac
Vfine ib_fine dac_in 0
Vtail ib_tail rtail 0
Vlatch ib_latch rlatch 0
Vcml ib_cml cml 0
XQcml cml cml 0 0 npn13G2 Nx=1
Vconv ib_conv conv 0
XQconv conv conv 0 0 npn13G2 Nx=1

.options method=trap
.tran 2n {stop} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
{measures(stop, early)}
wrdata {WAVES} {currents} v(xbias.fc) v(vcc)
.endc
.end
"""


def check_settled(figures, names, settle=SETTLE, at=None):
    """Raise unless each output at the early time lies within settle of its final value."""
    at = settled_at() if at is None else at
    for name in names:
        try:
            final, early = figures[f"{name}_ua"], figures[f"{name}_early_ua"]
        except KeyError as error:
            raise dco.MeasurementError(f"no {error.args[0]} in the start-up figures") from None
        if not final > 0 or abs(early - final) > settle * final:
            raise dco.MeasurementError(f"{name} is not within {settle:.0%} of {final:.4g} uA "
                                       f"at {at * 1e6:g} us ({early:.4g} uA)")


# waveforms

def read_waves(path, names):
    """Columns of a wrdata file as a dict: time, then names in the order written."""
    path = Path(path)
    if not path.is_file():
        raise dco.MeasurementError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].split() or lines[0].split()[0] != "time":
        raise dco.MeasurementError(f"{path} has no header starting with time or no samples")
    if len(lines[0].split()) != len(names) + 1:
        raise dco.MeasurementError(f"{path} has {len(lines[0].split())} columns, expected {len(names) + 1}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise dco.MeasurementError(f"{path} holds a field that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise dco.MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise dco.MeasurementError(f"{path} holds a value that is not finite or time that does not increase")
    return {"time": data[:, 0], **{name: data[:, k + 1] for k, name in enumerate(names)}}


def startup_times(time, current, fraction=0.5, settle=SETTLE):
    """First time the current passes fraction of its final value, and the time after which it
    stays within settle of it. The final value is the last sample."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise dco.MeasurementError("time and current must be arrays of equal length, at least two")
    final = current[-1]
    if not final > 0:
        raise dco.MeasurementError(f"final current {final:.4g} A is not positive")
    over = np.nonzero(current >= fraction * final)[0]
    if over.size == 0 or over[0] == 0:
        raise dco.MeasurementError("current is already up at the first sample")
    k = over[0]
    half = _interpolate(time, current, k - 1, k, fraction * final)
    outside = np.nonzero(np.abs(current - final) > settle * final)[0]
    if outside.size == 0:
        raise dco.MeasurementError("current never leaves its settling band, so the run did not start from zero")
    k = outside[-1]
    edge = final * (1 + settle if current[k] > final else 1 - settle)
    return half, _interpolate(time, current, k, k + 1, edge), final


def _interpolate(time, value, before, after, level):
    span = value[after] - value[before]
    if span == 0:
        return float(time[after])
    return float(time[before] + (level - value[before]) / span * (time[after] - time[before]))


def summarize(waves, names):
    """Start-up times of each output in seconds (keys NAME_t50_us, NAME_t1pct_us) and the latest
    of each kind (t50_us, t1pct_us), with the name of the output that settles last."""
    times = {}
    slowest = None
    for name in names:
        half, settle, _ = startup_times(waves["time"], waves[name])
        times[f"{name}_t50_us"] = half
        times[f"{name}_t1pct_us"] = settle
        if slowest is None or settle > times[f"{slowest}_t1pct_us"]:
            slowest = name
    if slowest is None:
        raise dco.MeasurementError("no outputs")
    times["t50_us"] = max(times[f"{name}_t50_us"] for name in names)
    times["t1pct_us"] = times[f"{slowest}_t1pct_us"]
    return times, slowest


def release_time(time, control, supply, least=0.5):
    """Time the fast-charge control last falls through half the supply as it is at that moment.

    It counts as on only where the supply is above least, so the all-zero start is not taken for
    it. It must end low.
    """
    time = np.asarray(time, dtype=float)
    margin = np.asarray(control, dtype=float) - 0.5 * np.asarray(supply, dtype=float)
    if margin[-1] >= 0:
        raise dco.MeasurementError("fast charge is still on at the end of the run")
    above = np.nonzero((margin >= 0) & (np.asarray(supply) >= least))[0]
    if above.size == 0:
        raise dco.MeasurementError("fast charge never came on")
    k = above[-1]
    return _interpolate(time, margin, k, k + 1, 0.0)


def deviation_after(time, current, start):
    """Largest fractional distance from the final value (the last sample) from start on."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = time >= start
    if not keep.any() or not current[-1] > 0:
        raise dco.MeasurementError("no samples after the start, or no final current")
    return float(np.max(np.abs(current[keep] / current[-1] - 1)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow-cold", help="locked corner or crossing")
    parser.add_argument("--temp", type=float, help="temperature (default the corner's)")
    parser.add_argument("--ramp", type=float, default=RAMP, help="supply ramp time in s")
    parser.add_argument("--workdir", type=Path, help="run folder (default runs/dco/startup_CORNER)")
    args = parser.parse_args()
    suffix = "" if args.temp is None else f"_t{args.temp:g}"
    workdir = args.workdir or dco.RUNS / f"startup_{args.corner}{suffix}"
    log = spice.run(deck(args.corner, args.temp, args.ramp), workdir, "startup")
    figures = spice.measures(log)
    keys = ["ib_tail_ua", "ib_latch_ua", "ib_latch_early_ua", "ib_fine_ua", "ib_fine_early_ua",
            "ib_cml_ua", "ib_conv_ua", "t_tail", "icc_ma", "fc_v"] + [f"{name}_offset_mv" for name in LINES]
    for key in keys:
        if key not in figures:
            raise dco.MeasurementError(f"no {key} in {workdir / 'startup.log'}")
        print(f"{key} = {figures[key]:.4g}")
    if figures["ib_tail_ua"] < 50:
        raise dco.MeasurementError("bias did not start")

    waves = read_waves(workdir / WAVES, list(OUTPUTS) + ["fc", "vcc"])
    times, slowest = summarize(waves, OUTPUTS)
    for key, value in times.items():
        print(f"{key} = {value * 1e6:.3f}")
    print(f"slowest: {slowest}")
    print(f"t1pct_after_ramp_us = {(times['t1pct_us'] - args.ramp) * 1e6:.3f}")
    release = release_time(waves["time"], waves["fc"], waves["vcc"])
    print(f"t_release_us = {release * 1e6:.3f}")
    # the fc edge takes about 0.3 us, so the step is looked for from half a microsecond before
    for name in OUTPUTS:
        step = deviation_after(waves["time"], waves[name], release - 0.5e-6)
        print(f"{name}_release_step_pct = {step * 100:.3f}")
    check_settled(figures, ("ib_latch", "ib_fine"), at=settled_at(args.ramp))
    if times["t1pct_us"] > settled_at(args.ramp):
        raise dco.MeasurementError(f"{slowest} settles within {SETTLE:.0%} only at "
                                   f"{times['t1pct_us'] * 1e6:.3f} us")
    print(f"deck = {workdir / 'startup.spice'}")


if __name__ == "__main__":
    main()
