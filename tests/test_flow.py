# ---------------------------------------------------------------------------
# test_flow.py  flow report parsing and the flow bench's failures
# ---------------------------------------------------------------------------
import hashlib
import importlib.util
import itertools
import os
import subprocess

import gdstk
import pytest

from meas.flowreport import (FlowReportError, check_density_source, checked_violations,
                             klayout_violations, read_density, read_slacks, read_timing,
                             router_violations)
from meas.netlist import NetlistError, liberty_cells, output_cones

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(os.path.dirname(__file__), "..", "benches", "flow.py")
FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")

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


def test_deck_density_counted():
    items = klayout_violations(case("flow_klayout_density.lyrdb"),
                               case("flow_klayout_density_count.rpt"), DECK)
    assert items == {"M1.j/k": 1, "AFil.g/g1": 1}


def test_deck_every_rule_counted():
    items = klayout_violations(case("flow_klayout_spacing.lyrdb"),
                               case("flow_klayout_spacing_count.rpt"), DECK)
    assert items == {"M1.b": 3, "M1.j/k": 1, "AFil.g/g1": 1}
    assert sum(items.values()) == 5


def test_deck_missing(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        klayout_violations(case("flow_klayout_density.lyrdb"),
                           case("flow_klayout_density_count.rpt"),
                           str(tmp_path / "flow_klayout_deck.lydrc"))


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


# density of the filled GDS
def test_density_report():
    density = read_density(case("flow_density.rpt"))
    assert (density.gds, density.cell) == ("6_final.gds", "dc_seq")
    assert list(density.layers) == ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
                                    "Metal5", "TopMetal1", "TopMetal2"]
    assert density.layers["Activ"] == pytest.approx((19.63, 20.51, 40.14))
    assert density.layers["Metal2"] == pytest.approx((7.10, 33.94, 41.04))
    assert density.layers["TopMetal2"] == pytest.approx((16.49, 17.97, 34.46))


@pytest.mark.parametrize("old, new", [
    ("Metal3          7.64     35.44    43.09\n", ""),
    ("Metal3 ", "Metal6 "),
    ("Metal3          7.64     35.44    43.09\n", "Metal3          7.64     35.44    43.09\n" * 2),
    ("Metal4          1.48     45.74    47.22", "Metal4          1.48     45.74    46.22"),
    ("Metal4          1.48     45.74    47.22", "Metal4          1.48     nan    47.22"),
    ("Metal4          1.48     45.74    47.22", "Metal4          1.48     45.74"),
    ("Activ          19.63     20.51    40.14", "Activ         119.63    -79.49    40.14"),
    ("layer        drawn %  filler %  total %", "layer        drawn %  total %"),
    (" sha256 ", " md5 "),
    ("cell dc_seq extent", "cell dc_seq"),
])
def test_density_report_unusable(tmp_path, old, new):
    report = text("flow_density.rpt")
    assert old in report
    path = tmp_path / "density.rpt"
    path.write_text(report.replace(old, new))
    with pytest.raises(FlowReportError):
        read_density(str(path))


