"""Excess phase of fine-code toggles and the fit of the code-change response, on synthetic rings."""
import concurrent.futures
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dco_step  # noqa: E402
import model  # noqa: E402
import model_dco  # noqa: E402

LOW_HZ = 3.208e9
STEP_HZ = 3.07e6
# time constants on the fit's grid: 0.237 and 1.334 ns
FAST, SLOW = (float(dco_step.model_fine_step.TAU_GRID[k]) for k in (5, 15))
MODES = [(-4e6, FAST), (6e6, SLOW)]


def start_up(t):
    """Phase the ring gains while it settles from its kick, the same in every run."""
    return 2e6 * 3e-9 * -np.expm1(-t / 3e-9)


def mode_phase(modes, t):
    after = np.clip(t, 0, None)
    return sum(a * tau * -np.expm1(-after / tau) for a, tau in modes)


def ring(schedule, extra=0.0, modes=(), low=LOW_HZ, step=STEP_HZ, stop=None, dt=None):
    """A sine at low, step higher at the higher code, plus `extra` cycles gained over about a
    nanosecond after each change, and the per-unit modes times the units that the change switches on."""
    stop = dco_step.toggle_end(len(schedule) - 1) + 1e-9 if stop is None else stop
    dt = 1 / (50 * low) if dt is None else dt
    t = np.arange(0, stop, dt)
    phase = low * t + start_up(t)
    codes = {code for _, code in schedule}
    if len(codes) > 1:
        phase += step * np.array([dco_step.seconds_at(schedule, max(codes), 0.0, moment) for moment in t])
    for moment, before, after in dco_step.changes(schedule):
        phase += mode_phase([(extra / 1e-9, 1e-9)], t - moment)
        phase += dco_step.units_on(before, after) * mode_phase(modes, t - moment)
    return t, 0.4 * np.sin(2 * math.pi * phase)


def held(code, stop=None, low=LOW_HZ):
    return ring([(0.0, code)], low=low, stop=stop or dco_step.toggle_end() + 1e-9)


TOGGLING = dco_step.toggle_schedule(127, 128)


# time at the higher code

def test_toggles_spend_half_the_time_at_the_higher_code():
    assert dco_step.seconds_at(TOGGLING, 128, dco_step.ALIGN, dco_step.toggle_end()) == pytest.approx(20e-9)
    assert dco_step.seconds_at(TOGGLING, 127, dco_step.ALIGN, dco_step.toggle_end()) == pytest.approx(
        dco_step.toggle_end() - dco_step.ALIGN - 20e-9)
    assert len(dco_step.changes(TOGGLING)) == 4
    assert TOGGLING[-1][1] == 127


# excess per toggle

@pytest.mark.parametrize("extra", [0.02, -0.02, 0.67, 0.0])
def test_a_planted_step_per_toggle_comes_back_with_its_sign(extra):
    found = dco_step.excess_per_toggle(ring(TOGGLING, extra=extra), held(127), STEP_HZ, TOGGLING)
    assert found == pytest.approx(extra, abs=2e-4)


def test_a_decaying_kick_reads_its_integral_per_toggle():
    run = ring(TOGGLING, modes=MODES)
    units = np.mean([dco_step.units_on(a, b) for _, a, b in dco_step.changes(TOGGLING)])
    expected = units * sum(a * tau for a, tau in MODES)
    found = dco_step.excess_per_toggle(run, held(127), STEP_HZ, TOGGLING)
    assert expected == pytest.approx(0.899, abs=1e-3)
    assert found == pytest.approx(expected, rel=0.01)


def test_a_wrong_step_shows_as_half_of_it_a_toggle():
    # half the run sits at the higher code, so an error in the step moves each toggle by half
    # of what that error gives in a reference period
    found = dco_step.excess_per_toggle(ring(TOGGLING), held(127), 1.2 * STEP_HZ, TOGGLING)
    assert found == pytest.approx(-0.5 * 0.2 * STEP_HZ * dco_step.TOGGLE_PERIOD, abs=2e-4)


def test_held_runs_give_the_one_code_step():
    low = held(127, stop=dco_step.ALIGN + dco_step.HIGH_SPAN + 1e-9)
    high = held(128, stop=dco_step.ALIGN + dco_step.HIGH_SPAN + 1e-9, low=LOW_HZ + STEP_HZ)
    assert dco_step.one_code_step(low, high) == pytest.approx(STEP_HZ, rel=0.01)
    with pytest.raises(dco_step.MeasurementError):
        dco_step.one_code_step(high, low)


def test_phase_is_interpolated_between_crossings():
    edges = [0.0, 1.0, 2.0, 4.0]
    assert dco_step.ring_phase(edges, 0.5) == pytest.approx(0.5)
    assert dco_step.ring_phase(edges, 3.0) == pytest.approx(2.5)
    assert dco_step.ring_phase(edges, 4.0) == pytest.approx(3.0)
    with pytest.raises(dco_step.MeasurementError):
        dco_step.ring_phase(edges, 4.5)


def test_a_run_that_stops_early_or_does_not_ring_fails():
    short = ring(TOGGLING, stop=30e-9)
    with pytest.raises(dco_step.MeasurementError):
        dco_step.excess_per_toggle(short, held(127), STEP_HZ, TOGGLING)
    t, _ = held(127)
    with pytest.raises(dco_step.MeasurementError):
        dco_step.excess_per_toggle((t, np.zeros_like(t)), held(127), STEP_HZ, TOGGLING)


# units switched on

