#!/usr/bin/env python3
"""Testbenches and waveform measurements of the 1.2 V CMOS blocks: nbc_tspc78, nbc_refrx, nbc_drv."""
import argparse
import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_soa  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist"
RUNS = ROOT / "runs" / "cmos"

# converter output seen by the blocks: 50 ps edges through its output resistance
CLOCK_EDGE = 50e-12
CLOCK_SOURCE_OHMS = 200
PFD_LOAD = 10e-15
REF_LOAD = 20e-15
DRIVER_LOAD = 150e-15


class MeasureError(ValueError):
    pass


# waveform tables

def load_table(path, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    table = {}
    for column in ["time"] + list(columns):
        if column.lower() not in names:
            raise MeasureError(f"{path} has no column {column}")
        table[column] = []
    index = {column: names.index(column.lower()) for column in table}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            for column, position in index.items():
                table[column].append(float(fields[position]))
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from None
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path} has a time column that runs backwards")

    # ngspice repeats a time point at some breakpoints, keep the last
    keep = [i for i in range(len(times)) if i + 1 == len(times) or times[i + 1] > times[i]]
    return {column: [values[i] for i in keep] for column, values in table.items()}


def edges(times, values, low, high):
    """Rising and falling edges, each timed where it crosses the middle of [low, high].

    An edge counts only once the signal has gone from below low to above high or back,
    so a glitch that crosses both levels is an edge and ringing inside the band is not.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("edge search needs two equal columns of at least two samples")
    if not low < high:
        raise MeasureError("edge search needs low < high")
    middle = 0.5 * (low + high)
    rising, falling = [], []
    state = None
    crossing = None
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if (before - middle) * (after - middle) < 0 or (after == middle and before != middle):
            fraction = (middle - before) / (after - before)
            crossing = times[i - 1] + fraction * (times[i] - times[i - 1])
        if after > high and state != "high":
            if state == "low":
                rising.append(crossing)
            state = "high"
        elif after < low and state != "low":
            if state == "high":
                falling.append(crossing)
            state = "low"
    return rising, falling


def rail_excursions(times, values, middle, guard, after=0.0):
    """Highest low level and lowest high level away from the edges.

    Samples within guard of a middle crossing, or before after, are left out. A TSPC
    output that dips while it holds is seen here before it grows into a false edge.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("excursion search needs two equal columns of at least two samples")
    crossings = [times[i] for i in range(1, len(values))
                 if (values[i - 1] - middle) * (values[i] - middle) < 0]
    low_peak, high_dip = None, None
    position = 0
    for t, value in zip(times, values):
        if t < after:
            continue
        while position < len(crossings) and crossings[position] < t - guard:
            position += 1
        if position < len(crossings) and abs(crossings[position] - t) <= guard:
            continue
        if value < middle:
            low_peak = value if low_peak is None else max(low_peak, value)
        else:
            high_dip = value if high_dip is None else min(high_dip, value)
    if low_peak is None or high_dip is None:
        raise MeasureError("the signal never settles low and high away from its edges")
    return low_peak, high_dip


def division_counts(clock_rising, out_rising):
    """Clock rising edges in each period of out, from one rising edge of out to the next."""
    if len(out_rising) < 2:
        raise MeasureError("fewer than two output edges")
    counts = []
    position = 0
    for start, stop in zip(out_rising, out_rising[1:]):
        while position < len(clock_rising) and clock_rising[position] < start:
            position += 1
        first = position
        while position < len(clock_rising) and clock_rising[position] < stop:
            position += 1
        counts.append(position - first)
    return counts


def block_devices(netlist_text, top):
    """The lv devices under the deck's instance lines, and every net they touch (ground left out)."""
    found = model_soa.devices(model_soa.read_subcircuits(netlist_text), top)
    if not found:
        raise MeasureError("no lv devices under the instance lines")
    return found, sorted({net for _, _, nets in found for net in nets if net != "0"})


def device_margins(found, table, after):
    """Margin of each device to the lv limit over the samples from `after` on, worst first.

    Every pair of terminals counts, as in the model bench's device-voltage row.
    """
    if "time" not in table:
        raise MeasureError("the waveform table has no time column")
    keep = [i for i, t in enumerate(table["time"]) if t >= after]
    if len(keep) < 2:
        raise MeasureError(f"fewer than two samples after {after:.3e} s")
    waves = {net: [values[i] for i in keep] for net, values in table.items() if net != "time"}
    try:
        return model_soa.margins(found, waves)
    except model_soa.MeasurementError as error:
        raise MeasureError(str(error)) from None


