"""Self-checking cases of nbc_logic with the loop closed around the model, one reference cycle at a time."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time

from nbc_model.harness import BAND, CTRL, FINE, STATE_NAMES, STATUS, TRIM_GAIN, TRIM_TDC, Harness
from nbc_model.params import parse_parameters

SEED = 1
STATE = {name: code for code, name in STATE_NAMES.items()}

# limits in reference cycles of 10 ns
LOCK_LIMIT = 2000     # 20 us from the start write
RELOCK_LIMIT = 500    # 5 us from the reference's return
LOL_LIMIT = 100       # 1 us from the reference's stop
SETTLED = 512         # cycles judged after lock

# status and register fields
LOCK_BIT, LOL_BIT, BAND_FAIL_BIT, SLIP_BIT, LOCKED_ONCE_BIT, CAL_FAIL_BIT = 1, 2, 4, 8, 0x100, 0x200


def window_word(low, high):
    return (low << 5) | (high << 10)


# parameters

def base_tree():
    return json.loads(Path(os.environ["NBC_LOGIC_PARAMS"]).read_text())


def parameters(tree=None):
    return parse_parameters(base_tree() if tree is None else tree, source=os.environ["NBC_LOGIC_PARAMS"])


def record(name, **figures):
    """Appends one case's figures to the run's figure file."""
    workdir = Path(os.environ.get("NBC_LOGIC_WORKDIR", "."))
    with open(workdir / "case_figures.jsonl", "a") as handle:
        handle.write(json.dumps({"case": name, **figures}) + "\n")


# harness set-up and per-cycle records

class Watch:
    """Per-cycle record of the pins and status that the harness does not trace."""

    def __init__(self):
        self.div8 = []
        self.saturated = []
        self.status = []

    def __call__(self, h):
        self.div8.append(int(h.dut.div8.value))
        self.saturated.append(int(h.plant.last_count >= h.plant.taps))
        self.status.append(h.status)
        return False


async def fresh(dut, params=None, phase=0.0, **options):
    """A new harness on a logic just reset, with the reference running and the free-running
    feedback edge near the given phase of the reference period."""
    dut.ref_run.value = 1
    dut.reg_wr.value = 0
    h = Harness(dut, params if params is not None else parameters(), seed=SEED, **options)
    for _ in range(3):
        await dut.tick.value_change

    # The plant counts its time from zero, so a harness made later in the run would take all the
    # time before it as DCO phase and feedback edges to catch up. Its clock starts at this tick
    # instead, with fb_clk low as a new plant expects, so every case starts alike whatever ran
    # before it. The odd 1.234567 ps keeps feedback edges off exact ties with the reference
    # edges, which the rounding of the absolute time would otherwise decide.
    h.plant.seg_t = h.plant.psi_t = get_sim_time("fs") * 1e-15 - 1.234567e-12
    dut.fb_clk.value = 0
    await h.reset()
    h.start_phase = await wait_for_phase(h, phase)
    h.clear_traces()
    return h


def feedback_phase(h):
    """Feedback edge position after the reference edge, as a fraction of the reference period."""
    return (h.plant.last_error_s / h.period_s) % 1.0


async def wait_for_phase(h, target, tolerance=0.05, limit=64):
    """Idles until the free-running DCO puts the feedback edge near target; returns the phase."""
    for _ in range(limit):
        phase = feedback_phase(h)
        if abs((phase - target + 0.5) % 1.0 - 0.5) <= tolerance:
            return phase
        await h.run(1, trace=False)
    raise AssertionError(f"the feedback phase did not come within {tolerance} of {target} in {limit} cycles")


def state_history(h, last=None):
    """Sequencer states of the traced cycles as (name, cycles), run-length coded."""
    history = []
    for state in h.traces["state"][-last if last else 0:]:
        if history and history[-1][0] == state:
            history[-1][1] += 1
        else:
            history.append([state, 1])
    return " ".join(f"{STATE_NAMES.get(state, state)}:{cycles}" for state, cycles in history)


async def run_to_lock(h, limit=LOCK_LIMIT, watch=None):
    run = await h.run(limit, until=lambda h: (watch(h) if watch else False) or h.lock)
    if run.first_lock is None:
        raise AssertionError(f"no lock within {limit} cycles, band {h.band}, fine {h.fine}, "
                             f"states {state_history(h, limit)}")
    return run.first_lock + 1


async def run_until_state(h, state, limit=LOCK_LIMIT):
    run = await h.run(limit, until=lambda h: h.state == state)
    if not run.stopped_by_until:
        raise AssertionError(f"state {STATE_NAMES[state]} not reached within {limit} cycles, "
                             f"state {STATE_NAMES.get(h.state)}")
    return run.cycles


async def run_to_verdict(h, watch, limit=LOCK_LIMIT + 500, after=200):
    """Runs until lock or a failure flag, then a little further to see that it holds."""
    flags = BAND_FAIL_BIT | CAL_FAIL_BIT
    run = await h.run(limit, until=lambda h: watch(h) or h.lock or bool(h.status & flags))
    more = await h.run(after, until=watch)
    run.lock_drops += more.lock_drops
    run.band_changes += more.band_changes
    if run.first_lock is None and more.first_lock is not None:
        run.first_lock = run.cycles + more.first_lock
    run.cycles += more.cycles
    return run


def longest_run(flags):
    longest = length = 0
    for flag in flags:
        length = length + 1 if flag else 0
        longest = max(longest, length)
    return longest


def mean_frequency(h, cycles):
    table = h.plant.dco.table
    bands = h.traces["band"][-cycles:]
    fines = h.traces["fine"][-cycles:]
    return sum(table(b, h.temp)[f] for b, f in zip(bands, fines)) / len(bands)


def check_locked_loop(h, divide, cycles=SETTLED, phase=True):
    """Frequency at N times the reference and, with phase, the phase inside two TDC steps over the
    last cycles. A loop in hold drifts in phase, so it is judged on frequency alone."""
    target = divide / h.period_s
    frequency = mean_frequency(h, cycles)
    error = frequency / target - 1
    assert abs(error) < 1e-3, f"mean DCO frequency {frequency / 1e9:.5f} GHz is {error:+.2%} off N x fref"
    phases = h.traces["phase_error_s"][-cycles:]
    mean_phase = sum(phases) / len(phases)
    step = h.plant.step
    if phase:
        assert abs(mean_phase) < 2 * step, f"mean phase error {mean_phase * 1e12:.1f} ps, over two TDC steps"
    assert all(h.traces["lock"][-cycles:]), "lock fell after it was declared"
    return frequency, mean_phase


def check_never_lock_with_lol(h):
    pins = [k for k, (lock, lol) in enumerate(zip(h.traces["lock"], h.traces["lol"])) if lock and lol]
    assert not pins, f"lock pin high beside lol on {len(pins)} cycles, first at trace cycle {pins[0]}"


# lock from reset

@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(mode=[0, 1], phase=[0.0, 0.25, 0.5, 0.75])
async def lock_from_reset(dut, mode, phase):
    h = await fresh(dut, phase=phase)
    start_phase = h.start_phase
    watch = Watch()
    await h.start(mode=mode)
    lock_cycles = await run_to_lock(h, watch=watch)
    await h.run(SETTLED, until=watch)

    divide = 32 if mode else 28
    assert not any(h.traces["lol"]), "lol rose during the sequence from reset"
    assert not any(s & LOL_BIT for s in watch.status), "STATUS showed lol during the sequence"
    assert not any(s & BAND_FAIL_BIT for s in watch.status), "band_fail was set"
    assert not any(s & CAL_FAIL_BIT for s in watch.status), "cal_fail was set"
    assert watch.div8[-1] == mode, f"div8 is {watch.div8[-1]} in mode {mode}"
    frequency, mean_phase = check_locked_loop(h, divide)

    # Trims against the model. G is judged at the locked code, and the TDC period at fine 64 of
    # the preset's band, where the preset reads it.
    band, fine = h.band, h.fine
    table = h.plant.dco.table(band, h.temp)
    gain_hz = (table[min(fine + 8, 255)] - table[max(fine - 8, 0)]) / (min(fine + 8, 255) - max(fine - 8, 0))
    expected_gain = gain_hz / frequency * h.period_s / h.plant.step
    preset_band = [b for b, s in zip(h.traces["band"], h.traces["state"]) if s == STATE["PRESET"]][-1]
    expected_tdc = 8 / (h.plant.dco.table(preset_band, h.temp)[64] * h.plant.step)
    mean_fine = sum(h.traces["fine"][-64:]) / 64
    fine_register = await h.read(FINE) / 64
    trim_gain = await h.read(TRIM_GAIN) / 4096
    trim_tdc = await h.read(TRIM_TDC)
    record(f"lock_from_reset/mode={mode}/phase={phase}", start_phase=round(start_phase, 3), lock_cycles=lock_cycles,
           longest_saturation=longest_run(watch.saturated[:lock_cycles]),
           band=band, frequency_ghz=round(frequency / 1e9, 6), mean_phase_ps=round(mean_phase * 1e12, 2),
           trim_gain=trim_gain, model_gain=round(expected_gain, 4), trim_tdc=trim_tdc,
           model_tdc=round(expected_tdc, 2), fine_register=fine_register, mean_fine=round(mean_fine, 3))
    assert abs(fine_register - mean_fine) < 1.5, \
        f"FINE reads {fine_register:.3f} while the fine pins averaged {mean_fine:.3f} over 64 cycles"
    assert abs(trim_gain / expected_gain - 1) < 0.10, \
        f"TRIM_GAIN reads G = {trim_gain:.4f}, the model's fine gain is {expected_gain:.4f} steps per code"
    assert abs(trim_tdc / expected_tdc - 1) < 0.03, \
        f"TRIM_TDC reads {trim_tdc} eighths, the model's DCO period is {expected_tdc:.1f}"
    assert lock_cycles <= LOCK_LIMIT


# registers

@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(mode=[0, 1])
async def mode_write_after_start(dut, mode):
    h = await fresh(dut)
    other = 1 - mode
    watch = Watch()
    await h.start(mode=mode)
    await h.run(20, until=watch)
    await h.write(CTRL, 1 | (other << 1))
    await h.run(150, until=watch)
    await h.write(CTRL, other << 1)
    lock_cycles = await run_to_lock(h, watch=watch)
    await h.write(CTRL, 1 | (other << 1))
    await h.run(SETTLED, until=watch)

    assert set(watch.div8[1:]) == {mode}, f"div8 took {sorted(set(watch.div8[1:]))} after start in mode {mode}"
    control = await h.read(CTRL)
    assert (control >> 1) & 1 == mode, f"CTRL reads mode {(control >> 1) & 1}, started in mode {mode}"
    assert not any(h.traces["lol"]), "lol rose"
    check_locked_loop(h, 32 if mode else 28)
    record(f"mode_write_after_start/mode={mode}", lock_cycles=lock_cycles, control=control)


@cocotb.test(timeout_time=10, timeout_unit="us")
async def reserved_registers(dut):
    h = await fresh(dut)
    before = [await h.read(address) for address in range(6)]
    for address in (6, 7):
        assert await h.read(address) == 0, f"reserved address {address} reads non-zero after reset"
    for address in (6, 7):
        for data in (0xFFFF, 0x5A5A, 0xA5A5):
            await h.write(address, data)
            assert await h.read(address) == 0, f"reserved address {address} reads back a write of {data:#06x}"
    await h.run(20)
    after = [await h.read(address) for address in range(6)]
    assert after == before, f"registers 0 to 5 changed from {before} to {after} after reserved writes"
    assert h.state == STATE["IDLE"], f"a reserved write left the sequencer in {STATE_NAMES.get(h.state)}"
    assert before[CTRL] == 0 and before[BAND] == window_word(0, 31) | 16, \
        f"CTRL {before[CTRL]:#x} and BAND {before[BAND]:#x} after reset"


@cocotb.test(timeout_time=20, timeout_unit="us")
async def band_window_inverted(dut):
    h = await fresh(dut)
    await h.write(BAND, window_word(20, 10))
    band_before = h.band
    watch = Watch()
    await h.start(mode=1)
    run = await h.run(400, until=watch)
    failed_at = next((k for k, s in enumerate(watch.status) if s & BAND_FAIL_BIT), None)
    searched = sorted({STATE_NAMES[s] for s in h.traces["state"]} - {"IDLE", "STARTUP", "FAIL"})
    record("band_window_inverted", band_fail_cycle=failed_at, states=sorted({STATE_NAMES[s] for s in h.traces["state"]}))
    assert failed_at is not None, "band_fail not set with the window low above high"
    assert not searched, f"the sequencer went through {searched} with an empty window"
    assert run.band_changes == 0 and h.band == band_before, f"the band moved from {band_before} to {h.band}"
    assert not any(h.traces["lock"]), "lock declared with an empty window"
    assert failed_at <= 110, f"band_fail came {failed_at} cycles after the start write"


# hold on a temperature ramp

# The hold covers the 29 C that a 2 ms hold sees on the -40 to 105 C ramp of 10 ms, in 50 us.
HOLD_CYCLES = 5000
HOLD_RAMP_C = 29.0


@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize((("mode", "phase"), [(1, 0.0), (1, 0.25), (1, 0.5), (1, 0.75), (0, 0.5)]))
async def hold_release(dut, mode, phase):
    h = await fresh(dut)
    divide = 32 if mode else 28
    await h.start(mode=mode)
    await run_to_lock(h)
    await h.run(200)
    band = h.band
    start_temp = h.temp
    rate = HOLD_RAMP_C / HOLD_CYCLES

    await h.set_hold(True)
    elapsed = 0
    run = await h.run(HOLD_CYCLES, temperature=lambda k: start_temp + rate * k, trace=False)
    elapsed += run.cycles
    drops, bands = run.lock_drops, run.band_changes

    # hold on along the ramp until the feedback edge reaches the release phase
    def reached(h):
        return abs((feedback_phase(h) - phase + 0.5) % 1.0 - 0.5) <= 0.05
    run = await h.run(4000, temperature=lambda k: start_temp + rate * (elapsed + k), until=reached, trace=False)
    assert run.stopped_by_until, f"the release phase {phase} was not reached within 4000 cycles of hold"
    elapsed += run.cycles
    drops, bands = drops + run.lock_drops, bands + run.band_changes
    release_phase = feedback_phase(h)
    code = await h.read(FINE) / 64
    table = h.plant.dco.table(h.band, h.temp)
    low = min(int(code), 254)
    drift = (table[low] + (table[low + 1] - table[low]) * (code - low)) / (divide / h.period_s) - 1

    h.clear_traces()
    watch = Watch()
    await h.set_hold(False)
    run = await h.run(1500, temperature=lambda k: start_temp + rate * (elapsed + k), until=watch)
    drops, bands = drops + run.lock_drops, bands + run.band_changes

    rearmed = next((k for k, s in enumerate(watch.saturated) if not s), None)
    slips_after = [k for k, s in enumerate(watch.status) if rearmed is not None and k > rearmed + 1 and s & SLIP_BIT]
    saturated = sum(watch.saturated[:rearmed]) if rearmed is not None else len(watch.saturated)
    record(f"hold_release/mode={mode}/phase={phase}", release_phase=round(release_phase, 3), frequency_error_pct=round(drift * 100, 3),
           saturated_after_release=saturated, hold_cycles=elapsed, lock_drops=drops, band_changes=bands,
           slips_after_rearm=len(slips_after))
    assert drops == 0 and not any(h.traces["lol"]), "lock dropped around the hold"
    assert bands == 0 and h.band == band, f"the band moved from {band} to {h.band}"
    assert rearmed is not None, "the TDC never left saturation after the release"
    assert not slips_after, f"slip set {slips_after[0] - rearmed} cycles after the first unsaturated cycle"
    check_locked_loop(h, divide, cycles=500)


# reference stopped and returned

LOSS_STATES = ["IDLE", "STARTUP", "SEARCH", "PRESET", "ACQUIRE", "CENTRE", "TRIM", "SETTLE", "TRACK", "HOLD", "FAIL"]
# cycles into the state before the stop, about half of its length
LOSS_OFFSETS = {"IDLE": 10, "STARTUP": 50, "SEARCH": 170, "PRESET": 150, "ACQUIRE": 40, "CENTRE": 80,
                "TRIM": 60, "SETTLE": 20, "TRACK": 300, "HOLD": 100, "FAIL": 30}
STOP_CYCLES = 300
STOP_PHASES = [0.1, 0.35, 0.6, 0.85]


# Every state in mode 1 with one stop phase in turn, the two locked states at all four, and
# two states in mode 0.
LOSS_CASES = ([(1, state, STOP_PHASES[k % len(STOP_PHASES)]) for k, state in enumerate(LOSS_STATES)]
              + [(1, state, phase) for state in ("TRACK", "HOLD") for phase in STOP_PHASES
                 if phase != STOP_PHASES[LOSS_STATES.index(state) % len(STOP_PHASES)]]
              + [(0, "SEARCH", 0.35), (0, "TRACK", 0.6)])


@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize((("mode", "state", "stop_phase"), LOSS_CASES))
async def reference_loss(dut, mode, state, stop_phase):
    h = await fresh(dut)
    if state == "FAIL":
        await h.write(BAND, window_word(20, 10))
    if state == "HOLD":
        await h.start(mode=mode)
        await run_to_lock(h)
        await h.set_hold(True)
    elif state != "IDLE":
        await h.start(mode=mode)
        await run_until_state(h, STATE[state])
    await h.run(LOSS_OFFSETS[state])
    in_state = STATE_NAMES.get(h.state)
    locked_before = bool(h.status & LOCKED_ONCE_BIT)
    band_before = h.band

    # stopped
    h.clear_traces()
    stop_s = await h.stop_reference(stop_phase)
    await h.run(STOP_CYCLES)
    lol_at = next((t for t, lol in zip(h.traces["time_s"], h.traces["lol"]) if lol), None)
    lol_delay = None if lol_at is None else lol_at + 0.25 * h.period_s - stop_s
    check_never_lock_with_lol(h)
    stopped_traces = dict(h.traces)

    # returned
    h.clear_traces()
    watch = Watch()
    await h.restart_reference()
    if state == "IDLE":
        await h.run(20, until=watch)
        await h.start(mode=mode)
    if state == "FAIL":
        run = await h.run(LOCK_LIMIT // 4, until=watch)
        relock = None
    else:
        limit = RELOCK_LIMIT if locked_before else LOCK_LIMIT
        run = await h.run(limit + 50, until=lambda h: watch(h) or h.lock)
        relock = None if run.first_lock is None else run.first_lock + 1
        if relock is not None:
            await h.run(200, until=watch)
    check_never_lock_with_lol(h)
    states_after = [STATE_NAMES[s] for s in h.traces["state"]]
    record(f"reference_loss/mode={mode}/state={state}/stop_phase={stop_phase}", stopped_in=in_state,
           lol_delay_ns=None if lol_delay is None else round(lol_delay * 1e9, 1), locked_before=locked_before,
           relock_cycles=relock, band_before=band_before, band_after=h.band,
           searched_again="SEARCH" in states_after)

    assert in_state == state, f"the stop came in {in_state}, not {state}"
    assert lol_delay is not None, f"no lol within {STOP_CYCLES} cycles of the stop"
    assert lol_delay <= LOL_LIMIT * h.period_s, f"lol came {lol_delay * 1e9:.0f} ns after the stop"
    lol_index = stopped_traces["lol"].index(1)
    assert not any(stopped_traces["lock"][lol_index:]), "lock pin high after lol while the reference was stopped"
    if state == "FAIL":
        assert all(s & BAND_FAIL_BIT for s in watch.status[2:]), "band_fail cleared after the reference returned"
        assert not any(h.traces["lock"]), "lock declared in FAIL"
        return
    assert relock is not None, f"no lock within {limit + 50} cycles of the reference's return"
    if locked_before:
        assert relock <= RELOCK_LIMIT, f"re-lock took {relock} cycles after a lock, limit {RELOCK_LIMIT}"
        assert "SEARCH" not in states_after, "the band search ran again after a lock"
        assert band_before == h.band and run.band_changes == 0, f"band moved from {band_before} to {h.band}"
    else:
        assert "SEARCH" in states_after, "the sequence did not restart from the band search"
        assert relock <= LOCK_LIMIT, f"lock took {relock} cycles after the return"
    assert not any(h.traces["lol"][-200:]), "lol high after the re-lock"
    check_locked_loop(h, 32 if mode else 28, cycles=200, phase=state != "HOLD")


# range of the reference

@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize(case=[cocotb.Param(name, name) for name in ("above_reach", "below_reach", "inside_top", "inside_bottom")])
async def reference_reach(dut, case):
    params = parameters()
    h = await fresh(dut, params)
    low, high = h.plant.dco.reach(h.temp)
    ref_hz = {"above_reach": high / 32 * 1.015, "below_reach": low / 32 / 1.015,
              "inside_top": high / 32 / 1.015, "inside_bottom": low / 32 * 1.015}[case]
    h.set_reference(ref_hz)
    watch = Watch()
    await h.start(mode=1)
    run = await run_to_verdict(h, watch)
    band_fail = any(s & BAND_FAIL_BIT for s in watch.status)
    record(f"reference_reach/case={case}", ref_mhz=round(ref_hz / 1e6, 3), band=h.band,
           band_fail=band_fail, lock_cycles=None if run.first_lock is None else run.first_lock + 1)
    if case.startswith("inside"):
        assert run.first_lock is not None, f"no lock at {ref_hz / 1e6:.2f} MHz, inside the reach"
        assert not band_fail, f"band_fail set at {ref_hz / 1e6:.2f} MHz, inside the reach"
        await h.run(SETTLED)
        check_locked_loop(h, 32)
    else:
        assert band_fail, f"band_fail not set at {ref_hz / 1e6:.2f} MHz, beyond the reach"
        assert run.first_lock is None, f"lock declared at {ref_hz / 1e6:.2f} MHz, beyond the reach"


@cocotb.test(timeout_time=500, timeout_unit="us")
@cocotb.parametrize(ref_mhz=[80, 100, 120])
async def band_window(dut, ref_mhz):
    h = await fresh(dut)
    await h.start(mode=1)
    await run_to_lock(h)
    found = h.band
    low, high = max(found - 4, 0), min(found + 4, 31)

    await h.reset()
    h.clear_traces()
    await h.write(BAND, window_word(low, high))
    h.set_reference(ref_mhz * 1e6)
    watch = Watch()
    await h.start(mode=1)
    run = await run_to_verdict(h, watch)
    band_fail = any(s & BAND_FAIL_BIT for s in watch.status)
    record(f"band_window/ref_mhz={ref_mhz}", window=[low, high], band=h.band, band_fail=band_fail,
           lock_cycles=None if run.first_lock is None else run.first_lock + 1)
    if ref_mhz == 100:
        assert run.first_lock is not None and not band_fail, "100 MHz failed inside its own window"
    else:
        assert band_fail, f"band_fail not set at {ref_mhz} MHz, band {h.band} against the window {low} to {high}"
        assert run.first_lock is None, f"lock declared at {ref_mhz} MHz"


# fine range running out on a temperature ramp

RAMP_CYCLES = 6000


def drifting_parameters():
    """A DCO that runs 20% slow at 105 C, beyond any fine range."""
    tree = base_tree()
    for item in tree["dco"]["detail"]:
        item["hz"][0] = [round(f * 1.05) for f in item["hz"][1]]
        item["hz"][2] = [round(f * 0.80) for f in item["hz"][1]]
    return parameters(tree)


@cocotb.test(timeout_time=400, timeout_unit="us")
@cocotb.parametrize(hold=[False, True])
async def fine_range_runs_out(dut, hold):
    h = await fresh(dut, drifting_parameters())
    await h.start(mode=1)
    await run_to_lock(h)
    await h.run(100)
    if hold:
        await h.set_hold(True)
    h.clear_traces()
    watch = Watch()
    start_temp = h.temp
    run = await h.run(RAMP_CYCLES, temperature=(start_temp, 105.0), until=watch)
    check_never_lock_with_lol(h)
    end_at = next((k for k, f in enumerate(h.traces["fine"]) if f == 255), None)
    lol_at = run.first_lol
    slip = any(s & SLIP_BIT for s in watch.status)
    record(f"fine_range_runs_out/hold={hold}", code_end_cycle=end_at, lol_cycle=lol_at, lock_drops=run.lock_drops,
           slip=slip, saturated_cycles=sum(watch.saturated))
    saturated = sum(watch.saturated)
    assert saturated >= 64, f"the TDC saturated on {saturated} cycles only, the ramp is too weak for this case"
    assert slip, "slip not set while the TDC was saturated"
    if hold:
        assert lol_at is None and run.lock_drops == 0, "lock dropped in hold while the reference ran"
    else:
        assert end_at is not None, "the ramp did not drive the fine code to its end"
        assert lol_at is not None, "lol not raised after the fine range ran out in tracking"
        assert lol_at - end_at <= 1000, f"lol came {lol_at - end_at} cycles after the code reached 255"
        assert not h.traces["lock"][lol_at], "lock still high when lol rose"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def slip_sticky(dut):
    h = await fresh(dut, drifting_parameters(), monitor_status=False)
    await h.start(mode=1)
    await run_to_lock(h)
    await h.run(100)
    lock_temp = h.temp
    before = await h.read(STATUS)

    # a 10 C step in hold saturates the TDC, the step back stops the drift, and the release re-acquires
    await h.set_hold(True)
    watch = Watch()
    await h.run(300, temperature=lock_temp + 10.0, until=watch)
    await h.run(200, temperature=lock_temp, until=watch)
    await h.set_hold(False)
    run = await h.run(1000, until=watch)
    sticky = await h.read(STATUS)
    await h.run(100)
    cleared = await h.read(STATUS)
    record("slip_sticky", saturated_in_hold=sum(watch.saturated[:500]),
           saturated_after_release=sum(watch.saturated[500:]), status=[before, sticky, cleared])
    assert not before & SLIP_BIT, "slip set in lock before the hold"
    assert sum(watch.saturated[:500]) >= 8, "the temperature step did not saturate the TDC in hold"
    assert sticky & SLIP_BIT, "slip from the hold was not kept until read"
    assert not cleared & SLIP_BIT, "slip still set after a read with no saturation since"
    assert sticky & LOCK_BIT and cleared & LOCK_BIT and run.lock_drops == 0 and not any(h.traces["lol"]), \
        "lock dropped around the hold"


# calibration that cannot succeed

def short_tdc_parameters():
    """A TDC of 10 ps steps, whose 48 taps (480 ps) fall short of any I period that the preset
    reads (about 580 to 700 ps)."""
    tree = base_tree()
    scale = 10e-12 / tree["tdc"]["step_s"]
    tree["tdc"]["step_s"] = 10e-12
    tree["tdc"]["span_s"] = tree["tdc"]["taps"] * 10e-12
    tree["tdc"]["step_by_temp_s"] = {t: s * scale for t, s in tree["tdc"]["step_by_temp_s"].items()}
    return parameters(tree)


def flat_fine_parameters():
    """A DCO whose fine code moves it by two parts per million over its whole range."""
    tree = base_tree()
    for item in tree["dco"]["detail"]:
        item["hz"] = [[round(row[1] * (1 - 1e-6)), row[1], round(row[1] * (1 + 1e-6))] for row in item["hz"]]
    tree["dco"]["edges_hz"] = [[item["hz"][1][0], item["hz"][1][2]] for item in tree["dco"]["detail"]]
    return parameters(tree)


# The two preset counts of a flat DCO differ by one edge or not at all, depending on the phase.
@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(case=[cocotb.Param(name, name) for name in ("zero_fine_gain", "tdc_period_saturated")],
                    phase=[0.0, 0.25, 0.5, 0.75])
async def calibration_fails(dut, case, phase):
    params = short_tdc_parameters() if case == "tdc_period_saturated" else flat_fine_parameters()
    h = await fresh(dut, params, phase=phase)
    watch = Watch()
    await h.start(mode=1)
    run = await run_to_verdict(h, watch)
    reported = next((k for k, s in enumerate(watch.status) if s & (BAND_FAIL_BIT | CAL_FAIL_BIT)), None)
    flags = watch.status[reported] if reported is not None else 0
    states = state_history(h)
    trims = [await h.read(TRIM_GAIN), await h.read(TRIM_TDC)]
    record(f"calibration_fails/case={case}/phase={phase}", report_cycle=reported, band_fail=bool(flags & BAND_FAIL_BIT),
           cal_fail=bool(flags & CAL_FAIL_BIT), fail_step=(flags >> 10) & 3, lock_cycle=run.first_lock,
           trim_gain=trims[0], trim_tdc=trims[1], states=states)
    assert run.first_lock is None, f"lock declared after {run.first_lock} cycles"
    assert reported is not None, f"neither band_fail nor cal_fail within {LOCK_LIMIT + 500} cycles, states {states}"


# forced search error

@cocotb.test(timeout_time=100, timeout_unit="us")
@cocotb.parametrize(mode=[0, 1], error=[-0.037, 0.037])
async def search_error(dut, mode, error):
    h = await fresh(dut)
    h.force_search_error(error)
    await h.start(mode=mode)
    lock_cycles = await run_to_lock(h)
    await h.run(SETTLED)
    assert not any(h.traces["lol"]), "lol rose"
    frequency, _ = check_locked_loop(h, 32 if mode else 28)
    record(f"search_error/mode={mode}/error={error}", lock_cycles=lock_cycles, band=h.band,
           frequency_ghz=round(frequency / 1e9, 6))
    assert lock_cycles <= LOCK_LIMIT
