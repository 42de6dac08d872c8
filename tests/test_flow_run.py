import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow/run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_worst_of_setup_and_hold():
    assert flow_run.worst_slack(CASES / "flow_slack.rpt") == pytest.approx(0.2848)


def test_negative_slack_is_kept(tmp_path):
    report = tmp_path / "slow.rpt"
    report.write_text("worst slack max -0.0130\nworst slack min 0.0410\n")
    assert flow_run.worst_slack(report) == pytest.approx(-0.013)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.worst_slack(tmp_path / "slow.rpt")


def test_garbled_slack_fails():
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.worst_slack(CASES / "flow_slack_garbled.rpt")


def test_missing_hold_slack_fails():
    with pytest.raises(flow_run.FlowError, match="no min slack"):
        flow_run.worst_slack(CASES / "flow_slack_setup_only.rpt")


def test_infinite_slack_fails(tmp_path):
    report = tmp_path / "fast.rpt"
    report.write_text("worst slack max INF\nworst slack min 0.1\n")
    with pytest.raises(flow_run.FlowError, match="not finite"):
        flow_run.worst_slack(report)


def test_route_violations():
    assert flow_run.route_violations(CASES / "flow_route.json") == 0


def test_garbled_route_count_fails():
    with pytest.raises(flow_run.FlowError, match="not a count"):
        flow_run.route_violations(CASES / "flow_route_garbled.json")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(flow_run.FlowError, match="cannot read"):
        flow_run.route_violations(tmp_path / "5_2_route.json")


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_run.main(["--no-flow"]) == 1
    assert capsys.readouterr().out == ""