def divides(counts, ratio, periods):
    """True when the last `periods` output periods are each exactly `ratio` clocks long."""
    if periods < 1:
        raise MeasureError("at least one period must be checked")
    return len(counts) >= periods and all(count == ratio for count in counts[-periods:])


# decks

def clock_source(name, node, frequency, delay=0.2e-9):
    period = 1 / frequency
    width = period / 2 - CLOCK_EDGE
    return (f"V{name} {node}_source 0 PULSE(0 {{vdd}} {delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{width:.4e} {period:.4e})\n"
            f"R{name} {node}_source {node} {CLOCK_SOURCE_OHMS}\n")


def control(stop, step, wave, vectors, measures=()):
    """The transient and its measurements, all in the control block.

    A .meas card beside a control run makes ngspice in batch mode run the transient twice.
    """
    return (f".tran {step:.3e} {stop:.4e}\n"
            ".control\n"
            "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            "run\n"
            + "".join(f"meas tran {line}\n" for line in measures)
            + f"wrdata {wave} {' '.join(vectors)}\n"
            ".endc\n.end\n")


def tspc_deck(corner, frequency, starts=None, ratios=(7, 8)):
    """Both ratios at one clock frequency, each with its own supply.

    With starts, every start state of the four counter flops gets its own pair of dividers,
    forced through .ic on the dynamic qb nodes.
    """
    states = starts if starts is not None else [None]
    text = f"* nbc_tspc78 at {frequency / 1e9:.3f} GHz\n" + spice.header(corner)
    text += ".options method=trap\n"
    text += f".include {NETLIST / 'nbc_tspc78.spice'}\n"
    text += clock_source("clk", "clk", frequency)
    vectors = ["v(clk)"]
    for k, state in enumerate(states):
        for ratio in ratios:
            tag = f"{ratio}_{k}"
            text += f"Vdd{tag} vdd{tag} 0 {{vdd}}\n"
            text += f"Xdiv{tag} vdd{tag} 0 clk sel{tag} out{tag} nbc_tspc78\n"
            text += f"Vsel{tag} sel{tag} 0 {{vdd * {1 if ratio == 8 else 0}}}\n"
            text += f"Cload{tag} out{tag} 0 {PFD_LOAD:.3e}\n"
            vectors.append(f"v(out{tag})")
            if state is not None:
                for bit, value in enumerate(state):
                    # qb is the inverse of q
                    text += f".ic v(xdiv{tag}.xflop{bit}.qb)={{vdd * {1 - value}}}\n"
    period = 1 / frequency
    cycles = 72
    stop = 0.2e-9 + cycles * period
    window = (0.2e-9 + (cycles - 56) * period, 0.2e-9 + cycles * period)
    measures = []
    for k in range(len(states)):
        for ratio in ratios:
            tag = f"{ratio}_{k}"
            measures.append(f"idd{tag} avg i(Vdd{tag}) from={window[0]:.4e} to={window[1]:.4e}")
    edge_start = 0.2e-9 + (cycles - 10) * period
    measures.append(f"clock_charge integ i(Vclk) from={edge_start:.4e} to={edge_start + period / 2:.4e}")
    text += control(stop, period / 50, "tspc.txt", vectors, measures)
    return text, vectors, stop


