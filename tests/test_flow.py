# ---------------------------------------------------------------------------
# test_flow.py  flow report parsing and the flow bench's failures
# ---------------------------------------------------------------------------
import importlib.util
import os

import pytest

from meas.flowreport import (FlowReportError, checked_violations, density_rules,
                             klayout_violations, read_slacks, read_timing, router_violations)
from meas.netlist import NetlistError, liberty_cells, output_cones

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "flow.py")

SLOW_LIB = "/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib"


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def load_bench():
    spec = importlib.util.spec_from_file_location("flow_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def split_paths(report):
    """Header, path blocks and tail of a slack report."""
    head, *blocks = report.split("Startpoint: ")
    last, tail = blocks[-1].split("worst slack max")
    blocks[-1] = last
    return head, ["Startpoint: " + block for block in blocks], "worst slack max" + tail


# slack reports
def test_slow_report():
    timing = read_slacks(case("flow_slack_slow.rpt"), "slow")
    assert timing.setup == pytest.approx(37.7560)
    assert timing.hold == pytest.approx(1.1125)
    assert (timing.hold_from, timing.hold_to) == ("gain_s2[4]$_DFF_PN0_", "gain_s3[4]$_DFF_PN0_")
    assert timing.libraries == ["sg13g2_stdcell_slow_1p08V_125C"]


def test_fast_report():
    timing = read_slacks(case("flow_slack_fast.rpt"), "fast")
    assert timing.setup == pytest.approx(38.9098)
    assert timing.hold == pytest.approx(0.4014)
    assert (timing.hold_from, timing.hold_to) == ("gain_s2[2]$_DFF_PN0_", "overlap_q$_DFF_PN0_")
    assert timing.libraries == ["sg13g2_stdcell_fast_1p32V_m40C"]


def test_negative_hold_kept():
    report = text("flow_slack_fast.rpt")
    report = report.replace("0.4014   slack (MET)", "-0.0420   slack (VIOLATED)")
    report = report.replace("worst slack min 0.4014", "worst slack min -0.0420")
    timing = read_timing(report, "fast")
    assert timing.hold == pytest.approx(-0.0420)
    assert timing.setup == pytest.approx(38.9098)


def test_corners_not_swapped():
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_slow.rpt"), "fast")
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_fast.rpt"), "slow")


def test_setup_and_hold_not_swapped():
    report = text("flow_slack_slow.rpt")
    report = report.replace("1.1125   slack (MET)", "0.2000   slack (MET)")
    report = report.replace("worst slack min 1.1125", "worst slack min 0.2000")
    timing = read_timing(report, "slow")
    assert (timing.setup, timing.hold) == (pytest.approx(37.7560), pytest.approx(0.2))


def test_worst_in_either_order():
    head, blocks, tail = split_paths(text("flow_slack_slow.rpt"))
    for order in (blocks, blocks[::-1]):
        timing = read_timing(head + "".join(order) + tail, "slow")
        assert timing.setup == pytest.approx(37.7560)
        assert timing.hold == pytest.approx(1.1125)
        assert timing.hold_to == "gain_s3[4]$_DFF_PN0_"

    lower = text("flow_slack_slow.rpt").replace("worst slack max 37.7560", "worst slack max 36.0000")
    assert read_timing(lower, "slow").setup == pytest.approx(36.0)


def test_hold_path_follows_the_worst():
    report = text("flow_slack_slow.rpt")
    report = report.replace("1.1212   slack (MET)", "1.0500   slack (MET)")
    report = report.replace("worst slack min 1.1125", "worst slack min 1.0500")
    timing = read_timing(report, "slow")
    assert timing.hold == pytest.approx(1.05)
    assert (timing.hold_from, timing.hold_to) == ("gain_s2[2]$_DFF_PN0_", "overlap_q$_DFF_PN0_")


def test_worst_hold_on_no_listed_path():
    report = text("flow_slack_slow.rpt").replace("worst slack min 1.1125", "worst slack min 0.9000")
    with pytest.raises(FlowReportError):
        read_timing(report, "slow")


def test_missing_report(tmp_path):
    with pytest.raises(FlowReportError):
        read_slacks(str(tmp_path / "slack_slow.rpt"), "slow")


def test_garbled_report():
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_garbled.rpt"), "slow")


def test_report_without_new_sections():
    with pytest.raises(FlowReportError):
        read_slacks(case("flow_slack_old_format.rpt"), "slow")


def test_missing_hold_line():
    report = text("flow_slack_slow.rpt").replace("worst slack min 1.1125\n", "")
    head, blocks, tail = split_paths(report)
    setup_only = head + "".join(b for b in blocks if "Path Type: max" in b) + tail
    with pytest.raises(FlowReportError):
        read_timing(setup_only, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 37.7560", "worst slack max INF"),
    ("37.7560   slack (MET)", "37.7560   slack (VIOLATED)"),
    ("Found 0 partially", "Found 1 partially"),
    (" clkload1/Y", " _141_/X"),
    ("liberty corner: slow\n", "liberty corner: slow\n[ERROR ORD-2003] database is empty\n"),
    ("liberty corner: slow\n", "liberty corner: slow\nWarning: There are 68 unconstrained endpoints.\n"),
])
def test_suspect_report_fails(old, new):
    report = text("flow_slack_slow.rpt")
    assert old in report
    with pytest.raises(FlowReportError):
        read_timing(report.replace(old, new), "slow")


