# ---------------------------------------------------------------------------
# test_flow_report.py  known answers and bad input for the flow figures
# ---------------------------------------------------------------------------

import pytest

from r2r import flow_report

CORNERS = """\
slow   setup 12.0028
slow   hold  1.0530
fast   setup 14.5844
fast   hold  0.1958
"""

FINISH = """
==========================================================================
finish report_wns
--------------------------------------------------------------------------
wns max 0.00

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 12.00

==========================================================================
finish report_clock_min_period
--------------------------------------------------------------------------
clk period_min = 8.00 fmax = 125.04
"""

DRC = """\
violation type: Short
	srcs: net1 net2
	bbox = ( 10.1, 12.2 ) - ( 10.3, 12.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 net4
	bbox = ( 20.1, 22.2 ) - ( 20.3, 22.4 ) on Layer met2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def lay_out(root, corners=CORNERS, finish=FINISH, drc=DRC, log=ROUTE_LOG, skip=()):
    reports = root / "reports/sky130hd/r2r_ctrl/base"
    logs = root / "logs/sky130hd/r2r_ctrl/base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        reports / "6_corner_slack.rpt": corners,
        reports / "6_finish.rpt": finish,
        reports / "5_route_drc.rpt": drc,
        reports / "drt_antennas.log": "",
        logs / "5_2_route.log": log,
    }
    for path, text in files.items():
        if path.name not in skip:
            path.write_text(text)
    return root


def test_figures_take_setup_at_slow_and_hold_at_fast(tmp_path):
    result = flow_report.figures(lay_out(tmp_path))
    assert result == {"setup_slack_ns": 12.0028, "hold_slack_ns": 0.1958, "violations": 5}


def test_corner_lines_in_any_order(tmp_path):
    reordered = "\n".join(reversed(CORNERS.splitlines())) + "\n"
    assert flow_report.figures(lay_out(tmp_path, corners=reordered))["hold_slack_ns"] == 0.1958


def test_negative_slack_keeps_its_sign(tmp_path):
    corners = CORNERS.replace("fast   hold  0.1958", "fast   hold  -0.0420")
    assert flow_report.figures(lay_out(tmp_path, corners=corners))["hold_slack_ns"] == -0.042


def test_main_prints_the_three_figures(tmp_path, capsys):
    assert flow_report.main([str(lay_out(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 12.0028", "hold_slack_ns = 0.1958", "violations = 5"]


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "6_finish.rpt", "5_route_drc.rpt", "drt_antennas.log", "5_2_route.log"])
def test_missing_report_fails(tmp_path, name, capsys):
    assert flow_report.main([str(lay_out(tmp_path, skip=(name,)))]) == 1
    assert "no report" in capsys.readouterr().err


@pytest.mark.parametrize("changes, message", [
    ({"corners": CORNERS.replace("0.1958", "0.19 ns")}, "not understood"),
    ({"corners": CORNERS.replace("fast   hold  0.1958\n", "")}, "no fast hold"),
    ({"corners": CORNERS + "slow   setup 3.0000\n"}, "twice"),
    ({"finish": FINISH.replace("report_worst_slack", "report_worst")}, "no section"),
    ({"finish": FINISH.replace("worst slack max 12.00", "worst slack max 11.00")}, "disagrees"),
    ({"finish": FINISH.replace("worst slack max 12.00", "worst slack max")}, "not understood"),
    ({"log": ROUTE_LOG.replace("= 2.", "= 3.")}, "lists 2"),
    ({"log": ROUTE_LOG.replace("DRT-0199", "DRT-0000")}, "no final violation count"),
    ({"log": ROUTE_LOG.replace("pin violations", "pins")}, "no antenna check"),
])
def test_garbled_reports_fail(tmp_path, changes, message):
    with pytest.raises(flow_report.FlowReportError, match=message):
        flow_report.figures(lay_out(tmp_path, **changes))