def test_density_report_missing(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        read_density(str(tmp_path / "density.rpt"))
    (tmp_path / "density.rpt").write_text("")
    with pytest.raises(FlowReportError):
        read_density(str(tmp_path / "density.rpt"))


def test_density_of_another_gds(tmp_path):
    gds = tmp_path / "6_final.gds"
    gds.write_bytes(b"filled")
    report = text("flow_density.rpt").replace(read_density(case("flow_density.rpt")).sha256,
                                              hashlib.sha256(b"filled").hexdigest())
    (tmp_path / "density.rpt").write_text(report)
    density = read_density(str(tmp_path / "density.rpt"))
    check_density_source(density, str(gds))

    gds.write_bytes(b"bare")
    with pytest.raises(FlowReportError, match="changed"):
        check_density_source(density, str(gds))
    other = tmp_path / "6_1_merged.gds"
    other.write_bytes(b"filled")
    with pytest.raises(FlowReportError):
        check_density_source(density, str(other))
    with pytest.raises(FlowReportError, match="missing"):
        check_density_source(density, str(tmp_path / "absent" / "6_final.gds"))


# fill and density scripts in KLayout
def klayout(script, gds, **values):
    command = ["klayout", "-e", "-zz", "-r", os.path.join(FLOW, script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command + ([str(gds)] if gds else []), capture_output=True, text=True,
                          timeout=300)


def block(path):
    """A 60 x 60 um block: one Metal2 wire, one TopMetal1 strip, an Activ island."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (60, 60), layer=189, datatype=4))
    cell.add(gdstk.rectangle((10, 0), (10.2, 60), layer=10))
    cell.add(gdstk.rectangle((0, 50), (60, 56), layer=126))
    cell.add(gdstk.rectangle((30, 30), (31, 31), layer=1))
    library.write_gds(str(path))


def filler(path, layer):
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    return top, [polygon.bounding_box() for polygon in top.get_polygons(layer=layer, datatype=22)]


def test_density_script(tmp_path):
    gds = tmp_path / "block.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("block")
    cell.add(gdstk.rectangle((0, 0), (100, 100), layer=189, datatype=4))
    cell.add(gdstk.rectangle((0, 0), (50, 100), layer=1))
    cell.add(gdstk.rectangle((0, 0), (20, 50), layer=8))
    cell.add(gdstk.rectangle((5, 5), (15, 15), layer=8, datatype=24))
    cell.add(gdstk.rectangle((40, 0), (80, 30), layer=8, datatype=22))
    cell.add(gdstk.rectangle((0, 0), (50, 50), layer=10, datatype=22))
    library.write_gds(str(gds))

    report = tmp_path / "density.rpt"
    result = klayout("density.py", gds, report_file=report)
    assert result.returncode == 0, result.stderr
    density = read_density(str(report))
    check_density_source(density, str(gds))
    assert density.cell == "block"
    assert density.layers["Activ"] == pytest.approx((50, 0, 50))
    assert density.layers["Metal1"] == pytest.approx((9, 12, 21))
    assert density.layers["Metal2"] == pytest.approx((0, 25, 25))
    assert density.layers["TopMetal2"] == (0, 0, 0)


def test_fill_script(tmp_path):
    gds, fill = tmp_path / "block.gds", tmp_path / "fill.gds"
    block(gds)
    result = klayout("fill.py", gds, out_gds=fill)
    assert result.returncode == 0, result.stderr
    top, metal2 = filler(fill, 10)
    assert top.name == "block_density_fill"
    for layer in (1, 5, 8, 30, 50, 67, 126, 134):
        assert filler(fill, layer)[1], f"no filler on layer {layer}"

    # clearances, sizes and grid of the Metal2 tiles
    for (x0, y0), (x1, y1) in metal2:
        assert max(x0 - 10.2, 10 - x1) >= 0.42 - 1e-9
        assert 0 <= x0 and 0 <= y0 and x1 <= 60 and y1 <= 60
        assert 1 - 1e-9 <= x1 - x0 <= 5 + 1e-9 and 1 - 1e-9 <= y1 - y0 <= 5 + 1e-9
        for value in (x0, y0, x1, y1):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6
    for a, b in itertools.combinations(metal2, 2):
        gap_x = max(a[0][0] - b[1][0], b[0][0] - a[1][0])
        gap_y = max(a[0][1] - b[1][1], b[0][1] - a[1][1])
        assert max(gap_x, gap_y) >= 0.5 - 1e-9
    for (x0, y0), (x1, y1) in filler(fill, 126)[1]:
        assert max(y0 - 56, 50 - y1) >= 3 - 1e-9


def test_fill_script_refuses(tmp_path):
    gds = tmp_path / "block.gds"
    block(gds)
    assert klayout("fill.py", gds).returncode != 0
    assert klayout("fill.py", None, out_gds=tmp_path / "fill.gds").returncode != 0
    assert klayout("density.py", None, report_file=tmp_path / "density.rpt").returncode != 0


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
