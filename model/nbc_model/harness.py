"""cocotb harness that closes the loop around nbc_logic, one reference cycle at a time.

The simulation top is ``nbc_model_top`` (hdl/nbc_model_top.sv), which holds nbc_logic, the
reference clock, a model tick a quarter period after each rising reference edge, and the
feedback clock. On every tick the harness reads the logic's outputs, advances the Plant (DCO,
dividers, PFD, TDC and noise) to that edge, and writes back the TDC word, its toggle and the
feedback clock's toggles for the next period. One Python event a cycle keeps a million-cycle
run at a few tens of seconds.

Use it from a cocotb test::

    from nbc_model.harness import Harness, CTRL, STATUS
    from nbc_model.params import load_parameters

    h = Harness(dut, load_parameters(path), seed=1)
    await h.reset()
    await h.start(mode=1)                       # CTRL write with start, N = 32
    run = await h.run(2000, until=lambda h: h.lock)
    await h.run(1_000_000, temperature=(-40, 105), trace=False)
    status = await h.read(STATUS)

API

=============================================  ======================================================
Harness(dut, params, seed=1, noise=True,       dut is the nbc_model_top handle; params from
monitor_status=True, temp_c=None)              load_parameters. With monitor_status the register
                                               address rests at STATUS and every cycle's status
                                               (state, slip, band_fail) is traced; a STATUS read
                                               clears slip, so a bench that checks the sticky bit
                                               itself sets it False (the address then rests at BAND).
await reset(cycles=4)                          rst_n low for that many cycles, then two more;
                                               release_s is the time rst_n rose.
await write(address, data)                     one register write (reg_wr for one rising edge).
await read(address) -> int                     reg_rdata at the next rising edge. With
                                               monitor_status, read(STATUS) returns the last status
                                               with slip ORed since the last read.
await start(mode, hold=False)                  CTRL write with start (mode 0: N=28, 1: N=32).
await set_hold(on)                             CTRL write of hold, start left 0.
await run(cycles, temperature=None,            advance; temperature is a number, a (start, end)
          until=None, trace=True) -> RunResult ramp over the run, or a function of the cycle index;
                                               until(h) ends the run early when true.
await stop_reference(phase) -> float          stop the reference at that fraction of a period after
                                               a rising edge (below 0.5 it stops high); returns the
                                               stop time in s. Cycles then go on by timer, with the
                                               logic's clock stopped and the DCO running.
await restart_reference()                      let it run again; returns at its first tick.
set_reference(hz)                              reference frequency from the next half period on.
force_search_error(fraction)                   the feedback clock runs (1 + fraction) times the DCO
                                               while the sequencer is in SEARCH, so the band search
                                               errs by that fraction; 0 ends it. Needs
                                               monitor_status, which gives the state.
set_temperature(temp_c)                        die temperature for the DCO and TDC.
plant                                          the Plant: dco (table, set_scale, reach), step (TDC step
                                               now), taps, last_count (count of the last capture),
                                               last_error_s (phase error of the last cycle),
                                               ref_offsets (per-cycle reference phase, s).
traces                                         per-cycle lists: time_s (rising reference edge),
                                               phase_error_s (nearest feedback edge less the
                                               unmodulated reference edge, positive when the feedback
                                               is late), band, fine, lock, lol, slip, state, temp_c,
                                               ref (reference present). clear_traces() empties them.
lock, lol, band, fine, state, status, edge_s   outputs seen at the last tick, and its rising edge
                                               time in s.
=============================================  ======================================================

The per-cycle writes go to the simulator handles directly, at the tick, a quarter period away
from every clock edge, so they need no write scheduling.

RunResult holds the cycles run, band changes, lock drops (lock pin falling while the
reference runs), slips outside hold (slip seen while the state is not HOLD), the first cycle
with lock and with lol, and whether until() ended the run.
"""
import functools
from dataclasses import dataclass

import cocotb
import cocotb.simulator
from cocotb.triggers import Timer

from .plant import Plant

