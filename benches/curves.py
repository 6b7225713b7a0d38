#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves.py  gain against frequency at every code
# ---------------------------------------------------------------------------
"""AC sweep of the whole PGA at each of the 25 codes in slow mode, control nets held by
tie cells, with the ac bench's sweep deck. Leaves code<code>/gain.wrdata in the run folder
for the datasheet's plot and prints each code's gain at 1 MHz and its -3 dB bandwidth."""
import os
import sys

import numpy as np

from ac import deck
from decks import report, run, ties_file
from meas.gain import upper_3db
from meas.waves import figure, read_wrdata


def measure():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    lines = []
    for code in range(25):
        run_dir = os.path.join(folder, f"code{code}")
        os.makedirs(run_dir, exist_ok=True)
        run(run_dir, "ac", deck(code, ties_file(run_dir, code), sweep=True), static=True)
        freq, wave = read_wrdata(os.path.join(run_dir, "gain.wrdata"), ["gain"])
        gain_db = 20 * np.log10(wave["gain"])
        lines += [figure(f"gain_c{code}_db", float(np.interp(6.0, np.log10(freq), gain_db))),
                  figure(f"bw_c{code}_mhz", upper_3db(freq, gain_db, 1e6) / 1e6)]
    return lines


def main():
    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