def test_no_annotation_report():
    report = text("flow_slack_slow.rpt")
    head, rest = report.split("Found 14 unannotated")
    rest = rest.split("Found 0 partially unannotated drivers.\n")[1]
    with pytest.raises(FlowReportError):
        read_timing(head + rest, "slow")


# Liberty of each corner
@pytest.mark.parametrize("old, new", [
    ("liberty file: " + SLOW_LIB + "\n", ""),
    ("liberty library: sg13g2_stdcell_slow_1p08V_125C\n", ""),
    ("slow_1p08V_125C.lib", "typ_1p20V_25C.lib"),
    ("liberty library: sg13g2_stdcell_slow_1p08V_125C",
     "liberty library: sg13g2_stdcell_slow_1p35V_125C"),
    ("liberty library: sg13g2_stdcell_slow_1p08V_125C\n",
     "liberty library: sg13g2_stdcell_slow_1p08V_125C\nliberty library: sg13g2_io_slow\n"),
])
def test_wrong_or_missing_liberty_fails(old, new):
    report = text("flow_slack_slow.rpt")
    assert old in report
    with pytest.raises(FlowReportError):
        read_timing(report.replace(old, new), "slow")


def test_fast_liberty_at_slow_fails():
    report = text("flow_slack_fast.rpt").replace("liberty corner: fast", "liberty corner: slow")
    with pytest.raises(FlowReportError, match="Liberty"):
        read_timing(report, "slow")


# paths from the asynchronous inputs
def test_timed_path_from_an_asynchronous_input_fails():
    report = text("flow_slack_slow.rpt").replace(
        "paths from asynchronous inputs:\nNo paths found.\n",
        "paths from asynchronous inputs:\nStartpoint: gain[3] (input port clocked by clk)\n")
    with pytest.raises(FlowReportError, match="asynchronous"):
        read_timing(report, "slow")


def test_no_asynchronous_section_fails():
    report = text("flow_slack_slow.rpt").replace("paths from asynchronous inputs:\nNo paths found.\n", "")
    with pytest.raises(FlowReportError, match="asynchronous"):
        read_timing(report, "slow")


# router violations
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


# the kit's KLayout deck
DECK = case("flow_klayout_deck.lydrc")


def test_density_rules_of_the_deck():
    assert density_rules(DECK) == {"M1.j/k", "AFil.g/g1"}


@pytest.mark.parametrize("name", ["flow_klayout_deck_no_density.lydrc",
                                  "flow_klayout_deck_unclosed.lydrc", "flow_klayout_none.lydrc"])
def test_deck_without_density_section_fails(name):
    with pytest.raises(FlowReportError):
        density_rules(case(name))


