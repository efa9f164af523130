import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model  # noqa: E402
import model_dco  # noqa: E402
import model_soa  # noqa: E402
import model_tdc  # noqa: E402
import spice  # noqa: E402

VDD = 1.2
TAPS = model_tdc.tdc.TAPS


def chain(step=30e-12, ones=TAPS, sign=VDD, first=0.4e-9):
    """Log measures of one start edge crossing the taps `step` apart and the word it left."""
    found = {f"tap{k}": first + k * step for k in range(TAPS)}
    found.update({f"bit{k}": VDD if k < ones else 0.0 for k in range(TAPS)})
    found["bitsign"] = sign
    return found


# step

def test_step_of_a_known_chain():
    assert model_tdc.chain_step(chain(), VDD) == pytest.approx(30e-12)
    assert model_tdc.chain_step(chain(step=60e-12), VDD) == pytest.approx(60e-12)


def test_uneven_stages_give_their_mean():
    measures = chain()
    # tap 0 early by 47 * 2 ps stretches the span by that much
    measures["tap0"] -= 94e-12
    assert model_tdc.chain_step(measures, VDD) == pytest.approx(32e-12)


def test_a_word_short_of_the_whole_chain_fails():
    with pytest.raises(model_tdc.MeasurementError):
        model_tdc.chain_step(chain(ones=TAPS - 1), VDD)


def test_a_wrong_sign_fails():
    with pytest.raises(model_tdc.MeasurementError):
        model_tdc.chain_step(chain(sign=0.0), VDD)


def test_crossings_out_of_order_fail():
    measures = chain()
    measures["tap10"], measures["tap11"] = measures["tap11"], measures["tap10"]
    with pytest.raises(model_tdc.MeasurementError):
        model_tdc.chain_step(measures, VDD)


@pytest.mark.parametrize("edit", ["tap", "bit", "sign", "level"])
def test_missing_or_unsettled_measures_fail(edit):
    measures = chain()
    if edit == "tap":
        del measures["tap30"]
    elif edit == "bit":
        del measures["bit7"]
    elif edit == "sign":
        del measures["bitsign"]
    else:
        measures["bit12"] = 0.5 * VDD
    with pytest.raises(model_tdc.MeasurementError):
        model_tdc.chain_step(measures, VDD)


# zero offset

def quantised(deltas, step):
    """Decoded errors s(n + 1/2) of an ideal quantiser."""
    errors = []
    for delta in deltas:
        count = int(abs(delta / step))
        errors.append(count + 0.5 if delta >= 0 else -(count + 0.5))
    return errors


STEP = 33e-12
DELTAS = [f * STEP for f in (-0.375, -0.125, 0.125, 0.375)]


def test_ideal_quantiser_has_no_offset():
    assert model_tdc.zero_offset(DELTAS, quantised(DELTAS, STEP), STEP) == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_of_a_sign_flip_away_from_zero(order):
    # the sign flips a quarter step early: the decoded error runs a half step above the phase there
    deltas = DELTAS[::order]
    errors = [-0.5, 0.5, 0.5, 0.5][::order]
    assert model_tdc.zero_offset(deltas, errors, STEP) == pytest.approx(0.25)
    swapped = [-e for e in reversed([-0.5, 0.5, 0.5, 0.5])][::order]
    assert model_tdc.zero_offset(deltas, swapped, STEP) == pytest.approx(-0.25)


def test_a_step_off_by_two_fails():
    # with the step doubled the points sit an eighth of a step apart, not a quarter
    with pytest.raises(model_tdc.MeasurementError):
        model_tdc.zero_offset(DELTAS, quantised(DELTAS, STEP), 2 * STEP)


@pytest.mark.parametrize("edit", ["short", "nan", "step"])
def test_garbled_offset_input_fails(edit):
    deltas, errors, step = list(DELTAS), quantised(DELTAS, STEP), STEP
    if edit == "short":
        deltas, errors = deltas[:3], errors[:3]
    elif edit == "nan":
        errors[1] = float("nan")
    else:
        step = 0.0
    with pytest.raises(model_tdc.MeasurementError):
        model_tdc.zero_offset(deltas, errors, step)


# CPU by part

def test_costs_are_summed_by_part():
    costs = [("w/dco/edges0.spice", 10.0, 100), ("w/dco/edges1_again.spice", 2.5, 30),
             ("w/tdc/step_-40c.spice", 4.0, 200), ("w/tdc/step_corner.spice", 6.0, 210),
             ("w/tdc/offset.spice", 20.0, 1200), ("w/noise/isf_kicked.spice", 7.0, 8000),
             ("w/noise/node_noise.spice", 3.0, 0), ("w/soa/operating_point.spice", 1.0, 0),
             ("w/soa/soa_b0_f0.spice", 5.0, 400), ("w/kick/kick_63_held.spice", 60.0, 17000),
             ("w/kick/kick_63_64.spice", 61.0, 17000)]
    parts = model.cost_parts(costs)
    assert parts == {"band edges": (12.5, 130), "TDC step": (10.0, 410), "TDC offset": (20.0, 1200),
                     "noise": (10.0, 8000), "operating point": (1.0, 0), "device voltages": (5.0, 400),
                     "code kick": (121.0, 34000)}
    assert list(parts)[0] == "band edges"