def refrx_deck(corner):
    period = 10e-9
    edge = 200e-12
    text = "* nbc_refrx from a 50 ohm source\n" + spice.header(corner)
    text += ".options method=trap\n"
    text += f".include {NETLIST / 'nbc_refrx.spice'}\n"
    text += "Vdd vdd 0 {vdd}\n"
    points = ["0 0"]
    for n in range(4):
        start = 1e-9 + n * period
        points += [f"{start:.4e} 0", f"{start + edge:.4e} {{vdd}}",
                   f"{start + period / 2:.4e} {{vdd}}", f"{start + period / 2 + edge:.4e} 0"]
    text += f"Vref source 0 PWL({' '.join(points)})\n"
    text += "Rsource source pad 50\nCpad pad 0 1p\n"
    text += "Xrx vdd 0 pad out nbc_refrx\n"
    text += f"Cload out 0 {REF_LOAD:.3e}\n"

    # slow triangle on a second receiver for its thresholds
    text += "Vdd_dc vdd_dc 0 {vdd}\n"
    text += "Vramp ramp 0 PWL(0 0 20n {vdd} 40n 0)\n"
    text += "Xrx_dc vdd_dc 0 ramp out_dc nbc_refrx\n"
    text += f"Cload_dc out_dc 0 {REF_LOAD:.3e}\n"

    first = 1e-9 + 2 * period
    vdd = corner_vdd(corner)
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    measures = [f"delay_rise trig v(pad) val={half:g} rise=3 targ v(out) val={half:g} rise=3",
                f"delay_fall trig v(pad) val={half:g} fall=3 targ v(out) val={half:g} fall=3",
                f"out_rise trig v(out) val={low:g} rise=3 targ v(out) val={high:g} rise=3",
                f"out_fall trig v(out) val={high:g} fall=3 targ v(out) val={low:g} fall=3",
                f"pad_rise trig v(pad) val={low:g} rise=3 targ v(pad) val={high:g} rise=3",
                f"idd avg i(Vdd) from={first:.4e} to={first + 2 * period:.4e}",
                f"vth_rise find v(ramp) when v(out_dc)={half:g} rise=1",
                f"vth_fall find v(ramp) when v(out_dc)={half:g} fall=1"]
    stop = 1e-9 + 4 * period
    text += control(stop, 2e-12, "refrx.txt", ["v(pad)", "v(out)"], measures)
    return text, stop


def drv_deck(corner, frequency=1.6e9):
    period = 1 / frequency
    text = f"* nbc_drv into 150 fF at {frequency / 1e9:.2f} GHz\n" + spice.header(corner)
    text += ".options method=trap\n"
    text += f".include {NETLIST / 'nbc_drv.spice'}\n"
    text += "Vdd vdd 0 {vdd}\n"
    text += clock_source("in", "in", frequency)
    text += "Xdrv vdd 0 in out nbc_drv\n"
    text += f"Cload out 0 {DRIVER_LOAD:.3e}\n"
    cycles = 24
    window = (0.2e-9 + 8 * period, 0.2e-9 + 24 * period)
    vdd = corner_vdd(corner)
    half = vdd / 2
    measures = [f"delay_rise trig v(in) val={half:g} rise=10 targ v(out) val={half:g} rise=10",
                f"delay_fall trig v(in) val={half:g} fall=10 targ v(out) val={half:g} fall=10",
                f"out_rise trig v(out) val={0.2 * vdd:g} rise=10 targ v(out) val={0.8 * vdd:g} rise=10",
                f"out_fall trig v(out) val={0.8 * vdd:g} fall=10 targ v(out) val={0.2 * vdd:g} fall=10",
                f"out_rise1090 trig v(out) val={0.1 * vdd:g} rise=10 targ v(out) val={0.9 * vdd:g} rise=10",
                f"out_fall9010 trig v(out) val={0.9 * vdd:g} fall=10 targ v(out) val={0.1 * vdd:g} fall=10",
                f"out_high max v(out) from={window[0]:.4e} to={window[1]:.4e}",
                f"out_low min v(out) from={window[0]:.4e} to={window[1]:.4e}",
                f"idd avg i(Vdd) from={window[0]:.4e} to={window[1]:.4e}"]
    stop = 0.2e-9 + cycles * period
    text += control(stop, period / 200, "drv.txt", ["v(in)", "v(out)"], measures)
    return text, stop


def with_device_saves(text, netlist, cell, stem):
    """The deck with every net of the cell's instances written out after the run, and their devices."""
    top = "\n".join(line for line in text.splitlines()
                    if line[:1].lower() == "x" and line.split()[-1].lower() == cell)
    found, nets = block_devices(Path(netlist).read_text(), top)
    lines = text.splitlines()
    if ".endc" not in lines:
        raise MeasureError("the deck has no control block")
    at = lines.index(".endc")
    lines[at:at] = model_soa.save_lines(nets, stem)
    return "\n".join(lines) + "\n", found, nets


def worst_of(workdir, stem, found, nets, after):
    try:
        table = model_soa.read_saved(workdir, stem, nets)
    except model_soa.MeasurementError as error:
        raise MeasureError(str(error)) from None
    return device_margins(found, table, after)


