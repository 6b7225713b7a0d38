#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py  power-up at codes 0 and 12 with the logic acting
# ---------------------------------------------------------------------------
"""VDD ramps from 0 in 10 us with the bias current, RSTN is released 1 us after the
ramp, FASTCNT = 100. One transient per code, each in its own ngspice run (the
co-simulated logic serves one analysis per run). The run ends 15 us after VDD reaches
90 %, so one that never settles reads more than the 10 us limit."""
import os
import sys

from decks import DUT, LOAD, MeasurementError, cosim, header, logic, logic_pins, run
from meas.post import main as post


def deck(code):
    pins = logic_pins("reset released 1 us after the ramp, FASTCNT 100", code, 100,
                      rstn="pwl(0 0 11u 0 11.0001u {vdd})", high="pwl(0 0 10u {vdd})")
    return f"""start-up at code {code}
{header()}{cosim()}

* supply ramp 0 -> vdd in 10 us, bias current with it
vdd   VDD   0 pwl(0 0 10u {{vdd}})
iib   IBIAS 0 pwl(0 0 10u 10u)
rib   IBIAS 0 10meg
cib   IBIAS 0 1p

* source at rest, 1 k per side
vcmi  CMI   0   {{vdd/3}}
rsp   CMI   INP 1k
rsn   CMI   INN 1k

{LOAD}
{pins}
{logic("dc_seq_logic", " vdd={vdd}")}
{DUT}
.control
save v(OUTP) v(OUTN) v(VCM) v(VDD)
tran 5n 24u 0 5n
wrdata startup{code}.wrdata v(OUTP)-v(OUTN) (v(OUTP)+v(OUTN))/2-v(VCM) v(VDD)
.endc
.end
"""


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for code in (0, 12):
            run(folder, f"startup{code}", deck(code))
    except (MeasurementError, OSError) as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1
    return post(["startup", folder])


if __name__ == "__main__":
    sys.exit(main())