def test_a_run_of_no_part_fails():
    with pytest.raises(model.BenchError):
        model.cost_parts([("w/other/mystery.spice", 1.0, 10)])


def test_run_cpu_is_read_from_the_log():
    log = "Total analysis time (seconds) = 3.1\n\nCPU time of the run (seconds) = 12.50\n"
    assert model_dco.run_cpu(log) == pytest.approx(12.5)
    with pytest.raises(model_dco.MeasurementError):
        model_dco.run_cpu("Total analysis time (seconds) = 3.1\n")
    with pytest.raises(model_dco.MeasurementError):
        model_dco.run_cpu("CPU time of the run (seconds) = twelve\n")


# a corner without an operating point stops early

def test_operating_point_deck_runs_only_a_two_point_transient(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(model_soa, "ring_deck", lambda *args, **kwargs:
                        "* deck\n.control\ntran 1p 1n\nwrdata x v(a)\n.endc\n.end\n")
    monkeypatch.setattr(model_dco, "run", lambda deck, workdir, name: decks.append(deck) or "")
    model_soa.operating_point("tt", tmp_path)
    assert "\ntran 1p 2p\n" in decks[0] and "tran 1p 1n" not in decks[0] and "wrdata" not in decks[0]
    monkeypatch.setattr(model_soa, "ring_deck", lambda *args, **kwargs: "* deck\n.end\n")
    with pytest.raises(model_soa.MeasurementError):
        model_soa.operating_point("tt", tmp_path)


def test_operating_point_runs_once_more_with_a_shunt(monkeypatch, tmp_path):
    decks = []

    def run(deck, workdir, name):
        decks.append((name, deck))
        if "rshunt" not in deck:
            raise spice.SimulationError("ngspice failed on operating_point.spice (exit 1) Timestep too small")
        return ""

    monkeypatch.setattr(model_soa, "ring_deck", lambda *args, **kwargs:
                        "* deck\n.options method=trap klu\n.control\ntran 1p 1n\n.endc\n.end\n")
    monkeypatch.setattr(model_dco, "run", run)
    found = model_soa.operating_point("slow", tmp_path)
    assert [name for name, _ in decks] == ["operating_point", "operating_point_shunt"]
    assert ".options method=trap klu rshunt=1e+12" in decks[1][1]
    assert found.endswith("operating_point_shunt.spice")


def test_operating_point_failing_with_the_shunt_too_fails(monkeypatch, tmp_path):
    def run(deck, workdir, name):
        raise spice.SimulationError("ngspice failed (exit 1) Timestep too small")

    monkeypatch.setattr(model_soa, "ring_deck", lambda *args, **kwargs:
                        "* deck\n.options method=trap klu\n.control\ntran 1p 1n\n.endc\n.end\n")
    monkeypatch.setattr(model_dco, "run", run)
    with pytest.raises(spice.SimulationError):
        model_soa.operating_point("slow", tmp_path)


def test_a_corner_without_an_operating_point_stops_before_the_long_runs(monkeypatch, tmp_path, capsys):
    def no_point(corner, workdir):
        raise spice.SimulationError("ngspice failed on op.spice (exit 1) Timestep too small:\nvdd#branch -nan")

    def never(*args):
        raise AssertionError("the block runs started")

    monkeypatch.setattr(model_dco, "calibrate", lambda corner, workdir: 1.2)
    monkeypatch.setattr(model_dco, "COSTS", [])
    monkeypatch.setattr(model_soa, "operating_point", no_point)
    monkeypatch.setattr(model, "measure_blocks", never)
    monkeypatch.setattr(sys, "argv", ["model.py", "--corner", "fast", "--workdir", str(tmp_path)])
    assert model.main() == 1
    out = capsys.readouterr().out
    assert "1.200 times the typical estimate" in out
    assert "no operating point at fast" in out and "Timestep too small" in out
    assert all(line.startswith("# ") for line in out.splitlines())


def test_failure_reason_is_one_line_and_names_a_missing_operating_point(tmp_path):
    (tmp_path / "divider.log").write_text("Error: The operating point could not be simulated successfully.\n")
    error = spice.SimulationError(f"ngspice failed on {tmp_path / 'divider.spice'} (exit 1) Timestep too small:\n"
                                  "Matrix reorder time = 0.03\nAC solve time = 0")
    reason = model.failure_reason(error)
    assert "\n" not in reason and "Timestep too small" in reason and "no operating point" in reason
    (tmp_path / "divider.log").write_text("Error: something else\n")
    assert "no operating point" not in model.failure_reason(error)
    assert model.failure_reason(ValueError("bad\nsecond line")) == "bad"
