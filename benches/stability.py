#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stability.py  loop gains of both stages by double injection
# ---------------------------------------------------------------------------
"""Differential, common-mode and offset-loop margins of both stages.

The stage netlist is copied with break points: a 0 V source in series with each op-amp
output (and each transconductor input) and a current source at the load side.
Voltage and current injection give Tv and Ti; T = (Tv*Ti - 1)/(Tv + Ti + 2).
The common-mode feedback loop lies inside the op-amp: the stages use a copy of the
op-amp (meas.loops.open_cmfb) with that loop opened at the sense pair's gates and at
the controlled sinks' gates, and the worse of the two margins counts. With the CMFB
opened, the first stage keeps a positive common-mode loop of its own (outputs, ladder,
input pair, the tail's output conductance, folding nodes), of gain above 1, so the
opened system has one right-half-plane pole and T starts near -180 degrees; the margin
is then taken from -180 degrees (meas.gain.phase_margin, unstable_open).
Codes 0, 12 and 24 are held by kit tie cells on the control nets; the offset loop is
broken in fast mode at code 24.
"""
import os
import re
import sys

import numpy as np

from decks import DUT, LOAD, ROOT, SUPPLY, MeasurementError, header, opamp_cmx, report, run
from meas.gain import phase_margin
from meas.loops import CMFB_BREAKS, loop_gain
from meas.waves import figure

STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
OUTPUTS = {"xstage1": ("xdut.S1P", "xdut.S1N"), "xstage2": ("OUTP", "OUTN")}


def stage_with_breaks(text):
    """pga_stage with injection points at the op-amp outputs and the Gm inputs.

    The op-amp is the copy whose CMFB loop is opened inside it.
    """
    opamp = re.compile(r"^(xopamp\s+VDD\s+VSS\s+VGP\s+VGN\s+)OUTP\s+OUTN(\s+VCM\s+IB_OA\s+)pga_opamp\s*$",
                       re.M)
    gm = re.compile(r"^(xgm\s+VDD\s+VSS\s+)LPP\s+LPN(\s+.*)$", re.M)
    if not opamp.search(text) or not gm.search(text):
        raise MeasurementError("pga_stage: op-amp or transconductor line not found")
    text = opamp.sub(r"\1OAP OAN\2pga_opamp_cmx", text)
    text = gm.sub(r"\1GIP GIN\2", text)
    breaks = """
* break points
vbrp  OAP  OUTP dc 0 ac 0
vbrn  OAN  OUTN dc 0 ac 0
ibrp  0    OUTP dc 0 ac 0
ibrn  0    OUTN dc 0 ac 0
vdcp  LPP  GIP  dc 0 ac 0
vdcn  LPN  GIN  dc 0 ac 0
idcp  0    GIP  dc 0 ac 0
idcn  0    GIN  dc 0 ac 0
"""
    return text.replace(".ends pga_stage", breaks + ".ends pga_stage")


def ties(code, fast):
    tap1, tap2 = min(code, 12), max(code - 12, 0)
    lines = ["* control nets held by tie cells"]
    for k in range(13):
        for net, tap in ((f"SEL1_{k}", tap1), (f"SEL2_{k}", tap2)):
            lines.append(f"xt_{net} {net} VDD 0 {tie(k == tap)}")
    lines.append(f"xt_fast FAST VDD 0 {tie(fast)}")
    lines.append(f"xt_hold HOLD VDD 0 {tie(False)}")
    return "\n".join(lines) + "\n"


def tie(high):
    return "sg13g2_tiehi" if high else "sg13g2_tielo"


def deck(code, fast):
    stage = stage_with_breaks((ROOT / "ip" / "pga_stage.spice").read_text())
    top = (ROOT / "ip" / "driftcancel.spice").read_text()
    return f"""stability at code {code}
{header(levels=False)}.include {STDCELL}
{opamp_cmx()}
{stage}
{top}
{SUPPLY}
* source at rest, 1 k per side
vcmi  CMI   0 {{vdd/3}}
rsp   CMI   INP 1k
rsn   CMI   INN 1k

{LOAD}
{ties(code, fast)}
{DUT}
* KLU and a 1 GOhm shunt on every node: without them the operating point
* fails at slow_cold on the megohm R3 strings; the shunts move the output by
* about 4 mV at 48 dB and the 1 MHz gains by under 0.001 dB
.option klu rshunt=1e9

.control
op
{control(code, fast)}
.endc
.end
"""


