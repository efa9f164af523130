#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the model in Icarus, then the reset test."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
COCOTB_DIR = ROOT / "tests" / "cocotb"
TEST_MODULE = "nbc_logic_cases"
TOPLEVEL = "nbc_model_top"
MODEL = ROOT / "model"
MODEL_TOP = MODEL / "nbc_model" / "hdl" / "nbc_model_top.sv"
RESET_TB = ROOT / "tests" / "tb" / "nbc_logic_reset_tb.sv"
PARAMS = ROOT / "tests" / "cases" / "logic_typical.json"
MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
SEED = 1


class BenchError(RuntimeError):
    pass


# results of the cocotb run

def parse_results(path):
    """Cases of a cocotb xUnit file as (name, passed, message), in run order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is not readable xUnit: {error}") from error

    cases = []
    seen = set()
    for testcase in tree.getroot().iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"a test case in {path} has no name")
        if name in seen:
            raise BenchError(f"test case {name} appears twice in {path}")
        seen.add(name)
        message = ""
        passed = True
        for tag in ("failure", "error", "skipped"):
            element = testcase.find(tag)
            if element is not None:
                passed = False
                text = element.get("message") or element.text or ""
                message = f"{tag}: {text.strip().splitlines()[0] if text.strip() else 'no message'}"
                break
        cases.append((name, passed, message))
    if not cases:
        raise BenchError(f"no test case ran ({path})")
    return cases


def display_name(name):
    """Case name as the log prints it. Only the two figures may hold an equals sign, so the
    parameters of a case are written name:value."""
    return name.replace("=", ":")


def plain(text):
    return text.replace("==", " is ").replace("=", ":")


def read_misses(path):
    """Listed misses as {case name as printed: reason}; every entry needs a reason."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no listed-miss file {path}")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise BenchError(f"{path}:{number}: listed miss {parts[0]} has no reason")
        name = display_name(parts[0])
        if name in misses:
            raise BenchError(f"{path}:{number}: {parts[0]} is listed twice")
        misses[name] = parts[1].strip()
    return misses


def count_failures(cases, misses):
    """Unlisted failures, listed failures, listed cases that passed and listed names that never ran."""
    cases = [(display_name(name), passed, message) for name, passed, message in cases]
    failed = [name for name, passed, _ in cases if not passed]
    unlisted = [name for name in failed if name not in misses]
    listed = [name for name in failed if name in misses]
    names = {name for name, _, _ in cases}
    listed_passing = [name for name, passed, _ in cases if passed and name in misses]
    stale = sorted(set(misses) - names)
    return unlisted, listed, listed_passing, stale


def parse_reset(text):
    """reset_unknowns from the reset test's output; exactly one such line."""
    values = re.findall(r"^\s*reset_unknowns\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one reset_unknowns line in the reset test's output, found {len(values)}")
    try:
        value = int(values[0])
    except ValueError as error:
        raise BenchError(f"reset_unknowns is not an integer: {values[0]!r}") from error
    if value < 0:
        raise BenchError(f"reset_unknowns is negative: {value}")
    return value


def summary_count(log_text):
    """Test total from cocotb's closing summary, or None when it never printed one."""
    match = re.search(r"TESTS=(\d+) PASS=(\d+) FAIL=(\d+) SKIP=(\d+)", log_text)
    return int(match.group(1)) if match else None


# simulations

def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    return result.returncode, Path(log).read_text(errors="replace")


def rtl_sources(rtl=RTL):
    files = sorted(path for path in Path(rtl).glob("*.sv") if not path.name.endswith("_cosim.sv"))
    if not any(path.name == "nbc_logic.sv" for path in files):
        raise BenchError(f"no nbc_logic.sv in {rtl}")
    return files


def cocotb_environment(workdir, params):
    try:
        import cocotb_tools.config as cocotb_config
        from find_libpython import find_libpython
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    libpython = find_libpython()
    if libpython is None:
        raise BenchError("libpython was not found for cocotb")

    env = dict(os.environ)
    paths = [str(COCOTB_DIR), str(MODEL)] + [p for p in sys.path if p]
    env.update({
        "PYTHONPATH": os.pathsep.join(paths),
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, cocotb_config.pygpi_entry_point()]),
        "COCOTB_TEST_MODULES": TEST_MODULE,
        "COCOTB_TOPLEVEL": TOPLEVEL,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RANDOM_SEED": str(SEED),
        "COCOTB_ANSI_OUTPUT": "0",
        "COCOTB_TRUST_INERTIAL_WRITES": "1",
        "NBC_LOGIC_PARAMS": str(params),
        "NBC_LOGIC_WORKDIR": str(workdir),
    })
    for key in ("COCOTB_TEST_FILTER", "COCOTB_LIST_TESTS", "COCOTB_RESULTS_FILE"):
        env.pop(key, None)
    return env, cocotb_config.lib_entry("vpi", "icarus")


def listed_cases(text):
    """Case names from cocotb's test listing, in run order."""
    prefix = TEST_MODULE + "."
    return [line.strip()[len(prefix):] for line in text.splitlines() if line.strip().startswith(prefix)]


