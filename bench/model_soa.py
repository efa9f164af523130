"""Device voltages against the kit limits, and the divider delay, with the ring driving the dividers."""
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import dco  # noqa: E402
import model_dco  # noqa: E402
import spice  # noqa: E402

LV_LIMIT = 1.32
VCE_LIMIT = 1.6
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HBT_PREFIX = "npn13g2"
SOA_CASES = ((0, 0), (0, 255), (31, 0), (31, 255))
BLOCKS = ["nbc_bias", "nbc_dco", "nbc_div4", "nbc_tspc78", "nbc_drv", "nbc_refrx"]
DRIVER_LOAD = "150f"
SOA_SKIP_CYCLES = 3
SOA_CYCLES = 4
# From the TSPC state below, the feedback rises 14, 16 and 21 ring cycles in at fast, tt and slow
# (runs/model/CORNER_head_new), so this run holds that edge with 3 cycles to spare
DELAY_CYCLES = 24


class MeasurementError(ValueError):
    pass


# netlist

def read_subcircuits(text):
    """Subcircuit name -> (port names, instance word lists), lower case, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line before any card")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key.startswith(".ends"):
            current = None
        elif current and key[0] in "xm":
            found[current][1].append(words)
    return found


def devices(subcircuits, top_lines):
    """(path, model, nets) of every lv MOS and HBT under the top instance lines, flattened.

    Net names are as ngspice saves them: a subcircuit's own net is path.net, ground is 0.
    """
    out = []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuits nest deeper than 20 levels at {prefix}")
        for words in lines:
            name = words[0].lower()
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if not nodes:
                raise MeasurementError(f"instance {name} under {prefix or 'top'} has no model")
            model, nets = nodes[-1], nodes[:-1]
            nets = [mapping[n] if n in mapping else ("0" if n in ("0", "gnd") else
                                                     (f"{prefix}.{n}" if prefix else n)) for n in nets]
            path = f"{prefix}.{name}" if prefix else name
            if model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nets):
                    raise MeasurementError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
                walk(subcircuits[model][1], path, dict(zip(ports, nets)), depth + 1)
            elif model in LV_MODELS or model.startswith(HBT_PREFIX):
                out.append((path, model, nets))

    walk([line.split() for line in top_lines.strip().splitlines() if line.strip()
          and line.split()[0][0].lower() == "x"], "", {}, 0)
    return out


def margins(device_list, waves):
    """Least margin (V) of each device over the given waveforms, with its terminal pair and peak.

    lv MOS: every pair of drain, gate, source and bulk against 1.32 V. HBT: collector above
    emitter against 1.6 V. Returns (margin, path, model, pair, peak) sorted worst first.
    """
    if not device_list:
        raise MeasurementError("no devices to check")
    length = None
    for wave in waves.values():
        if length is None:
            length = len(wave)
        elif len(wave) != length:
            raise MeasurementError("waveforms differ in length")
    if not length:
        raise MeasurementError("no waveform points")

    def wave(net):
        if net == "0":
            return np.zeros(length)
        if net not in waves:
            raise MeasurementError(f"no waveform for net {net}")
        values = np.asarray(waves[net], dtype=float)
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"net {net} holds a value that is not a number")
        return values

    result = []
    for path, model, nets in device_list:
        if model in LV_MODELS:
            if len(nets) != 4:
                raise MeasurementError(f"{path}: {len(nets)} terminals for a MOS")
            volts = [wave(n) for n in nets]
            worst = None
            for i in range(4):
                for j in range(i + 1, 4):
                    peak = float(np.max(np.abs(volts[i] - volts[j])))
                    if worst is None or LV_LIMIT - peak < worst[0]:
                        worst = (LV_LIMIT - peak, "dgsb"[i] + "dgsb"[j], peak)
            result.append((worst[0], path, model, worst[1], worst[2]))
        else:
            if len(nets) < 3:
                raise MeasurementError(f"{path}: {len(nets)} terminals for an HBT")
            peak = float(np.max(wave(nets[0]) - wave(nets[2])))
            result.append((VCE_LIMIT - peak, path, model, "ce", peak))
    return sorted(result, key=lambda r: r[0])


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case net."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} names")
    return {re.sub(r"^v\((.*)\)$", r"\1", n).lower(): data[:, k] for k, n in enumerate(names)}


# saving many nets

SAVE_CHUNK = 80


def save_lines(nets, stem):
    """wrdata lines that write the nets in chunks, stem_0.txt and on, to keep each line short."""
    lines = []
    for index, start in enumerate(range(0, len(nets), SAVE_CHUNK)):
        chunk = nets[start:start + SAVE_CHUNK]
        lines.append(f"wrdata {stem}_{index}.txt " + " ".join(f"v({n})" for n in chunk))
    return lines


def read_saved(workdir, stem, nets):
    """The nets written by save_lines, as one table with a shared time column."""
    table = {}
    for index in range(-(-len(nets) // SAVE_CHUNK)):
        part = read_table(Path(workdir) / f"{stem}_{index}.txt")
        if "time" in table and (len(part["time"]) != len(table["time"])
                                or not np.allclose(part["time"], table["time"], rtol=0, atol=1e-18)):
            raise MeasurementError(f"{stem}_{index}.txt has another time scale")
        table.update(part)
    missing = [n for n in nets if n not in table]
    if missing:
        raise MeasurementError(f"nets {missing[:5]} were not saved")
    return table


# deck

def cell_ports(text):
    return {name: ports for name, (ports, _) in read_subcircuits(text).items()}


def instance(name, cell, ports, mapping):
    """An instance line that joins each port to the net of the same name unless mapped."""
    if cell not in ports:
        raise MeasurementError(f"no subcircuit {cell} in the cells")
    nets = [mapping.get(port, "0" if port == "vss" else port) for port in ports[cell]]
    return f"{name} {' '.join(nets)} {cell}"


def expand_includes(path, depth=0):
    """Text of a SPICE file with its .include lines replaced by the files they name."""
    if depth > 10:
        raise MeasurementError(f"includes nest deeper than 10 levels at {path}")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    parts = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            included = Path(match.group(1))
            parts.append(expand_includes(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def cells_text():
    """Text of the cells in use, for their ports and devices: signoff's netlist, else the built blocks."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return expand_includes(given)
    parts = []
    for block in BLOCKS + ["nbc_pfd", "nbc_tdc"]:
        path = spice.ROOT / "build" / "netlist" / f"{block}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


