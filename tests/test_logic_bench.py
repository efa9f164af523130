"""Result parsing and miss counting of the logic bench."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import logic_bench  # noqa: E402

RESULTS = ROOT / "tests" / "cases" / "logic_bench_results.xml"


def test_known_results():
    cases = logic_bench.parse_results(RESULTS)
    assert [name for name, _, _ in cases] == [
        "lock_from_reset/mode=0/phase=0.0",
        "lock_from_reset/mode=1/phase=0.5",
        "reserved_registers",
        "reference_loss/state=trim_gain",
    ]
    assert [passed for _, passed, _ in cases] == [True, False, True, False]
    assert cases[1][2] == "failure: lock after 1850 cycles, limit 2000"
    assert cases[3][2].startswith("error: simulation ended prematurely")


def test_missing_results(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="no results file"):
        logic_bench.parse_results(tmp_path / "results.xml")


def test_garbled_results(tmp_path):
    garbled = tmp_path / "results.xml"
    garbled.write_text(RESULTS.read_text()[:700])
    with pytest.raises(logic_bench.BenchError, match="not readable"):
        logic_bench.parse_results(garbled)


def test_results_without_cases(tmp_path):
    empty = tmp_path / "results.xml"
    empty.write_text('<testsuites name="cocotb tests"><testsuite name="t" tests="0"/></testsuites>')
    with pytest.raises(logic_bench.BenchError, match="no test case ran"):
        logic_bench.parse_results(empty)


def test_skipped_case_is_not_a_pass(tmp_path):
    skipped = tmp_path / "results.xml"
    skipped.write_text('<testsuites><testsuite name="t"><testcase name="hold_release/phase=3">'
                       '<skipped/></testcase></testsuite></testsuites>')
    assert logic_bench.parse_results(skipped) == [("hold_release/phase=3", False, "skipped: no message")]


def test_listed_miss_not_counted(tmp_path, capsys):
    cases = logic_bench.parse_results(RESULTS)
    misses_file = tmp_path / "misses.txt"
    misses_file.write_text("# listed misses\nlock_from_reset/mode=1/phase=0.5  slow pull-in at this phase\n")
    misses = logic_bench.read_misses(misses_file)
    unlisted, listed, _, _ = logic_bench.count_failures(cases, misses)
    assert unlisted == ["reference_loss/state:trim_gain"]
    assert listed == ["lock_from_reset/mode:1/phase:0.5"]
    assert logic_bench.report(cases, misses) == 1
    out = capsys.readouterr().out
    assert "listed misses that failed: 1" in out
    assert "=" not in out


def test_miss_named_as_printed(tmp_path):
    cases = logic_bench.parse_results(RESULTS)
    misses_file = tmp_path / "misses.txt"
    misses_file.write_text("lock_from_reset/mode:1/phase:0.5  slow pull-in\n"
                           "reference_loss/state=trim_gain  stuck in trim\n")
    misses = logic_bench.read_misses(misses_file)
    assert logic_bench.count_failures(cases, misses)[0] == []


def test_unlisted_failures_counted():
    cases = logic_bench.parse_results(RESULTS)
    assert logic_bench.report(cases, {}) == 2
    assert logic_bench.report(cases, {"reserved_registers": "passes anyway"}) == 2


def test_stale_and_passing_entries_reported():
    cases = logic_bench.parse_results(RESULTS)
    misses = {"reserved_registers": "x", "no_such_case": "y"}
    _, _, passing, stale = logic_bench.count_failures(cases, misses)
    assert "reference_loss/state:trim_gain" in logic_bench.count_failures(cases, misses)[0]
    assert passing == ["reserved_registers"]
    assert stale == ["no_such_case"]


def test_miss_without_reason(tmp_path):
    misses_file = tmp_path / "misses.txt"
    misses_file.write_text("reserved_registers\n")
    with pytest.raises(logic_bench.BenchError, match="no reason"):
        logic_bench.read_misses(misses_file)
    with pytest.raises(logic_bench.BenchError, match="no listed-miss file"):
        logic_bench.read_misses(tmp_path / "absent.txt")


def test_reset_line():
    assert logic_bench.parse_reset("cycle 12\nreset_unknowns = 3\n") == 3
    assert logic_bench.parse_reset("reset_unknowns = 0") == 0
    for text in ("", "reset_unknowns = x", "reset_unknowns = 1\nreset_unknowns = 0\n", "reset_unknowns = -1"):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.parse_reset(text)


def test_summary_count():
    assert logic_bench.summary_count("** TESTS=12 PASS=11 FAIL=1 SKIP=0   1.0 **") == 12
    assert logic_bench.summary_count("simulation ended") is None


def test_bench_fails_without_parameters(tmp_path, capsys):
    code = logic_bench.main(["--workdir", str(tmp_path), "--params", str(tmp_path / "absent.json")])
    assert code != 0
    assert "failures =" not in capsys.readouterr().out


def test_typical_parameters_current():
    sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
    sys.path.insert(0, str(ROOT / "model"))
    import make_params
    from nbc_model.params import parse_parameters

    written = json.loads(make_params.OUTPUT.read_text())
    assert written == json.loads(json.dumps(make_params.parameters()))
    params = parse_parameters(written)
    assert params.edges_hz[0][1] == 4.258e9 and params.edges_hz[31][0] == 1.838e9
    assert params.edges_hz[8] == [2.872e9, 3.481e9]


def test_listing():
    text = ("     0.00ns INFO     cocotb.regression   Listing tests\n"
            "nbc_logic_cases.lock_from_reset/mode=0/phase=0.0\n"
            "nbc_logic_cases.reserved_registers\n"
            "other_module.stray\n")
    assert logic_bench.listed_cases(text) == ["lock_from_reset/mode=0/phase=0.0", "reserved_registers"]
    assert logic_bench.listed_cases("All tests listed. Exiting.") == []
