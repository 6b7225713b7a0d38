#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py  0 to 48 dB step in fast mode, both signs of input DC
# ---------------------------------------------------------------------------
"""Code 0 settled, step to 24 at 2.01 us, FASTCNT = 255 so that fast mode holds
throughout, 10 mV per side DC at the source in one run and -10 mV in the other. Each
run is its own ngspice process, because the co-simulated logic serves one analysis."""
import os
import sys

from decks import (DUT, LOAD, SUPPLY, cosim, header, logic, logic_pins, report, run,
                   source)
from meas.post import settle_figures

STEP = 2.01e-6
RUNS = (("positive", 10e-3, ""), ("negative", -10e-3, "_neg"))


def deck(level):
    edge = f"pwl(0 0 {STEP * 1e9:.1f}n 0 {STEP * 1e9 + 0.1:.1f}n {{vdd}})"
    gain = {k: edge if (24 >> k) & 1 else "0" for k in range(5)}
    pins = logic_pins("reset release, then 0 -> 24 at 2.01 us, fast throughout", gain, 255)
    return f"""0 to 48 dB step in fast mode, {level * 1e3:+g} mV per side
{header()}{cosim()}
{SUPPLY}
{source(dc=level)}
{LOAD}
{pins}
{logic("dc_seq_logic", " vdd={vdd}")}
{DUT}
.control
save v(OUTP) v(OUTN) v(INP) v(INN) v(FAST)
tran 2n 8u 0 2n
wrdata settle.wrdata v(OUTP)-v(OUTN) v(INP)-v(INN)
meas tran fast_min min v(FAST) from=0.5u to=8u
let fast_low = fast_min lt 0.6
print fast_min
if fast_low
  echo "ERROR: fast mode dropped"
  quit 1
end
.endc
.end
"""


def measure():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    lines = []
    for name, level, tag in RUNS:
        run_dir = os.path.join(folder, name)
        run(run_dir, "settle", deck(level))
        lines += settle_figures(run_dir, STEP, tag=tag)
    return lines


def main():
    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
