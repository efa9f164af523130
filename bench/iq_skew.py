#!/usr/bin/env python3
"""I/Q skew bench: nbc_div4 clocked by the DCO at 3.2 GHz, with its outputs on their next stages.

The search points for the band and fine code and the skew run share one circuit text, so a
mismatch sample draws the same devices in each and is searched on its own ring.
"""
import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import measure  # noqa: E402
import model_dco  # noqa: E402
import model_soa  # noqa: E402
import quadrature  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 3.2e9
# a sample's ring 0.4 % faster moved its skew by 0.03 ps
FREQUENCY_TOLERANCE = 0.01
BLOCKS = ["nbc_bias", "nbc_dco", "nbc_div4", "nbc_tspc78", "nbc_drv"]
DRIVER_LOAD = "150f"

# Search point: the ring from its kick, measured after SEARCH_SKIP rising crossings. Mismatch
# moved the ring by -14 to +23 % at one code in 30 samples, and the estimate scaled to the point
# then gave the band and code of the target within 0.6 %, in another band too.
SEARCH_CYCLES = 8
SEARCH_SKIP = 3
SEARCH_STEPS = 50
SKEW_RUNS = 2

# Skew run, in I cycles of two DCO cycles. The skew alternates by 0.7 ps between odd and even
# I cycles, the rate at which TFF2 toggles, and its cycles from the third on lie within 0.04 ps
# of a long run's, so an even count of cycles is taken after four. The first I rising edge comes 1.4
# or 3.4 DCO cycles after the kick, by the state in which the divider starts.
START_CYCLES = 5
SETTLE_CYCLES = 4
MEASURED_CYCLES = 8
SKEW_STEPS = 50

# the CML outputs of TFF1 as well, so that a sample's skew splits into the latches' and the converters' parts
SAVED = ["dco_p", "dco_n", "i_cmos", "q_cmos", "clk_i", "clk_q", "xdiv.i", "xdiv.in", "xdiv.q", "xdiv.qn"]


class BenchError(RuntimeError):
    pass


def log(message):
    for line in str(message).splitlines() or [""]:
        print(f"# {line}", flush=True)


# deck

def circuit(corner, header, nodeset=""):
    """Everything but the control block: one text for the search and the skew run, so that both
    draw the same mismatch for every device."""
    vdd, _ = model_dco.supplies(corner)
    ports = model_soa.cell_ports(model_soa.cells_text())
    codes = "\n".join(f"V{name} {name} 0 DC 0" for name in model_dco.code_levels(0, 0, vdd))
    bands = {f"band{k}": f"band{k}" for k in range(5)}
    lines = [
        model_soa.instance("Xbias", "nbc_bias", ports, {}),
        model_soa.instance("Xdco", "nbc_dco", ports, {"outp": "dco_p", "outn": "dco_n", **bands}),
        "XCroute_p dco_p 0 cparasitic C=15f",
        "XCroute_n dco_n 0 cparasitic C=15f",
        model_soa.instance("Xdiv", "nbc_div4", ports, {"inp": "dco_p", "inn": "dco_n", "clk_i": "i_cmos",
                                                      "clk_q": "q_cmos", "fb": "fb4"}),
        model_soa.instance("Xtspc", "nbc_tspc78", ports, {"clk": "fb4", "out": "fb"}),
        model_soa.instance("Xdrv_i", "nbc_drv", ports, {"in": "i_cmos", "out": "clk_i"}),
        model_soa.instance("Xdrv_q", "nbc_drv", ports, {"in": "q_cmos", "out": "clk_q"}),
    ]
    if "tap_i" not in ports["nbc_div4"]:
        raise BenchError("nbc_div4 has no tap_i port, so its calibration tap is not loaded as in the top")
    return f"""{header}
{spice.cells(BLOCKS)}

* supplies
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}

* codes, set by the control block, and mode 32
{codes}
Vdiv8 div8 0 {vdd:g}

* bias, ring, divider and its loads as in nbc_top
{chr(10).join(lines)}

* outputs into their next stages
Cload_i clk_i 0 {DRIVER_LOAD}
Cload_q clk_q 0 {DRIVER_LOAD}
XCfb fb 0 cparasitic C=10f

* The tap's route to the PFD, and the clock pins of its two calibration flops (sg13g2_dfrbpq_1,
* 2.8 fF each in the typical Liberty). The flops themselves moved the skew by under 0.001 ps.
XCtap tap_i 0 cparasitic C=10f
XCpins tap_i 0 cparasitic C=6f

* a 20 fC kick breaks the ring's symmetric start
Ikick 0 dco_p PWL(0 0 10p 1m 30p 1m 40p 0)

{model_soa.TSPC_STATE}
{nodeset}
.save {" ".join(f"v({net})" for net in SAVED)}
.options method=trap klu
"""


