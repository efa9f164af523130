#!/usr/bin/env python3
"""Flow bench: nbc_logic through the stock ORFS flow, then slack and violations from its reports."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = "nbc_logic"
PLATFORM = "ihp-sg13g2"
TB = ROOT / "tests" / "tb"
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

# Normal operation for the activity: lock from reset and tracking in each mode, 40 us each
ACTIVITY_RUNS = (("n28", ("+mode=0", "+run_us=40")), ("n32", ("+mode=1", "+run_us=40")))
ACTIVITY_SCOPE = ("nbc_logic_tb", "dut")
REFERENCE_PERIOD = 10e-9
# Only these many registers may go without activity from the simulation: synthesis recodes a
# state register or two, whose bits then have no RTL name.
UNNAMED_REGISTERS = 8


class ReportError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


# timing

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)


def worst_slack(path, check, corner):
    """Least slack in ns of an OpenSTA report_checks file, every path of the given check
    ("max" or "min") at the given corner. A path without its slack line, a path of another
    check or corner, a slack whose sign disagrees with MET or VIOLATED, or no path fails."""
    text = read_report(path)
    if re.search(r"^No paths found\.", text, re.MULTILINE):
        raise ReportError(f"{path} has no paths")
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise ReportError(f"{path} has no Startpoint line")

    slacks = []
    for block in blocks:
        start = block.splitlines()[0]
        kind = re.search(r"^Path Type: (\S+)", block, re.MULTILINE)
        if kind is None or kind.group(1) != check:
            raise ReportError(f"{path}: path at '{start}' is not a {check} path")
        found = re.search(r"^Corner: (\S+)", block, re.MULTILINE)
        if found is None or found.group(1) != corner:
            raise ReportError(f"{path}: path at '{start}' is not at corner {corner}")
        lines = SLACK.findall(block)
        if len(lines) != 1:
            raise ReportError(f"{path}: path at '{start}' has {len(lines)} slack lines")
        value, verdict = float(lines[0][0]), lines[0][1]
        if (verdict == "MET") != (value >= 0):
            raise ReportError(f"{path}: slack {value} marked {verdict}")
        slacks.append(value)
    return min(slacks)


# violations

def route_violations(log_path, drc_path):
    """Violations left by the detailed router: the last count in its log, which must agree with
    the entries of its DRC report (empty when the count is 0)."""
    text = read_report(log_path)
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError(f"{log_path} has no violation count of the detailed router")
    if "Design has unrouted nets" in text:
        raise ReportError(f"{log_path}: the design has unrouted nets")
    count = int(counts[-1])
    drc_path = Path(drc_path)
    if not drc_path.is_file():
        raise ReportError(f"no report {drc_path}")
    listed = len(re.findall(r"^\s*violation type:", drc_path.read_text(errors="replace"),
                            re.MULTILINE | re.IGNORECASE))
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, the router's log {count}")
    return count


def antenna_violations(log_path, report_path):
    """Nets that break the antenna rule, from the last check_antennas of the detailed-route step,
    whose report file must exist."""
    if not Path(report_path).is_file():
        raise ReportError(f"no report {report_path}")
    text = read_report(log_path)
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        raise ReportError(f"{log_path} gives no count of antenna net violations")
    return int(found[-1])


def electrical_violations(path):
    """Slew, capacitance and fanout violations of the final report, as a dict."""
    text = read_report(path)
    counts = {}
    for key, label in (("slew", "max slew"), ("fanout", "max fanout"), ("capacitance", "max cap")):
        found = re.findall(rf"^{label} violation count (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path} does not give one {label} violation count")
        counts[key] = int(found[0])
    return counts


# area, cells and power for the datasheet

def design_area(path):
    text = read_report(path)
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization", text, re.MULTILINE)
    if not found:
        raise ReportError(f"{path} has no design area")
    return float(found[-1][0]), float(found[-1][1])


def cell_count(path):
    """Placed cells of the final cell type report, less the fill."""
    text = read_report(path)
    tables = re.findall(r"^Cell type report:[^\n]*\n((?:[ \t]+\S[^\n]*\n)+)", text, re.MULTILINE)
    if not tables:
        raise ReportError(f"{path} has no cell type report")
    rows = dict((name.strip(), int(count)) for name, count in
                re.findall(r"^\s+(\S[^\d\n]*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*$", tables[-1], re.MULTILINE))
    if "Total" not in rows:
        raise ReportError(f"{path}: the cell type report has no total")
    return rows["Total"] - rows.get("Fill cell", 0)


def total_power(path, corner):
    """Total power in W at a corner from the final report's report_power."""
    text = read_report(path)
    section = re.search(rf"^Corner: {corner}\s*\nGroup\s+Internal[^\n]*\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)",
                        text, re.MULTILINE)
    if section is None:
        raise ReportError(f"{path} has no power at corner {corner}")
    return float(section.group(1))


# switching activity from a simulation of the RTL

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
HEADER = re.compile(r"\$(scope|upscope|var|timescale)\b(.*?)\$end", re.DOTALL)


