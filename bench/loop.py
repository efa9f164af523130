#!/usr/bin/env python3
"""Closed loop of nostrobeclock at one corner: block fits, ten transistor cycles, settling run."""
import argparse
import concurrent.futures
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "model"))

import dco  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import model_fine_step  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

REF_PERIOD = 10e-9
DIVIDE = {0: 28, 1: 32}
TDC_BITS = 48
FRACTION_BITS = 6
CODE_BITS = 14
SURVEY_BANDS = (0, 8, 16, 24, 31)
# the ring reads about 1 % fast over its first 5 ns after the bias starts
DCO_SETTLE = 5e-9
DCO_CYCLES = 12
FIT_CODES = (64, 128, 192)
JOBS = 2

# the code first answers the word of the fourth reference edge after reset
SYNC_CYCLES = 3
ACQUISITION_CYCLES = 100
# The tracking loop's time constant is about 23 cycles, so an integrator that fails to hold
# the frequency shows within the held cycles that follow these.
TRACKING_CYCLES = 10
HELD_CYCLES = 20
# The settling run's logic starts with 50 cycles of acquisition gear rather than the 100 after a
# real closure. The model from the same closure is within a step of lock after about 30 cycles
# at every corner, and the cycles left in the gear would only repeat a locked loop at 300 steps
# a cycle.
SETTLE_GEAR_CYCLES = 50
SETTLE_CYCLES = SETTLE_GEAR_CYCLES + TRACKING_CYCLES + HELD_CYCLES
TRANSISTOR_CYCLES = 10
START_ERROR_PERIODS = 0.75
TRANSISTOR_ERROR_STEPS = 2
# The ten cycles start with the feedback early, and their preset sits above the fitted lock code
# by the geared filter's answer to that error, so the first update brings the code to the fit's
# lock code and the phase holds near two steps. A fine code that the sigma-delta has just toggled
# down keeps part of the faster period for a cycle, so the whole deck's lock code lies at or
# below the fit's, and on the early side that drift carries the phase away from zero. The side
# is not taken from the feedback period before placement, which is read at the preset's bus code
# without the dither.
TRANSISTOR_START_SIDE = -1
# geared Kp and Ki words in codes of the 8.6 code per TDC step (RTL gain formats 2.10 and 0.16)
GEARED_KP_CODES = 4 / 1024
GEARED_KI_CODES = 16 / 65536
MIN_FREQUENCY_ERROR_CODES = 1.0
DECODED_WINDOW_STEPS = 2.0
PHASE_WINDOW_STEPS = 3.0
CODE_WINDOW = 0.5
STEPS_PER_DCO_CYCLE = 50
# the whole deck's DCO and bias settle from their operating point before the reference starts
WARM_UP = 5e-9
# The settling run has no analog oscillator, so only the TDC's own edges limit its step.
SETTLE_MAX_STEP = 200e-12
SETTLE_OPTIONS = "method=trap klu"
REFERENCE_EDGE = 200e-12
# where the whole deck ran against the fitted curve at tt and slow, for a corner without a figure
KNOWN_DRIFT_SIGN = 1.0


def log(message):
    print(f"# {message}", flush=True)


def run_line(name, stats, simulated=None):
    text = (f"{name}: {stats['cpu_seconds'] / 60:.2f} CPU-minutes, {stats['accepted']:.0f} steps, "
            f"{stats['ms_per_step']:.1f} ms a step")
    return text + (f", {simulated * 1e9:.0f} ns" if simulated else "")


# cells

def cells_netlist(workdir):
    """The cells of the run: signoff's list where it gave one, else the blocks built by make."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    path = Path(workdir) / "cells.spice"
    blocks = ["nbc_bias", "nbc_dco", "nbc_div4", "nbc_tspc78", "nbc_pfd", "nbc_tdc", "nbc_refrx", "nbc_drv"]
    lines = ["* cells of the loop bench, from make netlists"]
    for block in blocks:
        netlist = ROOT / "build" / "netlist" / f"{block}.spice"
        if not netlist.is_file():
            raise spice.SimulationError(f"{netlist} is missing; run make netlists")
        lines.append(f'.include "{netlist}"')
    path.write_text("\n".join(lines) + "\n")
    return path


def includes(netlist, top=False):
    lines = [f'.include "{netlist}"', f'.include "{spice.stdcells()}"']
    if top:
        lines.append(f'.include "{ROOT / "spice" / "nbc_top.spice"}"')
    return "\n".join(lines)


def supplies(corner):
    found = spice.corner(corner)
    vdd = float(os.environ.get("SIGNOFF_VDD", found["vdd"]))
    vcc = float(os.environ.get("SIGNOFF_VCC", found["vcc"]))
    return vdd, vcc


THERM = [f"t{i}" for i in range(TDC_BITS)]
BAND = [f"band{i}" for i in range(5)]
FINE = [f"fine{i}" for i in range(8)]
DITHER = [f"dith{i}" for i in range(3)]
FINE_CODE = [f"code{i}" for i in range(CODE_BITS)]


def wrap(nodes, width=12):
    return "\n".join("+ " + " ".join(nodes[i:i + width]) for i in range(0, len(nodes), width))


# sources

def reference_source(node, vdd):
    """100 MHz reference from 50 ohm with real edges, held low until the run places it."""
    high = REF_PERIOD / 2 - REFERENCE_EDGE
    return (f"Vref ref_src 0 pulse(0 {vdd:g} 1 {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} {high:.4e} {REF_PERIOD:.4e})\n"
            f"Rref ref_src {node} 50\n"
            f"Cpad {node} 0 1p\n"
            f"Vrst rst_a 0 pulse(0 {vdd:g} 1 100p 100p 1 2)\n")


def placement(fb_node, first_stop, rx_delay, wanted, vdd, cycles):
    """Control lines that find two feedback edges, then place the reference and the reset.

    The feedback edge SYNC_CYCLES + 1 periods after the second one found is to trail the
    reference edge SYNC_CYCLES by `wanted`, the first edge the loop acts on. The reset
    releases 2 ns before the reference's first edge, and the run ends once the logic has
    answered the last of `cycles` words.
    """
    high = REF_PERIOD / 2 - REFERENCE_EDGE
    # a stop condition is a level, so each edge is found as a high after a low
    return f"""stop when time > {first_stop:.4e} when v({fb_node}) < {vdd / 2:g}
run
delete all
stop when v({fb_node}) > {vdd / 2:g}
resume
meas tran fb_first when v({fb_node})={vdd / 2:g} rise=last
let next_stop = fb_first + {0.75 * REF_PERIOD:.4e}
delete all
stop when time > $&next_stop when v({fb_node}) > {vdd / 2:g}
resume
meas tran fb_second when v({fb_node})={vdd / 2:g} rise=last
delete all
let fb_period = fb_second - fb_first
if fb_period < {0.5 * REF_PERIOD:.4e}
  echo placing failed: feedback period $&fb_period
  quit 1
