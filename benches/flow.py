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
from meas.flowreport import (FlowReportError, checked_violations,  # noqa: E402
                             read_slacks, router_violations)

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
        slacks = {corner: read_slacks(folder / f"slack_{corner}.rpt", corner)
                  for corner in ("slow", "fast")}
        gate_failures, gate_x_outputs = routed_logic(folder)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    sys.stderr.write(f"flow: {cell_count(folder)} cells without fill, {seconds:.0f} s, "
                     f"{routed} violations after routing, {final} in the final check\n")
    print(f"drc_violations = {max(routed, final)}")
    for corner in ("slow", "fast"):
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"gate_failures = {gate_failures}")
    print(f"gate_x_outputs = {gate_x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