def test_deck_density_only():
    counted, chip_level = klayout_violations(case("flow_klayout_density.lyrdb"),
                                             case("flow_klayout_density_count.rpt"), DECK)
    assert counted == 0
    assert chip_level == {"M1.j/k": 1, "AFil.g/g1": 1}


def test_deck_spacing_counted():
    counted, chip_level = klayout_violations(case("flow_klayout_spacing.lyrdb"),
                                             case("flow_klayout_spacing_count.rpt"), DECK)
    assert counted == 3
    assert sum(chip_level.values()) == 2


@pytest.mark.parametrize("lyrdb, count", [
    ("flow_klayout_spacing.lyrdb", "flow_klayout_density_count.rpt"),
    ("flow_klayout_density.lyrdb", "flow_klayout_spacing_count.rpt"),
    ("flow_klayout_garbled.lyrdb", "flow_klayout_spacing_count.rpt"),
    ("flow_klayout_other_deck.lyrdb", "flow_klayout_density_count.rpt"),
    ("flow_klayout_unknown_rule.lyrdb", "flow_klayout_spacing_count.rpt"),
    ("flow_klayout_none.lyrdb", "flow_klayout_density_count.rpt"),
    ("flow_klayout_density.lyrdb", "flow_klayout_none_count.rpt"),
    ("flow_klayout_density.lyrdb", "flow_klayout_deck.lydrc"),
    ("flow_slack_slow.rpt", "flow_klayout_density_count.rpt"),
])
def test_deck_report_unusable(lyrdb, count):
    with pytest.raises(FlowReportError):
        klayout_violations(case(lyrdb), case(count), DECK)


# registered outputs of a gate-level netlist
def cones():
    return output_cones(text("flow_netlist.v"), liberty_cells(text("flow_cells.lib")))


def test_liberty_cells():
    cells = liberty_cells(text("flow_cells.lib"))
    assert cells["dfrbpq_1"].sequential and cells["dfrbpq_1"].outputs == {"Q"}
    assert not cells["nand2_1"].sequential and cells["nand2_1"].outputs == {"Y"}
    assert cells["tiehi"].outputs == {"L_HI"}


def test_output_cones():
    found = cones()
    assert set(found) == {"decoded", "registered[0]", "registered[1]"}
    assert found["decoded"].registers == {"state_q[0]", "state_q[1]"}
    assert found["decoded"].inputs == set()
    assert found["registered[0]"].registers == {"state_q[0]"}
    assert found["registered[0]"].inputs == {"rstn", "gain[1]"}
    assert found["registered[1]"].registers == {"state_q[1]"}


@pytest.mark.parametrize("old, new", [
    ("nand2_1 _005_", "nand3_1 _005_"),
    (".B(gain[1]),\n    .Y(_002_)", ".B(_009_),\n    .Y(_002_)"),
    (".Y(_001_));", ".Y(_000_));"),
    ("module dc_seq", "modul dc_seq"),
])
def test_netlist_unusable(old, new):
    netlist = text("flow_netlist.v")
    assert old in netlist
    with pytest.raises(NetlistError):
        output_cones(netlist.replace(old, new), liberty_cells(text("flow_cells.lib")))


def test_liberty_unusable():
    with pytest.raises(NetlistError):
        liberty_cells("library (empty) {\n}\n")


def test_bench_cones_registered():
    bench = load_bench()
    expected = bench.expected_cones()
    assert expected["fast"] == ({"fast_q"}, {"rstn"})
    assert expected["sel2[12]"][0] == {"sel2_q[12]", "handed_q"}
    assert len(expected) == 28


# bench
def test_bench_without_flow(tmp_path, monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert bench.main() != 0
    assert capsys.readouterr().out == ""


def test_bench_without_deck_reports(tmp_path):
    bench = load_bench()
    with pytest.raises(FlowReportError):
        bench.deck_violations(tmp_path)
    (tmp_path / "klayout_deck.txt").write_text(DECK + "\n")
    with pytest.raises(FlowReportError, match="missing"):
        bench.deck_violations(tmp_path)