@pytest.mark.parametrize("old, new, units", [
    (63, 64, 64), (64, 63, 63), (127, 128, 128), (128, 127, 127), (191, 192, 64), (192, 191, 63),
    (31, 32, 32), (32, 31, 31), (120, 128, 128), (128, 120, 120), (0, 255, 255), (255, 0, 0), (5, 6, 2)])
def test_units_switched_on(old, new, units):
    assert dco_step.units_on(old, new) == units


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        dco_step.units_on(255, 256)
    with pytest.raises(ValueError):
        dco_step.units_on(-1, 0)


# fit

def test_known_modes_come_back():
    run = ring(TOGGLING, modes=MODES)
    found = dco_step.kick_fit(run, held(127), STEP_HZ, TOGGLING)
    assert found["tau_s"] == pytest.approx([FAST, SLOW], rel=1e-6)
    assert found["hz"] == pytest.approx([a for a, _ in MODES], rel=0.02)
    assert found["cycles_per_unit"] == pytest.approx(sum(a * tau for a, tau in MODES), rel=0.01)


def test_doubled_and_negated_modes_read_doubled_and_negated():
    for scale in (2.0, -1.0):
        modes = [(scale * a, tau) for a, tau in MODES]
        found = dco_step.kick_fit(ring(TOGGLING, modes=modes), held(127), STEP_HZ, TOGGLING)
        assert found["cycles_per_unit"] == pytest.approx(scale * sum(a * tau for a, tau in MODES), rel=0.01)


def kick_toggles(excess=0.7, hz=(3e6, -1e6), taus=(2e-9, 8e-9)):
    fit = {"hz": list(hz), "tau_s": list(taus), "rms_hz": 0.0, "cycles_per_unit": 1e-3}
    return [{"codes": [63, 64], "excess_cycles": 0.6, "pct": 2000.0},
            {"codes": [127, 128], "excess_cycles": excess, "pct": 2100.0, "fit": fit}]


def test_kick_parameters_take_the_fitted_carry():
    found = dco_step.kick_params(10, 27.0, kick_toggles())
    assert found["band"] == 10 and found["temp_c"] == 27.0
    assert found["toggles"] == [{"codes": [63, 64], "excess_cycles": 0.6, "pct": 2000.0},
                                {"codes": [127, 128], "excess_cycles": 0.7, "pct": 2100.0}]


@pytest.mark.parametrize("excess", [0.7, -0.05])
def test_the_kick_is_one_fast_mode_sized_by_the_measured_excess(excess):
    # 127 to 128 switches on 128 units and back 127, so 127.5 a toggle
    for taus in ((2e-9, 8e-9), (8e-9, 2e-9)):
        modes = dco_step.kick_params(10, 27.0, kick_toggles(excess, taus=taus))["modes"]
        assert modes["tau_s"] == [2e-9]
        assert len(modes["hz"]) == 1
        assert modes["hz"][0] * 2e-9 * 127.5 == pytest.approx(excess, rel=1e-12)
        assert (modes["hz"][0] > 0) == (excess > 0)


@pytest.mark.parametrize("toggles", [
    kick_toggles()[:1], kick_toggles(taus=(2e-9, 0.0)), kick_toggles(taus=(-2e-9, 8e-9)), kick_toggles(taus=())])
def test_a_kick_without_a_usable_fit_fails(toggles):
    with pytest.raises(dco_step.MeasurementError):
        dco_step.kick_params(10, 27.0, toggles)


# waveform files

def write_wave(path, t, values):
    path.write_text("".join(f"{a:.9e} {b:.6e} 0.5\n" for a, b in zip(t, values)))


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short"])
def test_a_missing_or_garbled_waveform_fails(damage, monkeypatch, tmp_path):
    t, values = ring(TOGGLING)

    def run(deck, workdir, name):
        path = Path(workdir) / f"{name}.txt"
        if damage == "empty":
            path.write_text("")
        elif damage == "garbled":
            write_wave(path, t[:2000], values[:2000])
            with path.open("a") as handle:
                handle.write("1.0e-08 0.1\n")
        elif damage == "short":
            write_wave(path, t[:2000], values[:2000])
        return ""

    monkeypatch.setattr(model_dco, "run", run)
    with pytest.raises(dco_step.MeasurementError):
        dco_step.toggle_carry("tt", 10, 127, 3.21e9, tmp_path)


# the model bench's figures

def done(result=None, error=None):
    job = concurrent.futures.Future()
    if error:
        job.set_exception(error)
    else:
        job.set_result(result)
    return job


def test_model_bench_names_each_figure_by_the_upper_code(capsys):
    fit = {"hz": [1e6, 2e6], "tau_s": [1e-9, 3e-9], "rms_hz": 1e6, "cycles_per_unit": 7e-3}
    entries = [{"codes": [low, low + 1], "excess_cycles": 0.1 * k, "excess_ps": 30.0 * k, "pct": 10.0 * k - 25,
                "step_hz": 3e6, "runs": ["a.spice"]} for k, low in enumerate((63, 127, 191))]
    entries[1]["fit"] = fit
    kick, figures = model.collect_kick([done(entry) for entry in entries], 10, 27.0)
    assert figures == {"kick_64_pct": -25.0, "kick_128_pct": -15.0, "kick_192_pct": -5.0}
    assert kick["modes"]["tau_s"] == [1e-9]
    assert kick["modes"]["hz"][0] * 1e-9 * 127.5 == pytest.approx(0.1)
    assert [entry["codes"] for entry in kick["toggles"]] == [[63, 64], [127, 128], [191, 192]]


def test_model_bench_fails_on_a_failed_toggle():
    jobs = [done(error=dco_step.MeasurementError("no rising crossings"))]
    with pytest.raises(dco_step.MeasurementError):
        model.collect_kick(jobs, 10, 27.0)
