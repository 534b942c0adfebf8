import shutil
from pathlib import Path

import pytest

from lodoubler import control_reports
from lodoubler.control_reports import ReportError

# The cases are the logs and reports of one run of make control-bench and make control-flow, except
# three. control_tb_off_by_one.log comes from the planted decode fault, control_reset_unknown.log from
# a scratch copy of the RTL that drives Z on one segment and X on bias_en, and
# control_route_drc_shorts.rpt holds the first three entries of the router's check_drc on the routed
# block after a met1 and a met2 obstruction were added across it.
CASES = Path(__file__).resolve().parent / "cases"


# TESTBENCH LOGS

def test_passing_logs():
    logs = [CASES / "control_tb_pass.log", CASES / "control_reset_pass.log"]
    assert control_reports.bench_figures(logs) == {"failures": 0, "unknown_outputs": 0}


def test_failures_add_over_logs():
    logs = [CASES / "control_tb_off_by_one.log", CASES / "control_tb_off_by_one.log",
            CASES / "control_tb_pass.log", CASES / "control_reset_unknown.log"]
    assert control_reports.bench_figures(logs) == {"failures": 28, "unknown_outputs": 6}


def test_missing_total_kind_fails():
    with pytest.raises(ReportError, match="unknown_outputs"):
        control_reports.bench_figures([CASES / "control_tb_pass.log"])


@pytest.mark.parametrize("text, message", [
    ("", "0 total lines"),
    ("mismatch: pd=0 trim=3\n", "0 total lines"),
    ("failures = 0\nfailures = 0\n", "2 total lines"),
    ("mismatch: pd=0 trim=3\nfailures = 0\n", "1 cases are listed"),
    ("failures = 2\nmismatch: pd=0 trim=3\n", "1 cases are listed"),
    ("unknown_outputs = 1\n", "0 cases are listed"),
])
def test_garbled_log_fails(tmp_path, text, message):
    log = tmp_path / "bench.log"
    log.write_text(text)
    with pytest.raises(ReportError, match=message):
        control_reports.bench_total(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        control_reports.bench_figures([tmp_path / "absent.log", CASES / "control_reset_pass.log"])


# FLOW REPORTS

def work_folder(tmp_path, drc="", route="control_route.json"):
    """A work folder laid out as the flow leaves it, from the cases."""
    reports = tmp_path / "reports" / "sky130hd" / "control" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "control" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / "control_report.json", logs / "6_report.json")
    shutil.copy(CASES / "control_sta_slow.log", tmp_path / "sta_slow.log")
    shutil.copy(CASES / "control_sta_fast.log", tmp_path / "sta_fast.log")
    return tmp_path


def test_clean_flow(tmp_path):
    figures, counts = control_reports.flow_figures(work_folder(tmp_path))
    assert figures == {"slack_slow_ns": 0.471, "slack_fast_ns": 1.4757, "violations": 0}
    assert len(counts) == 7


def test_route_violations_counted(tmp_path):
    work = work_folder(tmp_path, drc=(CASES / "control_route_drc_shorts.rpt").read_text())
    route = work / "logs" / "sky130hd" / "control" / "base" / "5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3'))
    figures, _ = control_reports.flow_figures(work)
    assert figures["violations"] == 3


def test_route_report_against_metrics(tmp_path):
    work = work_folder(tmp_path, drc=(CASES / "control_route_drc_shorts.rpt").read_text())
    with pytest.raises(ReportError, match="lists 3 violations and the router's metrics 0"):
        control_reports.flow_figures(work)


def test_end_of_flow_violations_counted(tmp_path):
    work = work_folder(tmp_path)
    report = work / "logs" / "sky130hd" / "control" / "base" / "6_report.json"
    text = report.read_text()
    text = text.replace('"finish__timing__drv__max_slew": 0', '"finish__timing__drv__max_slew": 2')
    text = text.replace('"finish__timing__drv__hold_violation_count": 0', '"finish__timing__drv__hold_violation_count": 1')
    report.write_text(text)
    figures, _ = control_reports.flow_figures(work)
    assert figures["violations"] == 3


@pytest.mark.parametrize("setup, hold, worst", [("0.4710", "8.9208", 0.471), ("8.9208", "0.4710", 0.471),
                                                ("-0.2500", "1.0000", -0.25), ("1.0000", "-0.2500", -0.25)])
def test_corner_takes_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    text = (CASES / "control_sta_slow.log").read_text()
    text = text.replace("worst slack max 0.4710", f"worst slack max {setup}")
    text = text.replace("worst slack min 8.9208", f"worst slack min {hold}")
    log = tmp_path / "sta.log"
    log.write_text(text)
    assert control_reports.corner_slack(log) == worst


@pytest.mark.parametrize("old, new, message", [
    ("worst slack min 8.9208\n", "", "not both given"),
    ("worst slack max 0.4710", "worst slack max INF0", "cannot read"),
    ("worst slack max 0.4710", "worst slack max 0.4710\nworst slack max 0.5", "given twice"),
    ("constraints complete = 1", "constraints complete = 0", "untimed"),
    ("constraints complete = 1\n", "", "no constraint check"),
])
def test_garbled_timing_log_fails(tmp_path, old, new, message):
    text = (CASES / "control_sta_slow.log").read_text()
    assert old in text
    log = tmp_path / "sta.log"
    log.write_text(text.replace(old, new))
    with pytest.raises(ReportError, match=message):
        control_reports.corner_slack(log)


@pytest.mark.parametrize("missing", ["reports/sky130hd/control/base/5_route_drc.rpt",
                                     "logs/sky130hd/control/base/5_2_route.json",
                                     "logs/sky130hd/control/base/6_report.json",
                                     "sta_fast.log"])
def test_missing_report_fails(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    with pytest.raises(ReportError, match="cannot read"):
        control_reports.flow_figures(work)


def test_garbled_drc_report_fails(tmp_path):
    work = work_folder(tmp_path, drc="Short at (21.32, 28.27) on met1\n")
    with pytest.raises(ReportError, match="cannot read 'Short"):
        control_reports.flow_figures(work)


@pytest.mark.parametrize("text, message", [
    ('{"finish__timing__drv__max_slew": 0', "Expecting"),
    ('{"finish__timing__drv__max_slew": 0}', "max_cap is None"),
    ('{"finish__timing__drv__max_slew": -1}', "max_slew is -1"),
    ('[]', "is None"),
])
def test_garbled_metrics_fail(tmp_path, text, message):
    work = work_folder(tmp_path)
    (work / "logs" / "sky130hd" / "control" / "base" / "6_report.json").write_text(text)
    with pytest.raises(ReportError, match=message):
        control_reports.flow_figures(work)


def test_command_line_prints_figures(tmp_path, capsys):
    assert control_reports.main(["flow", str(work_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["slack_slow_ns = 0.471", "slack_fast_ns = 1.476", "violations = 0"]


def test_command_line_fails_on_missing_log(tmp_path, capsys):
    assert control_reports.main(["bench", str(tmp_path / "absent.log")]) == 1
    assert "error: cannot read" in capsys.readouterr().err