def code_lines(band, fine, vdd):
    return [f"alter V{name} dc = {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items()]


def state_deck(corner, band, fine, name, nodeset):
    """The circuit at the nominal models of the corner, written out at its operating point."""
    vdd, _ = model_dco.supplies(corner)
    control = [*code_lines(band, fine, vdd), "tran 1p 2p 0 1p", "rusage all", f"wrnodev {name}.ic"]
    return (f"* I/Q skew operating point, {corner}, band {band} fine {fine}\n"
            f"{circuit(corner, nominal_header(corner), nodeset)}.control\n{chr(10).join(control)}\n.endc\n.end\n")


def search_deck(corner, band, fine, name, nodeset):
    vdd, _ = model_dco.supplies(corner)
    # a ring 20 % slower than its estimate still shows SEARCH_SKIP + 3 rising crossings
    period = 1 / dco.estimate(band, fine, corner)
    step = period / SEARCH_STEPS
    control = ["set wr_singlescale", "set wr_vecnames", *code_lines(band, fine, vdd),
               f"tran {step:.4g} {SEARCH_CYCLES * period:.4g} 0 {step:.4g}", "rusage all",
               f"wrdata {name}.txt v(dco_p) v(dco_n)"]
    return (f"* I/Q skew search, {corner}, band {band} fine {fine}\n{circuit(corner, spice.header(corner), nodeset)}"
            f".control\n{chr(10).join(control)}\n.endc\n.end\n")


def skew_deck(corner, band, fine, nodeset, settle, cycles, steps=SKEW_STEPS):
    vdd, _ = model_dco.supplies(corner)
    period = 1 / TARGET_HZ
    step = period / steps
    # the kick and the divider's first toggles come before the first I edge
    stop = (START_CYCLES + 2 * (settle + cycles) + 1) * period
    control = ["set wr_singlescale", "set wr_vecnames", *code_lines(band, fine, vdd),
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "rusage all",
               f"wrdata skew.txt {' '.join(f'v({net})' for net in SAVED)}"]
    return (f"* I/Q skew, {corner}, band {band} fine {fine}\n{circuit(corner, spice.header(corner), nodeset)}.control\n"
            f"{chr(10).join(control)}\n.endc\n.end\n")


# operating point

# From the all-zero start the operating point of some mismatch samples fails on a NaN in an
# HBT's thermal node, and gmin, source and transient stepping all fail. Started by .nodeset from
# the nominal operating point at the same band and code it converges, and faster. The code must
# match, because the nominal nodes of another band led Newton into the same NaN.
class NominalStart:
    """.nodeset text for each band and code, from runs of the circuit at the nominal models."""

    def __init__(self, corner, workdir):
        self.corner, self.workdir = corner, Path(workdir)
        self.found, self.last, self.cpu = {}, "", 0.0

    def at(self, band, fine):
        if (band, fine) not in self.found:
            name = f"state_b{band}_f{fine}"
            try:
                text = spice.run(state_deck(self.corner, band, fine, name, ""), self.workdir, name)
            except spice.SimulationError:
                # started from zero, with the last band and code's nodes as the fallback
                if not self.last:
                    raise
                log(f"nominal operating point at band {band} fine {fine} failed from zero, run again from "
                    "the last one")
                text = spice.run(state_deck(self.corner, band, fine, name, self.last), self.workdir, name)
            self.cpu += spice.run_statistics(text)["cpu_seconds"]
            self.last = nodesets(self.workdir / f"{name}.ic")
            self.found[(band, fine)] = self.last
        return self.found[(band, fine)]


def nominal_header(corner):
    """The corner's header without the mismatch sections that a sample's header selects."""
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", spice.header(corner), flags=re.MULTILINE)


def nodesets(path):
    """.nodeset lines for every node of a wrnodev file that no source or .ic holds."""
    held = set(re.findall(r"v\(([^)]+)\)", model_soa.TSPC_STATE)) | {"vcc", "vdd", "div8"}
    held |= set(model_dco.code_levels(0, 0, 1.0))
    if not Path(path).is_file():
        raise BenchError(f"no nominal operating point {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.ic v\(([^)]+)\) = (\S+)$", line.strip())
        if not match or match.group(1) in held:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"the nominal operating point in {path} holds {line}")
        lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if len(lines) < 100:
        raise BenchError(f"the nominal operating point in {path} has {len(lines)} nodes")
    return "\n".join(lines)


