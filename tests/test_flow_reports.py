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


# switching activity

# clk of the logic: 4 transitions, 10 ns high in 40 ns; state[1] 2 and 10 ns; state[0] 1 and 20 ns;
# u_pi.gear 1 and 30 ns; the testbench's own clock and a named block's variable are left out
WAVEFORM = """$date
	test waveform
$end
$timescale
	1ns
$end
$scope module nbc_logic_tb $end
$var reg 1 ! clk $end
$scope module dut $end
$var wire 1 " clk $end
$var reg 2 # state [1:0] $end
$var parameter 32 & PRESET_BAND $end
$scope module u_pi $end
$var reg 1 $ gear $end
$upscope $end
$scope begin step $end
$var reg 1 % go_search $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
b10000 &
$end
#0
$dumpvars
0!
0"
b0 #
0$
x%
$end
#5
1!
1"
#10
0!
0"
b10 #
1$
#15
1!
1"
#20
0!
0"
b1 #
1%
#40
0"
"""


@pytest.fixture
def waveform(tmp_path):
    path = tmp_path / "activity.vcd"
    path.write_text(WAVEFORM)
    return path


def test_activity_of_a_known_waveform(waveform):
    found, span = flow.vcd_activity(waveform)
    assert span == pytest.approx(40e-9)
    assert set(found) == {"clk", "state[1]", "state[0]", "u_pi.gear"}
    assert found["clk"] == [4, pytest.approx(10e-9)]
    assert found["state[1]"] == [2, pytest.approx(10e-9)]
    assert found["state[0]"] == [1, pytest.approx(20e-9)]
    assert found["u_pi.gear"] == [1, pytest.approx(30e-9)]
    table = flow.activity_table([(found, span)])
    assert table["clk"] == (pytest.approx(1.0), pytest.approx(0.25))
    assert table["state[0]"] == (pytest.approx(0.25), pytest.approx(0.5))
    assert table["u_pi.gear"] == (pytest.approx(0.25), pytest.approx(0.75))


def test_activity_of_two_runs_in_either_order():
    busy = ({"a": [4, 10e-9]}, 40e-9)
    idle = ({"a": [0, 60e-9]}, 60e-9)
    for runs in ([busy, idle], [idle, busy]):
        assert flow.activity_table(runs)["a"] == (pytest.approx(0.4), pytest.approx(0.7))


@pytest.mark.parametrize("change", [
    ("$timescale\n\t1ns\n$end\n", ""),
    ("#5\n1!\n1\"\n", "#5\n1!\n1*\n"),
    ("$scope module dut $end", "$scope module other $end"),
    ("b10 #\n", "b10\n"),
    ("$enddefinitions $end\n", ""),
])
def test_bad_activity_file_fails(tmp_path, change):
    text = WAVEFORM
    assert change[0] in text
    (tmp_path / "bad.vcd").write_text(text.replace(change[0], change[1]))
    with pytest.raises(flow.ReportError):
        flow.vcd_activity(tmp_path / "bad.vcd")


def test_activity_file_without_time_fails(tmp_path):
    text = WAVEFORM
    (tmp_path / "short.vcd").write_text(text[:text.index("#5")])
    with pytest.raises(flow.ReportError):
        flow.vcd_activity(tmp_path / "short.vcd")


def test_missing_activity_file_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.vcd_activity(tmp_path / "none.vcd")
    with pytest.raises(flow.ReportError):
        flow.activity_table([])


POWER_TABLE = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             4.34e-03   1.35e-04   1.95e-06   4.48e-03  19.6%
----------------------------------------------------------------
Total                  1.27e-02   1.01e-02   1.08e-05   {total}  100.0%
"""


def power_report(tmp_path, registers="803 of 809", ports="71 of 71", corners=("slow", "fast")):
    text = f"activity table x\nregisters annotated {registers}\ninput ports annotated {ports}\n"
    for corner, total in zip(corners, ("2.28e-02", "3.49e-02")):
        text += f"Corner: {corner}\n" + POWER_TABLE.format(total=total)
    path = tmp_path / "6_power_activity.rpt"
    path.write_text(text)
    return path


def test_activity_power_at_both_corners(tmp_path):
    counts, power = flow.activity_power(power_report(tmp_path))
    assert counts == {"registers": (803, 809), "input ports": (71, 71)}
    assert power == {"slow": pytest.approx(22.8e-3), "fast": pytest.approx(34.9e-3)}
    flow.check_annotation(counts)


@pytest.mark.parametrize("settings", [
    {"corners": ("slow",)},
    {"corners": ("fast", "typical")},
    {"registers": "many of 809"},
])
def test_bad_activity_power_report_fails(tmp_path, settings):
    with pytest.raises(flow.ReportError):
        flow.activity_power(power_report(tmp_path, **settings))


@pytest.mark.parametrize("registers, ports", [((800, 809), (71, 71)), ((809, 809), (70, 71)),
                                              ((0, 0), (71, 71)), ((810, 809), (71, 71))])
def test_poor_annotation_fails(registers, ports):
    with pytest.raises(flow.ReportError):
        flow.check_annotation({"registers": registers, "input ports": ports})


def test_activity_table_of_the_logic(tmp_path):
    # the reference clock changes twice a period with a duty of one half, and the TDC word's
    # sign register follows the loop's phase
    table = dict((line.split()[0], tuple(float(value) for value in line.split()[1:]))
                 for line in flow.write_activity(tmp_path).read_text().splitlines())
    assert table["clk"] == (pytest.approx(2.0, rel=1e-3), pytest.approx(0.5, abs=1e-3))
    assert "u_sequencer.state[3]" in table and "u_pi.integrator[28]" in table
    assert 0 < table["sign_held"][0] < 1
    assert all(0 <= activity and 0 <= duty <= 1 for activity, duty in table.values())
