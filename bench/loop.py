#!/usr/bin/env python3
"""Closed loop of nostrobeclock at one corner: block fits, settling run, ten transistor cycles."""
import argparse
import concurrent.futures
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))

import dco  # noqa: E402
import logic  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

REF_PERIOD = 10e-9
DIVIDE = {0: 28, 1: 32}
TDC_BITS = 48
FRACTION_BITS = 6
FIT_CODES = (0, 64, 128, 192, 255)
SURVEY_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
SYNC_CYCLES = 3
SETTLE_CYCLES = 60
HELD_CYCLES = 20
TRANSISTOR_CYCLES = 10
LOCK_TOLERANCE_STEPS = 3
TRANSISTOR_ERROR_STEPS = 10
STEPS_PER_DCO_CYCLE = 50
# The dividers' delay (about 0.4 ns) is a fixed phase inside the loop, far below the reference
# period, so the behavioural divider carries only a nominal one.
DIVIDER_DELAY = 1e-12
# The settling run has no analog oscillator, so only the TDC's own edges limit its step.
SETTLE_MAX_STEP = 200e-12


def log(message):
    print(f"# {message}", flush=True)


def jobs():
    return max(1, min(4, (os.cpu_count() or 2) - 1))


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


# sources

def reference_source(node, first_edge, cycles, edge=200e-12, start_low=True):
    """100 MHz reference with real edges, low until first_edge, for a 50 ohm driver."""
    points = ["0 0"]
    for cycle in range(cycles):
        rise = first_edge + cycle * REF_PERIOD
        fall = rise + REF_PERIOD / 2
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {{vdd}}",
                   f"{fall - edge / 2:.6e} {{vdd}}", f"{fall + edge / 2:.6e} 0"]
    return (f"Vref ref_src 0 pwl({' '.join(points)})\n"
            f"Rref ref_src {node} 50\n"
            f"Cpad {node} 0 1p\n")


def reset_source(release):
    return f"Vrst rst_a 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})\n"


# block fits at the corner

def dco_survey(corner, workdir, netlist, target):
    """Transistor DCO at fine centre across bands, then the chosen band across the fine range."""
    workdir = Path(workdir)

    def one(band, fine):
        return dco.frequency(corner, band, fine, workdir=workdir / f"b{band}_f{fine}", divider=True)

    with concurrent.futures.ThreadPoolExecutor(jobs()) as pool:
        centre = dict(zip(SURVEY_BANDS, pool.map(lambda b: one(b, 128), SURVEY_BANDS)))
    log("fine 128 by band: " + ", ".join(f"{b}:{f / 1e9:.4f}" for b, f in centre.items()))
    bands = np.array(SURVEY_BANDS, dtype=float)
    freqs = np.array([centre[b] for b in SURVEY_BANDS])
    if not np.all(np.diff(freqs) < 0):
        raise measure.MeasurementError("DCO frequency does not fall with the band code")
    if not freqs[-1] <= target <= freqs[0]:
        raise measure.MeasurementError(f"{target / 1e9:.3f} GHz lies outside the centres of bands 0 to 31")
    band = int(round(np.interp(target, freqs[::-1], bands[::-1])))

    with concurrent.futures.ThreadPoolExecutor(jobs()) as pool:
        curve = list(pool.map(lambda code: one(band, code), FIT_CODES))
    curve = np.array(curve)
    log(f"band {band} by fine code: " + ", ".join(f"{c}:{f / 1e9:.4f}" for c, f in zip(FIT_CODES, curve)))
    if not np.all(np.diff(curve) > 0):
        raise measure.MeasurementError(f"band {band} is not monotonic in the fine code")
    if not curve[0] <= target <= curve[-1]:
        raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    preset = float(np.interp(target, curve, FIT_CODES))
    return {"band": band, "codes": list(FIT_CODES), "freqs": curve.tolist(), "preset": preset,
            "centre_by_band": {str(b): f for b, f in centre.items()}}


