"""The model's cases as one cocotb test; their raw figures go to results.json in the work folder."""
import json
import os
import time
import traceback
from pathlib import Path

import cocotb

from . import response
from .harness import BAND, STATUS, TRIM_GAIN, TRIM_TDC, Harness, RunResult
from .params import TEMPERATURES_C, load_parameters

WINDOW_BANDS = 2

FAIL_STATE = 11
LOCK_LIMIT_CYCLES = 4000
RAMP_CYCLES = 1_000_000
PLACE_CYCLES = 20_000
SETTLE_CYCLES = 2_000
MOVE_CYCLES = 20_000
REFRESH_CYCLES = 70_000
STOP_CYCLES = 300
RELOCK_LIMIT_CYCLES = 1000
SEARCH_ERRORS = (0.02, -0.02, 0.037, -0.037)
STOP_PHASES = (0.125, 0.375, 0.625, 0.875)
CASE_GROUPS = ("lock", "response", "ramp", "reference_loss", "range")


def target_hz(params, mode):
    return (32 if mode else 28) * params.ref_hz


def centre_band(h, mode, temp):
    return h.plant.dco.nearest_band(target_hz(h.params, mode), temp)


def scale_for(h, mode, temp, codes_off_centre):
    """Table scale that puts the target codes_off_centre from code 128 of the band nearest it,
    and that band's step in codes."""
    dco = h.plant.dco
    dco.set_scale(1.0)
    target = target_hz(h.params, mode)
    band = centre_band(h, mode, temp)
    step = dco.band_step_codes(band, target, temp)
    return dco.scale_for_code(band, 128 + codes_off_centre(step), target, temp), step


async def lock_from_reset(h, mode, temp, limit=LOCK_LIMIT_CYCLES, trace=False):
    """Reset, start and run to lock; returns (time from reset release to lock in s, or None, and
    the run result)."""
    h.set_temperature(temp)
    await h.reset()
    await h.start(mode)
    start = h.release_s
    run = await h.run(limit, until=lambda x: x.lock or x.state == FAIL_STATE, trace=trace)
    return (h.edge_s - start if h.lock else None), run


# lock from reset

def lock_temperatures(params):
    """The corner's own temperature and both ends of the range."""
    return sorted({TEMPERATURES_C[0], params.temp_c, TEMPERATURES_C[-1]})


def lock_row(h, lock_s, **row):
    status = h.status
    return {**row, "lock_us": None if lock_s is None else lock_s * 1e6, "band": h.band, "state": h.state,
            "cal_fail": (status >> 9) & 1, "fail_step": (status >> 10) & 3}


async def case_lock(h, out):
    rows = []
    for temp in lock_temperatures(h.params):
        for mode in (0, 1):
            for point in range(16):
                scale, step = scale_for(h, mode, temp, lambda s: (point / 16 - 0.5) * s)
                h.plant.dco.set_scale(scale)
                lock_s, run = await lock_from_reset(h, mode, temp)
                rows.append(lock_row(h, lock_s, temp_c=temp, mode=mode, point=point, search_error=0.0, scale=scale))
            for error in SEARCH_ERRORS:
                scale, step = scale_for(h, mode, temp, lambda s: 0.0)
                h.plant.dco.set_scale(scale)
                h.force_search_error(error)
                lock_s, run = await lock_from_reset(h, mode, temp)
                h.force_search_error(0.0)
                rows.append(lock_row(h, lock_s, temp_c=temp, mode=mode, point=8, search_error=error, scale=scale))

            # the table as measured, without a scale
            h.plant.dco.set_scale(1.0)
            lock_s, run = await lock_from_reset(h, mode, temp)
            rows.append(lock_row(h, lock_s, temp_c=temp, mode=mode, point=None, search_error=0.0, scale=1.0))
    h.plant.dco.set_scale(1.0)
    out["lock"] = rows


# bandwidth and margin over trim and run temperatures

async def measure_response(h, amplitude_steps):
    """Reference phase modulated by the tones, each of the given amplitude in TDC steps; returns the
    modulation, the traced output and the complex response at the tones."""
    params = h.params
    bins = response.tone_bins(params.ref_hz)
    offsets = response.modulation(amplitude_steps * h.plant.step, params.ref_hz)
    h.plant.ref_offsets = offsets.tolist()
    h.plant.ref_offset_index = 0
    h.clear_traces()
    run = await h.run(offsets.size)
    h.plant.ref_offsets = None
    output = h.traces["phase_error_s"][response.SETTLE:]
    measured = response.measured_response(offsets[response.SETTLE:], output, bins)
    return bins, output, measured, run


