"""Start of the ten transistor cycles and the DCO survey's operating point."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import spice  # noqa: E402

# 3.2 GHz at code 141.71, 2.1875 MHz a code on the upper segment
FIT = {"band": 10, "codes": [64, 128, 192], "freqs": [3.1e9, 3.17e9, 3.31e9], "preset": 128 + 30 / 2.1875}
STEP = 18e-12


def test_preset_sits_above_the_lock_code_by_the_filters_answer():
    gain = loop.gains(FIT, STEP)
    words = loop.tracking_gains(gain)
    preset = loop.transistor_preset(FIT, gain) / 64
    answer = 2 * (words["KP"] * 4 / 1024 + words["KI"] * 16 / 65536)
    # the feedback starts early, so the code above lock runs the DCO fast
    assert loop.TRANSISTOR_START_SIDE == -1
    assert preset == pytest.approx(FIT["preset"] + answer, abs=0.5 / 64)
    # the geared Kp word is a quarter of the trimmed one, so the answer is twice the trimmed Kp
    assert answer == pytest.approx(2 * gain["kp"], rel=0.1)
    assert 0.1 < answer < 1.0


def test_side_period_adds_the_fraction_of_the_fitted_step():
    # a preset half a code above bus code 150: half the period step of one code
    preset = 150 * 64 + 32
    hz = loop.curve_frequency(FIT, 150)
    step = 32 * 2.1875e6 / hz ** 2
    assert loop.side_period(FIT, preset, 32) == pytest.approx(loop.REF_PERIOD + step / 2, rel=1e-12)
    assert loop.side_period(FIT, 150 * 64, 32) == pytest.approx(loop.REF_PERIOD, rel=1e-12)
    # the bus code's period at the fraction's side is longer, never shorter
    assert loop.side_period(FIT, preset + 16, 32) > loop.side_period(FIT, preset, 32)


def fake_run(state_text, failures=0):
    calls = []

    def run(deck, workdir, name):
        calls.append(deck)
        if len(calls) <= failures:
            raise spice.SimulationError("ngspice failed on dco_state.spice (exit 1) Timestep too small")
        Path(workdir).mkdir(parents=True, exist_ok=True)
        (Path(workdir) / "dco_state.ic").write_text(state_text)
        return ("Transient timepoints = 3\nAccepted timepoints = 3\nTotal iterations = 9\n"
                "Total analysis time (seconds) = 1\nCPU time of the run (seconds) = 2.5\n")

    return run, calls


def state_lines(count, extra=""):
    lines = [f".ic v(xdco.n{i}) = {0.5 + i * 1e-3:.4f}" for i in range(count)]
    lines += [".ic v(vdd) = 1.2", ".ic v(fine3) = 1.2", ".ic v(band0) = 0", ".ic v(div8) = 1.2"]
    return "\n".join(lines) + "\n" + extra


def test_dco_state_keeps_the_nodes_no_source_drives(monkeypatch, tmp_path):
    run, calls = fake_run(state_lines(60))
    monkeypatch.setattr(spice, "run", run)
    text, cpu = loop.dco_state("* circuit", tmp_path, 10, 128, {"qa1": 0.8})
    assert cpu == 2.5 and len(calls) == 1
    assert ".options method=gear" in calls[0] and "v(xbias.qa1)=0.80000" in calls[0]
    lines = text.splitlines()
    assert len(lines) == 60 and ".ic v(xdco.n0) = 0.5000" in lines
    assert not any(node in text for node in ("v(vdd)", "v(fine3)", "v(band0)", "v(div8)"))


def test_dco_state_drops_the_bias_ic_after_a_failure(monkeypatch, tmp_path):
    run, calls = fake_run(state_lines(60), failures=1)
    monkeypatch.setattr(spice, "run", run)
    loop.dco_state("* circuit", tmp_path, 3, 192, {"qa1": 0.8})
    assert len(calls) == 2 and "xbias.qa1" in calls[0] and "xbias.qa1" not in calls[1]
    assert (tmp_path / "dco_state.log").read_text().startswith("* the operating point with the bias core's .ic failed")


def test_dco_state_garbled_fails(monkeypatch, tmp_path):
    for state in (state_lines(10), state_lines(60, ".ic v(xdco.bad) = nan\n")):
        run, _ = fake_run(state)
        monkeypatch.setattr(spice, "run", run)
        with pytest.raises(loop.measure.MeasurementError):
            loop.dco_state("* circuit", tmp_path, 10, 128, {"qa1": 0.8})
    run, _ = fake_run(state_lines(60), failures=2)
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        loop.dco_state("* circuit", tmp_path, 10, 128, {"qa1": 0.8})