CTRL, STATUS, BAND, FINE, TRIM_GAIN, TRIM_TDC = range(6)
STATE_NAMES = {0: "IDLE", 1: "STARTUP", 2: "SEARCH", 3: "PRESET", 4: "ACQUIRE", 5: "CENTRE",
               6: "TRIM", 7: "SETTLE", 8: "TRACK", 9: "HOLD", 10: "LOST", 11: "FAIL"}
SEARCH, HOLD = 2, 9
TRACE_FIELDS = ("time_s", "phase_error_s", "band", "fine", "lock", "lol", "slip", "state",
                "temp_c", "ref")


@dataclass
class RunResult:
    cycles: int = 0
    band_changes: int = 0
    lock_drops: int = 0
    slips: int = 0
    first_lock: int | None = None
    first_lol: int | None = None
    stopped_by_until: bool = False


def _writer(handle):
    raw = getattr(handle, "_handle", None)
    if raw is not None and hasattr(raw, "set_signal_val_int"):
        return functools.partial(raw.set_signal_val_int, 0)

    def write(value):
        handle.value = value
    return write


def _reader(handle):
    raw = getattr(handle, "_handle", None)
    if raw is not None and hasattr(raw, "get_signal_val_long"):
        return raw.get_signal_val_long
    return lambda: int(handle.value)


def _now_fs():
    high, low = cocotb.simulator.get_sim_time()
    return (high << 32) | low


def _signed32(value):
    return value - (1 << 32) if value & (1 << 31) else value


