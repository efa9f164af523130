#!/usr/bin/env python3
"""Divider bench: nbc_div4 and nbc_tspc78 driven by the DCO at its own band and fine codes."""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import divider_measure  # noqa: E402
import measure  # noqa: E402
import model_dco  # noqa: E402
import model_soa  # noqa: E402
import spice  # noqa: E402

BLOCKS = ["nbc_bias", "nbc_dco", "nbc_div4", "nbc_tspc78", "nbc_drv", "nbc_pfd"]
WORKERS = 2

# Points: the far ends of the sweep and one in the middle. A failing far end would leave the
# range at the middle point, so the point just outside the specification's range on that side
# runs then as well, and decides whether the range still holds the specification's.
FAR_GHZ = (2.0, 4.4)
MIDDLE_GHZ = 3.1
NEAR_GHZ = (2.3, 3.9)
INSIDE_GHZ = 3.0

# A transient can stop on an npn13G2's self-heating NaN, at points that change with the method
# and the step. In the runs made while the bench was built, trapezoidal integration stopped 2 of
# 8 points at slow (105 C) and Gear none of 10, while at fast (-40 C) Gear stopped 5 of 10 and
# trapezoidal none of 11. So a corner below COLD integrates by trapezoidal, any other by Gear. A point that stops all the same
# runs once more alone by each of RETRIES (method, share of the step) in turn, and the log says
# so. At 30 steps a ring period Gear reads the ring about 1 % slower than trapezoidal
# integration, which reads it 0.2 % slower than at 50. Both stopped the 2.0 GHz point at tt with
# 15 ps steps, hence MAX_STEP.
COLD = 0
RETRIES = {"trap": (("gear", 1.0), ("trap", 0.8)), "gear": (("trap", 1.0), ("gear", 0.8))}

# The whole deck's operating point from rest can fail on the same NaN, and whether it does
# changes with the code: at slow-passives-fast band 14 fine 129 failed while fine 128 and 131
# converged, and so did fine 129 with a gmin ten times the default. A point without an
# operating point runs again alone with OP_GMIN, which moves no current by more than 10 pA a
# volt, before the retries above.
OP_GMIN = 1e-11
STEPS_PER_CYCLE = 30
ESTIMATE_HEADROOM = 1.05
MAX_STEP = 12e-12

# At a crossing the estimate of the corner it starts from can be far off (band 6 fine 141, set
# for 4.4 GHz, ran at 3.22 GHz at fast-passives-slow). A point whose ring falls short of its
# target by more than RETARGET, on the side that narrows the sweep, runs once more at the code
# that the estimate scaled by its own frequency gives.
RETARGET = 0.03

# Run plan in ring periods from the first ring edge. I, Q and the TSPC clock are judged from
# JUDGE_START on. The ring has its swing from its first period (0.220 V of a settled 0.224 V at
# slow), so the periods before JUDGE_START are the divider's own start from its operating point,
# where the first fb period at slow came 4.7 ring periods long. The counter's first edge came
# 13.5 ring periods in at the latest (fast, 4.4 GHz). The mode line rises between the counter's first and
# second choice of mode (the second and ninth TSPC clocks), so its first whole period is counted
# at divide by 7 and its second at divide by 8.
JUDGE_START = 3
TSPC_RATIOS = (28, 32)
TSPC_LEAD = 16
TSPC_TAIL = 1
MODE_SWITCH = 16
MODE_EDGE = 100e-12
DIV4_PLAN = 24
RUN_MARGIN = 1.04
RETRY_MARGIN = 1.15

SIGNALS = {"i": "i_cmos", "q": "q_cmos", "fb": "fb4", "tspc": "fb"}
RATIOS = {"i": 2, "q": 2, "fb": 4}

# nbc_div4's supply currents are read across sense resistors, and its power is averaged over
# whole fb periods of the judged window. A zero-volt source in each supply took five times the
# Newton iterations of the same deck without (slow, 6 ns), while 0.1 ohm left them unchanged and
# drops less than 1 mV. ib_cml and ib_conv come from nbc_bias on the common vcc.
SENSE_OHMS = 0.1
SUPPLIES = {"vcc": ("v(vcc)", "v(vcc_div4)"), "vdd": ("v(vdd)", "v(vdd_div4)")}
POWER_PERIODS = 4