def run_cases(workdir, params, case_filter, rtl=RTL):
    iverilog = need_tool("iverilog")
    vvp = need_tool("vvp")
    if not (COCOTB_DIR / f"{TEST_MODULE}.py").is_file():
        raise BenchError(f"no cocotb test module {COCOTB_DIR / TEST_MODULE}.py")
    if not MODEL_TOP.is_file():
        raise BenchError(f"no model top {MODEL_TOP}")

    workdir.mkdir(parents=True, exist_ok=True)
    commands = workdir / "cocotb_cmds.f"
    commands.write_text("+timescale+1ns/1fs\n")
    image = workdir / "nbc_logic_cocotb.vvp"
    image.unlink(missing_ok=True)
    code, text = run([iverilog, "-g2012", "-s", TOPLEVEL, "-o", str(image), "-f", str(commands)]
                     + [str(path) for path in rtl_sources(rtl)] + [str(MODEL_TOP)], workdir / "cocotb_build.log")
    if code != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the RTL ({code}):\n{text}")
    (workdir / "case_figures.jsonl").unlink(missing_ok=True)
    env, vpi = cocotb_environment(workdir, params)

    # The cases in run order. cocotb lists them and leaves the simulator running, and the model's
    # clocks never stop, so the listing image has a second top that finishes at 1 ns.
    stop = workdir / "list_stop.sv"
    stop.write_text("module nbc_logic_bench_stop;\n    initial #1 $finish;\nendmodule\n")
    lister = workdir / "nbc_logic_list.vvp"
    lister.unlink(missing_ok=True)
    code, text = run([iverilog, "-g2012", "-s", TOPLEVEL, "-s", "nbc_logic_bench_stop", "-o", str(lister),
                      "-f", str(commands)] + [str(path) for path in rtl_sources(rtl)] + [str(MODEL_TOP), str(stop)],
                     workdir / "list_build.log")
    if code != 0 or not lister.is_file():
        raise BenchError(f"iverilog failed on the listing image ({code}):\n{text}")
    env["COCOTB_LIST_TESTS"] = "1"
    code, text = run([vvp, "-m", vpi, str(lister), "-none"], workdir / "list.log", env=env, cwd=workdir)
    names = listed_cases(text)
    if case_filter:
        names = [name for name in names if re.search(case_filter, display_name(name))]
    if code != 0 or not names:
        raise BenchError(f"no case to run (listing ended with code {code}), see {workdir / 'list.log'}")
    del env["COCOTB_LIST_TESTS"]

    # One simulation for each case function, so that a crash or a hang stays in its group and the
    # import and start-up of cocotb are paid a dozen times rather than for every case. Every case
    # starts from a reset with a new model.
    groups = {}
    for name in names:
        groups.setdefault(name.split("/")[0], []).append(name)
    cases = []
    for function, members in groups.items():
        results = workdir / f"{function}.xml"
        log = workdir / f"{function}.log"
        results.unlink(missing_ok=True)
        env["COCOTB_TEST_FILTER"] = "^(" + "|".join(re.escape(f"{TEST_MODULE}.{name}") for name in members) + ")$"
        env["COCOTB_RESULTS_FILE"] = str(results)
        code, text = run([vvp, "-m", vpi, str(image), "-none"], log, env=env, cwd=workdir)
        if code != 0:
            raise BenchError(f"the simulation of {function} ended with code {code}, see {log}")
        found = parse_results(results)
        if [case[0] for case in found] != members or summary_count(text) != len(members):
            raise BenchError(f"the simulation of {function} did not report exactly its {len(members)} cases, see {log}")
        cases += found
    return cases


def run_reset(workdir, rtl=RTL):
    iverilog = need_tool("iverilog")
    vvp = need_tool("vvp")
    if not RESET_TB.is_file():
        raise BenchError(f"no reset test {RESET_TB}")
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "nbc_logic_reset_tb.vvp"
    image.unlink(missing_ok=True)
    code, text = run([iverilog, "-g2012", "-o", str(image), str(RESET_TB)]
                     + [str(path) for path in rtl_sources(rtl)], workdir / "reset_build.log")
    if code != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the reset test ({code}):\n{text}")
    code, text = run([vvp, str(image), "-none"], workdir / "reset.log", cwd=workdir)
    if code != 0:
        raise BenchError(f"the reset test ended with code {code}, see {workdir / 'reset.log'}")
    return parse_reset(text)


# report

def report(cases, misses):
    unlisted, listed, listed_passing, stale = count_failures(cases, misses)
    cases = [(display_name(name), passed, plain(message)) for name, passed, message in cases]
    width = max(len(name) for name, _, _ in cases)
    print(f"{len(cases)} cases")
    for name, passed, message in cases:
        if passed:
            state = "pass" if name not in misses else "pass (listed as a miss)"
            print(f"  {name:<{width}}  {state}")
        elif name in misses:
            print(f"  {name:<{width}}  listed miss: {plain(misses[name])}")
            print(f"  {'':<{width}}    {message}")
        else:
            print(f"  {name:<{width}}  FAIL  {message}")
    print(f"listed misses that failed: {len(listed)}")
    for name in listed_passing:
        print(f"note: {name} passes and can leave the listed-miss file")
    for name in stale:
        print(f"note: listed miss {name} is not a case of this run")
    return len(unlisted)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "runs" / "logicbench" / "bench"))
    parser.add_argument("--params", default=str(PARAMS), help="model parameter file (JSON)")
    parser.add_argument("--misses", default=str(MISSES), help="listed-miss file")
    parser.add_argument("--cases", default="", help="regular expression of the case names to run, as printed (name:value)")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the logic's SystemVerilog")
    args = parser.parse_args(argv)

    workdir = Path(args.workdir).resolve()
    start_wall = time.monotonic()
    try:
        params = Path(args.params).resolve()
        if not params.is_file():
            raise BenchError(f"no parameter file {params}")
        misses = read_misses(args.misses)
        cases = run_cases(workdir / "cocotb", params, args.cases, args.rtl)
        failures = report(cases, misses)
        unknowns = run_reset(workdir / "reset", args.rtl)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    cpu = sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_CHILDREN),
                                                             resource.getrusage(resource.RUSAGE_SELF)))
    print(f"CPU {cpu:.1f} s, wall {time.monotonic() - start_wall:.1f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
