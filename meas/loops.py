# ---------------------------------------------------------------------------
# loops.py  loop gains by double injection, and the op-amp with its CMFB opened
# ---------------------------------------------------------------------------
"""Middlebrook's double injection, and a copy of pga_opamp whose common-mode
feedback loop is opened at two places for it.

The CMFB loop of pga_opamp lies inside the cell: output sense resistors to sns,
the sense pair (gate on sns, drain on vcmc), the sink mirror (diode on vcmc),
the controlled folding sinks (gate on vcmc, drain on fp or fn), the first stage
and the output stage. The copy moves the gates of the sense pair off sns, and
the gates of the controlled sinks off vcmc, each to a net of its own, with a
series voltage source (driver side +) and a current source into the gate side:

    sense   vks sns  snsg   and  iks 0 snsg
    sinks   vkc vcmc vcmcg  and  ikc 0 vcmcg

With every source at 0 the copy is the cell itself.
"""
import os
import re

import numpy as np

from .waves import MeasurementError, read_wrdata

# break name: (driver net, gate net, which devices move, voltage and current source)
CMFB_BREAKS = {
    "sense": ("sns", "snsg", None, "vks", "iks"),
    "sinks": ("vcmc", "vcmcg", ("fp", "fn"), "vkc", "ikc"),
}


def double_injection(tv, ti):
    """Loop gain from the voltage and current return ratios of one break point.

    T = (Tv*Ti - 1)/(Tv + Ti + 2) (R. D. Middlebrook, "Measurement of loop gain in
    feedback systems", Int. J. Electronics 38 (1975), section 3).
    """
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasurementError("voltage and current return ratios do not pair up")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasurementError("return ratio not finite")
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasurementError("double injection: Tv + Ti + 2 is zero")
    return (tv * ti - 1) / den


def subckt(text, name):
    """The text of one .subckt ... .ends block, continuation lines joined."""
    lines = text.replace("\n+", " ").splitlines()
    start = [k for k, line in enumerate(lines)
             if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(start) != 1:
        raise MeasurementError(f"subcircuit {name}: found {len(start)} times")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[k], re.I):
            return "\n".join(lines[start[0]:k + 1]) + "\n"
    raise MeasurementError(f"subcircuit {name}: no .ends")


def _mos(tokens):
    """A MOS instance line: (drain, gate, source) or None."""
    if len(tokens) < 6 or tokens[0][0] not in "xXmM":
        return None
    if not re.search(r"_(nmos|pmos)$", tokens[5], re.I):
        return None
    return tokens[1], tokens[2], tokens[3]


def open_cmfb(text, name="pga_opamp", new="pga_opamp_cmx"):
    """Copy of subcircuit name, renamed new, with the CMFB loop opened at both breaks.

    Fails when a break finds no device to move.
    """
    body = subckt(text, name)
    lines = body.splitlines()
    lines[0] = re.sub(rf"(\.subckt\s+){re.escape(name)}(\s)", rf"\g<1>{new}\2", lines[0],
                      flags=re.I)
    moved = dict.fromkeys(CMFB_BREAKS, 0)
    out = []
    for line in lines:
        tokens = line.split()
        mos = _mos(tokens)
        if mos:
            drain, gate, source = mos
            for brk, (driver, gate_net, sides, _, _) in CMFB_BREAKS.items():
                if gate != driver:
                    continue
                if sides is not None and drain not in sides and source not in sides:
                    continue
                tokens[2] = gate_net
                moved[brk] += 1
                line = " ".join(tokens)
                break
        out.append(line)
    missing = [brk for brk, count in moved.items() if count == 0]
    if missing:
        raise MeasurementError(f"{name}: no device found for the CMFB break(s) {missing}")
    sources = ["* CMFB loop opened for double injection"]
    for driver, gate_net, _, vname, iname in CMFB_BREAKS.values():
        sources += [f"{vname} {driver} {gate_net} dc 0 ac 0", f"{iname} 0 {gate_net} dc 0 ac 0"]
    out[-1:-1] = sources
    return "\n".join(out) + "\n", moved


def read_ratio(path):
    """A complex return ratio written as `wrdata FILE real(r) imag(r)`: (freq, r)."""
    freq, parts = read_wrdata(path, ["re", "im"])
    return freq, parts["re"] + 1j * parts["im"]


def loop_gain(folder, name):
    """T of one break from NAME_v.wrdata (voltage injection) and NAME_i.wrdata (current)."""
    freq, tv = read_ratio(os.path.join(folder, f"{name}_v.wrdata"))
    freq_i, ti = read_ratio(os.path.join(folder, f"{name}_i.wrdata"))
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i, rtol=1e-9, atol=0):
        raise MeasurementError(f"{name}: the two injections have different frequencies")
    return freq, double_injection(tv, ti)