class BenchError(RuntimeError):
    pass


# (run, CPU seconds of its ngspice process, accepted time steps) of every run that finished
COSTS = []


def log(message):
    """A comment line for each line of the message, so that nothing in it reads as a figure."""
    for line in str(message).splitlines() or [""]:
        print(f"# {line}", flush=True)


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


# points

def estimate(band, fine, corner):
    """Estimated DCO frequency (Hz); a crossing takes the estimate of the corner it starts from."""
    return dco.estimate(band, fine, spice.CROSSINGS.get(corner, (corner, {}))[0])


def codes_for(target, corner, scale=1.0):
    """(band, fine, end) for a target in Hz: the band whose centre code lies nearest, and the fine
    code nearest the target in it, by the estimate times scale. Beyond the DCO's reach the code is
    its fastest or slowest setting, and end says "top" or "bottom"; otherwise end is None."""
    def guess(band, fine):
        return scale * estimate(band, fine, corner)

    if target >= guess(0, model_dco.FINE_MAX):
        return 0, model_dco.FINE_MAX, "top"
    if target <= guess(model_dco.BANDS - 1, 0):
        return model_dco.BANDS - 1, 0, "bottom"
    band = min(range(model_dco.BANDS), key=lambda b: abs(math.log(guess(b, model_dco.FINE_CENTRE) / target)))
    fine = min(range(model_dco.FINE_MAX + 1), key=lambda f: abs(math.log(guess(band, f) / target)))
    return band, fine, None


def point_for(target, corner, scale=1.0):
    band, fine, end = codes_for(target * 1e9, corner, scale)
    return {"target_ghz": target, "band": band, "fine": fine, "end": end,
            "estimate": scale * estimate(band, fine, corner), "scale": scale}


def retargets(points, results, corner):
    """(index, point) for each point to run again from its own frequency, and a log line for each.

    A point short of its target by more than RETARGET is one below a target above the middle, above
    a target below it, or off either way at the middle. Its new code comes from the estimate
    scaled by the frequency that the point showed over the one expected at its code. A point
    whose new code has run already is kept.
    """
    chosen, lines = [], []
    taken = {(point["band"], point["fine"]) for point in points}
    for index, (point, result) in enumerate(zip(points, results)):
        if "f_ghz" not in result:
            continue
        miss = result["f_ghz"] / point["target_ghz"] - 1
        if point["target_ghz"] > MIDDLE_GHZ:
            short = miss < -RETARGET
        elif point["target_ghz"] < MIDDLE_GHZ:
            short = miss > RETARGET
        else:
            short = abs(miss) > RETARGET
        if not short:
            continue
        scale = point.get("scale", 1.0) * result["f_ghz"] * 1e9 / point["estimate"]
        again = point_for(point["target_ghz"], corner, scale)
        if (again["band"], again["fine"]) in taken:
            continue
        taken.add((again["band"], again["fine"]))
        lines.append(f"band {point['band']} fine {point['fine']} ran at {result['f_ghz']:.3f} GHz for a target of "
                     f"{point['target_ghz']:g} GHz, so the target runs again at band {again['band']} fine "
                     f"{again['fine']}, from the estimate times {scale:.3f}")
        chosen.append((index, again))
    return chosen, lines


def distinct(points):
    """The points in order of frequency, each code once."""
    found = {}
    for point in points:
        found.setdefault((point["band"], point["fine"]), point)
    return sorted(found.values(), key=lambda p: p["estimate"])


def measured_scale(points, results, target):
    """The scale of the estimate that the run nearest the target in frequency showed, or 1."""
    runs = [(point, result) for point, result in zip(points, results) if "f_ghz" in result]
    if not runs:
        return 1.0
    point, result = min(runs, key=lambda run: abs(math.log(run[1]["f_ghz"] / target)))
    return point.get("scale", 1.0) * result["f_ghz"] * 1e9 / point["estimate"]