def gains(fit, tdc_step, divide):
    """PI gains of the plan for the fitted fine gain and the measured TDC step."""
    codes = np.array(fit["codes"], dtype=float)
    freqs = np.array(fit["freqs"])
    slope = float(np.interp(fit["preset"], (codes[1:] + codes[:-1]) / 2, np.diff(freqs) / np.diff(codes)))
    target = np.interp(fit["preset"], codes, freqs)
    # phase moved at the feedback by one code held for one reference cycle, in TDC steps
    gain = slope / target * REF_PERIOD / tdc_step
    corner_frequency = 0.70e6
    kp = 2 * np.pi * (corner_frequency * REF_PERIOD) / gain
    ki = kp * 2 * np.pi * (corner_frequency / 3 * REF_PERIOD)
    return {"fine_gain_hz": slope, "g_steps": gain, "kp": float(kp), "ki": float(ki)}


# decks

def cosim_block(workdir, fit, gain, mode):
    """The logic in d_cosim, with the preset band and code and the gains of this corner.

    Returns the deck lines and an .ic line. The operating point is solved before the logic
    has produced anything, when its bridges give 0 V, and from a band-0 operating point the
    DCO's bank bias (300 kohm dividers) drifts for tens of nanoseconds. So each output goes
    through 200 ohm, which stands for the logic's output driver, and the code lines start at
    their reset values by .ic. The bridges then dip for one edge time at t = 0.
    """
    preset = int(round(fit["preset"] * 2 ** FRACTION_BITS))
    vvp = logic.build_cosim(Path(workdir) / "logic", MODE=mode, BAND_PRESET=fit["band"],
                            FINE_PRESET=preset, KP=int(round(gain["kp"] * 2 ** 10)),
                            KI=int(round(gain["ki"] * 2 ** 16)))
    levels = {**{f"band{i}": fit["band"] >> i & 1 for i in range(5)},
              **{f"fine{i}": (preset >> FRACTION_BITS) >> i & 1 for i in range(8)},
              "div8": mode, **{f"dith{i}": 0 for i in range(3)}}
    lines = logic.cosim_lines(vvp, clk="ref_clk", rst_n="rst_a",
                              tdc_therm=[f"t{i}" for i in range(TDC_BITS)], tdc_sign="tdc_sign",
                              band=[f"{name}_logic" for name in (f"band{i}" for i in range(5))],
                              fine=[f"{name}_logic" for name in (f"fine{i}" for i in range(8))],
                              div8="div8_logic", dither=[f"dith{i}_logic" for i in range(3)], vdd="{vdd}")
    lines += [f"Rlogic_{node} {node}_logic {node} 200" for node in levels]
    initial = " ".join(f"v({node})={{{'vdd' if level else '0'}}}" for node, level in levels.items())
    return "\n".join(lines), initial


def behavioural_dco(fit, divide, divider_delay):
    """d_osc on the fitted fine curve of the chosen band, then one d_fdiv for the whole chain."""
    control = " + ".join(f"{2 ** i}*(v(fine{i})>0.6 ? 1 : 0)" for i in range(8))
    codes = " ".join(f"{c}" for c in fit["codes"])
    freqs = " ".join(f"{f:.9e}" for f in fit["freqs"])
    return f"""
* behavioural DCO and dividers, fitted at this corner
Bcode code 0 v = {control}
adco code dco_clk dco_model
.model dco_model d_osc(cntl_array=[{codes}] freq_array=[{freqs}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
adiv dco_clk fb_digital fdiv_model
.model fdiv_model d_fdiv(div_factor={divide} high_cycles={divide // 2} i_count=0
+ rise_delay={divider_delay:.4e} fall_delay={divider_delay:.4e})
afb [fb_digital] [fb] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=50e-12 t_fall=50e-12)
"""