def top_lines(ports):
    """Bias, ring, divider, TSPC, drivers and receiver, joined as in the top level."""
    bands = {f"band{k}": f"band{k}" for k in range(5)}
    lines = [
        instance("Xbias", "nbc_bias", ports, {}),
        instance("Xdco", "nbc_dco", ports, {"outp": "dco_p", "outn": "dco_n", **bands}),
        "XCroute_p dco_p 0 cparasitic C=15f",
        "XCroute_n dco_n 0 cparasitic C=15f",
        instance("Xdiv", "nbc_div4", ports, {"inp": "dco_p", "inn": "dco_n", "clk_i": "i_cmos",
                                             "clk_q": "q_cmos", "fb": "fb4"}),
        instance("Xtspc", "nbc_tspc78", ports, {"clk": "fb4", "out": "fb"}),
        instance("Xdrv_i", "nbc_drv", ports, {"in": "i_cmos", "out": "clk_i"}),
        instance("Xdrv_q", "nbc_drv", ports, {"in": "q_cmos", "out": "clk_q"}),
        instance("Xrx", "nbc_refrx", ports, {"pad": "ref_pad", "out": "ref_clk"}),
    ]
    return "\n".join(lines)


# The TSPC flops' inner nodes have only leakage to hold them while the ring sits balanced at DC,
# least of all when cold, so the operating point fails at fast without a defined divider state.
TSPC_STATE = """.ic v(xtspc.xflop0.x)=0 v(xtspc.xflop0.y)={vdd} v(xtspc.xflop0.s1)={vdd} v(xtspc.xflop1.x)=0
+ v(xtspc.xflop1.y)=0 v(xtspc.xflop1.s1)={vdd} v(xtspc.xflop1.s3)={vdd-0.36} v(xtspc.xflop2.x)={vdd}
+ v(xtspc.xflop2.y)=0 v(xtspc.xflop2.s1)={vdd} v(xtspc.xflop2.s3)={vdd-0.36} v(xtspc.xflop3.x)={vdd}
+ v(xtspc.xflop3.y)=0 v(xtspc.xflop3.s1)={vdd} v(xtspc.xflop3.s3)={vdd-0.36} v(xtspc.xretime.x)={vdd}
+ v(xtspc.xretime.y)=0 v(xtspc.xretime.s1)={vdd} v(xtspc.xretime.s3)={vdd-0.36} v(xtspc.q0)={vdd}
+ v(xtspc.q1)=0 v(xtspc.q2)=0 v(xtspc.q3)=0 v(xtspc.d0)={vdd} v(xtspc.xnext.m)=0 v(fb)=0"""