def vcd_activity(path, scope=ACTIVITY_SCOPE):
    """Transitions and time at 1 of every bit below the scope of a VCD file, as
    {name: [transitions, high time in s]}, and the span in s. A name below the scope joins its
    module instances with dots, as the flow's flat netlist does (u_pi.integrator[3]); variables of
    named blocks and tasks are left out. Only 0 to 1 and 1 to 0 count as transitions. No
    timescale, no variable under the scope, an undeclared id or no time past the first fails.
    Values given before the first time stand at time 0."""
    path = Path(path)
    text = read_report(path)
    head, found, body = text.partition("$enddefinitions")
    if not found:
        raise ReportError(f"{path} has no $enddefinitions")
    unit = None
    stack = []
    bits = {}
    declared = set()
    for match in HEADER.finditer(head):
        keyword, fields = match.group(1), match.group(2).split()
        if keyword == "timescale":
            number = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", "".join(fields))
            if number is None:
                raise ReportError(f"{path}: timescale {' '.join(fields)} not understood")
            unit = int(number.group(1)) * UNITS[number.group(2)]
        elif keyword == "scope":
            stack.append((fields[0], fields[1]))
        elif keyword == "upscope":
            if not stack:
                raise ReportError(f"{path}: $upscope without a scope")
            stack.pop()
        elif keyword == "var":
            if len(fields) < 4:
                raise ReportError(f"{path}: variable '{' '.join(fields)}' not understood")
            declared.add(fields[2])
            if fields[0] not in ("wire", "reg", "logic"):
                continue
            names = [name for _, name in stack]
            inner = stack[len(scope):]
            if tuple(names[:len(scope)]) != tuple(scope) or any(kind != "module" for kind, _ in inner):
                continue
            width, ident, name = int(fields[1]), fields[2], ".".join([n for _, n in inner] + [fields[3]])
            select = "".join(fields[4:])
            if width == 1:
                names = [name + select]
            else:
                bounds = re.fullmatch(r"\[(\d+):(\d+)\]", select)
                if bounds is None:
                    raise ReportError(f"{path}: {name} has {width} bits and no range")
                left, right = int(bounds.group(1)), int(bounds.group(2))
                step = -1 if left >= right else 1
                names = [f"{name}[{bit}]" for bit in range(left, right + step, step)]
                if len(names) != width:
                    raise ReportError(f"{path}: {name} range {select} is not {width} bits")
            bits.setdefault(ident, []).append(names)
    if unit is None:
        raise ReportError(f"{path} has no timescale")
    if not bits:
        raise ReportError(f"{path} has no signal under {'.'.join(scope)}")

    value, since, counts = {}, {}, {}
    first = now = None
    for line in body.split("\n"):
        line = line.strip()
        if not line or line.startswith("$") or line[0] in "rR":
            continue
        if line[0] == "#":
            now = int(line[1:])
            first = now if first is None else first
            continue
        if line[0] in "bB":
            parts = line[1:].split()
            if len(parts) != 2:
                raise ReportError(f"{path}: value change '{line}' not understood")
            word, ident = parts
        else:
            word, ident = line[0], line[1:]
        if ident not in declared:
            raise ReportError(f"{path}: value change of undeclared id {ident}")
        if now is None:
            first = now = 0
        for names in bits.get(ident, ()):
            padded = word.rjust(len(names), word[0] if word[0] in "xXzZ" else "0")[-len(names):]
            for name, bit in zip(names, padded.lower()):
                old = value.get(name)
                entry = counts.setdefault(name, [0, 0])
                if old == "1":
                    entry[1] += now - since[name]
                if old in ("0", "1") and bit in ("0", "1") and bit != old:
                    entry[0] += 1
                value[name], since[name] = bit, now
    if first is None or now == first:
        raise ReportError(f"{path} spans no time")
    for name, bit in value.items():
        if bit == "1":
            counts[name][1] += now - since[name]
    return {name: [transitions, high * unit] for name, (transitions, high) in counts.items()}, (now - first) * unit


def activity_table(runs, period=REFERENCE_PERIOD):
    """Transitions per reference period and the fraction of time at 1 of each bit over several
    simulations together, from (activity, span) pairs of vcd_activity."""
    total = sum(span for _, span in runs)
    if not runs or total <= 0:
        raise ReportError("no simulated time for the activity")
    merged = {}
    for found, _ in runs:
        for name, (transitions, high) in found.items():
            entry = merged.setdefault(name, [0, 0.0])
            entry[0] += transitions
            entry[1] += high
    return {name: (transitions * period / total, high / total) for name, (transitions, high) in merged.items()}


