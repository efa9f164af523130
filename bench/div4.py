"""Divide-by-four bench: nbc_div4 driven by a three-stage HBT ring, with edge measurements."""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "nbc_div4.spice"
RUNS = ROOT / "runs" / "div4"

# column names written by the deck, in order after time
SIGNALS = ["ring_p", "ring_n", "i_p", "i_n", "q_p", "q_n", "m2_p", "m2_n", "clk_i", "clk_q", "fb"]


class MeasureError(ValueError):
    pass


# waveform file

def read_waves(path):
    """Columns of an ngspice wrdata file with vector names, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header line starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} has time that does not increase")
    return {name: data[:, k] for k, name in enumerate(names)}


# edges

def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be arrays of equal length, at least two")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_period(edges, least=3):
    edges = np.asarray(edges, dtype=float)
    if edges.size < least + 1:
        raise MeasureError(f"only {edges.size} edges, need {least + 1}")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def divides(source_edges, output_edges, ratio, tolerance=0.02):
    """True when every output period is ratio source periods within tolerance."""
    source = mean_period(source_edges)
    output_edges = np.asarray(output_edges, dtype=float)
    if output_edges.size < 3:
        return False
    periods = np.diff(output_edges)
    return bool(np.all(np.abs(periods / (ratio * source) - 1) < tolerance))


def quadrature_skew(i_edges, q_edges):
    """Q rising minus I rising minus a quarter of the I period, one value per I edge.

    Each I edge is paired with the first Q edge after it. A Q that leads I by a quarter
    comes out near half a period, so the sign and a swapped pair both show.
    """
    i_edges = np.asarray(i_edges, dtype=float)
    q_edges = np.asarray(q_edges, dtype=float)
    period = mean_period(i_edges, least=2)
    skews = []
    for edge in i_edges:
        later = q_edges[q_edges > edge]
        if later.size == 0:
            break
        skews.append(later[0] - edge - period / 4)
    if len(skews) < 2:
        raise MeasureError("fewer than two I edges with a Q edge after them")
    return np.array(skews)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


def delay_after(cause_edges, effect_edges):
    """For each effect edge, the time since the last cause edge before it."""
    cause_edges = np.asarray(cause_edges, dtype=float)
    delays = []
    for edge in effect_edges:
        before = cause_edges[cause_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no effect edge has a cause edge before it")
    return np.array(delays)


def analyse(waves, vdd, settle):
    """Frequencies, division, skew and delay from one run, after time settle."""
    for name in ["time"] + SIGNALS:
        if name not in waves:
            raise MeasureError(f"waveform {name} missing")
    time = waves["time"]
    keep = time >= settle
    if keep.sum() < 10:
        raise MeasureError("run ends before the settling time")
    time = time[keep]
    ring = crossings(time, waves["ring_p"][keep] - waves["ring_n"][keep], 0.0)
    i_cml = crossings(time, waves["i_p"][keep] - waves["i_n"][keep], 0.0)
    clk_i = crossings(time, waves["clk_i"][keep], vdd / 2)
    clk_q = crossings(time, waves["clk_q"][keep], vdd / 2)
    fb = crossings(time, waves["fb"][keep], vdd / 2)
    ring_period = mean_period(ring)
    result = {"f_ring_ghz": 1e-9 / ring_period,
              "ok_i": divides(ring, clk_i, 2), "ok_q": divides(ring, clk_q, 2),
              "ok_fb": divides(ring, fb, 4)}
    result["ok"] = result["ok_i"] and result["ok_q"] and result["ok_fb"]
    if result["ok"]:
        skew = quadrature_skew(clk_i, clk_q)
        result["f_i_ghz"] = 1e-9 / mean_period(clk_i)
        result["f_fb_ghz"] = 1e-9 / mean_period(fb, least=2)
        result["skew_ps"] = float(np.mean(skew)) * 1e12
        result["skew_worst_ps"] = worst(skew) * 1e12
        # ring edge to the I toggle it clocks, then I to the fb edge it clocks
        first = delay_after(ring, i_cml)
        second = delay_after(i_cml, fb)
        result["delay_ring_i_ps"] = float(np.mean(first)) * 1e12
        result["delay_i_fb_ps"] = float(np.mean(second)) * 1e12
        result["delay_fb_ps"] = result["delay_ring_i_ps"] + result["delay_i_fb_ps"]
        duty = []
        falls = crossings(time, waves["clk_i"][keep], vdd / 2, rising=False)
        for edge in clk_i[:-1]:
            after = falls[falls > edge]
            if after.size:
                duty.append((after[0] - edge) / mean_period(clk_i))
        result["duty_i"] = float(np.mean(duty))
    return result


def division_range(points, inside):
    """Lowest and highest input frequency of the unbroken run of correct division around inside.

    points are (frequency, ok) pairs in any order. A failing point inside the run ends it,
    so a band of correct division beyond a failure does not count.
    """
    points = sorted(points)
    if not points:
        raise MeasureError("no points")
    frequencies = [f for f, _ in points]
    start = int(np.argmin([abs(f - inside) for f in frequencies]))
    if not points[start][1]:
        raise MeasureError(f"division fails at {frequencies[start]:.3f} GHz, next to {inside} GHz")
    low = high = start
    while low > 0 and points[low - 1][1]:
        low -= 1
    while high < len(points) - 1 and points[high + 1][1]:
        high += 1
    return frequencies[low], frequencies[high]


# deck

def ring_side(cload_ff):
    return math.sqrt(cload_ff / 1.5)


def deck(corner="tt", cload_ff=300.0, cycles=40, settle_ns=3.0, waves="waves.txt", temp=None):
    """Bench deck text. The ring runs at a frequency set by its load capacitance."""
    side = ring_side(cload_ff)
    found = spice.corner(corner)
    stop = settle_ns * 1e-9 + cycles / 2.4e9
    step = 1 / (50 * 4.5e9)
    lines = [
        f"* nbc_div4 bench, ring load {cload_ff:g} fF, corner {corner}",
        spice.header(corner, temp).rstrip(),
        f".include {NETLIST}",
        f".include {spice.stdcells()}",
        ".options method=trap",
        "",
        "* supplies, one source per consumer for the currents",
        "Vcc vcc 0 {vcc}",
        "Vdd vdd 0 {vdd}",
        "Vring vring 0 {vcc}",
        "Vbias vbias 0 {vcc}",
        "Vload vload 0 {vdd}",
        "",
        "* stand-in for nbc_bias: hv PMOS mirror fed by a resistor",
        "XMref pg pg vbias vbias sg13_hv_pmos w=20u l=1u ng=2 m=1",
        "XRref pg 0 0 rppd w=1e-6 l=54e-6 m=1 b=0",
        "XMcml ib_cml pg vbias vbias sg13_hv_pmos w=20u l=1u ng=2 m=1",
        "XMconv ib_conv pg vbias vbias sg13_hv_pmos w=20u l=1u ng=2 m=1",
        "",
        "* three-stage ring on rsil loads, tuned by its load capacitance",
        "Vrb rb 0 1.35",
    ]
    stages = [("n3", "p3", "p1", "n1"), ("p1", "n1", "p2", "n2"), ("p2", "n2", "p3", "n3")]
    for k, (ip, im, op, om) in enumerate(stages, start=1):
        lines += [
            f"XQa{k} {om} {ip} e{k} 0 npn13G2 Nx=4",
            f"XQb{k} {op} {im} e{k} 0 npn13G2 Nx=4",
            f"XQt{k} e{k} rb t{k} 0 npn13G2 Nx=8",
            f"XRt{k} t{k} 0 0 rppd w=4e-6 l=4.4e-6 m=1 b=0",
            f"XRa{k} vring {om} 0 rsil w=2e-6 l=100e-6 m=1 b=0",
            f"XRb{k} vring {op} 0 rsil w=2e-6 l=100e-6 m=1 b=0",
            f"XCa{k} {om} 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1",
            f"XCb{k} {op} 0 cap_cmim w={side:.3f}e-6 l={side:.3f}e-6 m=1",
        ]
    lines += [
        "",
        "* divider and its loads",
        "Xdut vcc vdd 0 ib_cml ib_conv p1 n1 clk_i clk_q fb tap_i nbc_div4",
        "Xli li clk_i vload 0 sg13g2_inv_4",
        "Xlq lq clk_q vload 0 sg13g2_inv_4",
        "XCfb fb 0 cparasitic C=5f",
        "Xltap ltap tap_i vload 0 sg13g2_inv_1",
        "",
        "* start-up kick: the noiseless ring would sit at its balanced point",
        "Ikick 0 n1 PULSE(0 1m 20p 20p 20p 60p 1)",
        f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"meas tran i_vcc avg i(Vcc) from={settle_ns}n to={stop:.4g}",
        f"meas tran i_vdd avg i(Vdd) from={settle_ns}n to={stop:.4g}",
        f"meas tran i_bias avg i(Vbias) from={settle_ns}n to={stop:.4g}",
        f"meas tran i_ring avg i(Vring) from={settle_ns}n to={stop:.4g}",
        f"wrdata {waves} v(p1) v(n1) v(xdut.i) v(xdut.in) v(xdut.q) v(xdut.qn) "
        "v(xdut.m2) v(xdut.m2n) v(clk_i) v(clk_q) v(fb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", found


def rename(waves):
    names = list(waves)
    if len(names) != len(SIGNALS) + 1:
        raise MeasureError(f"expected {len(SIGNALS) + 1} columns, got {len(names)}")
    return {"time": waves[names[0]], **{SIGNALS[k]: waves[names[k + 1]] for k in range(len(SIGNALS))}}


def run_point(corner, cload_ff, name=None, cycles=40, settle_ns=3.0):
    import time as clock
    name = name or f"div4_{corner}_c{cload_ff:g}"
    workdir = RUNS / name
    text, found = deck(corner, cload_ff, cycles, settle_ns)
    start = clock.time()
    log = spice.run(text, workdir, name)
    seconds = clock.time() - start
    waves = rename(read_waves(workdir / "waves.txt"))
    result = analyse(waves, found["vdd"], settle_ns * 1e-9)
    figures = spice.measures(log)
    for key in ("i_vcc", "i_vdd", "i_bias", "i_ring"):
        if key not in figures:
            raise MeasureError(f"{key} missing from the log of {name}")
        result[key + "_ma"] = -figures[key] * 1e3
    result["p_div_mw"] = result["i_vcc_ma"] * found["vcc"]
    result["p_conv_mw"] = result["i_vdd_ma"] * found["vdd"]
    result["seconds"] = seconds
    result["deck"] = str((workdir / f"{name}.spice").relative_to(ROOT))
    result["cload_ff"] = cload_ff
    return result


def safe_point(corner, cload_ff, cycles):
    try:
        return run_point(corner, cload_ff, cycles=cycles)
    except (spice.SimulationError, MeasureError) as error:
        # a run that cannot be measured is a failure of division at that point
        return {"cload_ff": cload_ff, "ok": False, "error": str(error)[-300:]}


def main():
    from concurrent.futures import ThreadPoolExecutor
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cload", type=float, nargs="+", default=[310.0, 267.0])
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda c: safe_point(args.corner, c, args.cycles), args.cload))
    for result in results:
        print(json.dumps(result, sort_keys=True))
    measured = [(r["f_ring_ghz"], r["ok"]) for r in results if "f_ring_ghz" in r]
    if len(args.cload) > 2 and len(measured) == len(results):
        low, high = division_range(measured, 3.0)
        print(f"f_low_ghz = {low:.3f}")
        print(f"f_high_ghz = {high:.3f}")


if __name__ == "__main__":
    main()