def print_worst(label, margins, count=3):
    margin, path, _, pair, peak = margins[0]
    print(f"{label}_soa_peak_v = {peak:.3f}")
    print(f"{label}_soa_margin_mv = {margin * 1e3:.0f}")
    for margin, path, _, pair, peak in margins[:count]:
        print(f"  $ {path} {pair} {peak:.3f} V")


# runs

def corner_vdd(corner):
    return spice.corner(corner)["vdd"]


def run_tspc(corner, frequency, starts=None, name=None, ratios=(7, 8), voltages=False):
    """Clock-period counts of out for both ratios, and each supply current.

    With voltages, also the device margins over the last 70% of the run.
    """
    workdir = RUNS / corner
    name = name or f"tspc_{frequency / 1e6:.0f}mhz"
    text, vectors, stop = tspc_deck(corner, frequency, starts, ratios)
    text = text.replace("wrdata tspc.txt", f"wrdata {name}.txt")
    if voltages:
        text, devices, nets = with_device_saves(text, NETLIST / "nbc_tspc78.spice", "nbc_tspc78", f"{name}_nets")
    log = spice.run(text, workdir, name)
    found = spice.measures(log)
    vdd = corner_vdd(corner)
    table = load_table(workdir / f"{name}.txt", vectors[1:] + ["v(clk)"])
    clock_rising, _ = edges(table["time"], table["v(clk)"], 0.3 * vdd, 0.7 * vdd)
    results = {}
    for vector in vectors[1:]:
        tag = vector[len("v(out"):-1]
        ratio = int(tag.split("_")[0])
        out_rising, _ = edges(table["time"], table[vector], 0.3 * vdd, 0.7 * vdd)
        try:
            counts = division_counts(clock_rising, out_rising)
        except MeasureError:
            counts = []
        low_peak, high_dip = rail_excursions(table["time"], table[vector], 0.5 * vdd, 150e-12,
                                             after=0.3 * stop)
        clock_load = -found["clock_charge"] / vdd / (len(vectors) - 1)
        results[tag] = {"ratio": ratio, "clock_load": clock_load, "counts": counts, "ok": divides(counts, ratio, 5),
                        "low_peak": low_peak, "high_dip": high_dip,
                        "idd": -found[f"idd{tag}"], "deck": workdir / f"{name}.spice"}
    if voltages:
        results["margins"] = worst_of(workdir, f"{name}_nets", devices, nets, 0.3 * stop)
    return results


def scan_tspc(corner, start=0.95e9, factor=1.25, halvings=4, limit=10e9):
    """Highest working clock frequency of each ratio.

    Steps up by factor until a ratio fails, then bisects between its last pass and first fail.
    """
    passing = {7: None, 8: None}
    failing = {7: None, 8: None}
    frequency = start
    while frequency < limit and None in failing.values():
        ratios = [ratio for ratio in (7, 8) if failing[ratio] is None]
        for ratio, ok in scan_point(corner, frequency, ratios).items():
            if ok:
                passing[ratio] = frequency
            else:
                failing[ratio] = frequency
        frequency = round(frequency * factor / 1e6) * 1e6
    for ratio in (7, 8):
        for _ in range(halvings):
            if passing[ratio] is None or failing[ratio] is None:
                break
            middle = round(math.sqrt(passing[ratio] * failing[ratio]) / 1e6) * 1e6
            if scan_point(corner, middle, [ratio])[ratio]:
                passing[ratio] = middle
            else:
                failing[ratio] = middle
    return passing, failing


def scan_point(corner, frequency, ratios):
    results = run_tspc(corner, frequency, ratios=ratios,
                       name=f"tspc_scan_{frequency / 1e6:.0f}mhz")
    outcome = {}
    for entry in results.values():
        outcome[entry["ratio"]] = entry["ok"]
        print(f"  $ {frequency / 1e6:.0f} MHz div{entry['ratio']}: {'pass' if entry['ok'] else 'fail'}"
              f", last periods {entry['counts'][-5:]}", flush=True)
    return outcome