# search

def ring_frequency(path):
    """Frequency of the ring of one search point, after SEARCH_SKIP rising crossings."""
    data = measure.read_wrdata(path, ["v(dco_p)", "v(dco_n)"])
    return quadrature.ring_frequency(data["time"], data["v(dco_p)"] - data["v(dco_n)"], SEARCH_SKIP)


def estimated_code(band, corner, scale=1.0):
    """The code of a band whose estimate, times scale, lies nearest the target, and its error."""
    frequencies = scale * np.array([dco.estimate(band, code, corner) for code in range(model_dco.FINE_MAX + 1)])
    fine = int(np.argmin(np.abs(frequencies - TARGET_HZ)))
    return fine, frequencies[fine] / TARGET_HZ - 1


def first_guess(corner, scale=1.0):
    """The band whose estimated code for the target lies nearest the centre, and that code."""
    best = None
    for band in range(model_dco.BANDS):
        fine, error = estimated_code(band, corner, scale)
        if abs(error) < 0.01 and (best is None or abs(fine - model_dco.FINE_CENTRE) < abs(best[1] - model_dco.FINE_CENTRE)):
            best = (band, fine)
    if best is None:
        raise BenchError(f"no band of the estimate holds {TARGET_HZ / 1e9:.1f} GHz at {corner}")
    return best


def search(corner, workdir, start):
    """Band and fine code for the target from one point of the ring at the estimate's code: the
    point's own code where it lies within half the tolerance, else the band and code of the
    estimate scaled to it. Returns (band, fine, CPU seconds)."""
    band, fine = first_guess(corner)
    name = "search"
    text = run_started(lambda nodeset: search_deck(corner, band, fine, name, nodeset), start.at(band, fine),
                       workdir, name)
    found = ring_frequency(Path(workdir) / f"{name}.txt")
    scale = found / dco.estimate(band, fine, corner)
    log(f"band {band} fine {fine}: {found / 1e9:.4f} GHz, {scale:.4f} times the estimate, "
        f"run {Path(workdir) / name}.spice")
    if abs(found / TARGET_HZ - 1) > FREQUENCY_TOLERANCE / 2:
        band, fine = first_guess(corner, scale)
    return band, fine, spice.run_statistics(text)["cpu_seconds"]


# A mismatch sample whose Newton run, led by the nominal nodes, ends on an HBT's thermal NaN can
# still have an operating point of its own, so such a deck runs once more from zero.
def run_started(deck, nodeset, workdir, name):
    try:
        return spice.run(deck(nodeset), workdir, name)
    except spice.SimulationError as error:
        if not nodeset:
            raise
        log(f"{name} failed from the nominal operating point ({str(error).splitlines()[0][:120]}), run again from zero")
    return spice.run(deck(""), workdir, name)


# bench