end
let wanted = {wanted:.5e}
let ref_edge = fb_second + {SYNC_CYCLES + 1} * fb_period - {SYNC_CYCLES * REF_PERIOD:.4e} - wanted
let ref_start = ref_edge - {rx_delay:.5e} - {REFERENCE_EDGE / 2:.4e}
let rst_start = ref_start - 2n
echo placed: fb_first $&fb_first fb_period $&fb_period ref_start $&ref_start wanted $&wanted
alter @vref[pulse] = [ 0 {vdd:g} $&ref_start {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} {high:.4e} {REF_PERIOD:.4e} ]
alter @vrst[pulse] = [ 0 {vdd:g} $&rst_start 100p 100p 1 2 ]
let run_end = ref_edge + {(SYNC_CYCLES + cycles) * REF_PERIOD + 2.5e-9:.4e}
stop when time > $&run_end
resume
delete all"""


# block fits at the corner

def dco_point(header, netlist, workdir, band, fine, mode, bias, vdd, corner="tt"):
    """DCO frequency at one band and code, with its loads as in nbc_top: route, divider, TSPC
    and drivers. Every node starts from the operating point (dco_state) and a 20 ps kick starts
    the ring."""
    guess = dco.estimate(band, fine, corner)
    step = 1 / (guess * STEPS_PER_DCO_CYCLE)
    skip, stop = DCO_SETTLE, DCO_SETTLE + DCO_CYCLES / guess
    circuit = f"""{header}
{includes(netlist)}
Vvcc vcc 0 {{vcc}}
Vvdd vdd 0 {{vdd}}
{dco.code_sources(band, fine)}
Vdiv8 div8 0 {vdd if mode else 0:g}
Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
Xdco vcc vdd 0 ib_tail ib_latch ib_fine {" ".join(BAND)} {" ".join(FINE)} dco_p dco_n nbc_dco
XCroute_p dco_p 0 cparasitic C=15f
XCroute_n dco_n 0 cparasitic C=15f
Xdiv vcc vdd 0 ib_cml ib_conv dco_p dco_n i_cmos q_cmos fb4 tap_i nbc_div4
Xtspc vdd 0 fb4 div8 fb nbc_tspc78
Xdrv_i vdd 0 i_cmos clk_i nbc_drv
Xdrv_q vdd 0 q_cmos clk_q nbc_drv
Cload_i clk_i 0 150f
Cload_q clk_q 0 150f
* the PFD's feedback input and the calibration tap's route
XCfb fb 0 cparasitic C=10f
"""
    state, state_cpu = dco_state(circuit, workdir, band, fine, bias)
    deck = f"""* DCO frequency at band {band}, fine {fine}, loaded as in nbc_top
{circuit}
.options method=trap klu
Ikick 0 dco_p PWL(0 0 10p 100u 30p 100u 40p 0)
{state}
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {stop:.4e} 0 {step:.4e}
rusage all
wrdata dco.txt v(dco_p)-v(dco_n)
.endc
.end
"""
    text = spice.run(deck, workdir, "dco")
    stats = spice.run_statistics(text)
    stats["cpu_seconds"] += state_cpu
    data = measure.read_wrdata(Path(workdir) / "dco.txt", ["v(dco_p)-v(dco_n)"])
    late = data["time"] >= skip
    edges = measure.crossings(data["time"][late], data["v(dco_p)-v(dco_n)"][late], 0.0)
    if edges.size < 6:
        raise measure.MeasurementError(f"the DCO at band {band}, fine {fine} did not oscillate ({workdir})")
    return 1 / measure.mean_period(edges), stats


def dco_state(circuit, workdir, band, fine, bias):
    """Node voltages of a DCO point's deck at its operating point, as .ic lines, and the CPU seconds.

    At fast every point's operating point falls back from gmin and source stepping to the
    transient operating point. With trapezoidal integration that ran about eleven minutes at
    band 31 and stopped on a time step too small, and with Gear it finishes in seconds, so the
    operating point is found with Gear and the ring's run starts from all of it. At slow, band 3
    fine 192 found no operating point with the bias core held at its own solution, while the
    deck alone converged, so a point that fails is solved once more without that .ic.
    """
    workdir = Path(workdir)
    bias_ic = " ".join(f"v(xbias.{node})={value:.5f}" for node, value in bias.items())
    deck = f"""* DCO at band {band}, fine {fine}, operating point for its ring run
{circuit}
.options method=gear klu
.ic {bias_ic}
.control
tran 1p 2p
rusage all
wrnodev dco_state.ic
.endc
.end
"""
    try:
        text = spice.run(deck, workdir, "dco_state")
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        text = spice.run(deck.replace(f".ic {bias_ic}\n", ""), workdir, "dco_state")
        note = "* the operating point with the bias core's .ic failed; this run has no .ic\n"
        (workdir / "dco_state.log").write_text(note + text)
    driven = {"vcc", "vdd", "div8", *BAND, *FINE}
    lines = []
    for line in (workdir / "dco_state.ic").read_text().splitlines():
        match = re.match(r"^\.ic v\(([^)]+)\) = (\S+)$", line)
        # KLU cannot hold a node that only a source drives
        if not match or match.group(1) in driven:
            continue
        if not np.isfinite(float(match.group(2))):
            raise measure.MeasurementError(f"the DCO's operating point in {workdir} holds {line}")
        lines.append(line)
    if len(lines) < 50:
        raise measure.MeasurementError(f"the DCO's operating point in {workdir} has {len(lines)} nodes")
    return "\n".join(lines), spice.run_statistics(text)["cpu_seconds"]


def dco_survey(header, netlist, workdir, target, mode, bias, vdd, corner="tt"):
    """Transistor DCO: fine 128 across bands, then the chosen band across the fine range."""
    workdir = Path(workdir)
    cpu = []

    def one(band, fine):
        hz, stats = dco_point(header, netlist, workdir / f"b{band}_f{fine}", band, fine, mode, bias, vdd, corner)
        cpu.append(stats["cpu_seconds"])
        return hz

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        centre = dict(zip(SURVEY_BANDS, pool.map(lambda b: one(b, 128), SURVEY_BANDS)))
    log("fine 128 by band: " + ", ".join(f"{b}:{f / 1e9:.4f}" for b, f in centre.items()))
    bands = np.array(SURVEY_BANDS, dtype=float)
    freqs = np.array([centre[b] for b in SURVEY_BANDS])
    if not np.all(np.diff(freqs) < 0):
        raise measure.MeasurementError("DCO frequency does not fall with the band code")
    if not freqs[-1] <= target <= freqs[0]:
        raise measure.MeasurementError(f"{target / 1e9:.3f} GHz lies outside the centres of bands 0 to 31")
    # the period is close to linear in the band
    band = int(round(np.interp(1 / target, 1 / freqs, bands)))

    for attempt in range(3):
        codes = [c for c in FIT_CODES if not (band in centre and c == 128)]
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            found = dict(zip(codes, pool.map(lambda code: one(band, code), codes)))
        if band in centre:
            found[128] = centre[band]
        curve = np.array([found[c] for c in FIT_CODES])
        log(f"band {band} by fine code: " + ", ".join(f"{c}:{f / 1e9:.4f}" for c, f in zip(FIT_CODES, curve)))
        if not np.all(np.diff(curve) > 0):
            raise measure.MeasurementError(f"band {band} is not monotonic in the fine code")
        if curve[0] <= target <= curve[-1]:
            break
        # a higher band is slower
        centre[band] = found[128]
        band += 1 if target < curve[0] else -1
        if not 0 <= band <= 31:
            raise measure.MeasurementError(f"no band reaches {target / 1e9:.3f} GHz within fine 64 to 192")
    else:
        raise measure.MeasurementError(f"no band reaches {target / 1e9:.3f} GHz within fine 64 to 192")
    preset = float(np.interp(target, curve, FIT_CODES))

    # the two bus codes around the preset, for the model's DCO against the whole deck
    local = [int(np.floor(preset)), int(np.floor(preset)) + 1]
    wanted = [c for c in local if c not in found]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        found.update(zip(wanted, pool.map(lambda code: one(band, code), wanted)))
    log(f"band {band} at the bus codes around the preset: "
        + ", ".join(f"{c}:{found[c] / 1e9:.5f}" for c in local))
    return {"band": band, "codes": list(FIT_CODES), "freqs": curve.tolist(), "preset": preset,
            "local_codes": local, "local_freqs": [found[c] for c in local],
            "centre_by_band": {str(b): f for b, f in centre.items()}, "runs": len(cpu),
            "cpu_seconds": float(sum(cpu))}


def local_fit(fit):
    """The fit with the two bus codes around the preset added, so that its slope there is the
    DCO's own step between them rather than the mean over 64 codes."""
    points = dict(zip(fit["codes"], fit["freqs"]))
    points.update(zip(fit["local_codes"], fit["local_freqs"]))
    codes = sorted(points)
    freqs = [points[c] for c in codes]
    if not np.all(np.diff(freqs) > 0):
        raise measure.MeasurementError(f"band {fit['band']} is not monotonic at codes {codes}")
    return {**fit, "codes": codes, "freqs": freqs}


