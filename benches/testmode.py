#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# testmode.py  frozen-offset gain against the 1 MHz gain, every code
# ---------------------------------------------------------------------------
"""AC gain at 1 MHz per code in slow mode (control nets held by tie cells), then one
transient with the logic acting: settle at code 24, freeze (TEST = 1), walk the codes
down to 0 and apply two DC levels per code. The DC gain of each code is the output
step over the pin step."""
import os
import sys

import numpy as np

from decks import (DUT, LOAD, SUPPLY, MeasurementError, cosim, header, logic, logic_pins, run,
                   report, static_deck, ties_file)
from meas.waves import figure, read_wrdata

FASTCNT = 100           # 5 us fast window after the reset release
FREEZE = 12e-6          # TEST rises; the fast window and the glide are over by then
FIRST = 13e-6           # first code's slot
SLOT = 1.3e-6           # per code: the code and level A, then level B
LEVEL = 0.7e-6
AVERAGE = 0.2e-6        # end of each level
OUT_STEP = 0.15         # differential output swing of each level from the frozen point


def ac_deck(code, ties):
    return static_deck(f"test-mode reference gain at code {code}", code, ties,
                       """ac lin 1 1meg 1meg
let gain = abs((v(OUTP) - v(OUTN)) / (v(INP) - v(INN)))
let gsrc = abs(v(OUTP) - v(OUTN))
wrdata gain.wrdata gain gsrc""")


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.3f}n {v}" for t, v in points) + ")"


def tran_deck(source_gains):
    """Codes 24 -> 0 after the freeze; per side source levels +a then -a.

    Each code is set at its slot's start with level A. The new tap arrives at least
    0.2 us later, so level B of the code before is read up to that edge.
    """
    edge = 1e-10
    starts = [FIRST + SLOT * k for k in range(25)]
    codes = list(range(24, -1, -1))
    side = [(0.0, "0")]
    gain_bits = {bit: [(0.0, "{vdd}" if (24 >> bit) & 1 else "0")] for bit in range(5)}
    for start, code in zip(starts, codes):
        level = OUT_STEP / 2 / source_gains[code]          # per side, differential is twice
        side += [(start, side[-1][1]), (start + edge, f"{level:.6g}"),
                 (start + LEVEL, f"{level:.6g}"), (start + LEVEL + edge, f"{-level:.6g}")]
        for bit in range(5):
            value = "{vdd}" if (code >> bit) & 1 else "0"
            if value != gain_bits[bit][-1][1]:
                gain_bits[bit] += [(start, gain_bits[bit][-1][1]), (start + edge, value)]
    stop = starts[-1] + SLOT
    test = f"pwl(0 0 {FREEZE * 1e9:.1f}n 0 {(FREEZE + edge) * 1e9:.1f}n {{vdd}})"
    pins = logic_pins("reset released at 0.2 us, 5 us fast window, freeze at 12 us",
                      {bit: pwl(gain_bits[bit]) for bit in range(5)}, FASTCNT, test=test)
    text = f"""test-mode transient
{header()}{cosim()}

{SUPPLY}
* source, 1 k per side, DC levels after the freeze
vcmi  CMI   0   {{vdd/3}}
vsp   SP    CMI {pwl(side)}
vsn   CMI   SN  {pwl(side)}
rsp   SP    INP 1k
rsn   SN    INN 1k

{LOAD}
{pins}
{logic("dc_seq_logic", " vdd={vdd}")}
{DUT}
* A 1 TOhm shunt on every node. Without it two tt mismatch samples stopped at
* 50 ps, where the logic's first outputs close the taps, on an inner node of
* the R3s strings. It moves a held C0 by under 0.1 fC in a millisecond.
.option rshunt=1e12

.control
save v(OUTP) v(OUTN) v(INP) v(INN)
tran 5n {stop * 1e6:.3f}u
wrdata tran.wrdata v(OUTP)-v(OUTN) v(INP)-v(INN)
.endc
.end
"""
    return text, starts, codes


def window_mean(t, y, t1):
    keep = (t >= t1 - AVERAGE) & (t <= t1)
    if np.count_nonzero(keep) < 5:
        raise MeasurementError(f"too few points before {t1:g} s")
    return float(np.mean(y[keep]))


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    lines, gain_ac, gain_src = [], {}, {}
    for code in range(25):
        run_dir = os.path.join(folder, f"ac{code}")
        os.makedirs(run_dir, exist_ok=True)
        run(run_dir, "ac", ac_deck(code, ties_file(run_dir, code)), static=True)
        freq, wave = read_wrdata(os.path.join(run_dir, "gain.wrdata"), ["gain", "gsrc"],
                                  min_rows=1)
        if freq.size != 1:
            raise MeasurementError(f"code {code}: expected one frequency")
        gain_ac[code], gain_src[code] = wave["gain"][0], wave["gsrc"][0]
    text, starts, codes = tran_deck(gain_src)
    run_dir = os.path.join(folder, "tran")
    run(run_dir, "tran", text, timeout=3600)
    t, wave = read_wrdata(os.path.join(run_dir, "tran.wrdata"), ["out", "pins"])
    errors = []
    for start, code in zip(starts, codes):
        out_a = window_mean(t, wave["out"], start + LEVEL)
        out_b = window_mean(t, wave["out"], start + SLOT - 10e-9)
        pin_a = window_mean(t, wave["pins"], start + LEVEL)
        pin_b = window_mean(t, wave["pins"], start + SLOT - 10e-9)
        if abs(pin_a - pin_b) <= 0:
            raise MeasurementError(f"code {code}: no input step")
        gain_dc = (out_a - out_b) / (pin_a - pin_b)
        if gain_dc <= 0:
            raise MeasurementError(f"code {code}: DC gain {gain_dc:g} not positive")
        error = 20 * np.log10(gain_dc / gain_ac[code])
        errors.append(abs(error))
        lines.append(figure(f"err_c{code}_db", error))
    lines.append(figure("gain_err_db", max(errors)))
    return lines


def main():
    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