async def case_response(h, out):
    params = h.params
    rows = []

    # The latency is the logic's own, so it is measured once, with the noise off and tones of a
    # whole step, where the quantiser no longer blurs it.
    scale, _ = scale_for(h, 1, params.temp_c, lambda s: 0.0)
    h.plant.dco.set_scale(scale)
    lock_s, _ = await lock_from_reset(h, 1, params.temp_c)
    if lock_s is None:
        # a loop that does not lock is a result: the figures of this case are not made
        out["response"] = [{"trim_c": params.temp_c, "run_c": None, "error": "no lock for the latency probe"}]
        return
    noise, h.plant.noise = h.plant.noise, None
    bins, _, measured, _ = await measure_response(h, 1.0)
    h.plant.noise = noise
    out["latency_probe"] = {"amplitude_steps": 1.0, "frequency_hz": (bins * params.ref_hz / response.RECORD).tolist(),
                            "response_re": measured.real.tolist(), "response_im": measured.imag.tolist()}
    for trim in TEMPERATURES_C:
        scale, _ = scale_for(h, 1, params.temp_c, lambda s: 0.0)
        h.plant.dco.set_scale(scale)
        lock_s, _ = await lock_from_reset(h, 1, trim)
        if lock_s is None:
            rows.append({"trim_c": trim, "run_c": None, "error": "no lock at the trim temperature"})
            continue
        trims = {"trim_gain": await h.read(TRIM_GAIN), "trim_tdc": await h.read(TRIM_TDC)}
        order = [trim] + [t for t in TEMPERATURES_C if t != trim]
        here = trim
        for run_c in order:
            if run_c != here:
                await h.run(MOVE_CYCLES, temperature=(here, run_c), trace=False)
                here = run_c
                await h.run(REFRESH_CYCLES, temperature=run_c, trace=False)
            step = h.plant.tdc.step(run_c)
            bins, output, measured, run = await measure_response(h, 0.1)
            rows.append({"trim_c": trim, "run_c": run_c, "step_s": step, **trims,
                         "trim_tdc_after": await h.read(TRIM_TDC),
                         "lock_drops": run.lock_drops, "slips": run.slips,
                         "frequency_hz": (bins * params.ref_hz / response.RECORD).tolist(),
                         "response_re": measured.real.tolist(), "response_im": measured.imag.tolist(),
                         "fine_mean": sum(h.traces["fine"]) / len(h.traces["fine"]), "band": h.band,
                         "jitter_simulated_ps": response.residual_jitter_s(output, bins, params.ref_hz) * 1e12})
    h.plant.dco.set_scale(1.0)
    out["response"] = rows


# temperature ramps

