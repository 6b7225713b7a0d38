# ---------------------------------------------------------------------------
# decks.py  deck pieces and ngspice runs for the scripted benches
# ---------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import seq_ties  # noqa: E402
from meas.loops import open_cmfb  # noqa: E402
from meas.post import op_fell_back  # noqa: E402
from meas.waves import MeasurementError  # noqa: E402

SEL1 = " ".join(f"SEL1_{k}" for k in range(13))
SEL2 = " ".join(f"SEL2_{k}" for k in range(13))
GAIN = " ".join(f"GAIN{k}" for k in range(4, -1, -1))
FASTCNT = " ".join(f"FASTCNT{k}" for k in range(7, -1, -1))

SUPPLY = """* supply and bias current
vdd   VDD   0 {vdd}
iib   IBIAS 0 10u
rib   IBIAS 0 10meg
cib   IBIAS 0 1p
"""

LOAD = """* load, 2 k per side to a floating centre
rlp   OUTP  LDC 2k
rln   OUTN  LDC 2k
clp   OUTP  0   100f
cln   OUTN  0   100f
"""

DUT = f"""* the PGA
xdut  VDD 0 INP INN OUTP OUTN IBIAS VCM
+ {SEL1}
+ {SEL2}
+ FAST HOLD driftcancel
"""


def source(tran="", dc=0):
    tail = f" {tran}" if tran else ""
    return f"""* source, 1 k per side, common mode VDD/3
vcmi  CMI   0   {{vdd/3}}
vsp   SP    CMI dc {dc:g} ac 0.5{tail}
vsn   CMI   SN  dc {dc:g} ac 0.5{tail}
rsp   SP    INP 1k
rsn   SN    INN 1k
"""


CLOCK = "vclk  CLK   0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)"
RELEASE = "pwl(0 0 0.2u 0 0.2001u {vdd})"


def logic_pins(title, gain, fastcnt, rstn=RELEASE, test="0", high="{vdd}"):
    """Sources on the logic pins, the 20 MHz clock running.

    gain is a code or a dict of one source per bit; high is the level of a set bit.
    """
    lines = [f"* logic pins: {title}", CLOCK, f"vrstn RSTN  0 {rstn}"]
    for k in range(4, -1, -1):
        if isinstance(gain, dict):
            value = gain[k]
        else:
            value = high if (gain >> k) & 1 else "0"
        lines.append(f"vg{k}   GAIN{k} 0 {value}")
    lines.append(f"vtest TEST  0 {test}")
    lines += [f"vf{k}   FASTCNT{k} 0 " + (high if (fastcnt >> k) & 1 else "0")
              for k in range(7, -1, -1)]
    return "\n".join(lines) + "\n"


def logic(cell, extra=""):
    return f"""* sequencer
xlogic VDD 0 CLK RSTN {GAIN} TEST
+ {FASTCNT}
+ {SEL1}
+ {SEL2}
+ FAST HOLD {cell}{extra}
"""


def static_pins(code):
    lines = ["* logic pins, reset held", "vclk  CLK   0 0", "vrstn RSTN  0 0"]
    lines += [f"vg{k}   GAIN{k} 0 " + ("{vdd}" if (code >> k) & 1 else "0") for k in range(4, -1, -1)]
    lines += ["vtest TEST  0 0"] + [f"vf{k}   FASTCNT{k} 0 0" for k in range(7, -1, -1)]
    return "\n".join(lines) + "\n"


TAPS = ("let vhalf = v(VDD)/2\n"
        + "".join(f"let t1_{k} = v(SEL1_{k}) gt vhalf\nlet t2_{k} = v(SEL2_{k}) gt vhalf\n"
                  for k in range(13))
        + "let taps1 = " + " + ".join(f"t1_{k}" for k in range(13)) + "\n"
        + "let taps2 = " + " + ".join(f"t2_{k}" for k in range(13)) + "\n")


def static_deck(title, code, ties, analysis, fast=False):
    """Whole IP at one code, control nets held by tie cells; one tap per stage checked.

    With fast, FAST is held high by a tie cell of its own in place of the RTL's reset
    level, for the fast mode's AC response.
    """
    cells = logic("dc_seq_ties")
    if fast:
        cells = cells.replace("FAST HOLD dc_seq_ties", "FAST_RESET HOLD dc_seq_ties")
        cells += "* fast mode\nxfast FAST VDD 0 sg13g2_tiehi\n"
    return f"""{title}
{header()}.include {ties}

{SUPPLY}
{source()}
{LOAD}
{static_pins(code)}
{cells}
{DUT}
* KLU and a 1 GOhm shunt on every node: without them the operating point
* fails at slow_cold on the megohm R3 strings; the shunts move the output by
* about 4 mV at 48 dB and the 1 MHz gains by under 0.001 dB
.option klu rshunt=1e9

.control
op
{TAPS}print taps1 taps2
if (taps1 ne 1) or (taps2 ne 1)
  echo "ERROR: taps"
  quit 1
end
{analysis}
.endc
.end
"""


def ties_file(folder, code, test=0):
    """Tie-cell stand-in for the logic at one code, from the RTL's decode in reset."""
    path = pathlib.Path(folder) / f"ties_code{code}.spice"
    levels = seq_ties.decode(code, test, 0)
    seq_ties.write(path, "dc_seq_ties", code, test, 0, levels)
    return path


def header(levels=True):
    head, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not head or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    text = f".include {head}\n.include {netlist}\n"
    if levels:
        text += f".include {ROOT}/ip/pga_stage.spice\n.include {ROOT}/ip/driftcancel.spice\n"
    return text


def opamp_cmx():
    """The op-amp of this run's netlist, copied as pga_opamp_cmx with its CMFB loop opened."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.exists(path):
        raise MeasurementError("SIGNOFF_NETLIST missing")
    text, _ = open_cmfb(pathlib.Path(path).read_text())
    return text


def cosim():
    """The co-simulated logic's subcircuit, its image path made absolute."""
    text = (ROOT / "ip" / "dc_seq_cosim.spice").read_text()
    image = ROOT / "build" / "rtl" / "dc_seq_cosim.vvp"
    if not image.exists():
        raise MeasurementError(f"{image}: missing, run make rtl")
    return text.replace("$ROOT", str(ROOT))


def run(folder, name, text, timeout=1800, static=False):
    """Run one deck in its own folder; fail on any ngspice error.

    A static deck also fails when its operating point fell back to a transient one.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "mismatched XSPICE/co-simulator" in line or "Unable to open input file" in line]
    bad += [line for line in result.stderr.splitlines() if "error" in line.lower()]
    if static and op_fell_back(log):
        bad.append("operating point did not converge (transient op used)")
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed in {folder / name}.sp: {bad[:3]}")
    return log


def report(measure, errors=(MeasurementError, OSError)):
    """Print the figure lines that measure() returns; 1 when a run or a measure failed."""
    try:
        lines = measure()
    except errors as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
