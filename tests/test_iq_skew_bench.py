"""The I/Q skew bench's own helpers: the nominal start and the first band and code."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import iq_skew  # noqa: E402

SAMPLE_HEADER = """* tt sample 4
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerHBT.lib hbt_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=4
.temp 27
"""


def test_nominal_header_drops_only_the_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(SAMPLE_HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    text = iq_skew.nominal_header("tt")
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in text
    assert ".lib /kit/cornerHBT.lib hbt_typ\n" in text
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in text
    assert "mismatch" not in text
    assert ".temp 27" in text


def state_file(path, nodes=120, extra=""):
    lines = ["* Intermediate Transient Solution", ".ic v(vcc) = 2.5", ".ic v(vdd) = 1.2",
             ".ic v(band3) = 1.2", ".ic v(fine0) = 0", ".ic v(xtspc.q1) = 0"]
    lines += [f".ic v(xdiv.n{k}) = {0.01 * k:g}" for k in range(nodes)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_nodesets_leave_out_held_nodes(tmp_path):
    text = iq_skew.nodesets(state_file(tmp_path / "state.ic"))
    lines = text.splitlines()
    assert len(lines) == 120
    assert lines[5] == ".nodeset v(xdiv.n5)=0.05"
    for held in ("vcc", "vdd", "band3", "fine0", "xtspc.q1"):
        assert f"v({held})" not in text


def test_nodesets_fail_on_bad_or_missing_state(tmp_path):
    with pytest.raises(iq_skew.BenchError, match="holds"):
        iq_skew.nodesets(state_file(tmp_path / "nan.ic", extra=".ic v(xdco.p1) = nan\n"))
    with pytest.raises(iq_skew.BenchError, match="nodes"):
        iq_skew.nodesets(state_file(tmp_path / "short.ic", nodes=20))
    with pytest.raises(iq_skew.BenchError, match="holds"):
        iq_skew.nodesets(state_file(tmp_path / "garbled.ic", extra=".ic v(xdco.p1) = 1.2.3\n"))
    with pytest.raises(iq_skew.BenchError, match="no nominal"):
        iq_skew.nodesets(tmp_path / "none.ic")


def test_first_guess_holds_the_target_near_the_centre():
    band, fine = iq_skew.first_guess("tt")
    assert iq_skew.dco.estimate(band, fine, "tt") == pytest.approx(iq_skew.TARGET_HZ, rel=2e-3)
    assert abs(fine - 128) < 20
    # a ring 19 % fast at that code moves to a slower band, again near the centre
    faster, code = iq_skew.first_guess("tt", 1.19)
    assert faster > band
    assert 1.19 * iq_skew.dco.estimate(faster, code, "tt") == pytest.approx(iq_skew.TARGET_HZ, rel=2e-3)
    assert abs(code - 128) < 20


def test_a_deck_that_fails_from_the_nominal_start_runs_again_from_zero(tmp_path, monkeypatch):
    given = []

    def run(text, workdir, name):
        given.append(text)
        if len(given) == 1:
            raise iq_skew.spice.SimulationError("Timestep too small")
        return "log"

    monkeypatch.setattr(iq_skew.spice, "run", run)
    assert iq_skew.run_started(lambda nodeset: f"deck {nodeset}", ".nodeset v(a)=1", tmp_path, "search") == "log"
    assert given == ["deck .nodeset v(a)=1", "deck "]


def test_a_deck_that_fails_from_zero_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def run(text, workdir, name):
        calls.append(text)
        raise iq_skew.spice.SimulationError("no operating point")

    monkeypatch.setattr(iq_skew.spice, "run", run)
    with pytest.raises(iq_skew.spice.SimulationError):
        iq_skew.run_started(lambda nodeset: "deck", "", tmp_path, "skew")
    assert len(calls) == 1