def settling_deck(header, netlist, cosim, fit, divide, divider_delay, first_edge, cycles):
    therm = " ".join(f"t{i}" for i in range(TDC_BITS))
    stop = first_edge + cycles * REF_PERIOD
    saves = " ".join(["v(ref_clk)", "v(fb)", "v(tdc_sign)", "v(band0)", "v(band1)", "v(band2)", "v(band3)",
                      "v(band4)"] + [f"v(fine{i})" for i in range(8)] + [f"v(t{i})" for i in range(TDC_BITS)])
    return f"""* nostrobeclock settling run: transistor receiver, PFD and TDC, RTL, behavioural DCO
{header}
{includes(netlist)}
.options method=trap klu
Vvdd vdd 0 {{vdd}}
{reference_source("ref_pad", first_edge, cycles + 1)}
{reset_source(first_edge - 2e-9)}
Xrx vdd 0 ref_pad ref_clk nbc_refrx
Xpfd vdd 0 ref_clk fb dith0 dith1 dith2 up dn nbc_pfd
Xtdc vdd 0 ref_clk up dn {therm} tdc_sign nbc_tdc
{behavioural_dco(fit, divide, divider_delay)}
{cosim}
.tran 10p {stop:.6e} 0 {SETTLE_MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata settle.txt {saves}
.endc
.end
"""


def top_instance():
    therm = " ".join(f"t{i}" for i in range(TDC_BITS))
    band = " ".join(f"band{i}" for i in range(5))
    fine = " ".join(f"fine{i}" for i in range(8))
    return (f"Xtop vcc vdd 0 ref_pad {band} {fine} div8 dith0 dith1 dith2 ref_clk\n"
            f"+ {therm}\n+ tdc_sign clk_i clk_q nbc_top\n")


FULL_SAVES = (["v(ref_clk)", "v(xtop.fb)", "v(xtop.dco_p)", "v(xtop.dco_n)", "v(tdc_sign)", "i(vvcc)", "i(vvdd)"]
              + [f"v(band{i})" for i in range(5)] + [f"v(fine{i})" for i in range(8)]
              + [f"v(t{i})" for i in range(TDC_BITS)])


def full_deck(header, netlist, cosim, fit, stop, first_edge=None, cycles=0, release=None, name="full"):
    """The whole transistor deck with the logic in d_cosim.

    Without a first edge the reference pad is held low, so the logic never clocks and the
    DCO runs at the preset code: that run finds where the feedback edges fall.
    """
    step = 1 / (float(np.interp(fit["preset"], fit["codes"], fit["freqs"])) * STEPS_PER_DCO_CYCLE)
    if first_edge is None:
        reference = "Vref ref_src 0 0\nRref ref_src ref_pad 50\nCpad ref_pad 0 1p\n"
        reset = "Vrst rst_a 0 0\n"
    else:
        reference = reference_source("ref_pad", first_edge, cycles)
        reset = reset_source(release)
    return f"""* nostrobeclock whole transistor deck with the logic in d_cosim
{header}
{includes(netlist, top=True)}
.options method=trap klu
Vvcc vcc 0 {{vcc}}
Vvdd vdd 0 {{vdd}}
{reference}{reset}
{top_instance()}
* next stage of each output
Cload_i clk_i 0 150f
Cload_q clk_q 0 150f

{cosim}

* The operating point fails to converge with the PFD flops left free, so their
* outputs start low, as after a reset.
.ic v(xtop.up)=0 v(xtop.dn)=0 v(xtop.xpfd.reset_n)={{vdd}}
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata {name}.txt {" ".join(FULL_SAVES)}
.endc
.end
"""


# runs

def first_fb_edges(workdir, fit, divide, divider_delay, cycles):
    """Feedback edges of the behavioural DCO at the preset code, before the loop acts."""
    code = int(round(fit["preset"]))
    bits = "\n".join(f"Vf{i} fine{i} 0 {1.2 if code >> i & 1 else 0}" for i in range(8))
    deck = f"""* behavioural feedback edges at the preset code
{bits}
{behavioural_dco(fit, divide, divider_delay).replace('{vdd}', '1.2')}
.tran 1e-12 {cycles * REF_PERIOD:.6e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata fb.txt v(fb)
.endc
.end
"""
    spice.run(deck, workdir, "fb_edges")
    data = measure.read_wrdata(Path(workdir) / "fb.txt", ["v(fb)"])
    return measure.crossings(data["time"], data["v(fb)"], 0.6, "rise")