def curve_frequency(fit, code, offset_codes=0.0):
    """Fitted DCO frequency at a code, moved by offset_codes of the local fine gain."""
    codes, freqs = np.array(fit["codes"], dtype=float), np.array(fit["freqs"])
    return float(np.interp(code, codes, freqs) + offset_codes * fine_slope(fit, code))


def fine_slope(fit, code):
    codes, freqs = np.array(fit["codes"], dtype=float), np.array(fit["freqs"])
    index = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    return float((freqs[index + 1] - freqs[index]) / (codes[index + 1] - codes[index]))


def gains(fit, tdc_step):
    """Loop gain G and the PI gains of the plan for the fitted fine gain and the TDC step."""
    slope = fine_slope(fit, fit["preset"])
    target = curve_frequency(fit, fit["preset"])
    # phase moved at the feedback by one code held for one reference cycle, in TDC steps
    gain = slope / target * REF_PERIOD / tdc_step
    corner_frequency = 0.70e6
    kp = 2 * np.pi * (corner_frequency * REF_PERIOD) / gain
    ki = kp * 2 * np.pi * (corner_frequency / 3 * REF_PERIOD)
    steps_per_period = 1 / (target * tdc_step)
    return {"fine_gain_hz": slope, "g_steps": gain, "kp": float(kp), "ki": float(ki),
            "tdc_steps_per_period": steps_per_period}


def receiver_delay(header, netlist, workdir, vdd):
    """Source to ref_clk delay through the pad and the receiver, loaded by the PFD and TDC."""
    deck = f"""* receiver delay
{header}
{includes(netlist)}
.options method=trap klu
Vvdd vdd 0 {{vdd}}
Vref ref_src 0 pulse(0 {vdd:g} 2n {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} 4.8n 10n)
Rref ref_src ref_pad 50
Cpad ref_pad 0 1p
Xrx vdd 0 ref_pad ref_clk nbc_refrx
{analog_loop()}
Vfb fb 0 0
Vtap tap_i 0 0
Vcal cal 0 0
Vd0 dith0 0 0
Vd1 dith1 0 0
Vd2 dith2 0 0
.ic v(up)=0 v(dn)=0 v(xpfd.reset_n)={{vdd}}
.control
tran 2p 5n
meas tran rx_delay trig v(ref_src) val={vdd / 2:g} rise=1 targ v(ref_clk) val={vdd / 2:g} rise=1
.endc
.end
"""
    figures = spice.measures(spice.run(deck, workdir, "refrx"))
    if "rx_delay" not in figures or not 0 < figures["rx_delay"] < 2e-9:
        raise measure.MeasurementError(f"receiver delay not measured in {workdir}")
    return figures["rx_delay"]


