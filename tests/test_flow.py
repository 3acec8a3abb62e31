import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE = (CASES / "flow_route.json").read_text()
REPORT = (CASES / "flow_report.log").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


def slack_lines(slow_setup, fast_setup, slow_hold, fast_hold):
    return "\n".join([
        f"corner_slack slow setup {slow_setup} a",
        f"corner_slack fast setup {fast_setup} b",
        f"corner_slack slow hold {slow_hold} c",
        f"corner_slack fast hold {fast_hold} d",
    ])


def test_known_answer():
    values, slacks = flow.figures(ROUTE, REPORT, SDC)
    assert values == {"route_violations": 5, "setup_slack_ns": 12.25, "hold_slack_ns": 0.052}
    assert slacks["slow", "setup"] == (12.25, "mid[7]")
    assert slacks["fast", "hold"] == (0.052, "comp_clk")


@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_corner_in_both_orders(slow, fast):
    values, _ = flow.figures(ROUTE, slack_lines(slow, fast, slow / 10, fast / 10), SDC)
    assert values["setup_slack_ns"] == 1.5
    assert values["hold_slack_ns"] == 0.15


@pytest.mark.parametrize("first, second", [(0.4, -0.2), (-0.2, 0.4)])
def test_worst_group_in_both_orders(first, second):
    text = slack_lines(9, 9, 1, 1) + f"\ncorner_slack fast hold {first} x\ncorner_slack fast hold {second} y\n"
    assert flow.corner_slacks(text)["fast", "hold"] == (-0.2, "y" if second < first else "x")


def test_slack_below_zero_never_prints_as_zero():
    assert flow.printed(-0.00004) == "-0.0001"
    assert flow.printed(0.124716) == "0.1247"
    assert flow.printed(48.610729) == "48.6107"


def test_route_counts_drc_and_antenna():
    metrics = json.loads(ROUTE)
    metrics["detailedroute__antenna__violating__nets"] = 0
    assert flow.route_violations(json.dumps(metrics)) == 3
    metrics["detailedroute__route__drc_errors"] = 0
    assert flow.route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("key", flow.ROUTE_COUNTS)
@pytest.mark.parametrize("bad", [None, -1, 2.0, "0", True])
def test_route_count_missing_or_garbled(key, bad):
    metrics = json.loads(ROUTE)
    if bad is None:
        del metrics[key]
    else:
        metrics[key] = bad
    with pytest.raises(flow.FlowError):
        flow.route_violations(json.dumps(metrics))


@pytest.mark.parametrize("text", ["", "{", "[3]", ROUTE[: len(ROUTE) // 2]])
def test_route_metrics_unreadable(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


@pytest.mark.parametrize("corner, check", [("slow", "setup"), ("fast", "setup"), ("slow", "hold"), ("fast", "hold")])
def test_missing_corner_or_check(corner, check):
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith(f"corner_slack {corner} {check} "))
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("line", [
    "corner_slack slow setup",
    "corner_slack slow setup 4.2x mid[7]",
    "corner_slack slow setup nan mid[7]",
    "corner_slack slow setup inf mid[7]",
    "corner_slack typical setup 4.2 mid[7]",
    "corner_slack slow recovery 4.2 mid[7]",
])
def test_garbled_slack_line(line):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(REPORT + line + "\n")


def test_report_without_slack():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("Report metrics stage 6, finish...\nworst slack max 12.25\n")


@pytest.mark.parametrize("derate", [
    "",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n",
    "set_timing_derate -early 1.0000\nset_timing_derate -late 1.0000\n",
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.1000\n",
    "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -late 1.0000\n",
])
def test_derate_missing_or_wrong(derate):
    text = "\n".join(line for line in SDC.splitlines() if "set_timing_derate" not in line) + "\n" + derate
    with pytest.raises(flow.FlowError):
        flow.figures(ROUTE, REPORT, text)


def test_missing_report_file(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_report.log")


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["flow.py"])
    assert flow.main() == 1


def test_no_flow_home(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--work", str(tmp_path)])
    assert flow.main() == 1
    assert not (tmp_path / "orfs").exists()