def receiver_delay(header, netlist, workdir):
    """Source to ref_clk delay through the pad and the receiver, for placing reference edges."""
    deck = f"""* receiver delay
{header}
{includes(netlist)}
.options method=trap
Vvdd vdd 0 {{vdd}}
{reference_source("ref_pad", 2e-9, 2)}
Xrx vdd 0 ref_pad ref_clk nbc_refrx
Xpfd vdd 0 ref_clk fb 0 0 0 up dn nbc_pfd
Vfb fb 0 0
.tran 1p 8n
.meas tran rx_delay trig v(ref_src) val={{vdd/2}} rise=1 targ v(ref_clk) val={{vdd/2}} rise=1
.end
"""
    figures = spice.measures(spice.run(deck, workdir, "refrx"))
    if "rx_delay" not in figures or not 0 < figures["rx_delay"] < 2e-9:
        raise measure.MeasurementError(f"receiver delay not measured in {workdir}")
    return figures["rx_delay"]


def settling_run(workdir, header, netlist, fit, gain, mode, divide, tdc_step, rx_delay):
    """Behavioural DCO and dividers, transistor receiver, PFD and TDC, and the RTL.

    The loop closes SYNC_CYCLES edges after reset release, with the feedback three quarters
    of a DCO period late at that edge, and runs SETTLE_CYCLES reference cycles.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    cosim, initial = cosim_block(workdir, fit, gain, mode)
    preset_hz = float(np.interp(fit["preset"], fit["codes"], fit["freqs"]))
    error = 0.75 / preset_hz
    fb = first_fb_edges(workdir, fit, divide, DIVIDER_DELAY, SYNC_CYCLES + 3)
    close = fb[fb > (SYNC_CYCLES - 1) * REF_PERIOD + 3e-9][0]
    first_edge = close - error - rx_delay - (SYNC_CYCLES - 1) * REF_PERIOD
    cycles = SETTLE_CYCLES
    deck = settling_deck(header, netlist, cosim, fit, divide, DIVIDER_DELAY, first_edge, cycles)
    deck = deck.replace(".tran ", f".ic {initial}\n.tran ", 1)
    started = time.time()
    stats = spice.run_statistics(spice.run(deck, workdir, "settle"))
    seconds = time.time() - started
    result = judge_settling(workdir, fit, tdc_step, first_edge, cycles)
    result.update({"seconds": seconds, "deck": str(workdir / "settle.spice"), "target_error_ps": error * 1e12,
                   "stats": stats})
    return result


def tdc_word(data, at):
    """Count and sign of the retimed TDC word at the given times, as e = s(n + 1/2)."""
    count = np.zeros(len(at))
    for i in range(TDC_BITS):
        count += np.interp(at, data["time"], data[f"v(t{i})"]) > 0.6
    sign = np.where(np.interp(at, data["time"], data["v(tdc_sign)"]) > 0.6, 1.0, -1.0)
    return count, sign * (count + 0.5)


def judge_settling(workdir, fit, tdc_step, first_edge, cycles):
    names = (["v(ref_clk)", "v(fb)", "v(tdc_sign)"] + [f"v(band{i})" for i in range(5)]
             + [f"v(fine{i})" for i in range(8)] + [f"v(t{i})" for i in range(TDC_BITS)])
    data = measure.read_wrdata(Path(workdir) / "settle.txt", names)
    ref = measure.crossings(data["time"], data["v(ref_clk)"], 0.6, "rise")
    fb = measure.crossings(data["time"], data["v(fb)"], 0.6, "rise")
    times, errors = measure.phase_errors(ref, fb, REF_PERIOD)
    # the retimed word of cycle k is read just before the next rising edge
    count, tdc_error = tdc_word(data, times + 0.9 * REF_PERIOD)
    bands = measure.bus_value(data["time"], [data[f"v(band{i})"] for i in range(5)], times, 0.6)
    fine = measure.bus_value(data["time"], [data[f"v(fine{i})"] for i in range(8)], times + 0.5 * REF_PERIOD, 0.6)
    held = errors[-HELD_CYCLES:]
    drift = float(np.max(held) - np.min(held))
    tolerance = LOCK_TOLERANCE_STEPS * tdc_step
    start = SYNC_CYCLES - 1
    locked = (len(ref) >= cycles and np.all(bands == fit["band"])
              and measure.held_lock(tdc_error, LOCK_TOLERANCE_STEPS, HELD_CYCLES)
              and drift <= 2 * tolerance and not np.any(count[-HELD_CYCLES:] >= TDC_BITS))
    settled = measure.settle_index(tdc_error[start:], LOCK_TOLERANCE_STEPS)
    return {"locked": int(bool(locked)), "initial_error_ps": float(errors[start] * 1e12),
            "held_error_mean_ps": float(np.mean(held) * 1e12), "held_error_span_ps": drift * 1e12,
            "settle_cycles": None if settled is None else int(settled),
            "cycles": int(len(errors)), "fine_final": int(fine[-1]),
            "trace": {"time": times.tolist(), "error": errors.tolist(), "tdc": tdc_error.tolist(),
                      "fine": fine.tolist()}}


def fb_edges_of(data, name):
    return measure.crossings(data["time"], data[name], 0.6, "rise")


def dco_frequency_of(data, start):
    """Mean DCO frequency after start, from rising zero crossings of the differential output."""
    inside = data["time"] >= start
    edges = measure.crossings(data["time"][inside], (data["v(xtop.dco_p)"] - data["v(xtop.dco_n)"])[inside], 0.0)
    return 1 / measure.mean_period(edges)


def transistor_runs(workdir, header, netlist, fit, gain, mode, divide, tdc_step, rx_delay,
                    error=None, judged=TRANSISTOR_CYCLES, name="ten"):
    """Reference cycles of the whole transistor deck, started near lock with a phase error.

    A first run with the reference held low finds the feedback edges at the preset code.
    The second places the reference so that the feedback trails or leads by the given error,
    by default TRANSISTOR_ERROR_STEPS TDC steps in the direction the DCO already drifts.
    """
    workdir = Path(workdir)
    cosim, initial = cosim_block(workdir, fit, gain, mode)
    cosim += f"\n.ic {initial}"
    settle = 12e-9
    pre_stop = settle + 2.2 * REF_PERIOD
    started = time.process_time(), time.time()
    pre_stats = spice.run_statistics(spice.run(full_deck(header, netlist, cosim, fit, pre_stop, name="pre"),
                                               workdir, "pre"))
    pre_seconds = time.time() - started[1]
    data = measure.read_wrdata(workdir / "pre.txt", FULL_SAVES)
    fb = fb_edges_of(data, "v(xtop.fb)")
    fb = fb[fb > settle]
    if fb.size < 2:
        raise measure.MeasurementError(f"only {fb.size} feedback edges after {settle * 1e9:.0f} ns")
    dco_hz = dco_frequency_of(data, settle)
    fb_period = measure.mean_period(fb)
    divided = dco_hz * fb_period
    if abs(divided - divide) > 0.05:
        raise measure.MeasurementError(f"feedback is DCO/{divided:.3f}, not /{divide}")
    log(f"transistor DCO at preset {dco_hz / 1e9:.5f} GHz, feedback period {fb_period * 1e9:.4f} ns "
        f"({pre_seconds:.0f} s for {pre_stop * 1e9:.0f} ns, {pre_stats['ms_per_step']:.1f} ms a step, "
        f"run {workdir / 'pre.spice'})")

    # the feedback drifts by (fb_period - REF_PERIOD) a cycle; start the error that way
    if error is None:
        direction = 1.0 if fb_period >= REF_PERIOD else -1.0
        error = direction * TRANSISTOR_ERROR_STEPS * tdc_step
    first_edge = fb[0] - error - rx_delay
    cycles = SYNC_CYCLES + judged + 1
    stop = first_edge + (cycles - 0.5) * REF_PERIOD
    deck = full_deck(header, netlist, cosim, fit, stop, first_edge=first_edge, cycles=cycles,
                     release=first_edge - 2e-9, name=name)
    started = time.time()
    stats = spice.run_statistics(spice.run(deck, workdir, name))
    seconds = time.time() - started
    data = measure.read_wrdata(workdir / f"{name}.txt", FULL_SAVES)
    ref = fb_edges_of(data, "v(ref_clk)")
    fb = fb_edges_of(data, "v(xtop.fb)")
    judged_from = ref[SYNC_CYCLES - 1] - REF_PERIOD / 2
    judged_to = judged_from + judged * REF_PERIOD
    count_error = measure.count_in(fb, judged_from, judged_to) - measure.count_in(ref, judged_from, judged_to)
    times, errors = measure.phase_errors(ref, fb, REF_PERIOD)
    inside = (times >= judged_from) & (times < judged_to)
    times, errors = times[inside], errors[inside]
    # the code answering cycle k is on the bus from just after edge k+1
    codes = measure.bus_value(data["time"], [data[f"v(fine{i})"] for i in range(8)],
                              times + 1.5 * REF_PERIOD, 0.6)
    _, tdc_error = tdc_word(data, times + 0.9 * REF_PERIOD)
    right = measure.correction_right(errors, codes, fit["preset"])
    tdc_agrees = bool(np.all(np.sign(tdc_error) == np.sign(errors)))
    power = measure.mean_power(data["time"], [(data["i(vvcc)"], float(os.environ.get("SIGNOFF_VCC", spice.corner(os.environ.get("SIGNOFF_CORNER", "tt"))["vcc"]))),
                                              (data["i(vvdd)"], float(os.environ.get("SIGNOFF_VDD", spice.corner(os.environ.get("SIGNOFF_CORNER", "tt"))["vdd"])))],
                               judged_from, judged_to)
    return {"count_error": int(count_error), "correction": int(all(right) and tdc_agrees and len(right) == judged),
            "right": right, "tdc_agrees": tdc_agrees, "errors_ps": (errors * 1e12).tolist(),
            "codes": codes.tolist(), "tdc": tdc_error.tolist(), "power_w": power,
            "dco_hz": dco_hz, "pre_seconds": pre_seconds, "seconds": seconds, "pre_stats": pre_stats,
            "stats": stats, "pre_ns": pre_stop * 1e9,
            "simulated_ns": stop * 1e9, "deck": str(workdir / f"{name}.spice"),
            "trace": {"time": times.tolist(), "error": errors.tolist(), "fine": codes.tolist()}}


def full_settling(workdir, header, netlist, fit, gain, mode, divide, tdc_step, rx_delay, cycles):
    """The whole transistor deck from three quarters of a DCO period, for a given count of cycles."""
    preset_hz = float(np.interp(fit["preset"], fit["codes"], fit["freqs"]))
    started = time.process_time()
    result = transistor_runs(workdir / "full", header, netlist, fit, gain, mode, divide, tdc_step, rx_delay,
                             error=0.75 / preset_hz, judged=cycles, name="full")
    errors = np.array(result["errors_ps"]) * 1e-12
    settled = measure.settle_index(errors, LOCK_TOLERANCE_STEPS * tdc_step)
    held = measure.held_lock(errors, LOCK_TOLERANCE_STEPS * tdc_step, min(HELD_CYCLES, len(errors)))
    log(f"full transistor settling run: {len(errors)} cycles, errors {', '.join(f'{e:.0f}' for e in result['errors_ps'])} ps")
    log(f"settled after {settled} cycles; held within {LOCK_TOLERANCE_STEPS} steps over the last cycles: {held}; "
        f"wall {result['seconds']:.0f} s for {result['simulated_ns']:.0f} ns, run {result['deck']}")
    (workdir / "full.json").write_text(json.dumps(result, indent=1))
    print(f"full_locked = {int(held and len(errors) >= HELD_CYCLES)}")
    print(f"full_cycles = {len(errors)}")
    print(f"full_seconds = {result['seconds']:.0f}")
    return 0


def plot(summary, path):
    """Lock transient of the settling run: phase error at the PFD and the fine code, by cycle."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = summary["settle"]["trace"]
    cycles = np.arange(len(trace["error"]))
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(cycles, np.array(trace["error"]) * 1e12, lw=1)
    upper.axhline(0, color="grey", lw=0.5)
    upper.set_ylabel("feedback - reference (ps)")
    upper.set_title(f"Settling run at {summary['corner']}: behavioural DCO and dividers, "
                    "transistor PFD and TDC, RTL", fontsize=8)
    lower.step(cycles, trace["fine"], where="post", lw=1)
    lower.axhline(summary["fit"]["preset"], color="grey", lw=0.5)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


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
    netlist = cells_netlist(workdir)
    header = spice.header(corner)
    divide = DIVIDE[args.mode]
    target = divide / REF_PERIOD

    log(f"corner {corner}, mode {args.mode}, target {target / 1e9:.3f} GHz, run folder {workdir}")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        fit_job = pool.submit(dco_survey, corner, workdir / "dco", netlist, target)
        step_job = pool.submit(tdc.tdc_step, corner, workdir / "tdc")
        rx_job = pool.submit(receiver_delay, header, netlist, workdir / "refrx")
        fit, tdc_step, rx_delay = fit_job.result(), step_job.result(), rx_job.result()
    gain = gains(fit, tdc_step, divide)
    log(f"TDC step {tdc_step * 1e12:.2f} ps (runs in {workdir / 'tdc'}), receiver delay {rx_delay * 1e12:.1f} ps")
    log(f"preset band {fit['band']} fine {fit['preset']:.2f}, G {gain['g_steps']:.4f} steps a code, "
        f"Kp {gain['kp']:.4f}, Ki {gain['ki']:.5f} (runs in {workdir / 'dco'})")

    if args.full:
        return full_settling(workdir, header, netlist, fit, gain, args.mode, divide, tdc_step, rx_delay, args.full)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settle_job = pool.submit(settling_run, workdir / "settle", header, netlist, fit, gain, args.mode,
                                 divide, tdc_step, rx_delay)
        ten_job = pool.submit(transistor_runs, workdir / "transistor", header, netlist, fit, gain, args.mode,
                              divide, tdc_step, rx_delay)
        settle, ten = settle_job.result(), ten_job.result()

    summary = {"corner": corner, "fit": fit, "tdc_step": tdc_step, "rx_delay": rx_delay, "gain": gain,
               "settle": settle, "transistor": ten}
    (workdir / "loop.json").write_text(json.dumps(summary, indent=1))
    log(f"settling run: {settle['cycles']} cycles, initial error {settle['initial_error_ps']:.1f} ps, settled after "
        f"{settle['settle_cycles']} cycles, held error {settle['held_error_mean_ps']:.1f} ps mean, "
        f"{settle['held_error_span_ps']:.1f} ps span ({settle['seconds']:.0f} s, run {settle['deck']})")
    log(f"ten transistor cycles: errors {', '.join(f'{e:.0f}' for e in ten['errors_ps'])} ps, codes "
        f"{', '.join(str(c) for c in ten['codes'])} against preset {fit['preset']:.2f} "
        f"({ten['seconds']:.0f} s for {ten['simulated_ns']:.0f} ns, run {ten['deck']})")
    plot_path = args.plot or workdir / "lock_transient.png"
    plot(summary, plot_path)
    log(f"lock transient plotted to {plot_path}")
    pre, ten_stats, settle_stats = ten["pre_stats"], ten["stats"], settle["stats"]
    log(f"whole transistor deck: {pre['ms_per_step']:.1f} ms a step over the first {ten['pre_ns']:.0f} ns "
        f"({pre['accepted']:.0f} steps), {ten_stats['ms_per_step']:.1f} ms a step over {ten['simulated_ns']:.0f} ns; "
        f"settling run {settle_stats['ms_per_step']:.1f} ms a step, {settle_stats['accepted']:.0f} steps")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"CPU of this bench's simulations: {(children.ru_utime + children.ru_stime) / 60:.1f} minutes")
    print(f"locked = {settle['locked']}")
    print(f"transistor_count_error = {ten['count_error']}")
    print(f"transistor_correction = {ten['correction']}")
    print(f"power_mw = {ten['power_w'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