def near_points(corner, far, results):
    """The near point of each side whose far point fails while the middle divides, and a log line
    for each such side."""
    chosen, lines = [], []
    inside = next(i for i, p in enumerate(far) if p["target_ghz"] == MIDDLE_GHZ)
    middle = far[inside]
    if not results[inside]["ok"]:
        return chosen, lines
    for side, target in enumerate(NEAR_GHZ):
        edge = FAR_GHZ[side]
        index = next(i for i, p in enumerate(far) if p["target_ghz"] == edge)
        if results[index]["ok"]:
            continue
        near = point_for(target, corner, measured_scale(far, results, target))
        if (near["band"], near["fine"]) in ((far[index]["band"], far[index]["fine"]), (middle["band"], middle["fine"])):
            lines.append(f"the far point for {edge:g} GHz fails and {target:g} GHz has no code of its own, so it "
                         "was not run")
            continue
        lines.append(f"the far point for {edge:g} GHz fails, so {target:g} GHz runs as well")
        chosen.append(near)
    return chosen, lines


# deck

def netlists():
    """The cells' text and include lines: signoff's netlist where it gave one, and the built
    blocks for every cell that it does not define."""
    texts, lines = [], []
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        texts.append(model_soa.expand_includes(given))
        lines.append(f'.include "{given}"')
    defined = set(model_soa.read_subcircuits("\n".join(texts)))
    for block in BLOCKS:
        if block in defined:
            continue
        path = ROOT / "build" / "netlist" / f"{block}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlists")
        texts.append(path.read_text())
        lines.append(f'.include "{path}"')
    if "sg13g2_buf_2" not in defined:
        lines.append(f'.include "{spice.stdcells()}"')
    return "\n".join(texts), "\n".join(lines)


# What nbc_pfd presents to the feedback and the calibration tap: its input cells, joined as in
# nbc_pfd. They gave the same edges as the whole PFD within 0.001 ps (--whole-pfd) for 60 % of
# its cost, because ngspice evaluates every idle flop of the rest at every step.
PFD_INPUTS = """Xfbclk fb_clk fb vdd 0 sg13g2_buf_2
Xcala cal_a tap_i cal ref_arm vdd 0 sg13g2_dfrbpq_1
Xcalb cal_b tap_i cal_a ref_arm vdd 0 sg13g2_dfrbpq_1
Xmuxfb fbm fb cal_b cal vdd 0 sg13g2_mux2_1"""


def pfd_lines(ports, whole):
    """The PFD's load, with its other inputs held: reference low, normal mode, no dither."""
    if whole:
        held = ["ref_clk", "cal", "dith0", "dith1", "dith2"]
        load = model_soa.instance("Xpfd", "nbc_pfd", ports, {"ref": "ref_clk"})
    else:
        held = ["ref_arm", "cal"]
        load = PFD_INPUTS
    return "\n".join([f"Vhold_{net} {net} 0 0" for net in held] + [load])


def top_lines(ports, whole_pfd=False):
    """Bias, ring, divider, TSPC, drivers and the PFD's load, joined as in nbc_top."""
    bands = {f"band{k}": f"band{k}" for k in range(5)}
    instance = model_soa.instance
    return "\n".join([
        instance("Xbias", "nbc_bias", ports, {}),
        instance("Xdco", "nbc_dco", ports, {"outp": "dco_p", "outn": "dco_n", **bands}),
        "XCroute_p dco_p 0 cparasitic C=15f",
        "XCroute_n dco_n 0 cparasitic C=15f",
        f"Rsense_vcc vcc vcc_div4 {SENSE_OHMS:g}",
        f"Rsense_vdd vdd vdd_div4 {SENSE_OHMS:g}",
        instance("Xdiv", "nbc_div4", ports, {"vcc": "vcc_div4", "vdd": "vdd_div4", "inp": "dco_p", "inn": "dco_n",
                                             "clk_i": "i_cmos", "clk_q": "q_cmos", "fb": "fb4"}),
        instance("Xtspc", "nbc_tspc78", ports, {"clk": "fb4", "out": "fb"}),
        instance("Xdrv_i", "nbc_drv", ports, {"in": "i_cmos", "out": "clk_i"}),
        instance("Xdrv_q", "nbc_drv", ports, {"in": "q_cmos", "out": "clk_q"}),
        pfd_lines(ports, whole_pfd),
    ])


