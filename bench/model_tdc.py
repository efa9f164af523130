"""TDC step and zero offset for the model bench, each from the smallest deck that shows it.

The step is the mean stage delay of one start edge along the 48 taps. Its deck holds nbc_tdc
alone, with up and dn driven through kit buffers as the PFD flops drive them, and dn arrives
after the edge has left the last tap, so the word must read all ones. The zero offset needs the
PFD as well, because its two sides set it, and comes from four cycles of the TDC bench's deck
around zero.
"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import model_dco  # noqa: E402
import model_soa  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

# dn comes this much after up, which is longer than the chain at the slow corner when hot
WIDE_DELTA = 2.45e-9
UP_AT = 0.2e-9
# the capture has settled well within this time after dn
CAPTURE_TIME = 0.8e-9
TRTOL = 1


class MeasurementError(ValueError):
    pass


def step_deck(corner, temp=None, saves=(), stem="tdc_nodes"):
    """One start edge along the chain, and dn WIDE_DELTA after it to capture the word."""
    vdd, _ = model_dco.supplies(corner)
    ports = model_soa.cell_ports(model_soa.cells_text())
    taps = {f"t{k}": f"t{k}" for k in range(tdc.TAPS)}
    stop = UP_AT + WIDE_DELTA + CAPTURE_TIME
    dn_at = UP_AT + WIDE_DELTA
    half = vdd / 2
    edge = tdc.EDGE
    lines = [
        f"* TDC chain step, {corner}" + ("" if temp is None else f", {temp:g} C"),
        spice.header(corner, temp),
        f".include {spice.stdcells()}",
        spice.cells(["nbc_tdc"]),
        "",
        "Vdd vdd 0 {vdd}",
        "",
        "* up and dn from 100 ohm sources with 50 ps edges, through kit buffers as from the PFD flops",
        f"Vup up_source 0 PWL(0 0 {UP_AT * 1e12:.3f}p 0 {(UP_AT + edge) * 1e12:.3f}p {vdd:g})",
        "Rup up_source up_in 100",
        "Xupbuffer up up_in vdd 0 sg13g2_buf_2",
        f"Vdn dn_source 0 PWL(0 0 {dn_at * 1e12:.3f}p 0 {(dn_at + edge) * 1e12:.3f}p {vdd:g})",
        "Rdn dn_source dn_in 100",
        "Xdnbuffer dn dn_in vdd 0 sg13g2_buf_2",
        "XCup up 0 cparasitic C=4f",
        "XCdn dn 0 cparasitic C=4f",
        "* the toggle's retiming clock stays low",
        "Vref ref_source 0 0",
        "Rref ref_source ref 1k",
        "",
        model_soa.instance("Xtdc", "nbc_tdc", ports, {"vss": "0", **taps}),
        "",
        f".options method=trap klu trtol={TRTOL:g}",
        ".control",
        f"tran 0.5n {stop * 1e9:.4f}n",
    ]
    if saves:
        lines += ["set wr_singlescale", "set wr_vecnames", *model_soa.save_lines(list(saves), stem),
                  "unset wr_singlescale", "unset wr_vecnames"]
    start = max(0.0, UP_AT - 0.1e-9) * 1e9
    lines += [f"meas tran tap{k} when v(xtdc.s{k})={half:g} td={start:.4f}n cross=1" for k in range(tdc.TAPS)]
    lines += [f"meas tran bit{k} find v(t{k}) at={stop * 1e9:.4f}n" for k in range(tdc.TAPS)]
    lines += [f"meas tran bitsign find v(sign) at={stop * 1e9:.4f}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def captured_word(measures, vdd):
    """The captured thermometer word and sign from the deck's bit measures."""
    try:
        levels = [measures[f"bit{k}"] for k in range(tdc.TAPS)] + [measures["bitsign"]]
    except KeyError as error:
        raise MeasurementError(f"no level for {error.args[0]}") from None
    try:
        found = tdc.bits(levels, vdd)
    except tdc.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    return found[:tdc.TAPS], found[tdc.TAPS]


