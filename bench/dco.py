#!/usr/bin/env python3
"""DCO frequency by transient: nbc_bias and nbc_dco at one corner, band and fine code."""
import argparse
import os
import resource
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402

ROOT = HERE.parent
NETLIST = ROOT / "build" / "netlist"
RUNS = ROOT / "runs" / "dco"

STEPS_PER_CYCLE = 50
SKIP_CYCLES = 5
MEASURED_CYCLES = 6
TAIL_CYCLES = 1.5
MIN_SWING = 0.05


class MeasurementError(ValueError):
    pass


def rising_crossings(times, values, level=0.0):
    """Times where values cross level going up, by linear interpolation."""
    if len(times) != len(values):
        raise MeasurementError("time and value columns differ in length")
    if len(times) < 3:
        raise MeasurementError("waveform has fewer than three points")
    found = []
    for i in range(1, len(times)):
        t0, t1 = times[i - 1], times[i]
        if not t1 > t0:
            raise MeasurementError(f"time does not increase at point {i}")
        v0, v1 = values[i - 1] - level, values[i] - level
        if v0 < 0 <= v1:
            found.append(t0 + (t1 - t0) * (-v0) / (v1 - v0))
    return found


def mean_period(times, values, skip=0.0, cycles=MEASURED_CYCLES, min_swing=MIN_SWING):
    """Mean period over the last `cycles` whole cycles after `skip`, from rising zero crossings."""
    kept = [(t, v) for t, v in zip(times, values) if t >= skip]
    if len(kept) < 3:
        raise MeasurementError("no waveform after the skipped start-up")
    swing = max(v for _, v in kept) - min(v for _, v in kept)
    if not swing >= min_swing:
        raise MeasurementError(f"swing {swing:.3g} V is below {min_swing} V, not oscillating")
    edges = rising_crossings([t for t, _ in kept], [v for _, v in kept])
    if len(edges) < cycles + 1:
        raise MeasurementError(f"{len(edges)} rising crossings, need {cycles + 1}")
    edges = edges[-(cycles + 1):]
    return (edges[-1] - edges[0]) / cycles


def read_columns(path):
    """Time and value from an ngspice wrdata file of one vector."""
    times, values = [], []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected two columns, got {len(fields)}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if not times:
        raise MeasurementError(f"{path} holds no data")
    return times, values


# measured curves at each corner's own temperature: 1/f at the centre code is close to
# linear in the band, and the fine code spans about 22 to 26 % around it
BAND_NS = (0.2329, 0.008147, 1.428e-5)
CORNERS = {"tt": (1.0, 0.245), "slow": (0.812, 0.235), "fast": (1.226, 0.255)}
FINE_SQUARE = 0.025


def estimate(band, fine, corner=None):
    """Expected frequency in Hz, which sets the time step and the run length."""
    scale, linear = CORNERS.get(corner, CORNERS["tt"])
    x = fine / 255 - 0.502
    centre_ns = BAND_NS[0] + BAND_NS[1] * band + BAND_NS[2] * band * band
    return scale * (1 + linear * x + FINE_SQUARE * x * x) / (centre_ns * 1e-9)


def timing(guess):
    """Time step, stop time and start of the measured window for an expected frequency."""
    period = 1 / guess
    step = period / STEPS_PER_CYCLE
    stop = (SKIP_CYCLES + MEASURED_CYCLES + TAIL_CYCLES) * period
    return step, stop, SKIP_CYCLES * period


def code_sources(band, fine):
    lines = []
    for k in range(5):
        level = "vdd" if band >> k & 1 else "0"
        lines.append(f"Vband{k} band{k} 0 {{{level}}}")
    for k in range(8):
        level = "vdd" if fine >> k & 1 else "0"
        lines.append(f"Vfine{k} fine{k} 0 {{{level}}}")
    return "\n".join(lines)


def divider_ports():
    """Port names of nbc_div4 in the netlist that the deck includes."""
    given = os.environ.get("SIGNOFF_NETLIST")
    path = Path(given) if given else NETLIST / "nbc_div4.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "nbc_div4":
            return [w for w in words[2:] if "=" not in w]
    raise MeasurementError(f"no nbc_div4 in {path}")