# The counter starts in state 1100 (q0 to q3) with its output low, as after the clock edge that
# entered 1100. Its first choice of mode is on leaving 1110, at the second clock, and its output
# rises on the third. In 1100 only the third flop's input differs from its output, so a runt on
# the TSPC clock while the divider starts from rest can at most advance the counter to 1110,
# which is in both cycles. A start in 1110 let such a runt clear q0 alone, and the counter then
# left its cycle (fast, 3.9 GHz). Every dynamic node is given, because a counter clocked by a
# ring at rest has no operating point of its own.
TSPC_START = """.ic v(xtspc.xflop0.x)=0 v(xtspc.xflop0.y)={vdd} v(xtspc.xflop1.x)=0 v(xtspc.xflop1.y)={vdd}
+ v(xtspc.xflop2.x)=0 v(xtspc.xflop2.y)=0 v(xtspc.xflop2.s3)={vdd-0.36}
+ v(xtspc.xflop3.x)={vdd} v(xtspc.xflop3.y)=0 v(xtspc.xflop3.s3)={vdd-0.36}
+ v(xtspc.xretime.x)={vdd} v(xtspc.xretime.y)=0 v(xtspc.xretime.s3)={vdd-0.36}
+ v(xtspc.q0)={vdd} v(xtspc.q1)={vdd} v(xtspc.q2)=0 v(xtspc.q3)=0 v(fb)=0"""


def supply_columns():
    return [column for pair in SUPPLIES.values() for column in pair]


def plan_cycles(block):
    """Ring periods that a run is judged over."""
    return DIV4_PLAN if block == "div4" else TSPC_LEAD + sum(TSPC_RATIOS) + TSPC_TAIL


def point_control(point, index, name, vdd, block, length, step_scale=1.0):
    """Control lines of one point: codes, mode line, transient and its waveform file.

    The mode line starts low (divide by 7) and rises between the counter's first and second
    choice of mode. In the div4 block it stays high.
    """
    lines = [f"alter V{line} dc = {level:g}"
             for line, level in model_dco.code_levels(point["band"], point["fine"], vdd).items()]
    period = 1 / point["estimate"]
    if block == "div4":
        lines.append(f"alter @Vdiv8[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]")
    else:
        switch = MODE_SWITCH * period
        lines.append(f"alter @Vdiv8[pwl] = [ 0 0 {switch:.4e} 0 {switch + MODE_EDGE:.4e} {vdd:g} ]")
    step = step_scale * min(period / (STEPS_PER_CYCLE * ESTIMATE_HEADROOM), MAX_STEP)
    stop = length * plan_cycles(block) * period
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {name}_point{index}.txt v(dco_p) v(dco_n) "
              + " ".join(f"v({net})" for net in SIGNALS.values()) + " " + " ".join(supply_columns()),
              "destroy all"]
    return lines, stop


def deck(corner, points, name, block, lengths, whole_pfd=False, method="gear", step_scale=1.0, gmin=None):
    """Deck text, and the stop time of each point."""
    vdd, _ = model_dco.supplies(corner)
    text, includes = netlists()
    ports = model_soa.cell_ports(text)
    control, stops = [], []
    for index, (point, length) in enumerate(zip(points, lengths)):
        lines, stop = point_control(point, index, name, vdd, block, length, step_scale)
        control += lines
        stops.append(stop)
    codes = "\n".join(f"V{line} {line} 0 DC 0" for line in model_dco.code_levels(0, 0, vdd))
    described = ", ".join(f"band {p['band']} fine {p['fine']}" for p in points)
    return f"""* divider bench {name}, {corner}, {described}
{spice.header(corner)}
{includes}

* supplies
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}

* codes and mode line, set for each point below
{codes}
Vdiv8 div8 0 PWL(0 0 1 0)

{top_lines(ports, whole_pfd)}

* the drivers into the SoC's clock inputs
Cload_i clk_i 0 {model_soa.DRIVER_LOAD}
Cload_q clk_q 0 {model_soa.DRIVER_LOAD}

* a 20 fC kick, near a whole swing, breaks the symmetric start
Ikick 0 dco_p PWL(0 0 10p 1m 30p 1m 40p 0)

{TSPC_START}

.options method={method} klu{f" gmin={gmin:g}" if gmin else ""}
.control
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
rusage all
.endc
.end
""", stops


