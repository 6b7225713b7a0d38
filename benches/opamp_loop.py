#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# opamp_loop.py  pga_opamp alone: differential and common-mode loop margins
# ---------------------------------------------------------------------------
"""Runs benches/opamp_loop.sp on the op-amp copy whose CMFB loop is opened inside it.

Prints pm_deg, ugf_mhz, tdc_db (differential loop) and pm_cm_deg, ugf_cm_mhz,
tcmdc_db (the common-mode loop at the worse of its two breaks), with each break's
figures. With the CMFB opened the first stage keeps a positive common-mode loop of
gain above 1, so the CM margin is taken from -180 degrees (see benches/stability.py).
"""
import os
import sys

import numpy as np

from decks import ROOT, MeasurementError, header, opamp_cmx, report, run
from meas.gain import phase_margin
from meas.loops import CMFB_BREAKS, loop_gain
from meas.waves import figure


def deck():
    title, _, body = (ROOT / "benches" / "opamp_loop.sp").read_text().partition("\n")
    return f"{title}\n{header(levels=False)}{opamp_cmx()}\n{body}"


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = run(folder, "run", deck(), static=True)
    if "vocm_v = " not in log:
        raise MeasurementError("operating-point check did not run")
    lines = []
    freq, t = loop_gain(folder, "dm")
    pm, fu = phase_margin(freq, t)
    lines += [figure("pm_deg", pm), figure("ugf_mhz", fu / 1e6),
              figure("tdc_db", 20 * np.log10(abs(t[0])))]
    worst = None
    for brk in CMFB_BREAKS:
        freq, t = loop_gain(folder, f"cm{brk}")
        pm, fu = phase_margin(freq, t, unstable_open=True)
        lines += [figure(f"pm_cm{brk}_deg", pm), figure(f"ugf_cm{brk}_mhz", fu / 1e6)]
        if worst is None or pm < worst[0]:
            worst = (pm, fu, 20 * np.log10(abs(t[0])))
    lines += [figure("pm_cm_deg", worst[0]), figure("ugf_cm_mhz", worst[1] / 1e6),
              figure("tcmdc_db", worst[2])]
    return lines


def main():
    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