class Harness:
    def __init__(self, dut, params, seed=1, noise=True, monitor_status=True, temp_c=None):
        self.dut = dut
        self.params = params
        self.plant = Plant(params, seed=seed, noise=noise, temp_c=temp_c)
        self.temp = self.plant.temp
        self.monitor_status = monitor_status
        self.park_address = STATUS if monitor_status else BAND
        self.period_s = 1.0 / params.ref_hz
        self._tick = dut.tick.value_change
        self._observe = _reader(dut.observe)
        self._read_data = _reader(dut.read_data)
        self._write_therm = _writer(dut.drive_therm)
        self._write_control = _writer(dut.drive_control)
        self._write_first = _writer(dut.fb_first_fs)
        self._write_half = _writer(dut.fb_half_fs)
        self._ref_running = True
        self._virtual_edge = None
        self._search_error = 0.0
        self._slip_since_read = 0
        self.fine = self.band = self.lock = self.lol = self.state = self.status = 0
        self.cycle_index = 0
        self.edge_s = 0.0
        self._div8 = None
        self.clear_traces()
        dut.reg_addr.value = self.park_address
        dut.ref_half_fs.value = round(0.5e15 * self.period_s)

    # traces

    def clear_traces(self):
        self.traces = {name: [] for name in TRACE_FIELDS}

    # one reference cycle

    async def _cycle(self, trace):
        if self._ref_running:
            await self._tick
            edge = _now_fs() * 1e-15 - 0.25 * self.period_s
            present = True
        else:
            edge = self._virtual_edge + self.period_s
            await Timer(max(round((edge + 0.25 * self.period_s) * 1e15) - _now_fs(), 1), "fs")
            self._virtual_edge = edge
            present = False

        self.edge_s = edge
        observe = self._observe()
        fine = observe & 255
        band = (observe >> 8) & 31
        dither = (observe >> 13) & 7
        cal = (observe >> 17) & 1
        if (observe >> 16) & 1 != self._div8:
            self._div8 = (observe >> 16) & 1
            self.plant.set_divide(32 if self._div8 else 28)
        self.fine, self.band = fine, band
        self.lock = (observe >> 18) & 1
        self.lol = (observe >> 19) & 1
        if self.monitor_status:
            status = (observe >> 20) & 0xFFF
            self.status = status
            self.state = (status >> 4) & 15
            self._slip_since_read |= (status >> 3) & 1
        if self._search_error:
            self.plant.fb_scale = 1.0 + self._search_error if self.state == SEARCH else 1.0

        therm, control, first, half = self.plant.cycle(edge, self.period_s, band, fine, dither, cal, present)
        self._write_therm(_signed32(therm))
        self._write_first(first)
        self._write_half(half)
        self._write_control(control)
        self.cycle_index += 1

        if trace:
            traces = self.traces
            traces["time_s"].append(edge)
            traces["phase_error_s"].append(self.plant.last_error_s)
            traces["band"].append(band)
            traces["fine"].append(fine)
            traces["lock"].append(self.lock)
            traces["lol"].append(self.lol)
            traces["slip"].append((self.status >> 3) & 1 if self.monitor_status else 0)
            traces["state"].append(self.state)
            traces["temp_c"].append(self.temp)
            traces["ref"].append(int(present))

    # running

    def set_temperature(self, temp_c):
        self.temp = temp_c
        self.plant.set_temperature(temp_c)

    async def run(self, cycles, temperature=None, until=None, trace=True):
        result = RunResult()
        if isinstance(temperature, (int, float)):
            self.set_temperature(float(temperature))
            temperature = None
        elif isinstance(temperature, tuple):
            start, end = temperature
            span = max(cycles - 1, 1)
            temperature_of = lambda k: start + (end - start) * k / span
        elif callable(temperature):
            temperature_of = temperature
        last_band, last_lock = self.band, self.lock
        for k in range(cycles):
            if temperature is not None and (k & 15) == 0:
                self.set_temperature(temperature_of(k))
            await self._cycle(trace)
            result.cycles += 1
            if self.band != last_band:
                result.band_changes += 1
            if last_lock and not self.lock and self._ref_running:
                result.lock_drops += 1
            if self.monitor_status and (self.status >> 3) & 1 and self.state != HOLD:
                result.slips += 1
            if self.lock and result.first_lock is None:
                result.first_lock = k
            if self.lol and result.first_lol is None:
                result.first_lol = k
            last_band, last_lock = self.band, self.lock
            if until is not None and until(self):
                result.stopped_by_until = True
                break
        return result

    # reset and registers

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run(cycles, trace=False)
        self.dut.rst_n.value = 1
        self.release_s = self.edge_s + 0.25 * self.period_s
        await self.run(2, trace=False)
        self._slip_since_read = 0

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_wr.value = 1
        await self._cycle(trace=True)
        dut.reg_wr.value = 0
        dut.reg_addr.value = self.park_address

    async def read(self, address):
        if address == STATUS and self.monitor_status:
            value = (self.status & ~0x8) | (self._slip_since_read << 3)
            self._slip_since_read = 0
            return value
        self.dut.reg_addr.value = address
        await self._cycle(trace=True)
        value = self._read_data()
        self.dut.reg_addr.value = self.park_address
        return value

    async def start(self, mode, hold=False):
        self.mode = mode
        await self.write(CTRL, 1 | (mode << 1) | (int(hold) << 2))

    async def set_hold(self, on):
        await self.write(CTRL, (getattr(self, "mode", 0) << 1) | (int(on) << 2))

    # reference

    def set_reference(self, hz):
        self.period_s = 1.0 / hz
        self.dut.ref_half_fs.value = round(0.5e15 * self.period_s)

    async def stop_reference(self, phase):
        """Stop the reference phase x period after a rising edge; returns the stop time in s."""
        if not 0 < phase < 1:
            raise ValueError("stop phase must lie between 0 and 1")
        if phase < 0.25:
            await Timer(round((0.75 + phase) * self.period_s * 1e15), "fs")
            self.dut.ref_run.value = 0
            stop = _now_fs() * 1e-15
            await self._cycle(trace=True)
        else:
            await self._cycle(trace=True)
            await Timer(round((phase - 0.25) * self.period_s * 1e15), "fs")
            self.dut.ref_run.value = 0
            stop = _now_fs() * 1e-15
        self._virtual_edge = self.traces["time_s"][-1]
        self._ref_running = False
        return stop

    async def restart_reference(self):
        self.dut.ref_run.value = 1
        self._ref_running = True
        await self._cycle(trace=True)

    def force_search_error(self, fraction):
        if fraction and not self.monitor_status:
            raise ValueError("a forced search error needs monitor_status to see the SEARCH state")
        self._search_error = fraction
        if not fraction:
            self.plant.fb_scale = 1.0
