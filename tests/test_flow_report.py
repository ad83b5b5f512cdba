"""Decoder flow figure tests"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_report  # noqa: E402

from script_output import assert_failed, figures  # noqa: E402

# Logs of the committed flow at its two corners
SLOW_LOG = CASES / "flow_sta_slow.log"
FAST_LOG = CASES / "flow_sta_fast.log"
SLOW = (4.5519, 4.4880)
FAST = (5.4016, 4.2012)

# Router output
# flow_route_drc.rpt is the report of a detailed route of the same design
# stopped after its second iteration, with three violations left.
CLEAN_METRICS = CASES / "flow_route_clean.json"
DRC_REPORT = CASES / "flow_route_drc.rpt"


def exact(value):
    return pytest.approx(value, abs=1e-9)


def run_report(*sta, metrics=CLEAN_METRICS, report=None, folder=None):
    if report is None:
        report = Path(folder) / "empty_drc.rpt"
        report.write_text("")
    args = []
    for corner, path in sta:
        args += ["--sta", f"{corner}={path}"]
    args += ["--route-metrics", str(metrics), "--route-report", str(report)]
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"), *args],
                          capture_output=True, text=True, check=False)


def write_metrics(folder, count):
    metrics = json.loads(CLEAN_METRICS.read_text())
    metrics[flow_report.DRC_METRIC] = count
    path = Path(folder) / "metrics.json"
    path.write_text(json.dumps(metrics))
    return path


# Known answers

def test_slow_corner_known_answer():
    print("reading the slow corner's log")
    setup, hold = flow_report.corner_slacks(SLOW_LOG.read_text())
    assert (setup, hold) == (exact(SLOW[0]), exact(SLOW[1]))


def test_fast_corner_known_answer():
    print("reading the fast corner's log")
    setup, hold = flow_report.corner_slacks(FAST_LOG.read_text())
    assert (setup, hold) == (exact(FAST[0]), exact(FAST[1]))


def test_clean_route_counts_zero():
    print("reading the clean route")
    assert flow_report.route_violations(CLEAN_METRICS.read_text(), "") == 0


def test_route_violations_known_answer():
    print("reading a route with three violations")
    metrics = json.dumps({flow_report.DRC_METRIC: 3})
    assert flow_report.route_violations(metrics, DRC_REPORT.read_text()) == 3


def test_whole_report(tmp_path):
    print("running flow_report.py on both corners")
    values = figures(run_report(("slow", SLOW_LOG), ("fast", FAST_LOG), folder=tmp_path))
    assert values == {
        "setup_slack_ns": exact(SLOW[0]),
        "hold_slack_ns": exact(FAST[1]),
        "route_violations": 0,
    }


# Sign and worst case

def test_negative_slack_stays_negative(tmp_path):
    print("reading a negative setup slack")
    text = SLOW_LOG.read_text().replace("worst slack max 4.5519", "worst slack max -0.1234")
    log = tmp_path / "negative.log"
    log.write_text(text)
    assert flow_report.corner_slacks(text)[0] == exact(-0.1234)
    values = figures(run_report(("slow", log), ("fast", FAST_LOG), folder=tmp_path))
    assert values["setup_slack_ns"] == exact(-0.1234)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    print(f"taking the worst with {order[0]} first")
    corners = {"slow": (1.5, -0.2), "fast": (-0.3, 0.7)}
    ordered = {corner: corners[corner] for corner in order}
    assert flow_report.worst_slacks(ordered) == (exact(-0.3), exact(-0.2))


@pytest.mark.parametrize("order", [(SLOW_LOG, FAST_LOG), (FAST_LOG, SLOW_LOG)])
def test_whole_report_either_order(tmp_path, order):
    print(f"running flow_report.py with {order[0].name} first")
    sta = [(path.stem.rsplit("_", 1)[1], path) for path in order]
    values = figures(run_report(*sta, folder=tmp_path))
    assert values["setup_slack_ns"] == exact(SLOW[0])
    assert values["hold_slack_ns"] == exact(FAST[1])


# Missing and garbled input

def test_missing_sta_log_fails(tmp_path):
    print("running flow_report.py without the fast log")
    result = run_report(("slow", SLOW_LOG), ("fast", tmp_path / "absent.log"), folder=tmp_path)
    assert_failed(result, "cannot read")


def test_missing_drc_report_fails(tmp_path):
    print("running flow_report.py without the DRC report")
    result = run_report(("slow", SLOW_LOG), report=tmp_path / "absent.rpt")
    assert_failed(result, "cannot read")


def test_no_corner_fails(tmp_path):
    print("running flow_report.py with no corner")
    assert_failed(run_report(folder=tmp_path), "no corner")


def test_garbled_slack_line_fails(tmp_path):
    print("running flow_report.py on a garbled log")
    result = run_report(("slow", CASES / "flow_sta_garbled.log"), ("fast", FAST_LOG),
                        folder=tmp_path)
    assert_failed(result, "garbled slack line")


@pytest.mark.parametrize("value", ["4.55ns", "INF", "nan"])
def test_unusable_slack_fails(value):
    print(f"reading a slack of {value}")
    text = SLOW_LOG.read_text().replace("worst slack min 4.4880", f"worst slack min {value}")
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(text)


def test_missing_hold_line_fails():
    print("reading a log without its hold slack")
    text = SLOW_LOG.read_text().replace("worst slack min 4.4880\n", "")
    with pytest.raises(flow_report.ReportError, match="worst slack min"):
        flow_report.corner_slacks(text)


def test_unannotated_drivers_fail():
    print("reading a log timed without SPEF")
    text = SLOW_LOG.read_text().replace("Found 0 unannotated", "Found 12 unannotated")
    with pytest.raises(flow_report.ReportError, match="no SPEF"):
        flow_report.corner_slacks(text)


def test_garbled_metrics_fail(tmp_path):
    print("running flow_report.py on truncated metrics")
    metrics = tmp_path / "metrics.json"
    metrics.write_text(CLEAN_METRICS.read_text()[:200])
    assert_failed(run_report(("slow", SLOW_LOG), metrics=metrics, folder=tmp_path),
                  "not JSON")


@pytest.mark.parametrize("count", [-1, 1.5, "0", None])
def test_unusable_violation_count_fails(tmp_path, count):
    print(f"reading a violation count of {count!r}")
    metrics = write_metrics(tmp_path, count)
    with pytest.raises(flow_report.ReportError, match="not a count"):
        flow_report.route_violations(metrics.read_text(), "")


def test_report_disagreeing_with_metrics_fails(tmp_path):
    print("running flow_report.py with a report that lists violations")
    result = run_report(("slow", SLOW_LOG), report=DRC_REPORT)
    assert_failed(result, "lists 3")