def ring_deck(corner, band, fine, cycles, saves, stem="nodes", div8=1, title="device voltages"):
    """Everything that the ring drives, from a kick, for `cycles` estimated DCO cycles."""
    vdd, _ = model_dco.supplies(corner)
    ports = cell_ports(cells_text())
    estimate = model_dco.estimate(band, fine)
    period = 1 / estimate
    step = period / model_dco.STEPS_PER_CYCLE
    stop = cycles * period
    codes = "\n".join(f"V{name} {name} 0 {level:g}" for name, level in model_dco.code_levels(band, fine, vdd).items())
    # the calibration tap, where the divider has one, sees its flops' input
    tap = "XCtap tap_i 0 cparasitic C=5f\n" if "tap_i" in ports.get("nbc_div4", []) else ""
    # a reference pulse inside the last cycles, so the receiver switches both ways there
    window = min(stop, SOA_CYCLES * period)
    rise, fall = stop - 0.9 * window, stop - 0.45 * window
    return f"""* {title}, {corner}, band {band}, fine {fine}
{spice.header(corner)}
{spice.cells(BLOCKS)}

* supplies
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}

* codes and mode
{codes}
Vdiv8 div8 0 {vdd * div8:g}

{top_lines(ports)}

* outputs into their next stages
Cload_i clk_i 0 {DRIVER_LOAD}
Cload_q clk_q 0 {DRIVER_LOAD}
XCfb fb 0 cparasitic C=10f
{tap}
* reference from 50 ohm with 200 ps edges
Vref ref_source 0 PWL(0 0 {rise:.4e} 0 {rise + 200e-12:.4e} {vdd:g} {fall:.4e} {vdd:g} {fall + 200e-12:.4e} 0)
Rref ref_source ref_pad 50
Cpad ref_pad 0 1p

* a 20 fC kick, near a whole swing, breaks the symmetric start and lets the ring reach its
* full swing within the skipped cycles
Ikick 0 dco_p PWL(0 0 10p 1m 30p 1m 40p 0)

{TSPC_STATE}

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.4g} 0 {step:.4g}
linearize
{chr(10).join(save_lines(saves, stem))}
.endc
.end
"""


def soa_case(corner, band, fine, workdir):
    """Device margins over the last SOA_CYCLES cycles of one run at a band and fine code."""
    workdir = Path(workdir)
    spice.prepare(workdir)
    text = cells_text()
    device_list = devices(read_subcircuits(text), top_lines(cell_ports(text)))
    nets = sorted({n for _, _, ns in device_list for n in ns if n != "0"})
    name = f"soa_b{band}_f{fine}"
    for old in workdir.glob(f"{name}_*.txt"):
        old.unlink()
    cycles = 1.15 * (SOA_SKIP_CYCLES + SOA_CYCLES)
    deck = ring_deck(corner, band, fine, cycles, ["dco_p", "dco_n"] + nets, name)
    model_dco.run(deck, workdir, name)
    table = read_saved(workdir, name, nets)
    edges = dco.rising_crossings(list(table["time"]), list(table["dco_p"] - table["dco_n"]))
    if len(edges) < SOA_SKIP_CYCLES + SOA_CYCLES:
        raise MeasurementError(f"{len(edges)} ring cycles in {workdir / name}.spice, "
                               f"need {SOA_SKIP_CYCLES + SOA_CYCLES}")
    keep = table["time"] >= edges[-1 - SOA_CYCLES]
    waves = {n: table[n][keep] for n in nets}
    return margins(device_list, waves), str(workdir / f"{name}.spice")


