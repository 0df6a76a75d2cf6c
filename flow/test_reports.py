"""Tests of the flow's report reader"""

import pytest

import reports

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

VIOLATION = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met1
"""


def write_work(path, drc=0, nets=0, pins=0, listed=None):
    """Write the flow's route report and log with the given counts."""
    reports_dir = path / "reports" / reports.STAGE
    logs_dir = path / "logs" / reports.STAGE
    reports_dir.mkdir(parents=True)
    logs_dir.mkdir(parents=True)
    (reports_dir / "5_route_drc.rpt").write_text(VIOLATION * (drc if listed is None else listed))
    (logs_dir / "5_2_route.log").write_text(ROUTE_LOG.format(drc=drc, nets=nets, pins=pins))


def slack_report(setup, hold, check_setup=""):
    """One corner's report with a slack line for each path group."""
    lines = ["== check_setup", check_setup, "== setup"]
    lines += [f"         {value:.3f}   slack ({'MET' if value >= 0 else 'VIOLATED'})"
              for value in setup]
    lines.append("== hold")
    lines += [f"         {value:.3f}   slack ({'MET' if value >= 0 else 'VIOLATED'})"
              for value in hold]
    return "\n".join(lines) + "\n"


def test_counts_every_violation(tmp_path):
    write_work(tmp_path, drc=2, nets=1, pins=3)
    assert reports.violations(tmp_path) == {"drc": 2, "antenna_nets": 1, "antenna_pins": 3}


def test_clean_route(tmp_path):
    write_work(tmp_path)
    assert sum(reports.violations(tmp_path).values()) == 0


def test_report_and_log_disagree(tmp_path):
    write_work(tmp_path, drc=2, listed=1)
    with pytest.raises(reports.ReportError):
        reports.violations(tmp_path)


def test_missing_route_log(tmp_path):
    write_work(tmp_path)
    (tmp_path / "logs" / reports.STAGE / "5_2_route.log").unlink()
    with pytest.raises(reports.ReportError):
        reports.violations(tmp_path)


def test_log_without_antenna_count(tmp_path):
    write_work(tmp_path)
    log = tmp_path / "logs" / reports.STAGE / "5_2_route.log"
    log.write_text(log.read_text().replace("ANT-0001", "ANT-9999"))
    with pytest.raises(reports.ReportError):
        reports.violations(tmp_path)


@pytest.mark.parametrize("setup, hold, worst", [
    ([7415.7, 7413.7], [1853.4, 0.676], 0.676),
    ([0.676, 7413.7], [1853.4, 7415.7], 0.676),
    ([7413.7, -0.25], [0.5], -0.25),
    ([7413.7], [0.5, -1.5], -1.5),
    ([-1.5, 7413.7], [-0.25], -1.5),
])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    path = tmp_path / "slack_slow.rpt"
    path.write_text(slack_report(setup, hold))
    assert reports.worst_slack(path) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    slack_report([7415.7], []),
    slack_report([], [0.2]),
    slack_report([7415.7], [0.2]).replace("== hold\n", ""),
    slack_report([7415.7], [0.2]).replace("0.200", "0.2x0"),
    slack_report([7415.7], [0.2], check_setup="Warning: There is 1 unclocked register/latch pin."),
    "Error: cannot read 6_final.odb\n",
    "",
])
def test_unreadable_slack(tmp_path, text):
    path = tmp_path / "slack_fast.rpt"
    path.write_text(text)
    with pytest.raises(reports.ReportError):
        reports.worst_slack(path)


def test_missing_slack_report(tmp_path):
    write_work(tmp_path)
    assert reports.main(tmp_path) == 1