async def case_ramp(h, out):
    params = h.params
    rows = []
    for mode in (0, 1):
        for start, end in ((-40.0, 105.0), (105.0, -40.0)):
            dco = h.plant.dco
            target = target_hz(params, mode)
            scale, _ = scale_for(h, mode, start, lambda s: 0.0)
            dco.set_scale(scale)
            lock_s, _ = await lock_from_reset(h, mode, start)
            row = {"mode": mode, "start_c": start, "end_c": end, "locked_at_start": lock_s is not None}
            if lock_s is None:
                row.update(band_changes=0, lock_drops=1, slips=0, note="no lock at the start temperature")
                rows.append(row)
                continue

            # The band centring resolves the neighbour to about a third of a band step, so the
            # start is placed after lock: the table moves until the target sits half a band step
            # off centre, on the side toward which the ramp drives the code.
            band = h.band
            step = dco.band_step_codes(band, target, start)
            side = ramp_side(dco, band, start, end)
            wanted = dco.scale_for_code(band, 128 + side * 0.5 * step, target, start)
            first = dco.scale
            placing = RunResult()
            for k in range(PLACE_CYCLES // 16):
                dco.set_scale(first + (wanted - first) * (k + 1) / (PLACE_CYCLES // 16))
                part = await h.run(16, trace=False)
                placing.band_changes += part.band_changes
                placing.lock_drops += part.lock_drops
                placing.slips += part.slips
            await h.run(SETTLE_CYCLES, trace=False)

            fine_start, band_start = h.fine, h.band
            run = await h.run(RAMP_CYCLES, temperature=(start, end), trace=False)
            row.update(side=side, band_step_codes=step, code_start=128 + side * 0.5 * step,
                       band_start=band_start, band_end=h.band, fine_start=fine_start, fine_end=h.fine,
                       band_changes=run.band_changes + placing.band_changes,
                       lock_drops=run.lock_drops + placing.lock_drops, slips=run.slips + placing.slips,
                       lock_end=h.lock, lol_seen=run.first_lol is not None)
            rows.append(row)
    h.plant.dco.set_scale(1.0)
    out["ramp"] = rows


def ramp_side(dco, band, start, end):
    """+1 when a ramp from start to end drives the fine code up, else -1.

    Judged from the band's centre code, so it holds also where the target lies beyond the band's
    fine range at the end temperature, as on a DCO whose drift outruns its fine range.
    """
    return 1.0 if dco.frequency(band, 128, end) <= dco.frequency(band, 128, start) else -1.0


# reference stopped and restarted

async def case_reference_loss(h, out):
    params = h.params
    scale, _ = scale_for(h, 1, params.temp_c, lambda s: 0.0)
    h.plant.dco.set_scale(scale)
    lock_s, _ = await lock_from_reset(h, 1, params.temp_c)
    rows = []
    if lock_s is None:
        out["reference_loss"] = [{"error": "no lock before the stops"}]
        return
    for phase in STOP_PHASES:
        await h.run(200, trace=False)
        h.clear_traces()
        stop = await h.stop_reference(phase)
        run = await h.run(STOP_CYCLES, trace=True)
        lol_index = next((k for k, v in enumerate(h.traces["lol"]) if v), None)
        lol_delay = None if lol_index is None else h.traces["time_s"][lol_index] + 0.25 / params.ref_hz - stop
        both = sum(1 for a, b in zip(h.traces["lock"], h.traces["lol"]) if a and b)
        await h.restart_reference()
        restart = h.edge_s
        relock = await h.run(RELOCK_LIMIT_CYCLES, until=lambda x: x.lock and not x.lol, trace=True)
        both += sum(1 for a, b in zip(h.traces["lock"], h.traces["lol"]) if a and b)
        rows.append({"phase": phase, "lol_delay_us": None if lol_delay is None else lol_delay * 1e6,
                     "relock_us": (h.edge_s - restart) * 1e6 if h.lock else None,
                     "lock_beside_lol": both, "band_after": h.band})
    h.plant.dco.set_scale(1.0)
    out["reference_loss"] = rows


# band_fail

async def case_range(h, out):
    params = h.params
    temp = params.temp_c
    dco = h.plant.dco
    dco.set_scale(1.0)
    reach_low, reach_high = dco.reach(temp)
    rows = []
    for mode in (0, 1):
        divide = 32 if mode else 28
        h.set_reference(params.ref_hz)
        lock_s, _ = await lock_from_reset(h, mode, temp)
        found = await h.read(BAND) & 31
        # The SoC's window: the 100 MHz band ±2. The band step is about 3 % and the lock band moves
        # by less than one band over -40 to 105 C, and with a fine range of about 25 % a window of
        # ±4 bands near band 0 or 31 still reaches 120 or 80 MHz.
        window = (max(found - WINDOW_BANDS, 0), min(found + WINDOW_BANDS, 31))
        checks = [("80 MHz against the window", 80e6, window, 1),
                  ("120 MHz against the window", 120e6, window, 1),
                  ("1% beyond the top of the reach", reach_high * 1.01 / divide, None, 1),
                  ("1% beyond the bottom of the reach", reach_low * 0.99 / divide, None, 1),
                  ("1% inside the top of the reach", reach_high * 0.99 / divide, None, 0),
                  ("1% inside the bottom of the reach", reach_low * 1.01 / divide, None, 0)]
        rows.append({"mode": mode, "case": "100 MHz lock for the window", "ref_hz": params.ref_hz,
                     "locked": lock_s is not None, "band": found, "window": window})
        for name, ref_hz, limits, expected in checks:
            h.set_reference(ref_hz)
            h.set_temperature(temp)
            await h.reset()
            if limits is not None:
                await h.write(BAND, (limits[0] << 5) | (limits[1] << 10))
            await h.start(mode)
            await h.run(LOCK_LIMIT_CYCLES, until=lambda x: x.lock or x.state == FAIL_STATE, trace=False)
            status = await h.read(STATUS)
            band_fail = (status >> 2) & 1
            rows.append({"mode": mode, "case": name, "ref_hz": ref_hz, "expected_band_fail": expected,
                         "band_fail": band_fail, "locked": h.lock, "band": h.band,
                         "state": (status >> 4) & 15, "right": band_fail == expected})
        h.set_reference(params.ref_hz)
    out["range"] = rows


# one traced lock for the plot

async def case_lock_trace(h, out):
    params = h.params
    mode = int(os.environ.get("NBC_MODEL_LOCK_MODE", "1"))
    temp = params.temp_c
    h.plant.dco.set_scale(1.0)
    h.set_temperature(temp)
    await h.reset()
    h.clear_traces()
    await h.start(mode)
    await h.run(LOCK_LIMIT_CYCLES, until=lambda x: x.lock or x.state == FAIL_STATE)

    # A short tail after lock shows the pins settled.
    if h.lock:
        await h.run(100)
    traces = h.traces
    start = traces["time_s"][0]
    out["lock_trace"] = {"mode": mode, "temp_c": temp, "span_steps": h.plant.taps,
                         "locked": bool(h.lock), "state": h.state,
                         "time_us": [(t - start) * 1e6 for t in traces["time_s"]],
                         "band": traces["band"], "fine": traces["fine"],
                         "error_steps": [e / h.plant.tdc.step(temp) for e in traces["phase_error_s"]],
                         "lock": traces["lock"], "lol": traces["lol"]}


async def case_phase_step(h, out):
    """The loop from closure with a phase error, as the loop bench starts its runs.

    Needs the top built with PRESET. The reset is released a quarter period after a rising edge,
    so that edge `sync` after the release is the one the bench judges first. While the logic is
    in reset the DCO is put at the preset code's frequency, with its feedback edge `error_s`
    late at that edge (negative: early). No noise, so the trace is the loop's own response.
    """
    setting = json.loads(os.environ["NBC_MODEL_STEP"])
    cycles, sync, error = int(setting["cycles"]), int(setting["sync"]), float(setting["error_s"])
    h.plant.noise = None
    dut = h.dut
    dut.rst_n.value = 0
    await h.run(4, trace=False)
    dut.rst_n.value = 1
    plant = h.plant
    plant.set_divide(32 if setting["mode"] else 28)
    h._div8 = setting["mode"]
    freq = plant.dco.table(h.band, plant.temp)[h.fine]
    # the bench's reference starts after the release, so no word was captured before it
    plant.reset_state()
    judged = h.edge_s + (sync + 1) * h.period_s
    # phase at the last edge so that Φ(judged + error - τ) is a whole number of N
    count = 1000
    plant.seg_t = plant.psi_t = h.edge_s
    plant.seg_freq = plant.psi_freq = freq
    plant.seg_phase = plant.psi = count * plant.divide - freq * (judged + error - plant.delay - h.edge_s)
    # the edge near the last reference edge belongs to its window, so the next is one later
    plant.next_fb = count - sync
    plant.next_toggle = 2 * (count - sync)
    plant.window_end = h.edge_s + 0.5 * h.period_s
    plant.pfd_up = plant.pfd_dn = False
    h.clear_traces()
    await h.run(sync + cycles)
    step = plant.tdc.step(plant.temp)
    traces = h.traces
    out["phase_step"] = {"sync": sync, "error_s": error, "step_s": step, "freq_hz": freq,
                         "phase_steps": [e / step for e in traces["phase_error_s"]],
                         "fine": traces["fine"], "band": traces["band"], "lock": traces["lock"]}


CASES = {"lock": case_lock, "response": case_response, "ramp": case_ramp,
         "reference_loss": case_reference_loss, "range": case_range}
EXTRA_CASES = {"lock_trace": case_lock_trace, "phase_step": case_phase_step}


@cocotb.test()
async def model_cases(dut):
    params = load_parameters(os.environ["NBC_MODEL_PARAMS"])
    workdir = Path(os.environ["NBC_MODEL_WORKDIR"])
    selected = os.environ.get("NBC_MODEL_CASES", "all")
    seed = int(os.environ.get("NBC_MODEL_SEED", "1"))
    known = {**CASES, **EXTRA_CASES}
    names = list(CASES) if selected == "all" else selected.split(",")
    unknown = [n for n in names if n not in known]
    if unknown:
        raise ValueError(f"unknown cases {unknown}; known: {list(known)}")

    h = Harness(dut, params, seed=seed)
    out = {"corner": params.corner, "cases": names, "seed": seed, "cpu_s": {}, "cycles": {}, "errors": {}}
    for name in names:
        clock = time.process_time()
        first = h.cycle_index
        try:
            await known[name](h, out)
        except Exception:
            out["errors"][name] = traceback.format_exc()
        out["cpu_s"][name] = time.process_time() - clock
        out["cycles"][name] = h.cycle_index - first
        (workdir / "results.json").write_text(json.dumps(out, indent=1))
    if out["errors"]:
        raise RuntimeError("cases failed: " + ", ".join(out["errors"]))