# measurement

def judge_run(table, vdd, block, vcc=None):
    """Ring frequency, the verdict of every output and, with vcc given, nbc_div4's power from one
    point's waveforms, or the ring periods that the run held where that is short of its plan."""
    time_axis = table["time"]
    ring = divider_measure.ring_edges(time_axis, table["v(dco_p)"] - table["v(dco_n)"])
    plan = plan_cycles(block)
    if ring.size - 1 < plan:
        return {"short": ring.size - 1, "f_ghz": divider_measure.ring_ghz(ring, 0)}
    ring = ring[:plan + 1]
    result = {"f_ghz": divider_measure.ring_ghz(ring, JUDGE_START), "outputs": {}}
    wanted = dict(RATIOS)
    if block != "div4":
        wanted["tspc"] = TSPC_RATIOS
    for output, expected in wanted.items():
        # the counter's first edge comes within its first three clocks, so its window opens at the start
        start = 0 if output == "tspc" else JUDGE_START
        phases, full = divider_measure.output_counts(time_axis, table[f"v({SIGNALS[output]})"], vdd, ring, start)
        result["outputs"][output] = divider_measure.judge(phases, full, expected, start, plan) + (phases,)
    result["ok"] = all(verdict[0] for verdict in result["outputs"].values())
    if vcc is not None:
        stop = JUDGE_START + POWER_PERIODS * ((plan - JUDGE_START) // POWER_PERIODS)
        volts = {"vcc": vcc, "vdd": vdd}
        missing = [column for column in supply_columns() if column not in table]
        if missing:
            raise divider_measure.MeasurementError(f"no supply voltage {', '.join(missing)} in the run")
        result["power_mw"] = {}
        for supply, (source, block_side) in SUPPLIES.items():
            current = (table[source] - table[block_side]) / SENSE_OHMS
            result["power_mw"][supply] = 1e3 * divider_measure.mean_power(time_axis, current, volts[supply],
                                                                         ring[JUDGE_START], ring[stop])
    return result


def run(text, workdir, name):
    """Run one deck without the whole-deck Gear rerun; records its CPU and time steps in COSTS."""
    log = spice.run(text, workdir, name, gear=False)
    steps = sum(int(x) for x in re.findall(r"^Accepted timepoints\s*=\s*(\d+)", log, re.MULTILINE))
    COSTS.append((f"{Path(workdir) / name}.spice", model_dco.run_cpu(log), steps))
    return log


def reached(table, stop):
    return table["time"][-1] >= stop * (1 - 1e-6)


def method_for(corner):
    """Integration method of the corner's first runs."""
    if os.environ.get("SIGNOFF_CORNER") == corner and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    else:
        temp = float(spice.corner(corner)["temp"])
    return "trap" if temp < COLD else "gear"


def run_deck(corner, points, workdir, name, block, lengths=None, whole_pfd=False, method=None, step_scale=1.0,
             gmin=None):
    """One deck of points. Each result is a verdict, or says that the run held fewer ring
    periods than its plan ("short"), that its transient stopped ("stopped") or that it found no
    operating point ("stopped" at 0 and "no_operating_point")."""
    method = method or method_for(corner)
    spice.prepare(workdir)
    for old in workdir.glob(f"{name}_point*.txt"):
        old.unlink()
    text, stops = deck(corner, points, name, block, lengths or [RUN_MARGIN] * len(points), whole_pfd, method,
                       step_scale, gmin)
    stopped = None
    try:
        run(text, workdir, name)
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        stopped = error
    vdd, vcc = model_dco.supplies(corner)
    results = []
    for index, stop in enumerate(stops):
        waveforms = workdir / f"{name}_point{index}.txt"
        if stopped and not waveforms.is_file():
            results.append({"stopped": 0.0, "no_operating_point": True})
            continue
        table = measure.read_wrdata(waveforms,
                                    ["v(dco_p)", "v(dco_n)"] + [f"v({n})" for n in SIGNALS.values()]
                                    + supply_columns())
        if stopped and not reached(table, stop):
            results.append({"stopped": float(table["time"][-1])})
            continue
        result = judge_run(table, vdd, block, vcc)
        result["deck"] = str(workdir / f"{name}.spice")
        result["method"] = method if step_scale == 1 else f"{method} at {step_scale:g} of the step"
        if gmin:
            result["method"] += f", gmin {gmin:g}"
        results.append(result)
    if stopped and not any("stopped" in result for result in results):
        raise stopped
    return results


def measure_points(corner, points, workdir, block, workers, whole_pfd=False, prefix="points"):
    """A result for every point. The points are shared among decks that run side by side. A run
    too short for its plan runs again, longer, from the frequency that it showed, and a transient
    that stopped runs again by RETRIES."""
    groups = [list(range(k, len(points), workers)) for k in range(min(workers, len(points)))]
    results = [None] * len(points)
    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        jobs = [(group, pool.submit(run_deck, corner, [points[i] for i in group], workdir, f"{prefix}{k}",
                                    block, None, whole_pfd)) for k, group in enumerate(groups)]
        for group, job in jobs:
            for index, result in zip(group, job.result()):
                results[index] = result

    short = [i for i, result in enumerate(results) if "short" in result]
    if short:
        again = []
        for i in short:
            log(f"band {points[i]['band']} fine {points[i]['fine']} ran {results[i]['short']} ring periods, "
                f"short of {plan_cycles(block)}, so it runs again from its measured frequency")
            again.append(dict(points[i], estimate=results[i]["f_ghz"] * 1e9))
        for i, result in zip(short, run_deck(corner, again, workdir, f"{prefix}_longer", block,
                                              [RETRY_MARGIN] * len(again), whole_pfd)):
            results[i] = result

    unsolved = [i for i, result in enumerate(results) if result.get("no_operating_point")]
    for i in unsolved:
        log(f"band {points[i]['band']} fine {points[i]['fine']} found no operating point, so it runs again alone "
            f"with gmin {OP_GMIN:g}")
    for i in unsolved:
        results[i] = run_deck(corner, [points[i]], workdir, f"{prefix}_gmin{i}", block, None, whole_pfd,
                              gmin=OP_GMIN)[0]

    for method, step_scale in RETRIES[method_for(corner)]:
        stopped = [i for i, result in enumerate(results) if "stopped" in result]
        if not stopped:
            break
        for i in stopped:
            log(f"band {points[i]['band']} fine {points[i]['fine']} stopped {results[i]['stopped'] * 1e9:.3f} ns in "
                f"on a time step too small, so it runs again by {method} with {step_scale:g} of its step")
        name = f"{prefix}_{method}{int(round(100 * step_scale))}"
        for i, result in zip(stopped, run_deck(corner, [points[i] for i in stopped], workdir, name, block, None,
                                                whole_pfd, method, step_scale)):
            results[i] = result

    for point, result in zip(points, results):
        if "short" in result:
            raise BenchError(f"band {point['band']} fine {point['fine']} ran {result['short']} ring periods again, "
                             f"short of {plan_cycles(block)}")
        if "stopped" in result:
            raise BenchError(f"band {point['band']} fine {point['fine']} stopped in every run, the last "
                             f"{result['stopped'] * 1e9:.3f} ns in")
    return results


def describe(point, result):
    parts = []
    for output, (ok, worst, reason, phases) in result["outputs"].items():
        text = f"{output} {'ok' if ok else 'FAILS'}"
        if worst is not None:
            text += f" (worst {worst:+.3f})"
        if output == "tspc" and len(phases):
            text += f", first edge at {phases[0]:.2f}"
        if reason:
            text += f": {reason}"
        parts.append(text)
    return (f"{result['f_ghz']:.3f} GHz at band {point['band']} fine {point['fine']}: "
            + "; ".join(parts) + f"; {result['method']}, run {result['deck']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--block", choices=["divider", "div4"], default="divider",
                        help="div4 judges nbc_div4's outputs alone, with the TSPC as a load at divide by 8")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--targets", type=float, nargs="+", help="run these points (GHz) and no others")
    parser.add_argument("--whole-pfd", action="store_true", help="load with the whole nbc_pfd, not its input cells")
    args = parser.parse_args()
    corner = args.corner
    workdir = Path(args.workdir or ROOT / "runs" / "divider" / f"{args.block}_{corner}").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    log(f"{args.block} at {corner}, run folder {workdir}")

    if args.targets:
        points = distinct([point_for(target, corner) for target in args.targets])
    else:
        points = distinct([point_for(target, corner) for target in (FAR_GHZ[0], MIDDLE_GHZ, FAR_GHZ[1])])
    try:
        results = measure_points(corner, points, workdir, args.block, args.workers, args.whole_pfd)
        if not args.targets:
            again, lines = retargets(points, results, corner)
            for line in lines:
                log(line)
            # a retargeted point takes the place of its first run, which still counts in the range
            earlier = [(points[index], results[index]) for index, _ in again]
            if again:
                rerun = measure_points(corner, [point for _, point in again], workdir, args.block, args.workers,
                                       args.whole_pfd, "retarget")
                for (index, point), result in zip(again, rerun):
                    points[index], results[index] = point, result
            near, lines = near_points(corner, points, results)
            for line in lines:
                log(line)
            if near:
                results += measure_points(corner, near, workdir, args.block, args.workers, args.whole_pfd, "near")
                points += near
            for point, result in earlier:
                points.append(point)
                results.append(result)
    except (spice.SimulationError, measure.MeasurementError, divider_measure.MeasurementError, BenchError) as error:
        log(f"the divider could not be measured: {error}")
        return 1
    finally:
        log(f"ngspice: {sum(seconds for _, seconds, _ in COSTS):.1f} CPU seconds, "
            f"{sum(steps for _, _, steps in COSTS)} time steps in {len(COSTS)} finished runs; the corner took "
            f"{cpu_seconds() / 60:.2f} CPU-minutes and {(time.time() - started) / 60:.2f} minutes, "
            f"load {os.getloadavg()[0]:.1f}")

    for point, result in sorted(zip(points, results), key=lambda pair: pair[0]["estimate"]):
        log(describe(point, result))
    for point, result in zip(points, results):
        if not point["end"]:
            continue
        edge = "fastest" if point["end"] == "top" else "slowest"
        short = result["f_ghz"] < point["target_ghz"] if point["end"] == "top" else result["f_ghz"] > point["target_ghz"]
        if short:
            log(f"{point['target_ghz']:g} GHz lies beyond the DCO's reach at {corner}: its {edge} code (band "
                f"{point['band']}, fine {point['fine']}) runs at {result['f_ghz']:.3f} GHz, and the divider was not "
                f"tried {'above' if point['end'] == 'top' else 'below'} it")
        else:
            log(f"the DCO's {edge} code (band {point['band']}, fine {point['fine']}) runs at {result['f_ghz']:.3f} GHz "
                f"at {corner}, beyond the target of {point['target_ghz']:g} GHz")
    try:
        low, high = divider_measure.division_range([(r["f_ghz"], r["ok"]) for r in results], INSIDE_GHZ)
    except divider_measure.MeasurementError as error:
        log(f"no range of correct division, so no figure is printed: {error}")
        return 0
    print(f"f_low_ghz = {low:.3f}")
    print(f"f_high_ghz = {high:.3f}")

    middle = next(r for p, r in zip(points, results) if p["target_ghz"] == MIDDLE_GHZ) if not args.targets else None
    if middle and middle["ok"]:
        log(f"nbc_div4 power at {middle['f_ghz']:.3f} GHz, averaged over whole fb periods of the judged window")
        for supply, milliwatts in middle["power_mw"].items():
            print(f"div4_{supply}_mw = {milliwatts:.3f}")
    elif middle:
        log("the middle point does not divide correctly, so no power is printed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
