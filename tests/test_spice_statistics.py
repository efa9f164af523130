"""Known-answer tests of the run statistics read from ngspice's usage report."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402

REPORT = """Total iterations = 35901
Transient timepoints = 8638
Accepted timepoints = 6479
Rejected timepoints = 2141
Total analysis time (seconds) = 571.001

CPU time of the run (seconds) = 574.20
"""


def test_statistics_of_a_known_report():
    stats = spice.run_statistics(REPORT)
    assert stats["accepted"] == 6479
    assert stats["seconds"] == pytest.approx(571.001)
    assert stats["ms_per_step"] == pytest.approx(88.13, abs=0.01)


def test_cpu_of_the_run_is_read():
    assert spice.run_statistics(REPORT)["cpu_seconds"] == pytest.approx(574.2)
    with pytest.raises(spice.SimulationError):
        spice.run_statistics(REPORT.replace("CPU time of the run", "CPU"))
    with pytest.raises(spice.SimulationError):
        spice.run_statistics(REPORT.replace("574.20", "0.00"))


def test_rejected_points_are_not_counted_as_steps():
    stats = spice.run_statistics(REPORT)
    assert stats["ms_per_step"] != pytest.approx(1e3 * 571.001 / 8638, rel=0.01)


def test_missing_or_garbled_report_fails():
    with pytest.raises(spice.SimulationError):
        spice.run_statistics("Total iterations = 10\n")
    with pytest.raises(spice.SimulationError):
        spice.run_statistics(REPORT.replace("571.001", "many"))
    with pytest.raises(spice.SimulationError):
        spice.run_statistics(REPORT.replace("6479", "0"))


def test_measures_parse_names_and_numbers():
    found = spice.measures("tdel = 1.5e-11\nicq               = -6.17e-04\nnot a line\n")
    assert found == {"tdel": 1.5e-11, "icq": -6.17e-04}


def test_trap_failure_falls_back_to_gear(tmp_path, monkeypatch):
    decks = []

    def fake(deck_text, workdir, name, timeout):
        decks.append(deck_text)
        if "method=trap" in deck_text:
            raise spice.SimulationError("ngspice failed Timestep too small")
        (tmp_path / f"{name}.log").write_text("ok\n")
        return "ok\n"

    monkeypatch.setattr(spice, "_run_once", fake)
    text = spice.run("* t\n.options method=trap\n.end\n", tmp_path, "deck")
    assert "method=gear" in decks[-1] and "method=gear" in text


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    def fake(deck_text, workdir, name, timeout):
        raise spice.SimulationError("ngspice failed: unknown subckt")

    monkeypatch.setattr(spice, "_run_once", fake)
    with pytest.raises(spice.SimulationError):
        spice.run("* t\n.options method=trap\n.end\n", tmp_path, "deck")


def test_a_real_run_reports_its_own_cpu(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(spice.pdk_root()))
    spice.limit_jobs(1)
    try:
        text = spice.run("* rc\nV1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n"
                         ".tran 10p 200n\n.control\nrun\nrusage all\n.endc\n.end\n", tmp_path, "rc")
    finally:
        spice._slots = None
    stats = spice.run_statistics(text)
    assert 0 < stats["cpu_seconds"] < 60 and stats["accepted"] > 100