def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def skew_run(corner, workdir, band, fine, nodeset, settle, cycles, steps=SKEW_STEPS):
    """The skew figures of one run at a band and code."""
    vdd, _ = model_dco.supplies(corner)
    text = run_started(lambda given: skew_deck(corner, band, fine, given, settle, cycles, steps), nodeset, workdir,
                       "skew")
    stats = spice.run_statistics(text)
    time, ring, clk_i, clk_q = quadrature.read_run(Path(workdir) / "skew.txt", "v(dco_p)", "v(dco_n)",
                                                  "v(i_cmos)", "v(q_cmos)")
    found = quadrature.quadrature_skew(time, ring, clk_i, clk_q, vdd / 2, settle, cycles)
    data = measure.read_wrdata(Path(workdir) / "skew.txt", ["v(clk_i)", "v(clk_q)", "v(xdiv.i)", "v(xdiv.in)",
                                                            "v(xdiv.q)", "v(xdiv.qn)"])
    at_drivers = quadrature.quadrature_skew(time, ring, data["v(clk_i)"], data["v(clk_q)"], vdd / 2,
                                            settle, cycles)
    at_cml = quadrature.quadrature_skew(time, ring, data["v(xdiv.i)"] - data["v(xdiv.in)"],
                                        data["v(xdiv.q)"] - data["v(xdiv.qn)"], 0.0, settle, cycles)
    return found, {"drivers": at_drivers, "cml": at_cml}, stats


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="settling I cycles")
    parser.add_argument("--cycles", type=int, default=MEASURED_CYCLES, help="measured I cycles")
    parser.add_argument("--steps", type=int, default=SKEW_STEPS, help="time steps a DCO cycle")
    args = parser.parse_args()
    corner = args.corner
    workdir = Path(args.workdir or ROOT / "runs" / "iq_skew" / corner).resolve()
    spice.prepare(workdir)
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal)"
    log(f"corner {corner}, mismatch seed {seed}, run folder {workdir}")

    try:
        start = NominalStart(corner, workdir)
        band, fine, search_cpu = search(corner, workdir, start)
        log(f"band {band} fine {fine} for {TARGET_HZ / 1e9:.1f} GHz, search {search_cpu:.1f} CPU-s")
        for attempt in range(SKEW_RUNS):
            found, others, stats = skew_run(corner, workdir, band, fine, start.at(band, fine), args.settle,
                                                args.cycles, args.steps)
            ring_hz = 1 / found["ring_period_s"]
            if abs(ring_hz / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
                break
            log(f"the ring runs at {ring_hz / 1e9:.4f} GHz at band {band} fine {fine}")
            band, fine = first_guess(corner, ring_hz / dco.estimate(band, fine, corner))
        else:
            raise BenchError(f"the ring is more than {100 * FREQUENCY_TOLERANCE:g} % from {TARGET_HZ / 1e9:.1f} GHz "
                             f"after {SKEW_RUNS} skew runs")
        log(f"nominal operating points {start.cpu:.1f} CPU-s in {len(start.found)} runs")
    except (spice.SimulationError, measure.MeasurementError, BenchError) as error:
        log(f"no skew: {error}")
        log(f"CPU of the run: {cpu_seconds():.1f} s")
        return 1

    skews = found["skews_s"] * 1e12
    log(f"ring {1e-9 / found['ring_period_s']:.4f} GHz, I {1e-9 / found['i_period_s']:.4f} GHz, "
        f"skew over I cycles {args.settle} to {args.settle + args.cycles - 1}: mean {skews.mean():.3f} ps, "
        f"least {skews.min():.3f} ps, most {skews.max():.3f} ps")
    log(f"at the driver outputs: mean {others['drivers']['skew_s'] * 1e12:.3f} ps")
    log(f"at the CML outputs i and q: mean {others['cml']['skew_s'] * 1e12:.3f} ps")
    log(f"skew run {workdir / 'skew.spice'}: {stats['accepted']:.0f} steps, {stats['ms_per_step']:.2f} ms a step, "
        f"{stats['cpu_seconds']:.1f} CPU-s")
    log(f"CPU of the run: {cpu_seconds():.1f} s, load {os.getloadavg()[0]:.1f}")
    print(f"skew_ps = {found['skew_s'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