def control(code, fast):
    lines = []
    for stage in ("xstage1", "xstage2"):
        if fast:
            loops = [("dcoc", "dc")]
        else:
            loops = [("dm", "br")]
            lines += cmfb_control(stage)
        for loop, point in loops:
            if point == "br":
                a = (f"xdut.{stage}.OAP", f"xdut.{stage}.OAN")
                b = OUTPUTS[stage]
            else:
                a = (f"xdut.{stage}.LPP", f"xdut.{stage}.LPN")
                b = (f"xdut.{stage}.GIP", f"xdut.{stage}.GIN")
            va = f"(v({a[0]}) - v({a[1]}))"
            vb = f"(v({b[0]}) - v({b[1]}))"
            iab = f"(i(v.xdut.{stage}.v{point}p) - i(v.xdut.{stage}.v{point}n))"
            for kind in ("v", "i"):
                pos, neg = f"{kind}.xdut.{stage}.{kind}{point}p", f"{kind}.xdut.{stage}.{kind}{point}n"
                lines += [f"alter @{pos}[acmag] = 1", f"alter @{neg}[acmag] = 1",
                          f"alter @{neg}[acphase] = 180", "ac dec 20 1k 3g"]
                if kind == "v":
                    lines.append(f"let r = -{va} / {vb}")
                else:
                    lines.append(f"let r = -{iab} / ({iab} + 2)")
                lines += [f"wrdata {loop}_{stage[-1]}_{kind}.wrdata real(r) imag(r)",
                          f"alter @{pos}[acmag] = 0", f"alter @{neg}[acmag] = 0"]
    return "\n".join(lines)


def cmfb_control(stage):
    """Voltage and current injection at both breaks of the CMFB loop of one stage's op-amp."""
    lines = []
    top = f"xdut.{stage}.xopamp"
    for brk, (driver, gate, _, vname, iname) in CMFB_BREAKS.items():
        for kind, src in (("v", vname), ("i", iname)):
            lines += [f"alter @{kind}.{top}.{src}[acmag] = 1", "ac dec 20 1k 3g"]
            if kind == "v":
                lines.append(f"let r = -v({top}.{driver}) / v({top}.{gate})")
            else:
                lines.append(f"let r = -i(v.{top}.{vname}) / (i(v.{top}.{vname}) + 1)")
            lines += [f"wrdata cm{brk}_{stage[-1]}_{kind}.wrdata real(r) imag(r)",
                      f"alter @{kind}.{top}.{src}[acmag] = 0"]
    return lines


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    pm = {"dm": [], "cm": [], "dcoc": []}
    figures = []
    for code, fast in ((0, False), (12, False), (24, False), (24, True)):
        run_dir = os.path.join(folder, f"code{code}{'_fast' if fast else ''}")
        run(run_dir, "run", deck(code, fast), static=True)
        names = [("dcoc", "dcoc")] if fast else [("dm", "dm")] + [("cm", f"cm{b}") for b in CMFB_BREAKS]
        for loop, name in names:
            for stage in "12":
                freq, t = loop_gain(run_dir, f"{name}_{stage}")
                margin, unity = phase_margin(freq, t, unstable_open=(loop == "cm"))
                pm[loop].append(margin)
                tag = f"{name}{stage}_c{code}"
                figures.append(figure(f"pm_{tag}_deg", margin))
                figures.append(figure(f"ugf_{tag}_mhz", unity / 1e6))
                if loop != "dcoc":
                    figures.append(figure(f"t0_{tag}_db", 20 * np.log10(abs(t[0]))))
    figures.append(figure("pm_dm_deg", min(pm["dm"])))
    figures.append(figure("pm_cm_deg", min(pm["cm"])))
    figures.append(figure("pm_dcoc_deg", min(pm["dcoc"])))
    return figures


def main():
    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