def bias_state(header, netlist, workdir):
    """Bias core node voltages at the corner, from the bias with the DCO as its load.

    Newton's first iterations on the whole deck drive the core's diode HBT far into forward
    bias, and at -40 C its self-heating node returns NaN, so the whole deck starts the bias
    core from these voltages by .ic.
    """
    deck = f"""* bias core operating point
{header}
{includes(netlist)}
.options klu
Vvcc vcc 0 {{vcc}}
Vvdd vdd 0 {{vdd}}
{chr(10).join(f"V{name} {name} 0 {{vdd}}" if name == "band4" else f"V{name} {name} 0 0" for name in BAND + FINE)}
Xbias vcc vdd 0 ib_cml ib_conv ib_tail ib_latch ib_fine nbc_bias
Xdco vcc vdd 0 ib_tail ib_latch ib_fine {" ".join(BAND)} {" ".join(FINE)} dco_p dco_n nbc_dco
.control
op
print all > bias.txt
.endc
.end
"""
    spice.run(deck, workdir, "bias")
    state = {}
    for line in (Path(workdir) / "bias.txt").read_text().splitlines():
        match = re.match(r"\s*xbias\.(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            state[match.group(1)] = float(match.group(2))
    if len(state) < 4 or not all(np.isfinite(list(state.values()))):
        raise measure.MeasurementError(f"no bias core operating point in {workdir}")
    return state


def deck_state(header, netlist, workdir, fit, mode, bias, vdd, preset=None):
    """Node voltages of the whole transistor deck at the preset codes, as .ic lines.

    With the logic in d_cosim the whole deck's operating point at fast falls back to the
    transient operating point and does not finish. Without the logic, with the codes held by
    sources, the bias core and the PFD outputs started by .ic, it converges at every corner,
    and the whole deck then starts from every node of that solution.
    """
    if preset is None:
        preset = int(round(fit["preset"] * 2 ** FRACTION_BITS))
    code = preset >> FRACTION_BITS
    levels = {**{name: fit["band"] >> i & 1 for i, name in enumerate(BAND)},
              **{name: code >> i & 1 for i, name in enumerate(FINE)},
              "div8": mode, "cal": 0, **{name: 0 for name in DITHER}}
    sources = "\n".join(f"Vcode_{node} {node} 0 {{{'vdd' if level else '0'}}}" for node, level in levels.items())
    bias_ic = " ".join(f"v(xtop.xbias.{node})={value:.5f}" for node, value in bias.items())
    deck = f"""* whole transistor deck at the preset codes, operating point for the loop decks
{header}
{includes(netlist, top=True)}
.options method=trap klu
Vvcc vcc 0 {{vcc}}
Vvdd vdd 0 {{vdd}}
Vref ref_pad 0 0
{sources}
{top_instance()}
Cload_i clk_i 0 150f
Cload_q clk_q 0 150f
.ic v(xtop.up)=0 v(xtop.dn)=0 v(xtop.xpfd.reset_n)={{vdd}}
.ic {bias_ic}
.control
tran 1p 2p
rusage all
wrnodev state.ic
.endc
.end
"""
    stats = spice.run_statistics(spice.run(deck, workdir, "state"))
    lines = []
    for line in (Path(workdir) / "state.ic").read_text().splitlines():
        match = re.match(r"^\.ic v\(([^)]+)\) = (\S+)$", line)
        if not match:
            continue
        # KLU cannot hold a node that only a source drives
        if match.group(1) in ("vcc", "vdd", "ref_pad"):
            continue
        if not np.isfinite(float(match.group(2))):
            raise measure.MeasurementError(f"the whole deck's operating point holds {line}")
        lines.append(line)
    if len(lines) < 100:
        raise measure.MeasurementError(f"the whole deck's operating point in {workdir} has {len(lines)} nodes")
    return "\n".join(lines), stats


# decks

def cosim_block(workdir, fit, gain, mode, tracking=False, gear=None, preset=None):
    """The logic in d_cosim, started at loop closure at the preset band and code with the trims.

    The logic starts with its acquisition gear on for 100 cycles, or gear cycles. With tracking, Kp and Ki are
    given as a quarter and a sixteenth of the trimmed gains, so that the geared loop runs with
    the tracking gains, as a locked loop does. Returns the deck lines, an .ic line and the
    words given to the logic. preset is the 8.6 word the filter starts from, the fit's unless given.

    The operating point is solved before the logic has produced anything, when its bridges
    give 0 V, and from a band-0 operating point the DCO's bank bias (300 kohm dividers) drifts
    for tens of nanoseconds. So each output goes through 200 ohm, which stands for the logic's
    output driver, and the code lines start at their reset values by .ic.
    """
    if preset is None:
        preset = int(round(fit["preset"] * 2 ** FRACTION_BITS))
    gain_word, tdc_word = logic.trim_words(gain["g_steps"], gain["tdc_steps_per_period"])
    kp_word, ki_word = logic.gains(gain_word)
    overrides = tracking_gains(gain) if tracking else {}
    if gear is not None:
        overrides["GEAR"] = gear
    vvp = logic.build_cosim(Path(workdir) / "logic", MODE=mode, BAND_PRESET=fit["band"], FINE_PRESET=preset,
                            GAIN_PRESET=gain_word, TDC_PRESET=tdc_word, **overrides)
    levels = {**{name: fit["band"] >> i & 1 for i, name in enumerate(BAND)},
              **{name: (preset >> FRACTION_BITS) >> i & 1 for i, name in enumerate(FINE)},
              "div8": mode, "cal": 0, **{name: 0 for name in DITHER}}
    lines = logic.cosim_lines(vvp, clk="ref_clk", rst_n="rst_a", fb_clk="fb_clk", tdc_therm=THERM,
                              tdc_sign="tdc_sign", tdc_toggle="tdc_toggle",
                              band=[f"{name}_logic" for name in BAND], fine=[f"{name}_logic" for name in FINE],
                              div8="div8_logic", dither=[f"{name}_logic" for name in DITHER],
                              cal="cal_logic", lock="lock", lol="lol", fine_code=FINE_CODE, vdd="{vdd}")
    lines += [f"Rlogic_{node} {node}_logic {node} 200" for node in levels]
    lines += [f"Rread_{node} {node} 0 1meg" for node in FINE_CODE + ["lock", "lol"]]
    initial = " ".join(f"v({node})={{{'vdd' if level else '0'}}}" for node, level in levels.items())
    return "\n".join(lines), initial, {"preset": preset, "gain_word": gain_word, "tdc_word": tdc_word,
                                       "kp_word": kp_word, "ki_word": ki_word, **overrides, "vvp": str(vvp)}


def tracking_gains(gain):
    """KP and KI words that give the trimmed tracking gains while the acquisition gear is on."""
    kp_word, ki_word = logic.gains(logic.trim_words(gain["g_steps"], gain["tdc_steps_per_period"])[0])
    return {"KP": max(1, round(kp_word / 4)), "KI": max(1, round(ki_word / 16))}


def transistor_preset(fit, gain):
    """The ten cycles' 8.6 preset word: the fitted lock code less the geared filter's first answer
    to TRANSISTOR_ERROR_STEPS on TRANSISTOR_START_SIDE."""
    words = tracking_gains(gain)
    answer = TRANSISTOR_START_SIDE * TRANSISTOR_ERROR_STEPS * (words["KP"] * GEARED_KP_CODES
                                                                 + words["KI"] * GEARED_KI_CODES)
    return int(round((fit["preset"] - answer) * 2 ** FRACTION_BITS))


def side_period(fit, preset, divide):
    """Feedback period at the bus code of a preset word beyond which the DCO at the whole 8.6 preset
    runs slow by the fitted step: the reference period plus the fraction's share of that step."""
    bus_code = preset >> FRACTION_BITS
    fraction = preset / 2 ** FRACTION_BITS - bus_code
    hz = curve_frequency(fit, bus_code)
    return REF_PERIOD + fraction * divide * fine_slope(fit, bus_code) / hz ** 2


def analog_loop(prefix=""):
    """PFD and TDC as in nbc_top, for the decks without the top."""
    return (f"Xpfd vdd 0 ref_clk fb tap_i cal dith0 dith1 dith2 {prefix}up {prefix}dn fb_clk nbc_pfd\n"
            f"Xtdc vdd 0 ref_clk {prefix}up {prefix}dn\n{wrap(THERM)}\n+ tdc_sign tdc_toggle nbc_tdc")


def behavioural_dco(fit, divide, offset_codes):
    """d_osc on the fitted fine curve of the chosen band, divided down to the feedback clock.

    The dividers only scale the phase, so one oscillator at f/N stands for the DCO and both
    dividers, and the analog steps are not forced to every DCO edge. offset_codes moves the
    curve by that many codes of fine gain, as the whole deck differs from the fit.
    """
    control = " + ".join(f"{2 ** i}*(v({name})>{{vdd/2}} ? 1 : 0)" for i, name in enumerate(FINE))
    codes = list(range(0, 256, 8)) + [255]
    freqs = " ".join(f"{curve_frequency(fit, c, offset_codes) / divide:.9e}" for c in codes)
    return f"""
* behavioural DCO and dividers, fitted at this corner
Bcode code 0 v = {control}
adco code fb_digital dco_model
.model dco_model d_osc(cntl_array=[{" ".join(str(c) for c in codes)}] freq_array=[{freqs}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-13 fall_delay=1e-13)
afb [fb_digital] [fb] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=50e-12 t_fall=50e-12)
"""


SETTLE_SAVES = (["v(ref_clk)", "v(fb)", "v(tdc_sign)", "v(tdc_toggle)", "v(lock)", "v(lol)"]
                + [f"v({n})" for n in BAND + FINE + DITHER + FINE_CODE + THERM])


def settling_deck(header, netlist, cosim, initial, fit, divide, offset_codes, rx_delay, error, stop, vdd):
    return f"""* nostrobeclock settling run: transistor receiver, PFD and TDC, RTL, behavioural DCO
{header}
{includes(netlist)}
.options {SETTLE_OPTIONS}
Vvdd vdd 0 {{vdd}}
{reference_source("ref_pad", vdd)}
Xrx vdd 0 ref_pad ref_clk nbc_refrx
{analog_loop()}
* cal stays low in tracking, so the calibration tap is held low
Vtap tap_i 0 0
{behavioural_dco(fit, divide, offset_codes)}
{cosim}
.ic {initial} v(up)=0 v(dn)=0 v(xpfd.reset_n)={{vdd}}
.tran 10p {stop:.6e} 0 {SETTLE_MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
{placement("fb", 2e-9, rx_delay, error, vdd, SETTLE_CYCLES)}
rusage all
wrdata settle.txt {" ".join(SETTLE_SAVES)}
.endc
.end
"""


def top_instance():
    return (f"Xtop vcc vdd 0 ref_pad {' '.join(BAND)} {' '.join(FINE)} div8 {' '.join(DITHER)} cal\n"
            f"+ ref_clk fb_clk\n{wrap(THERM)}\n+ tdc_sign tdc_toggle clk_i clk_q nbc_top\n")


FULL_SAVES = (["v(ref_clk)", "v(xtop.fb)", "v(xtop.dco_p)", "v(xtop.dco_n)", "v(tdc_sign)", "v(tdc_toggle)",
               "v(lock)", "v(lol)", "i(vvcc)", "i(vvdd)"]
              + [f"v({n})" for n in BAND + FINE + DITHER + FINE_CODE + THERM])


def full_deck(header, netlist, cosim, initial, fit, rx_delay, wanted, cycles, vdd, state, name):
    """The whole transistor deck with the logic in d_cosim.

    The reference and the reset stay low until two feedback edges have been seen after the
    warm-up, then the reference is placed against a later feedback edge (see placement).
    """
    step = 1 / (curve_frequency(fit, fit["preset"]) * STEPS_PER_DCO_CYCLE)
    stop = WARM_UP + (SYNC_CYCLES + cycles + 4) * REF_PERIOD
    return f"""* nostrobeclock whole transistor deck with the logic in d_cosim
{header}
{includes(netlist, top=True)}
.options method=trap klu
Vvcc vcc 0 {{vcc}}
Vvdd vdd 0 {{vdd}}
{reference_source("ref_pad", vdd)}
{top_instance()}
* next stage of each output
Cload_i clk_i 0 150f
Cload_q clk_q 0 150f

{cosim}

* every node starts from the deck's operating point without the logic (see deck_state)
{state}
.ic {initial}
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
set wr_singlescale
set wr_vecnames
{placement("xtop.fb", WARM_UP, rx_delay, wanted, vdd, cycles)}
rusage all
wrdata {name}.txt {" ".join(FULL_SAVES)}
.endc
.end
"""


# reading a run

def placed(log_text):
    match = re.search(r"^placed: fb_first\s+(\S+)\s+fb_period\s+(\S+)\s+ref_start\s+(\S+)\s+wanted\s+(\S+)",
                      log_text, re.MULTILINE)
    if not match:
        raise measure.MeasurementError("the run did not place its reference")
    return {"fb_first": float(match.group(1)), "fb_period": float(match.group(2)),
            "ref_start": float(match.group(3)), "wanted": float(match.group(4))}


def wait_for_placement(log_path, job, poll=5.0):
    """The placement line of a running deck, read from its log while it runs; None if it failed."""
    while True:
        if Path(log_path).is_file():
            match = re.search(r"^placed: .*$", Path(log_path).read_text(errors="replace"), re.MULTILINE)
            if match:
                return placed(match.group(0))
        if job.done():
            job.result()
            return None
        time.sleep(poll)


def sync_feedback_period(fb, ref, sync):
    """Mean feedback period over the sync cycles, where the code still sits at its preset.

    The ring is still settling when the period for the placement is read, and at tt it ran about
    70 ppm faster over the sync cycles, so the model's DCO takes its offset from these.
    """
    fb, ref = np.asarray(fb, dtype=float), np.asarray(ref, dtype=float)
    if ref.size <= sync:
        raise measure.MeasurementError(f"{ref.size} reference edges, need more than {sync}")
    inside = fb[(fb > ref[0] - REF_PERIOD / 2) & (fb < ref[sync] + REF_PERIOD / 2)]
    if inside.size < 3 or np.any(np.diff(inside) <= 0):
        raise measure.MeasurementError(f"{inside.size} feedback edges over the sync cycles")
    return float((inside[-1] - inside[0]) / (inside.size - 1))


def drift_codes(fit, words, fb_period, divide):
    """How far the whole deck's DCO runs from the fitted curve at the preset bus code, in codes."""
    bus_code = int(words["preset"] >> FRACTION_BITS)
    return (divide / fb_period - curve_frequency(fit, bus_code)) / fine_slope(fit, bus_code)


def cycles_of(data, fb_name, vdd, first_cycle, count):
    """Per reference cycle from first_cycle on: phase at the PFD, the logic's error and codes.

    The TDC word of cycle k is read just before the falling reference edge, where the logic
    takes it, and the dither at the rising edge it delayed. The filter answers that word at
    the next rising edge, so the codes are read 2 ns after it.
    """
    half = vdd / 2
    time = data["time"]
    ref = measure.crossings(time, data["v(ref_clk)"], half, "rise")
    fb = measure.crossings(time, data[f"v({fb_name})"], half, "rise")
    if ref.size < first_cycle + count + 1:
        raise measure.MeasurementError(f"{ref.size} reference edges, need {first_cycle + count + 1}")
    edges = ref[first_cycle:first_cycle + count]
    answers = ref[first_cycle + 1:first_cycle + count + 1] + 2e-9
    phase = []
    for edge in edges:
        nearest = fb[np.argmin(np.abs(fb - edge))] if fb.size else np.inf
        if abs(nearest - edge) >= REF_PERIOD / 2:
            raise measure.MeasurementError(f"no feedback edge within half a period of {edge * 1e9:.2f} ns")
        phase.append(nearest - edge)
    counts = sum((np.interp(edges + 0.45 * REF_PERIOD, time, data[f"v({n})"]) > half).astype(int) for n in THERM)
    signs = (np.interp(edges + 0.45 * REF_PERIOD, time, data["v(tdc_sign)"]) > half).astype(int)
    toggles = (np.interp(edges + 0.45 * REF_PERIOD, time, data["v(tdc_toggle)"]) > half).astype(int)
    dither = measure.bus_value(time, [data[f"v({n})"] for n in DITHER], edges - 1e-9, half)
    codes = measure.bus_value(time, [data[f"v({n})"] for n in FINE_CODE], answers, half) / 2 ** FRACTION_BITS
    bus = measure.bus_value(time, [data[f"v({n})"] for n in FINE], answers, half)
    band = measure.bus_value(time, [data[f"v({n})"] for n in BAND], answers, half)
    lock = np.interp(answers, time, data["v(lock)"]) > half
    return {"edges": edges, "phase": np.array(phase), "counts": counts, "signs": signs,
            "decoded": measure.decoded_errors(counts, signs, dither, TDC_BITS), "dither": dither,
            "toggles": toggles, "codes": codes, "bus": bus, "band": band, "lock": lock,
            "ref": ref, "fb": fb}


# runs

def transistor_run(workdir, header, netlist, fit, gain, mode, tdc_step, rx_delay, vdd, vcc, bias,
                   error_steps=None, error=None, judged=TRANSISTOR_CYCLES, name="ten"):
    """Reference cycles of the whole transistor deck, started near lock.

    The reference is placed once the feedback runs, so that the feedback leads by error_steps
    TDC steps at the first cycle the loop acts on, from the preset of transistor_preset, or
    trails by a given error in seconds from the fit's preset.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tracking = error is None
    preset = transistor_preset(fit, gain) if tracking else None
    cosim, initial, words = cosim_block(workdir, fit, gain, mode, tracking=tracking, preset=preset)
    divide = DIVIDE[mode]
    side = side_period(fit, words["preset"], divide)

    wanted = error if error is not None else TRANSISTOR_START_SIDE * error_steps * tdc_step
    state, state_stats = deck_state(header, netlist, workdir, fit, mode, bias, vdd, words["preset"])
    log(run_line(str(workdir / "state.spice"), state_stats))
    deck = full_deck(header, netlist, cosim, initial, fit, rx_delay, wanted, judged, vdd, state, name)
    text = spice.run(deck, workdir, name)
    where = placed(text)
    stats = spice.run_statistics(text)
    data = measure.read_wrdata(workdir / f"{name}.txt", FULL_SAVES)
    # the ring's first periods after the operating point read fast, so the feedback period
    # found just before the reference is placed gives the deck's frequency
    dco_hz = divide / where["fb_period"]
    cycles = cycles_of(data, "xtop.fb", vdd, SYNC_CYCLES, judged)
    window = (cycles["edges"][0] - REF_PERIOD / 2, cycles["edges"][0] - REF_PERIOD / 2 + judged * REF_PERIOD)
    count_error = measure.count_in(cycles["fb"], *window) - measure.count_in(cycles["ref"], *window)
    power = measure.mean_power(data["time"], [(data["i(vvcc)"], vcc), (data["i(vvdd)"], vdd)], *window)
    before = words["preset"] / 2 ** FRACTION_BITS
    phase_steps = cycles["phase"] / tdc_step
    verdict = measure.correction_verdict(phase_steps, cycles["decoded"], cycles["codes"], before)
    offset = drift_codes(fit, words, where["fb_period"], divide)
    sync_period = sync_feedback_period(cycles["fb"], cycles["ref"], SYNC_CYCLES)
    quantisation = np.asarray(cycles["decoded"]) - phase_steps
    return {"count_error": int(count_error), "verdict": verdict, "phase_steps": phase_steps.tolist(),
            "decoded_less_phase": [float(quantisation.min()), float(quantisation.max())],
            "phase_ps": (cycles["phase"] * 1e12).tolist(), "decoded": cycles["decoded"].tolist(),
            "codes": cycles["codes"].tolist(), "bus": cycles["bus"].tolist(), "before": before,
            "toggles": cycles["toggles"].tolist(), "power_w": power, "dco_hz": dco_hz,
            "offset_codes": float(offset), "fb_period": where["fb_period"], "sync_fb_period": sync_period,
            "wanted": where["wanted"], "side_period": side,
            "stats": stats,
            "simulated": float(data["time"][-1]), "deck": str(workdir / f"{name}.spice"),
            "inside": bool(np.all((np.abs(phase_steps) > 1) & (np.abs(phase_steps) <= PHASE_WINDOW_STEPS))),
            "words": words}


def settling_run(workdir, header, netlist, fit, gain, mode, divide, tdc_step, rx_delay, vdd, offset_codes):
    """Behavioural DCO and dividers, transistor receiver, PFD and TDC, and the RTL.

    The behavioural curve is moved by offset_codes, so the preset leaves that frequency error,
    and the feedback is three quarters of a DCO period late at the first edge the loop acts on.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cosim, initial, words = cosim_block(workdir, fit, gain, mode, gear=SETTLE_GEAR_CYCLES)
    preset_hz = curve_frequency(fit, fit["preset"])
    error = START_ERROR_PERIODS / preset_hz
    stop = 2e-9 + (SYNC_CYCLES + SETTLE_CYCLES + 4) * REF_PERIOD
    deck = settling_deck(header, netlist, cosim, initial, fit, divide, offset_codes, rx_delay, error, stop, vdd)
    text = spice.run(deck, workdir, "settle")
    stats = spice.run_statistics(text)
    data = measure.read_wrdata(workdir / "settle.txt", SETTLE_SAVES)
    cycles = cycles_of(data, "fb", vdd, SYNC_CYCLES, SETTLE_CYCLES)
    phase_steps = cycles["phase"] / tdc_step
    lock_code = float(np.interp(divide / REF_PERIOD, [curve_frequency(fit, c, offset_codes) for c in range(256)],
                                range(256)))
    verdict = measure.lock_verdict(cycles["decoded"], phase_steps, cycles["codes"], lock_code, HELD_CYCLES,
                                   DECODED_WINDOW_STEPS, PHASE_WINDOW_STEPS, CODE_WINDOW)
    inside = (np.abs(cycles["decoded"]) <= DECODED_WINDOW_STEPS) & (np.abs(phase_steps) <= PHASE_WINDOW_STEPS)
    settled = measure.settle_index(~inside, 0.5)
    bands_held = bool(np.all(cycles["band"] == fit["band"]))
    locked = verdict["locked"] and bands_held and len(cycles["edges"]) == SETTLE_CYCLES
    quantisation = np.asarray(cycles["decoded"]) - phase_steps
    return {"locked": int(locked), "verdict": verdict, "bands_held": bands_held, "lock_code": lock_code,
            "decoded_less_phase": [float(quantisation.min()), float(quantisation.max())],
            "offset_codes": offset_codes, "initial_error_ps": float(cycles["phase"][0] * 1e12),
            "target_error_ps": error * 1e12, "error_s": error, "settle_cycles": settled, "stats": stats,
            "deck": str(workdir / "settle.spice"), "simulated": float(data["time"][-1]),
            "lock_pin_cycle": int(np.argmax(cycles["lock"])) if np.any(cycles["lock"]) else None,
            "words": words,
            "trace": {"phase_steps": phase_steps.tolist(), "decoded": cycles["decoded"].tolist(),
                      "codes": cycles["codes"].tolist(), "bus": cycles["bus"].tolist(),
                      "toggles": cycles["toggles"].tolist()}}


def model_parameters(fit, offset_codes, tdc_step, code, temp, response=None):
    """The model's parameter tree for a run of this bench: its DCO is the line through the
    curve at `code`, moved by offset_codes, with the fine gain there and the given step response
    if any, its TDC this bench's step with no offset, and no divider delay, since both traces are
    read at the PFD's inputs."""
    slope = fine_slope(fit, code)
    centre = curve_frequency(fit, code, offset_codes)
    row = [centre + slope * (c - code) for c in (0, 128, 255)]
    tree = {"corner": "loop bench", "temp_c": temp, "ref_hz": 1 / REF_PERIOD,
            "runs": "the loop bench's fits at its corner",
            "dco": {"edges_hz": [[row[0], row[2]]] * 32,
                    "detail": [{"band": fit["band"], "temps_c": [-40, 27, 105], "codes": [0, 128, 255],
                                "hz": [row, row, row]}]},
            "tdc": {"step_s": tdc_step, "taps": TDC_BITS, "span_s": TDC_BITS * tdc_step, "offset_steps": 0.0,
                    "dither_eighths": 8},
            "divider": {"delay_s": 0.0}}
    if response is not None:
        tree["dco"]["step_response"] = response
    return tree


def model_step(workdir, fit, words, mode, tdc_step, offset_codes, error, cycles, temp, response=None):
    """The model from the same closure as a run of this bench: per-cycle phase at the PFD in steps."""
    from nbc_model import simulation

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    code = words["preset"] / 2 ** FRACTION_BITS
    params = workdir / "params.json"
    params.write_text(json.dumps(model_parameters(fit, offset_codes, tdc_step, code, temp, response), indent=1))
    top = {"PRESET": 1, "PRESET_MODE": mode, "PRESET_BAND": fit["band"], "PRESET_FINE": words["preset"],
           "PRESET_GAIN": words["gain_word"], "PRESET_TDC": words["tdc_word"],
           "PRESET_KP": words.get("KP", words["kp_word"]), "PRESET_KI": words.get("KI", words["ki_word"]),
           "PRESET_GEAR": words.get("GEAR", ACQUISITION_CYCLES)}
    setting = {"cycles": cycles, "sync": SYNC_CYCLES, "error_s": error, "mode": mode}
    results = simulation.run_cases(params, workdir, rtl_dir=ROOT / "rtl", cases="phase_step", simulator="icarus",
                                   parameters=top, settings={"NBC_MODEL_STEP": json.dumps(setting)})
    trace = results["phase_step"]["phase_steps"][SYNC_CYCLES:SYNC_CYCLES + cycles]
    if len(trace) != cycles:
        raise measure.MeasurementError(f"the model gave {len(trace)} cycles of {cycles}")
    return np.array(trace)


def plot(summary, path):
    """Lock transient of the settling run: phase at the PFD, the logic's error and the fine code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    settle = summary["settle"]
    trace = settle["trace"]
    cycles = np.arange(len(trace["phase_steps"]))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(cycles, trace["phase_steps"], lw=1, label="PFD phase")
    upper.plot(cycles, trace["decoded"], lw=0.6, label="decoded error")
    upper.axhline(0, color="grey", lw=0.5)
    upper.axvline(SETTLE_GEAR_CYCLES, color="grey", lw=0.5, ls=":")
    if "model_phase_steps" in settle:
        upper.plot(cycles, settle["model_phase_steps"], lw=0.8, ls="--", label="model phase")
    upper.set_ylabel("TDC steps")
    upper.legend(fontsize=7)
    upper.set_title(f"Settling run at {summary['corner']} (schematic): behavioural DCO and dividers, "
                    "transistor PFD and TDC, RTL", fontsize=8)
    lower.plot(cycles, trace["codes"], lw=1)
    lower.axhline(settle["lock_code"], color="grey", lw=0.5)
    lower.set_ylabel("fine code (8.6)")
    lower.set_xlabel("reference cycle after the loop closes")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def report_transistor(ten, name="ten transistor cycles"):
    verdict = ten["verdict"]
    log(f"{name}: phase {', '.join(f'{p:.2f}' for p in ten['phase_steps'])} steps at the PFD")
    log(f"{name}: decoded {', '.join(f'{e:.3f}' for e in ten['decoded'])} steps, "
        f"signs right {''.join('1' if s else '0' for s in verdict['sign'])}")
    log(f"{name}: fine code {', '.join(f'{c:.3f}' for c in ten['codes'])} from {ten['before']:.4f}, "
        f"moves right {''.join('1' if c else '0' for c in verdict['code'])}, "
        f"bus {', '.join(str(b) for b in ten['bus'])}")
    log(f"{name}: decoded less PFD phase {ten['decoded_less_phase'][0]:+.2f} to {ten['decoded_less_phase'][1]:+.2f} steps; "
        f"every cycle beyond one step and inside {PHASE_WINDOW_STEPS:g}: {ten['inside']}; "
        f"new word every cycle: {bool(np.all(np.diff(ten['toggles']) != 0))}")
    log(f"{name}: count error {ten['count_error']}, whole deck DCO {ten['dco_hz'] / 1e9:.5f} GHz at the preset bus code, "
        f"{ten['offset_codes']:+.2f} codes against the fit, power {ten['power_w'] * 1e3:.2f} mW; "
        + run_line(ten["deck"], ten["stats"], ten["simulated"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--mode", type=int, choices=(0, 1), default=1)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--plot", help="write the lock transient of the settling run to this PNG")
    parser.add_argument("--full", type=int, metavar="CYCLES",
                        help="run the whole transistor deck from a 3/4 DCO period error for CYCLES cycles instead")
    args = parser.parse_args()
    corner = args.corner
    workdir = Path(args.workdir or ROOT / "runs" / "loop" / corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spice.limit_jobs(JOBS)
    netlist = cells_netlist(workdir)
    header = spice.header(corner)
    vdd, vcc = supplies(corner)
    divide = DIVIDE[args.mode]
    target = divide / REF_PERIOD

    log(f"corner {corner}, mode {args.mode}, target {target / 1e9:.3f} GHz, run folder {workdir}")
    bias = bias_state(header, netlist, workdir / "bias")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        fit_job = pool.submit(dco_survey, header, netlist, workdir / "dco", target, args.mode, bias, vdd, corner)
        step_job = pool.submit(tdc.tdc_step, corner, workdir / "tdc")
        rx_job = pool.submit(receiver_delay, header, netlist, workdir / "refrx", vdd)
        fit, tdc_step, rx_delay = fit_job.result(), step_job.result(), rx_job.result()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    fits_cpu = children.ru_utime + children.ru_stime
    gain = gains(fit, tdc_step)
    log(f"TDC step {tdc_step * 1e12:.2f} ps (runs in {workdir / 'tdc'}), receiver delay {rx_delay * 1e12:.1f} ps")
    log(f"preset band {fit['band']} fine {fit['preset']:.3f}, G {gain['g_steps']:.4f} steps a code, "
        f"Kp {gain['kp']:.4f}, Ki {gain['ki']:.5f}, {gain['tdc_steps_per_period']:.2f} steps a DCO period "
        f"(runs in {workdir / 'dco'})")
    log("bias core: " + ", ".join(f"{k} {v:.4f}" for k, v in bias.items()))
    log(f"block fits: {fits_cpu / 60:.2f} CPU-minutes, of which the DCO survey {fit['cpu_seconds'] / 60:.2f} "
        f"in {fit['runs']} runs")

    if args.full:
        preset_hz = curve_frequency(fit, fit["preset"])
        full = transistor_run(workdir / "full", header, netlist, fit, gain, args.mode, tdc_step, rx_delay, vdd, vcc,
                              bias, error=START_ERROR_PERIODS / preset_hz, judged=args.full, name="full")
        report_transistor(full, "full transistor run")
        (workdir / "full.json").write_text(json.dumps(full, indent=1, default=str))
        print(f"full_cycles = {len(full['phase_steps'])}")
        return 0

    # The settling run takes its direction from where the whole deck's DCO runs against the fit,
    # which the whole deck's log gives once it has placed its reference, so the settling run
    # starts then and runs beside the rest of the whole deck. The DCO step for the model
    # comparison needs only the fit, and takes the first of the two ngspice slots (JOBS) to come
    # free. The bench's time is then the fits and the whole deck.
    ten_log = workdir / "transistor" / "ten.log"
    ten_log.unlink(missing_ok=True)
    ten, failures = None, []
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        ten_job = pool.submit(transistor_run, workdir / "transistor", header, netlist, fit, gain, args.mode, tdc_step,
                              rx_delay, vdd, vcc, bias, error_steps=TRANSISTOR_ERROR_STEPS)
        try:
            where = wait_for_placement(ten_log, ten_job)
            preset = transistor_preset(fit, gain)
            drift = drift_codes(fit, {"preset": preset}, where["fb_period"], divide)
            log(f"whole deck feedback period {where['fb_period'] * 1e9:.5f} ns at the bus code of the ten cycles' "
                f"preset {preset / 2 ** FRACTION_BITS:.4f} (fitted step puts the preset early below "
                f"{side_period(fit, preset, divide) * 1e9:.5f} ns), "
                f"{drift:+.2f} codes against the fit, placed {where['wanted'] / tdc_step:+.2f} steps")
        except Exception as error:
            failures.append(f"ten transistor cycles: {error}")
            drift = KNOWN_DRIFT_SIGN
            log(f"the whole deck gave no feedback period ({error}); the settling run takes the direction of tt and slow")
        offset = max(MIN_FREQUENCY_ERROR_CODES, abs(drift)) * (1.0 if drift >= 0 else -1.0)
        settle_job = pool.submit(settling_run, workdir / "settle", header, netlist, fit, gain, args.mode, divide,
                                 tdc_step, rx_delay, vdd, offset)
        step_job = pool.submit(model_fine_step.run_step, header, includes(netlist), workdir / "dco_step", fit["band"],
                               fit["local_codes"][0], args.mode, bias, vdd)
        try:
            ten = ten_job.result()
            report_transistor(ten)
        except Exception as error:
            if not failures:
                failures.append(f"ten transistor cycles: {error}")
        settle = settle_job.result()
    verdict = settle["verdict"]
    log(f"settling run: start {settle['initial_error_ps']:.1f} ps ({settle['target_error_ps']:.1f} wanted) and "
        f"{offset:+.2f} codes of frequency error (lock code {settle['lock_code']:.3f} against preset {fit['preset']:.3f})")
    log(f"settling run: inside the window from cycle {settle['settle_cycles']} on; over the last {HELD_CYCLES} cycles "
        f"decoded within {verdict['decoded_max']:.2f} steps (mean {verdict['decoded_mean']:+.2f}), phase within "
        f"{verdict['phase_max']:.2f} steps (mean {verdict['phase_mean']:+.2f}), slope {verdict['slope']:+.4f} steps a "
        f"cycle, mean code {verdict['mean_code']:.3f} ({verdict['code_error']:+.3f} from lock); checks {verdict['checks']}, "
        f"band held {settle['bands_held']}, lock pin from cycle {settle['lock_pin_cycle']}")
    log(f"settling run: decoded less PFD phase {settle['decoded_less_phase'][0]:+.2f} to "
        f"{settle['decoded_less_phase'][1]:+.2f} steps over all cycles")
    log("settling run: " + run_line(settle["deck"], settle["stats"], settle["simulated"]))

    # the model from the same closures
    temp = spice.corner(corner)["temp"]
    match = {}
    try:
        model_settle = model_step(workdir / "model_settle", fit, settle["words"], args.mode, tdc_step, offset,
                                  settle["error_s"], SETTLE_CYCLES, temp)
        settle["model_phase_steps"] = model_settle.tolist()
        match["settling run"] = measure.response_error_pct(model_settle, settle["trace"]["phase_steps"])
        log("model from the settling run's closure: phase " + ", ".join(f"{x:.2f}" for x in model_settle[:12])
            + f" ... steps (runs in {workdir / 'model_settle'})")
        if ten is not None:
            # The ten cycles stay on the two bus codes around the preset, so the model's DCO there
            # takes the DCO's own step between them, settled values and the decay after each
            # step, from one run of the code stepping up and back. The whole deck's offset is
            # read at the lower code, over the sync cycles.
            step, step_stats = step_job.result()
            ten["dco_step"] = step
            log(f"fine step {step['codes'][0]} to {step['codes'][1]}: settled "
                + ", ".join(f"{f / 1e9:.5f}" for f in step["settled_hz"]) + " GHz; "
                + "; ".join(f"{way} " + ", ".join(f"{a / 1e6:+.2f} MHz {t * 1e9:.2f} ns"
                                                  for a, t in zip(step[way]["hz"], step[way]["tau_s"]))
                            for way in ("rise", "fall"))
                + f" ({run_line(str(workdir / 'dco_step' / 'step.spice'), step_stats)})")
            near = local_fit(dict(fit, local_freqs=step["settled_hz"]))
            code = ten["words"]["preset"] / 2 ** FRACTION_BITS
            bus_code = int(ten["words"]["preset"] >> FRACTION_BITS)
            offset_near = (divide / ten["sync_fb_period"] - curve_frequency(near, bus_code)) / fine_slope(near, code)
            log(f"whole deck feedback period over the sync cycles {ten['sync_fb_period'] * 1e9:.5f} ns, "
                f"{offset_near:+.3f} codes against the step run's settled values")
            model_ten = model_step(workdir / "model_ten", near, ten["words"], args.mode, tdc_step, offset_near,
                                   ten["wanted"], TRANSISTOR_CYCLES, temp, model_fine_step.model_response(step))
            ten["model_phase_steps"] = model_ten.tolist()
            match["ten transistor cycles"] = measure.response_error_pct(model_ten, ten["phase_steps"])
            log("model from the ten cycles' closure: phase " + ", ".join(f"{x:.2f}" for x in model_ten)
                + f" steps (runs in {workdir / 'model_ten'})")
        log("model against the runs on the phase-step response: "
            + ", ".join(f"{name} {value:.1f} %" for name, value in match.items()))
    except Exception as error:
        failures.append(f"model comparison: {error}")
        log(f"model comparison failed: {error}")

    summary = {"corner": corner, "fit": fit, "tdc_step": tdc_step, "rx_delay": rx_delay, "gain": gain,
               "bias": bias, "settle": settle, "transistor": ten}
    (workdir / "loop.json").write_text(json.dumps(summary, indent=1, default=str))
    plot_path = args.plot or workdir / "lock_transient.png"
    plot(summary, plot_path)
    log(f"lock transient plotted to {plot_path}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"CPU of this bench's simulations: {(children.ru_utime + children.ru_stime) / 60:.1f} minutes")
    print(f"locked = {settle['locked']}")
    if ten is None or len(match) < 2:
        for failure in failures:
            log(failure)
        return 1
    name, value = measure.worst(match)
    log(f"model_error_pct is the {name}'s")
    print(f"model_error_pct = {value:.2f}")
    print(f"transistor_count_error = {abs(ten['count_error'])}")
    print(f"transistor_correction = {int(ten['verdict']['right'] and len(ten['codes']) == TRANSISTOR_CYCLES)}")
    print(f"power_mw = {ten['power_w'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
