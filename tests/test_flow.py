"""Report parsing of the logic's flow script."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# routing DRC report

def test_drc_count_known():
    assert flow.drc_count(case("drc_three.rpt")) == 3


def test_drc_count_empty_report_is_clean():
    assert flow.drc_count(case("drc_empty.rpt")) == 0


@pytest.mark.parametrize("name", ["drc_no_bbox.rpt", "drc_stray_line.rpt"])
def test_drc_count_garbled_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_count(case(name))


# antenna check and metrics

def test_antenna_count_takes_last_check():
    assert flow.antenna_count(case("route_antenna_two.log")) == 2


def test_antenna_count_without_check_fails():
    with pytest.raises(flow.FlowError):
        flow.antenna_count(case("route_antenna_none.log"))


def test_violations_known():
    total = flow.violations(case("drc_three.rpt"), case("route_antenna_two.log"),
                            case("route_metrics.json"))
    assert total == 5


def test_violations_disagreeing_with_metrics_fails():
    with pytest.raises(flow.FlowError, match="DRC report lists 0"):
        flow.violations(case("drc_empty.rpt"), case("route_antenna_two.log"),
                        case("route_metrics.json"))


def test_route_metrics_missing_key_fails():
    with pytest.raises(flow.FlowError, match="antenna__violating__nets"):
        flow.route_metrics(case("route_metrics_no_antenna.json"))


def test_route_metrics_not_json_fails():
    with pytest.raises(flow.FlowError):
        flow.route_metrics(case("drc_three.rpt"))


# slack at each corner

def test_corner_slack_known():
    assert flow.corner_slack(case("sta_slow.log"), "slow") == (1.2345, 0.31)
    assert flow.corner_slack(case("sta_fast.log"), "fast") == (6.5, 0.12)


def test_worst_slack_picks_each_check_from_its_corner():
    by_corner = {"slow": flow.corner_slack(case("sta_slow.log"), "slow"),
                 "fast": flow.corner_slack(case("sta_fast.log"), "fast")}
    assert flow.worst_slack(by_corner, ["slow", "fast"]) == (1.2345, 0.12)


def test_worst_slack_other_order():
    by_corner = {"slow": (6.5, 0.12), "fast": (-0.25, 0.31)}
    assert flow.worst_slack(by_corner, ["slow", "fast"]) == (-0.25, 0.12)
    assert flow.worst_slack(by_corner, ["fast", "slow"]) == (-0.25, 0.12)


def test_worst_slack_missing_corner_fails():
    by_corner = {"slow": flow.corner_slack(case("sta_slow.log"), "slow")}
    with pytest.raises(flow.FlowError, match="fast"):
        flow.worst_slack(by_corner, ["slow", "fast"])


def test_corner_slack_wrong_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case("sta_slow.log"), "fast")


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_garbled.log", "sta_unconstrained.log",
                                  "sta_pin_not_found.log", "drc_empty.rpt"])
def test_corner_slack_bad_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name), "slow")


# tools and kit

def test_environment_without_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(flow.shutil, "which", lambda tool: f"/bin/{tool}")
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.environment_check()


def test_environment_without_openroad_fails(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else f"/bin/{tool}")
    with pytest.raises(flow.FlowError, match="openroad"):
        flow.environment_check()
