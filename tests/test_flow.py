# ---------------------------------------------------------------------------
# test_flow.py  flow report parsing and the flow bench's failures
# ---------------------------------------------------------------------------
import importlib.util
import os

import pytest

from meas.flowreport import (FlowReportError, checked_violations, read_slacks,
                             router_violations, worst_slacks)

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "flow.py")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def split_paths(report):
    """Header, path blocks and tail of a slack report."""
    head, *blocks = report.split("Startpoint: ")
    last, tail = blocks[-1].split("worst slack max")
    blocks[-1] = last
    return head, ["Startpoint: " + block for block in blocks], "worst slack max" + tail


# slack reports
def test_slow_report():
    setup, hold = read_slacks(case("flow_slack_slow.rpt"), "slow")
    assert setup == pytest.approx(27.5612)
    assert hold == pytest.approx(0.3707)


def test_negative_hold_kept():
    setup, hold = read_slacks(case("flow_slack_fast.rpt"), "fast")
    assert setup == pytest.approx(28.8366)
    assert hold == pytest.approx(-0.0420)


def test_corners_not_swapped():
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_slow.rpt"), "fast")
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_fast.rpt"), "slow")


def test_setup_and_hold_not_swapped():
    report = text("flow_slack_slow.rpt")
    report = report.replace("worst slack min 0.3707", "worst slack min 0.2000")
    setup, hold = worst_slacks(report, "slow")
    assert (setup, hold) == (pytest.approx(27.5612), pytest.approx(0.2))


def test_worst_in_either_order():
    head, blocks, tail = split_paths(text("flow_slack_slow.rpt"))
    tail = tail.replace("27.5612", "30.0000").replace("0.3707", "0.9000")
    for order in (blocks, blocks[::-1]):
        setup, hold = worst_slacks(head + "".join(order) + tail, "slow")
        assert setup == pytest.approx(27.5612)
        assert hold == pytest.approx(0.3707)

    lower = text("flow_slack_slow.rpt").replace("worst slack max 27.5612", "worst slack max 26.0000")
    assert worst_slacks(lower, "slow")[0] == pytest.approx(26.0)


def test_missing_report(tmp_path):
    with pytest.raises(FlowReportError):
        read_slacks(str(tmp_path / "slack_slow.rpt"), "slow")


def test_garbled_report():
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_garbled.rpt"), "slow")


def test_missing_hold_line():
    report = text("flow_slack_slow.rpt").replace("worst slack min 0.3707\n", "")
    head, blocks, tail = split_paths(report)
    setup_only = head + "".join(b for b in blocks if "Path Type: max" in b) + tail
    with pytest.raises(FlowReportError):
        worst_slacks(setup_only, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 27.5612", "worst slack max INF"),
    ("27.5612   slack (MET)", "27.5612   slack (VIOLATED)"),
    ("Found 0 partially", "Found 1 partially"),
    (" clkload1/Y", " _141_/X"),
    ("liberty corner: slow\n", "liberty corner: slow\n[ERROR ORD-2003] database is empty\n"),
    ("liberty corner: slow\n", "liberty corner: slow\nWarning: There are 68 unconstrained endpoints.\n"),
])
def test_suspect_report_fails(old, new):
    report = text("flow_slack_slow.rpt")
    assert old in report
    with pytest.raises(FlowReportError):
        worst_slacks(report.replace(old, new), "slow")


def test_no_annotation_report():
    report = text("flow_slack_slow.rpt")
    head, rest = report.split("Found 2 unannotated")
    rest = rest.split("Found 0 partially unannotated drivers.\n")[1]
    with pytest.raises(FlowReportError):
        worst_slacks(head + rest, "slow")


# violations
def test_router_violations():
    assert router_violations(case("flow_route_drc.rpt"), case("flow_route_metrics.json")) == 3


def test_router_clean():
    assert router_violations(case("flow_route_clean.rpt"), case("flow_route_clean.json")) == 0


def test_router_count_disagrees():
    with pytest.raises(FlowReportError):
        router_violations(case("flow_route_clean.rpt"), case("flow_route_metrics.json"))
    with pytest.raises(FlowReportError):
        router_violations(case("flow_route_drc.rpt"), case("flow_route_clean.json"))


def test_router_metrics_missing(tmp_path):
    with pytest.raises(FlowReportError):
        router_violations(case("flow_route_clean.rpt"), str(tmp_path / "5_2_route.json"))
    broken = tmp_path / "5_2_route.json"
    broken.write_text('{"detailedroute__route__drc_errors__iter:0": 4')
    with pytest.raises(FlowReportError):
        router_violations(case("flow_route_clean.rpt"), str(broken))


def test_final_check():
    assert checked_violations(case("flow_route_drc.rpt")) == 3
    assert checked_violations(case("flow_route_clean.rpt")) == 0


def test_final_check_garbled_or_missing(tmp_path):
    with pytest.raises(FlowReportError):
        checked_violations(case("flow_drc_garbled.rpt"))
    with pytest.raises(FlowReportError):
        checked_violations(str(tmp_path / "drc_final.rpt"))


# bench
def test_bench_without_flow(tmp_path, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert bench.main() != 0
    assert capsys.readouterr().out == ""