def operating_point(corner, workdir, band=16, fine=128):
    """An operating point of everything that the ring drives; raises SimulationError without one.

    The device voltage and divider runs start from this point, so a corner where it fails is
    stopped before the long runs.
    """
    deck = ring_deck(corner, band, fine, 1, ["dco_p"], "op", title="operating point")
    # op ignores .ic, so a two-point transient gives the operating point with the divider state
    control = ".control\ntran 1p 2p\nprint v(dco_p) v(dco_n) v(fb4)\n.endc"
    deck, count = re.subn(r"^\.control$.*^\.endc$", control, deck, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise MeasurementError("the ring deck has no control block")
    try:
        model_dco.run(deck, workdir, "operating_point")
    except spice.SimulationError:
        # Newton can miss this point at slow, and a 1 Tohm shunt at every node lets it converge
        model_dco.run(model_dco.with_shunt(deck, 1e12), workdir, "operating_point_shunt")
        print(f"# operating point found only with a 1 Tohm shunt at every node, run "
              f"{Path(workdir) / 'operating_point_shunt.spice'}", flush=True)
        return str(Path(workdir) / "operating_point_shunt.spice")
    return str(Path(workdir) / "operating_point.spice")


# divider delay

def crossings(times, values, level=0.0):
    """Times of every crossing of `level`, either way, by linear interpolation."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float) - level
    if times.size < 2 or times.size != values.size:
        raise MeasurementError("waveform too short or columns differ")
    index = np.nonzero((values[:-1] < 0) != (values[1:] < 0))[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def stage_lag(inputs, outputs):
    """Mean time from each output crossing back to the latest input crossing before it.

    A stage whose delay is under half its input period is read exactly; the first output
    crossing with no input crossing before it is left out.
    """
    inputs = np.sort(np.asarray(inputs, dtype=float))
    lags = []
    for t in outputs:
        before = inputs[inputs < t]
        if before.size:
            lags.append(t - before[-1])
    if not lags:
        raise MeasurementError("no output crossing follows an input crossing")
    return float(np.mean(lags)), len(lags)


def rising(times, values, level):
    """Times where values cross level going up, by linear interpolation."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float) - level
    if times.size < 2 or times.size != values.size:
        raise MeasurementError("waveform too short or columns differ")
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def divider_lags(table, vdd):
    """Ring to I, I to the TSPC clock and TSPC clock to the rising feedback edge (s), over the
    last three quarters of the run.

    Only the rising feedback edge counts, since the PFD compares that one. The falling edge
    lagged its clock edge by 50 ps more at fast (runs/model/fast_head_orig), so it is left out
    wherever it lands in the run.
    """
    start = table["time"][-1] * 0.25
    late = table["time"] >= start
    times = table["time"][late]
    ring = crossings(times, (table["dco_p"] - table["dco_n"])[late])
    i_edges = crossings(times, (table["xdiv.i"] - table["xdiv.in"])[late])
    clock = crossings(times, table["fb4"][late], vdd / 2)
    feedback = rising(times, table["fb"][late], vdd / 2)
    if feedback.size == 0:
        raise MeasurementError("no rising feedback edge")
    return [stage_lag(ring, i_edges)[0], stage_lag(i_edges, clock)[0], stage_lag(clock, feedback)[0]]


def divider_delay(corner, band, fine, div8, workdir):
    """DCO edge to feedback edge (s): ring to I, I to the TSPC clock, TSPC clock to feedback."""
    workdir = Path(workdir)
    spice.prepare(workdir)
    vdd, _ = model_dco.supplies(corner)
    name = f"divider_b{band}_f{fine}"
    for old in workdir.glob(f"{name}_*.txt"):
        old.unlink()
    saves = ["dco_p", "dco_n", "xdiv.i", "xdiv.in", "fb4", "fb"]
    model_dco.run(ring_deck(corner, band, fine, DELAY_CYCLES, saves, name, div8=div8,
                            title="divider delay"), workdir, name)
    table = read_saved(workdir, name, saves)
    try:
        lags = divider_lags(table, vdd)
    except MeasurementError as error:
        raise MeasurementError(f"{error} in {workdir / name}.spice") from None
    return sum(lags), lags, str(workdir / f"{name}.spice")


# device voltages in the TDC bench's run

def tdc_saves(deck, stem, stdcells):
    """The TDC bench's deck with every net of its PFD and TDC written out, and those devices.

    The nets are written right after the transient, before the deck linearizes its own vectors.
    """
    top = "\n".join(line for line in deck.splitlines()
                     if line[:1].lower() == "x" and line.split()[-1].lower() in ("nbc_pfd", "nbc_tdc"))
    if not top:
        raise MeasurementError("the TDC deck has no nbc_pfd or nbc_tdc instance")
    text = cells_text() + "\n" + Path(stdcells).read_text()
    device_list = devices(read_subcircuits(text), top)
    nets = sorted({n for _, _, ns in device_list for n in ns if n != "0"})
    lines = deck.splitlines()
    at = next((k for k, line in enumerate(lines) if line.startswith("tran ")), None)
    if at is None:
        raise MeasurementError("the TDC deck has no tran line in its control block")
    block = ["set wr_singlescale", "set wr_vecnames", *save_lines(nets, stem),
             "unset wr_singlescale", "unset wr_vecnames"]
    return "\n".join(lines[:at + 1] + block + lines[at + 1:]) + "\n", device_list, nets
