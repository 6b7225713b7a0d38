#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  sequencer place and route, violations and slack
# ---------------------------------------------------------------------------
import json
import os
import pathlib
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from meas.netlist import NetlistError, liberty_cells, output_cones  # noqa: E402
from meas.flowreport import (FlowReportError, check_density_source,  # noqa: E402
                             checked_violations, klayout_violations, read_density, read_slacks,
                             read_text, router_violations)

FLOW = ROOT / "flow" / "run.sh"
STAGE = pathlib.Path("ihp-sg13g2") / "dc_seq" / "base"
MINUTES = 25


def run_flow(folder):
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["bash", str(FLOW)], cwd=ROOT, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True,
                                   env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        try:
            status = process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowReportError(f"flow: no result after {MINUTES} minutes, see {log_path}")
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowReportError(f"flow: run.sh exited with {status}, see {log_path}")


def cell_count(folder):
    try:
        with open(folder / "logs" / STAGE / "6_report.json") as handle:
            return json.load(handle)["finish__design__instance__count__stdcell"]
    except (OSError, ValueError, KeyError):
        return None


def expected_cones():
    """Output ports: their registers, and the input ports that may reach them.

    SEL and FAST come straight from their own registers. Besides its
    register, each SEL bit sees only handed_q, RSTN and the GAIN pins of the
    reset decode, and HOLD sees only TEST.
    """
    gain = {f"gain[{bit}]" for bit in range(5)}
    cones = {"fast": ({"fast_q"}, {"rstn"}), "hold": (set(), {"test"})}
    for stage in (1, 2):
        for tap in range(13):
            cones[f"sel{stage}[{tap}]"] = ({f"sel{stage}_q[{tap}]", "handed_q"}, gain | {"rstn"})
    return cones


def registered_outputs(folder):
    """Fan-in of every output port of the routed netlist, against expected_cones."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowReportError("PDK_ROOT is not set")
    liberty = (pathlib.Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")
    try:
        cells = liberty_cells(read_text(liberty))
        cones = output_cones(read_text(folder / "results" / STAGE / "6_final.v"), cells)
    except NetlistError as error:
        raise FlowReportError(f"routed netlist: {error}") from None
    expected = expected_cones()
    if set(cones) != set(expected):
        raise FlowReportError(f"routed netlist: outputs {sorted(cones)}, want {sorted(expected)}")
    wrong = []
    for port, (registers, allowed) in sorted(expected.items()):
        cone = cones[port]
        if cone.registers != registers or not cone.inputs <= allowed \
                or not cone.inputs & ({"rstn", "test"} & allowed):
            wrong.append(f"{port} from {sorted(cone.registers)} and {sorted(cone.inputs)}")
    if wrong:
        raise FlowReportError("routed netlist: outputs not straight from their registers: "
                              + "; ".join(wrong))


def routed_logic(folder):
    """The sequencer's testbench and reset test on the routed netlist, zero delay."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowReportError("PDK_ROOT is not set")
    cells = pathlib.Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    design = [cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v",
              folder / "results" / STAGE / "6_final.v"]
    try:
        failures, _ = logic.parse_bench(logic.simulate(ROOT, folder, *logic.BENCH, design,
                                                       "_routed"))
        x_outputs = logic.parse_reset(logic.simulate(ROOT, folder, *logic.RESET, design,
                                                     "_routed"))
    except (logic.ResultError, OSError) as error:
        raise FlowReportError(f"routed netlist: {error}") from None
    return failures, x_outputs


def deck_violations(folder):
    """The kit's KLayout deck on the filled GDS, as the platform's make drc ran it."""
    deck = read_text(folder / "klayout_deck.txt").strip()
    if not deck:
        raise FlowReportError("the platform names no KLayout deck")
    reports = folder / "reports" / STAGE
    return klayout_violations(reports / "6_drc.lyrdb", reports / "6_drc_count.rpt", deck)


def filled_density(folder):
    """Layer density of the final GDS, the one that the deck checked."""
    density = read_density(folder / "density.rpt")
    check_density_source(density, folder / "results" / STAGE / "6_final.gds")
    return density


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run_flow(folder)
        seconds = time.monotonic() - start

        routed = router_violations(folder / "reports" / STAGE / "5_route_drc.rpt",
                                   folder / "logs" / STAGE / "5_2_route.json")
        final = checked_violations(folder / "drc_final.rpt")
        deck = deck_violations(folder)
        density = filled_density(folder)
        timing = {corner: read_slacks(folder / f"slack_{corner}.rpt", corner)
                  for corner in ("slow", "fast")}
        registered_outputs(folder)
        gate_failures, gate_x_outputs = routed_logic(folder)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    items = sum(deck.values())
    sys.stderr.write(f"flow: {cell_count(folder)} cells without fill, {seconds:.0f} s, "
                     f"{routed} violations after routing, {final} in the final check, "
                     f"{items} from the kit's KLayout deck on the filled GDS\n")
    print(f"kit's KLayout deck on the filled GDS, every rule counted: {items} items"
          + "".join(f", {rule} {n}" for rule, n in sorted(deck.items())))
    print("density after fill, drawn + filler: "
          + ", ".join(f"{name} {drawn:.2f} + {filler:.2f} = {total:.2f} %"
                      for name, (drawn, filler, total) in density.layers.items()))
    for corner in ("slow", "fast"):
        result = timing[corner]
        print(f"liberty {corner}: {', '.join(result.libraries)}")
        print(f"worst hold path {corner}: {result.hold_from} to {result.hold_to}, "
              f"slack {result.hold:.4f} ns")
    print(f"drc_violations = {max(routed, final) + items}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner].setup:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner].hold:.4f}")
    print(f"gate_failures = {gate_failures}")
    print(f"gate_x_outputs = {gate_x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