def chain_step(measures, vdd):
    """Mean stage delay (s) of the start edge; the word must show the edge past every tap."""
    try:
        delays = tdc.stage_delays(measures)
    except tdc.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    word, sign = captured_word(measures, vdd)
    if sum(word) != tdc.TAPS or sign != 1:
        raise MeasurementError(f"the word after the whole chain reads {sum(word)} ones and sign {sign}, "
                               f"expected {tdc.TAPS} and 1")
    return sum(delays) / len(delays)


def tdc_devices():
    """The devices under nbc_tdc and the nets they sit on, as the step deck names them."""
    text = model_soa.cells_text() + "\n" + Path(spice.stdcells()).read_text()
    ports = model_soa.cell_ports(text)
    taps = {f"t{k}": f"t{k}" for k in range(tdc.TAPS)}
    top = model_soa.instance("Xtdc", "nbc_tdc", ports, {"vss": "0", **taps})
    device_list = model_soa.devices(model_soa.read_subcircuits(text), top)
    nets = sorted({n for _, _, ns in device_list for n in ns if n != "0"})
    return device_list, nets


def step(corner, workdir, temp=None, soa=False):
    """TDC step (s) at a temperature (the corner's own with None), and with `soa` the device
    margins of the TDC over the run."""
    workdir = Path(workdir)
    spice.prepare(workdir)
    name = "step_corner" if temp is None else f"step_{temp:g}c"
    device_list, nets = tdc_devices() if soa else (None, ())
    for old in workdir.glob(f"{name}_nodes_*.txt"):
        old.unlink()
    log = model_dco.run(step_deck(corner, temp, nets, f"{name}_nodes"), workdir, name)
    vdd, _ = model_dco.supplies(corner)
    found = chain_step(spice.measures(log), vdd)
    if not soa:
        return found, None
    table = model_soa.read_saved(workdir, f"{name}_nodes", nets)
    return found, model_soa.margins(device_list, {n: table[n] for n in nets})


def offset_run(corner, workdir):
    """Four cycles of the TDC bench's deck at -3/8 to 3/8 of the nominal step. Returns the
    deltas at the PFD ports (s), the decoded errors (steps), the device margins of its PFD and
    TDC from the end of the empty first cycle on, and the deck."""
    workdir = Path(workdir)
    spice.prepare(workdir)
    deltas = tdc.near_zero(corner)
    name = "offset"
    deck = tdc.deck(corner, deltas)
    # the tap crossings belong to the step run; here they would only add measures
    deck = "\n".join(line for line in deck.splitlines() if not re.match(r"meas tran tap\d+ ", line)) + "\n"
    files = re.findall(r"^wrdata (\S+) (.*)$", deck, re.MULTILINE)
    if len(files) != 1:
        raise MeasurementError("the TDC deck does not write one word file")
    deck, device_list, nets = model_soa.tdc_saves(deck, "offset_nodes", spice.stdcells())
    data = workdir / files[0][0]
    if data.exists():
        data.unlink()
    log = model_dco.run(deck, workdir, name)
    measures = spice.measures(log)
    table = model_soa.read_saved(workdir, "offset_nodes", nets)
    keep = table["time"] >= tdc.cycle_start(1) - 1e-9
    margins = model_soa.margins(device_list, {n: table[n][keep] for n in nets})
    time_points, values = tdc.read_wrdata(data, len(files[0][1].split()))
    vdd, _ = model_dco.supplies(corner)
    actual = tdc.port_deltas(measures, len(deltas))
    errors = []
    for cycle in range(1, len(deltas) + 1):
        word = tdc.bits(tdc.sample(time_points, values, tdc.cycle_start(cycle) + tdc.HELD * tdc.PERIOD), vdd)
        count, _ = tdc.count_ones(word[:tdc.TAPS])
        errors.append(tdc.decoded(count, word[tdc.TAPS]))
    return actual, errors, margins, str(workdir / f"{name}.spice")


def zero_offset(deltas, errors, step_s):
    """Offset (steps) of the window around zero from four points a quarter step apart, with
    the port deltas in seconds and the decoded errors in steps."""
    if not step_s > 0:
        raise MeasurementError(f"step {step_s!r} is not positive")
    try:
        _, (_, found) = tdc.transfer_offsets([d / step_s for d in deltas], errors)
    except tdc.MeasurementError as error:
        raise MeasurementError(str(error)) from None
    return found
