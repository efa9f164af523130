"""nbc_logic in Icarus: reset, agreement with the cycle model, and the loop closed around a phase model."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_logic_reference import LogicModel

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "runs" / "logic" / "tb"
TESTBENCH = ROOT / "tests" / "tb" / "nbc_logic_tb.sv"
TRACE_COLUMNS = ("cycle", "phase", "fine", "dither", "boost", "count", "sign")


def compile_testbench(name="tb", **params):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    WORK.mkdir(parents=True, exist_ok=True)
    output = WORK / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "nbc_logic_tb", "-o", str(output)]
    for key, value in params.items():
        command += ["-P", f"nbc_logic_tb.{key}={value}"]
    command += [str(TESTBENCH)] + [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0 and output.is_file(), result.stdout + result.stderr
    return output


@pytest.fixture(scope="module")
def testbench():
    return compile_testbench()


def parse_summary(text):
    """The 'name = integer' lines the testbench prints at its end."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    for key in ("unknown_checks", "reset_unknowns", "cycles"):
        if key not in found:
            raise ValueError(f"testbench summary has no {key}")
    return found


def parse_trace(text, cycles):
    rows = []
    for number, line in enumerate(text.splitlines()):
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise ValueError(f"trace line {number + 1} has {len(fields)} fields: {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"trace line {number + 1} is not numeric: {line!r}") from None
    if len(rows) != cycles:
        raise ValueError(f"trace has {len(rows)} rows, expected {cycles}")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def run(vvp, name, cycles=1500, read_trace=True, **plusargs):
    trace = WORK / f"{name}.trace"
    command = ["vvp", "-n", str(vvp), f"+trace={trace}", f"+cycles={cycles}"]
    command += [f"+{key}" if value is True else f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, capture_output=True, text=True, cwd=WORK)
    assert result.returncode == 0, result.stdout + result.stderr
    summary = parse_summary(result.stdout)
    assert summary["cycles"] == cycles
    return summary, parse_trace(trace.read_text(), cycles) if read_trace else None


def settle_cycle(phase, window=1.0):
    """First cycle from which |phase| stays below window steps."""
    outside = np.nonzero(np.abs(phase) >= window)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


# reset

def test_no_unknown_output_from_reset_on(testbench):
    summary, _ = run(testbench, "reset", cycles=200)
    assert summary["unknown_checks"] >= 200
    assert summary["reset_unknowns"] == 0


def test_unknown_count_sees_a_missing_reset(testbench):
    summary, _ = run(testbench, "no_reset", cycles=50, read_trace=False, no_reset=True)
    assert summary["reset_unknowns"] > 40


# RTL against the cycle model

@pytest.mark.parametrize("case", [dict(phase=7.8, jitter=0.7, seed=3),
                                  dict(phase=-70, code_lock=100, gain=0.25)])
def test_rtl_follows_cycle_model(testbench, case):
    _, trace = run(testbench, "model_" + str(case["phase"]), cycles=600, **case)
    model = LogicModel()
    assert trace["fine"][0] == model.fine
    for k in range(len(trace["fine"]) - 1):
        model.step(int(trace["count"][k]), int(trace["sign"][k]))
        assert bool(trace["boost"][k]) == model.boost, f"boost at cycle {k}"
        assert trace["fine"][k + 1] == model.fine, f"fine at cycle {k + 1}"
        assert trace["dither"][k + 1] == model.dither, f"dither at cycle {k + 1}"
    assert trace["boost"].any() == (abs(case["phase"]) > 48)


# closed loop

LOOP_CASES = {
    "typical": (dict(phase=7.8, code_lock=131.3), 300),
    "jitter": (dict(phase=7.8, code_lock=131.3, jitter=0.5, seed=7), 300),
    "saturated": (dict(phase=60, code_lock=140), 400),
    "fast_tdc": (dict(phase=-30, code_lock=110, gain=0.3), 400),
    "slow_gain": (dict(phase=-30, code_lock=110, gain=0.1), 700),
}


@pytest.mark.parametrize("name", LOOP_CASES)
def test_loop_settles(testbench, name):
    case, limit = LOOP_CASES[name]
    _, trace = run(testbench, "loop_" + name, **case)
    settled = settle_cycle(trace["phase"])
    assert settled <= limit, f"{name}: settled after {settled} cycles"
    tail = trace["phase"][-500:]
    assert np.sqrt(np.mean(tail ** 2)) < 0.3
    assert trace["fine"][-512:].mean() == pytest.approx(case["code_lock"], abs=0.05)
    assert not trace["boost"][-500:].any()
    if abs(case["phase"]) > 48:
        assert trace["boost"][:5].all()


# parsers

def test_parsers_refuse_garbled_output():
    with pytest.raises(ValueError):
        parse_summary("unknown_checks = 10\ncycles = 3\n")
    with pytest.raises(ValueError):
        parse_trace("0 1.0 128 0 0 1 1\n1 1.0 x 0 0 1 1\n", 2)
    with pytest.raises(ValueError):
        parse_trace("0 1.0 128 0 0 1\n", 1)
    with pytest.raises(ValueError):
        parse_trace("0 1.0 128 0 0 1 1\n", 2)
    assert settle_cycle(np.array([3.0, 1.5, 0.2, -1.2, 0.5, 0.1])) == 4
