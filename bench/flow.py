#!/usr/bin/env python3
"""Flow bench: nbc_logic through the stock ORFS flow, then slack and violations from its reports."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
DESIGN = "nbc_logic"
PLATFORM = "ihp-sg13g2"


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


# the run

def run_flow(work):
    env = dict(os.environ, WORK_HOME=str(work))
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
    return {
        "setup": setup, "hold": hold, "routing": routing, "antenna": antenna,
        "electrical": electrical, "area": area, "utilisation": utilisation, "cells": cells,
        "power": power,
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
            run_flow(work)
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
    print(f"power {found['power']['slow'] * 1e3:.3f} mW at slow, {found['power']['fast'] * 1e3:.3f} mW at fast")
    print(f"CPU {cpu:.1f} s, wall {time.monotonic() - start_wall:.1f} s")
    print(f"setup_slack_ns = {found['setup']:.3f}")
    print(f"hold_slack_ns = {found['hold']:.3f}")
    print(f"violations = {found['routing'] + found['antenna'] + sum(electrical.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
