"""Flow bench: slack and violation figures read from ORFS reports."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def test_worst_setup_of_two_groups():
    assert flow.worst_slack(CASES / "setup_two_groups.rpt", "max", "slow") == pytest.approx(-0.176)


def test_worst_setup_in_either_order():
    assert flow.worst_slack(CASES / "setup_two_groups_swapped.rpt", "max", "slow") == pytest.approx(-0.176)


def test_worst_hold_at_fast():
    assert flow.worst_slack(CASES / "hold_fast.rpt", "min", "fast") == pytest.approx(0.060)


@pytest.mark.parametrize("name, check, corner", [
    ("hold_at_slow.rpt", "min", "fast"),
    ("setup_two_groups.rpt", "min", "slow"),
    ("setup_no_slack.rpt", "max", "slow"),
    ("setup_sign_garbled.rpt", "max", "slow"),
    ("no_paths.rpt", "max", "slow"),
    ("missing.rpt", "max", "slow"),
])
def test_bad_timing_report_fails(name, check, corner):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(CASES / name, check, corner)


def test_empty_report_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(flow.ReportError):
        flow.worst_slack(tmp_path / "empty.rpt", "max", "slow")


def write_route(tmp_path, counts, listed):
    log = tmp_path / "5_2_route.log"
    log.write_text("".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts))
    entries = "".join("violation type: Short\n\tsrcs: net:_1_ net:_2_\n"
                      "\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n" for _ in range(listed))
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text(entries)
    return log, drc


def test_route_violations_take_the_last_count(tmp_path):
    log, drc = write_route(tmp_path, [512, 40, 3], 3)
    assert flow.route_violations(log, drc) == 3


def test_route_clean_with_empty_drc_report(tmp_path):
    log, drc = write_route(tmp_path, [512, 0], 0)
    assert flow.route_violations(log, drc) == 0


def test_route_count_disagreeing_with_the_report_fails(tmp_path):
    log, drc = write_route(tmp_path, [512, 0], 2)
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, drc)


def test_route_log_without_a_count_fails(tmp_path):
    log, drc = write_route(tmp_path, [], 0)
    log.write_text("detailed_route\n")
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, drc)


def test_electrical_counts(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text("max slew violation count 2\nmax fanout violation count 0\nmax cap violation count 1\n")
    assert flow.electrical_violations(report) == {"slew": 2, "fanout": 0, "capacitance": 1}


def test_electrical_count_missing_fails(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text("max slew violation count 2\nmax cap violation count 1\n")
    with pytest.raises(flow.ReportError):
        flow.electrical_violations(report)


def test_antenna_count_is_the_last_check(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 1 net violations.\n")
    (tmp_path / "drt_antennas.log").write_text("")
    assert flow.antenna_violations(log, tmp_path / "drt_antennas.log") == 1


def test_antenna_without_its_report_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO ANT-0002] Found 0 net violations.\n")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(log, tmp_path / "drt_antennas.log")


POWER = """Corner: fast
Path Type: min
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.26e-02   6.96e-03   1.06e-05   1.96e-02 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.90e-02   1.00e-02   9.00e-06   2.90e-02 100.0%
"""


def test_power_of_each_corner(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(POWER)
    assert flow.total_power(report, "slow") == pytest.approx(19.6e-3)
    assert flow.total_power(report, "fast") == pytest.approx(29.0e-3)


def test_power_of_a_missing_corner_fails(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(POWER.split("Corner: fast\nGroup")[0])
    with pytest.raises(flow.ReportError):
        flow.total_power(report, "fast")


CELLS = """Cell type report:                       Count       Area
  Fill cell                             72977  256414.64
  Antenna cell                              2      10.89
  Sequential cell                         809   39670.04
  Multi-Input combinational cell        11361  114902.32
  Total                                 85149  410997.89
Report metrics stage 6, finish...
"""


def test_cell_count_leaves_out_the_fill(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text(CELLS)
    assert flow.cell_count(log) == 85149 - 72977


def test_cell_count_without_a_total_fails(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text(CELLS.replace("  Total ", "  Summed "))
    with pytest.raises(flow.ReportError):
        flow.cell_count(log)
