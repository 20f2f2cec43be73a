# ----------------------------------------------------------------------------
# test_flow.py    slack, power and route figures of the logic flow
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack and power
# ----------------------------------------------------------------------------

def test_slack_in_ps():
    figures = flow.parse_report(read("flow_slow.txt"), "slow")
    assert figures == {"setup_ps": pytest.approx(179.611), "hold_ps": pytest.approx(53.768)}


def test_slack_in_ns_is_scaled():
    figures = flow.parse_report(read("flow_slow_ns.txt"), "slow")
    assert figures["setup_ps"] == pytest.approx(180.0)
    assert figures["hold_ps"] == pytest.approx(-54.0)


def test_power_in_watts():
    figures = flow.parse_report(read("flow_typical.txt"), "typical")
    assert figures["power_mw"] == pytest.approx(1.443723)
    assert figures["setup_ps"] == pytest.approx(287.987)


def test_report_of_another_corner():
    with pytest.raises(flow.FlowError, match="not of the fast corner"):
        flow.parse_report(read("flow_slow.txt"), "fast")


@pytest.mark.parametrize("name, corner, message", [
    ("flow_garbled.txt",       "slow", "not a number"),
    ("flow_cut.txt",           "slow", "cut short"),
    ("flow_unconstrained.txt", "fast", "unconstrained"),
    ("flow_unmatched.txt",     "slow", "not found"),
    ("flow_crossing.txt",      "slow", "No common period"),
    ("flow_two_slacks.txt",    "slow", "no single worst slack max"),
    ("flow_unclocked.txt",     "slow", "timing setup"),
])
def test_bad_report_fails(name, corner, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_report(read(name), corner)


def test_missing_power_table_fails():
    text = read("flow_typical.txt")
    cut = text[:text.index("measure power")] + "measure end\n"
    with pytest.raises(flow.FlowError, match="no power section"):
        flow.parse_report(cut, "typical")


def test_missing_time_unit_fails():
    text = read("flow_slow.txt").replace(" time 1ps\n", "")
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.parse_report(text, "slow")


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_route_clean():
    assert flow.route_violations(json.loads(read("flow_route_clean.json"))) == 0


def test_route_violations_counted():
    assert flow.route_violations(json.loads(read("flow_route_violations.json"))) == 5


def test_route_metric_missing_fails():
    with pytest.raises(flow.FlowError, match="no detailedroute"):
        flow.route_violations(json.loads(read("flow_route_missing.json")))


def test_route_metric_not_a_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations({flow.DRC_METRIC: "n/a"})


# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

def test_measure_without_a_routed_block_fails(tmp_path):
    import subprocess
    work = tmp_path / "build" / "work"
    (work / "results" / "asap7" / "fujor_logic" / "base").mkdir(parents=True)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--work", str(work), "--measure-only"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "route_violations" not in done.stdout
    assert "flow left no 5_route.odb" in done.stderr or "no ORFS flow" in done.stderr or "openroad" in done.stderr