def load_lines(divider):
    """The ring output's load: the divider itself as in the top, or the dummy of nbc_dco."""
    if divider:
        # the calibration tap, where the divider has one, sees about a flop input
        tap = "tap_i" in divider_ports()
        return f"""* the divider on its route, as in nbc_top, its outputs on driver-sized loads
XCroute_p outp 0 cparasitic C=15f
XCroute_n outn 0 cparasitic C=15f
Xdiv vcc vdd 0 ib_cml ib_conv outp outn clk_i clk_q fb{" tap_i" if tap else ""} nbc_div4
Ci clk_i 0 20f
Cq clk_q 0 20f
Cfb fb 0 30f{chr(10) + "Ctap tap_i 0 5f" if tap else ""}"""
    return """* divider bias currents end in their own diodes
XQcml ib_cml ib_cml 0 0 npn13G2 Nx=1
XQconv ib_conv ib_conv 0 0 npn13G2 Nx=1
Xload vcc 0 outp outn nbc_dco_load"""


def deck(corner, band, fine, temp=None, wave="wave.txt", extra_control=(), divider=False, guess=None):
    if not 0 <= band <= 31 or not 0 <= fine <= 255:
        raise ValueError("band must be 0..31 and fine 0..255")
    step, stop, skip = timing(guess or estimate(band, fine, corner))
    bands = " ".join(f"band{k}" for k in range(5))
    fines = " ".join(f"fine{k}" for k in range(8))
    control = [f"wrdata {wave} v(outp)-v(outn)", *extra_control]
    return f"""* DCO frequency, {corner}, band {band}, fine {fine}
{spice.header(corner, temp)}
{spice.cells(['nbc_bias', 'nbc_dco', 'nbc_div4'] if divider else ['nbc_bias', 'nbc_dco'])}

* supplies
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}

* codes
{code_sources(band, fine)}

Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
Xdco vcc vdd 0 ib_tail ib_latch ib_fine {bands} {fines} outp outn nbc_dco
{load_lines(divider)}

* a 20 ps kick breaks the symmetric start
Ikick 0 outp PWL(0 0 10p 100u 30p 100u 40p 0)

* tran and meas stay inside the control block, so batch mode runs the transient once
.options method=trap klu
.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
meas tran icc avg i(vcc) from={skip:.4g} to={stop:.4g}
meas tran idd avg i(vdd) from={skip:.4g} to={stop:.4g}
{chr(10).join(control)}
.endc
.end
"""


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def frequency(corner, band, fine, temp=None, workdir=None, details=False, divider=False):
    """DCO frequency in Hz from the mean period of the last cycles of one transient.

    The time step is a 50th of the expected period. A ring that runs more than 4 % faster
    than expected, or too slowly for the measured cycles to fit, is run once more with the
    time step taken from the first run.
    """
    name = f"{corner}_b{band}_f{fine}" + ("" if temp is None else f"_t{temp}")
    workdir = Path(workdir) if workdir else RUNS / name
    guess = estimate(band, fine, corner)
    started, cpu_started = time.perf_counter(), cpu_seconds()
    runs = 0
    while True:
        runs += 1
        log = spice.run(deck(corner, band, fine, temp, divider=divider, guess=guess), workdir, "dco")
        times, values = read_columns(workdir / "wave.txt")
        try:
            found = 1 / mean_period(times, values, skip=timing(guess)[2])
        except MeasurementError as error:
            if runs > 1 or "rising crossings" not in str(error):
                raise
            guess *= 0.6
            continue
        if runs == 1 and not 0.75 * guess < found < 1.04 * guess:
            guess = found
            continue
        break
    if not details:
        return found
    figures = spice.measures(log)
    return {"f": found, "icc": -figures["icc"], "idd": -figures["idd"],
            "seconds": time.perf_counter() - started, "cpu_seconds": cpu_seconds() - cpu_started,
            "runs": runs, "deck": str(workdir / "dco.spice")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fine", type=int, required=True)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--workdir")
    args = parser.parse_args()
    result = frequency(args.corner, args.band, args.fine, args.temp, args.workdir, details=True)
    print(f"f_ghz = {result['f'] / 1e9:.5f}")
    print(f"icc_ma = {result['icc'] * 1e3:.4f}")
    print(f"idd_ma = {result['idd'] * 1e3:.4f}")
    print(f"seconds = {result['seconds']:.1f}")
    print(f"cpu_seconds = {result['cpu_seconds']:.1f}")
    print(f"deck = {result['deck']}")


if __name__ == "__main__":
    main()