def report_nominal(corner):
    for frequency, ratios in ((0.7e9, (7,)), (0.8e9, (8,)), (0.95e9, (7, 8))):
        results = run_tspc(corner, frequency, ratios=ratios, voltages=True)
        print_worst(f"tspc_{corner}_{frequency / 1e6:.0f}mhz", results.pop("margins"))
        for entry in results.values():
            label = f"tspc_{corner}_{frequency / 1e6:.0f}mhz_div{entry['ratio']}"
            print(f"{label}_ok = {int(entry['ok'])}")
            print(f"{label}_idd_ua = {entry['idd'] * 1e6:.2f}")
            print(f"{label}_low_peak_v = {entry['low_peak']:.3f}")
            print(f"{label}_high_dip_v = {entry['high_dip']:.3f}")
            print(f"{label}_clock_load_ff = {entry['clock_load'] * 1e15:.1f}")
            print(f"  $ periods {entry['counts']}  deck {entry['deck']}")


def report_start(corner):
    starts = list(itertools.product((0, 1), repeat=4))
    for frequency, ratio in ((0.7e9, 7), (0.8e9, 8)):
        results = run_tspc(corner, frequency, starts, name=f"tspc_start_{frequency / 1e6:.0f}mhz",
                           ratios=(ratio,))
        good = sum(1 for entry in results.values() if entry["ok"])
        print(f"tspc_{corner}_start_div{ratio}_good = {good}  $ of {len(starts)} start states")
        for tag, entry in sorted(results.items(), key=lambda item: int(item[0].split('_')[1])):
            print(f"  $ start {starts[int(tag.split('_')[1])]}: first periods {entry['counts'][:3]}")


def report_refrx(corner):
    text, _ = refrx_deck(corner)
    text, devices, nets = with_device_saves(text, NETLIST / "nbc_refrx.spice", "nbc_refrx", "refrx_nets")
    log = spice.run(text, RUNS / corner, "refrx")
    found = spice.measures(log)
    print_worst(f"refrx_{corner}", worst_of(RUNS / corner, "refrx_nets", devices, nets, 0.0))
    for key in ("delay_rise", "delay_fall", "out_rise", "out_fall", "pad_rise"):
        print(f"refrx_{corner}_{key}_ps = {found[key] * 1e12:.1f}")
    print(f"refrx_{corner}_vth_rise_v = {found['vth_rise']:.3f}")
    print(f"refrx_{corner}_vth_fall_v = {found['vth_fall']:.3f}")
    print(f"refrx_{corner}_idd_ua = {-found['idd'] * 1e6:.2f}")


def report_drv(corner):
    text, stop = drv_deck(corner)
    text, devices, nets = with_device_saves(text, NETLIST / "nbc_drv.spice", "nbc_drv", "drv_nets")
    log = spice.run(text, RUNS / corner, "drv")
    found = spice.measures(log)
    print_worst(f"drv_{corner}", worst_of(RUNS / corner, "drv_nets", devices, nets, 0.3 * stop))
    vdd = corner_vdd(corner)
    for key in ("delay_rise", "delay_fall", "out_rise", "out_fall", "out_rise1090", "out_fall9010"):
        print(f"drv_{corner}_{key}_ps = {found[key] * 1e12:.1f}")
    print(f"drv_{corner}_out_high_v = {found['out_high']:.3f}")
    print(f"drv_{corner}_out_low_v = {found['out_low']:.3f}")
    print(f"drv_{corner}_idd_ma = {-found['idd'] * 1e3:.3f}")
    print(f"drv_{corner}_power_mw = {-found['idd'] * vdd * 1e3:.3f}")


def main():
    global RUNS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tspc", "start", "scan", "refrx", "drv", "all"])
    parser.add_argument("--corner", default="tt", choices=["tt", "slow", "fast", *spice.CROSSINGS])
    parser.add_argument("--workdir", type=Path, default=RUNS,
                        help="folder for the run folders of the corners (default runs/cmos)")
    args = parser.parse_args()
    RUNS = args.workdir
    if args.bench in ("tspc", "all"):
        report_nominal(args.corner)
    if args.bench in ("start", "all"):
        report_start(args.corner)
    if args.bench in ("scan", "all"):
        passing, failing = scan_tspc(args.corner)
        for ratio in (7, 8):
            value = passing[ratio] / 1e9 if passing[ratio] else 0.0
            print(f"tspc_{args.corner}_fmax_div{ratio}_ghz = {value:.3f}")
            if failing[ratio] is None:
                print(f"  $ div{ratio} did not fail up to the scan limit")
    if args.bench in ("refrx", "all"):
        report_refrx(args.corner)
    if args.bench in ("drv", "all"):
        report_drv(args.corner)


if __name__ == "__main__":
    main()