def write_activity(work):
    """Simulates the logic closed around the event-driven loop model in each mode, and writes
    the activity table that the flow's final report reads (name, transitions per reference
    period, duty)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on PATH")
    folder = work / "activity"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "nbc_logic_tb.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "nbc_logic_tb", "-s", "nbc_logic_dump", "-o", str(image),
               str(TB / "nbc_logic_tb.sv"), str(TB / "nbc_logic_dump.sv")]
    command += [str(path) for path in logic.synthesis_sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise ReportError(f"iverilog failed on the activity testbench:\n{result.stdout}{result.stderr}")
    runs = []
    for name, plusargs in ACTIVITY_RUNS:
        vcd = folder / f"{name}.vcd"
        vcd.unlink(missing_ok=True)
        result = subprocess.run(["vvp", "-n", str(image), *plusargs, f"+vcd={vcd}", f"+trace={name}.trace"],
                                capture_output=True, text=True, cwd=folder)
        if result.returncode != 0:
            raise ReportError(f"the activity simulation {name} ended with code {result.returncode}")
        if not re.search(r"^lock = 1$", result.stdout, re.MULTILINE):
            raise ReportError(f"the activity simulation {name} did not end in lock")
        runs.append(vcd_activity(vcd))
    table = activity_table(runs)
    path = folder / "nbc_logic.activity"
    path.write_text("".join(f"{name} {activity:.6g} {duty:.6g}\n" for name, (activity, duty) in sorted(table.items())))
    return path


def activity_power(path):
    """Registers and input ports that the final report annotated from the activity table, with
    the activity-based power in W at each corner."""
    text = read_report(path)
    counts = {}
    for kind in ("registers", "input ports"):
        found = re.findall(rf"^{kind} annotated (\d+) of (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{path} does not give one count of annotated {kind}")
        counts[kind] = tuple(int(value) for value in found[0])
    power = {corner: total_power(path, corner) for corner in ("slow", "fast")}
    return counts, power


def check_annotation(counts):
    """Every data input and all but a few registers must have their activity from the table."""
    registers, total = counts["registers"]
    if total == 0 or registers > total or total - registers > UNNAMED_REGISTERS:
        raise ReportError(f"the activity table named {registers} of {total} registers")
    ports, inputs = counts["input ports"]
    if inputs == 0 or ports != inputs:
        raise ReportError(f"the activity table named {ports} of {inputs} data inputs")


# the run

def run_flow(work, activity):
    env = dict(os.environ, WORK_HOME=str(work), NBC_ACTIVITY=str(activity))
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        code = subprocess.run([str(RUN), "finish"], stdout=handle, stderr=subprocess.STDOUT,
                              env=env, cwd=ROOT).returncode
    if code != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise ReportError(f"the flow ended with code {code}, see {log}:\n{tail}")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    setup = worst_slack(reports / "6_setup_slow.rpt", "max", "slow")
    hold = worst_slack(reports / "6_hold_fast.rpt", "min", "fast")
    routing = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antenna = antenna_violations(logs / "5_2_route.log", reports / "drt_antennas.log")
    electrical = electrical_violations(reports / "6_finish.rpt")
    area, utilisation = design_area(logs / "6_report.log")
    cells = cell_count(logs / "6_report.log")
    power = {corner: total_power(reports / "6_finish.rpt", corner) for corner in ("slow", "fast")}
    annotated, activity = activity_power(reports / "6_power_activity.rpt")
    check_annotation(annotated)
    return {
        "setup": setup, "hold": hold, "routing": routing, "antenna": antenna,
        "electrical": electrical, "area": area, "utilisation": utilisation, "cells": cells,
        "power": power, "activity": activity, "annotated": annotated,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="the flow's WORK_HOME (default $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    if args.workdir:
        work = Path(args.workdir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    start_wall = time.monotonic()
    try:
        if not args.reports_only:
            run_flow(work, write_activity(work))
        found = figures(work)
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    cpu = sum(usage.ru_utime + usage.ru_stime for usage in (resource.getrusage(resource.RUSAGE_CHILDREN),
                                                             resource.getrusage(resource.RUSAGE_SELF)))
    electrical = found["electrical"]
    print(f"flow in {work}")
    print(f"detailed route {found['routing']}, antenna nets {found['antenna']}, "
          f"slew {electrical['slew']}, capacitance {electrical['capacitance']}, fanout {electrical['fanout']}")
    print(f"area {found['area']:.0f} um2 at {found['utilisation']:.0f}% of the core, {found['cells']} cells")
    print(f"power with the default activity {found['power']['slow'] * 1e3:.3f} mW at slow, "
          f"{found['power']['fast'] * 1e3:.3f} mW at fast")
    registers, ports = found["annotated"]["registers"], found["annotated"]["input ports"]
    print(f"activity from the RTL simulation on {registers[0]} of {registers[1]} registers and "
          f"{ports[0]} of {ports[1]} data inputs")
    print(f"CPU {cpu:.1f} s, wall {time.monotonic() - start_wall:.1f} s")
    print(f"setup_slack_ns = {found['setup']:.3f}")
    print(f"hold_slack_ns = {found['hold']:.3f}")
    print(f"violations = {found['routing'] + found['antenna'] + sum(electrical.values())}")
    print(f"logic_power_slow_mw = {found['activity']['slow'] * 1e3:.3f}")
    print(f"logic_power_fast_mw = {found['activity']['fast'] * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
